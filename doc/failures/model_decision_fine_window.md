# Model bench: the decision's fine sweep missed its crossing

## Seen

After the chip buffer gained its squelch gate, the model bench at ss_cold stopped with "the curve never crosses 0.81". The coarse sweep of the decision path at code 011111 went from rail to rail between 0 and 2 mV, and the fine sweep, set to the interpolated centre plus and minus 1 mV, ran from 0 to 1.99 mV while the output switched between 1.99 and 2.0 mV.

## Cause

The chain swings rail to rail within one coarse step, so the linear interpolation between two coarse points puts the centre near the middle of the step whatever the true crossing is, and a window of plus and minus half a step can miss a crossing at either end.

## Fix

The fine sweep spans the coarse step that brackets the crossing, from its low point to its high point, with the same 10 uV step.
