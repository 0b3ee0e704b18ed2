# detector: level and tail off their currents at ss_cold

## Seen

The first draft of the detector (lvt pair of 40 um a side on a 300 uA tail, eight Rf segments in parallel in each source leg, the level as an nfet sink of tail_bias on the `thr` side's source) was run by hand with ngspice on the kit's corner models, trim code 100000, `thr` at V*.

| Try | Change | Level at the input (uA, ss_cold / tt / ff_hot) | Trim step (mV) |
|---|---|---|---|
| 1 | first draft, `thr` at 0.85 V | 0.58 / 0.66 / 0.71 | not read |
| 2 | pair 60 um, tail 140 um, level steered into the tail while quiet, `thr` at half the supply plus 20 mV | 0.56 / 0.64 / 0.68 | 0.82 / 0.92 / 0.98 |
| 3 | level as a pfet_01v8 mirror into the `tia_out` side's source, from a 5 um nfet on tail_bias | 0.41 / 0.50 / 0.57 | 1.0 / 1.12 / 1.22 |
| 4 | pfet_01v8_lvt mirror, reference one 10 um finger of the bias diode, tail 180 um | 0.54 / 0.61 / 0.66 | 0.87 / 0.95 / 1.02 |
| 5 | mirror ratio 5/3 in place of 2 (try 4 tripped on a ramped burst near 1.35 uA peak-to-peak at tt once its null was removed) | 0.46 / 0.52 / 0.57 | 0.85 / 0.94 / 1.01 |

## Cause

With `thr` at 0.82 V (V* at ss_cold) the pair's sources sit near 0.16 V, so the tail and a sink of tail_bias at that node leave saturation and the level current falls at ss_cold. A plain pfet_01v8 diode needs 1.2 to 1.3 V, which pushed its nfet reference into triode at 1.62 V. A reference of 5 um against the 10 um diode finger falls in another width bin of the model and gave 0.44 to 0.55 of the diode's current instead of 0.5. The step of the level with the level switched on, about 1 mV over the level current times the leg resistance, is the pair's body effect and tracks over the corners.

## Fix

The level current is sourced from a pfet_01v8_lvt mirror, whose output has a volt of headroom, and is steered into the tail node while `quiet` is high, so the pair current does not change when the level turns on. Its reference is one finger of the bias diode's size. The level still spreads by about plus and minus 10% over the corners, half of it from the bias block's own current (13.6 to 15.3 uA in the tail_bias diode) and the rest from channel-length modulation in the mirrors. The trim step at ff_hot stays 1% above 1 mV. The figures of try 5 are from the detector bench at each corner, schematic.
