bodkin-lo datasheet
===================

bodkin-lo is a 2.4 GHz local oscillator for SKY130. An NMOS cross-coupled LC VCO with a PMOS tail
sets the frequency through a 3-bit MIM bank and MOS varactors. An injection-locked buffer, whose
small injection pair sits on the VCO tank, drives the 100 ohm differential input of the mixer and
PA driver. A clock input, a TSPC divide-by-64, a peak detector, a test mux and a frequency counter
let a tester check the oscillator through one pad.

Every figure on this page comes from the schematic (no layout is drawn yet) in the sign-off run
``signoff run signoff/bodkin_lo.toml`` that ``.ci/run`` makes on this revision, unless a line says
otherwise. The phase noise is a Leeson estimate, not a simulated spectrum.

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
     - schematic
   * - Start-up from the supply ramp
     - 500 ns max
     - 69.3 ns
     - ss_cold
     - schematic
   * - Supply power
     - 38 mW max
     - 23.1 mW
     - tt
     - schematic
   * - Lowest frequency of any code
     - 2.380 GHz max
     - 2.353 GHz
     - ff_cold
     - schematic
   * - Highest frequency of any code
     - 2.5035 GHz min
     - 2.522 GHz
     - ss_cold
     - schematic
   * - Least overlap of adjacent codes
     - 0 MHz min
     - 22.8 MHz
     - ss_cold
     - schematic
   * - Phase noise at 1 MHz (estimate)
     - -106 dBc/Hz max
     - -116.8 dBc/Hz
     - ss_hot
     - schematic
   * - Buffer output, worse band edge (fundamental)
     - -6 dBm min
     - +0.56 dBm
     - ss_cold
     - schematic
   * - Buffer output, mismatch (fundamental, lo_top)
     - -6 dBm min
     - +0.79 dBm
     - tt
     - schematic
   * - Buffer against VCO over 200 cycles
     - 100 kHz max
     - 25.7 kHz
     - ss_hot
     - schematic
   * - Lock time after buf_en
     - 100 ns max
     - 21.9 ns
     - ss_hot
     - schematic
   * - Pulling, load 100 to 50 ohm
     - 1 MHz max
     - 0.466 MHz
     - ss_hot
     - schematic
   * - Peak-detector reading error, codes 0 and 7
     - 10% max
     - 0.95%
     - ss_cold
     - schematic
   * - Peak-detector error, 10 samples at ss_hot and at ff_cold
     - 10% max
     - 3.94%
     - ss_hot
     - schematic
   * - Largest voltage across two terminals of a core device (project row)
     - 1.98 V max
     - 1.9819 V, missed
     - ff_cold
     - schematic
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

The stretch row of -112 dBc/Hz at tt is met by the estimate (-117.9 dBc/Hz). The device-voltage
row is missed by the buf_en inverter, whose output rings 2 mV below vss through the enable
switch's gate while its other side sits at the 1.98 V supply. The bank transistors, which the
row was written for, see at most 1.47 V.

At the crossed corners of signoff/bodkin_lo_crossed.toml, band_high is met at ff with high
passives, 1.98 V and -40 C, and band_low is missed at ss with low passives, 1.62 V and -40 C
(2.405 GHz against at most 2.380). doc/crossed_corners.rst has every short bench at four crossed
corners.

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
     - -117.9
     - -118.6
     - -116.8
     - -118.6
   * - Noise factor F (.noise)
     - 5.00
     - 5.06
     - 4.63
     - 6.00
   * - Loaded Q at the worst code
     - 7.02
     - 6.99
     - 6.81
     - 7.05
   * - VCO amplitude, V peak differential
     - 0.764
     - 0.690
     - 0.673
     - 0.843
   * - Flicker corner of the tail's current, kHz
     - 20.8
     - 22.2
     - 14.3
     - 32.8
   * - Lowest node voltage at code 0, vctrl 0.2 V
     - 0.125
     - 0.200
     - 0.209
     - 0.068
   * - Buffer free-running frequency, GHz
     - 2.441
     - 2.414
     - 2.457
     - 2.411
   * - Buffer H2 / H3, dBc
     - -100 / -19.3
     - -92 / -18.5
     - -97 / -20.3
     - -102 / -18.1
   * - Buffer output after the step to 50 ohm, dBm
     - -3.99
     - -3.78
     - -5.56
     - -2.21
   * - Locks at code 7, vctrl vdd - 0.2 V (VCO, GHz)
     - no (2.246)
     - no (2.153)
     - no (2.154)
     - yes (2.353)
   * - Locks at code 0, vctrl 0.2 V (VCO, GHz)
     - yes (2.657)
     - yes (2.522)
     - yes (2.525)
     - yes (2.802)
   * - VCO step at buffer enable, worse band edge, MHz
     - +1.06
     - +1.55
     - +1.66
     - +0.53
   * - Code step 7 to 0, settling within 1 MHz, ns
     - 24.9
     - 29.6
     - 32.3
     - 17.7
   * - Lowest bank node after the code step, V
     - -0.64
     - -0.63
     - -0.59
     - -0.61
   * - Largest bank transistor voltage, V
     - 1.35
     - 1.20
     - 1.20
     - 1.47
   * - Supply power (lo_top), mW
     - 23.1
     - 19.1
     - 20.2
     - 26.1

The buffer locks at both band edges at every corner. Beyond the band it may run free: at code 7
with vctrl at vdd - 0.2 V it does not lock at tt and the slow corners, so buf_en is kept low
while a coarse search runs outside the band. H2 is at the simulator's noise floor, since the
schematic is symmetric. The tester reads the pad only after it has settled: switching the pad to
pd_out pulls the VCO by about 0.6 MHz for 30 ns. The macro has no power-down, and the
self-biased clock inputs draw 0.25 mA with ibias absent.

The detector holds the tank's peak on pd_out and its trough, shifted by a replica, on pd_ref.
The reading is A = 2 (pd_out - pd_ref) / G_pd with G_pd = 1.56, chosen once at design.
The tester reads pd_out at tsel 01 and pd_ref at tsel 10, each reached from 00.

Plots
-----

``python3 -m doc.plots build/signoff/bodkin_lo`` makes both plots from the run folders of a
sign-off run; the committed ones come from the run named above.

.. image:: lo_top_tt.png

The whole circuit at tt: start-up from the supply ramp on seeded noise, the buffer enabled at
150 ns, the pad switched to div_out at 300 ns and one counter reading.

.. image:: tuning.png

The range of each code from vctrl 0.2 V to vdd - 0.2 V at the four corners, against the band.
