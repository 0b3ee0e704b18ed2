# startup: no initial timepoint at ss_cold with the ambient loop

## Seen

Once the startup bench carried the ambient loop, `signoff sim signoff/cactus_eye.toml startup --corner ss_cold` (schematic) stopped at the first timepoint of the supply ramp from 0 V ("Timestep too small; initial timepoint"), and printed no settling time. The tt and ff_hot runs settled in 16.1 ns and 16.0 ns.

## Cause

Runs with parts of the ambient loop taken out showed that the preset's replica sink alone caused it: one nfet_01v8 of W 0.42 um and L 20 um with its gate on `tail_bias`. The same device at L 3 um or 10 um starts cleanly, so the stall follows the model at that length and -40 C with every node at 0 V, not the circuit.

## Fix

The sink is two devices of L 10 um in series (M16 and M31), which carry the same 45 nA or so. startup then settles in 16.1 ns (tt), 15.4 ns (ss_cold) and 16.0 ns (ff_hot).

The preset was rebuilt later (doc/failures/ambient_loop_preset_power_up.md) around a single sink of L 3 um, which starts cleanly (startup 15.4 ns at ss_cold).
