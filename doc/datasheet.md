# cactus-eye

cactus-eye is the photodiode receive channel of an infrared-link sensor chip on SKY130. It receives Manchester-coded light at 100 Mchip/s. The photodiode's cathode connects to `pd`, and each chip leaves on `chips` at CMOS levels. The input range is 2 to 100 uA peak-to-peak of photocurrent. An ambient loop takes the mean photocurrent away at the input, and the decision offset is nulled once at power-up, while the photodiode is dark, by a 6-bit trim DAC under a successive-approximation controller (cal_sar).

The TIA core, the mean detector and the post-amplifier are drawn in Magic, and every bench simulates their extracted netlists (capacitance only). The ambient loop, the trim DAC, the chip buffer and the bias are simulated from their schematics with estimated wire loads. cal_sar is synthesisable SystemVerilog. It runs in Icarus inside the channel's transistor benches through ngspice's d_cosim, and it is placed and routed on sky130hd by the stock OpenROAD flow.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | substrate and MIM bottom plates |
| pd | input | photodiode cathode. Photocurrent is drawn out of this node, which rests near V* (0.80 V at ss_cold, 0.87 V at tt, 0.94 V at ff_hot, startup bench in the CI run, extracted core) |
| ibias | input | reference current, 20 uA into the pin |
| trim5 to trim0 | input | trim code, MSB first, from cal_sar |
| cal | input | high while calibrating, from cal_sar |
| chips | output | high while the light exceeds the threshold, for a load of 50 fF |

| cal_sar pin | Direction | Description |
|---|---|---|
| clk | input | 10 MHz |
| rst_n | input | asynchronous reset, low until 200 ns after the supply reaches 95% |
| cal_en | input | high runs the search. Low leaves the code at 100000 |
| decision | input | `chips`, synchronised by two flops |
| trim[5:0] | output | 100000 in reset, the calibrated code after `done` |
| cal | output | high in reset and during the search |
| done | output | high once the code is frozen |

## Normal operation

The TIA is three identical class-AB inverter stages (nfet_01v8 and pfet_01v8_lvt, sized from the nomograph), each loaded by a diode-connected nfet_01v8 of 6 um in parallel with an nfet_01v8_lvt of 2 um. Rf is eight res_high_po segments of 1.25 kOhm from `tia_out` to `pd`, with 26 fF of MIM across it. A diode-connected nfet_01v8_lvt of 45 um across Rf compresses the transimpedance under strong light. Its isolated p-well sits over deep n-well with the body at the middle tap of Rf, which keeps every junction within 0.25 V of forward bias at the peak and the trough of a 100 uA signal (tia_loop in the CI run, extracted core).

The ambient loop compares `thr` with `pd` in a five-transistor transconductor, integrates the error on 20 pF of MIM in series with 26 kOhm, and drives a pfet_01v8 source from `vdd` into `pd`. With the mean photocurrent sourced back, the TIA sees about plus and minus half the peak-to-peak current. The transconductor balances 40 to 50 mV above `pd` (39.5 mV at ss_cold to 49.8 mV at ff_hot, ambient_loop in the CI run, loop schematic), so the dark state and a 2 uA signal leave the source off.

The mean detector (50 kOhm and 10 pF) sets `thr` to the middle of the chip levels, since Manchester coding holds the duty cycle at 50%. The post-amplifier compares `tia_out` with `thr`, and a chain of four lvt inverters restores the decision to the rails. The trim DAC steers 63 unit currents between the branches of the post-amplifier's mirror, and the largest code step is 0.58 to 0.74 mV at the post-amplifier's input over the corners (trim_sweep in the CI run).

## Power-up and calibration

At power-up `cal` holds a transmission gate across the mean detector's resistor, so `thr` follows `tia_out` and the post-amplifier sees only its own offset. While `cal` is high the ambient source is held off and its integrator is preset from a replica of the source. cal_sar waits 4 cycles after reset, then decides one bit every 3 cycles from bit 5 to bit 0. The third cycle is needed because the two-flop synchroniser delivers the comparison made with a trial code two edges after the analog path has settled on it. At the 23rd edge `cal` falls and `done` rises, 2.46 us after the supply settles (channel in the CI run, extracted core).

| Edge after reset release | Event |
|---|---|
| 1 to 6 | reset code 100000 on the DAC |
| 7, 10, 13, 16, 19, 22 | bits 5 to 0 decided, each from the comparison with its own trial code |
| 23 | `cal` low, `done` high, code frozen |

