# Channel bench: duty-cycle distortion at ss_cold with the reset code

## Seen

The channel bench at ss_cold, 2 uA peak-to-peak, with the trim code held at the reset code 100000 on bench pins, gave zero chip errors but a duty-cycle distortion of 18.2%, above the specification's 15%. The same run with code 27 gave 2.4%.

## Cause

The offset bench at ss_cold without mismatch reads a raw offset of +0.25 uA at code 100000, and cal_sar settles on code 27 there. Untrimmed, the decision threshold sits 0.25 uA above the middle of a 2 uA signal, so rising edges of `chips` come late and falling edges early. The channel itself is not at fault, because the rows hold the channel with the calibration logic acting.

## Fix

The channel bench must take its trim code from cal_sar (in d_cosim, as the offset bench does) before its figures count at the corners. Until then a run at a corner gives the code on the command line, for example `--at code=27` at ss_cold.

## Resolution

The channel bench now runs cal_sar in d_cosim and takes no code from the bench. At ss_cold and 2 uA it calibrates to code 27 and reads 0.60% (CI run, extracted core).
