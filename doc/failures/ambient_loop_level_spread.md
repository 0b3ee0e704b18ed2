# ambient_loop: the fast path's levels spread with the corners

## Seen

The comparator's start and end levels (fast mean of `tia_out` above the filtered `pd`, read from a slow ramp of `tia_out` with `hold` held so that the source is on) were at Rc 60 um: 136 and 114 mV at tt, 162 and 138 mV at ff_hot, and near 99 mV to start at ss_cold. The first step of the mean at 30 uA is 126 mV at ff_hot, 144 mV at tt and 162 mV at ss_cold, and the highest settled mean (offset at -3 sigma) 80, 67 and 59 mV. At ff_hot the fast path never fired at 30 uA and the mean never settled (42% off at the end of the run).

## Cause

The level is about half the comparator's tail current times the degeneration resistor, less the pair's Vgs difference. The tail is five units from `tail_bias`, and a unit carries 0.69 uA at ss_cold, 0.95 uA at tt and 1.19 uA at ff_hot, because at L 0.5 um its current follows its drain voltage, which the pair leaves at 0.21 to 0.28 V. The resistor moves the other way by only 12 to 14%, so the level runs opposite to Rf, whose product with the photocurrent makes the first step.

## Attempts

All on the schematic, ambient_loop bench, first light at done.

| # | Change | Result |
|---|---|---|
| 1 | Rc 42 um | ff_hot 30 uA fires; tt end level 67 mV, at the settled mean |
| 2 | pair 16 and 8 um (was 4 and 2), lvt mirror, Rc 41 um, hysteresis sink L 4 um | levels 99/88 (tt), 116/105 (ff_hot), 74 to start (ss_cold); every row met at tt and ff_hot; ss_cold 100 uA at -3 sigma undershoots by 23.7% |
| 3 | as 2, fast mean 92 um (150 ns) | ss_cold 100 uA -3 sigma 24.9%, and ff_hot 30 uA re-fired |
| 4 | as 2, least drive at L 0.7 um, hysteresis sink L 8 um | ss_cold 100 uA -3 sigma 26.6%, ff_hot 30 uA hand-over 10.7% |

## Status

The whole bench at the three corners (`signoff sim signoff/cactus_eye.toml ambient_loop`, 39 runs) first left four cases open, all where the settled mean sits close under the end level: undershoot 23.7% at ss_cold, 100 uA, -3 sigma, light at `done` (20.3% with the light 50 us later); 22.7% at tt and 34.8% at ff_hot, 30 uA, -3 sigma, light 50 us after `done`; the hand-over step at ff_hot, 30 uA, +3 sigma, light 50 us after `done` (15.5%); and one re-firing of the fast path at ss_cold, 30 uA, +3 sigma, light 50 us after `done`.

The levels were then left as they are and the overshoot itself was cut. The runs below were made with ngspice on netlist copies of the loop with the bench's stimulus and loads (extracted core, mean detector and post-amplifier), on the cases above.

| # | Change | Result |
|---|---|---|
| 5 | lvt clamp replica (doc/failures/ambient_loop_dark_bias.md) | the tdark 50 us cases behave as those at `done`: tt 30 uA 8.3%, ff_hot 30 uA 20.8% (handover 9.7% at +3 sigma), ss_cold 100 uA 21.1% |
| 6 | as 5, drive of 13 units tapered to zero by 3 units of source current, least drive 1 unit | no undershoot, but the fast path runs 5 us at ss_cold, 100 uA, and ff_hot 30 uA does not settle |
| 7 | as 5, least drive set by a degenerated pair on the fast mean (proportional) | ss_cold 100 uA 36%, ff_hot 30 uA ends at once and re-fires: the pair's linear range (about 30 mV) makes it a switch again |
| 8 | as 5, fast mean and pd filter as two sections of about 35 ns (28 kOhm at `tia_out`) | ss_cold 100 uA 16.1%, every other case under 10%, hand-over 11.7 to 12.4% at ff_hot 30 uA, tia_ac down 1.3% from the 28 kOhm load on `tia_out` |
| 9 | as 8, taper to zero by 3.5 units (MREP 18 um), dark timer on a plain replica (doc/failures/ambient_loop_dark_bias.md), first section 97 kOhm and 0.34 pF, second 200 kOhm and 0.07 pF plus the gate of MCA | ss_cold 100 uA 21.3%, tia_ac within 1% |
| 10 | as 9, least drive 1.5 units, slow transconductor tail doubled (M5 0.84 um) | every case of the three corners met on the netlist copies: undershoot at most 14.6%, hand-over at most 4.7%, settling at most 3.3 us, margin 88 degrees |

