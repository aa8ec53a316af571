max_device_v, attempt 6: the TSPC stage's evaluation stack
==========================================================

In every TSPC stage the evaluation node b floats high while the clock is high and is lifted
0.16 V above vdd by the clock's rising edge through the precharge PMOS, while node a floats low
and is pulled 0.17 to 0.31 V below vss through the evaluation NMOS's gate as the clock device
below it discharges n2. b and a then sit 2.3 V apart across that NMOS.

Change
   The clock NMOS moved to the top of the evaluation stack, so that n2 no longer swings under a.

Runs
   The divider alone at ff (1.98 V, -40 C) from a 2.8 GHz clock through 200 ohm, 40 ns.

Result
   2.43 V against 2.36 V with the stack as drawn: b now shares its charge with n2 and the clock
   device's own drain carries the kick.

Kept
   No. A divider whose dynamic nodes stay inside the rails needs keepers or static latches, which
   belongs with the divider's redesign for the top of the tuned range.
