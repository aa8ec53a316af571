Design review
=============

The plan was reviewed before any circuit was designed, by readers who had no part in it and worked
from the requirements and the plan alone. They worked concrete cases by hand, with no simulation.
A second reading of the plan later added one case on the counter. The first cut was then reviewed
by a reading of its netlists and benches, by an independent reading of its waveforms, and by
single-bench runs at corners that the locked set does not hold (R10 to R20, R25 to R27), and the
revised plan was read once more (R21 to R24). The runs on the extracted core added R28, and the
model, the counter's flow and the datasheet runs added R29 to R31. The tables keep each finding,
the change made and the run that covers it. Where the covering run is not met yet, the row says so
and the figure stays on the pending list.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the varactor gates on the tank and the n-wells on vctrl, the C-V step of cap_var_lvt
       falls at vctrl of 0.2 to 0.3 V, so the gain is near zero over most of the range. At ss_hot the
       swing-averaged change is smaller than a cap-high bank LSB and adjacent codes leave a hole.
     - high
     - Gates on vctrl and n-wells on the tank, which puts the step at vctrl of 0.7 to 1.1 V at every
       corner. The varactor is sized on its swing-averaged change at ss_hot, at least 1.3 cap-high
       LSBs.
     - tuning at ss_hot (code_overlap)
   * - R2
     - A buffer pair with gm R_e / 2 near 1 at ss_hot barely oscillates on its own, so its swing
       rests on the injection and pout falls to -8 dBm at a band edge.
     - high
     - Pair sized on gm, gm R_e / 2 of at least 1.6 at ss_hot, a 10 mA tail, MIM only as trim.
     - band_edges pout_dbm and f_free_ghz at ss_hot
   * - R3
     - Oscillating, the tank's DC level falls to about 0.55 V and a node's trough towards 0 V at
       code 0, where R_p is largest. The pair then sits in triode at each peak and lowers Q.
     - medium
     - Tail current chosen so that each trough stays at or above 0.1 V at code 0 and ff_cold. The
       oscillating level of 0.55 V is the bias point for varactors, injection pair and detector.
     - phase_noise (V from a transient, Q at the worst code) and trough_v. The trough target is
       missed at ff_cold (0.069 V at code 0), with a 2.5 mA tail; no row depends on it.
   * - R4
     - Enabling the buffer through its tail gate slews pbias_buf by about 1 V with 0.1 mA, which
       takes up to 115 ns at ss_cold and sets the lock time.
     - medium
     - pbias_buf always biased, and buf_en switches a series PMOS between the tail and the centre
       tap.
     - band_edges lock_time_ns at ss_cold
   * - R5
     - With 1 ns of tester skew, a change from 00 to the pd_ref code passes through the div_out
       code, charging the 5 pF pad, and pd_ref can only pull it down through its small sink.
     - medium
     - Codes 00 none, 01 pd_out, 10 pd_ref, 11 div_out, so each reading is one bit from 00. The
       decoder is break-before-make and holds the pull-down until the code has been stable for
       about 5 ns.
     - peak_detector with skewed selects in both orders
   * - R6
     - The followers conduct only near the peaks, which leaves pd_out n U_T ln k below the peak. A
       fixed G_pd can't remove an offset that moves with temperature.
     - medium
     - A matched replica pair with a sink k times the detector's, so the offset cancels at every
       temperature. In the design the follower gates are AC coupled and biased with the replica
       gates at 0.7 vdd, because the tank level left pd_ref too low even with LVT followers.
     - peak_detector error_pct at every corner and in mismatch
   * - R7
     - A gate shorter than two divided-clock periods can be missed by the synchroniser, and with
       no divided clock done never rises while count holds the last result.
     - low
     - The gate spans at least two divided-clock periods for any divided clock above 25 MHz. The
       count is held in a reference-domain register, and a 64-cycle timeout raises done with 0.
     - counter_rtl, both clock orders and a stopped divided clock
   * - R8
     - The plan's figures disagreed in places (Q_L against R_p, the MIM share of the tank, the
       divider's output range, the oscillating tank level, the injection gm).
     - low
     - Corrected in the plan.
     - none needed
   * - R9
     - Enabling the buffer adds the injection pair's gate capacitance to the VCO tank and moves it
       by 1 to 2 MHz.
     - low
     - Accepted, since the later PLL absorbs it. No row depends on it.
     - lo_top enable_step_mhz
   * - S1
     - Second reading. With a 50 MHz reference, a 4-cycle gate and a 33 MHz divided clock, the
       acknowledge from the previous reading is still high when the gate closes, so a running count
       is taken. If the divided clock stops between readings, the old count is reported instead
       of 0.
     - medium
     - The reference domain accepts an acknowledge only after it has seen it low since the gate
       opened, and otherwise times out with 0.
     - counter_rtl, repeated short gates without reset and a divided clock stopped between
       readings

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The band keeps no margin for the core's own parasitics. band_high was 0.9% above its limit
       at ss_cold, and 35 fF more on each tank node missed it. The varactor n-wells on the tank
       add well-to-substrate capacitance that no schematic model holds.
     - high
     - The band is widened and placed on the extracted core by the fixed MIM (12.65 to 12.09 um).
       Extracted tuning runs give 2.5389 GHz at the top at ss_cold and 2.2731 GHz at the bottom at
       ff_cold, 35 and 107 MHz beyond the edges. The drawn dummies no longer load the bank nodes.
     - tuning and band_edges on the extracted core
   * - R11
     - Slow transistors with low passives at 1.62 V and -40 C put code 7 at 2.4001 GHz, above the
       2.380 GHz low edge, and fast transistors with high passives at 1.98 V leave the high edge
       15 MHz of margin. The locked corners pair both shifts the same way and hide the case.
     - high
     - Both crossings are rows of signoff/bodkin_lo_crossed.toml, and ``make corners-crossed``
       runs every short bench at four crossings (doc/crossed_corners.rst). With the band widened
       about 4% and placed on the extracted core, the slow crossing reaches 2.3280 GHz and the fast
       one 2.5340 GHz, 52 and 31 MHz beyond the edges.
     - bodkin_lo_crossed band_low, band_high, code_overlap
   * - R12
     - An off bank switch had its nodes pulled to vdd, so at ff_cold they swung 1.38 to 2.40 V and
       the switch and its pull-downs saw 2.40 V.
     - high
     - Off bank nodes are biased at vdd/2 by their own 48 kohm res_high_po dividers, with NMOS
       pull-downs for the on state. The bank transistors now see at most 1.47 V.
     - bank_bias max_device_v at every corner, bank_device_v
   * - R13
     - A peak-based output power can't tell a locked buffer from one that runs free at another
       frequency, and nothing showed where the buffer stops locking.
     - medium
     - pout is the fundamental at the VCO frequency over 200 whole VCO cycles. band_edges prints
       whether the buffer locks at both ends of the whole tuned range. It does not lock at code 7
       with vctrl at vdd - 0.2 V at tt and the slow corners, so buf_en stays low during a coarse
       search outside the band.
     - lo_top and band_edges pout_dbm, locked_range_low, locked_range_high
   * - R14
     - The detector read +7.6% at ss_hot and -6.4% at ff_cold, at one amplitude, with mismatch
       judged at tt only, so a 2-sigma sample at ss_hot would cross 10%.
     - medium
     - The detector holds peak and trough and reads their difference, so the tank's common-mode
       second harmonic cancels; G_pd is 1.56. Mismatch runs at ss_hot and ff_cold.
     - peak_detector error_pct; pd_error_mismatch
   * - R15
     - A tank model biased at one level errs by 0.2 to 0.95%, because with the wells on the tank
       its level moves the frequency as vctrl does.
     - medium
     - The model takes the oscillating level and amplitude of each code from short transistor
       transients, its fixed capacitance from a sine drive at that level and swing, and its pair
       law from a DC sweep. The level runs gave 0.693 V at code 0 and 0.739 V at code 7 at tt, and
       0.652 to 0.798 V over the corners. The five compared points sit on the steepest part of each
       curve. Worst error 0.34% at ff_cold, code 0, 0.20% at tt (vco_model, extracted core).
     - vco_model error_pct
   * - R16
     - A bank bit switched off while running forward-biased its node junctions and settled in
       about 150 ns.
     - low
     - The new bias settles a step from code 7 to 0 in 17 to 32 ns at the four corners, against a
       100 ns budget. The first troughs still reach -0.6 V, which no bias network prevents.
     - bank_bias step_settle_ns and the bank node minima
   * - R17
     - The buffer tank's Q near 1 passes the third harmonic at -19 to -22 dBc. No row bounds it.
     - low
     - Printed beside pout.
     - lo_top and band_edges h2_dbc, h3_dbc
   * - R18
     - After the load step to 50 ohm the buffer stays locked but its swing falls 2.2 to 3 times.
     - low
     - Printed beside the pulling figure.
     - band_edges pout_50_dbm
   * - R19
     - The second pd_out window read 1.2 to 3.2 mV above the first, so the reading was still
       settling.
     - low
     - Each level is read 80 to 90 ns after its select, and the bench prints the agreement of the
       two code-0 readings.
     - peak_detector settle_pts
   * - R20
     - The whole-circuit count is a function check only: one count of a 4-cycle gate is 800 MHz
       at the VCO.
     - low
     - Stated in the bench. The counter's accuracy rests on its RTL bench at every gate length.
     - counter_rtl
   * - R25
     - An impulse-sensitivity computation put the phase noise at -113.5 dBc/Hz at tt against the
       estimate's -115.8, most of the gap being the ibias mirror's flicker noise, which reached the
       tail through a filter whose pole was at 62 MHz.
     - medium
     - pbias_vco is filtered at 100 kHz (800 kohm and 2 pF), with a switch that bypasses the
       resistor for about a microsecond after power-up. The flicker corner is taken over every
       device that sets the tail's current.
     - phase_noise flicker_corner_khz and pn_1mhz_dbc
   * - R26
     - At a 12 ps step the VCO ran 0.27% slow, and the enable step came from different steps
       before and after enable.
     - medium
     - Each frequency figure was checked at half its step at tt (doc/notes.rst). The enable step
       is measured in band_edges, where every time point in both windows is 4 ps apart.
     - band_edges enable_step_mhz
   * - R27
     - Switching the pad to pd_out pulls the VCO by 0.6 MHz for about 30 ns, and the
       self-biased clock inputs draw 0.25 mA with ibias absent.
     - low
     - Stated in the datasheet: the tester reads after the pad has settled, and the macro has no
       power-down.
     - none needed
   * - R28
     - On the extracted core the buffer's free-running frequency is 55 to 65 MHz lower than on the
       schematic (2.350 GHz at ss_cold), since its output nodes carry 73 to 77 fF of wiring
       against an estimate of 15 fF. Lock margin at the high band edge shrinks.
     - medium
     - Open. The buffer locks at both band edges at every locked and crossed corner on the
       extracted core. The 23 fF trim is smaller than the shift, so a re-centring needs a smaller
       L_buf or lighter output wiring.
     - band_edges f_free_ghz and lock_error

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - Extracted with every finger its own device, lo_core made a tuning transient 49 times slower,
       which would put CI at hours.
     - high
     - layout/merge.py joins the extracted fingers and units back into the schematic's devices,
       under their names, and keeps every capacitor. An extracted lo_top run at tt took 377 s,
       against 381 s on the schematic. The detector bench's divider stages became their
       clock-input charge, which halved its runs at ff_cold.
     - CI wall time in the README; doc/notes.rst
   * - R22
     - A varactor sized at ss_hot leaves code 6 and 7 without overlap at ss_cold once the band is
       widened, since the tank level is highest there.
     - high
     - sizing/size_vco.py sizes the varactor at ss_cold, code 7, with the tank level and swing of
       that corner: 63 units a side, 1.30 cap-high LSBs. The least overlap on the extracted core is
       16.8 MHz at ss_cold.
     - tuning at ss_cold and the crossed corners
   * - R23
     - No bias network stops a bit that turns off from forward-biasing its node, and a 2% Q loss
       needs 24 kohm or more.
     - medium
     - Each off node sees 24 kohm at vdd/2. The code step is printed with each node's minimum.
     - bank_bias step_settle_ns and the bank node minima
   * - R24
     - Codes 0 and 7 at the ends of vctrl lie outside the band, where the replica's cancellation
       leaves about 2.5% at 85 C.
     - medium
     - The detector is read at codes 0 and 7 with vctrl at vdd/2, in one deck, and the worse
       reading is the figure.
     - peak_detector error_pct

