# TIA footer: stage gain and the trough margin

## Seen

The first footer was an nfet_01v8 of 100 um (L 0.35 um) in the sources of each stage's nfets, sized only for the drop at the highest stage current. On the schematic it moved the two tightest rows in opposite directions, against the same runs without a footer:

| Footer a stage | tia_ac bandwidth, ss_cold | tia_loop margin, ss, 1.62 V, -40 C, passives low, 50 uA trough |
|---|---|---|
| none | 88.57 MHz | 55.17 deg |
| 100 um | 90.99 MHz | 54.14 deg |
| 300 um | 89.36 MHz | 54.83 deg |
| 500 um | 89.04 MHz | 54.96 deg |

On the extracted core that crossing has 49.8 degrees, so its margin over 45 degrees is 4.8 degrees, and a loss of 1 degree is about a fifth of it.

## Cause

The footer is shared by the input device and the diode load. The signal current of M2 returns through the footer, so the shared source node moves with the input and lifts the drive of M1 and of the loads together. The stage gain rises by about R gm2 (gm1 + gm3)/(gm1 + gm2), a few percent at 100 um, and the trough, where the loop gain is already above 100, loses margin while the dark bandwidth gains. A header would instead degenerate M2 and cost bandwidth, and a pfet needs about three times the width for the same resistance.

## Fix

The footer is 520 um (26 fingers of 20 um) in each stage, which keeps the change in the trough margin near 0.2 degrees on the schematic. Its drop is 6.3 mV at most at ff_hot and 100 uA (schematic, peak, trough and dark with `cal` high). The three footers sit in a row under the stages, one under each at the same place.
