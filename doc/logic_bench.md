# cal_sar testbenches

cal_sar is judged in Icarus (iverilog -g2012) by two self-checking testbenches, benches/cal_sar_bench.sv and benches/cal_sar_reset.sv. The command bench `logic` runs both through `python3 -m cactus_eye.logic_bench`, which compiles them with `make -B logic-images`, runs vvp and prints their figures. `make logic` does the same outside signoff, with its logs in build/logic. The runner exits non-zero when a compile fails, vvp stops with an error, a log lacks its last line (`cal_sar_bench complete`, `cal_sar_reset complete`) or a figure is missing, repeated or negative.

## Design under test

cal_sar searches two 6-bit codes in the same decide cycles: `trim` for the post-amplifier, read from `decision` (the chip buffer's `dec`), and `dtrim` for the detector's comparator, read from `detect`. Each input has a two-flop synchroniser of its own, and both codes share the trial bit, so the search keeps its 23 cycles. `on` is combinational, the OR of the `cal` flop and `en`. It is high in reset and during the search whatever `en` is, and equals `en` from `done`. Because `cal` falls in one flop and `on` is one gate from it, `on` holds steady at `done` while `en` is high. `en` reaches no flop, so it never restarts a search.

| Pin | Vector bit of cal_sar_cosim |
|---|---|
| clk, rst_n, cal_en, decision, detect, en | pins_in[5] to pins_in[0] |
| trim[5:0] | pins_out[14:9] |
| dtrim[5:0] | pins_out[8:3] |
| cal, done, on | pins_out[2] to pins_out[0] |

## Trim path model

The module trim_path stands for a trim DAC and the comparator and buffer behind it. The bench has two instances with offsets of their own, one from `trim` to `decision` and one from `dtrim` to `detect`. Code k steers k unit currents to one branch and 63 − k to the other, so the input-referred trim is (2k − 63) unit steps, from −20.8 to +20.8 mV. The comparator input is the offset less the trim, delayed and low-pass filtered, and the comparison is high while it is positive. A higher code therefore pulls the comparison low, as in the channel.

| Parameter | Value |
|---|---|
| unit step (unit current over gm of the pair, tt) | 0.33 mV |
| delay from the code to the comparator | 3 ns |
| settling time constant | 10 ns |
| model time step | 0.5 ns, a quarter step off the clock edges |
| clock | 10 MHz, first rising edge at 50 ns |

A code set on one edge has settled long before the next, and the two-flop synchroniser delivers that comparison two edges later. The RTL therefore sees the same three-cycle latency as in the channel.

## Runs

Every offset is drawn from one `$dist_uniform` stream with seed 1, as are the abort edges, the `en` levels and the moments at which `en` toggles. The counts are plusargs, which the runner sets to the values below.

| Group | Plusarg | Runs | cal_en | en |
|---|---|---|---|---|
| each path at the 64 comparison points (0.0066 mV below and above, one unit step above) and 8 offsets past the ends (0.05, 4.2, 39.2 and 979 mV beyond each), the other path at a uniform offset | | 400 | high | high |
| both offsets uniform from −30 to +30 mV | random_offsets | 1000 | high | high |
| both offsets uniform | disabled_offsets | 50 | low | any of the four patterns below |
| reset at a random edge (1 to 22) of a search, then a full run | aborted_runs | 30 + 30 | high | toggled in the aborted run |
| both offsets uniform | enable_low_runs | 50 | high | low through reset and after `done` |
| both offsets uniform | search_toggle_runs | 50 | high | toggled in reset and during the search |
| both offsets uniform | done_toggle_runs | 50 | high | random level, toggled after `done` |
| offsets of opposite sign, each from 0.001 to 30 mV, either path positive | opposite_offsets | 50 | high | high |
| one path pinned 20.8 to 60 mV past either end, the other uniform | pinned_offsets | 50 | high | high |

Where `en` toggles, it does so in half the clock periods at random, 2 to 97 ns after the rising edge, and `on` is checked 1 ns after each toggle. After `done` both offsets alternate between +50 and −50 mV at every edge in opposite phase, as light chips would move both comparisons.

## Checks

Edges are counted from the first rising edge after `rst_n` is released, which happens 10 ns after a falling edge. Each check counts once per run. An aborted run makes the first six checks, and a run with `cal_en` low makes all but the last two.

| Check | Passes when |
|---|---|
| reset state | `trim` and `dtrim` are 100000, `cal` and `on` high and `done` low 1 ns after `rst_n` falls and after each of 3 edges in reset |
| reset codes held | both codes stay 100000 up to edge 6 (with `cal_en` low, at every edge) |
| `cal` | high up to edge 22, low from edge 23 |
| `done` | low up to edge 22, high from edge 23 |
| `on` level | high at every edge and `en` toggle up to edge 22, equal to `en` at every edge and toggle from edge 23 |
| `on` changes | `on` changes exactly once at `done` if `en` is low then, never if it is high, and once for each later toggle of `en`. Every change of value counts, those of zero width included |
| codes frozen | both codes keep their value of edge 23 for 20 more edges |
| `trim` | equals the code that a search of the decision's path alone ends on |
| `dtrim` | equals the code that a search of the detector's path alone ends on |

A search of one path alone ends on the highest code whose trim lies below that path's offset, or on 0, so a correct design lands on the nearest code or one below it. Offsets within 0.002 mV of a comparison point may land on either side of it. Because the expected code of each path depends on its own offset only, a search that reads the other path's comparison or a code moved by the other search fails the last two checks. largest_code_error is the largest distance of either code from the code nearest its offset.

## Reset test

cal_sar_reset powers up eight copies of cal_sar, one for each mix of x or z (floating) inputs, `cal_en` high or low and `en` high or low. Each copy sees 130 ns with every input undriven, `rst_n` low for 170 ns with the clock stopped, then 4 clock periods in reset with the clock running and `cal_en`, `decision`, `detect` and `en` still undriven. `rst_n` is released 20 ns after a falling edge. `decision` then comes from a comparator that balances near code 45 and `detect` from one that balances near code 19. `en` stays undriven for 10 more clock periods, into the search, and 30 periods follow once it is driven. All 15 output bits (`trim`, `dtrim`, `cal`, `done`, `on`) are sampled 1 ns after `rst_n` falls, every 10 ns while the clock is stopped, 1 ns after `en` is driven and 1 ns after every clock edge. Each bit that is x or z at any sample counts once per power-up, so reset_unknowns can reach 120.

## Results

From `signoff sim signoff/cactus_eye.toml logic --out build/sim_logic_dda7a19` at commit dda7a19 (RTL in Icarus):

| Figure | Value |
|---|---|
| offsets | 1730 |
| runs (with the aborted ones) | 1760 |
| checks | 15650 |
| `en` toggles | 1612 |
| failures | 0 |
| largest code error | 1 step |
| reset samples (bits) | 12840 |
| reset_unknowns | 0 |
| CPU time | 19.2 s user, 0.2 s system |

The planted fault sar_decision_one_cycle_early decides a bit every 2 cycles. On a patched copy of the same commit the runner gave 2361 failures and a largest code error of 17 steps, the worst case of a decision that reads the previous trial.
