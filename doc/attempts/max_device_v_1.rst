max_device_v, attempt 1: filter on the enable switch's gate
============================================================

The buf_en inverter's PMOS carries the largest voltage of any core device at ff_cold, since its
output rings a few mV below vss at 2 f0 through the 1370 um enable switch's gate while its source
sits at the 1.98 V supply.

Change
   A 5 kohm resistor and a 1 pF MIM between the inverter's output and the switch's gate.

Runs
   bank_bias at ff_cold on the schematic, and band_edges at ss_hot, single-bench runs.

Result
   1.9800 V at ff_cold once the filtered gate had settled, 40 to 50 ns after the VCO's start. The
   slower enable left the buffer 112 kHz off the VCO over its 200-cycle window at the high band
   edge at ss_hot, against the 100 kHz lock_error row.

Kept
   No. The lock_error row is the specification's, and the filter breaks it.
