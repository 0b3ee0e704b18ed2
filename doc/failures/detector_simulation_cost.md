# The detector's cost in the channel bench

## Seen

A channel run at tt and 2 uA took 284.5 s of analysis with the detector, where the CI run at 8500dd7 gave 81.9 s for a run 2 us shorter. Copies of the run's deck cut at 3 us and at 4 us, with and without the detector and its trim DAC, gave:

| Span | With the detector | Without it |
|---|---|---|
| power-up and calibration, 0 to 3 us | 19.2 s, 6631 points | 13.4 s, 6637 points |
| first microsecond of light, 3 to 4 us | 43.6 s, 6901 points | 17.7 s, 5187 points |

## Cause

In the dark the detector and its DAC only add devices, about 45% more time a point. In light its comparator, gain chain and stretcher switch on most chips, which adds a third more time points and doubles the Newton work a point.

## Status

Open, on the pending list as cpu_budget. No cheaper bench has been tried: the rows need the detector in every channel run.
