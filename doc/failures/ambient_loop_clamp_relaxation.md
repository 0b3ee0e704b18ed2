# ambient_loop: the off-side clamp relaxed at ff_hot

## Seen

At ff_hot the gate of the source swung by 300 mV with a period of about 0.55 us in the dark after calibration, and the replica's comparison node `clx` swung over its whole range with it (ambient_loop bench, 30 uA, +3 sigma, waveforms of `clx` and `gate`).

## Cause

The clamp compares a replica of the source at 25 nA (MX, 128 um) with a sink of the same current, and its pfet MK sinks `hold` while MX carries less than the sink. `clx` can fall only at the sink's 25 nA, while MX turns on exponentially as `hold` falls, so the loop pulled `hold` far below the preset, let go, and waited for the sink: a relaxation loop. A cascode (MXC) on MX's drain had already kept MX's large drain off `clx`, which was not enough at ff_hot.

## Fix

A 0.2 pF MIM from `clx` to `hold` (CCX) makes MK's drive follow quick moves of `hold`, which damps the loop. The gate then rests at the preset with no swing at every corner. The clamp is also reached from above only: while `cal` is high an lvt diode charges the integrating capacitor to 50 to 150 mV above the preset, and when `cal` falls the clamp brings `hold` to the preset within tens of nanoseconds, a direction in which MX answers quickly.