The light must stay off until `done` rises. After `done` the ambient source drains its preset current in the dark over a few microseconds, and the first light then needs up to 4.44 us before the ambient loop has taken the mean away and `thr` is settled (ambient_loop in the CI run, except the case that is still open). The channel bench therefore sends a 6 us preamble before the judged pattern. With `cal_en` low the code stays at 100000, and `cal` and `done` follow the same 23-cycle sequence.

## Electrical characteristics

Every figure below comes from `signoff run signoff/cactus_eye.toml` in the CI run at commit 6d0c8a3 (2026-12-22) (`bash .ci/run` on a clean clone with an empty HOME), unless its run column names another configuration. The source column says whether the figure comes from the transistors with the drawn blocks extracted, from the Verilog-A model fitted at that corner, from RTL simulation or from the routed layout. tt is 1.8 V and 27 C, ss_cold is the ss process at 1.62 V and -40 C with resistors and capacitors high, and ff_hot the ff process at 1.98 V and 85 C with them low. Limits marked as targets are the project's own rows from the plan's budgets. The others are the specification's.

| Parameter | Limit | tt | ss_cold | ff_hot | Run | Source |
|---|---|---|---|---|---|---|
| transimpedance at 1 MHz (dBOhm) | at least 74 | 79.73 | 80.54 | 78.65 | tia_ac | extracted |
| -3 dB bandwidth, dark (MHz) | at least 80 | 95.2 | 85.5 | 100.7 | tia_ac | extracted |
| phase margin, worst of 0, 25, 50 and 100 uA at peak and trough, and dark with `cal` high (deg) | at least 45 | 56.7 | 48.3 | 82.9 | tia_loop | extracted |
| input noise, 100 kHz to 100 MHz (nA rms) | at most 60 | 44.7 | 44.3 | 46.6 | tia_noise | extracted, estimate from .noise |
| start-up, supply at 95% to 5 mV of the final point (ns) | at most 300 | 16.7 | 17.8 | 16.2 | startup | extracted |
| chip errors at 2 / 30 / 100 uA, cal_sar acting | 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | channel | extracted |
| duty-cycle distortion at 2 / 30 / 100 uA (% of a chip) | at most 15 | 0.25 / 0.47 / 8.19 | 0.60 / 3.42 / 10.84 | 1.26 / 2.67 / 5.47 | channel | extracted |
| power at 2 / 100 uA (mW) | at most 14 | 4.03 / 4.34 | | | channel | extracted |
| calibration end after the supply settles (us) | at most 4 (stretch) | 2.46 | 2.46 | 2.46 | channel | extracted |
| offset after calibration, worst of 30 samples (uA) | at most 0.15 | 0.09 | 0.07 | 0.09 | offset | extracted |
| calibrated code over 30 samples | 8 to 55 (target) | 25 to 39 | 20 to 36 | 28 to 41 | offset | extracted |
| offset before trim, sigma of 30 samples (uA) | printed (stretch) | 0.29 | | | offset | extracted |
| model against transistors, -3 dB bandwidth error (%) | at most 10 | 0.13 | 1.09 | 0.03 | model | model and extracted |
| model's own -3 dB bandwidth (MHz) | at least 80 (target) | 95.1 | 84.6 | 100.7 | model | model |
| sensitivity for a 1e-9 chip error rate (uA peak-to-peak) | at most 1 (stretch) | 2.07 | 1.94 | 2.18 | model | model, noise estimated from .noise |
| failed checks of the SAR bench, of 7750 | 0 | 0 | | | logic | RTL |
| outputs unknown after reset | 0 | 0 | | | logic | RTL |
| routing violations | 0 | 0 | | | flow | routed layout |
| worst setup slack, slow and fast Liberty, 5% derate (ns) | at least 0 | 94.81 | | | flow | routed layout |
| worst hold slack, slow and fast Liberty, 5% derate (ns) | at least 0 | 0.148 | | | flow | routed layout |
| bandwidth of tia_core alone, next stages as kit devices (MHz) | at least 80 | 95.0 | 84.9 | 100.9 | tia_core_ac, signoff/tia_core.toml | extracted |
| post-amplifier gain at its balance point | at least 20 (target) | 40.1 | 38.3 | 36.4 | post_amp_gain, signoff/post_amp.toml | extracted |
| mean detector time constant (us) | 0.35 to 0.8 (target) | 0.563 | 0.672 | 0.457 | mean_detector_tau, signoff/mean_detector.toml | extracted |

The logic and flow rows have no process corner of the channel. The logic bench is RTL in Icarus, and the flow script times the routed block at the kit's ss_n40C_1v60 and ff_n40C_1v95 Liberty (and at both 100 C files), so their figures stand in the tt column. The noise and sensitivity figures are estimates from .noise, because ngspice's devices are silent in transient.

### Ambient loop and decision path

