# Front-end model

model/front_end.va is a Verilog-A model of the channel's front end and decision, compiled by OpenVAF into build/model/front_end.osdi (`make model`, part of `make all`) and loaded in ngspice with `pre_osdi`. Photocurrent is drawn out of `pd`, and the model gives `tia_out`, `thr`, the decision difference and `chips`. Every parameter comes from a block simulation of the transistors at the same corner, made by the model bench (`cactus_eye/model_bench.py`, bench `model`), and the closed-loop response of the model is a prediction from them.

## Ports

| Port | Direction | Description |
|---|---|---|
| pd | input | photodiode node. Photocurrent is drawn out of it |
| tia_out | output | TIA output |
| thr | output | mean detector output |
| chips | output | decision, 0 V or vdd |
| hold | inout | ambient loop's hold node, a port so that a transient can start from its preset level with `.ic` |
| difference | output | `tia_out` against `thr` plus `amp_noise`, behind the post-amplifier's pole, which the decision compares with the offset |
| amp_noise | input | post-amplifier's input noise voltage against ground, tied to ground where no noise is injected |

## Structure

| Group | Equations | Ports and nodes |
|---|---|---|
| input node | cin and gin from `pd` to ground | `pd` |
| three stages | each a current gm (V(in) - vstar) into go and c, to vstar | `n1`, `n2`, `tia_out` |
| last stage swing | the open-circuit excursion of stage 3 is limited by swing_high tanh(e / swing_high) above vstar and swing_low tanh(e / swing_low) below | `tia_out` |
| feedback | rf and cf from `tia_out` to `pd`, and the clamp clamp_current ln(1 + exp((V - clamp_voltage) / clamp_slope))^2 | `tia_out`, `pd` |
| mean detector | first-order low-pass of `tia_out` with tau_mean, not loading `tia_out` | `thr` |
| ambient loop | a tanh transconductor between its sinking and sourcing limits, 0.5 (ota_sink - ota_source) + 0.5 (ota_sink + ota_source) tanh((V(thr) - V(pd) - ota_offset) / ota_voltage), drawn from `hold`. The off-side clamp also sinks `hold`, as off_clamp_current ln(1 + exp((V(hold) - off_clamp_voltage) / off_clamp_slope))^2 switched in by a tanh step of width off_clamp_width at off_clamp_level. The integrator is hold_cap and hold_leak (to hold_reference) on `hold`, with integ_cap in series with integ_res, and a square-law source drives `pd` from the hold voltage | `hold`, `integ` |
| decision | `tia_out` against `thr` plus `amp_noise` through the post-amplifier's pole decision_tau, then a tanh step of width decision_width about the calibrated offset | `difference`, `chips` |

OpenVAF is continuous-time only, so the decision is a steep smooth function and the model has no event or delay.

For the same reason the ambient loop's fast acquisition path is left out. That path is a one-shot with a latch and a dark timer, and OpenVAF compiles cross, timer, transition and absdelay but gives wrong results with them. The model's acquisition is therefore the slow loop's alone, and the mean detector's fast gate (`thr_fg`), which acts only while the fast path does, is left out with it. Acquisition is judged on the transistors only, in the ambient_loop and channel benches. The model bench's own runs start `hold` at the preset and use at most 2 uA, for which the transconductor stays below its balance point and the source stays off.

The noise is not in the module. The model's decks inject the front end's noise as a seeded current at `pd` and the post-amplifier's as a seeded voltage at `amp_noise`, each an XSPICE filesource read from a generated file and shaped to the input-referred density of a .noise run of the transistors up to 1 GHz.

## Parameters and their block runs

Every run includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the drawn blocks are their extracted layouts. The loop-breaking runs use tia_ac's own circuit with the loop opened between `pd` and `fb`.

