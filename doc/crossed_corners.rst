Crossed corners
===============

The locked corners pair slow transistors with high passives and fast transistors with low
passives, so both shifts of the band point the same way. The specification's ranges also allow
the other pairings, and these bind the band: slow transistors with low passives raise the low
edge, and fast transistors with high passives lower the high edge. We run the short bench of
every block once at four such crossings, outside CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_1v62_cold_low
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_1v62_hot_low
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ff_1v98_cold_high
     - ff
     - 1.98 V
     - -40 C
     - high
   * - ff_1v98_hot_high
     - ff
     - 1.98 V
     - 85 C
     - high

The benches are tuning, bank_bias, phase_noise, band_edges, peak_detector and lo_top, each as
configured in the sign-off configuration, with the rows of the specification and the project
that apply at every corner. Rows stated at the typical corner and mismatch rows are left out.
``make corners-crossed`` writes the configuration to build/crossed/crossed.toml, runs each bench
at each corner through ``signoff sim`` on three cores, and leaves the figures in
build/crossed/figures.csv, the verdicts in build/crossed/summary.txt and the tables below in
build/crossed/results.rst. lo_top takes about 6 of the 9 CPU-minutes at each corner.

Two of the crossings are also rows of their own configuration, signoff/bodkin_lo_crossed.toml,
which CI runs: the tuning bench at ss_1v62_cold_low and ff_1v98_cold_high, held to the
specification's band_low, band_high and code_overlap limits.

Results
-------

The tables come from ``make corners-crossed`` at revision 8a1fd57 (2026-12-20, 12.1 minutes on
three cores, 35 CPU-minutes), all on the schematic; only this page was edited at the time. A
bench that failed gave no figure for any of its rows. Beside the rows, bank_bias printed a
code-step settling of 20.1, 20.2, 27.4 and 30.1 ns at the four crossings in the order of the
first table, and band_edges a buffer free-running frequency of 2.5004, 2.4028 and 2.480 GHz at
the three crossings where it ran.

ss_1v62_cold_low
~~~~~~~~~~~~~~~~

=============  ============  ===================  =======  ============
Bench          Row           Limit                Figure   Status
=============  ============  ===================  =======  ============
band_edges     every row                          none     bench failed
bank_bias      max_device_v  at most 1.98 V       1.622    met
lo_top         function      at least 1           1        met
lo_top         startup       at most 500 ns       52.034   met
peak_detector  pd_error      at most 10 %         3.125    met
phase_noise    phase_noise   at most -106 dBc/Hz  -116.6   met
tuning         band_low      at most 2.38 GHz     2.4016   missed
tuning         band_high     at least 2.5035 GHz  2.8025   met
tuning         code_overlap  at least 0 MHz       46.1663  met
=============  ============  ===================  =======  ============

ff_1v62_hot_low
~~~~~~~~~~~~~~~

=============  ============  ===================  ========  ======
Bench          Row           Limit                Figure    Status
=============  ============  ===================  ========  ======
band_edges     pout          at least -6 dBm      0.56824   met
band_edges     lock_error    at most 100 kHz      23.114    met
band_edges     lock_time     at most 100 ns       21.4394   met
band_edges     pulling       at most 1 MHz        0.202925  met
bank_bias      max_device_v  at most 1.98 V       1.6233    met
lo_top         function      at least 1           1         met
lo_top         startup       at most 500 ns       48.6956   met
peak_detector  pd_error      at most 10 %         1.049     met
phase_noise    phase_noise   at most -106 dBc/Hz  -115.1    met
tuning         band_low      at most 2.38 GHz     2.3549    met
tuning         band_high     at least 2.5035 GHz  2.7995    met
tuning         code_overlap  at least 0 MHz       87.2297   met
=============  ============  ===================  ========  ======

ff_1v98_cold_high
~~~~~~~~~~~~~~~~~

