post_amp small-signal gain at its balanced point

* supply, and the tail reference as the bias block mirrors it (15 uA into the diode)
vdd vdd 0 {vdd}
iref vdd tail_bias 15u
xref tail_bias tail_bias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1

* inputs at dark V* through the tia output resistance, inp swept
.param vcm=0.8
vp p 0 {vcm}
vn n 0 {vcm}
rsp p inp 680
rsn n inn 680

* block under test, loaded by the first buffer inverter
xamp inp inn out mir tail_bias vdd 0 post_amp
xln n1 out 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
xlp n1 out vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1

.control
* balance where the branch drains meet, then the slope 0.2 mV either side
dc vp 0.76 0.84 0.0002
let split = v(out) - v(mir)
meas dc balance when split=0
let lo = balance - 0.0002
let hi = balance + 0.0002
meas dc vlo find v(out) at=$&lo
meas dc vhi find v(out) at=$&hi
meas dc vmir find v(mir) at=$&balance
let gain = (vhi - vlo) / 0.0004
echo gain_balanced = $&gain
echo mir_v = $&vmir
.endc
.end
