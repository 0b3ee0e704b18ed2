# ambient_loop: preset not reached from a cold power-up

## Seen

With the preset replica equal to the source (W 64 um) on a 45 nA sink, every ambient_loop row passed, but that bench started from an operating point with `cal` high, which sets the integrator to the preset at once. The channel bench (`signoff sim signoff/cactus_eye.toml channel --corner tt`, schematic, code 100000 on pins) powers up from 0 V and gave 6 chip errors and 30.3% duty-cycle distortion at 2 uA, where the first cut had none and 4.4%. When `cal` fell, `tia_out` dropped by about 50 mV and recovered over 4 us. The ambient_loop bench, changed to power up from 0 V as the channel does, showed the cause at tt: 2.5 us after the ramp the integrator was at 0.81 V against a preset of 1.14 V, and the source carried 8.7 uA at the first light.

## Cause

A diode-connected replica at 45 nA cannot charge 20 pF within the calibration time. Its current falls exponentially as the node approaches the preset, and the minimum switches and the 26 kOhm zero resistor sat in the charging path.

## Attempts

All on the schematic, with the ambient_loop bench powering up from 0 V, offset +21.7 mV.

| # | Preset | Source at the first light | Settling at 30 uA |
|---|---|---|---|
| 1 | replica W 64 um, 45 nA, minimum switches to the gate side | 8.7 uA (tt) | |
| 2 | replica W 1 um at 2.8 uA (the ratio goes the wrong way) | 0.43 uA (tt), 6.1 uA (ss_cold) | 4.60 us (tt) |
| 3 | no replica, gate line pulled to `vdd` while `cal` is high | 0 | 5.46 us (tt), 5.98 us (ss_cold) |
| 4 | replica W 320 um at 0.25 uA, switches W 2 um to the gate side | 1.9 uA (tt), 0.87 uA (ss_cold) | 3.16 us (tt), 3.70 us (ss_cold) |
| 5 | as 4, switches to the capacitor side of the resistor (kept) | 0.35 uA (tt), 0.14 uA (ss_cold) | 3.90 us (tt), 4.28 us (ss_cold) |

## Status

With attempt 5 the channel at tt decodes 2 and 100 uA with no chip errors and 2.96% and 5.68% duty-cycle distortion. The source still carries a few hundred nA when the first light comes and decays over several microseconds, which at 2 uA with the offset at +3 sigma keeps the mean of `tia_out` outside the 5% band (1 mV) of the ambient settling rows. That case stays missed, with its figure in the bench's `error_end_pct`: 7.7% (ss_cold), 12.1% (tt) and 6.9% (ff_hot) of the swing at the end of the run, against 5%.

Three scaled integrators were then tried on draft copies of the schematic (C1 5 pF, C2 0.65 pF, slew mirrors of 3 and 4), 2 and 30 uA with +21.7 mV at tt, ss_cold and ff_hot. None is kept, because each misses the margin row or the same case.

| # | Tail M5 and R1 | 2 uA settling | 30 uA settling | Margin at 60 uA |
|---|---|---|---|---|
| 6 | L 4 um, 104 kOhm | 2.84 us (tt), 1.52 us (ss_cold) | 3.28 us, 3.44 us | 65.0 deg, 59.7 deg (ss_cold, missed) |
| 7 | L 7 um, 104 kOhm | 5.00 us (tt), 6.99 us (ss_cold), 2.20 us (ff_hot) | 4.12, 4.22, 3.98 us | 69.5, 64.7, 65.0 deg |
| 8 | L 4 um, 150 kOhm | 2.52, 1.50, 1.76 us | 3.44, 3.52, 3.26 us | 57.0, 49.7, 59.5 deg (missed) |

A smaller capacitor charges faster during calibration, but the weaker tail that keeps the crossover also drains the leftover preset current more slowly after it. The remaining lever is a replica current of about 1 uA on a replica about 20 times wider than the source, or a calibration that ends later.

## Fix

The preset was rebuilt around the three rules of the plan's Acquisition section, and the slew path went with it.

- While `cal` is high an lvt pfet diode (MPU, behind the switch MPS) charges the 20 pF plate to where the clamp takes its current through R1, 50 to 150 mV above the preset. No replica has to charge 20 pF at tens of nanoamperes any more.
- The preset is a clamp on `hold` at all times: a replica of the source at its off limit (MX, 128 um, twice the source) against a sink of about 25 nA (three nfets of L 10 um in series), with a cascode on its drain, drives a pfet (MK) that sinks `hold` while the replica carries less than the sink. The source therefore rests at about 11 nA at the preset, `hold` comes down to it within tens of nanoseconds when `cal` falls, and the dark loop, which integrates toward off, can't walk the gate past it after any dark time. Elsewhere the clamp is inert.
- The acquisition is a one-shot fast path on a fast mean of `tia_out` (doc/failures/ambient_loop_oneshot_race.md), which puts its charge on the 20 pF plate.

The case of this note, 2 uA with the offset at +3 sigma, now leaves the source off, and the mean settles with Rm Cm alone: 1.60 to 1.80 us (tt), 2.00 us (ss_cold) and 1.32 to 1.52 us (ff_hot) after the first light, whether the light comes at `done` or 50 us after it, and the source carries 1 to 4 pA 0.5 us after `cal` falls. The ambient_settling rows are met at all 12 cases of each corner (at most 3.10 us at tt, 3.56 us at ss_cold and 4.00 us at ff_hot, `signoff sim signoff/cactus_eye.toml ambient_loop`, schematic of the loop, extracted core and mean detector).
