cactus-eye detector_noise: noise at the detector comparator's output, referred to pd, 100 kHz to 100 MHz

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

* the loads' detector, level on, with its own trim code behind 50 Ohm
xdtrim dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 det_mir det_out dac_bias vdd 0 trim_dac
vt5 b5 0 0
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

.control
op
let supply = v(vdd)
setplot const
let high = op1.supply
let half = high / 2

* the dark rests a level below the trip, where the comparator has no gain,
* so the code is searched as cal_sar would, to put dout at the first inverter's trip
alter vt5 dc = $&high
op
if v(xdetector.g1) > half
  alter vt5 dc = 0
end
alter vt4 dc = $&high
op
if v(xdetector.g1) > half
  alter vt4 dc = 0
end
alter vt3 dc = $&high
op
if v(xdetector.g1) > half
  alter vt3 dc = 0
end
alter vt2 dc = $&high
op
if v(xdetector.g1) > half
  alter vt2 dc = 0
end
alter vt1 dc = $&high
op
if v(xdetector.g1) > half
  alter vt1 dc = 0
end
alter vt0 dc = $&high
op
if v(xdetector.g1) > half
  alter vt0 dc = 0
end
op
print v(det_out) v(det_mir) v(xdetector.g1)

ac lin 1 1e6 1e6
let zt = mag(v(det_out))
set zt_1mhz = "$&zt"

noise v(det_out) iph dec 20 1e5 1e8 1
let in_rms_na = 1e9 * onoise_total / $zt_1mhz
echo "in_rms_na = $&in_rms_na"
rusage time
.endc
.end
