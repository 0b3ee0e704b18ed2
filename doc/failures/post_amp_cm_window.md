# post_amp_cm: trip search window too narrow at ss_cold

## Seen

The first CI run of `signoff run` voided the post_amp_cm run at ss_cold. At 1.5 V of common mode the trip search found no crossing ("measure coarse when: out of interval"), and the next `dc` line failed on the missing value, so all four rows of the bench had no value there.

## Cause

Above about 1.45 V at ss_cold the pair leaves saturation, the gain falls to about 13, and the input offset at the buffer trip grows to 18 mV and beyond, outside the coarse sweep of plus and minus 30 mV.

## Fix

The coarse sweep spans plus and minus 200 mV in 1 mV steps, and the fine sweep 1 mV either side of the coarse trip. The ss_cold run now reads a lowest gain of 27.8 over 0.75 to 1.325 V and a saturated range of 0.72 to 1.45 V.
