# cactus-eye datasheet

cactus-eye receives Manchester-coded infrared light at 100 Mchip/s. The photodiode cathode connects to `pd`, and the channel returns each chip on `chips` at CMOS levels. The input range is 2 to 100 uA peak-to-peak. The decision offset is nulled once at power-up while the photodiode is dark, and an ambient loop takes the mean photocurrent away at the input.

The TIA core, the mean detector and the post-amplifier are drawn in Magic, and every bench simulates their extracted netlists (capacitance only). The ambient loop, the trim DAC, the chip buffer and the bias are simulated from their schematics with estimated wire loads. Unless a row says otherwise, the figures come from `signoff run signoff/cactus_eye.toml` in the CI run at commit d24978e (`bash .ci/run` on a clean clone with an empty HOME, 2026-12-21). No figure comes from a model yet.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | substrate and MIM bottom plates |
| pd | input | photodiode cathode, held near V* (0.80 V at ss_cold, 0.87 V at tt and 0.94 V at ff_hot in the startup bench). Photocurrent is drawn out of this node |
| ibias | input | reference current, 20 uA into the pin |
| trim5 to trim0 | input | trim code, MSB first, from cal_sar |
| cal | input | high while calibrating. Shorts the mean detector's resistor so that `thr` follows `tia_out`, and holds the ambient loop's source off |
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

The TIA is three identical class-AB inverter stages (nfet_01v8 and pfet_01v8_lvt, X1 = X2 = 2.5 from the nomograph), each loaded by a diode-connected nfet_01v8 of 6 um in parallel with an nfet_01v8_lvt of 2 um. Rf is eight res_high_po segments of 1.25 kOhm from `tia_out` to `pd`, with 26 fF of MIM across it. One diode-connected nfet_01v8_lvt of 45 um across Rf compresses the transimpedance under strong light. Its isolated p-well sits over deep n-well with the body at the middle tap of Rf, which keeps every junction within 0.25 V of forward bias at the peak and at the trough of a 100 uA signal. The clamp, its tap and the split load were chosen from the compression map below (`make compression`, schematic). The capacitor was then made smaller than the map's 40 fF, because the drawn clamp adds 8 fF across Rf and extraction keeps a third of the well junction.

The ambient loop compares `thr` with `pd` in a five-transistor transconductor, integrates the error on 20 pF of MIM in series with 26 kOhm, and drives a pfet_01v8 source from `vdd` into `pd`. It rests 40 to 55 mV above `pd`, so the dark state and a 2 uA signal leave the source off. Extra slew current acts once `thr` and `pd` differ by more than about 75 mV upward or 50 to 90 mV downward. With the mean photocurrent sourced back, the TIA sees about plus and minus half the peak-to-peak current.

The mean detector (50 kOhm and 10 pF) sets `thr` to the middle of the chip levels, since Manchester coding holds the duty cycle at 50%. The post-amplifier compares `tia_out` with `thr`, and a chain of four lvt inverters restores the decision to the rails. The trim DAC steers 63 unit currents between the branches of the post-amplifier's mirror.

At power-up `cal` holds a transmission gate across the mean detector's resistor, so `thr` follows `tia_out` and the post-amplifier sees only its own offset. While `cal` is high the ambient loop's source is held off and its integrator is charged from a replica of the source. cal_sar waits 4 cycles after reset and then decides one bit every 3 cycles from bit 5 to bit 0, so calibration ends 23 cycles after reset, 2.46 us after the supply settles. The light must stay off until `done` rises. After `done` the ambient source drains its preset current over a few microseconds in the dark. The first light then needs up to about 4.5 us before the ambient loop has taken the mean away, so the channel bench sends a 6 us preamble before the judged pattern.

![Compression map of the clamp, schematic](img/compression_map.png)

