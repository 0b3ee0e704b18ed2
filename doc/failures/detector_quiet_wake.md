# Detector: `quiet` too short at a dark wake

## Seen

In the modes bench at ff_hot (2 uA) `lit` and `chips` rose 0.13 us after the dark wake and stayed high for 0.32 us (modes_outputs_low 636 ns).

## Cause

When the stages wake, `tia_out` dips to about 0.9 V and `thr`, which follows it through the mean detector's gate, to 0.56 V. `quiet` held the gate closed for only 108 ns at ff_hot, and the gate's time constant with Cm (about 23 ns at tt) left `thr` 3.3 mV below `tia_out` when it opened. Rm Cm then closes that over microseconds, and 3.3 mV above the detector's null is enough to fire it.

## Fix

The slow pull-up of the `en` delay is 12 um long instead of 8 um, so `quiet` holds about 1.5 times longer. With it the dark wake left `chips` and `lit` low at tt, ss_cold and ff_hot (modes bench, 2 uA, schematic, with the first cut's 60 um pair).
