# Shutdown current: trapezoidal ringing in the supply current

## Seen

The first run of the shutdown bench at tt read -11.7 uA into `vdd` 1 us after `en` fell, that is 11.7 uA flowing back into the supply, with -5.2 uA from post_amp and -7.8 uA from chip_buffer. An operating point with `en` low in the same deck gave 0.53 uA in all. With the largest time step cut to 2 ns the same run read -8.3 uA, with other blocks changing sign.

## Cause

In shutdown every node comes to rest within a few hundred nanoseconds, while the step control of the trapezoidal method still admits the alternating error currents of the large capacitances (the 4 pF photodiode, the footers, the mean detector's Cm). Their sum appears in the supply current at the microampere level and carries no physical meaning. KCL across the deck showed it: the bench reference current was the only source that could have fed a current back into the supply.

## Fix

The bench runs with method=gear. The supply current at 1.1 us then reads 0.367 uA at tt, the same with and without the 2 ns step limit (0.3669 and 0.3668 uA), close to the operating point, and every block draws a positive current.

That first shutdown bench, a deck of the front end, the decision path and the bias alone, was replaced by the channel's modes bench, which runs with method=gear for the same reason.
