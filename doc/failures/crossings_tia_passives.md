# TIA at the passive crossings

## Seen

`make crossings` (extracted tia_core, mean_detector and post_amp, schematic of the rest) met every row at ss at 85 C and at ff at -40 C with 1.62 V, but missed two rows of the TIA where the passives run opposite to the transistors.

| Crossing | Row | Figure | Limit |
|---|---|---|---|
| ff, 1.98 V, 85 C, res and cap high | bandwidth (tia_ac) | 70.7 MHz | at least 80 |
| ss, 1.62 V, -40 C, res and cap low | phase_margin (tia_loop, 100 uA trough) | 41.6 deg | at least 45 |
| ss, 1.62 V, -40 C, res and cap low | phase_margin (tia_loop, 50 uA trough) | 43.4 deg | at least 45 |

The same rows read 100.7 MHz at ff_hot (passives low) and 48.3 degrees at ss_cold (passives high).

## Cause

Rf (res_high_po) and the feedback capacitor (cap_mim_m3_1) both follow the passive corner, so the feedback time constant moves by about a third between the low and high passives at one transistor corner. With fast transistors and high passives the feedback pole sits lowest and sets the bandwidth. With slow transistors and low passives the trough, where the last stage's diode load is off and the loop gain reaches about 220, has the least phase lead from Cf. The feedback capacitor was chosen at the three corners of CI, where the passives move with the transistors, and it trades one of these two cases against the other.

## Fix

None yet. A smaller Cf helps the first case and hurts the second. The levers that act on one case alone are the trough's loop gain (the stage load at the bottom of its swing) and the ambient loop's set point, which makes the trough shallower. Both cases are listed as open.
