cactus-eye ambient_loop: slow loop margin, acquisition at first light, dark current

.param ipp=100e-6
.param vos=0
.param tcal=2.65u
.param tlight=3.15u
.param calhigh=1
.csparam tlight={tlight}
.csparam tdark={tlight - 10n}
.csparam imean={ipp / 2}

vdd vdd 0 dc {vdd} pwl(0 0 200n {vdd})
vloop vdd_loop 0 dc {vdd} pwl(0 0 200n {vdd})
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
iref vdd ibias dc 20u pwl(0 0 200n 20u)
vcal cal_source 0 dc {calhigh * vdd} pwl(0 0 200n {calhigh * vdd} {tcal} {calhigh * vdd} {tcal + 0.625n} 0)
rcal cal_source cal 50

.control
alterparam calhigh = 0
reset

* settled point for the mean of the light, where the transconductor balances
alter @iph[dc] = $&imean
op
let balance = v(thr) - v(pd)
let balance_mv = 1000 * balance
echo "balance_mv = $&balance_mv"
set balance = "$&balance"

* range, the source with 100 uA of steady light
alter @iph[dc] = 100u
op
let isrc_max_ua = 1e6 * @m.xloop.xm14.msky130_fd_pr__pfet_01v8[id]
echo "isrc_max_ua = $&isrc_max_ua"

* slow loop at the top of its range, broken at the transconductor input
* no margin is printed where the loop gain stays under 1, because the loop is then open
alter @iph[dc] = 60u
op
ac dec 20 10 1e8
let loop = -v(thr) / v(thr_loop)
let loop_mag = mag(loop)
let loop_deg = 180 / pi * cph(loop)
if loop_mag[0] > 1
  meas ac ugf_hz when loop_mag=1 fall=1
  meas ac ugf_deg find loop_deg at=ugf_hz
  let pm_deg = 180 + ugf_deg
  let ugf_khz = ugf_hz / 1e3
  echo "pm_deg = $&pm_deg"
  echo "ugf_khz = $&ugf_khz"
end

* power-up from 0 V with cal high, as in the channel, then dark until the first light
alterparam calhigh = 1
reset
save v(thr) v(tia_out) v(pd) i(vloop) @m.xloop.xm14.msky130_fd_pr__pfet_01v8[id]
tran 0.5n 10.15u 0 0.5n uic
let isrc = @m.xloop.xm14.msky130_fd_pr__pfet_01v8[id]
meas tran isrc_dark find isrc at=$&tdark
meas tran iloop_dark find i(vloop) at=$&tdark
let dark_ua = 1e6 * isrc_dark
let supply_ua = -1e6 * iloop_dark
echo "dark_ua = $&dark_ua"
echo "supply_ua = $&supply_ua"

* mean of tia_out as the mean detector gives it, within 5% of the swing of its settled value
meas tran pd_end avg v(pd) from=9.85u to=10.15u
meas tran out_top max v(tia_out) from=9.85u to=10.15u
meas tran out_bottom min v(tia_out) from=9.85u to=10.15u
let thr_settled = pd_end + $balance
let band = 0.05 * (out_top - out_bottom)
let error = abs(v(thr) - thr_settled)
let error_end = error[length(error) - 1]
if error_end < band
  meas tran t_settle when error=band cross=last
  let settle_us = 1e6 * (t_settle - $&tlight)
  echo "settle_us = $&settle_us"
end
let error_end_pct = 100 * error[length(error) - 1] / (out_top - out_bottom)
echo "error_end_pct = $&error_end_pct"
let isrc_peak_ua = 1e6 * vecmax(isrc)
echo "isrc_peak_ua = $&isrc_peak_ua"
.endc
.end
