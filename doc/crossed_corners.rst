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
at each corner through ``signoff sim`` on three cores (``python3 -m benches.crossed_corners -j N``
takes another count), and leaves the figures in build/crossed/figures.csv, the verdicts in
build/crossed/summary.txt and the tables below in build/crossed/results.rst. lo_top takes about 6
of the 9 CPU-minutes at each corner.

Two of the crossings are also rows of their own configuration, signoff/bodkin_lo_crossed.toml,
which CI runs: the tuning bench at ss_1v62_cold_low and ff_1v98_cold_high, held to the
specification's band_low, band_high and code_overlap limits.

Results
-------

The tables come from ``make corners-crossed`` at revision e58110f (2026-12-20, on five cores),
all on the schematic. A bench that failed gave no figure for any of its rows. Beside the rows,
bank_bias printed a code-step settling of 20.1, 20.1, 27.3 and 30.0 ns at the four crossings in
the order of the first table, and band_edges a buffer free-running frequency of 2.5005, 2.4028
and 2.4801 GHz at the three crossings where it ran.

ss_1v62_cold_low
~~~~~~~~~~~~~~~~

=============  ============  ===================  =======  ============
Bench          Row           Limit                Figure   Status
=============  ============  ===================  =======  ============
band_edges     every row                          none     bench failed
bank_bias      max_device_v  at most 1.98 V       1.622    met
lo_top         function      at least 1           1        met
lo_top         startup       at most 500 ns       56.6782  met
peak_detector  pd_error      at most 10 %         0.485    met
phase_noise    phase_noise   at most -106 dBc/Hz  -118.9   met
tuning         band_low      at most 2.38 GHz     2.4051   missed
tuning         band_high     at least 2.5035 GHz  2.8081   met
tuning         code_overlap  at least 0 MHz       46.1442  met
=============  ============  ===================  =======  ============

ff_1v62_hot_low
~~~~~~~~~~~~~~~

=============  ============  ===================  ========  ======
Bench          Row           Limit                Figure    Status
=============  ============  ===================  ========  ======
band_edges     pout          at least -6 dBm      0.535023  met
band_edges     lock_error    at most 100 kHz      23.1032   met
band_edges     lock_time     at most 100 ns       21.4151   met
band_edges     pulling       at most 1 MHz        0.205442  met
bank_bias      max_device_v  at most 1.98 V       1.6233    met
lo_top         function      at least 1           1         met
lo_top         startup       at most 500 ns       52.6072   met
peak_detector  pd_error      at most 10 %         2.161     met
phase_noise    phase_noise   at most -106 dBc/Hz  -116.8    met
tuning         band_low      at most 2.38 GHz     2.3575    met
tuning         band_high     at least 2.5035 GHz  2.8046    met
tuning         code_overlap  at least 0 MHz       87.6445   met
=============  ============  ===================  ========  ======

ff_1v98_cold_high
~~~~~~~~~~~~~~~~~

=============  ============  ===================  ========  ======
Bench          Row           Limit                Figure    Status
=============  ============  ===================  ========  ======
band_edges     pout          at least -6 dBm      1.38924   met
band_edges     lock_error    at most 100 kHz      9.72997   met
band_edges     lock_time     at most 100 ns       19.0232   met
band_edges     pulling       at most 1 MHz        0.232556  met
bank_bias      max_device_v  at most 1.98 V       1.982     missed
lo_top         function      at least 1           1         met
lo_top         startup       at most 500 ns       64.5862   met
peak_detector  pd_error      at most 10 %         0.649     met
phase_noise    phase_noise   at most -106 dBc/Hz  -118      met
tuning         band_low      at most 2.38 GHz     2.1144    met
tuning         band_high     at least 2.5035 GHz  2.5165    met
tuning         code_overlap  at least 0 MHz       55.0969   met
=============  ============  ===================  ========  ======

ff_1v98_hot_high
~~~~~~~~~~~~~~~~

=============  ============  ===================  ========  ======
Bench          Row           Limit                Figure    Status
=============  ============  ===================  ========  ======
band_edges     pout          at least -6 dBm      1.21841   met
band_edges     lock_error    at most 100 kHz      20.9232   met
band_edges     lock_time     at most 100 ns       21.0401   met
band_edges     pulling       at most 1 MHz        0.435115  met
bank_bias      max_device_v  at most 1.98 V       1.9832    missed
lo_top         function      at least 1           0         missed
lo_top         startup       at most 500 ns       66.2117   met
peak_detector  pd_error      at most 10 %         2.762     met
phase_noise    phase_noise   at most -106 dBc/Hz  -116.1    met
tuning         band_low      at most 2.38 GHz     2.1178    met
tuning         band_high     at least 2.5035 GHz  2.5226    met
tuning         code_overlap  at least 0 MHz       55.1367   met
=============  ============  ===================  ========  ======

Failures
--------

band_low at ss_1v62_cold_low is 2.4051 GHz against at most 2.380 GHz. Code 7 at vctrl 1.42 V
reaches only that far, so band_edges finds no code for its 2.377 GHz point and stops. The band is
re-placed together with the drawn core, and the row stands in the pending list until then. The
top edge at ff_1v98_cold_high keeps 13 MHz of margin (2.5165 GHz), after the fixed MIM was
narrowed for the capacitance that the bank dividers and the detector's trough followers add.

max_device_v at the two 1.98 V crossings (1.9820 and 1.9832 V) comes from the buffer-enable
inverter, as at ff_cold: its output rings about 2 mV below vss at twice the oscillation frequency
through the gate of the enable switch, so its PMOS sees the whole supply and a little more. The
transistors on the bank nodes see at most 1.47 V at ff_cold (bank_device_v).

lo_top at ff_1v98_hot_high runs code 4 at vctrl vdd/2, which lands at 2.2549 GHz, 125 MHz below
the band. The buffer runs free at 2.480 GHz there, outside its lock range, so the function row
reads 0. At the band's edges band_edges locks at this corner within 21 ns. The bench's fixed
operating point, not the buffer, misses here.

lo_top's noise run, which failed to find an operating point at ff_1v98_cold_high (and at ff_cold)
in an earlier run, now holds the oscillator with its bias and tank loads but not the divider
chain, and converges at all four crossings.
