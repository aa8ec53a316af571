bodkin-lo datasheet
===================

bodkin-lo is a 2.4 GHz local oscillator for SKY130. An NMOS cross-coupled LC VCO with a PMOS tail
sets the frequency through a 3-bit MIM bank and MOS varactors. An injection-locked buffer, whose
small injection pair sits on the VCO tank, drives the 100 ohm differential input of the mixer and
PA driver. A clock input, a TSPC divide-by-64, a peak detector, a test mux and a frequency counter
let a tester check the oscillator through one pad.

Every figure on this page comes from the sign-off run ``signoff run signoff/bodkin_lo.toml`` that
``.ci/run`` makes on this revision, unless a line says otherwise. In it lo_core, the drawn core, is
simulated from its extracted netlist (capacitance only, parallel fingers merged), and the other
blocks from their schematics; the source column says "extracted core" for such figures. The phase
noise is a Leeson estimate, not a simulated spectrum.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, -40 to 85 C
   * - ibias
     - input
     - 100 uA from the bench, sunk into the bias diode
   * - vctrl
     - input
     - varactor control, 0.2 V to vdd - 0.2 V; the frequency falls as vctrl rises
   * - code[2:0]
     - input
     - coarse bank code; code 0 is the highest band
   * - buf_en
     - input
     - buffer enable, high is on
   * - lo_p, lo_n
     - output
     - buffer output, DC coupled, for 100 ohm in parallel with 0.3 pF differential
   * - div_out
     - output
     - VCO frequency / 64, CMOS
   * - tsel[1:0]
     - input
     - test pad source: 00 none (pad pulled low), 01 pd_out, 10 pd_ref, 11 div_out
   * - tpad
     - output
     - test pad, specified into 5 pF in parallel with 1 Mohm
   * - ref_clk, rst_n, cnt_start, gate_sel[1:0]
     - input
     - counter reference (up to 50 MHz), asynchronous reset, start, gate of 4, 16, 64 or 256
       reference cycles
   * - count[15:0], cnt_done
     - output
     - divided-clock edges counted in the gate, saturating; 0 with cnt_done when the divided clock
       is absent

Results
-------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
     - Source
   * - Whole circuit works (tt, all corners, 8 mismatch samples)
     - 1
     - 1
     - all
     - extracted core
   * - Start-up from the supply ramp
     - 500 ns max
     - 69.9 ns
     - ss_cold
     - extracted core
   * - Supply power
     - 38 mW max
     - 23.1 mW
     - tt
     - extracted core
   * - Lowest frequency of any code
     - 2.380 GHz max
     - 2.273 GHz
     - ff_cold
     - extracted core
   * - Highest frequency of any code
     - 2.5035 GHz min
     - 2.539 GHz
     - ss_cold
     - extracted core
   * - Least overlap of adjacent codes
     - 0 MHz min
     - 16.8 MHz
     - ss_cold
     - extracted core
   * - Phase noise at 1 MHz (estimate)
     - -106 dBc/Hz max
     - -116.5 dBc/Hz
     - ss_hot
     - extracted core
   * - Buffer output, worse band edge (fundamental)
     - -6 dBm min
     - +0.36 dBm
     - ss_cold
     - extracted core
   * - Buffer output, mismatch (fundamental, lo_top)
     - -6 dBm min
     - +0.74 dBm
     - tt
     - extracted core
   * - Buffer against VCO over 200 cycles
     - 100 kHz max
     - 43.0 kHz
     - ss_hot
     - extracted core
   * - Lock time after buf_en
     - 100 ns max
     - 26.3 ns
     - ss_hot
     - extracted core
   * - Pulling, load 100 to 50 ohm
     - 1 MHz max
     - 0.278 MHz
     - ff_cold
     - extracted core
   * - Peak-detector reading error, codes 0 and 7
     - 10% max
     - 1.76%
     - ss_hot
     - extracted core
   * - Peak-detector error, 10 samples at ss_hot and at ff_cold
     - 10% max
     - 4.04%
     - ss_hot
     - extracted core
   * - Largest voltage across two terminals of a core device (project row)
     - 1.98 V max
     - 1.9865 V, missed
     - ff_cold
     - extracted core
   * - Core alone into 100 ohm and 0.3 pF, code 3 (signoff/lo_core.toml)
     - -6 dBm min
     - +0.56 dBm
     - ss_cold
     - extracted core
   * - Counter bench failures, unknown outputs after reset
     - 0
     - 0
     - RTL
     - Icarus
   * - Model agreement, counter slack and routing
     - 
     - not built yet
     - 
     - 

The stretch row of -112 dBc/Hz at tt is met by the estimate (-117.6 dBc/Hz). The device-voltage
row is missed by the buf_en inverter's PMOS, whose output rings a few mV below vss through the
enable switch's gate while its other side sits at the 1.98 V supply. The bank transistors, which
the row was written for, see at most 1.38 V.

