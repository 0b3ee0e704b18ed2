# cactus-eye

cactus-eye is the photodiode receive channel of an infrared-link sensor chip on SKY130. A photocurrent of 2 to 100 uA peak-to-peak is drawn out of `pd`, and rail-to-rail Manchester chips leave at `chips` at 100 Mchip/s. A three-stage inverter transimpedance amplifier (80 dBOhm) converts the current to a voltage, a mean detector derives the decision threshold, and a five-transistor post-amplifier with an inverter buffer makes the decision. A 6-bit trim DAC nulls the decision offset, and its code is set at power-up by a successive-approximation controller in SystemVerilog. A slow ambient loop sources the mean photocurrent back into `pd`, so the TIA sees only the signal's swing about its mean.

```
                 ibias
                   |
                 [bias]------------------+-----------------+
                   | tail_bias           | dac_bias        |
 pd --+--[tia_core]--tia_out--+--[post_amp]--pa_out--[chip_buffer]-- chips
      |   Rf || clamp, Cf     |    +    -   mir/out                 |
  photodiode                  |         |      ^                     |
  (bench)                     +--[mean_detector]--thr               |
      ^                            ^ cal  |  [trim_dac]<--trim[5:0]  |
      |                            |      |     ^                    |
      +--[ambient_loop]<-----------+------+     +-----[cal_sar]<-----+
         source into pd, off while cal            clk, rst_n, cal_en
```

## Results

Every figure below was made by `signoff run signoff/cactus_eye.toml` in a CI run (`bash .ci/run` on a clean clone, 2026-12-21) on the schematics with estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout, and the binding rows of the specification, which hold after extraction, are not signed off.

| Figure | Limit | tt | ss_cold | ff_hot | Bench | Netlist |
|---|---|---|---|---|---|---|
| transimpedance at 1 MHz (dBOhm) | at least 74 | 79.75 | 80.61 | 78.68 | tia_ac | schematic |
| -3 dB bandwidth (MHz) | at least 80 | 103.5 | 120.5 | 102.9 | tia_ac | schematic |
| phase margin, dark (deg) | at least 45 | 101.1 | 91.0 | 100.7 | tia_loop, idc=0 | schematic |
| phase margin, 100 uA DC (deg) | at least 45 | 92.0 | no crossover (missed) | 54.8 | tia_loop, idc=100e-6 | schematic |
| input noise, 100 kHz to 100 MHz (nA rms) | at most 60 | 46.6 | 48.9 | 47.8 | tia_noise | schematic |
| start-up settling (ns) | at most 300 | 16.1 | 15.4 | 16.0 | startup | schematic |
| chip errors at 2 / 30 / 100 uA | 0 | 0 / 0 / 0 | 0 / 0 / no decoding (missed) | 0 / 0 / 0 | channel, code 100000 on pins | schematic |
| duty-cycle distortion at 2 / 30 / 100 uA (%) | at most 15 | 4.37 / 1.37 / 5.62 | 18.4 (missed) / 5.64 / none | 9.49 / 1.38 / 6.34 | channel, code 100000 on pins | schematic |
| power at 2 / 100 uA (mW) | at most 14 at tt | 3.87 / 4.51 | | | channel | schematic |
| offset after calibration, worst of 30 samples (uA) | at most 0.15 | 0.10 | | | offset | schematic |
| offset before trim, sigma of 30 samples (uA) | reported | 0.33 | | | offset | schematic |

The misses at ss_cold are explained in doc/failures/ and listed in signoff/pending, which also holds every part not built yet (layouts, the Verilog-A model, the logic bench and flow, and the planted faults). The datasheet is doc/datasheet.md, and the design review of the plan is doc/design_review.rst.

## Tools

The project needs these tools on the PATH: ngspice 45 with its d_cosim code model and Icarus Verilog's ivlng.so, xschem, Icarus Verilog, Magic (with the kit's magicrc), KLayout for the layout pictures, the sky130A kit under $PDK_ROOT, and `signoff`, the sign-off command of the project. `signoff run signoff/cactus_eye.toml` judges every row of the specification over the corners. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. Python packages are pinned in requirements.txt, and the Makefile installs them into build/venv, which the benches' post scripts and the tests use.

## Use

On a fresh machine, from the project root:

```
make channel    # the channel bench at typical, printing chip errors, duty-cycle distortion and calibration time
make test       # builds the venv, the netlists, the layouts and the cal_sar image, then runs the pytest suite
```

`bash .ci/run` installs what it needs, runs `make test`, runs `signoff run` on every configuration in signoff/, and prints signoff/pending. These targets are not run in CI: `make compression` remakes the compression map (doc/compression_map.md and its plot), `make crossings` runs each block's shortest bench at the corner crossings into doc/crossings.md, and `make nomograph`, `make plots` and `make layout-plots` remake the committed PNG files in doc/img/.

## Layout of the sources

| Folder | Contents |
|---|---|
| xschem/ | leaf blocks as xschem schematics and symbols |
| layout/ | Magic scripts of the drawn blocks (tia_core, mean_detector, post_amp), which write into build/layout |
| spice/ | the channel subcircuit `cactus_eye`, hand-written |
| rtl/ | `cal_sar` in SystemVerilog, with its one-vector wrapper for d_cosim |
| benches/ | ngspice testbenches, one for each bench name of the sign-off configuration |
| cactus_eye/ | measurement code: raw files, chip alignment and errors, duty-cycle distortion, bandwidth, offset |
| scripts/ | nomograph, compression map, stimulus generator, corner crossings, layout pictures and datasheet plots |
| signoff/ | sign-off configurations (the channel, and one for each drawn block), the locked limits and the pending list |
| doc/ | datasheet, design review, compression map, corner crossings, design failures and plots |
| tests/ | pytest cases of the measurement code, their inputs in tests/cases, and the planted faults in tests/faults |
