# cactus-eye

cactus-eye is the photodiode receive channel of an infrared-link sensor chip on SKY130. It receives Manchester-coded light at 100 Mchip/s. The photodiode's cathode connects to `pd`, and each chip leaves on `chips` at CMOS levels. The input range is 2 to 100 uA peak-to-peak of photocurrent. An ambient loop takes the mean photocurrent away at the input, and the decision offset is nulled once at power-up, while the photodiode is dark, by a 6-bit trim DAC under a successive-approximation controller (cal_sar).

A detector raises `lit` while a signal is present, and `chips` is held low without it, so the output rests low in the dark once cal_sar's reset is released, during calibration and in shutdown. `en` shuts the channel down.

The TIA core, the mean detector and the post-amplifier are drawn in Magic, and every bench simulates their extracted netlists (capacitance only). The ambient loop, the trim DAC, the chip buffer, the bias and the detector are simulated from their schematics with estimated wire loads. cal_sar is synthesisable SystemVerilog. It runs in Icarus inside the channel's transistor benches through ngspice's d_cosim, and it is placed and routed on sky130hd by the stock OpenROAD flow. "The CI run" throughout is `bash .ci/run` on a clean clone of commit 890f912 with an empty HOME (2026-12-22, 8 cores); figures from the transistors are on the extracted core with the other blocks' schematics unless a row says otherwise.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | substrate and MIM bottom plates |
| pd | input | photodiode cathode. Photocurrent is drawn out of this node, which rests near V* (0.82 V at ss_cold, 0.92 V at tt, 1.02 V at ff_hot, startup bench in the CI run at 8500dd7, extracted core, other blocks schematic) |
| ibias | input | reference current, 20 uA into the pin |
| trim5 to trim0 | input | the decision's trim code, MSB first, from cal_sar |
| dtrim5 to dtrim0 | input | the detector's trim code, MSB first, from cal_sar |
| cal | input | high while calibrating, from cal_sar |
| en | input | high for on, from cal_sar's `on`. Low shuts the channel down and keeps both codes |
| chips | output | `dec` gated by `lit` and `en`, for a load of 50 fF. Low in the dark from the release of cal_sar's reset, during calibration and in shutdown. Before that release, while the supply comes up, `chips` and `lit` can pulse high |
| dec | output | the decision ahead of the squelch, for cal_sar and production test |
| lit | output | high while a signal is present, for a load of 50 fF |
| detect | output | the detector's comparison ahead of its stretcher, for cal_sar |

| cal_sar pin | Direction | Description |
|---|---|---|
| clk | input | 10 MHz |
| rst_n | input | asynchronous reset, low until 200 ns after the supply reaches 95% |
| cal_en | input | high runs the search. Low leaves both codes at 100000 |
| decision | input | `dec`, synchronised by two flops |
| detect | input | the channel's `detect`, synchronised by two flops of its own and read in the same cycles |
| en | input | the chip's enable, high for on |
| trim[5:0] | output | 100000 in reset, the calibrated code after `done` |
| dtrim[5:0] | output | 100000 in reset, the detector's null after `done` |
| cal | output | high in reset and during the search |
| done | output | high once the codes are frozen |
| on | output | `cal` or `en`: high in reset and during the search, then equal to `en`. Drives the channel's `en` |

## Normal operation

