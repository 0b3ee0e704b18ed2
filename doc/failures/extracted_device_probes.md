# post_amp_cm and tia_noise lose their device probes on the extracted netlists

## Seen

With the layout keys of post_amp and tia_core in signoff/cactus_eye.toml, `signoff sim signoff/cactus_eye.toml post_amp_cm --corner tt` voided its run ("no such device or model name m.xamp.xm5.msky130_fd_pr__nfet_01v8"), so gain_min, cm_low_v, cm_high_v and sys_offset_mv had no value. `signoff sim signoff/cactus_eye.toml tia_noise --corner tt` voided its run on `onoise_total_r.xtia.xr1.rbody`, so the noise row and rf_thermal_noise had no value.

## Cause

The extracted netlist renumbers devices (X0, X1 and on), so probes by the schematic's device names (`@m.xamp.xm5...[vdsat]`, the per-device noise of `xtia.xr1`) find nothing. Nets keep their names only where the top cell labels them.

## Fix

Not in the layouts. The post-amplifier's tail node now carries a label, so `v(xamp.tail)` reaches it on the extracted netlist. The two benches need a method that does not name devices: for post_amp_cm, for example, the saturation range from the tail current (the current of the post_amp `vss` pin through a 0 V source) and its change with common mode; for tia_noise, the thermal-noise check on a res_high_po of Rf's size in its own small `.noise` run. Until then these six rows are not measured on the extracted netlists.
