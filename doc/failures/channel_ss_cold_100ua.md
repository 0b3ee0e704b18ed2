# Channel: no decoding at ss_cold and 100 uA

## Seen

The channel bench at ss_cold with 100 uA peak-to-peak (schematic, trim code 100000 on pins) gives no usable output. During every light chip `tia_out` rests at 1.29 V, the top of the last stage's swing, and `pd` falls by about 90 mV at 25 mV/ns (the photocurrent into 4 pF). `thr` settles near 1.2 V, so `chips` stays high for most of every chip and only drops for a few nanoseconds after each long dark run. The post script stops with "no output edge of one direction follows the sent edges".

## Cause

The same as the missing phase margin at 100 uA DC at ss_cold (tia_phase_margin_100ua.md). The clamp needs about 0.61 V across Rf to carry 100 uA at -40 C, while the last stage with its diode load reaches only about 0.49 V above V* at 1.62 V. The loop opens on every light chip and the photodiode capacitance discharges freely.

## Fix

None in this cut. The row stays on the pending list with the phase margin row. A fix needs a change to the plan: a clamp that carries 100 uA with under about 0.4 V across it at ss_cold, or a last stage with more swing than a diode-loaded inverter gives at 1.62 V.

## Resolution

The ambient loop now sources the mean photocurrent into `pd`, so the TIA sees about plus and minus half the peak and the clamp trims only the peak. With cal_sar acting and the extracted core, the channel decodes 100 uA at ss_cold with 0 chip errors and 10.84% duty-cycle distortion (CI run of `signoff run signoff/cactus_eye.toml`, as quoted in the README).
