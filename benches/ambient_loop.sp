cactus-eye ambient_loop: slow loop margin, acquisition at first light, dark current

* tdark is the dark time from done (cal falling) to the first light. The rows sweep it
* over 0 and 50 us; its default of -1 runs only the operating points and the margin.
* 5.3 us of light is enough to judge the 5 us settling
.param ipp=100e-6
.param vos=0
.param tdark=-1
.param tcal=2.65u
.param tlight={tcal + max(tdark, 0)}
.param tstop={tcal + max(tdark, 0) + 5.3u}
.param calhigh=1
.csparam tdark={tdark}
.csparam tcal={tcal}
.csparam tlight={tlight}
.csparam tstop={tstop}
.csparam imean={ipp / 2}
.csparam supply={vdd}

* the one-shot starts disarmed in the operating points, where it would be latched off
.nodeset v(xloop.fired)=0 v(xloop.ended)=1

vdd vdd 0 dc {vdd} pwl(0 0 200n {vdd})
vloop vdd_loop 0 dc {vdd} pwl(0 0 200n {vdd})
xtia pd pd tia_out vdd vdd 0 tia_core
xloop pd thr_loop tia_out cal hold fast thr tail_bias vdd_loop 0 ambient_loop

* transconductor offset in series with thr, and the loop break for the ac run
vos thr_loop thr dc {vos} ac 1

* bench photodiode, junction 10 um x 10 um beside its 4 pF
* alternating data from tlight: Manchester runs of two chips, the widest ripple of the
* means, 1 ns 10-90% edges; none before tlight, so ngspice steps long through the dark
vlight light 0 pulse(0 1 {tlight} 1.25n 1.25n 18.75n 40n)
glight pd 0 light 0 {ipp}
iph pd 0 dc 0
cpd pd 0 4p
xdpd 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40

* next stages
.include $ROOT/benches/tia_loads.inc
iref vdd ibias dc 20u pwl(0 0 200n 20u)
vcal cal_source 0 dc {calhigh * vdd} pwl(0 0 200n {calhigh * vdd} {tcal} {calhigh * vdd} {tcal + 0.625n} 0)
rcal cal_source cal 50

* the channel's tolerance, which holds the figures of this bench within their last digits
.options reltol=1e-3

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

if $&tdark < 0
  * range, the source with 100 uA of steady light
  alter @iph[dc] = 100u
  op
  let isrc_max_ua = 1e6 * @m.xloop.xm14.msky130_fd_pr__pfet_01v8[id]
  echo "isrc_max_ua = $&isrc_max_ua"

  * supply in the dark with cal low, the source held off by the clamp
  alter @iph[dc] = 0
  op
  let supply_ua = -1e6 * i(vloop)
  echo "supply_ua = $&supply_ua"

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
  alter @iph[dc] = 0
end

if $&tdark >= 0
  * power-up from 0 V with cal high, as in the channel, then dark until the first light
  * the light's edges are breakpoints and set the step inside it; 200 ns caps it in the dark
  * bypass skips devices whose terminals have not moved, which halves the time of the run
  * and moves no figure by more than its last digit; it is kept off the operating points,
  * where it can stop Newton at a false point
  alterparam calhigh = 1
  reset
  option bypass=1
  save v(thr) v(tia_out) v(pd) v(fast) @m.xloop.xm14.msky130_fd_pr__pfet_01v8[id]
  tran 200n $&tstop 0 200n uic
  let isrc = @m.xloop.xm14.msky130_fd_pr__pfet_01v8[id]

  * dark current 0.5 us after calibration, where the light comes later
  if $&tdark >= 1u
    let tdc = $&tcal + 0.5u
    meas tran isrc_dark find isrc at=$&tdc
    let dark_ua = 1e6 * isrc_dark
    echo "dark_ua = $&dark_ua"
  end

  * mean of tia_out as the mean detector gives it, within 5% of the swing of its settled value
  let tend1 = $&tstop - 0.4u
  meas tran pd_end avg v(pd) from=$&tend1 to=$&tstop
  meas tran out_top max v(tia_out) from=$&tend1 to=$&tstop
  meas tran out_bottom min v(tia_out) from=$&tend1 to=$&tstop
  let thr_settled = pd_end + $balance
  let swing = out_top - out_bottom
  let band = 0.05 * swing
  let error = abs(v(thr) - thr_settled)
  let error_end = error[length(error) - 1]
  if error_end < band
    meas tran t_settle when error=band cross=last
    let settle_us = 1e6 * (t_settle - $&tlight)
    echo "settle_us = $&settle_us"
  end
  let error_end_pct = 100 * error_end / swing
  echo "error_end_pct = $&error_end_pct"
  let isrc_peak_ua = 1e6 * vecmax(isrc)
  echo "isrc_peak_ua = $&isrc_peak_ua"

  * mean of tia_out over each 40 ns period of the light, the first 4 us; the first
  * step is its highest value above the dark level, the undershoot its lowest below
  * the settled value after that peak, as a share of that step
  * the dark level is read at one time, since the dark holds few timepoints
  let tdk1 = $&tlight - 50n
  meas tran out_dark find v(tia_out) at=$&tdk1
  let nper = 100
  let means = vector(nper)
  let k = 0
  while k < nper
    let t1 = $&tlight + 40n * k
    let t2 = t1 + 40n
    meas tran mk avg v(tia_out) from=$&t1 to=$&t2
    let means[k] = mk
    let k = k + 1
  end
  let first_step = vecmax(means) - out_dark
  let kpeak = 0
  let k = 0
  while k < nper
    if means[k] >= vecmax(means)
      let kpeak = k
    end
    let k = k + 1
  end
  let low = vecmax(means)
  let k = kpeak
  while k < nper
    if means[k] < low
      let low = means[k]
    end
    let k = k + 1
  end
  let settled_mean = pd_end + $balance
  let under = settled_mean - low
  if under < 0
    let under = 0
  end
  let acquisition_undershoot_pct = 100 * under / first_step
  let first_step_mv = 1000 * first_step
  echo "first_step_mv = $&first_step_mv"
  echo "acquisition_undershoot_pct = $&acquisition_undershoot_pct"

  * fast path: its rising edges after the first light, and the change of the source
  * current over the period before its end and the period after it (0 where it never fired)
  let half = $&supply / 2
  let on = (v(fast) gt half) * (time gt $&tlight)
  let n = length(on)
  let on_now = on[1,n-1]
  let on_before = on[0,n-2]
  let t_now = time[1,n-1]
  let ups = on_now gt on_before
  let downs = on_now lt on_before
  let rises = mean(ups) * length(ups)
  let tfall = vecmin(downs * t_now + (1 - downs) * 1)
  if tfall >= 1
    let tfall = 0
  end
  let refires = 0
  if rises > 1
    let refires = rises - 1
  end
  echo "fast_rises = $&rises"
  echo "payload_refires = $&refires"
  let handover_pct = 0
  let fast_us = 0
  if tfall > 0
    let tb1 = tfall - 40n
    let ta2 = tfall + 40n
    meas tran isrc_before avg isrc from=$&tb1 to=$&tfall
    meas tran isrc_after avg isrc from=$&tfall to=$&ta2
    let handover_pct = 100 * abs(isrc_after - isrc_before) / $&imean
    let fast_us = 1e6 * (tfall - $&tlight)
  end
  echo "fast_us = $&fast_us"
  echo "handover_pct = $&handover_pct"
end
rusage time
.endc
.end
