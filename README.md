# cactus-eye

cactus-eye is the photodiode receive channel of an infrared-link sensor chip on SKY130. A photocurrent of 2 to 100 uA peak-to-peak is drawn out of `pd`, and rail-to-rail Manchester chips leave at `chips` at 100 Mchip/s. A three-stage inverter transimpedance amplifier (80 dBOhm) converts the current to a voltage, a mean detector derives the decision threshold, and a five-transistor post-amplifier with an inverter buffer makes the decision. A 6-bit trim DAC nulls the decision offset, and its code is set at power-up by a successive-approximation controller in SystemVerilog. A slow ambient loop sources the mean photocurrent back into `pd`, so the TIA sees only the signal's swing about its mean. A detector raises `lit` while a signal is present, `chips` is held low without it once cal_sar's reset is released, and `en` shuts the channel down. Before that release, while the supply comes up, `chips` and `lit` can pulse high. The decision ahead of that squelch leaves on `dec`.

```
                 ibias        en
                   |           |
                 [bias]--------+-----------+-----------------+
                   | tail_bias             | dac_bias        |
 pd --+--[tia_core]--tia_out--+--[post_amp]--pa_out--[chip_buffer]--+-- dec
      |   Rf || clamp, Cf     |    +    -   mir/out      |  gate    +-- chips
  photodiode  footers on en   |         |      ^          lit, en
  (bench)                     +--[mean_detector]--thr     |
      ^                       |    ^ quiet |  [trim_dac]<--trim[5:0]
      |                       +----|-------+--[detector]--+---------- lit, detect
      |                            |       |   [trim_dac]<--dtrim[5:0]
      +--[ambient_loop]<-----------+-------+        ^
         source into pd, preset while quiet         +--[cal_sar]<--- dec, detect, en
                                                clk, rst_n, cal_en --> trim, dtrim, cal, done, on
```

## Results

Every figure below was made by `signoff run signoff/cactus_eye.toml` in the CI run at commit 890f912 (2026-12-22) (`bash .ci/run` on a clean clone with an empty HOME, 8 cores), unless its bench names signoff/crossings.toml. The TIA core, the mean detector and the post-amplifier are drawn, and every transistor bench simulates their extracted netlists. The ambient loop, the trim DAC, the chip buffer, the bias and the detector are simulated from their schematics with estimated wire loads. signoff's table calls each of these rows "met on the schematic", since a block of each bench is not drawn yet, so the source column says "extracted core, other blocks schematic" until every block of a bench is drawn. The model rows come from the Verilog-A model fitted at each corner from block runs of the same netlists.

