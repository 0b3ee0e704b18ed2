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
| ambient loop | a tanh transconductor with its offset and slew currents each way onto the integrator (hold_cap, integ_res, integ_cap, hold_leak to preset), and a square-law source into `pd` from the hold voltage | `hold`, `integ` |
| decision | `tia_out` against `thr` plus `amp_noise` through the post-amplifier's pole decision_tau, then a tanh step of width decision_width about the calibrated offset | `difference`, `chips` |

OpenVAF is continuous-time only, so the decision is a steep smooth function and the model has no event or delay. The noise is not in the module. The model's decks inject the front end's noise as a seeded current at `pd` and the post-amplifier's as a seeded voltage at `amp_noise`, each an XSPICE filesource read from a generated file and shaped to the input-referred density of a .noise run of the transistors up to 1 GHz.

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
| preset | V | ambient loop with `cal` high, operating point of `hold` |
| ota_current, ota_voltage, ota_offset, slew_up, slew_down and their voltages and widths | A, V | ambient loop, DC sweep of `thr` against `pd` with `hold` held at the preset |
| hold_leak, hold_cap, integ_cap, integ_res | S, F, F, Ohm | ambient loop, admittance of `hold` from 1 kHz to 100 MHz |
| source_current, source_voltage, source_slope | A, V, V | ambient loop, DC sweep of `hold` with `pd` held at V* |
| offset, decision_width | V | post-amplifier, trim DAC and buffer, DC sweep of the input difference at the reset code and one step either side; the offset is what an ideal trim leaves |
| decision_tau | s | AC of the post-amplifier with its load at its balance point |

Two noise densities feed the model's decks. The front end's input current noise comes from .noise of tia_noise's circuit, dark. The post-amplifier's input voltage noise comes from .noise of the post-amplifier, trim DAC and buffer at the reset code's balance point, referred to the input difference. Its two 680 Ohm source resistors stand for the outputs of the TIA and the mean detector, whose noise the front end's density already carries, so they are noiseless in that run. Both noise runs use the sparse solver, because KLU breaks .noise.

The bench writes the parameters to model_parameters.json, the front end's input noise density to noise_density.txt and the post-amplifier's to amp_noise_density.txt in its run folder. The parameter file also holds offset_raw, the balance point at the reset code, so a run before trim sets the model's offset to it.

## Model bench

The bench runs the blocks above, fits the model, and then runs the model's AC response and one transient eye. It prints each figure as `name = number`, and exits non-zero when a simulation fails, a file is short or garbled, a fit misses, or a figure is not finite. One run takes 25 CPU seconds at tt, 27 at ss_cold and 41 at ff_hot, where the closed-loop DC sweep of the clamp alone takes 12 to 16 s.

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

From `signoff sim signoff/cactus_eye.toml model --corner CORNER --out build/signoff_model_CORNER`, on the extracted tia_core, mean_detector and post_amp and the schematics of the other blocks.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| bw_error_pct (%) | 0.13 | 1.09 | 0.03 | at most 10 |
| model_bw_mhz (MHz) | 95.1 | 84.6 | 100.7 | at least 80 (model_own_bandwidth) |
| tia_bw_mhz (MHz) | 95.2 | 85.5 | 100.7 | |
| model_zt_dbohm (dBOhm) | 79.72 | 80.54 | 78.64 | |
| tia_zt_dbohm (dBOhm) | 79.73 | 80.54 | 78.65 | |
| in_rms_na (nA) | 44.7 | 44.3 | 46.6 | |
| amp_noise_mv (mV) | 0.063 | 0.055 | 0.073 | |
| model_decision_noise_mv (mV) | 0.442 | 0.502 | 0.406 | |
| sensitivity_ua (uA) | 0.80 | 0.85 | 0.82 | at most 1 (stretch) |
| sensitivity_tia_out_ua (uA) | 2.08 | 1.94 | 2.19 | |
| sensitivity_band_ua (uA) | 0.57 | 0.61 | 0.58 | |
| sensitivity_post_amp_ua (uA) | 0.79 | 0.85 | 0.80 | |
| offset_raw_ua (uA) | 0.056 | 0.237 | -0.167 | |
| offset_cal_ua (uA) | -0.009 | 0.023 | -0.005 | |

The sensitivity at the decision meets the 1 uA stretch limit at every corner, with the least margin at ss_cold. The post-amplifier's own noise adds 1.2 to 3.3% to the power of the front end's noise behind its pole, so the decision's noise is almost all the stages' own. The sensitivity figures come from one PRBS7 period of noise with seed 1. Repeated on the same fits with seeds 1 to 6 (the model bench's eye alone, from a script outside the project), they range from 0.77 to 0.83 uA at tt, 0.82 to 0.87 uA at ss_cold and 0.79 to 0.85 uA at ff_hot. `make model-sensitivity` gives the error rate against the input over two periods with seed 11. The eye at `tia_out` needs about 2 uA, because the stages' noise from 100 MHz to 1 GHz reaches it unfiltered (doc/failures/model_sensitivity_full_band_noise.md). The bandwidth fit's history is in doc/failures/model_bandwidth_loop_break.md. The long records on the model are doc/model_sensitivity.md, doc/model_eye.md and doc/model_compression.md (`make model-records`).

The planted fault feedback_cap_swapped_digits draws Cf 6.3 um wide in place of 3.6 um in tia_core's schematic and layout. On a patched copy the model bench gave a model bandwidth of 83.7 MHz at tt, 73.1 MHz at ss_cold and 90.6 MHz at ff_hot (bw_error_pct 0.04, 0.78 and 0.07 %), so model_own_bandwidth fails at ss_cold while the model still agrees with the transistors.
