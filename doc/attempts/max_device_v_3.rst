max_device_v, attempt 3: stronger inverter and a gate capacitor
================================================================

Change
   The buf_en inverter's NMOS ten times wider (W 50) and a 2 pF MIM from the enable switch's gate
   to vss, which holds the gate low against the ripple and keeps the enable fast.

Runs
   bank_bias at ff_cold on the schematic, single-bench run.

Result
   1.9804 V at ff_cold, the inverter's PMOS again the worst device.

Kept
   No. A device whose source sits on the supply cannot meet a limit equal to the supply once any
   ripple reaches its drain below vss, and no filter fast enough for the lock_error row removes
   the ripple. On the extracted core the row reads 1.9865 V at ff_cold on the same PMOS.