| Figure | Limit | tt | ss_cold | ff_hot | Bench | Source |
|---|---|---|---|---|---|---|
| transimpedance at 1 MHz (dBOhm) | at least 74 | 79.22 | 79.99 | 78.16 | tia_ac | extracted core, other blocks schematic |
| -3 dB bandwidth (MHz) | at least 80 | 118.5 | 90.5 | 128.0 | tia_ac | extracted core, other blocks schematic |
| phase margin, worst of 0, 25, 50 and 100 uA, peak, trough and dark (deg) | at least 45 | 82.7 | 53.8 | 85.3 | tia_loop | extracted core, other blocks schematic |
| input noise, 100 kHz to 100 MHz (nA rms) | at most 60 | 40.1 | 38.2 | 42.0 | tia_noise | extracted core, other blocks schematic, .noise |
| start-up settling (ns) | at most 300 | 17.6 | 31.1 | 15.3 | startup | extracted core, other blocks schematic |
| chip errors at 2 / 30 / 100 uA | 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | channel, cal_sar acting | extracted core, other blocks schematic |
| duty-cycle distortion at 2 / 30 / 100 uA (%) | at most 15 | 0.09 / 3.03 / 4.86 | 0.36 / 1.12 / 6.31 | 0.81 / 3.64 / 3.18 | channel, cal_sar acting | extracted core, other blocks schematic |
| acquisition time after the first light at 2 / 30 / 100 uA (us) | at most 1.5 (project row) | 0.13 / 0.07 / 0.07 | 0.23 / 0.11 / 0.09 | 0.09 / 0.05 / 0.05 | channel, cal_sar acting | extracted core, other blocks schematic |
| power at 2 / 100 uA (mW) | at most 14 at tt | 6.90 / 7.17 | | | channel | extracted core, other blocks schematic |
| calibration end after the supply settles (us) | at most 4 (stretch) | 2.46 | 2.46 | 2.46 | channel | extracted core, other blocks schematic |
| offset after calibration, worst of 30 samples (uA) | at most 0.15 | 0.08 | 0.07 | 0.13 | offset, on `dec` | extracted core, other blocks schematic |
| offset before trim, sigma of 30 samples (uA) | printed (stretch) | 0.26 | | | offset, on `dec` | extracted core, other blocks schematic |
| `lit` high after the first light at 2 / 30 / 100 uA (us) | at most 0.3 (project row) | 0.019 / 0.017 / 0.016 | 0.022 / 0.019 / 0.019 | 0.018 / 0.016 / 0.015 | channel | extracted core, other blocks schematic |
| `lit` low after the last light at 2 / 30 / 100 uA (us) | 0.2 to 1 (project row) | 0.38 / 0.38 / 0.38 | 0.48 / 0.48 / 0.48 | 0.31 / 0.31 / 0.31 | channel | extracted core, other blocks schematic |
| `chips` and `lit` high from `done` to the first light (ns) | 0 (project row) | 0 | 0 | 0 | channel | extracted core, other blocks schematic |
| `chips` high after `lit` falls, packet at 2 / 30 / 100 uA (ns) | 0 (project row) | 0 / 0 / 350 | 0 / 0 / 293 | 0 / 0 / 403 | channel | extracted core, other blocks schematic |
| chip errors of a 2 uA packet 1 us after one at 2 / 30 / 100 uA | 0 (project row) | 0 / 19 / 25 | 0 / 23 / 25 | 0 / 1 / 25 | channel | extracted core, other blocks schematic |
| detector level on a ramped burst, 30 samples (uA peak-to-peak) | 0.85 to 1.5 (project row) | 0.92 to 1.35 | 0.94 to 1.35 | 0.99 to 1.47 | offset | extracted core, other blocks schematic |
| detector path noise, 100 kHz to 100 MHz (nA rms) | at most 60 (project row) | 29.1 | 27.7 | 31.6 | detector_noise | extracted core, other blocks schematic, .noise |
| current into `vdd` with `en` low, 1 us after `done` (uA) | at most 1 at tt, 10 at ff_hot (project rows) | 1.05 | 1.23 | 7.84 | modes | extracted core, other blocks schematic |
| every chip correct after `en` rises into 2 or 100 uA (us) | at most 1 (project row) | 0.28 | 0.52 | 0.18 | modes | extracted core, other blocks schematic |
| `chips` and `lit` high in shutdown and after a dark wake (ns) | 0 (project row) | 0 | 0 | 0 | modes | extracted core, other blocks schematic |
| ambient settling after the first light, 2 to 100 uA, offset at plus and minus 3 sigma (us) | at most 5 (project row) | 3.66 | 3.54 | 3.66 | ambient_loop | extracted core, loop schematic |
| acquisition undershoot of the mean of `tia_out` (% of its first step) | at most 20 (project row) | 1.50 | 10.53 | 0.46 | ambient_loop | extracted core, loop schematic |
| hand-over step of the source when the fast path stops (% of the mean photocurrent) | at most 10 (project row) | 4.04 | 3.88 | 6.18 | ambient_loop | extracted core, loop schematic |
| firings of the fast path after its first end | 0 (project row) | 0 | 0 | 1 | ambient_loop | extracted core, loop schematic |
| model bandwidth error against the transistors (%) | at most 10 | 0.22 | 0.76 | 0.07 | model | model |
| sensitivity for a 1e-9 chip error rate at the decision (uA) | at most 1 (stretch) | 0.70 | 0.73 | 0.73 | model | model, .noise |
| failed checks of the SAR bench, of 15650 | 0 | 0 | | | logic | RTL, Icarus |
| outputs unknown after reset | 0 | 0 | | | logic | RTL, Icarus |
| routing violations | 0 | 0 | | | flow | routed cal_sar |
| worst setup / hold slack, slow and fast Liberty, 5% derate (ns) | at least 0 | 95.58 / 0.157 | | | flow | routed cal_sar |
| bandwidth / phase margin, worst of the four corner crossings (MHz / deg) | at least 85 / 48 (plan's budget) | 88.9 at ff, 1.98 V, 85 C, passives high / 46.7 at ss, 1.62 V, -40 C, passives low, 50 uA | | | tia_ac, tia_loop in signoff/crossings.toml | extracted core, other blocks schematic |

tia_core (with its shutdown footers), mean_detector and post_amp pass DRC and LVS in their own configurations, and each meets its block row there. Six planted faults are caught in CI: the ambient loop's source wired to vss (ambient_range), the fast mean's capacitors drawn a decade too large (acquisition_undershoot_ss_cold), the feedback capacitor drawn 5.2 um long in place of 2.5 um (the model's own bandwidth row), the clamp drawn without its deep n-well (LVS of tia_core), cal_sar deciding every 2 cycles (logic_bench), and the detector's level resistors drawn a decade short (detector_static_level).

signoff/cactus_eye.toml ends SIGNOFF OPEN: every row that fails is on signoff/pending with its figure. The packet-end and second-packet rows miss after 30 and 100 uA, because the ambient source unwinds over about 0.6 us after the last light and `tia_out` then runs 20 to 30 mV above `thr` for over a microsecond, so the detector fires again and a weak packet rides on the difference (the design review's finding 29, reproduced, doc/failures/packet_end_strong_light.md). The shutdown current misses 1 uA at tt (1.05 uA) and ss_cold (1.23 uA). The ambient loop's fast path fired once more at ff_hot in one case (doc/failures/ambient_payload_refire_modes.md). Beside these the list holds the clamp's well diode, the offset bench at the ff_cold_low crossing, the trough margin that the detector's load costs (56.5 to 53.8 degrees at ss_cold, 49.8 to 46.7 at the ss, passives-low crossing), the driver of the footers' `en`, and the CPU budget. The datasheet is doc/datasheet.md, the model is described in doc/model.md, the logic bench in doc/logic_bench.md, the design review is doc/design_review.rst, the corner crossings are in doc/crossings.md, and the failures met on the way are in doc/failures/.

## Tools

The project needs these tools on the PATH: ngspice 45 with its d_cosim code model and Icarus Verilog's ivlng.so, OpenVAF for the Verilog-A model, xschem, Icarus Verilog, Magic (with the kit's magicrc), Yosys with its built-in read_slang, OpenROAD and OpenSTA, OpenROAD-flow-scripts in $FLOW_HOME (default /opt/orfs/flow), KLayout for the layout pictures, the sky130A kit under $PDK_ROOT, and `signoff`, the sign-off command of the project. `signoff run signoff/cactus_eye.toml` judges every row of the specification over the corners. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. Python packages are pinned in requirements.txt, and the Makefile installs them into build/venv, which the benches' post scripts, the model bench and the tests use.

## Use

On a fresh machine, from the project root:

```
make channel    # the channel bench at typical, printing every row of the bench: chip errors, duty-cycle distortion, calibration time, lit and the second packet
make test       # builds the venv, the netlists, the layouts, the cal_sar images and the model, then runs the pytest suite
```

`make channel` exits with status 1 while a row of the bench misses, and today the packet-end and second-packet rows at 30 and 100 uA do, as signoff/pending lists. `bash .ci/run` installs what it needs, runs `make test`, runs `signoff run` on every configuration in signoff/ (the channel, the four corner crossings of the TIA, and each drawn block), and prints signoff/pending. These targets are not run in CI: `make model-sensitivity`, `make model-eye` and `make model-compression` (together `make model-records`) run the long records on the Verilog-A model into doc/, `make compression` remakes the compression map (doc/compression_map.md and its plot), `make crossings` runs each block's shortest bench at the corner crossings into doc/crossings.md, `make flow` runs the OpenROAD flow of cal_sar on its own, and `make nomograph`, `make plots`, `make layout-plots` and `make flow-plot` remake the committed PNG files in doc/img/.

## Layout of the sources

| Folder | Contents |
|---|---|
| xschem/ | leaf blocks as xschem schematics and symbols |
| layout/ | Magic scripts of the drawn blocks (tia_core, mean_detector, post_amp), which write into build/layout |
| spice/ | the channel subcircuit `cactus_eye`, hand-written |
| rtl/ | `cal_sar` in SystemVerilog, with its one-vector wrapper for d_cosim |
| model/ | the Verilog-A model of the front end and the decision |
| flow/ | the OpenROAD flow script of cal_sar, its configuration, constraints and timing script |
| benches/ | ngspice testbenches, one for each deck bench of the sign-off configuration, and the two Icarus testbenches of cal_sar |
| cactus_eye/ | measurement code (raw files, chip alignment and errors, duty-cycle distortion, bandwidth, offset), the model bench and its fits, the logic bench's runner |
| scripts/ | nomograph, compression map, stimulus generator, corner crossings, layout pictures and datasheet plots |
| signoff/ | sign-off configurations (the channel, and one for each drawn block), the locked limits and the pending list |
| doc/ | datasheet, design review, compression map, corner crossings, design failures and plots |
| tests/ | pytest cases of the measurement code, their inputs in tests/cases, and the planted faults in tests/faults |
