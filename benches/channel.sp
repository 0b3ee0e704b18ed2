cactus-eye channel, power-up and one PRBS7 Manchester period

.param ipp=2e-6
.param code=32
.csparam trim_code={code}

.include $ROOT/spice/cactus_eye.sp
.include $ROOT/benches/channel_light.inc

xdut vdd 0 pd ibias trim5 trim4 trim3 trim2 trim1 trim0 cal chips cactus_eye
cchips chips 0 50f
iref vdd ibias 20u
vsupply vdd 0 pwl(0 0 200n {vdd})

* bench photodiode, junction 10 um x 10 um beside its 4 pF
glight pd 0 light 0 {ipp}
cpd pd 0 4p
xdpd 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40

* trim code on pins, rising with the supply
vtrim5 trim5_source 0 pwl(0 0 200n {vdd*(floor(code/32)-2*floor(code/64))})
vtrim4 trim4_source 0 pwl(0 0 200n {vdd*(floor(code/16)-2*floor(code/32))})
vtrim3 trim3_source 0 pwl(0 0 200n {vdd*(floor(code/8)-2*floor(code/16))})
vtrim2 trim2_source 0 pwl(0 0 200n {vdd*(floor(code/4)-2*floor(code/8))})
vtrim1 trim1_source 0 pwl(0 0 200n {vdd*(floor(code/2)-2*floor(code/4))})
vtrim0 trim0_source 0 pwl(0 0 200n {vdd*(code-2*floor(code/2))})
rtrim5 trim5_source trim5 50
rtrim4 trim4_source trim4 50
rtrim3 trim3_source trim3 50
rtrim2 trim2_source trim2 50
rtrim1 trim1_source trim1 50
rtrim0 trim0_source trim0 50

* threshold precharge until the time the calibration would end
vcal cal_source 0 pwl(0 0 200n {vdd} 2650n {vdd} 2650.625n 0)
rcal cal_source cal 50

.control
set filetype=binary
save pd xdut.tia_out xdut.thr chips vsupply#branch
tran 0.5n 7.4u
let tia_out = v(xdut.tia_out)
let thr = v(xdut.thr)
let isupply = -vsupply#branch
write channel.raw pd tia_out thr chips isupply
echo "trim_code = $&trim_code"
rusage time
.endc

.end
