# TIA loop: no crossover at 100 uA DC at ss_cold

## Seen

tia_loop at idc = 100 uA (schematic, with the mean detector, post-amplifier, chip buffer and bias as loads) gave the following with the clamp sized first by the overdrive rule alone (nfet_01v8_lvt W 20 um L 0.35 um, 50 uA at 48 mV overdrive at tt).

| Corner | DC loop gain | `pd` sag | Headroom | Phase margin |
|---|---|---|---|---|
| tt | 0.67 | 37 mV | -467 mV | no crossover |
| ss_cold | 0.013 | 149 mV | | no crossover |
| ff_hot | 15.4 | 23 mV | -330 mV | 53 degrees |

With a loop gain under 1 the loop is open, so no phase margin exists and the row has no value.

## Cause

The clamp's threshold in the kit model is 0.53 V at tt and 0.62 V at ss_cold with the body tied to the source, so the clamp needs 0.54 V (tt) and 0.61 V (ss_cold) between `tia_out` and `fb` to share 100 uA with Rf. The last stage can rise only 0.33 V (tt) and 0.35 V (ss_cold) above V* before M2 leaves saturation, because M2 must also feed the diode load, whose current grows steeply with the output. Beyond that point stage 3 runs in triode and the loop gain collapses. The nomograph shows that no X1 and X2 on its map gives more than 0.40 V at ss_cold, against the 0.71 V that the clamp voltage plus 0.1 V asks for.

## Attempts

1. Clamp W 20 um (above): open at tt and ss_cold.
2. Clamp W 45 um (kept): tt 92 degrees with a loop gain of 4.0, ff_hot 55 degrees, ss_cold still open (loop gain 0.023, `pd` sag 117 mV). A wider clamp puts more gate-to-body capacitance across Rf, because the body is at `fb`, and the dark bandwidth falls (122, 103, 91 and 69 MHz at tt for W 30, 45, 60 and 100 um).
3. Clamp W 100 and 200 um: ss_cold loop gain 0.041 and 0.073, still open, and the dark bandwidth at tt falls to 69 MHz with W 100 um.

Side runs in a scratch copy of tia_core, outside the plan, to size a different fix:

| Variant at 100 uA | tt | ss_cold |
|---|---|---|
| stage M2 W 28 um (X2 3.5) | loop gain 15.6, 40 degrees | open (0.062) |
| stage M2 W 40 um (X2 5) | loop gain 23, 27 degrees | open (0.35) |
| clamp pfet_01v8_lvt W 20 um, source and body at `tia_out` | 50 degrees | open (0.010) |
| clamp nfet_01v8_lvt W 150 um, body at `tia_out` | | 42 degrees, loop gain 9.6 |
| clamp nfet_01v8_lvt W 80 um, body at `tia_out` | 20 degrees | 99 degrees, loop gain 2.5 |

A stronger last stage or a clamp with its body at the output closes the loop at ss_cold only where it makes the feedback impedance so low at tt that the margin there drops under 45 degrees.

4. All three stage devices twice as wide (M1 and M2 40 um, M3 16 um, the same X1, X2 and V*), which doubles the stage current, in a scratch copy of the netlist: ss_cold still open (loop gain 0.026, `pd` sag 108 mV, headroom -363 mV), tt 77 degrees. The limit is the voltage across the clamp, not the current that the last stage can source. The diode load M3 draws about (V* - Vt + dV)^2 / (V* - Vt)^2 times its bias current at an excursion dV, which is about 16 times at dV = 0.6 V and ss_cold, so no M2 in saturation can feed it.

## Status

The phase_margin row stays missed at ss_cold and idc = 100 uA (no crossover, best loop gain 0.073 with a clamp W 200 um). The same happens at the crossings ss at 85 C (loop gain 0.22) and nearly at ff at 1.62 V (loop gain 1.33, margin 137 degrees). It needs a change to the plan: more output swing than a diode-loaded stage gives at 1.62 V, or a clamp that conducts 100 uA with under about 0.35 V across it at ss_cold.

## Resolution

The plan now takes the mean photocurrent away at `pd` with the ambient loop, so the clamp carries only the part of a 100 uA peak that Rf can't. With the clamp of the compression map (45 um, body at tap 4 of 8 segments of Rf, 40 fF across Rf, stage load of nfet_01v8 6 um and nfet_01v8_lvt 2 um), tia_loop holds the ambient loop at its settled current (45 uA at ss_cold for 100 uA) and closes the 100 uA peak at every corner (schematic): loop gain 23.9, 17.4 and 1.4 with 58, 86 and 133 degrees at tt, ff_hot and ss_cold, and `pd` sags 17 to 22 mV. The row's worst figures are now at the trough, which doc/failures/tia_trough_margin.md covers.
