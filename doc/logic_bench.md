# cal_sar testbenches

cal_sar is judged in Icarus (iverilog -g2012) by two self-checking testbenches, benches/cal_sar_bench.sv and benches/cal_sar_reset.sv. The command bench `logic` runs both through `python3 -m cactus_eye.logic_bench`, which compiles them with `make -B logic-images`, runs vvp and prints their figures. `make logic` does the same outside signoff, with its logs in build/logic. The runner exits non-zero when a compile fails, vvp stops with an error, a log lacks its last line (`cal_sar_bench complete`, `cal_sar_reset complete`) or a figure is missing, repeated or negative.

## Trim path model

The module trim_path stands for the trim DAC, the post-amplifier and the chip buffer. Code k steers k unit currents to one branch and 63 − k to the other, so the input-referred trim is (2k − 63) unit steps, from −20.8 to +20.8 mV. The comparator input is the offset less the trim, delayed and low-pass filtered, and `decision` is high while it is positive. A higher code therefore pulls `chips` low, as in the channel.

| Parameter | Value |
|---|---|
| unit step (unit current over gm of the pair, tt) | 0.33 mV |
| delay from trim to the comparator | 3 ns |
| settling time constant | 10 ns |
| model time step | 0.5 ns, a quarter step off the clock edges |
| clock | 10 MHz, first rising edge at 50 ns |

A trim set on one edge has settled long before the next, and the two-flop synchroniser delivers that comparison two edges later. The RTL therefore sees the same three-cycle latency as in the channel.

## Offsets

| Group | Runs | cal_en |
|---|---|---|
| each of the 64 comparison points, 0.0066 mV below and above, and one unit step above | 192 | high |
| past the ends of the trim range (0.05, 4.2, 39.2 and 979 mV beyond each end) | 8 | high |
| uniform from −30 to +30 mV, seed 1 | 1000 | high |
| uniform from −30 to +30 mV | 50 | low |
| reset at a random edge (1 to 22) of a search, then a full run | 30 + 30 | high |

The random offsets, the abort edges and the offsets of the aborted runs come from one `$dist_uniform` stream with seed 1. The counts are plusargs, which the runner sets to the values above.

## Checks

Edges are counted from the first rising edge after `rst_n` is released, which happens 10 ns after a falling edge. Each check counts once per run. An aborted run makes the first four checks, and a run with `cal_en` low makes all but the last.

| Check | Passes when |
|---|---|
| reset state | trim is 100000, `cal` high and `done` low 1 ns after `rst_n` falls and 3 edges later |
| reset code held | trim stays 100000 up to edge 6 (with `cal_en` low, at every edge) |
| `cal` | high up to edge 22, low from edge 23 |
| `done` | low up to edge 22, high from edge 23 |
| code frozen | trim keeps the code of edge 23 for 20 more edges, while light chips move `decision` at every edge |
| final code | within one step of the code nearest the offset, and exactly 0 or 63 past the ends |

The search ends on the highest code whose trim lies below the offset (or on 0), so a correct design lands on the nearest code or one below it.

## Reset test

cal_sar_reset powers up four copies of cal_sar, with every input x or z (floating) until reset is released and `cal_en` high or low afterwards. Each copy sees 130 ns with every input undriven, `rst_n` low for 170 ns with the clock stopped, then 4 clock periods in reset with the clock running and `cal_en` and `decision` still undriven. `rst_n` is released 20 ns after a falling edge, and 40 clock periods follow with `decision` from a comparator that balances near code 45. All 8 output bits (trim, `cal`, `done`) are sampled 1 ns after `rst_n` falls, every 10 ns while the clock is stopped, and 1 ns after every clock edge afterwards. Each bit that is x or z at any sample counts once per power-up, so reset_unknowns can reach 32.

## Results

From `signoff sim signoff/cactus_eye.toml logic --corner tt` at commit b5ccc55:

| Figure | Value |
|---|---|
| offsets | 1280 |
| runs (with the aborted ones) | 1310 |
| checks | 7750 |
| failures | 0 |
| largest code error | 1 step |
| reset samples (bits) | 3392 |
| reset_unknowns | 0 |
| CPU time | 15.2 s |

The planted fault sar_decision_one_cycle_early decides a bit every 2 cycles. On a patched copy of the same commit the runner gave 735 failures and a largest code error of 17 steps, the worst case of a decision that reads the previous trial.
