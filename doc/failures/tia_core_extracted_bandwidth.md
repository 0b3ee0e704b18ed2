# tia_core: bandwidth at ss_cold below 80 MHz on the extracted netlist

## Seen

With the clamp chosen by the compression map drawn (Rf in eight segments with the body tap after the fourth, a 45 um nfet_01v8_lvt clamp in a 65 um2 p-well over deep n-well, 40 fF across Rf), `signoff sim signoff/cactus_eye.toml tia_ac` on the extracted tia_core, mean_detector and post_amp gave:

| Corner | Schematic with estimated loads (MHz) | Extracted (MHz) |
|---|---|---|
| tt | 93.4 | 86.7 |
| ss_cold | 83.3 | 76.7 |
| ff_hot | 99.1 | 93.2 |

The transimpedance at 1 MHz is unchanged (79.7, 80.5 and 78.6 dBOhm). The extracted column is the layout after the third attempt below. The block row of signoff/tia_core.toml (tia_core_ac, next stages as kit devices) reads 76.4 MHz at ss_cold. tia_loop on the extracted netlists still holds: 59.1 deg worst at tt and 50.1 deg worst at ss_cold.

## Cause

Two parts of the schematic's estimate do not survive extraction.

The p-well of the clamp sits on the tap of Rf, and its junction to the deep n-well was carried in the schematic as 27 fF (the kit's pw2dn at the drawn area and 0.9 V reverse). Magic extracts it as overlap capacitance only, 9.8 fF between `body` and vdd. Capacitance at the middle of Rf lifts the feedback impedance at high frequency, so losing it costs bandwidth.

The first layout added 10.4 fF between `fb` and `tia_out`, in parallel with the 40 fF of Cf. About 7.6 fF of it is inside the clamp (interleaved source and drain strips and the gate, all at fb or tia_out), and 2.4 fF is the top-plate metal of Cf over its bottom plate.

A schematic run with Cwell at 10 fF gave 80.9 MHz at ss_cold, and with Cf at 50 fF as well 75.4 MHz, which reproduces the extracted figure.

## Attempts

1. Cf beside the fb end of Rf, its top plate taken across to tia_out on metal3: fb to tia_out 10.49 fF, tia_ac 75.5 MHz at ss_cold (extracted).
2. Cf between Rf and the clamp, under the tia_out rail and over the fb rail: 10.42 fF, 75.7 MHz.
3. Clamp gates contacted on one side only, source and drain metal over the middle half of each strip, rails 0.3 um wide: 8.27 fF, 76.7 MHz.

The drawn sizes followed the schematic, so the remedy was a design choice: a Cf smaller by the extracted 8 fF, or the p-well junction counted at what Magic extracts.

## Fix

Cf was made smaller by about the capacitance that the drawn clamp adds across Rf, and a little more for the well junction that extraction does not carry. With Cf at 3.6 by 3.6 um (about 26 fF drawn, 34 fF across Rf after extraction), `signoff sim signoff/cactus_eye.toml` on the extracted tia_core, mean_detector and post_amp gave:

| Run | tt | ss_cold | ff_hot | ss, 85 C, 1.62 V |
|---|---|---|---|---|
| tia_ac bandwidth (MHz) | 95.2 | 85.5 | | 83.2 |
| tia_loop worst margin (deg) | 56.7 | 48.3 | 82.9 | |

A Cf of 4.0 by 4.0 um (32 fF) gave 81.4 MHz and 49.4 degrees at ss_cold, too close to the bandwidth limit, so the smaller capacitor was kept.
