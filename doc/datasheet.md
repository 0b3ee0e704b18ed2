# cactus-eye datasheet

cactus-eye receives Manchester-coded infrared light at 100 Mchip/s. The photodiode cathode connects to `pd`, and the channel returns each chip on `chips` at CMOS levels. The input range is 2 to 100 uA peak-to-peak, and the decision offset is nulled once at power-up while the photodiode is dark.

Every figure in this sheet comes from the schematics with estimated wire loads. The tables were made by `signoff run signoff/cactus_eye.toml` in a CI run on 2026-12-21, except where a row names `signoff sim` with its bench and corner. None comes from a model or an extracted layout yet.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | substrate and MIM bottom plates |
| pd | input | photodiode cathode, held near V* (0.80 V at ss_cold and 0.87 V at tt in the nomograph run, `make nomograph`, schematic). Photocurrent is drawn out of this node |
| ibias | input | reference current, 20 uA into the pin |
| trim5 to trim0 | input | trim code, MSB first, from cal_sar |
| cal | input | high while calibrating. Shorts the mean detector's resistor so that `thr` follows `tia_out` |
| chips | output | high while the light exceeds the threshold, for a load of 50 fF |

| cal_sar port | Direction | Description |
|---|---|---|
| clk | input | 10 MHz |
| rst_n | input | low until 200 ns after the supply reaches 95% |
| cal_en | input | high runs the search. Low leaves the code at 100000 and only precharges the threshold |
| decision | input | `chips`, synchronised by two flops |
| trim[5:0] | output | 100000 in reset |
| cal | output | high in reset and during the search |
| done | output | high once the code is frozen |

## Operation

The TIA is three identical class-AB inverter stages (nfet_01v8 and pfet_01v8_lvt) with diode-connected nfet_01v8 loads, closed by a 10 kOhm res_high_po resistor from `tia_out` to `pd`. The stage sizes were read off the nomograph below at X1 = X2 = 2.5, where the nomograph run (`make nomograph`, schematic stage loaded by its twin) gives a stage gain of 3.4 and an open-loop gain of 38 at tt. A diode-connected nfet_01v8_lvt across the resistor, with its body at the input node, compresses the transimpedance under strong light. In the dark `tia_out` sits at V* and rises with light.

The mean detector (50 kOhm and 10 pF) sets `thr` to the middle of the chip levels, since Manchester coding holds the duty cycle at 50%. The post-amplifier compares `tia_out` with `thr`, and a chain of four lvt inverters restores the decision to the rails. The trim DAC steers 63 unit currents between the branches of the post-amplifier's mirror. Raising the code raises the input needed to trip, so it moves `chips` toward low.

At power-up `cal` holds a transmission gate across the mean detector's resistor, so `thr` follows `tia_out` and the post-amplifier sees only its own offset. cal_sar waits 4 cycles after reset and then decides one bit every 3 cycles from bit 5 to bit 0, so calibration ends 23 cycles after reset. The gate measured 2.3 kOhm at tt, 6.7 kOhm at ss_cold and 1.6 kOhm at ff_hot in an operating-point run of the mean_detector schematic outside signoff. The light must stay off until `done` rises. The threshold then needs three time constants of the mean detector (about 1.5 us) to settle on the first light.

![Nomograph of the TIA stage at tt and ss_cold](img/nomograph.png)

## Front end

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| transimpedance at 1 MHz (dBOhm) | at least 74 | 79.75 | 80.61 | 78.68 | tia_ac |
| -3 dB bandwidth (MHz) | at least 80 | 103.5 | 120.5 | 102.9 | tia_ac |
| phase margin dark, worse of `cal` low and high (deg) | at least 45 | 101.1 | 91.0 | 100.7 | tia_loop, idc=0 |
| phase margin at 100 uA DC (deg) | at least 45 | 92.0 | no crossover | 54.8 | tia_loop, idc=100e-6 |
| `pd` sag at 100 uA DC (mV) | | 22.8 | 117 | 21.2 | tia_loop, idc=100e-6 |
| input noise, 100 kHz to 100 MHz (nA rms) | at most 60 | 46.6 | 48.9 | 47.8 | tia_noise |
| Rf thermal noise referred to the input (nA rms) | | 11.5 | 9.9 | 13.3 | tia_noise |
| settling after the supply reaches 95% (ns) | at most 300 | 16.1 | 15.4 | 16.0 | startup |
| TIA current, three stages (mA) | | 1.77 | 0.52 | 3.22 | operating point of the tia_ac netlist, outside signoff |