These are the project's rows from the plan's budgets, from the same CI run.

| Parameter | Target | tt | ss_cold | ff_hot | Run | Source |
|---|---|---|---|---|---|---|
| ambient loop phase margin at 60 uA of steady light (deg) | at least 60 | 80.8 | 79.7 | 71.3 | ambient_loop | extracted core, loop schematic |
| settling after the first light at 30 and 100 uA, offset at plus and minus 3 sigma (us) | at most 5 | 1.76 to 4.04 | 2.38 to 4.44 | 1.62 to 3.72 | ambient_loop | extracted core, loop schematic |
| settling at 2 uA, offset at -3 sigma (us) | at most 5 | 3.62 | 3.00 | 1.76 | ambient_loop | extracted core, loop schematic |
| settling at 2 uA, offset at +3 sigma | at most 5 us | not settled, 12.3% off at the end | not settled, 7.9% off | not settled, 6.9% off | ambient_loop | extracted core, loop schematic |
| dark current after calibration, offset at plus and minus 3 sigma (uA) | at most 1 | 0.35 | 0.14 | 0.16 | ambient_loop | extracted core, loop schematic |
| source current with 100 uA of steady light (uA) | at least 60 | 95.3 | 96.3 | 94.3 | ambient_loop | schematic |
| ambient loop supply current (uA) | at most 20 | 13.7 | 9.3 | 17.6 | ambient_loop | schematic |
| capacitance added to `pd` (fF) | at most 100 | 34.7 | 37.2 | 32.8 | ambient_offset | schematic |
| transconductor offset, sigma of 20 samples (mV) | printed | 7.24 | 6.62 | 9.95 | ambient_offset | schematic |
| Rf thermal noise over the band, a copy of its segments (nA rms) | at least 5 | 12.9 | 10.8 | 14.9 | tia_noise | schematic copy |
| lowest post-amplifier gain over the common-mode range | at least 20 | 33.2 | 27.9 | 33.7 | post_amp_cm | extracted |
| common mode with tail and pair saturated (V) | 0.78 to 1.4 | 0.68 to above 1.5 | 0.72 to 1.45 | 0.64 to above 1.5 | post_amp_cm | extracted, replica devices |
| buffer trip against the balanced output, at the input (mV) | within 5 | 0.49 | 2.53 | -1.50 | post_amp_cm | extracted |
| trim reach below / above the reset code (mV) | at least 15 | 20.8 / 20.2 | 18.1 / 17.6 | 23.2 / 22.5 | trim_sweep | extracted post-amplifier, DAC schematic |
| largest trim step (mV) | at most 0.85 | 0.67 | 0.58 | 0.74 | trim_sweep | extracted post-amplifier, DAC schematic |
| trim steps of the wrong sign | 0 | 0 | 0 | 0 | trim_sweep | extracted post-amplifier, DAC schematic |
| duty-cycle distortion of post-amplifier and buffer at 20 mV / 0.45 V swing (%) | at most 15 | 1.88 / 2.43 | 4.17 / 1.90 | 3.07 / 3.07 | decision_tran | extracted |

The offsets of the settling and dark rows are 3 sigma of each corner's own 20 samples. At 2 uA with the offset at +3 sigma the source still carries 0.1 to 0.35 uA when `cal` falls, and it drains too slowly for the 1 mV band of a 2 uA signal. This row is open. The channel bench, which runs without the transconductor's offset, decodes 2 uA without a chip error at every corner.

## Typical curves

The curves below are made by `make plots` from `signoff sim` runs of the named bench on the extracted core, made on 2026-12-22 on the same circuits as the CI run above. The model's curves come from `make model-records`, on the fits that the model bench made at each corner.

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

![Channel waveforms at tt](img/channel_tt.png)

*`tia_out`, `thr` and `chips` at 2 and 100 uA, channel at tt, extracted core.*

## Behavioural model

The Verilog-A model (model/front_end.va, compiled by OpenVAF and loaded through OSDI) covers the three stages and the feedback network (gain and bandwidth), the clamp and the last stage's swing (compression), the mean detector, the ambient loop's slow high-pass, and the decision through the post-amplifier's pole with its offset before and after trim. Noise is injected in transient as a seeded current at `pd`, shaped to the input-referred density from .noise. The model bench (`model`) fits every parameter from block simulations of the same netlists at the bench's corner, so the model's closed-loop bandwidth is a prediction from them. doc/model.md lists the parameters and their block runs.