## Front end

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| transimpedance at 1 MHz (dBOhm) | at least 74 | 79.73 | 80.54 | 78.65 | tia_ac |
| -3 dB bandwidth (MHz) | at least 80 | 95.2 | 85.5 | 100.7 | tia_ac |
| phase margin, worst of peak and trough (`cal` low) and dark (`cal` high), over 0, 25, 50 and 100 uA (deg) | at least 45 | 56.7 (100 uA peak) | 48.3 (50 uA trough) | 82.9 (100 uA trough) | tia_loop |
| input noise, 100 kHz to 100 MHz (nA rms) | at most 60 | 44.7 | 44.3 | 46.6 | tia_noise |
| Rf thermal noise over the band, a copy of its segments (nA rms) | at least 5 | 12.9 | 10.8 | 14.9 | tia_noise |
| settling after the supply reaches 95% (ns) | at most 300 | 16.7 | 17.8 | 16.2 | startup |
| bandwidth of tia_core alone, next stages as kit devices (MHz) | at least 80 | 95.0 | 84.9 | 100.9 | tia_core_ac, `signoff run signoff/tia_core.toml` |

tia_loop holds the ambient loop's integrator at the current that the circuit settles to for a Manchester signal of each peak, solved from a peak and a trough that share it (45 uA at ss_cold for 100 uA). The margin, loop gain, `pd` sag, last-stage headroom and the clamp's largest forward bias are printed at each point. At ss_cold and 100 uA the loop gain is 2.9 at the peak and 188 at the trough, and the forward bias reaches 0.25 V.

The noise is an estimate from .noise, with the kit's flicker models on.

![Transimpedance at tt](img/transimpedance.png)

## Ambient loop

| Figure | Target | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| phase margin at 60 uA of steady light (deg) | at least 60 | 80.8 | 79.7 | 71.3 | ambient_loop |
| settling of the mean of `tia_out` after the first light, 30 and 100 uA, offset at plus and minus 3 sigma (us) | at most 5 | 1.76 to 4.04 | 2.38 to 4.44 | 1.62 to 3.72 | ambient_loop |
| settling at 2 uA, offset at -3 sigma (us) | at most 5 | 3.62 | 3.00 | 1.76 | ambient_loop |
| settling at 2 uA, offset at +3 sigma | at most 5 us | not settled, 12.3% off at the end | not settled, 7.9% off | not settled, 6.9% off | ambient_loop |
| dark current after calibration, offset at plus and minus 3 sigma (uA) | at most 1 | 0.35 | 0.14 | 0.16 | ambient_loop |
| source current with 100 uA of steady light (uA) | at least 60 | 95.3 | 96.3 | 94.3 | ambient_loop |
| supply current (uA) | at most 20 | 13.7 | 9.3 | 17.6 | ambient_loop |
| capacitance added to `pd` (fF) | at most 100 | 34.7 | 37.2 | 32.8 | ambient_offset |
| transconductor offset, sigma of 20 samples (mV) | reported | 7.24 | 6.62 | 9.95 | ambient_offset |

The offsets of the settling and dark rows are 3 sigma of each corner's own 20 samples. At 2 uA with the offset at +3 sigma the source still carries 0.1 to 0.35 uA when `cal` falls, and it drains too slowly for the 1 mV band of a 2 uA signal. This row is open. The crossover is near 400 kHz at 60 uA (394 kHz at tt in the CI run), and near 100 kHz at 15 uA in the design runs of the ambient_loop bench (`signoff sim`, schematic), because the zero of the integrator cancels most of the Rm Cm lag.

## Decision path

| Figure | Target | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| lowest post-amplifier gain over the common-mode range | at least 20 | 33.2 | 27.9 | 33.7 | post_amp_cm |
| common mode with tail and pair saturated (V) | 0.78 to 1.4 | 0.68 to above 1.5 | 0.72 to 1.45 | 0.64 to above 1.5 | post_amp_cm |
| buffer trip against the balanced output, at the input (mV) | within 5 | 0.49 | 2.53 | -1.50 | post_amp_cm |
| post-amplifier gain at the balanced point, post_amp alone | at least 20 | 40.1 | 38.3 | 36.4 | post_amp_gain, `signoff run signoff/post_amp.toml` |
| mean detector time constant (us) | 0.35 to 0.8 | 0.563 | 0.672 | 0.457 | mean_detector_tau, `signoff run signoff/mean_detector.toml` |
| trim reach below and above the reset code (mV) | at least 15 | 20.8 / 20.2 | 18.1 / 17.6 | 23.2 / 22.5 | trim_sweep |
| largest trim step (mV) | at most 0.85 | 0.67 | 0.58 | 0.74 | trim_sweep |
| steps of the wrong sign | 0 | 0 | 0 | 0 | trim_sweep |
| duty-cycle distortion at 20 mV / 0.45 V swing, centred (%) | at most 15 | 1.88 / 2.43 | 4.17 / 1.90 | 3.07 / 3.07 | decision_tran |