The TIA is three identical class-AB inverter stages (nfet_01v8 of 20 um and pfet_01v8_lvt of 36 um, sized from the nomograph with X2 raised to 4.5 for the corner crossings), each loaded by a diode-connected nfet_01v8 of 3.5 um in parallel with an nfet_01v8_lvt of 4.5 um. A trough load in each stage, a 2 um lvt follower from `vdd` gated by an eighth-size copy of the stage, is off in the dark and takes over at the trough of a strong signal, where the diode loads are off, so it lowers the loop gain there alone. Rf is eight res_high_po segments of 1.16 kOhm (9.2 kOhm at tt) from `tia_out` to `pd`, with 18 fF of MIM across it (26 fF with the clamp's own capacitance). A diode-connected nfet_01v8_lvt of 45 um across Rf compresses the transimpedance under strong light. Its isolated p-well sits over deep n-well with the body at the middle tap of Rf, which keeps every junction within 0.25 V of forward bias at the peak and the trough of a 100 uA signal (0.24 V at most, tia_loop in the CI run, extracted core, other blocks schematic).

The ambient loop compares `thr` with `pd` in a five-transistor transconductor, integrates the error on 20 pF of MIM in series with 26 kOhm, and drives a pfet_01v8 source from `vdd` into `pd`. With the mean photocurrent sourced back, the TIA sees about plus and minus half the peak-to-peak current. The transconductor balances 40 to 54 mV above `pd` (40.7 mV at ss_cold, 47.1 mV at tt, 53.5 mV at ff_hot, ambient_loop in the CI run), so the dark state and a 2 uA signal leave the source off. An off-side clamp, referred to an lvt replica of the source, holds the integrator at the source's off edge at all times, so in the dark the source carries picoamperes (at most 3.7 pA 0.5 us after `done`, offset at plus and minus 3 sigma).

The mean detector (50 kOhm and 10 pF) sets `thr` to the middle of the chip levels, since Manchester coding holds the duty cycle at 50%. The post-amplifier compares `tia_out` with `thr`, and a chain of four lvt inverters restores the decision to the rails. The trim DAC steers 63 unit currents between the branches of the post-amplifier's mirror, and the largest code step is 0.58 to 0.74 mV at the post-amplifier's input over the corners (trim_sweep in the CI run).

### Acquisition

A burst of light is taken in three steps, all inside ambient_loop:

1. In the dark the source is off and the integrator rests on the off-side clamp.
2. At the first light the mean of `tia_out` steps up by the photocurrent times Rf. A fast mean of `tia_out` (two low-pass sections of about 35 ns each) is compared with the same filter of `pd` by a degenerated comparator whose start level lies above the highest settled mean. Crossing it fires a one-shot: the fast path sinks current from the 20 pF plate of the integrator, a large drive while the source is weak and a least drive of one and a half units after, and a gate of its own across the mean detector's resistor, 21 kOhm to `tia_out`, brings the mean detector's time constant down to about 170 ns while the fast path acts, so `thr` follows the new mean. The comparator reaches the drive and the re-arm gate through a start filter, so the chips' ripple on the fast mean at the start level can't stop the drive in its first nanoseconds and start it again.
3. When the fast mean falls below the end level (the start level less the comparator's hysteresis), the one-shot latches off, and the slow loop (crossover up to 400 kHz) finishes from where the fast path left the source. The one-shot arms again only after a few microseconds of dark, or at the next calibration.

At 2 uA the first step stays below the start level, the fast path never fires, and the slow loop alone takes the mean away. Every chip of the channel run is correct from 0.05 to 0.23 us after the first light at every level and corner (channel in the CI run, cal_sar acting). In the waveforms of the CI run's channel runs at 100 uA, the mean of `tia_out` is still coming down, and `thr` with it, about 2 us after the first light at tt, 3 us at ss_cold and 1.4 us at ff_hot, so at ss_cold the judged pattern, which starts 2 us after the first light, begins inside the acquisition; its duty-cycle distortion there, 7.25%, is the largest of the nine runs. At 2 uA the source stays off and `thr` settles about 9 mV above `pd` within about a microsecond. The mean of `tia_out` settles within 5% of the swing in 1.3 to 3.7 us and falls below its settled value by at most 10.8% of its first step (ss_cold, 100 uA); the source moves by at most 6.8% of the mean photocurrent when the fast path stops; and the fast path fires once at 30 and 100 uA, never after its first end (ambient_loop in the CI run, transconductor offset at plus and minus 3 sigma, first light at `done` and 50 us after it). Each case is listed below.

Each cell gives the transconductor offset at -3 sigma / +3 sigma of the corner's own samples (at least 19.9, 21.7 and 29.9 mV at ss_cold, tt and ff_hot; the CI run's samples gave a sigma of 6.6 mV at every corner).

| Corner | Light (uA) | First light | Undershoot (% of the first step) | Hand-over step (% of the mean) | Fast path ends, after the light (us) | Settling (us) |
|---|---|---|---|---|---|---|
| tt | 2 | at `done` | 0.0 / 0.0 | - | never fires | 1.80 / 1.80 |
| tt | 2 | 50 us later | 0.0 / 0.0 | - | never fires | 1.80 / 1.80 |
| tt | 30 | at `done` | 0.0 / 0.0 | 1.8 / 2.8 | 1.25 / 1.21 | 2.14 / 3.42 |
| tt | 30 | 50 us later | 0.0 / 0.0 | 1.7 / 2.8 | 1.33 / 1.29 | 2.22 / 3.54 |
| tt | 100 | at `done` | 0.3 / 0.5 | 1.2 / 3.7 | 1.97 / 1.93 | 1.98 / 2.50 |
| tt | 100 | 50 us later | 0.3 / 0.6 | 1.4 / 3.9 | 2.05 / 2.01 | 2.10 / 2.58 |
| ss_cold | 2 | at `done` | 0.1 / 0.1 | - | never fires | 2.00 / 2.00 |
| ss_cold | 2 | 50 us later | 0.0 / 0.0 | - | never fires | 2.04 / 2.04 |
| ss_cold | 30 | at `done` | 8.8 / 0.0 | 0.9 / 3.1 | 2.25 / 2.06 | 2.18 / 3.26 |
| ss_cold | 30 | 50 us later | 8.2 / 0.0 | 1.1 / 2.7 | 2.50 / 2.25 | 2.46 / 3.42 |
| ss_cold | 100 | at `done` | 10.2 / 10.8 | 0.3 / 4.0 | 2.89 / 2.86 | 2.87 / 3.14 |
| ss_cold | 100 | 50 us later | 8.0 / 8.7 | 0.8 / 3.4 | 3.17 / 3.05 | 3.14 / 3.22 |
| ff_hot | 2 | at `done` | 0.1 / 0.0 | - | never fires | 1.48 / 1.52 |
| ff_hot | 2 | 50 us later | 0.0 / 0.1 | - | never fires | 1.52 / 1.52 |
| ff_hot | 30 | at `done` | 0.1 / 0.0 | 5.8 / 5.8 | 0.86 / 0.85 | 1.46 / 3.54 |
| ff_hot | 30 | 50 us later | 0.5 / 0.0 | 4.8 / 6.8 | 0.93 / 0.85 | 1.34 / 3.66 |
| ff_hot | 100 | at `done` | 0.1 / 0.1 | 2.2 / 4.0 | 1.37 / 1.33 | 1.70 / 2.26 |
| ff_hot | 100 | 50 us later | 0.1 / 0.1 | 1.9 / 4.0 | 1.45 / 1.33 | 1.66 / 2.30 |

The acquisition plot under Typical curves shows the first 2 us at tt and ss_cold. At 30 and 100 uA the fast path takes the mean of `tia_out` down over 1 to 3 us, at the ramp that its least drive sets, and `thr` rises to the mean within about a microsecond through the fast gate; it trails the mean by less than half the swing of `tia_out`, so the chips are right from the first light.

The light may come at any time after `done`. The channel bench sends a 2 us preamble before the judged pattern, and the chips of the preamble are judged too.

### Light detect and squelch

The detector compares `tia_out` with `thr` in a comparator like the post-amplifier: an nfet_01v8_lvt pair of 30 um a side, a pfet_01v8_lvt mirror and a tail of 18 fingers from `tail_bias`. Each source of the pair returns to the tail through eight res_high_po segments cut like Rf's and placed in parallel (about 147 Ohm at tt), and a level current of about 28 uA, five thirds of a copy of the bias diode's current, enters the source of the `tia_out` device. The comparison therefore trips with `tia_out` about 4.9 mV above `thr` at tt, and because the segments follow Rf over the corners the static level referred to the input stays at 0.46 to 0.57 uA (detector bench in the CI run, schematic). The detector's own trim DAC, a second trim_dac, only nulls the comparator: the level current is steered into the tail while `quiet` is high, so the search of `dtrim` sees the comparator's own offset. Four inverters restore the comparison to the rails as `detect`.

A pulse stretcher holds `lit` over the dark chips of a packet. `detect` discharges 0.8 pF of MIM through an nfet switch, an eighth-size copy of the level reference recharges it slowly, and a Schmitt trigger and two inverters drive `lit`. `lit` rises 15 to 22 ns after the first light and falls 0.31 to 0.48 us after the last one (channel in the CI run, extracted core, other blocks schematic). On a Manchester burst whose amplitude ramps from 0.3 to 2 uA peak-to-peak, `lit` rises at 0.92 to 1.47 uA peak-to-peak over the 90 calibrated mismatch samples (offset bench in the CI run, extracted core, other blocks schematic). The burst is sourced and drawn about zero mean, because a burst of light lifts its own mean, which `thr` follows a Rm Cm late.

The chip buffer brings out `dec` after its four inverters, and drives `chips` from the third inverter's output through a NOR gate whose other input is NAND(`lit`, `en`). Its series pfets are twice the last inverter's, so `chips` rises and falls as `dec` does (decision_dcd at tt 2.60% in the CI run, against 2.43% in the CI run at 8500dd7 before the gate, extracted post-amplifier).

## Power-up and calibration

At power-up `cal` holds a transmission gate across the mean detector's resistor, so `thr` follows `tia_out` and the post-amplifier sees only its own offset. While `cal` is high the ambient source is held off and its integrator is charged by an lvt diode to where the off-side clamp, referred to a replica of the source, takes its current. cal_sar waits 4 cycles after reset, then decides one bit every 3 cycles from bit 5 to bit 0. The third cycle is needed because the two-flop synchroniser delivers the comparison made with a trial code two edges after the analog path has settled on it. At the 23rd edge `cal` falls and `done` rises, 2.46 us after the supply settles (channel in the CI run, extracted core, other blocks schematic).

| Edge after reset release | Event |
|---|---|
| 1 to 6 | reset code 100000 on the DAC |
| 7, 10, 13, 16, 19, 22 | bits 5 to 0 decided, each from the comparison with its own trial code |
| 23 | `cal` low, `done` high, code frozen |

The detector's code `dtrim` is searched in the same cycles, from its own synchronised `detect`, and frozen with `trim`. `on`, which drives the channel's `en`, is high through the search whatever `en` is, so calibration always runs dark and with the channel on, and `en` never starts another search.

The light must stay off until `done` rises. When `cal` falls the preset leaves the source off, at the clamp, and the first light is taken as in normal operation, at `done` or later (see Acquisition). With `cal_en` low the code stays at 100000, and `cal` and `done` follow the same 23-cycle sequence.

## Shutdown and wake

`en` low shuts the channel down and keeps both codes. Each TIA stage returns its nfets to `vss` through a footer of its own (nfet_01v8, 1040 um), whose drop is at most 3.2 mV at ff_hot and 100 uA (a copy of tia_loop that reads the footer rails, at c622a8a, schematic). The bias block cuts its mirrors' gates from the diodes and pulls them to their off rails, and grounds `tail_bias` and `dac_bias`, which turns off the post-amplifier, both trim DACs, the detector and the ambient transconductor. The bias diode stays in the `ibias` path. The NAND of the squelch holds `chips` low at once.

The detector makes `quiet`, which is high while `cal` is high, while `en` is low and for about 0.2 us after `en` rises (a slow inverter onto MIM). `quiet` drives the `cal` inputs of the mean detector and the ambient loop, so in shutdown `thr` follows `tia_out`, the ambient integrator sits at its preset, and the one-shot is armed again for the light that may be present at the wake. The stretcher is held discharged while `quiet` is high, so `lit` is low at `done` and after a dark wake. In shutdown the stages' outputs float up, and `pd` and `tia_out` rest near `vdd` in the dark.

| Event | Result | Run (CI run, extracted core, other blocks schematic) |
|---|---|---|
| `en` falls | `chips` low within a gate delay, `lit` low within 30 ns | modes |
| current into `vdd`, 1 us after `done` with `en` low since power-up, dark (uA) | 1.05 (tt), 1.23 (ss_cold), 7.84 (ff_hot) | modes |
| `en` rises into 2 or 100 uA: every chip correct from (us) | 0.28 (tt), 0.52 (ss_cold), 0.18 (ff_hot) | modes |
| dark wake | `chips` and `lit` stay low | modes |

The shutdown rows are the project's, at most 1 uA at tt and 10 uA at ff_hot. The reading misses at tt and ss_cold (see Open items).

## Electrical characteristics

Every figure below comes from `signoff run signoff/cactus_eye.toml` in the CI run at commit 890f912 (2026-12-22) (`bash .ci/run` on a clean clone with an empty HOME), unless its run column names another configuration. The source column says whether the figure comes from the transistors, with the drawn blocks extracted and the other blocks from their schematics, from the Verilog-A model fitted at that corner, from RTL simulation or from the routed layout. signoff's table calls every transistor row "met on the schematic", since a block of each of those benches is not drawn yet. tt is 1.8 V and 27 C, ss_cold is the ss process at 1.62 V and -40 C with resistors and capacitors high, and ff_hot the ff process at 1.98 V and 85 C with them low. Limits marked as targets are the project's own rows from the plan's budgets. The others are the specification's.

| Parameter | Limit | tt | ss_cold | ff_hot | Run | Source |
|---|---|---|---|---|---|---|
| transimpedance at 1 MHz (dBOhm) | at least 74 | 79.22 | 79.99 | 78.16 | tia_ac | extracted core, other blocks schematic |
| -3 dB bandwidth, dark (MHz) | at least 80 | 118.5 | 90.5 | 128.0 | tia_ac | extracted core, other blocks schematic |
| phase margin, worst of 0, 25, 50 and 100 uA at peak and trough, and dark with `cal` high (deg) | at least 45 | 82.7 | 53.8 | 85.3 | tia_loop | extracted core, other blocks schematic |
| input noise, 100 kHz to 100 MHz (nA rms) | at most 60 | 40.1 | 38.2 | 42.0 | tia_noise | extracted core, other blocks schematic, estimate from .noise |
| start-up, supply at 95% to 5 mV of the final point (ns) | at most 300 | 17.6 | 31.1 | 15.3 | startup | extracted core, other blocks schematic |
| chip errors at 2 / 30 / 100 uA, cal_sar acting | 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | channel | extracted core, other blocks schematic |
| duty-cycle distortion at 2 / 30 / 100 uA (% of a chip) | at most 15 | 0.09 / 3.03 / 4.86 | 0.36 / 1.12 / 6.31 | 0.81 / 3.64 / 3.18 | channel | extracted core, other blocks schematic |
| acquisition time, first light to the first of the chips that are all correct, at 2 / 30 / 100 uA (us) | at most 1.5 (target) | 0.13 / 0.07 / 0.07 | 0.23 / 0.11 / 0.09 | 0.09 / 0.05 / 0.05 | channel | extracted core, other blocks schematic |
| power at 2 / 100 uA (mW) | at most 14 | 6.90 / 7.17 | | | channel | extracted core, other blocks schematic |
| calibration end after the supply settles (us) | at most 4 (stretch) | 2.46 | 2.46 | 2.46 | channel | extracted core, other blocks schematic |
| offset after calibration, worst of 30 samples (uA) | at most 0.15 | 0.08 | 0.07 | 0.13 | offset | extracted core, other blocks schematic |
| calibrated code over 30 samples | 8 to 55 (target) | 24 to 39 | 19 to 37 | 28 to 41 | offset | extracted core, other blocks schematic |
| offset before trim, sigma of 30 samples (uA) | printed (stretch) | 0.26 | | | offset | extracted core, other blocks schematic |
| `lit` high after the first light at 2 / 30 / 100 uA (us) | at most 0.3 (target) | 0.019 / 0.017 / 0.016 | 0.022 / 0.019 / 0.019 | 0.018 / 0.016 / 0.015 | channel | extracted core, other blocks schematic |
| `lit` low after the last light at 2 / 30 / 100 uA (us) | 0.2 to 1 (target) | 0.38 / 0.38 / 0.38 | 0.48 / 0.48 / 0.48 | 0.31 / 0.31 / 0.31 | channel | extracted core, other blocks schematic |
| time `chips` or `lit` is high from `done` to the first light (ns) | 0 (target) | 0 | 0 | 0 | channel | extracted core, other blocks schematic |
| time `chips` is high from the fall of `lit` to a second packet, after 2 / 30 / 100 uA (ns) | 0 (target) | 0 / 0 / 350 | 0 / 0 / 293 | 0 / 0 / 403 | channel | extracted core, other blocks schematic |
| chip errors of a 2 uA packet 1 us after one at 2 / 30 / 100 uA, from 0.5 us after its first light | 0 (target) | 0 / 19 / 25 | 0 / 23 / 25 | 0 / 1 / 25 | channel | extracted core, other blocks schematic |
| detector level on a ramped burst, 30 calibrated samples (uA peak-to-peak) | 0.85 to 1.5 (target) | 0.92 to 1.35 | 0.94 to 1.35 | 0.99 to 1.47 | offset | extracted core, other blocks schematic |
| detector level, static, less its null, over Rf (uA) | 0.4 to 0.75 (target) | 0.52 | 0.46 | 0.57 | detector | schematic |
| detector path noise, 100 kHz to 100 MHz, referred to `pd` (nA rms) | at most 60 (target) | 29.1 | 27.7 | 31.6 | detector_noise | extracted core, other blocks schematic, estimate from .noise |
| DC current from the detector into `thr` (nA) | within 5 (target) | 0 | 0 | 0 | detector | schematic |
| current into `vdd` with `en` low, 1 us after `done`, dark (uA) | at most 1 at tt, 10 at ff_hot (target) | 1.05 | 1.23 | 7.84 | modes | extracted core, other blocks schematic |
| every chip correct after `en` rises into 2 or 100 uA (us) | at most 1 (target) | 0.28 | 0.52 | 0.18 | modes | extracted core, other blocks schematic |
| time `chips` or `lit` is high in shutdown and after a dark wake (ns) | 0 (target) | 0 | 0 | 0 | modes | extracted core, other blocks schematic |
| model against transistors, -3 dB bandwidth error (%) | at most 10 | 0.22 | 0.76 | 0.07 | model | model and extracted core |
| model's own -3 dB bandwidth (MHz) | at least 80 (target) | 118.2 | 89.8 | 128.1 | model | model |
| sensitivity for a 1e-9 chip error rate at the decision (uA peak-to-peak) | at most 1 (stretch) | 0.70 | 0.73 | 0.73 | model | model, noise estimated from .noise |
| failed checks of the SAR bench, of 15650 | 0 | 0 | | | logic | RTL |
| outputs unknown after reset | 0 | 0 | | | logic | RTL |
| routing violations | 0 | 0 | | | flow | routed layout |
| worst setup slack, slow and fast Liberty, 5% derate (ns) | at least 0 | 95.58 | | | flow | routed layout |
| worst hold slack, slow and fast Liberty, 5% derate (ns) | at least 0 | 0.157 | | | flow | routed layout |
| bandwidth of tia_core alone, next stages as kit devices (MHz) | at least 80 | 117.4 | 88.7 | 127.8 | tia_core_ac, signoff/tia_core.toml | extracted |
| post-amplifier gain at its balance point | at least 20 (target) | 40.1 | 38.3 | 36.4 | post_amp_gain, signoff/post_amp.toml | extracted |
| mean detector time constant (us) | 0.35 to 0.8 (target) | 0.563 | 0.672 | 0.457 | mean_detector_tau, signoff/mean_detector.toml | extracted |

The logic and flow rows have no process corner of the channel. The logic bench is RTL in Icarus, and the flow script times the routed block at the kit's ss_n40C_1v60 and ff_n40C_1v95 Liberty (and at both 100 C files), so their figures stand in the tt column. The noise and sensitivity figures are estimates from .noise, because ngspice's devices are silent in transient.

### Corner crossings

The TIA's bandwidth and phase margin are also judged at the four corner crossings that the three corners of CI leave out, by `signoff run signoff/crossings.toml` in the same CI run: the same cells and layouts as the channel's, the tia_ac and tia_loop benches, and the kit's corners with the supply and temperature of each crossing. The plan's budget there is at least 85 MHz and 48 degrees. The ss, passives-low crossing misses the 48 degrees since the detector joined `tia_out` (see Open items).

| Crossing | -3 dB bandwidth (MHz) | Phase margin, worst of 0, 25, 50 and 100 uA (deg) | Source |
|---|---|---|---|
| ss, 1.62 V, 85 C, passives high (ss_hot) | 103.2 | 72.2 | extracted core, other blocks schematic |
| ff, 1.62 V, -40 C, passives low (ff_cold_low) | 114.9 | 77.7 | extracted core, other blocks schematic |
| ss, 1.62 V, -40 C, passives low (ss_cold_passives_low) | 134.1 | 46.7 (50 uA trough) | extracted core, other blocks schematic |
| ff, 1.98 V, 85 C, passives high (ff_hot_passives_high) | 88.9 | 75.7 | extracted core, other blocks schematic |

The other blocks' shortest benches at the crossings, and the compression map there, are in doc/crossings.md (`make crossings`, outside CI).

### Ambient loop and decision path

These are the project's rows from the plan's budgets, from the same CI run.

| Parameter | Target | tt | ss_cold | ff_hot | Run | Source |
|---|---|---|---|---|---|---|
| ambient loop phase margin at 60 uA of steady light (deg) | at least 60 | 90.9 | 91.5 | 90.3 | ambient_loop | extracted core, loop schematic |
| settling after the first light at 2, 30 and 100 uA, offset at plus and minus 3 sigma, light at `done` and 50 us later (us) | at most 5 | 2.14 to 3.66 | 2.18 to 3.54 | 1.46 to 3.66 | ambient_loop | extracted core, loop schematic |
| acquisition undershoot, worst case (% of the first step) | at most 20 | 1.50 | 10.53 | 0.46 | ambient_loop | extracted core, loop schematic |
| hand-over step, worst case (% of the mean photocurrent) | at most 10 | 4.04 | 3.88 | 6.18 | ambient_loop | extracted core, loop schematic |
| firings of the fast path after its first end | 0 | 0 | 0 | 1 (pending) | ambient_loop | extracted core, loop schematic |
| dark current 0.5 us after calibration, offset at plus and minus 3 sigma (uA) | at most 1 | 2.0e-6 | 1.6e-6 | 3.7e-6 | ambient_loop | extracted core, loop schematic |
| source current with 100 uA of steady light (uA) | at least 60 | 94.9 | 96.0 | 93.5 | ambient_loop | loop schematic |
| ambient loop supply current in the dark (uA) | at most 20 | 8.5 | 6.0 | 10.2 | ambient_loop | loop schematic |
| capacitance added to `pd` (fF) | at most 100 | 73.9 | 72.9 | 78.1 | ambient_offset | loop schematic |
| transconductor offset, sigma of 20 samples (mV) | printed | 6.75 | 6.74 | 6.75 | ambient_offset | loop schematic |
| Rf thermal noise over the band, a copy of its segments (nA rms) | at least 5 | 12.9 | 10.8 | 14.9 | tia_noise | schematic copy |
| lowest post-amplifier gain over the common-mode range | at least 20 | 33.2 | 27.9 | 33.7 | post_amp_cm | extracted |
| common mode with tail and pair saturated (V) | 0.78 to 1.4 | 0.68 to above 1.5 | 0.72 to 1.45 | 0.64 to above 1.5 | post_amp_cm | extracted, replica devices |
| buffer trip against the balanced output, at the input (mV) | within 5 | 0.49 | 2.53 | -1.50 | post_amp_cm | extracted |
| trim reach below / above the reset code (mV) | at least 15 | 20.8 / 20.2 | 18.1 / 17.6 | 23.2 / 22.5 | trim_sweep | extracted post-amplifier, DAC schematic |
| largest trim step (mV) | at most 0.85 | 0.67 | 0.58 | 0.74 | trim_sweep | extracted post-amplifier, DAC schematic |
| trim steps of the wrong sign | 0 | 0 | 0 | 0 | trim_sweep | extracted post-amplifier, DAC schematic |
| duty-cycle distortion of post-amplifier and buffer at 20 mV / 0.45 V swing (%) | at most 15 | 2.01 / 2.60 | 4.67 / 2.22 | 3.00 / 3.06 | decision_tran | extracted |

The offsets of the ambient rows are set in signoff/cactus_eye.toml at 19.9, 21.7 and 29.9 mV at ss_cold, tt and ff_hot, 3 sigma of the samples of an earlier transconductor; the CI run's samples give a sigma of 6.7 to 6.8 mV at every corner, so these offsets are 3.0 to 4.5 sigma. The capacitance that the loop adds to `pd` has grown from about 35 fF to 73 to 78 fF with the two-section filter of `pd` for the fast path's comparator.

## Typical curves

The curves below are made by `make plots` (scripts/datasheet_plots.py) from `signoff sim` runs of the named bench, on the extracted core and the other blocks' schematics, at b035eab, before the detector, the squelch and the shutdown switches were added; `make plots` has not been run again on the circuits of the CI run at 890f912. The model's curves come from `make model-records`, on the fits that the model bench made at each corner.

![Transimpedance at the three corners](img/transimpedance.png)

*Transimpedance against frequency, dark, tia_ac, extracted core.*

![Duty-cycle distortion against input](img/dcd.png)

*Duty-cycle distortion against peak-to-peak input, channel with cal_sar acting, extracted core. The dashed line is the 15% limit.*

![Offset before and after calibration](img/offset.png)

*Decision offset of 30 mismatch samples at tt before trim (signed) and after calibration (magnitude), offset bench, extracted core. The dashed line is the 0.15 uA limit.*

![Input noise density](img/model_noise_density.png)

*Input-referred noise density from .noise of the extracted core at each corner, as the model bench takes it.*

![Compression curve](img/model_compression.png)

*DC voltage across the feedback network against steady photocurrent from 0.5 to 200 uA, model and transistors (doc/model_compression.md).*

![Sensitivity](img/model_sensitivity.png)

*Chip error rate against peak-to-peak input from the Q factor of the model's eye (doc/model_sensitivity.md).*

![Acquisition at the first light](img/acquisition.png)

*The 40 ns mean of `tia_out` (solid) and `thr` (dashed) at tt and ss_cold, and `chips` at tt, from 0.2 us before the first light to 2 us after it, at 2, 30 and 100 uA, channel with cal_sar acting.*

## Behavioural model

The Verilog-A model (model/front_end.va, compiled by OpenVAF and loaded through OSDI) covers the three stages and the feedback network (gain and bandwidth), the clamp and the last stage's swing (compression), the mean detector, the ambient loop's slow high-pass, and the decision through the post-amplifier's pole with its offset before and after trim. Noise is injected in transient as a seeded current at `pd`, shaped to the input-referred density from .noise. The model bench (`model`) fits every parameter from block simulations of the same netlists at the bench's corner, so the model's closed-loop bandwidth is a prediction from them. doc/model.md lists the parameters and their block runs.

The sensitivity row is judged where the chips are decided: on the model's decision difference, `tia_out` against `thr` behind the post-amplifier's fitted pole, with the calibrated offset from the model's offset fit in the decision, and with the post-amplifier's own input noise from a .noise run of post_amp added in power to the front end's. It reads 0.70 uA at tt, 0.73 uA at ss_cold and 0.73 uA at ff_hot against the 1 uA stretch limit (model bench in the CI run, model). The eye at `tia_out` against `thr`, where the stages' own noise from 100 MHz to 1 GHz still counts, is printed as sensitivity_tia_out_ua: 1.96, 1.65 and 2.12 uA. The model leaves the ambient loop's fast path out, so it acquires by its slow loop alone, and acquisition is judged on transistors only. The long records on the model are in doc/model_sensitivity.md, doc/model_eye.md and doc/model_compression.md (`make model-records` at 8500dd7).

## Calibration logic

cal_sar holds 29 flops and 71 logic cells among its 128 cells on sky130hd (1478.9 um2 of cells in a 63.4 um square die, flow in the CI run, routed layout). The logic bench runs it in Icarus around two behavioural models, one of the trim DAC and post-amplifier for `decision` and one of the detector's DAC and comparator for `detect`, each with its own offsets, which carry the analog path's settling, so the synchronisers' latency is the one of the channel. It covers 1730 offsets across both trim ranges and beyond their ends, with `cal_en` low, with resets in the middle of a search, with `en` low through reset and toggled during the search and after `done`, and with the two comparisons disagreeing (doc/logic_bench.md). The reset test drives every input unknown or floating through reset, in eight power-ups. The flow (flow/run.sh) runs the stock OpenROAD flow with both Liberty corners and times the routed block at each on its own with a 5% derate.

| Figure | Value | Run |
|---|---|---|
| setup slack at ss_n40C_1v60 / ss_100C_1v60 (ns) | 95.58 / 95.99 | flow |
| hold slack at ff_n40C_1v95 / ff_100C_1v95 (ns) | 0.157 / 0.172 | flow |
| hold slack at ss_n40C_1v60 / ss_100C_1v60 (ns) | 0.643 / 0.629 | flow |
| largest code error over 1730 offsets (steps) | 1 | logic |

![cal_sar, routed](img/cal_sar_layout.png)

## Layout

Areas are those that the block configurations printed in the CI run (extracted layout, and the flow's die for cal_sar).

| Block | Area (um2) | Matching |
|---|---|---|
| tia_core | 4756 | three stages in one row at one orientation, each with its trough load at the same place in the stage, dummies at both ends, Rf in eight segments beside the row, the clamp in a 65 um2 p-well over deep n-well, and the three shutdown footers in a row under Rf and the clamp, one under each stage at the same place |
| post_amp | 1051 | input pair ABBA with dummies, mirror the same way above it, tail below, symmetric about one axis |
| mean_detector | 8027 | Rm in three segments, Cm as 4 by 2 units of 25 um, the transmission gate at Rm's `tia_out` end |
| cal_sar | 4020 (die) | stock flow on sky130hd |

Each drawn block passes the kit's DRC decks and LVS in its own configuration. Magic extracts 9.8 fF of the clamp's well junction (the extraction of tia_core), about a third of the 27 fF that the kit's diode gives at the drawn area, and the kit's diode can't stand in the schematic at the Rf tap (doc/failures/pw2dn_diode_dc_point.md), so the extracted netlist carries only what Magic finds.

![tia_core](img/tia_core_layout.png)
![post_amp](img/post_amp_layout.png)
![mean_detector](img/mean_detector_layout.png)

## Open items

Each is on the pending list that CI prints, and signoff/cactus_eye.toml ends SIGNOFF OPEN on the first four.

| Item | Best figure | Record |
|---|---|---|
| a 2 uA packet 1 us after one at 30 or 100 uA (second_packet) | 19, 23 and 1 chip errors after 30 uA, 25 after 100 uA, of 49 judged, at tt, ss_cold and ff_hot | doc/failures/packet_end_strong_light.md |
| `chips` low from the fall of `lit` after 100 uA (packet_end_chips_low) | high for 350, 293 and 403 ns of the gap | doc/failures/packet_end_strong_light.md |
| shutdown current at tt and ss_cold (shutdown_current) | 1.05 and 1.23 uA against 1 uA | doc/failures/shutdown_current_settling.md |
| firings of the fast path after its end at ff_hot (payload_fast_off_ff_hot) | 1, at 30 uA, light 50 us after `done`, +3 sigma | doc/failures/ambient_payload_refire_modes.md |
| trough margin that the detector's load costs | 56.5 to 53.8 degrees at ss_cold, 49.8 to 46.7 at the ss, passives-low crossing | doc/failures/detector_trough_margin.md |
| margin lost with `en` high: power at tt 6.90 / 7.17 mW (6.34 / 6.64 before), worst calibrated offset 0.07 and 0.13 uA at ss_cold and ff_hot (0.06 and 0.11 before, a new set of samples) | about 7% of the power margin, 11% and 50% of the offset margin | CI runs at 8500dd7 and 890f912 |
| driver of the footers' `en` (about 10 pF of gate) | not built; the benches drive `en` through cal_sar's ideal output bridge | |
| clamp well junction as the kit's diode in tia_core's schematic | not built; the extracted netlist carries 9.8 fF of the 27 fF junction | doc/failures/pw2dn_diode_dc_point.md |
| offset bench at the ff_cold_low crossing: no figure, because the calibrated output rests on its decision while the ambient integrator settles | the other three crossings 0.02 to 0.03 uA (`make crossings` at cb203f7), not rerun on `dec` | doc/failures/offset_rest_at_the_decision.md |
| CPU budget (cpu_budget) | missed on this machine, below | Simulation time, below |

The packet-end rows show the case of the design review's finding 29, which the two-packet runs behind the plan had not shown: after strong light the source unwinds over about 0.6 us, `tia_out` undershoots and then runs 20 to 30 mV above `thr` for over a microsecond, and the detector fires on it. A 2 uA packet after a 2 uA packet decodes with no error at every corner.

## Simulation time

The times below are ngspice's analysis times ("Total analysis time" in each run's log) in the CI run at 890f912, on a machine of 8 cores that ran the benches eight at a time, one ngspice thread a run. On this machine a run slows three to four times when eight run together: an offset run at ss_cold that took 72.9 to 102.2 s in the CI run took 25.5 s with one other simulation beside it (a copy of sample 1's deck at 15c25a0). The caps are the plan's, for the slower machine of CI's kind.

| Runs | Analysis time (s) | Cap (s) |
|---|---|---|
| channel, each of 9 runs (9.6 us) | 236.8 to 322.1 | 240 |
| offset at tt, each of 30 runs (12.95 us, two power-ups) | 139.5 to 185.8 | 50 |
| offset at ss_cold, each of 30 runs (6.0 us) | 72.9 to 102.2 | 25 |
| offset at ff_hot, each of 30 runs (6.0 us) | 73.4 to 122.8 | 25 |
| modes, each of 6 runs (6.0 us) | 153.4 to 181.6 | |
| ambient_loop, 39 runs in all | 812.0 in all | |
| detector and detector_noise, 6 runs in all | 151.2 in all | |

The channel's 9 runs took 41.3 CPU minutes, the offset's 90 runs 171.1, the modes' 6 runs 16.5 and the ambient loop's 39 runs 13.5, 245 minutes with the detector benches. The other benches print no analysis time. The spans of their run folders add to 46.0 minutes, so the spec's runs took at most about 291 CPU minutes, against the plan's 100. The whole CI run, build, tests, flow, faults and the other configurations included, took 2871 s of wall time and 323.4 CPU minutes (user and system time of `bash .ci/run`). The CI run at 8500dd7 took 1010 s and 107.8 CPU minutes.

The detector is most of the growth. In the channel bench it adds about 45% to the cost of a dark microsecond and more than doubles the cost of a lit one, because its comparator, gain chain and stretcher switch on most chips (doc/failures/detector_simulation_cost.md). The runs also grew: the channel run by the gap and the second packet (7.6 to 9.6 us) and the offset run by the detector's burst (1 us). The CPU budget is on the pending list as cpu_budget, and no shorter bench has been tried yet.

The offset bench runs at reltol 1e-3, as the channel does. At 8500dd7 the first five samples at each corner gave the same calibrated offsets (to the bench's 10 nA step) and the same codes at 1e-4 and 1e-3; that study has not been repeated on the bench that reads `dec`.
