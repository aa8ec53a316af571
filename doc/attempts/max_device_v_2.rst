max_device_v, attempt 2: slower filter on the enable switch's gate
===================================================================

Change
   A 10 kohm resistor and a 1 pF MIM between the buf_en inverter's output and the enable switch's
   gate.

Runs
   bank_bias at ff_cold on the schematic, single-bench run.

Result
   1.9801 V at ff_cold, with the enable slower than in attempt 1, which already broke the
   lock_error row at ss_hot.

Kept
   No.