Findings of the model, the counter's flow and the datasheet runs
----------------------------------------------------------------

The model's comparison, the counter's flow and the sweep of the whole tuned range with the buffer
enabled (``make lock-range``) added three findings.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R29
     - The planned model, a tanh negative conductance with the fixed capacitance from the tank's
       small-signal AC, reads 0.29 to 1.01% off the transistors even with its amplitude matched.
       The pair draws its current in pulses, the fixed capacitance in oscillation is 3 to 5.5 fF
       below the small-signal value, and the pair's channel current carries a quadrature part
       (about -4 to +9 fF) from the tank's common-mode second harmonic, which the varactors'
       series resistance damps.
     - medium
     - The model's pair is a drain-current law from a DC sweep, fed through a centre tap with its
       common-mode network; its fixed capacitance comes from a sine drive at each code's level and
       swing, and each varactor sits behind its series-resistance law. Worst error 0.34%.
     - vco_model error_pct; doc/notes.rst, Tank model
   * - R30
     - The counter draws 0.27 mW at the slow corner and 0.40 mW at the fast one at the flow's
       default switching activity, against the plan's 0.2 mW. The supply-power row reads the
       transistors only, since the counter runs in d_cosim.
     - low
     - Stated in the datasheet beside the supply power, which stays far inside its 38 mW row.
     - counter_flow power_mw
   * - R31
     - With the buffer enabled, single points outside the band fail to lock between locked ones
       (tt 2.631 and 2.655 GHz, ss_hot 2.253 GHz, ff_cold 2.627 and 2.654 GHz), and code 0 at
       vctrl 0.2 V at tt reads 87.8 kHz against the 100 kHz lock criterion.
     - low
     - The band lies inside an unbroken locked span at every corner. Stated in the datasheet; a
       coarse search outside the band keeps buf_en low. The cause was not examined.
     - doc/lock_range.csv

