# mean_detector: transmission gate resistance at ss_cold

## Seen

With minimum devices in the transmission gate (nfet_01v8_lvt and pfet_01v8_lvt, W 0.42 um L 0.35 um), the gate in parallel with Rm measured 7.9 kOhm at tt, 18.9 kOhm at ss_cold and 5.6 kOhm at ff_hot by operating point with both ends near 0.8 V. At ss_cold that leaves a time constant near 0.3 us on Cm while `cal` is high, so `thr` would still be settling when the first SAR decision is taken.

## Cause

At ss_cold both devices see about 0.8 V of gate drive against thresholds near 0.6 V, and the nfet also carries body effect from its source at 0.8 V.

## Fix

The gate was widened to W 1.5 um (nfet) and 2.25 um (pfet). It now measures 2.3 kOhm at tt, 6.7 kOhm at ss_cold and 1.6 kOhm at ff_hot (schematic). With the TIA output resistance near 0.7 kOhm, `thr` settles with a time constant of about 30 ns at tt and 85 ns at ss_cold, while the pole and zero that Cm adds to the TIA loop stay near 5 to 10 MHz, far below its crossover.
