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

Rf (res_high_po) and the feedback capacitor (cap_mim_m3_1) both follow the passive corner, so the feedback time constant moves by about a third between the low and high passives at one transistor corner. With fast transistors and high passives the feedback pole sits lowest and sets the bandwidth. With slow transistors and low passives the trough, where the last stage's diode load is off and the loop gain reaches about 220, has the least phase lead from Cf. The feedback capacitor was chosen at the three corners of CI, where the passives move with the transistors, and it trades one of these two cases against the other. Every dark response was overdamped (dark margins of 88 to 104 degrees), because Cf was sized for the trough alone.

A trough load made of one device does not turn on at ss, -40 C. At the 100 uA trough `tia_out` sits 0.41 V below V* and the stage input only 0.05 V above it, and at the 50 uA trough the output is 0.2 V down, while every allowed device needs 0.63 V (nfet_01v8_lvt) to 0.72 V (nfet_01v8) there. A load referred to vdd instead conducts at V* at ff_hot, where vdd less V* is 1.03 V, as much as it does at the ss_cold trough.

## Attempts

Attempts 1 to 5 were ngspice runs of the signoff decks on the first core's extracted netlist with the changed devices written into it, at the crossing that each one aims at. Attempt 6 is the drawn core.

| # | Change | 100 / 50 uA trough, ss, -40 C, passives low (deg) | Bandwidth, ff, 85 C, passives high (MHz) | Other |
|---|---|---|---|---|
| 1 | nfet_01v8_lvt follower from vdd to each stage output, gated by the stage input, 1 to 4 um | 41.2 to 40.0 / 43.0 to 41.9 | 70.7 to 70.9 | its gate-source voltage is 0.46 V at the trough, 0.68 V under threshold |
| 2 | pfet_01v8 diode from vdd to each stage output, 1 and 3 um | 46.2, 53.4 / 43.7, 43.3 | 67.2, 62.1 | 95.3 and 87.5 MHz at ff_hot |
| 3 | Cf removed, and Cf of half the area | 32.7, 37.7 / 34.2, 39.3 | 86.6, 77.7 | |
| 4 | diode load 4 um nfet_01v8 and 4 um nfet_01v8_lvt | 53.2 / 58.3 | 63.4 | 50.3 MHz at ss_cold |
| 5 | attempt 4 with M2 at 36 um (X2 4.5), 18 fF of Cf, Rf 8% lower, and the trough load below | 80.4 / 49.8 | 88.3 | 86.6 MHz at ss_cold |
| 6 | attempt 5 drawn | 79.2 / 45.8 | 89.6 | 97.7 MHz at ss_cold |

## Fix

The stage keeps M1 (nfet_01v8, 20 um) and gets a wider M2 (pfet_01v8_lvt, 36 um), so X1 stays 2.5 and X2 becomes 4.5. The larger X2 raises A at ff_hot, where the crossing's bandwidth was lowest, and lifts the peak's top at ss_cold (loop gain 7.0 at the 100 uA peak, against 2.9). The diode load is 3.5 um of nfet_01v8 and 4.5 um of nfet_01v8_lvt, 8 um in all. The larger lvt share keeps the load on 0.2 V below V*, which bounds the gain at the 50 uA trough.

Each stage also carries a trough load. M5 to M7 are an eighth of the stage (nfet_01v8 2.5 um, pfet_01v8_lvt 4.5 um, a 1 um nfet_01v8 diode) driven by the stage output, so their output `sense` rests about 0.1 V above the output in the dark and rises as the output falls. `sense` gates M8, a 2 um nfet_01v8_lvt follower from vdd into the output. In the dark its gate sits 0.07 to 0.09 V above its source, so it is off at every corner. At the 100 uA trough the gap is 0.9 to 1.0 V, and M8 holds the last stage's gain down (loop gain 44 against 219 at ss, -40 C, passives low). It acts on the second stage at the peak in the same way.

