cactus-eye modes, shutdown through calibration, a wake into light, shutdown and a dark wake

.param ipp=2e-6

.include $ROOT/spice/cactus_eye.sp
.include $ROOT/benches/modes_stimulus.inc

xdut vdd 0 pd ibias trim5 trim4 trim3 trim2 trim1 trim0 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0
+ cal on chips dec lit detect cactus_eye
cchips chips 0 50f
clit lit 0 50f
cdec dec 0 10f
vsupply vdd 0 pwl(0 0 200n {vdd})

* the reference current has a supply of its own, so vsupply carries the channel alone
vref_supply ref_supply 0 pwl(0 0 200n {vdd})
iref ref_supply ibias 20u

* bench photodiode, junction 10 um x 10 um beside its 4 pF
glight pd 0 light 0 {ipp}
cpd pd 0 4p
xdpd 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40

* clock and logic inputs behind 50 Ohm, calibration enabled
vclock clock_source 0 pulse(0 {vdd} 50n 0.625n 0.625n 49.375n 100n)
rclock clock_source clk 50
rreset reset_source rst_n 50
vcal_en cal_en_source 0 pwl(0 0 200n {vdd})
rcal_en cal_en_source cal_en 50
ren en_source en 50

.include $ROOT/benches/cal_sar_cosim.inc

* gear, since the trapezoidal method rings on the shutdown current and reads it negative
.options reltol=1e-3 method=gear

.control
set filetype=binary
save pd xdut.tia_out xdut.thr chips lit done on vsupply#branch
tran 0.5n 6u
let tia_out = v(xdut.tia_out)
let thr = v(xdut.thr)
let isupply = -vsupply#branch
write modes.raw pd tia_out thr chips lit done on isupply
rusage time
.endc

.end
