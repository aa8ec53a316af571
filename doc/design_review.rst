Design review
=============

The plan was reviewed before any circuit was designed, by readers who had no part in it and worked
from the requirements and the plan alone. They worked concrete cases by hand, with no simulation.
A second reading of the plan later added one case on the counter. The table keeps each finding, the
change made and the run that covers it. Where the covering run is not met yet, the row says so and
the figure stays on the pending list.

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
