# post_amp: tail headroom at dark V* and gain margin

## Seen

The first sizing of the post-amplifier (pair nfet_01v8_lvt W 20 um L 0.5 um, mirror pfet_01v8_lvt W 16 um L 0.5 um, tail nfet_01v8 W 120 um L 0.5 um) was checked by operating points over input common mode before its schematic was drawn. At ss_cold the pair needed a gate-source voltage of 0.72 V at 0.8 V common mode, so the tail had 8 mV left over its saturation voltage, and the mirror node sat at 0.70 V. At 1.3 V common mode the pair had 39 mV of drain margin and the gain fell to 9.

The second sizing (pair W 40 um L 0.35 um, mirror W 48 um L 0.5 um, tail W 200 um L 0.5 um) fixed the headroom, but post_amp_cm gave a lowest gain of 23.8 at tt, 22.1 at ss_cold and 21.5 at ff_hot (schematic), too close to the budget of 20.

## Cause

The narrow pair ran in strong inversion, so its gate-source voltage ate the tail headroom at low common mode and the drain margin at high common mode. With the headroom fixed, the output conductance was two thirds mirror (55 uS of 83 uS at tt), because the mirror had the short length.

## Fix

The pair was widened to W 40 um at L 0.35 um (14 um2 a device) to bring it toward moderate inversion, and the tail to 20 fingers of the bias diode. The mirror was lengthened to L 0.8 um at W 80 um, which halved its output conductance and kept the mirror node near 0.8 V at ss_cold. post_amp_cm then gave a lowest gain of 33.2 at tt, 27.9 at ss_cold and 33.6 at ff_hot (schematic).
