max_device_v, attempt 5: stack order, keepers and clamps in the control logic
==============================================================================

After attempt 4 the logic of the power-down control and the test mux read 2.10 to 2.37 V at
ff_cold: middle nodes of PMOS stacks left floating and kicked beyond the rails by their gates'
edges, and the clock input's gate clamped to vss while the tank still rang.

Change
   The PMOS stacks of the bypass and bias_on gates in lo_bias are ordered so that an edge arrives
   while the middle node is tied to the other side. The test mux's select stacks have keepers on
   their middle nodes. The clock input's clamp sits on amp, not on the AC-coupled gate.

Runs
   bank_bias at ff_cold on the schematic and on the extracted core, a test-mux run with the
   detector bench's selects, single-bench runs.

Result
   lo_clkin fell from 2.37 to 2.04 V, lo_testmux from 2.27 to 2.10 V and the bypass stack from
   2.24 V to inside the rails. What remains in these blocks are Miller overshoots of fast gates
   (a NAND output lifted 66 mV above vdd by its input's edge), the bias sense node kicked 0.24 V
   below vss as bias_on falls, and the bank header's drain taken 0.11 V below vss at wake. The
   figure stays at 2.33 V on the divider.

Kept
   Yes.
