# Detector: its gate load on `tia_out` costs trough margin

## Seen

tia_loop at ss_cold, 50 uA trough, extracted core, other blocks schematic:

| Load on `tia_out` | Phase margin |
|---|---|
| without the detector (shutdown footers in place) | 56.36 deg |
| detector with a 60 um pair a side (first cut) | 52.03 deg |
| detector with a 30 um pair a side | 53.78 deg |

The row is met (at least 45 degrees), but the ss_cold margin above it falls from 11.4 to 8.8 degrees, more than the 5% of margin that the modes may cost a binding row.

## Cause

The trough's loop gain is about 135 with a crossover near 240 MHz, where the last stage's output pole already costs phase. The detector's input device adds its gate capacitance to that node beside the post-amplifier's. Halving the pair recovered 1.7 of the 4.3 degrees, so about 0.9 degrees is left even with no pair at all, from the detector's other loads on `tia_out` and `thr`.

## Status

Two attempts recorded above. The 30 um pair is kept: its trim step at ff_hot is 1.14 mV (0.14 uA at the input), which the level window allows. The loss stays on the pending list as trough_margin_detector until a third attempt (a smaller pair with a longer channel, or a share of the feedback capacitor) is made.

In the CI run at 15c25a0, with the 30 um pair, the ss, 1.62 V, -40 C, passives-low crossing read 46.7 degrees at the 50 uA trough (signoff/crossings.toml), against 49.8 at 8500dd7 and the plan's budget of 48; the row's 45 degrees still holds.