| Parameters | Unit | Block run |
|---|---|---|
| vstar | V | closed-loop operating point, dark (tia_ac's circuit) |
| gm1 to gm3, go1 to go3, c1 to c3 | S, S, F | loop broken at the closed loop's dark point: stage gains from a drive of `pd`, node admittances from a current into `n1`, `n2` and `tia_out` with `pd` and `fb` held, least squares from 10 MHz to 1 GHz |
| rf, cf | Ohm, F | transfer admittance from `tia_out` to `fb` in the same run |
| cin, gin | F, S | input admittance of `pd` with `fb` held, plus what `fb` has to ground |
| clamp_current, clamp_voltage, clamp_slope | A, V, V | closed-loop DC sweep of the photocurrent to 200 uA, ambient source off: the current that rf does not carry |
| swing_high, swing_low | V | open-loop DC transfer of the core, its load taken off |
| tau_mean | s | AC of the mean detector with its loads, from its -3 dB frequency |
| preset | V | ambient loop with `cal` high, operating point of `hold`, where the model's transients start it |
| ota_sink, ota_source, ota_voltage, ota_offset | A, A, V, V | ambient loop with `cal` low, DC sweep of `thr` from 0.25 V below `pd` to 0.25 V above it with `hold` held at hold_reference, 0.1 V below the preset and clear of the clamp |
| off_clamp_current, off_clamp_voltage, off_clamp_slope, off_clamp_level, off_clamp_width | A, V, V, V, V | ambient loop with `cal` low and `thr` at `pd`, DC sweep of `hold` from 0.35 V below the preset to 0.15 V above it, repeated in 100 steps across the clamp's knee until at least 8 points lie on it. The clamp's current is what `hold` sinks beyond the transconductor's share, a cubic in `hold` fitted jointly with the clamp up to where the clamp carries twice the transconductor's sourcing limit; the share bends near the rail at ff_hot, where the mirror's output device leaves saturation |
| hold_leak, hold_cap, integ_cap, integ_res | S, F, F, Ohm | ambient loop, admittance of `hold` at hold_reference, swept from 1 kHz to 100 MHz and fitted up to 10 MHz, because the clamp's coupling capacitor adds a lossy branch above it |
| source_current, source_voltage, source_slope | A, V, V | ambient loop, DC sweep of `hold` with `pd` held at V* |
| offset, decision_width | V | post-amplifier, trim DAC and buffer, DC sweep of the input difference at the reset code and one step either side; the offset is what an ideal trim leaves |
| decision_tau | s | AC of the post-amplifier with its load at its balance point |

Two noise densities feed the model's decks. The front end's input current noise comes from .noise of tia_noise's circuit, dark. The post-amplifier's input voltage noise comes from .noise of the post-amplifier, trim DAC and buffer at the reset code's balance point, referred to the input difference. Its two 680 Ohm source resistors stand for the outputs of the TIA and the mean detector, whose noise the front end's density already carries, so they are noiseless in that run. Both noise runs use the sparse solver, because KLU breaks .noise.

The bench writes the parameters to model_parameters.json, the front end's input noise density to noise_density.txt and the post-amplifier's to amp_noise_density.txt in its run folder. The parameter file also holds offset_raw, the balance point at the reset code, so a run before trim sets the model's offset to it.

## Model bench

The bench runs the blocks above, fits the model, and then runs the model's AC response and one transient eye. It prints each figure as `name = number`, and exits non-zero when a simulation fails, a file is short or garbled, a fit misses, or a figure is not finite. One run took 66 CPU seconds at ff_hot at b035eab (user and system time of the whole `signoff sim` command, one ngspice thread; 77 at tt and 95 at ss_cold before the loop's redesign), of which the closed-loop DC sweep of the TIA's clamp takes about 28 s and the ambient loop's runs about 15 s.

