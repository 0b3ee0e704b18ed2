# Detector: a shutdown pull-down through the pair

## Seen

The modes bench at ff_hot (2 uA) read 160.7 uA into `vdd` 1 us after `done` with `en` low, against 10 uA. Ammeters in each block's supply (a copy of the run's deck) put 158.8 uA in the detector and under 7 uA in the rest.

## Cause

With the TIA's footers off, `tia_out` and `thr` float up to about 1.85 V. The first cut held `dout` low in shutdown through an nfet, so the pair conducted from the diode-connected mirror through both source resistors into the pulled-down `dout`: 69 uA in each device and 74 uA through the mirror's output device, all into the pull-down.

## Fix

`dout` is pulled up to `vdd` by a pfet whose gate is `en`. The first inverter then sees its input at the rail and draws nothing, and no path is left through the pair. The detector then drew 4.5 nA at tt and 3.0 nA at ss_cold in the same copy of the deck.
