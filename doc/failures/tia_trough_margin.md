# TIA loop: phase margin at the trough of a strong signal

## Seen

With the ambient loop holding the mean photocurrent, the trough of a strong signal (no photocurrent, the held current flowing into `pd`) takes `tia_out` below V*. At ss_cold the loop gain there rises from 33 (dark) to about 240, the crossover moves to about 350 MHz, and the margin falls under 45 degrees. The compression map (scripts/compression_map.py, schematic, ambient loop held as a DC current into `pd` beside 0.1 pF, 15% more capacitance on n1, n2 and `tia_out`) found no point with the first cut's stage load that holds 45 degrees:

| Stage load (8 um in all) | Best worst-case margin | That point | Its lowest dark bandwidth |
|---|---|---|---|
| nfet_01v8 8 um (first cut) | 42.1 deg | single clamp 60 um, tap 5, 55 fF | 79 MHz |
| nfet_01v8 7 um and nfet_01v8_lvt 1 um | 45.3 deg | single clamp 60 um, tap 5, 55 fF | 77 MHz |
| nfet_01v8 6 um and nfet_01v8_lvt 2 um | 50.2 deg | single clamp 45 um, tap 5, 55 fF | 75 MHz |
| nfet_01v8 5 um and nfet_01v8_lvt 3 um | 58.8 deg | single clamp 60 um, tap 4, 55 fF | 53 MHz |

The worst case is taken over tt, ss_cold, ff_hot, ss at 85 C and 1.62 V and ff at -40 C and 1.62 V, and over 0 to 100 uA at peak and trough. A matched pair of clamps never reached 41 degrees.

## Cause

The diode load of stage 3 turns off once `tia_out` falls about 0.1 V below V*, because at ss_cold the nfet_01v8 threshold lies just under V*. The gain of stage 3 then climbs while the pole at its output falls, so the loop gain is several times the dark value at the same stage poles. A pair of clamps conducts at the trough as well and lowers the feedback impedance, which raises the crossover further. A feedback capacitor helps up to about 50 fF and then costs more bandwidth than it returns in margin. Side runs with the capacitor across only the upper three quarters or the upper half of Rf (a lead-lag network) lost 9 to 19 degrees against the same capacitor across the whole of Rf.

## Fix

Part of the diode load is nfet_01v8_lvt, whose lower threshold keeps it conducting below V*, so the trough gain stays bounded. Each stage keeps 8 um of diode load in all, so X1 and X2 are unchanged. The lvt share is a trade against bandwidth: 2 um of 8 um is the largest share that keeps the dark bandwidth above the specification's 80 MHz at every corner and crossing. A diode load of nfet_01v8_lvt alone (3, 5 and 8 um, side runs at ss_cold, tt and ff_hot) spread the stage gain too far over the corners: with 5 um, A was 21 at ss_cold and 57 at ff_hot, and the dark bandwidth at ss_cold fell to 52 MHz.

The chosen point is a single clamp of 45 um with its body at tap 4 of 8, 40 fF across Rf and the 6 um plus 2 um load. It is the widest worst-case margin among the points that keep the specification's 45 degrees and 80 MHz and 0.3 V of forward bias with the loop closed everywhere.

## Status

The map's own targets are missed at the chosen point: the worst margin is 47.1 degrees against 50 (ss_cold, trough of 50 uA), the lowest dark bandwidth is 82 MHz against 100 (ss at 85 C and 1.62 V; 86 MHz at ss_cold), and the loop gain at the 100 uA peak at ss_cold is 1.44 against 2, with 133 degrees of margin there. These figures carry the 15% layout allowance. Without it, and with the real ambient loop block, tia_loop gives 58.2 degrees at tt, 50.4 at ss_cold and 82.8 at ff_hot, and tia_ac gives 93.4, 83.3 and 99.1 MHz (schematic). A wider clamp (60 um at tap 4) reaches a loop gain of 2.3 at the ss_cold peak, but its lowest dark bandwidth is 78 MHz with 40 fF, and its worst margin is 44 degrees with 25 fF.

The map's earlier rounds gave the transistors no nrd and nrs. The kit's symbols give 0.29/W, and without it the map read the ss_cold peak's loop gain twice too high (3.1 where tia_loop gives 1.4), while margins and bandwidths moved by about 1 degree and 1 MHz. The map now carries them.

The figures above belong to the first core. The TIA was changed again for the corner crossings, with a larger lvt share of the diode load and a trough load in each stage, and its figures are in doc/failures/crossings_tia_passives.md.
