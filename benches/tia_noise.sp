cactus-eye tia_noise: input-referred noise of the TIA core, 100 kHz to 100 MHz

.options sparse

vdd vdd 0 {vdd}
xtia pd pd tia_out vdd 0 tia_core

* ambient loop, dark, on its own integrator
xambient pd thr cal ambient_hold tail_bias vdd 0 ambient_loop

* bench photodiode, junction 10 um x 10 um beside its 4 pF
iph pd 0 dc 0 ac 1
cph pd 0 4p
xdph 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40

* next stages
.include $ROOT/benches/tia_loads.inc
iref vdd ibias 20u
vcal cal_in 0 0
rcal cal_in cal 50

.control
ac lin 1 1e6 1e6
let zt = mag(v(tia_out))
set zt_1mhz = "$&zt"

* flicker and thermal of every device
noise v(tia_out) iph dec 20 1e5 1e8 1
setplot noise2
let in_rms_na = 1e9 * onoise_total / $zt_1mhz
echo "in_rms_na = $&in_rms_na"

* rf alone, to show that res_high_po makes thermal noise
* these are the schematic's device names, which an extracted tia_core will change
let rf_out = sqrt(onoise_total_r.xtia.xr1.rbody^2 + onoise_total_r.xtia.xr1.rhead^2)
let rf_noise_na = 1e9 * rf_out / $zt_1mhz
echo "rf_noise_na = $&rf_noise_na"
.endc
.end
