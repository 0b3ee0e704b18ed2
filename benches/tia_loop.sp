cactus-eye tia_loop: TIA loop gain by double injection between fb and pd

.param idc=0
.param calhigh=0

vdd vdd 0 {vdd}
xtia pd fb tia_out vdd 0 tia_core

* loop break: series voltage and shunt current injection at pd
vinj pd fb dc 0 ac 1
iinj 0 pd dc 0 ac 0

* bench photodiode, junction 10 um x 10 um beside its 4 pF
iph pd 0 dc {idc}
cph pd 0 4p
xdph 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40

* next stages
.include $ROOT/benches/tia_loads.inc
iref vdd ibias 20u
vcal cal_in 0 {calhigh * vdd}
rcal cal_in cal 50

* copy of M2 in stage 3 (same size) at its bias, for its saturation voltage
vrep vrep 0 {vdd}
erepg repg 0 xtia.n2 0 1
erepd repd 0 tia_out 0 1
xrep repd repg vrep vrep sky130_fd_pr__pfet_01v8_lvt l=0.35 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

.control
save v(pd) v(fb) v(tia_out) v(xtia.n2) v(vrep) i(vinj)
let idc_set = @iph[dc]
set idc_set = "$&idc_set"

* dark reference for the sag of pd
alter @iph[dc] = 0
op
set pd_dark = "$&v(pd)"
alter @iph[dc] = $idc_set

op
let pd_sag_mv = 1000 * ($pd_dark - v(pd))
let vdsat = abs(@m.xrep.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom_mv = 1000 * (v(vrep) - v(tia_out) - vdsat)
echo "pd_sag_mv = $&pd_sag_mv"
echo "headroom_mv = $&headroom_mv"

foreach state low high
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 40 1e5 1e10
  let tv = -v(fb) / v(pd)
  set voltage_run = $curplot

  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 1e5 1e10
  let ti = i(vinj) / (1 - i(vinj))
  let tv = {$voltage_run}.tv
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tmag = mag(t)
  let tph = 180 / pi * cph(t)
  let gain_dc = tmag[0]
  let zf = mag((v(tia_out) - v(fb)) / i(vinj))
  meas ac zf_ohm find zf at=1e6
  let zf_kohm = zf_ohm / 1e3
  echo loop_gain_cal_{$state} = $&gain_dc
  echo zf_cal_{$state}_kohm = $&zf_kohm

* no margin is printed where the loop gain stays under 1, because the loop is then open
  if gain_dc > 1
    meas ac fc_hz when tmag=1 fall=1
    meas ac ph_deg find tph at=fc_hz
    let pm = 180 + ph_deg
    let fc_mhz = fc_hz / 1e6
    echo pm_cal_{$state}_deg = $&pm
    echo fc_cal_{$state}_mhz = $&fc_mhz
    set pm_$state = "$&pm"
  end

  alterparam calhigh = 1
  reset
end

if $?pm_low & $?pm_high
  let pm_deg = ($pm_low + $pm_high - abs($pm_low - $pm_high)) / 2
  echo "pm_deg = $&pm_deg"
end
.endc
.end
