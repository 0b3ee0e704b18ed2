cactus-eye ambient_loop: slow loop margin, acquisition at first light, dark current

.param ipp=100e-6
.param vos=0
.param tlight=1.5u
.param calhigh=1
.csparam tdark={tlight - 10n}
.csparam tlight={tlight}

vdd vdd 0 {vdd}
vloop vdd_loop 0 {vdd}
xtia pd pd tia_out vdd 0 tia_core
xloop pd thr_loop cal hold tail_bias vdd_loop 0 ambient_loop

* transconductor offset in series with thr, and the loop break for the ac run
vos thr_loop thr dc {vos} ac 1

* bench photodiode, junction 10 um x 10 um beside its 4 pF
* manchester zeros from tlight, 1 ns 10-90% edges
vlight light 0 pulse(0 1 {tlight} 1.25n 1.25n 8.75n 20n)
glight pd 0 light 0 {ipp}
iph pd 0 dc 0
cpd pd 0 4p
xdpd 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40

* next stages
.include $ROOT/benches/tia_loads.inc
iref vdd ibias 20u
vcal cal_source 0 pwl(0 {calhigh * vdd} 1u {calhigh * vdd} 1.000625u 0)
rcal cal_source cal 50

.control
save v(thr) v(thr_loop) v(tia_out) v(pd) v(hold) i(vloop)

* slow loop at the top of its range, broken at the transconductor input
alterparam calhigh = 0
reset
alter @iph[dc] = 60u
op
let isrc = @m.xloop.xm14.msky130_fd_pr__pfet_01v8[id]
let isrc_60_ua = 1e6 * isrc
echo "isrc_60_ua = $&isrc_60_ua"
ac dec 20 10 1e8
let t = -v(thr) / v(thr_loop)
let tmag = mag(t)
let tph = 180 / pi * cph(t)
meas ac ugf_hz when tmag=1 fall=1
meas ac ph_deg find tph at=ugf_hz
let pm_deg = 180 + ph_deg
let ugf_khz = ugf_hz / 1e3
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"

* range: the source at the largest mean of the specified light and beyond
alter @iph[dc] = 100u
op
let isrc_max_ua = 1e6 * @m.xloop.xm14.msky130_fd_pr__pfet_01v8[id]
echo "isrc_max_ua = $&isrc_max_ua"

alterparam calhigh = 1
reset
save v(thr) v(tia_out) v(pd) v(hold) i(vloop) @m.xloop.xm14.msky130_fd_pr__pfet_01v8[id]
tran 0.5n 8.5u
let isrc = @m.xloop.xm14.msky130_fd_pr__pfet_01v8[id]

* dark, 0.5 us after cal falls
meas tran isrc_dark find isrc at=tdark
meas tran iloop_dark find i(vloop) at=tdark
let dark_ua = 1e6 * isrc_dark
let supply_ua = -1e6 * iloop_dark
echo "dark_ua = $&dark_ua"
echo "supply_ua = $&supply_ua"

* mean of tia_out as the mean detector gives it, against the swing at the end
meas tran thr_final avg v(thr) from=8.2u to=8.5u
meas tran out_top max v(tia_out) from=8.2u to=8.5u
meas tran out_bottom min v(tia_out) from=8.2u to=8.5u
let band = 0.05 * (out_top - out_bottom)
let error = abs(v(thr) - thr_final)
meas tran t_settle when error=band cross=last
let settle_us = 1e6 * (t_settle - tlight)
echo "settle_us = $&settle_us"
let isrc_peak_ua = 1e6 * vecmax(isrc)
echo "isrc_peak_ua = $&isrc_peak_ua"
rusage time
.endc
.end
