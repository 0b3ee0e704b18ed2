# chip_buffer: first inverter trip against the balanced output

## Seen

A first inverter of pfet_01v8_lvt W 4 um L 0.5 um (the mirror length and current density) and nfet_01v8_lvt W 0.75 um L 0.35 um tripped 0.20 V below the post-amplifier's balanced output at tt, 0.38 V below at ff_hot and level with it at ss_cold. These were operating points of a self-biased copy of the inverter beside the post-amplifier and bias at 0.8 V common mode. No short nfet width put all three corners within 0.1 V.

## Cause

At the trip the nfet gate sits at the balanced output, which moves from 0.81 V at ss_cold to 1.49 V at ff_hot. A short nfet in strong inversion changes its current by about five times over that range, and the pfet has to absorb it in its source-gate voltage.

## Fix

The nfet was made long and narrow (W 0.84 um L 4 um), which flattens its current over the corners. With the pfet at the mirror length (W 5 um L 0.8 um, after the mirror change of the post-amplifier) the trip sits 0.002 V above the balanced output at tt, 0.08 V above at ss_cold and 0.074 V below at ff_hot. post_amp_cm gives a systematic input offset of 0.50 mV at tt, 2.50 mV at ss_cold and -1.46 mV at ff_hot (schematic), against the budget of 5 mV.