Rf is eight segments of 3.9 um (9.2 kOhm at tt, 8% lower), which lowers both the feedback time constant and the trough's depth. The input-referred trim step at ff_hot moves from 0.087 to 0.092 uA (0.7435 mV from trim_sweep over a transimpedance of 78.16 dBOhm). Cf is 3.6 um by 2.5 um (about 18 fF, 26 fF with the clamp's own capacitance), which balances the 50 uA trough at ss, -40 C, passives low against the bandwidth at ff, 85 C, passives high. Attempt 6 missed the first by 2.2 degrees, so the diode load's lvt share went from 4 to 4.5 um, which trades 8 MHz of the bandwidth at ss_cold for 3.5 degrees at that trough.

## Figures

`signoff sim scripts/crossings.toml tia_ac tia_loop` at every corner, extracted core, before (the first core) and after the fix. The phase margin is the worst of 0, 25, 50 and 100 uA, peak, trough and dark.

| Corner | Bandwidth before (MHz) | after | Phase margin before (deg) | after | Transimpedance after (dBOhm) |
|---|---|---|---|---|---|
| tt | 95.2 | 117.0 | 56.7 | 83.6 | 79.22 |
| ss_cold | 85.5 | 89.2 | 48.3 | 56.0 | 79.99 |
| ff_hot | 100.7 | 126.5 | 82.9 | 86.4 | 78.16 |
| ss, 1.62 V, 85 C, passives high | 83.2 | 101.4 | 57.0 | 72.8 | 80.49 |
| ff, 1.62 V, -40 C, passives low | 103.5 | 113.7 | 57.6 | 81.2 | 77.65 |
| ss, 1.62 V, -40 C, passives low | 127.8 | 131.2 | 41.6 | 49.3 | 77.53 |
| ff, 1.98 V, 85 C, passives high | 70.7 | 88.2 | 74.3 | 76.9 | 80.61 |

The transimpedance at 1 MHz fell by about 0.5 dB at every corner (79.73, 80.54 and 78.65 dBOhm before at tt, ss_cold and ff_hot). The input noise over 100 kHz to 100 MHz is 39.9, 37.9 and 41.7 nA at tt, ss_cold and ff_hot (44.7, 44.3 and 46.6 before), and start-up takes 15.5, 17.5 and 15.1 ns. The largest clamp junction forward bias is 0.24 V. At the four crossings (ss at 85 C, ff at -40 C, ss at -40 C and ff at 85 C, the last two with the passives opposite) the input noise is 47.3, 37.1, 42.8 and 37.1 nA, against 52.7, 42.6, 50.3 and 40.6 nA for the first core, which was placed into the same tia_noise decks for the comparison.

Rf moved, so the runs that depend on it were repeated on the extracted core. The trim step from trim_sweep at ff_hot is 0.7435 mV, 0.092 uA at the input (0.087 uA before). The ambient_loop bench with the transconductor offset at +3 sigma settles at 30 uA in 4.16, 4.56 and 3.70 us and at 100 uA in 1.64, 2.14 and 1.50 us at tt, ss_cold and ff_hot, while 2 uA still ends 12.0, 7.8 and 6.9% off, the open row of signoff/pending. The 30 offset samples at ff_hot give at most 0.10 uA after calibration (0.09 uA in the CI run at 6d0c8a3), with trim codes from 28 to 42. The ambient loop's own margin (ambient_margin, 60 uA of steady light, at least 60 degrees) falls with the new core: 63.7 degrees at ff_hot with the offset at +3 sigma, against 70.7 degrees for the first core in the same deck, and 63.7 against 70.1 degrees at ff, 85 C, passives high (`make crossings`). The rest of the ambient loop rows hold. The model bench at tt gives a model bandwidth 0.38% off the transistors' and 116.5 MHz of its own.

The compression map (`make compression`, schematic with 15% more capacitance on n1, n2 and `tia_out`, ambient loop held as a DC current) now covers the four crossings too. For the drawn core it gives 47.6 degrees worst (the 50 uA trough at ss, -40 C, passives low), 80 MHz lowest dark bandwidth (ss_cold) and 77.5 dBOhm lowest transimpedance, against its own targets of 50 degrees, 100 MHz and 78 dBOhm. The first core's stage reaches at most 33 degrees over the same seven corners with the new Rf.

## Status

Both rows meet the specification's limits and the crossing budget of 85 MHz and 48 degrees at every crossing, with no loss at the three corners of CI. signoff/crossings.toml holds the bandwidth and phase margin rows at the four crossing corners, so CI keeps them.
