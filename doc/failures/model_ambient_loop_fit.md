# Model bench: ambient loop fit after the loop's redesign

## Seen

Once the ambient loop lost its slew pair and its 2.5 pF hold capacitor and gained the off-side clamp and the one-shot fast path, `signoff sim signoff/cactus_eye.toml model --corner tt --out build/signoff_model_tt` stopped with "the transconductor curve misses by 1.63e-06 A", so model_bandwidth, model_own_bandwidth and sensitivity had no figure. The swept curve (current into `hold` against `thr`, `hold` 0.1 V below the preset) ran from +1.38 uA to -0.48 uA with no slew tails.

The first fits of the new clamp then failed in turn at the model bench:

| Attempt | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1. conductance times a softplus above a knee, fitted to 5 uA | misses by 0.25 uA | not run | not run |
| 2. the same, fitted to twice the transconductor's sourcing limit | misses by 0.14 uA | passes, with a 31 mV knee | the clamp's current falls as hold rises |
| 3. square law switched in by a tanh step, one 2 mV sweep | passes | not run | no point of the sweep on the knee (the fit's bounds cross) |
| 4. as 3, with one more sweep of 100 steps across the knee | not run | passes | fewer than four points on the knee |
| 5. as 4, the knee swept again until 8 points lie on it | passes | not run | the integrator admittance does not fit |
| 6. as 5, integrator fitted up to 10 MHz | passes | passes | passes |

## Cause

The fit was written for a symmetric pair with slew currents beyond a dead band. The five-transistor transconductor with its 1:3 mirror sinks at most its tail current and sources at most three times it, so its curve is a tanh between unequal limits, centred a few millivolts from zero and crossing zero 26 to 47 mV above `pd`.

The clamp changes its shape over the corners. At tt the replica trips about 30 mV below the preset and switches in a clamp device that would already carry about 0.8 uA, so the current steps up and then follows the device's square law. At ss_cold the replica holds the clamp device's gate low over the whole sweep, and the clamp is that device's own exponential and square law in the hold voltage. At ff_hot the clamp sets in at the preset itself and rises by 5 uA within 0.1 mV, so a 2 mV sweep holds no point on the knee. A softplus conductance follows none of these shapes closely, while a square law gated by a step follows all three.

At ff_hot the admittance of `hold` above 10 MHz carries a lossy branch through the clamp's 0.2 pF coupling capacitor, which the integrator's lumped network (leak, hold capacitance, 20 pF in series with 26 kOhm) does not have.

## Fix

The transconductor is fitted as 0.5 (ota_sink - ota_source) + 0.5 (ota_sink + ota_source) tanh((delta - ota_offset) / ota_voltage), and the slew parameters are gone from the model. The clamp is a square law in `hold` switched in by a tanh step, fitted to what `hold` sinks beyond the straight line through the lowest quarter of a sweep from 0.35 V below the preset to 0.15 V above it, up to twice the transconductor's sourcing limit. Attempts 1 to 6 swept to 0.05 V above the preset, which at ss_cold reached only 0.98 uA of clamp current, so the final runs sweep further. Where fewer than 8 points lie on the knee, the bench sweeps the knee again in 100 steps, at most three times. The integrator is fitted from 1 kHz to 10 MHz, well above the slow loop's own bandwidth. The fits of the final runs are in doc/model.md.

## After the lvt clamp replica

With the loop of attempt 10 of doc/failures/ambient_loop_level_spread.md, whose clamp replica is an lvt device, `signoff sim signoff/cactus_eye.toml model --corner ff_hot --out /tmp/so_ff` stopped with "the off-side clamp misses by 7.84e-07 A"; tt and ss_cold passed. At ff_hot the preset sits at 1.907 V with the supply at 1.98 V, and over the top 0.2 V of the sweep the transconductor's 1:3 mirror output (M4) leaves saturation: its share of what `hold` sinks bends from -0.86 uA to -0.12 uA before the clamp trips at 1.905 V and then rises by 130 uA within 10 mV. The straight line through the lowest quarter left a false excess of up to 0.7 uA below the knee, so the knee window saw eight points "on the knee" where there were none, no finer sweep was run, and the square law was fitted to the bend.

Fix, attempt 7: the transconductor's share is a cubic in `hold`, fitted jointly with the gated square law up to where the clamp carries twice the sourcing limit, from twelve starting levels of the knee, the closest kept; the knee window and the miss check use the excess over that cubic. On the three corners' sweeps the largest residual is 0.3% (ff_hot), 0.3% (ss_cold) and 1.1% (tt) of twice the sourcing limit, and the model bench passes at all three (model_bandwidth 0.02 / 0.53 / 0.23%, sensitivity 0.698 / 0.727 / 0.728 uA at tt / ss_cold / ff_hot, runs b035eab). tests/test_model_fit.py holds a sweep whose share bends near the rail; the straight-line fit misses it by 0.45 uA.