Attempt 10 is kept. The fast mean's lag is about 85 ns in place of 180 ns with the same chip-rate ripple, and the late ramp of the source is slow enough that the lag leaves at most 14.6% of the first step (ss_cold, 100 uA, -3 sigma, light at `done`).

The schematic run of the whole bench (`signoff sim signoff/cactus_eye.toml ambient_loop -j 3`, 39 runs) meets every row but one: at ss_cold, 100 uA, -3 sigma, light at `done`, the fast path rises twice (payload_fast_off 1 against 0). There the fast mean ends with the chip-rate ripple straddling the end level, the comparator toggles within a few nanoseconds, and `fast`, which reads the comparator directly, rises again before `ended` latches. The netlist copy of the same circuit, whose devices are only listed in another order, fired once, so the case sits on the edge. The lever left is a `fast` that reads the comparator only through the end latch, or a filter on the comparator's path into `fast` longer than the latch's set path.

## The start chatter

With the TIA of the corner-crossings fix and the loop of attempt 10, the whole bench at each corner (`signoff sim signoff/cactus_eye.toml ambient_loop --corner C -j 3`, before b035eab) met every row but payload_fast_off at tt and at ff_hot: at 30 uA with the light 50 us after `done`, at both offset signs, `fast` rose twice, the first time for 2.5 ns (tt) and 11 ns (ff_hot), 122 and 235 ns after the light; at ss_cold every case fired once. The waveforms of that case at tt and ff_hot (ngspice on a copy of the run's deck that also saves the one-shot's nets) show two causes at the start, not at the end:

- The fast mean crosses the start level on a ramp that carries the chips' ripple (about 6 mV at ff_hot), so the comparator's output `cmp` dips for 3 to 20 ns after it first rises. `fired` follows `cmp` while the loop is armed (its reset `rst` is the armed state and `cmp` low), and `fast` reads `cmp` too, so the dip ends the fast path and the next ripple peak starts it again.
- As `fired` rises, the hysteresis switch pulled the source of the L 4 um sink from 0.48 V to 0 V, and the sink's gate capacitance kicked `tail_bias` down by 2.3 mV; the comparator's tail, also on `tail_bias`, lost about 5% of its current, and `cmo` rose by 75 mV against the hysteresis.

| # | Change | Result |
|---|---|---|
| 11 | hysteresis sink at vss below its switch (the switch now between `cmo` and the sink) | tt fires once; ff_hot 30 uA, 50 us dark still fires twice (netlist copies, all 36 row cases) |
| 12 | as 11, and `cmp` reaches `fast` and the re-arm gate through a start filter: a minimum inverter with a slow pull-up (pfet L 4 um) onto 0.2 pF, then a minimum inverter, so that `cmp` must stay low 48 ns (ff_hot) to 118 ns (ss_cold) before either sees it; the end still comes at once, through `se` and `ended`, which read `cmp` directly | every case fires once; undershoot at most 10.8%, hand-over at most 6.8%, settling at most 3.66 us (netlist copies, 36 row cases) |

Attempt 12 is kept (b035eab). The schematic runs of the whole bench (`signoff sim signoff/cactus_eye.toml ambient_loop --corner C -j 2`, 39 runs at each corner) meet every row at its own corner: undershoot 0.61% (tt), 10.77% (ss_cold), 0.54% (ff_hot); hand-over 3.90%, 3.97%, 6.82%; settling 3.54, 3.42, 3.66 us; dark current at most 3.7e-6 uA; margin 87.9, 88.6, 87.7 degrees; one firing in every case. The ss_cold run also simulates the other corners' offsets, and there, at 100 uA with the light 50 us late and the ff_hot offset of -30 mV (4.5 sigma of ss_cold's transconductor), `fast` rose three times, the later two after its end at 3.2 us; this lies outside the rows and is left as a margin to take up at the next review. The planted fault ambient_fast_mean_cap_decade still fails acquisition_undershoot_ss_cold on this loop (27.3%, on a patched copy with `signoff sim ... ambient_loop --corner ss_cold`).
