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

The tables come from ``make corners-crossed`` (``-j 6``) on the revision that first carried the
drawn core, widened band and merged extraction, f883a61, with the runner's fix for cells that
name no bench (the next revision), on 2026-12-20. Every bench simulated lo_core's extracted and
merged netlist and the other blocks' schematics. Beside the rows, bank_bias printed a code-step
settling of 28.0, 28.5, 40.1 and 44.3 ns at the four crossings in the order of the tables, and
band_edges a buffer free-running frequency of 2.3569, 2.4268, 2.3383 and 2.4084 GHz.

ss_1v62_cold_low
~~~~~~~~~~~~~~~~

=============  ============  ===================  ========  ======
Bench          Row           Limit                Figure    Status
=============  ============  ===================  ========  ======
band_edges     pout          at least -6 dBm      0.449481  met
band_edges     lock_error    at most 100 kHz      19.8656   met
band_edges     lock_time     at most 100 ns       21.4965   met
band_edges     pulling       at most 1 MHz        0.243892  met
bank_bias      max_device_v  at most 1.98 V       1.6282    met
lo_top         function      at least 1           1         met
lo_top         startup       at most 500 ns       58.1389   met
peak_detector  pd_error      at most 10 %         0.283     met
phase_noise    phase_noise   at most -106 dBc/Hz  -118.8    met
tuning         band_low      at most 2.38 GHz     2.328     met
tuning         band_high     at least 2.5035 GHz  2.7952    met
tuning         code_overlap  at least 0 MHz       39.7223   met
=============  ============  ===================  ========  ======

ff_1v62_hot_low
~~~~~~~~~~~~~~~

=============  ============  ===================  ========  ======
Bench          Row           Limit                Figure    Status
=============  ============  ===================  ========  ======
band_edges     pout          at least -6 dBm      0.887544  met
band_edges     lock_error    at most 100 kHz      32.5988   met
band_edges     lock_time     at most 100 ns       23.4975   met
band_edges     pulling       at most 1 MHz        0.276666  met
bank_bias      max_device_v  at most 1.98 V       1.6336    met
lo_top         function      at least 1           1         met
lo_top         startup       at most 500 ns       53.7538   met
peak_detector  pd_error      at most 10 %         1.93      met
phase_noise    phase_noise   at most -106 dBc/Hz  -116.4    met
tuning         band_low      at most 2.38 GHz     2.2772    met
tuning         band_high     at least 2.5035 GHz  2.7904    met
tuning         code_overlap  at least 0 MHz       89.5421   met
=============  ============  ===================  ========  ======

ff_1v98_cold_high
~~~~~~~~~~~~~~~~~

=============  ============  ===================  ========  ======
Bench          Row           Limit                Figure    Status
=============  ============  ===================  ========  ======
band_edges     pout          at least -6 dBm      1.20383   met
band_edges     lock_error    at most 100 kHz      14.8493   met
band_edges     lock_time     at most 100 ns       21.9009   met
band_edges     pulling       at most 1 MHz        0.208573  met
bank_bias      max_device_v  at most 1.98 V       1.9826    missed
lo_top         function      at least 1           1         met
lo_top         startup       at most 500 ns       65.7596   met
peak_detector  pd_error      at most 10 %         0.767     met
phase_noise    phase_noise   at most -106 dBc/Hz  -117.8    met
tuning         band_low      at most 2.38 GHz     2.0523    met
tuning         band_high     at least 2.5035 GHz  2.534     met
tuning         code_overlap  at least 0 MHz       56.0634   met
=============  ============  ===================  ========  ======

ff_1v98_hot_high
~~~~~~~~~~~~~~~~

=============  ============  ===================  ========  ======
Bench          Row           Limit                Figure    Status
=============  ============  ===================  ========  ======
band_edges     pout          at least -6 dBm      1.44171   met
band_edges     lock_error    at most 100 kHz      32.3383   met
band_edges     lock_time     at most 100 ns       24.1318   met
band_edges     pulling       at most 1 MHz        0.404465  met
bank_bias      max_device_v  at most 1.98 V       1.9835    missed
lo_top         function      at least 1           1         met
lo_top         startup       at most 500 ns       67.3548   met
peak_detector  pd_error      at most 10 %         4.233     met
phase_noise    phase_noise   at most -106 dBc/Hz  -115.6    met
tuning         band_low      at most 2.38 GHz     2.0555    met
tuning         band_high     at least 2.5035 GHz  2.5394    met
tuning         code_overlap  at least 0 MHz       56.1344   met
=============  ============  ===================  ========  ======

Failures
--------

Every row is met at every crossing but max_device_v at the two 1.98 V crossings (1.9826 and
1.9835 V). It comes from the buffer-enable inverter, as at ff_cold: its output rings about 2 mV
below vss at twice the oscillation frequency through the gate of the enable switch, so its PMOS
sees the whole supply and a little more. The row stays on the pending list.

Mended since the schematic run of the first cut:

- band_low at ss_1v62_cold_low was 2.4051 GHz against at most 2.380 GHz, and band_edges found no
  code for its low edge there. The band is now about 4% wider, with the varactor sized at ss_cold,
  code 7, and placed on the extracted core: 2.3280 GHz at that crossing, and band_edges locks at
  both edges.
- band_high at ff_1v98_cold_high kept 13 MHz of margin and now keeps 31 MHz (2.5340 GHz).
- lo_top at ff_1v98_hot_high ran code 4, 125 MHz below the band, and its function row read 0. It
  now runs code 3 and works at every crossing.
- lo_top's noise run lost its operating point at ff_1v98_cold_high in an earlier run, and holds the
  oscillator without the divider chain since.
- The bank nodes at the 1.98 V crossings reached 2.40 V before the bank bias was added.