| Figure | Meaning |
|---|---|
| bw_error_pct | magnitude of the model's -3 dB bandwidth error against tia_ac's circuit on transistors, in percent |
| model_bw_mhz, tia_bw_mhz | -3 dB bandwidth of the model and of the transistors, each against its own 1 MHz transimpedance |
| model_zt_dbohm, tia_zt_dbohm | transimpedance at 1 MHz |
| in_rms_na | input-referred noise from 100 kHz to 100 MHz, .noise without KLU |
| decision_noise_mv | transistors' noise at `tia_out` against `thr`, 10 kHz to 10 GHz |
| amp_noise_mv | post-amplifier's own noise, its output noise from 10 kHz to 10 GHz over its gain at 1 MHz |
| sensitivity_ua | peak-to-peak input for a 1e-9 chip error rate at the model's decision difference, with the noise of the front end and of the post-amplifier |
| model_decision_noise_mv, q_decision | noise and Q of the model's eye at the decision difference, 2 uA |
| sensitivity_tia_out_ua | the same at `tia_out` against `thr`, with the front end's noise alone |
| sensitivity_band_ua | the same at `tia_out` with the noise limited to 100 kHz to 100 MHz |
| sensitivity_post_amp_ua | the same at `tia_out` behind a first-order copy of the post-amplifier's pole in post-processing, with the front end's noise alone |
| offset_raw_ua, offset_cal_ua | nominal decision offset at the reset code and after an ideal trim, over the 1 MHz transimpedance |

The sensitivity comes from a transient of a clean and a noisy copy of the model at 2 uA, with 600 preamble chips before one PRBS7 Manchester period. The eye is judged where the chips are decided, on the model's decision difference. The noisy copy carries the front end's noise at `pd` and the post-amplifier's at `amp_noise`, drawn from two independent seeded streams so that they add in power. The clean copy's samples at the chip centres give the eye levels and their pattern spread per ampere, and the noisy copy less the clean one gives the noise. The chip error rate is 0.25 erfc(Q1 / sqrt 2) + 0.25 erfc(Q0 / sqrt 2), with each level's distance to the decision offset over its spread, which is 0.5 erfc(Q / sqrt 2) for a centred symmetric eye (Q = 5.998 at 1e-9). The amplitude at which it reaches 1e-9 is solved with the pattern spread scaled by the amplitude and the noise held.

## Results

From `signoff sim signoff/cactus_eye.toml model --corner CORNER --out build/signoff/model_CORNER` at commit b035eab (`make model-fits`), on the extracted tia_core, mean_detector and post_amp and the schematics of the other blocks. Every figure is the model's, except tia_bw_mhz, tia_zt_dbohm, in_rms_na, amp_noise_mv and the offsets, which come from the transistors' block runs.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| bw_error_pct (%) | 0.02 | 0.53 | 0.23 | at most 10 |
| model_bw_mhz (MHz) | 116.3 | 88.3 | 126.1 | at least 80 (model_own_bandwidth) |
| tia_bw_mhz (MHz) | 116.3 | 88.7 | 125.8 |  |
| model_zt_dbohm (dBOhm) | 79.21 | 79.97 | 78.14 |  |
| tia_zt_dbohm (dBOhm) | 79.22 | 79.98 | 78.15 |  |
| in_rms_na (nA) | 40.0 | 37.9 | 41.9 |  |
| amp_noise_mv (mV) | 0.064 | 0.055 | 0.073 |  |
| model_decision_noise_mv (mV) | 0.394 | 0.409 | 0.367 |  |
| sensitivity_ua (uA) | 0.70 | 0.73 | 0.73 | at most 1 (stretch) |
| sensitivity_tia_out_ua (uA) | 1.96 | 1.65 | 2.12 |  |
| sensitivity_band_ua (uA) | 0.49 | 0.52 | 0.51 |  |
| sensitivity_post_amp_ua (uA) | 0.68 | 0.73 | 0.71 |  |
| offset_raw_ua (uA) | 0.064 | 0.257 | -0.172 |  |
| offset_cal_ua (uA) | -0.005 | -0.026 | -0.003 |  |