The sensitivity row is judged on the eye at `tia_out` against `thr`, where the stages' own noise from 100 MHz to 1 GHz still counts. It reads 1.94 to 2.18 uA against the 1 uA stretch limit (model bench in the CI run, model). Behind the post-amplifier's pole (57 to 64 MHz), which the decision passes through, the same run reads 0.78 uA at tt, 0.85 uA at ss_cold and 0.80 uA at ff_hot (sensitivity_post_amp_ua), and with the noise limited to the noise row's band 0.57 to 0.61 uA. The long records on the model are in doc/model_sensitivity.md, doc/model_eye.md and doc/model_compression.md. Over 16 PRBS7 periods (4064 chips) with seeded noise the model made no chip error at 2 or 30 uA at any corner (`make model-eye`, model).

## Calibration logic

cal_sar holds 21 flops and 90 logic cells on sky130hd (1097 um2 of cells in a 56.6 um square die, flow in the CI run, routed layout). The logic bench runs it in Icarus around a behavioural model of the trim DAC and the comparator that carries the analog path's settling, so the synchroniser's latency is the one of the channel. It covers 1280 offsets across the trim range and beyond both ends, with `cal_en` low and with resets in the middle of a search (doc/logic_bench.md). The reset test drives every input unknown or floating through reset. The flow (flow/run.sh) runs the stock OpenROAD flow with both Liberty corners and times the routed block at each on its own with a 5% derate.

| Figure | Value | Run |
|---|---|---|
| setup slack at ss_n40C_1v60 / ss_100C_1v60 (ns) | 94.81 / 95.55 | flow |
| hold slack at ff_n40C_1v95 / ff_100C_1v95 (ns) | 0.148 / 0.161 | flow |
| hold slack at ss_n40C_1v60 / ss_100C_1v60 (ns) | 0.619 / 0.605 | flow |
| largest code error over 1280 offsets (steps) | 1 | logic |

![cal_sar, routed](img/cal_sar_layout.png)

## Layout

Areas are those that the block configurations printed in the CI run (extracted layout, and the flow's die for cal_sar).

| Block | Area (um2) | Matching |
|---|---|---|
| tia_core | 1124 | three stages in one row at one orientation, dummies at both ends, Rf in eight segments beside the row, the clamp in a 65 um2 p-well over deep n-well |
| post_amp | 1051 | input pair ABBA with dummies, mirror the same way above it, tail below, symmetric about one axis |
| mean_detector | 8027 | Rm in three segments, Cm as 4 by 2 units of 25 um, the transmission gate at Rm's `tia_out` end |
| cal_sar | 3208 (die) | stock flow on sky130hd |

Each drawn block passes the kit's DRC decks and LVS in its own configuration. Magic extracts 9.8 fF of the clamp's well junction (the extraction of tia_core), about a third of the 27 fF that the kit's diode gives at the drawn area, and the kit's diode can't stand in the schematic at the Rf tap (doc/failures/pw2dn_diode_dc_point.md), so the extracted netlist carries only what Magic finds.

![tia_core](img/tia_core_layout.png)
![post_amp](img/post_amp_layout.png)
![mean_detector](img/mean_detector_layout.png)

## Open items

Each is on the pending list that CI prints.

| Item | Best figure | Record |
|---|---|---|
| ambient loop settling at 2 uA, offset at +3 sigma | not settled, 6.9 to 12.3% off at the end of the run | doc/failures/ambient_loop_preset_power_up.md |
| sensitivity on the model (stretch) | 1.94 uA at ss_cold, at `tia_out` against `thr` | doc/failures/model_sensitivity_full_band_noise.md |
| bandwidth at ff, 1.98 V, 85 C with res and cap high | 70.7 MHz | doc/crossings.md, doc/failures/crossings_tia_passives.md |
| phase margin at ss, 1.62 V, -40 C with res and cap low, 100 uA trough | 41.6 deg | doc/crossings.md, doc/failures/crossings_tia_passives.md |
| clamp well junction as the kit's diode in tia_core's schematic | not built | doc/failures/pw2dn_diode_dc_point.md |

The corner crossings were run once per block outside CI (`make crossings`, extracted core). The ambient loop's dark current reached 0.96 uA at ss and 85 C with no offset, near its 1 uA target.

## Simulation time

| Run | CPU time | Limit |
|---|---|---|
| one channel run, ss_cold, 100 uA | 143 s | 150 s |
| one offset run, ss_cold, the longest of 30 | 30 s | 60 s |
| one model bench run, ss_cold (wall) | 26 s | |
| the whole CI run, 8 cores (wall) | 1140 s | 1800 s |

The channel and offset times are ngspice's analysis times in the run logs of the CI run, taken while CI ran every bench at once on 8 cores. The earlier CI run at commit d24978e gave 128 s and 21 s for the same runs, with fewer benches running beside them. The model bench's time is the wall time of its run folder, from its first file to its last.
