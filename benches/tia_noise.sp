cactus-eye tia_noise: input-referred noise of the TIA core, 100 kHz to 100 MHz

.options sparse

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

* a copy of Rf's eight segments, fed alone, since extraction renames the drawn core's own
xcopy1 copy_top copy1 0 sky130_fd_pr__res_high_po W=1.41 L=4.22 mult=1 m=1
xcopy2 copy1 copy2 0 sky130_fd_pr__res_high_po W=1.41 L=4.22 mult=1 m=1
xcopy3 copy2 copy3 0 sky130_fd_pr__res_high_po W=1.41 L=4.22 mult=1 m=1
xcopy4 copy3 copy4 0 sky130_fd_pr__res_high_po W=1.41 L=4.22 mult=1 m=1
xcopy5 copy4 copy5 0 sky130_fd_pr__res_high_po W=1.41 L=4.22 mult=1 m=1
xcopy6 copy5 copy6 0 sky130_fd_pr__res_high_po W=1.41 L=4.22 mult=1 m=1
xcopy7 copy6 copy7 0 sky130_fd_pr__res_high_po W=1.41 L=4.22 mult=1 m=1
xcopy8 copy7 0 0 sky130_fd_pr__res_high_po W=1.41 L=4.22 mult=1 m=1
icopy 0 copy_top dc 0 ac 1

.control
ac lin 1 1e6 1e6
let zt = mag(v(tia_out))
set zt_1mhz = "$&zt"

* flicker and thermal of every device
noise v(tia_out) iph dec 20 1e5 1e8 1
setplot noise2
let in_rms_na = 1e9 * onoise_total / $zt_1mhz
echo "in_rms_na = $&in_rms_na"

* rf's copy alone, to show that res_high_po makes thermal noise: its noise
* current over the band, the share that rf adds at the input
setplot ac1
let rcopy = mag(v(copy_top))
set rcopy_ohm = "$&rcopy"
noise v(copy_top) icopy dec 20 1e5 1e8 1
setplot noise4
let rf_noise_na = 1e9 * onoise_total / $rcopy_ohm
echo "rf_noise_na = $&rf_noise_na"
.endc
.end
