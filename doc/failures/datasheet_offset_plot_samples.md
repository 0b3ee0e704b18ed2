# Datasheet offset plot: one raw sample in place of 30

## Seen

The first `make plots` run drew the offset histogram with 30 calibrated samples but a single raw one. The plot read both figures from the spec/values.csv of `signoff sim signoff/cactus_eye.toml offset --corner tt --samples 30`.

## Cause

The offset_raw row is judged as the sigma of its samples, so values.csv holds one line for it (0.289 uA), not one line for each sample. Only offset_cal, judged sample by sample, has 30 lines there.

## Fix

The plot now reads offset_raw_ua and offset_cal_ua from the post.log of each of the 30 sample folders, and stops unless exactly 30 are found. From the same run, the raw offsets spread from -0.55 to 0.45 uA with a sigma of 0.289 uA, which matches the row.
