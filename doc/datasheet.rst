bodkin-lo datasheet
===================

bodkin-lo is a 2.4 GHz local oscillator for SKY130. An NMOS cross-coupled LC VCO with a PMOS tail
sets the frequency through a 3-bit MIM bank and MOS varactors. An injection-locked buffer, whose
small injection pair sits on the VCO tank, drives the 100 ohm differential input of the mixer and
PA driver. A clock input, a TSPC divide-by-64, a peak detector, a test mux and a frequency counter
let a tester check the oscillator through one pad.

Every figure on this page comes from the schematic (no layout is drawn yet) in the sign-off run
``signoff run signoff/bodkin_lo.toml`` of this revision, unless a line says otherwise. The phase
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
     - schematic
   * - Start-up from the supply ramp
     - 500 ns max
     - 63.0 ns
     - ss_cold
     - schematic
   * - Supply power
     - 38 mW max
     - 22.8 mW
     - tt
     - schematic
   * - Lowest frequency of any code
     - 2.380 GHz max
     - 2.348 GHz
     - ff_cold
     - schematic
   * - Highest frequency of any code
     - 2.5035 GHz min
     - 2.526 GHz
     - ss_cold
     - schematic
   * - Least overlap of adjacent codes
     - 0 MHz min
     - 22.2 MHz
     - ss_cold
     - schematic
   * - Phase noise at 1 MHz (estimate)
     - -106 dBc/Hz max
     - -115.2 dBc/Hz
     - ss_hot
     - schematic
   * - Buffer output, worse band edge
     - -6 dBm min
     - +0.65 dBm
     - ss_cold
     - schematic
   * - Buffer output, mismatch
     - -6 dBm min
     - +0.75 dBm
     - tt
     - schematic
   * - Buffer against VCO over 200 cycles
     - 100 kHz max
     - 25.3 kHz
     - ss_hot
     - schematic
   * - Lock time after buf_en
     - 100 ns max
     - 21.9 ns
     - ss_hot
     - schematic
   * - Pulling, load 100 to 50 ohm
     - 1 MHz max
     - 0.457 MHz
     - ss_hot
     - schematic
   * - Peak-detector reading error
     - 10% max
     - 7.57%
     - ss_hot
     - schematic
   * - Peak-detector error, mismatch
     - 10% max
     - 2.75%
     - tt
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

The stretch row of -112 dBc/Hz at tt is met by the estimate (-115.8 dBc/Hz).

Figures at each corner
----------------------

These come from the same run. The VCO figures are taken at the lowest-Q code (7), where the
phase-noise estimate is made.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Phase-noise estimate at 1 MHz, dBc/Hz
     - -115.8
     - -116.3
     - -115.2
     - -115.9
   * - Noise factor F (.noise)
     - 5.00
     - 5.06
     - 4.63
     - 6.01
   * - Loaded Q at the worst code
     - 7.04
     - 7.00
     - 6.83
     - 7.08
   * - VCO amplitude, V peak differential
     - 0.761
     - 0.687
     - 0.672
     - 0.841
   * - Tail flicker corner, kHz
     - 622
     - 731
     - 472
     - 904
   * - Lowest node voltage at code 0, vctrl 0.2 V
     - 0.125
     - 0.199
     - 0.207
     - 0.069
   * - Buffer free-running frequency, GHz
     - 2.441
     - 2.414
     - 2.457
     - 2.411
   * - VCO step at buffer enable (lo_top, code 4), MHz
     - -0.034
     - -0.001
     - -0.773
     - -1.014
   * - Supply power (lo_top), mW
     - 22.8
     - 18.9
     - 20.0
     - 25.8

The detector reading is A = 2 (pd_out - pd_ref) / G_pd with G_pd = 0.86, chosen once at tt.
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