The ambient loop's parameters from the same runs:

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| preset (V) | 1.527 | 1.146 | 1.907 |
| ota_sink (uA) | 0.883 | 0.643 | 1.124 |
| ota_source (uA) | 2.505 | 1.818 | 2.342 |
| ota_voltage (mV) | 90.7 | 77.2 | 104.9 |
| ota_offset (mV) | -10.4 | -10.0 | 1.6 |
| balance point, `thr` above `pd` (mV) | 36.9 | 30.1 | 40.0 |
| off_clamp_current (uA) | 2.33 | 0.291 | 17.6 |
| off_clamp_voltage (V) | 1.527 | 1.134 | 1.912 |
| off_clamp_slope (mV) | 0.1 | 32.2 | 2.4 |
| off_clamp_level (V) | 1.527 | 1.117 | 1.848 |
| off_clamp_width (mV) | 0.155 | 16.7 | 3 |
| hold_cap (pF) | 0.18 | 0.08 | 0.22 |
| integ_cap (pF) | 20.4 | 23.1 | 18.0 |
| integ_res (kOhm) | 27.2 | 28.8 | 24.7 |
| hold_leak (nS) | 268 | 228 | 3164 |
| source_current (uA) | 15.3 | 43.7 | 12.9 |
| source_voltage (V) | 0.878 | 0.483 | 1.203 |
| source_slope (mV) | 84.9 | 81.8 | 89.8 |

The clamp takes a different shape at each corner. At tt and ff_hot its lvt replica trips at the preset itself and the clamp device's square law rises by microamperes within a few tenths of a millivolt (tt) or a few millivolts (ff_hot); off_clamp_slope sits at its lower bound of 0.1 mV at tt, where the step and the square law together make the clamp. At ss_cold the clamp device's own square law sets in about 30 mV below the preset, over tens of millivolts. At ff_hot the transconductor's share of what `hold` sinks bends near the rail, so it is fitted as a cubic beside the clamp (doc/failures/model_ambient_loop_fit.md). The balance point is where the transconductor's current crosses zero, printed as ota_balance_mv. A 2 uA input raises the mean of `tia_out` by about 10 mV, below the balance point at every corner, so the model bench's eye runs with the source off.

The sensitivity at the decision meets the 1 uA stretch limit at every corner, with the least margin at ss_cold and ff_hot (0.727 and 0.728 uA). The post-amplifier's own noise adds 1.8 to 4.1% to the power of the front end's noise behind its pole, so the decision's noise is almost all the stages' own. The sensitivity figures come from one PRBS7 period of noise with seed 1. On the fits made before the ambient loop's redesign, seeds 1 to 6 (the model bench's eye alone, from a script outside the project) gave 0.77 to 0.83 uA at tt, 0.82 to 0.87 uA at ss_cold and 0.79 to 0.85 uA at ff_hot, and 0.80, 0.85 and 0.82 uA with seed 1. `make model-sensitivity` gives the error rate against the input over two periods with seed 11. The eye at `tia_out` needs about 2 uA, because the stages' noise from 100 MHz to 1 GHz reaches it unfiltered (doc/failures/model_sensitivity_full_band_noise.md). The bandwidth fit's history is in doc/failures/model_bandwidth_loop_break.md. The long records on the model are doc/model_sensitivity.md, doc/model_eye.md and doc/model_compression.md (`make model-records`).

In doc/model_compression.md the model's DC transimpedance now reads 0.3 to 0.6% below the transistors' at currents up to 30 uA, where it read 0.0 to 0.3% below before the ambient loop's redesign. The loop's filter of `pd` for its fast path (about 97 kOhm into a MIM capacitor, a corner near 1 MHz) now loads `pd`, and the input fit from 1 to 100 MHz turns it into gin of 9 to 10 uS. The model applies gin at DC as well, where it takes gin Rf over the loop gain, about 0.3%, of the current away from Rf. The bandwidth row is unaffected.

The planted fault feedback_cap_swapped_digits draws Cf 5.2 um long in place of 2.5 um in tia_core's schematic and layout, which about doubles it. Its first form, Cf drawn 6.3 um wide in place of 3.6 um, stopped failing once the shutdown footers and the detector's load had raised the bandwidth: in the CI run at 3f8e6ce the model gave 80.6 MHz at ss_cold with it. On a copy of commit 3f8e6ce with the new patch applied, `signoff sim signoff/cactus_eye.toml model --corner ss_cold` gave a model bandwidth of 77.4 MHz, so model_own_bandwidth fails, and tia_core's own configuration read 76.8 MHz there with DRC and LVS clean.
