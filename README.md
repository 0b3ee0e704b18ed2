# cactus-eye

cactus-eye is the photodiode receive channel of an infrared-link sensor chip on SKY130. A photocurrent of 2 to 100 uA peak-to-peak is drawn out of `pd`, and rail-to-rail Manchester chips leave at `chips` at 100 Mchip/s. A three-stage inverter transimpedance amplifier (80 dBOhm) converts the current to a voltage, a mean detector derives the decision threshold, and a five-transistor post-amplifier with an inverter buffer makes the decision. A 6-bit trim DAC nulls the decision offset, and its code is set at power-up by a successive-approximation controller in SystemVerilog. A slow ambient loop sources the mean photocurrent back into `pd`, so the TIA sees only the signal's swing about its mean. A detector raises `lit` while a signal is present, `chips` is held low without it, and `en` shuts the channel down. The decision ahead of that squelch leaves on `dec`.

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

Every figure below was made by `signoff run signoff/cactus_eye.toml` in the CI run at commit 8500dd7 (2026-12-22) (`bash .ci/run` on a clean clone with an empty HOME, 8 cores, 1010 s wall, 107.8 CPU minutes), unless its bench names signoff/crossings.toml. The TIA core, the mean detector and the post-amplifier are drawn, and every transistor bench simulates their extracted netlists. The ambient loop, the trim DAC, the chip buffer and the bias are simulated from their schematics with estimated wire loads. signoff's table calls each of these rows "met on the schematic", since a block of each bench is not drawn yet, so the source column says "extracted core, other blocks schematic" until every block of a bench is drawn. The model rows come from the Verilog-A model fitted at each corner from block runs of the same netlists.

