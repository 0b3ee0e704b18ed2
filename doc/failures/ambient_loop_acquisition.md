# ambient_loop: slow acquisition at first light

## Seen

The first cut of the ambient loop (20 pF integrator fed by a five-transistor transconductor with a 0.12 uA tail, slew toward more source current only, through a mirror of 6, preset replica of the source at 0.13 to 0.25 uA) was run with `signoff sim signoff/cactus_eye.toml ambient_loop` on the schematic, 100 uA peak-to-peak, no offset. The settling figure then took the mean detector output at the end of the run as the settled value.

| Corner | Settling | Unity gain at 60 uA | Phase margin |
|---|---|---|---|
| tt | 4.62 us | 121 kHz | 67 deg |
| ss_cold | 5.70 us | 128 kHz | 61 deg |
| ff_hot | 4.08 us | 114 kHz | 72 deg |

## Cause

The source's transconductance grows from a few uS at the preset to about 700 uS at 50 uA, as the pfet leaves weak inversion. A transconductor sized for about 100 kHz at the top of the range therefore gives a few kHz to 40 kHz at 5 to 15 uA, where a 30 uA signal settles. Slewing the gate at a fixed rate ramps the current fastest at the top of its travel, and the 0.5 us lag of Rm Cm lets it run past the mean before the slew stops. With slew in one direction only, the overshoot was then removed by the transconductor's tail current alone.

## Attempts

Runs 2 to 5 were made on a SPICE draft of the same circuit with the same stimulus and loads, by hand with ngspice, at 100 uA unless a level is given. Runs 6 and 7 are `signoff sim` runs of the schematic.

| # | Change | Result |
|---|---|---|
| 1 | first cut (above) | 5.70 us at ss_cold |
| 2 | slew mirror of 20 | source overshoots to 87 uA at tt, then 4 us to pull back |
| 3 | slew both ways, mirror of 8, no zero | 2.6 to 3.2 us at 100 uA; 4.4 us (tt) and 4.9 us (ss_cold) at 30 uA, still 30 mV off the balance point at the end |
| 4 | 26 kOhm zero resistor in series with the 20 pF (PI integrator), tail 0.4 uA, slew into the gate side | the transconductor pulled the preset from 0.70 to 1.28 V at ss_cold while `cal` was high, and the slew current stepped the gate by 80 mV across the resistor, which unwound as the slew fell; 5.5 to 6.1 us at 30 uA, ss_cold |
| 5 | tails off while `cal` is high, slew into the capacitor side of the resistor, mirror of 16 | source overshoots to 167 uA (100 uA) and 27 uA (30 uA) at ss_cold |
| 6 | slew mirror of 4 (8 after the slew copy was halved to save supply), six-unit reference for the down slew | at most 4.24 us over 2, 30 and 100 uA with the offset at plus and minus 20 mV at every corner, except 2 uA with +20 mV (doc/failures/ambient_loop_preset_decay.md) |
| 7 | preset near 20 nA | at most 4.88 us (ss_cold, 30 uA, +20 mV) |
| 8 | offset at the measured 3 sigma (21.4 mV): M5 at L 0.7 um, source W 64 um, slew mirror of 12, preset replica equal to the source, on draft copies of the schematic at ss_cold, 30 uA, +21.4 mV | 4.98, 4.82, 4.68 and 4.58 us in turn; the shorter tail was dropped (4.70 us with the rest) |

## Fix

The integrator is a 20 pF MIM capacitor in series with a 26 kOhm res_high_po resistor, with 2.5 pF on the gate side for the chip-rate ripple. The zero near 300 kHz cancels most of the Rm Cm lag, so the transconductor's tail could be raised to about 0.4 uA. The crossover is then near 100 kHz at 15 uA and 410 to 520 kHz at 60 uA with 71 to 82 degrees of margin, so the unity gain at the top of the range is four to five times the plan's 100 kHz. The extra high-pass at strong light droops a two-chip run by a few percent of the swing, which the 100 uA eye can bear.

Slew acts in both directions through a second, small lvt pair on a 10-unit tail. Past about 75 mV above `pd` the excess of its `thr` side over six units is copied six times (twelve times half of it) into the capacitor. Past about 50 to 90 mV below `pd` the excess of its `pd` side over six units is copied sixteen times into it. The transconductor's mirror of 3 makes it rest 35 to 55 mV above `pd`, so a 2 uA signal (10 to 11 mV of mean at `tia_out`) leaves the source off at plus and minus 3 sigma of offset, and the dark source current stays near zero.

Results are in the report of the ambient_loop bench; the settling row now takes the settled value from the balance point of the same circuit at the mean light, not from the end of the run.
