# Model bench: bandwidth predicted low from the broken loop

## Seen

The first fits of the front-end model predicted a closed-loop bandwidth below the transistors' at every corner. `signoff sim signoff/cactus_eye.toml model` on the extracted tia_core, mean_detector and post_amp gave:

| Attempt | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1. Rf and Cf from a two-terminal drive of fb | 8.3 % (87.3 against 95.2 MHz) | | |
| 2. Cf as the transfer admittance, stage 3 transconductance from its whole load | 5.9 % (89.6 against 95.2 MHz) | 4.0 % (82.1 against 85.5 MHz) | 9.0 % (91.6 against 100.7 MHz) |
| 3. broken loop held at the closed loop's own dark point | 1.5 % (93.8 against 95.2 MHz) | 4.0 % (82.1 against 85.5 MHz) | 0.9 % (99.7 against 100.7 MHz) |
| 4. stage conductance at 10 MHz in place of the band mean | 0.13 % (95.1 against 95.2 MHz) | 1.09 % (84.6 against 85.5 MHz) | 0.03 % (100.7 against 100.7 MHz) |

## Cause

Attempt 1 counted the capacitance from fb to ground (about 17 fF, the clamp's source junction and the wiring) as part of Cf, and divided the third stage's loaded gain by its unloaded admittance, which set its transconductance 6% low. The feedback network is now a pi: the transfer admittance between tia_out and fb (injection at tia_out, fb held) gives Rf and Cf, and what fb has to ground is added to the input capacitance, since the closed loop joins fb to pd.

Attempt 2 left a gap of 9% at ff_hot that no lumped fit explained: the measured open-loop curves, composed exactly into a closed loop, gave 92.8 MHz against the transistors' 100.7 MHz. The broken loop was biased with pd and fb at V* rounded to six digits, which put the drop across the clamp at the opposite sign to the closed loop's, whose dark drop is 0.5 uV. The kit's nfet_01v8_lvt model changes its capacitances where its drain and source swap, so the clamp's capacitance across Rf steps at zero volts. A closed-loop run with pd forced shows the step on the extracted core:

| Corner | tia_out 65 uV above pd | tia_out 65 uV below pd |
|---|---|---|
| tt | 95.2 MHz | 91.3 MHz |
| ss_cold | 86.3 MHz | 85.6 MHz |
| ff_hot | 99.7 MHz | 92.3 MHz |

## Fix

The bench now prints V* and the dark drop across the clamp to ten digits, biases the broken loop at exactly that point, and stops when the broken loop's drop has a sign other than the closed loop's. Attempt 3 is the result.

After attempt 3 the measured open-loop curves at ss_cold, composed into a closed loop, gave 85.4 MHz against 85.5 MHz, so the rest of the gap lay in the lumped stages. Their open-loop gain was 3.5% low, because each stage's conductance was the mean of the real part from 10 MHz to 1 GHz, which rises toward the stage's own pole. Attempt 4 takes it at 10 MHz, with the capacitance still fitted over the band.

Note that tia_ac's own bandwidth rests on the same step. In the dark the drop is set by leakage through Rf (1.5 nV at tt, -0.27 nV at ss_cold, 0.5 uV at ff_hot), so the figure of each corner is the state of that sign. Both states meet the bandwidth row at every corner, and light always puts tia_out above pd.
