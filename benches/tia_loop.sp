cactus-eye tia_loop: TIA loop gain by double injection, ambient loop held at its settled current

.param idc=0

vdd vdd 0 {vdd}
xtia pd fb tia_out vdd vdd 0 tia_core

* loop break at the stage 1 gate: series voltage and shunt current injection
vinj pd fb dc 0 ac 0
iinj 0 pd dc 0 ac 0

* bench photodiode, junction 10 um x 10 um beside its 4 pF
iph pd 0 dc {idc}
cph pd 0 4p
xdph 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40

* ambient loop, its integrator held from the bench
xamb pd thr tia_out cal hold amb_fast thr tail_bias vdd 0 ambient_loop
vhold hold 0 {vdd}

* next stages
.include $ROOT/benches/tia_loads.inc
iref vdd ibias 20u
vcal cal_in 0 0
rcal cal_in cal 50

* copy of M2 in stage 3 (same size) at its bias, for its saturation voltage
vrep vrep 0 {vdd}
erepg repg 0 xtia.n2 0 1
erepd repd 0 tia_out 0 1
xrep repd repg vrep vrep sky130_fd_pr__pfet_01v8_lvt l=0.35 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

.control
save v(pd) v(fb) v(tia_out) v(xtia.n2) v(xtia.body) v(vrep) v(hold) i(vinj)
let idc_set = @iph[dc]
let supply = @vdd[dc]
set idc_set = "$&idc_set"
set hold_top = "$&supply"
let hold_floor = supply - 1.2
set hold_floor = "$&hold_floor"

* dark reference with the source off
alter @iph[dc] = 0
op
let pd_dark = v(pd)
set pd_dark = "$&pd_dark"

* held current: the mean of tia_out over peak and trough sits at pd
* in the dark the source rests off, which the solve can't resolve from a zero error
let held = supply
let reached = 1
if idc_set > 0
  alter @iph[dc] = $idc_set
  dc vhold $hold_top $hold_floor -5m
  let swing_peak = v(tia_out) - v(pd)
  set peak_run = $curplot
  alter @iph[dc] = 0
  dc vhold $hold_top $hold_floor -5m
  let error = {$peak_run}.swing_peak + v(tia_out) - v(pd)
  let sweep = v(hold)
  let points = length(error)
  let held = sweep[points - 1]
  let reached = 0
  let k = 1
  while k < points
    if reached = 0
      if error[k] < 0
        let held = sweep[k - 1] + (sweep[k] - sweep[k - 1]) * error[k - 1] / (error[k - 1] - error[k])
        let reached = 1
      end
    end
    let k = k + 1
  end
end
echo "ambient_reached = $&reached"
alter @vhold[dc] = $&held
echo "hold_v = $&held"
destroy all

* peak and trough with cal low, then dark with cal high
set states = ( peak trough dark_cal )
foreach case 1 2 3
  set state = $states[$case]
  if $case = 1
    alter @iph[dc] = $idc_set
  end
  if $case = 2
    alter @iph[dc] = 0
  end
  if $case = 3
    alter @vhold[dc] = $hold_top
    alter @vcal[dc] = $hold_top
  end
  op
  let pd_sag_mv = 1000 * ($pd_dark - v(pd))
  let vdsat = abs(@m.xrep.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let headroom_mv = 1000 * (v(vrep) - v(tia_out) - vdsat)
  let forward_mv = 1000 * (v(xtia.body) - v(fb))
  let forward_out = 1000 * (v(xtia.body) - v(tia_out))
  if forward_out > forward_mv
    let forward_mv = forward_out
  end
  echo pd_sag_{$state}_mv = $&pd_sag_mv
  echo headroom_{$state}_mv = $&headroom_mv
  echo forward_{$state}_mv = $&forward_mv
  if $case = 2
    let held_ua = 1e6 * i(vinj)
    echo "held_ua = $&held_ua"
  end
  destroy all

  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 40 1e5 1e10
  let tv = -v(fb) / v(pd)
  set voltage_run = $curplot
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 1e5 1e10
  alter @iinj[acmag] = 0
  let ti = i(vinj) / (1 - i(vinj))
  let tv = {$voltage_run}.tv
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tmag = mag(t)
  let tph = 180 / pi * cph(t)
  let f = real(frequency)
  let gain_dc = tmag[0]
  echo loop_gain_{$state} = $&gain_dc

* margin at every fall of the loop gain through 1, worst kept
  let points = length(tmag)
  let k = 1
  let pm = 360
  let falls = 0
  while k < points
    if tmag[k - 1] >= 1
      if tmag[k] < 1
        let share = ln(tmag[k - 1]) / (ln(tmag[k - 1]) - ln(tmag[k]))
        let pm_here = 180 + tph[k - 1] + share * (tph[k] - tph[k - 1])
        let fc_here = exp(ln(f[k - 1]) + share * (ln(f[k]) - ln(f[k - 1])))
        if pm_here < pm
          let pm = pm_here
          let fc_mhz = fc_here / 1e6
        end
        let falls = falls + 1
      end
    end
    let k = k + 1
  end

* no margin where the loop gain stays under 1, because the loop is then open
  if gain_dc > 1
    if falls > 0
      echo pm_{$state}_deg = $&pm
      echo fc_{$state}_mhz = $&fc_mhz
      set pm_$state = "$&pm"
    end
  end
  destroy all
end

if $?pm_peak & $?pm_trough & $?pm_dark_cal
  let pm_deg = $pm_peak
  if $pm_trough < pm_deg
    let pm_deg = $pm_trough
  end
  if $pm_dark_cal < pm_deg
    let pm_deg = $pm_dark_cal
  end
  echo "pm_deg = $&pm_deg"
end
.endc
.end
