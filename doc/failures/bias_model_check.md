# Bias: BSIM4 parameter check on the DAC diode

## Seen

The DAC diode of the bias cell, nfet_01v8 W 7 um L 2 um in 7 fingers, stops a plain ngspice run at every process corner with "Fatal: Pclm = -1.07 is not positive". `signoff sim` skips the model check, so the benches ran on a model with a negative channel-length modulation term.

## Cause

The kit's bin for this finger geometry gives a negative Pclm. A single finger of W 1 um L 2 um, the DAC unit cell itself, is a different instance geometry and passes the check at tt, ss and ff.

## Fix

The diode is seven copies of the unit cell (W 1 um, L 2 um, mult 7), which also makes it track the unit sinks that it mirrors into.