At the crossed corners of signoff/bodkin_lo_crossed.toml the band rows are met on the extracted
core: band_low is 2.328 GHz at ss with low passives, 1.62 V and -40 C, band_high 2.534 GHz at ff
with high passives, 1.98 V and -40 C, and the least overlap 39.7 MHz. doc/crossed_corners.rst has
every short bench at four crossed corners.

Figures at each corner
----------------------

These come from the same run. The VCO figures of phase_noise are taken at the lowest-Q code (7),
where the phase-noise estimate is made. The buffer figures of band_edges are the worse band edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Phase-noise estimate at 1 MHz, dBc/Hz
     - -117.6
     - -118.3
     - -116.5
     - -118.4
   * - Noise factor F (.noise)
     - 4.78
     - 4.83
     - 4.41
     - 5.70
   * - Loaded Q at the worst code
     - 6.79
     - 6.74
     - 6.54
     - 6.79
   * - VCO amplitude, V peak differential
     - 0.710
     - 0.645
     - 0.622
     - 0.784
   * - Flicker corner of the tail's current, kHz
     - 20.8
     - 22.2
     - 14.3
     - 32.8
   * - Lowest node voltage at code 0, vctrl 0.2 V
     - 0.112
     - 0.177
     - 0.191
     - 0.059
   * - Buffer free-running frequency, GHz
     - 2.374
     - 2.350
     - 2.390
     - 2.346
   * - Buffer H2 / H3, dBc
     - -67 / -19.5
     - -68 / -19.0
     - -66 / -20.1
     - -70 / -18.6
   * - Buffer output after the step to 50 ohm, dBm
     - -3.91
     - -3.75
     - -5.52
     - -2.28
   * - Locks at code 7, vctrl vdd - 0.2 V (VCO, GHz)
     - no (2.176)
     - no (2.094)
     - no (2.095)
     - yes (2.273)
   * - Locks at code 0, vctrl 0.2 V (VCO, GHz)
     - yes (2.661)
     - yes (2.540)
     - yes (2.542)
     - no (2.790)
   * - VCO step at buffer enable, worse band edge, MHz
     - +1.26
     - +1.36
     - +1.48
     - +1.24
   * - Code step 7 to 0 with the buffer off, settling within 1 MHz, ns
     - 36.5
     - 44.7
     - 48.2
     - 24.2
   * - Lowest bank node after the code step, V
     - -0.60
     - -0.60
     - -0.56
     - -0.60
   * - Largest bank transistor voltage, V
     - 1.26
     - 1.14
     - 1.14
     - 1.38
   * - Supply power (lo_top), mW
     - 23.1
     - 19.1
     - 20.3
     - 26.2

The buffer locks at both band edges at every corner. Beyond the band it may run free: at code 7
with vctrl at vdd - 0.2 V it does not lock at tt and the slow corners, nor at code 0 with vctrl
at 0.2 V at ff_cold (2.790 GHz), so buf_en is kept low while a coarse search runs outside the
band. The drawn core's buffer runs free 55 to 65 MHz lower than the schematic did, because its
output nodes carry more wiring than the schematic's estimate. H2 comes from the drawn core's
small asymmetry (lo_n carries about 4 fF more than lo_p). The tester reads the pad only after it has settled: switching the pad to
pd_out pulls the VCO by about 0.6 MHz for 30 ns. The macro has no power-down, and the
self-biased clock inputs draw 0.25 mA with ibias absent.

The detector holds the tank's peak on pd_out and its trough, shifted by a replica, on pd_ref.
The reading is A = 2 (pd_out - pd_ref) / G_pd with G_pd = 1.56, chosen once at design.
The tester reads pd_out at tsel 01 and pd_ref at tsel 10, each reached from 00.

Layout
------

lo_core is drawn by layout/lo_core.py from the sizes in its schematic, 134.0 by 105.0 um. The VCO
pair, injection pair, buffer pair and the two varactor halves are common-centroid, every
transistor row ends in dummies tied to its supply, and the ports sit on metal 3 at the top and
bottom edges. In the run of signoff/lo_core.toml LVS and the extraction pass and the kit's
KLayout deck is clean; Magic's full rules flag licon.16 on every varactor gate, which Magic also
flags on its own varactor cell, and which stays on the pending list.

.. image:: lo_core_layout.png

Plots
-----

``python3 -m doc.plots build/signoff/bodkin_lo`` makes both plots from the run folders of a
sign-off run; the committed ones come from the run named above.

.. image:: lo_top_tt.png

The whole circuit at tt: start-up from the supply ramp on seeded noise, the buffer enabled at
150 ns, the pad switched to div_out at 300 ns and one counter reading.

.. image:: tuning.png

The range of each code from vctrl 0.2 V to vdd - 0.2 V at the four corners, against the band.
