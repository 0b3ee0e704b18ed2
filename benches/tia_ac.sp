cactus-eye tia_ac: transimpedance of the TIA core, dark, with its loads

vdd vdd 0 {vdd}
xtia pd pd tia_out vdd vdd 0 tia_core

* ambient loop, dark, on its own integrator
xambient pd thr tia_out cal ambient_hold ambient_fast thr tail_bias vdd 0 ambient_loop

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
save v(tia_out)
ac dec 40 1e5 1e10
set filetype=binary
write tia_ac.raw v(tia_out)
let zt = db(v(tia_out))
meas ac zt_1mhz_dbohm find zt at=1e6
let edge = zt_1mhz_dbohm - 3
meas ac bw_hz when zt=edge fall=1
let bw_mhz = bw_hz / 1e6
meas ac peak_dbohm max zt
let peaking_db = peak_dbohm - zt_1mhz_dbohm
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"
.endc
.end