At ss_cold and 100 uA DC the loop is open. The clamp needs about 0.61 V across the resistor to carry 100 uA at -40 C, while the last stage reaches only about 0.4 V above V* before its pfet leaves saturation (nomograph run and tia_loop at idc=100e-6, schematic). The same limit stops the channel from decoding at ss_cold and 100 uA. Both are listed as unmet.

![Transimpedance at tt](img/transimpedance.png)

## Decision path

| Figure | Target | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| lowest post-amplifier gain over the common-mode range | at least 20 | 33.2 | 27.8 | 33.7 | post_amp_cm |
| common mode with tail and pair saturated (V) | 0.78 to 1.4 | 0.68 to above 1.5 | 0.72 to 1.45 | 0.65 to above 1.5 | post_amp_cm |
| buffer trip against the balanced output, at the input (mV) | within 5 | 0.50 | 2.55 | -1.50 | post_amp_cm |
| trim reach below and above the reset code (mV) | at least 15 | 21.0 / 20.3 | 18.1 / 17.5 | 23.6 / 22.8 | trim_sweep |
| largest trim step (mV) | at most 0.85 | 0.67 | 0.58 | 0.75 | trim_sweep |
| steps of the wrong sign | 0 | 0 | 0 | 0 | trim_sweep |
| duty-cycle distortion at 20 mV / 0.45 V swing, centred (%) | at most 15 | 2.15 / 2.57 | 4.62 / 2.18 | 2.73 / 3.00 | decision_tran |

## Channel

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| chip errors at 2 uA | 0 | 0 | 0 | 0 | channel, ipp=2e-6 |
| chip errors at 30 uA | 0 | 0 | 0 | 0 | channel, ipp=30e-6 |
| chip errors at 100 uA | 0 | 0 | no decoding | 0 | channel, ipp=100e-6 |
| duty-cycle distortion at 2 / 30 / 100 uA (%) | at most 15 | 4.37 / 1.37 / 5.62 | 18.4 / 5.64 / none | 9.49 / 1.38 / 6.34 | channel |
| power at 2 / 100 uA (mW) | at most 14 at tt | 3.87 / 4.51 | 1.39 / not measured | 7.19 / 7.43 | channel |

The channel bench holds the trim code at 100000 on bench pins. At ss_cold the untrimmed offset (about 0.25 uA) moves the edges of a 2 uA signal, and a run with code 27, which cal_sar picks there, gave 2.4% (`signoff sim ... channel --corner ss_cold --at code=27`).

![Channel waveforms at tt](img/channel_tt.png)

## Offset and calibration

The offset bench powers the channel up dark twice, first with `cal_en` low and then high, with cal_sar running in Icarus through d_cosim. After each power-up it applies 30 ns current pulses of alternating sign that grow by 50 nA a pair before trim and 10 nA a pair after it. The offset is the smallest pulse that moves `chips` off its rest state, signed by that pulse and positive when `chips` rests low. The calibrated figure is judged as a magnitude.

| Figure | Limit | 30 samples at tt | Run |
|---|---|---|---|
| offset after calibration (uA) | at most 0.15 | 0.01 to 0.10 | offset |
| offset before trim, sigma (uA) | reported | 0.33 | offset |
| calibrated code | 8 to 55 | 21 to 43 | offset |
| calibration end after the supply settles (us) | at most 4 (stretch) | 2.46 | offset, sample 1 (printed, no row) |

Without mismatch at ss_cold the offset bench read +0.25 uA before trim, 0.02 uA after it and code 27 (`signoff sim ... offset --corner ss_cold --samples 0`).