Review of the built specification and of the plan beyond it
-----------------------------------------------------------

A clean-clone CI run on a new machine, a reading of the netlists, the GDS and the merged
extraction, single-bench runs at four crossings the project had not run and runs of the whole
circuit under late bias, enable toggling and code steps found R32 to R39. A reading of the plan's
sections on power-down, device voltages, the drawn macro, the drive setting and the CPU budget
found R40 to R46. R36, R37, R39 and R43 belong to the drawing of every block and are open here.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R32
     - .ci/run installed numpy, pytest and gdstk by name while doc/plots.py imports matplotlib, so on
       a machine without it no test was collected and no sign-off ran.
     - high
     - requirements.txt lists every package the project imports. .ci/run installs it into a fresh
       environment of its own, first on PATH, so that nothing installed by hand is seen.
     - .ci/run on a clean clone
   * - R33
     - The buf_en inverter's devices read 1.9865 V at ff_cold (1.9913 V at ff, 1.98 V, 85 C with
       low passives), since the enable switch's gate couples the tail's ripple into a driver
       output held at vss.
     - medium
     - The switch gate's driver now sits on enable_low, held 49 to 60 mV above vss by 20 kohm from
       the internal enable over 0.62 kohm and decoupled by 2 pF in lo_tank. Its devices stay
       inside the rails in the static runs; see R35 for the row.
     - bank_bias device_v_lo_core
   * - R34
     - The detector's follower gates were biased at vdd and AC coupled to the tank, so they peaked
       at 2.49 V at ff_cold.
     - high
     - Open. Biased at 0.78 vdd with their swing cut to 0.44 of the tank's, the gates stayed at
       1.66 V, but the smaller signal failed pd_error_mismatch at ss_hot (10.7%) and larger
       followers spread the gain over corners (doc/notes.rst). The detector keeps its landed
       design.
     - bank_bias device_v_lo_pkdet; peak_detector pd_error and pd_error_mismatch
   * - R35
     - The device-voltage figure covered lo_core at code 0 in a static window only.
     - medium
     - bank_bias now reads every device of every block at codes 0 and 7 at both vctrl ends, over
       the code step, the buffer enable and a whole-macro power-down and wake, with each leaf
       block's worst device printed. Poly resistors and MIMs count from each terminal to the
       substrate. The bank devices at code 7 stay under 1.98 V with the on nodes lifted 60 to
       85 mV. The row stays open; see below.
     - bank_bias max_device_v and device_v_BLOCK
   * - R36
     - Each pair's edge fingers belong to one device and the dummies sit on their own diffusion.
     - medium
     - Open: the next step, with every block drawn.
     - a GDS read of the finger order
   * - R37
     - The divider is never judged at the top of the tuned range.
     - medium
     - Open: the next step, with the divider drawn.
     - the divider's block row
   * - R38
     - ibias arriving 400 ns after the supply left the VCO off while the enabled buffer ran free,
       since the filter bypass was timed from the supply ramp.
     - high
     - lo_bias keys the bypass to bias_on, the last of the supply, lo_en and a sensed ibias, and
       holds it for the ready timer (about 80 ns at tt). The buffer's internal enable is buf_en
       and lo_en and ready.
     - wake, ibias case
   * - R39
     - The buffer's lock headroom is thin at tt, 1.62 V, -40 C.
     - medium
     - Open: the next step re-centres the buffer on the drawn tank and core.
     - band_edges at the crossings
   * - R40
     - Sinking ibias in power-down keeps the bias source's 100 uA flowing.
     - high
     - A transmission gate opens the ibias pin, and the benches feed ibias from a PMOS mirror on the
       macro's supply, whose current collapses when the pin opens.
     - power_down pd_current
   * - R41
     - lo_en rising with buf_en high enabled the buffer while the VCO was still starting.
     - medium
     - The internal enable waits for ready. Both wake runs read the buffer's lock from ready and
       its output before it.
     - wake wake_lock and wake_quiet
   * - R42
     - In power-down the divider's nodes float and may drift to a half-on level.
     - medium
     - The divider runs on the clock input's switched supply, and every stage's output and the
       clock input's amp and output are clamped low by NMOS devices in power-down. The divider
       restarts in the power-down cycle of bank_bias.
     - power_down pd_current; bank_bias power-down and wake
   * - R43
     - A block or macro row on a reused deck can't reach its cell by name.
     - medium
     - Open: the next step, with the block configurations.
     - the block configurations
   * - R44
     - A 10,000 CPU-s cap is out of reach with the additions.
     - medium
     - Open. lo_top is 370 ns (the counter's gate and both synchronisers need the divider running
       first), the wake runs use the oscillator without the divider, and .ci/run prints the CPU
       time, but the clean-clone run of c3a5112 took 17,293 CPU-s and 49 minutes: the power-down
       logic and the detector nearly doubled the cost of every oscillator step (doc/notes.rst).
     - the CPU time printed by .ci/run
   * - R45
     - With tsel 11 in power-down the pad driver could feed the tester's 1 Mohm.
     - low
     - lo_testmux forces its decoder to 00 while lo_en is low. The power-down run holds tsel at 11.
     - power_down pd_current
   * - R46
     - The leakiest corner, ff at 1.98 V and 85 C, was in no configuration.
     - low
     - pd_current also runs there in signoff/bodkin_lo_crossed.toml.
     - bodkin_lo_crossed pd_current
   * - R47
     - A supply ramping in last, slower than the ready timer, leaves the VCO settling for
       microseconds, while the documents claimed any order.
     - low
     - The README and datasheet claim any order of ibias and lo_en once the supply is up.
     - no bench