| Figure | Limit | tt | ss_cold | ff_hot | Bench | Source |
|---|---|---|---|---|---|---|
| transimpedance at 1 MHz (dBOhm) | at least 74 | 79.22 | 79.99 | 78.15 | tia_ac | extracted core, other blocks schematic |
| -3 dB bandwidth (MHz) | at least 80 | 116.4 | 88.7 | 125.8 | tia_ac | extracted core, other blocks schematic |
| phase margin, worst of 0, 25, 50 and 100 uA, peak, trough and dark (deg) | at least 45 | 83.6 | 56.5 | 86.4 | tia_loop | extracted core, other blocks schematic |
| input noise, 100 kHz to 100 MHz (nA rms) | at most 60 | 40.0 | 37.9 | 41.9 | tia_noise | extracted core, other blocks schematic, .noise |
| start-up settling (ns) | at most 300 | 17.4 | 31.4 | 15.3 | startup | extracted core, other blocks schematic |
| chip errors at 2 / 30 / 100 uA | 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | channel, cal_sar acting | extracted core, other blocks schematic |
| duty-cycle distortion at 2 / 30 / 100 uA (%) | at most 15 | 0.02 / 2.77 / 5.44 | 0.10 / 0.86 / 7.25 | 1.06 / 3.53 / 3.38 | channel, cal_sar acting | extracted core, other blocks schematic |
| acquisition time after the first light at 2 / 30 / 100 uA (us) | at most 1.5 (project row) | 0.13 / 0.07 / 0.07 | 0.23 / 0.11 / 0.09 | 0.09 / 0.05 / 0.05 | channel, cal_sar acting | extracted core, other blocks schematic |
| power at 2 / 100 uA (mW) | at most 14 at tt | 6.34 / 6.64 | | | channel | extracted core, other blocks schematic |
| calibration end after the supply settles (us) | at most 4 (stretch) | 2.46 | 2.46 | 2.46 | channel | extracted core, other blocks schematic |
| offset after calibration, worst of 30 samples (uA) | at most 0.15 | 0.08 | 0.06 | 0.11 | offset | extracted core, other blocks schematic |
| offset before trim, sigma of 30 samples (uA) | printed (stretch) | 0.20 | | | offset | extracted core, other blocks schematic |
| ambient settling after the first light, 2 to 100 uA, offset at plus and minus 3 sigma (us) | at most 5 (project row) | 3.54 | 3.42 | 3.66 | ambient_loop | extracted core, loop schematic |
| acquisition undershoot of the mean of `tia_out` (% of its first step) | at most 20 (project row) | 0.61 | 10.77 | 0.54 | ambient_loop | extracted core, loop schematic |
| hand-over step of the source when the fast path stops (% of the mean photocurrent) | at most 10 (project row) | 3.90 | 3.97 | 6.82 | ambient_loop | extracted core, loop schematic |
| firings of the fast path after its first end | 0 (project row) | 0 | 0 | 0 | ambient_loop | extracted core, loop schematic |
| model bandwidth error against the transistors (%) | at most 10 | 0.02 | 0.53 | 0.23 | model | model |
| sensitivity for a 1e-9 chip error rate at the decision (uA) | at most 1 (stretch) | 0.70 | 0.73 | 0.73 | model | model, .noise |
| failed checks of the SAR bench, of 7750 | 0 | 0 | | | logic | RTL, Icarus |
| outputs unknown after reset | 0 | 0 | | | logic | RTL, Icarus |
| routing violations | 0 | 0 | | | flow | routed cal_sar |
| worst setup / hold slack, slow and fast Liberty, 5% derate (ns) | at least 0 | 94.81 / 0.148 | | | flow | routed cal_sar |
| bandwidth / phase margin, worst of the four corner crossings (MHz / deg) | at least 85 / 48 (plan's budget) | 87.8 at ff, 1.98 V, 85 C, passives high / 49.8 at ss, 1.62 V, -40 C, passives low, 50 uA | | | tia_ac, tia_loop in signoff/crossings.toml | extracted core, other blocks schematic |

tia_core, mean_detector and post_amp pass DRC and LVS in their own configurations, and each meets its block row there. Five planted faults are caught in CI: the ambient loop's source wired to vss (ambient_range), the fast mean's capacitors drawn a decade too large (acquisition_undershoot_ss_cold, 27.3% in the CI run), the feedback capacitor drawn 6.3 um wide (the model's own bandwidth row), the clamp drawn without its deep n-well (LVS of tia_core), and cal_sar deciding every 2 cycles (logic_bench). Every row of signoff/cactus_eye.toml and signoff/crossings.toml is met; signoff/pending holds two parts of the plan that are not built as it places them, the clamp's well diode and the fast gate's place in mean_detector, one miss outside the corners of CI: at the ff_cold_low crossing the offset bench gives no figure, because the calibrated output rests on its decision (doc/failures/offset_rest_at_the_decision.md), and the plan's CPU budget, which this 8-core machine meets but the slower machine of CI's kind would miss by the plan's factor of 2.5 (cpu_budget, doc/datasheet.md, Simulation time). The datasheet is doc/datasheet.md, the model is described in doc/model.md, the logic bench in doc/logic_bench.md, the design review is doc/design_review.rst, the corner crossings are in doc/crossings.md, and the failures met on the way are in doc/failures/.

## Tools

The project needs these tools on the PATH: ngspice 45 with its d_cosim code model and Icarus Verilog's ivlng.so, OpenVAF for the Verilog-A model, xschem, Icarus Verilog, Magic (with the kit's magicrc), Yosys with its built-in read_slang, OpenROAD and OpenSTA, OpenROAD-flow-scripts in $FLOW_HOME (default /opt/orfs/flow), KLayout for the layout pictures, the sky130A kit under $PDK_ROOT, and `signoff`, the sign-off command of the project. `signoff run signoff/cactus_eye.toml` judges every row of the specification over the corners. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. Python packages are pinned in requirements.txt, and the Makefile installs them into build/venv, which the benches' post scripts, the model bench and the tests use.

## Use

On a fresh machine, from the project root:

```
make channel    # the channel bench at typical, printing chip errors, duty-cycle distortion and calibration time
make test       # builds the venv, the netlists, the layouts, the cal_sar images and the model, then runs the pytest suite
```

`bash .ci/run` installs what it needs, runs `make test`, runs `signoff run` on every configuration in signoff/ (the channel, the four corner crossings of the TIA, and each drawn block), and prints signoff/pending. These targets are not run in CI: `make model-sensitivity`, `make model-eye` and `make model-compression` (together `make model-records`) run the long records on the Verilog-A model into doc/, `make compression` remakes the compression map (doc/compression_map.md and its plot), `make crossings` runs each block's shortest bench at the corner crossings into doc/crossings.md, `make flow` runs the OpenROAD flow of cal_sar on its own, and `make nomograph`, `make plots`, `make layout-plots` and `make flow-plot` remake the committed PNG files in doc/img/.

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
