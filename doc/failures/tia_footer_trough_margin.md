# TIA footer: stage gain, wiring and the trough margin

## Seen

The first footer was an nfet_01v8 of 100 um (L 0.35 um) in the sources of each stage's nfets, sized only for the drop at the highest stage current. On the schematic it moved the two tightest rows in opposite directions, against the same runs without a footer:

| Footer a stage | tia_ac bandwidth, ss_cold | tia_loop margin, ss, 1.62 V, -40 C, passives low, 50 uA trough |
|---|---|---|
| none | 88.57 MHz | 55.17 deg |
| 100 um | 90.99 MHz | 54.14 deg |
| 300 um | 89.36 MHz | 54.83 deg |
| 500 um | 89.04 MHz | 54.96 deg |

On the extracted core that crossing has 49.83 degrees, so its margin over 45 degrees is 4.83 degrees, and a loss of 1 degree is about a fifth of it.

The next layout placed footers of 520 um in a row between the stages and Rf, with Rf, the clamp and Cf moved 21.5 um down. The extracted crossing then read 49.43 degrees, twice the loss that the schematic showed. Footers of 1040 um in the same place, with Rf and the clamp 41.5 um down, read 49.33 degrees, although their resistance is half.

## Cause

The footer is shared by the input device and the diode load. The signal current of M2 returns through the footer, so the shared source node moves with the input and lifts the drive of M1 and of the loads together. The stage gain rises by about R gm2 (gm1 + gm3)/(gm1 + gm2), a few percent at 100 um, and the trough, where the loop gain is already above 100, loses margin while the dark bandwidth gains. A header would instead degenerate M2 and cost bandwidth, and a pfet needs about three times the width for the same resistance.

In the layouts with the footers above Rf, the metal3 strap from stage 3's output down to the clamp and Rf grew by the footers' height and ran over them, and its capacitance on `tia_out` cost about 0.01 degree of trough margin for every micrometre.

## Fix

The footer is 1040 um (26 fingers of 40 um) in each stage, and the three footers sit in a row under Rf and the clamp, one under each stage at the same place. Rf, the clamp and Cf keep their places, so `tia_out` keeps its wiring, and each stage's source rail comes down to its footer on metal4. The extracted crossing reads 49.68 degrees. The drop is 3.2 mV at most at ff_hot and 100 uA (schematic, peak, trough and dark with `cal` high).
