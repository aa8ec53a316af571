max_device_v, attempt 4: lifted low levels and the detector's bias below vdd
============================================================================

The figure now covers every device of every block at codes 0 and 7 at both vctrl ends, over the
code step, the buffer enable and a whole-macro power-down and wake. The first runs of it read
2.54 V at ff_cold on the detector's coupling MIM (its follower gates biased at vdd), with the
enable driver, the bank devices at code 7 and the header gates all over 1.98 V by a few mV.

Change
   The enable switch's gate driver sits on enable_low, held about 55 mV above vss by 20 kohm over
   0.62 kohm and decoupled by 2 pF. The on bank nodes reach vss through 2 kohm, so they rest 60 to
   85 mV up. lo_en_b's low level is held 30 to 55 mV up by a 20 kohm pull-up. The detector's peak
   gates sit at 0.78 vdd from a divider that falls in power-down, with their swing cut by shunt
   MIMs, and its gain and replicas were re-derived (G_pd 0.65).

Runs
   bank_bias at ff_cold, on the schematic and on the extracted core, single-bench runs.

Result
   With the detector below vdd its devices read 1.98 V at most and the figure was 2.33 V, on a
   TSPC stage of the divider, which the figure had never covered. The bank devices read 1.93 V at
   code 7 and the enable switch's driver stays within 0.1 mV of the supply in the static runs.

Kept
   The lifted levels, yes. The detector's bias, no: its smaller signal failed the
   specification's pd_error_mismatch row at ss_hot (10.7%), and the detector went back to its
   landed design, whose gates ride above vdd.
