cactus-eye detector: static trip with the level on and off, thr current, and lit over one PRBS7 period

* supplies and bias
vdd vdd 0 {vdd}
iref vdd ibias 20u
xbias ibias tail_bias dac_bias vdd vdd 0 bias

* thr: V* near half the supply, behind the mean detector's 25 kOhm and 10 pF
vstar star 0 {vdd/2 + 0.02}
rthr star thr_sense 25k
vthr thr_sense inn 0
cthr inn 0 10p

* tia_out: the pattern at plus and minus 10 mV about V*, and an offset for the static sweeps
.include $ROOT/benches/detector_stimulus.inc
epattern pattern_out star pattern 0 0.01
voffset inp_source pattern_out 0
rinp inp_source inp 100

* trim code 100000 through the logic output impedance
vt5 b5 0 {vdd}
vt4 b4 0 0
vt3 b3 0 0
vt2 b2 0 0
vt1 b1 0 0
vt0 b0 0 0
rt5 b5 dtrim5 50
rt4 b4 dtrim4 50
rt3 b3 dtrim3 50
rt2 b2 dtrim2 50
rt1 b1 dtrim1 50
rt0 b0 dtrim0 50

* cal falls at 0.6 us, en wakes at 0.1 us and again at 4.6 us
vcal cal_source 0 dc 0 pwl(0 {vdd} 600n {vdd} 600.5n 0)
rcal cal_source cal 50
ven en_source 0 dc {vdd} pwl(0 0 100n 0 100.5n {vdd} 4400n {vdd} 4400.5n 0 4600n 0 4600.5n {vdd})
ren en_source en 50

xdet inp inn dmir dout detect lit quiet cal en tail_bias vdd 0 detector
xdtrim dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dmir dout dac_bias vdd 0 trim_dac

* cal_sar input, the 50 fF output and the cal ports of the mean detector and ambient loop
cdetect detect 0 5f
clit lit 0 50f
cquiet quiet 0 100f

* a copy of Rf's eight segments, to refer the level to the input
xcopy1 copy_top copy1 0 sky130_fd_pr__res_high_po W=1.41 L=3.9 mult=1 m=1
xcopy2 copy1 copy2 0 sky130_fd_pr__res_high_po W=1.41 L=3.9 mult=1 m=1
xcopy3 copy2 copy3 0 sky130_fd_pr__res_high_po W=1.41 L=3.9 mult=1 m=1
xcopy4 copy3 copy4 0 sky130_fd_pr__res_high_po W=1.41 L=3.9 mult=1 m=1
xcopy5 copy4 copy5 0 sky130_fd_pr__res_high_po W=1.41 L=3.9 mult=1 m=1
xcopy6 copy5 copy6 0 sky130_fd_pr__res_high_po W=1.41 L=3.9 mult=1 m=1
xcopy7 copy6 copy7 0 sky130_fd_pr__res_high_po W=1.41 L=3.9 mult=1 m=1
xcopy8 copy7 0 0 sky130_fd_pr__res_high_po W=1.41 L=3.9 mult=1 m=1
icopy 0 copy_top 10u

.options reltol=1e-3

.control
op
let supply = v(vdd)
let copy = v(copy_top)
let current = i(vthr)
setplot const
let high = op1.supply
let half = high / 2
let rf_kohm = op1.copy / 10u / 1000
let thr_current_na = op1.current * 1e9
print rf_kohm thr_current_na

* static trips, level on and off
dc voffset -0.02 0.02 0.0002
meas dc level when v(xdet.g1)=half
alter vcal dc = $&high
dc voffset -0.02 0.02 0.0002
meas dc null when v(xdet.g1)=half
alter vt0 dc = $&high
dc voffset -0.02 0.02 0.0002
meas dc null_step when v(xdet.g1)=half
alter vt0 dc = 0
alter vcal dc = 0
setplot const
let level_mv = dc1.level * 1000
let null_mv = dc2.null * 1000
let step_mv = (dc3.null_step - dc2.null) * 1000
let level_ua = (level_mv - null_mv) / rf_kohm
print level_mv null_mv step_mv level_ua

* pattern from 1 us to 3.54 us, from cal high and en low
alter vcal dc = $&high
alter ven dc = 0
save lit quiet
tran 0.2n 5.2u
meas tran first_rise when v(lit)=half rise=1
meas tran last_fall when v(lit)=half fall=last
meas tran cal_quiet when v(quiet)=half fall=1
meas tran wake_quiet when v(quiet)=half fall=2
let lit_rise_ns = (first_rise - 1u) * 1e9
let lit_release_ns = (last_fall - 3.54u) * 1e9
let quiet_fall_ns = (cal_quiet - 600.25n) * 1e9
let wake_ns = (wake_quiet - 4600.25n) * 1e9
print lit_rise_ns lit_release_ns quiet_fall_ns wake_ns
rusage time
.endc
.end
