tia_core alone: transimpedance and bandwidth, dark, with the photodiode and its next stages as kit devices

vdd vdd 0 {vdd}
xtia pd pd tia_out vdd vdd 0 tia_core

* bench photodiode, junction 10 um x 10 um beside its 4 pF
iph pd 0 dc 0 ac 1
cph pd 0 4p
xdph 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40

* next stages: a post_amp input device and the mean detector's rm into cm
vtail tail 0 0.45
xpair tail tia_out tail 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=40 nf=8 ad=5.8 as=7.25 pd=46.32 ps=57.9 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
xrm thr tia_out 0 sky130_fd_pr__res_high_po W=0.35 L=49.5 mult=1 m=1
xcm thr 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=8 m=8

.control
save v(tia_out)
ac dec 40 1e5 1e10
let zt = db(v(tia_out))
meas ac zt_1mhz_dbohm find zt at=1e6
let edge = zt_1mhz_dbohm - 3
meas ac bw_hz when zt=edge fall=1
let bw_mhz = bw_hz / 1e6
echo "bw_mhz = $&bw_mhz"
.endc
.end
