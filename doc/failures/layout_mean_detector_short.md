# mean_detector: tia_out shorted to vss in the three-segment layout

## Seen

After Rm was redrawn in three segments, `signoff run signoff/mean_detector.toml` failed lvs, pex and spec with "the ports in and vss are shorted (that net is the substrate's)". Magic's own DRC was clean.

## Cause

The via stack that ties the ring of Rm to vss kept its old place, which with three segments fell beside the first segment. Its metal2 pad then overlapped the metal2 riser that takes `in` down to that segment, so `in` joined the ring and the substrate.

## Fix

The tie moved to the outer corner of the ring top, 0.19 um clear of the riser. The configuration then ended SIGNOFF PASS.
