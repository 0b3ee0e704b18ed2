# Segmented resistors read high on the extracted netlists

## Seen

The first layouts split Rm into five res_high_po_0p35 segments and Rf into four res_high_po_1p41 segments, each segment its own device with its own end contacts. Against the schematic, with the same total length and width, `signoff sim` gave at tt:

| Run | Schematic | Extracted |
|---|---|---|
| mean_detector_tau (signoff/mean_detector.toml), Rm in five segments | 0.518 us | 0.583 us |
| tia_core_ac (signoff/tia_core.toml), Rf in four segments, transimpedance at 1 MHz | 79.75 dBOhm | 80.45 dBOhm |
| tia_core_ac, -3 dB bandwidth | 101.8 MHz | 88.9 MHz |

## Cause

The kit's segment models carry their end resistance (rcon in the res_high_po_0p35 model), so every further segment adds two contact ends to the series string. Five segments of Rm added about 8% and four of Rf about 8%. The rest of the change in the time constant is the wiring of `thr` (about 0.47 pF to vss, mostly the top-plate metal over the bottom plates of Cm).

## Fix

Rm is drawn in three segments of 16.5 um and Rf first in two of 21.1 um, which keeps the totals that LVS compares and halves the added contacts. The extracted figures at tt were then 0.563 us for the time constant, and 79.99 dBOhm and 93.7 MHz for tia_core_ac. The schematic still draws Rm as one device, so its time constant stays the lower one. Rf later became eight segments of 4.22 um in the schematic itself, for the clamp's body tap, so its contacts are now counted on both sides and the extracted transimpedance matches the schematic's within 0.01 dB.