=============  ============  ===================  ========  ============
Bench          Row           Limit                Figure    Status
=============  ============  ===================  ========  ============
band_edges     pout          at least -6 dBm      1.45433   met
band_edges     lock_error    at most 100 kHz      8.55602   met
band_edges     lock_time     at most 100 ns       18.5515   met
band_edges     pulling       at most 1 MHz        0.267607  met
bank_bias      max_device_v  at most 1.98 V       1.982     missed
lo_top         every row                          none      bench failed
peak_detector  pd_error      at most 10 %         2.674     met
phase_noise    phase_noise   at most -106 dBc/Hz  -115.3    met
tuning         band_low      at most 2.38 GHz     2.111     met
tuning         band_high     at least 2.5035 GHz  2.5105    met
tuning         code_overlap  at least 0 MHz       54.7229   met
=============  ============  ===================  ========  ============

ff_1v98_hot_high
~~~~~~~~~~~~~~~~

=============  ============  ===================  ========  ======
Bench          Row           Limit                Figure    Status
=============  ============  ===================  ========  ======
band_edges     pout          at least -6 dBm      1.3079    met
band_edges     lock_error    at most 100 kHz      20.9618   met
band_edges     lock_time     at most 100 ns       21.0808   met
band_edges     pulling       at most 1 MHz        0.435174  met
bank_bias      max_device_v  at most 1.98 V       1.9832    missed
lo_top         function      at least 1           0         missed
lo_top         startup       at most 500 ns       59.9936   met
peak_detector  pd_error      at most 10 %         7.356     met
phase_noise    phase_noise   at most -106 dBc/Hz  -114.3    met
tuning         band_low      at most 2.38 GHz     2.1147    met
tuning         band_high     at least 2.5035 GHz  2.5168    met
tuning         code_overlap  at least 0 MHz       54.7862   met
=============  ============  ===================  ========  ======

Failures
--------

band_low at ss_1v62_cold_low is 2.4016 GHz against at most 2.380 GHz. Code 7 at vctrl 1.42 V
reaches only that far, so band_edges finds no code for its 2.377 GHz point and stops. The band is
re-placed together with the drawn core, and the row stands in the pending list until then. The
top edge at ff_1v98_cold_high keeps 7 MHz of margin (2.5105 GHz), down from 15 MHz before the off
bank nodes were moved to vdd/2, where their junctions add capacitance.

max_device_v at the two 1.98 V crossings (1.9820 and 1.9832 V) comes from the buffer-enable
inverter, as at ff_cold: its output rings about 2 mV below vss at twice the oscillation frequency
through the gate of the enable switch, so its off PMOS sees the whole supply and a little more.
The transistors on the bank nodes see at most 1.47 V at ff_cold (bank_device_v).

lo_top at ff_1v98_cold_high finds no operating point for its noise run. Newton, both gmin
steppings and source stepping fail in the divider chain, and the transient operating point stops
when the tank reaches -92 V and the varactor model overflows. The same bench fails in the same
way at the locked corner ff_cold with the new bank bias, which is still open. With the first-cut
core it converged at ff_cold only through true gmin stepping, and there a 100 kohm resistor
across the supply, which changes no node voltage, was enough to lose it, so the run depends on
the matrix ordering rather than on the circuit. Larger gmin, more gmin and source steps, more
iterations, noopiter and a transient operating point did not help. A 10 Gohm rshunt on every
node made it converge everywhere but moved band_low at ss_1v62_cold_low from 2.4016 to 2.4938 GHz,
because the varactor model has internal nodes that it loads, so it was withdrawn. The bench's own
operating point is the place to mend it, for example by taking the noise density from the tuning
circuit without the divider chain, whose operating point converges at every corner here. Note
also that the noise run's operating point has no bias current, because the ibias ramp starts at 0.

lo_top at ff_1v98_hot_high runs code 4 at vctrl vdd/2, which lands at 2.2549 GHz, 125 MHz below
the band. The buffer free-runs at 2.480 GHz there, 9% away and outside its lock range, so the
function row reads 0 (a buffer error of 161 MHz). At the band's edges band_edges locks at this
corner within 21 ns. The bench's fixed operating point, not the buffer, misses here.