post_amp_cm reads the saturation margins of the tail and the pair from copies of those devices held at the block's own node voltages, since the drawn devices can't be probed on the extracted netlist.

## Channel

The channel bench powers the chip up from 0 V, lets cal_sar calibrate in the dark through d_cosim, and then sends a 6 us preamble of Manchester zeros and one PRBS7 period, which is judged.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| chip errors at 2 / 30 / 100 uA | 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | channel |
| duty-cycle distortion at 2 / 30 / 100 uA (%) | at most 15 | 0.25 / 0.47 / 8.19 | 0.60 / 3.42 / 10.84 | 1.26 / 2.67 / 5.47 | channel |
| power at 2 / 100 uA (mW) | at most 14 at tt | 4.03 / 4.34 | | | channel |
| calibration end after the supply settles (us) | at most 4 (stretch) | 2.46 | 2.46 | 2.46 | channel |
| calibrated code without mismatch | 8 to 55 | 31 | 27 | 34 | channel |

![Channel waveforms at tt](img/channel_tt.png)

## Offset and calibration

The offset bench powers the channel up dark with `cal_en` high and cal_sar running in Icarus through d_cosim. From 6 us after the power-up, once the ambient loop has drained its preset current, it applies 30 ns current pulses of alternating sign that grow by 10 nA a pair. At tt the supply is then cycled and the channel powered up again with `cal_en` low, and the pulses grow by 50 nA a pair to read the raw offset. The offset is the smallest pulse that moves `chips` off its rest state, signed by that pulse and positive when `chips` rests low. The calibrated figure is judged as a magnitude.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| offset after calibration, worst of 30 samples (uA) | at most 0.15 | 0.09 | 0.07 | 0.09 | offset |
| calibrated code, 30 samples | 8 to 55 | 25 to 39 | 20 to 36 | 28 to 41 | offset |
| offset before trim, sigma of 30 samples (uA) | reported | 0.29 | | | offset |

## Layout

| Block | Area (um2) | Matching |
|---|---|---|
| tia_core | 1124 | three stages in one row at one orientation, dummies at both ends, Rf in eight segments beside the row, the clamp in a 65 um2 p-well over deep n-well |
| post_amp | 1051 | input pair ABBA with dummies, mirror the same way above it, tail below, symmetric about one axis |
| mean_detector | 8027 | Rm in three segments, Cm as 4 by 2 units of 25 um, the transmission gate at Rm's `tia_out` end |

Each block passes the kit's DRC decks and LVS in its own configuration. Magic extracts 9.8 fF of the clamp's well junction, about a third of the 27 fF that the kit's diode gives at the drawn area, and the kit's diode can't stand in the schematic at the Rf tap (doc/failures/pw2dn_diode_dc_point.md), so the extracted netlist carries only what Magic finds.

![tia_core](img/tia_core_layout.png)
![post_amp](img/post_amp_layout.png)
![mean_detector](img/mean_detector_layout.png)

## Corner crossings

Each block's shortest bench was run once at ss with 85 C and 1.62 V, ff with -40 C and 1.62 V, and each process with the opposite passives (`make crossings`, doc/crossings.md, extracted core). Every row held except two TIA rows where the passives run opposite to the transistors. The bandwidth reads 70.7 MHz at ff, 1.98 V and 85 C with high passives, and the trough margin 41.6 degrees at ss, 1.62 V and -40 C with low passives. Both are open (doc/failures/crossings_tia_passives.md). The ambient loop's dark current reached 0.96 uA at ss and 85 C with no offset, near its 1 uA target.

## Simulation time

| Run | CPU time | Limit |
|---|---|---|
| one channel run, ss_cold, 100 uA | 128 s | 150 s |
| one offset run, ss_cold | 21 s | 60 s |
| the whole CI run, 8 cores | 900 s | 1800 s |

The CPU times are ngspice's analysis times in the run logs of the CI run.
