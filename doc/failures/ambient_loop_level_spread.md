# ambient_loop: the fast path's levels spread with the corners

## Seen

The comparator's start and end levels (fast mean of `tia_out` above the filtered `pd`, read from a slow ramp of `tia_out` with `hold` held so that the source is on) were at Rc 60 um: 136 and 114 mV at tt, 162 and 138 mV at ff_hot, and near 99 mV to start at ss_cold. The first step of the mean at 30 uA is 126 mV at ff_hot, 144 mV at tt and 162 mV at ss_cold, and the highest settled mean (offset at -3 sigma) 80, 67 and 59 mV. At ff_hot the fast path never fired at 30 uA and the mean never settled (42% off at the end of the run).

## Cause

The level is about half the comparator's tail current times the degeneration resistor, less the pair's Vgs difference. The tail is five units from `tail_bias`, and a unit carries 0.69 uA at ss_cold, 0.95 uA at tt and 1.19 uA at ff_hot, because at L 0.5 um its current follows its drain voltage, which the pair leaves at 0.21 to 0.28 V. The resistor moves the other way by only 12 to 14%, so the level runs opposite to Rf, whose product with the photocurrent makes the first step.

## Attempts

All on the schematic, ambient_loop bench, first light at done.

| # | Change | Result |
|---|---|---|
| 1 | Rc 42 um | ff_hot 30 uA fires; tt end level 67 mV, at the settled mean |
| 2 | pair 16 and 8 um (was 4 and 2), lvt mirror, Rc 41 um, hysteresis sink L 4 um | levels 99/88 (tt), 116/105 (ff_hot), 74 to start (ss_cold); every row met at tt and ff_hot; ss_cold 100 uA at -3 sigma undershoots by 23.7% |
| 3 | as 2, fast mean 92 um (150 ns) | ss_cold 100 uA -3 sigma 24.9%, and ff_hot 30 uA re-fired |
| 4 | as 2, least drive at L 0.7 um, hysteresis sink L 8 um | ss_cold 100 uA -3 sigma 26.6%, ff_hot 30 uA hand-over 10.7% |

## Status

The whole bench at the three corners (`signoff sim signoff/cactus_eye.toml ambient_loop`, 39 runs) leaves four cases open, all where the settled mean sits close under the end level: undershoot 23.7% at ss_cold, 100 uA, -3 sigma, light at `done` (20.3% with the light 50 us later); 22.7% at tt and 34.8% at ff_hot, 30 uA, -3 sigma, light 50 us after `done`; the hand-over step at ff_hot, 30 uA, +3 sigma, light 50 us after `done` (15.5%); and one re-firing of the fast path at ss_cold, 30 uA, +3 sigma, light 50 us after `done`. With the light 50 us after `done` the integrator starts at the preset, not above it, so the fast path reaches the source sooner and ends with more of its ramp in hand.


Attempt 2 is kept. The case left is ss_cold, 100 uA, offset at -3 sigma: the end level (about 65 mV) sits just above the settled mean (59 mV), so the fast path runs to within the fast mean's lag of it and the source overshoots by about 6 uA, an undershoot of 23.7% of the first step against 20%. The lever is a tail current that does not follow the corner: a unit from a cascoded or longer mirror, or a level taken as a resistor ratio from a current that tracks 1/R.
