# ambient_loop: the one-shot ended as it fired

## Seen

The first transistor one-shot of the fast path (two NOR latches, `fired` set by the comparator, `ended` set by `fired` and the comparator low) never drove the source: at tt, 100 uA, +3 sigma (`signoff sim signoff/cactus_eye.toml ambient_loop --schematic --corner tt --at ipp=100e-6 --at vos=0.0217 --at tdark=0`) `fired` and `ended` rose within 2 ns of each other 0.1 us after the first light, and the source stayed near 50 nA for the whole run.

## Cause

The comparator output crosses the inverter threshold slowly, and with ripple on the fast mean it makes a runt pulse. The gate that set `fired` and the gate that set `ended` read the comparator through different nodes and thresholds, so `fired` rose while the end gate still read the comparator as low. The first cure (both on the same node, a NAND for the end) still raced at ff_hot, where the comparator took its hysteresis later than the ripple's next dip.

## Fix

The hysteresis is a switched sink on the comparator output (positive feedback once fired, in place of a switched tail, which kicked the output the wrong way), the end is judged on the same node that set `fired`, and `fired` reaches the end gate through a slow inverter loaded by 0.8 pF, so an end can only be taken 100 ns or more after the start. The one-shot then fires once and ends once at every corner of the bench.
