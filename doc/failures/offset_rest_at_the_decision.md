# Offset bench: an output that rests on the decision

## Seen

`make crossings` at cb203f7 ran the offset bench once at each corner crossing. At ff_cold_low (ff, 1.62 V, -40 C, passives low) the post script stopped with "the output is not at rest before the first pulse", so that crossing has no calibrated offset; the other three gave 0.02 to 0.03 uA with codes 27 to 34. The CI run before this landing (the loop before the start filter) stopped the same way at ff_hot, sample 12, one run of 90; the CI run at 8500dd7 gave a figure for all 90 samples.

## Cause

A rerun of the ff_cold_low case with `tia_out`, `thr` and the ambient loop's `hold` saved (ngspice on a copy of the run's deck) shows that the chain is calibrated almost exactly onto its decision: `tia_out` less `thr` sits 0.15 to 0.17 mV below zero from 75 ns after `done`, and `chips` changes state where it crosses -0.15 mV, the post-amplifier's offset after trim. Over the 100 ns before the first test pulse the difference drifts up by about 25 uV while the ambient integrator settles onto its clamp (`hold` rises from 1.287 V to 1.304 V), and `chips` rises 7 ns before the first pulse and falls again 56 ns later. The residual offset there is a few nanoamperes, well under the bench's 10 nA step, but the output has no rest state for the pulses to move it from, and the post script, rightly, gives no figure for it.

## Status

Open, on the pending list as offset_rest_at_the_decision: a miss of the bench outside the corners of CI. The levers are a first pulse later after `done` (which the offset run at tt can't afford under the plan's 50 s cap, 47.8 s at most in the CI run) or an ambient integrator that is at its clamp by the time `cal` falls; neither has been tried.
