# TIA loop: phase margin at the trough of a strong signal

## Seen

With the ambient loop holding the mean photocurrent, the trough of a strong signal (no photocurrent, the held current flowing into `pd`) takes `tia_out` below V*. At ss_cold the loop gain there rises from 33 (dark) to about 240, the crossover moves to about 350 MHz, and the margin falls under 45 degrees. The compression map (scripts/compression_map.py, schematic, ambient loop held as a DC current into `pd` beside 0.1 pF, 15% more capacitance on n1, n2 and `tia_out`) found no point with the first cut's stage load that holds 45 degrees:

| Stage load (8 um in all) | Best worst-case margin | That point | Its lowest dark bandwidth |
|---|---|---|---|
| nfet_01v8 8 um (first cut) | 42.0 deg | single clamp 60 um, tap 5, 55 fF | 79 MHz |
| nfet_01v8 7 um and nfet_01v8_lvt 1 um | 45.0 deg | single clamp 45 um, tap 5, 55 fF | 81 MHz |
| nfet_01v8 6 um and nfet_01v8_lvt 2 um | 50.3 deg | single clamp 45 um, tap 5, 55 fF | 75 MHz |
| nfet_01v8 5 um and nfet_01v8_lvt 3 um | 58.4 deg | single clamp 45 um, tap 4, 55 fF | 55 MHz |

The worst case is taken over tt, ss_cold, ff_hot, ss at 85 C and 1.62 V and ff at -40 C and 1.62 V, and over 0 to 100 uA at peak and trough. A matched pair of clamps never reached 35 degrees.

## Cause

The diode load of stage 3 turns off once `tia_out` falls about 0.1 V below V*, because at ss_cold the nfet_01v8 threshold lies just under V*. The gain of stage 3 then climbs while the pole at its output falls, so the loop gain is several times the dark value at the same stage poles. A pair of clamps conducts at the trough as well and lowers the feedback impedance, which raises the crossover further. A feedback capacitor helps up to about 50 fF and then costs more bandwidth than it returns in margin. Side runs with the capacitor across only the upper three quarters or the upper half of Rf (a lead-lag network) lost 9 to 19 degrees against the same capacitor across the whole of Rf.

## Fix

Part of the diode load is nfet_01v8_lvt, whose lower threshold keeps it conducting below V*, so the trough gain stays bounded. Each stage keeps 8 um of diode load in all, so X1 and X2 are unchanged. The lvt share is a trade against bandwidth: 2 um of 8 um is the largest share that keeps the dark bandwidth above the specification's 80 MHz at every corner and crossing with the clamp's loop gain at the 100 uA peak above 2. A diode load of nfet_01v8_lvt alone (3, 5 and 8 um, side runs at ss_cold, tt and ff_hot) spread the stage gain too far over the corners: with 5 um, A was 21 at ss_cold and 57 at ff_hot, and the dark bandwidth at ss_cold fell to 52 MHz.

The chosen point is a single clamp of 45 um with its body at tap 4 of 8, 40 fF across Rf and the 6 um plus 2 um load. It is the widest worst-case margin among the points that keep the specification's 45 degrees and 80 MHz, a loop gain of 2 and 0.3 V of forward bias.

## Status

The map's own targets are missed at the chosen point: the worst margin is 47.4 degrees against 50 (ss_cold, trough of 50 uA) and the lowest dark bandwidth is 83 MHz against 100 (ss at 85 C and 1.62 V; 86 MHz at ss_cold). These figures carry the 15% layout allowance. Without it, and with the real ambient loop block, tia_loop gives 58.2 degrees at tt, 50.4 at ss_cold and 82.8 at ff_hot, and tia_ac gives 93.8, 84.5 and 99.6 MHz (schematic). The loop gain at the 100 uA peak at ss_cold is 3.1 in the map and 1.4 in tia_loop, where the held source is the ambient loop's pfet rather than an ideal current, so the budget line of at least 2 is missed there while the margin is 133 degrees.
