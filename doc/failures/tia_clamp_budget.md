# TIA core: budget lines missed with the clamp in place

## Seen

The following targets of the architecture (Budgets) were missed on the schematic, while the specification's limits on these benches held.

| Target | Budget | Result | Bench and corner |
|---|---|---|---|
| feedback impedance at 100 uA | at least 2.5 kOhm | 0.94 kOhm tt, 0.85 kOhm ss_cold, 1.03 kOhm ff_hot | tia_loop, idc = 100 uA |
| last-stage excursion above V* against clamp voltage plus 0.1 V | met | 0.33 V against 0.64 V (tt), 0.35 V against 0.71 V (ss_cold) | nomograph |
| -3 dB bandwidth | 150 MHz tt, 90 MHz ss_cold | 103 MHz tt, 121 MHz ss_cold | tia_ac |
| phase margin, dark | 60 degrees tt, 50 degrees ss_cold | 101 degrees tt, 91 degrees ss_cold | tia_loop, idc = 0 |

## Cause

A clamp that carries 50 uA with under 50 mV of overdrive has a transconductance near 1 mS at that current, so in parallel with Rf its impedance is near 1 kOhm whatever its size. The 2.5 kOhm line and the overdrive rule can't both hold with a diode-connected clamp.

The clamp's body sits at `fb`, so its gate-to-body capacitance (W 45 um, L 0.35 um) lies across Rf. In the dark this feedback capacitance sets a zero near the loop crossover, which raises the dark phase margin well above the target and lowers the bandwidth to about 100 MHz. The excursion line is the phase margin miss at 100 uA seen from the nomograph (see the TIA loop note on 100 uA).

## Fix

None within the plan. The clamp width of 45 um is the compromise between the dark bandwidth (at least 103 MHz at every corner, against the specification's 80 MHz) and the loop gain at 100 uA (4.0 at tt, 17 at ff_hot).

## With the ambient loop

The ambient loop leaves a peak of 55 uA at ss_cold for a 100 uA signal (45 uA held). The nomograph (scripts/nomograph.py, split stage load, clamp of the compression map) gives 0.50 V across Rf and the clamp at that peak at ss_cold and 0.43 V at tt, while the last stage keeps M2 saturated up to only 0.36 V and 0.34 V above V* at the chosen X1 and X2. The excursion line therefore stays missed everywhere on the map. The loop still closes there: tia_loop at ss_cold and 100 uA gives a loop gain of 1.4 and 133 degrees with M2 289 mV into triode (schematic).
