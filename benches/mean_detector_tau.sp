mean_detector time constant, 0.1 V step at dark V*, cal low

vdd vdd 0 {vdd}
vcal calin 0 0
rcal calin cal 50

* tia output through its output resistance, 1 ns edge
vstep step 0 pulse(0.8 0.9 100n 1n 1n 10u 20u)
rsrc step in 680

xmd in thr cal vdd 0 mean_detector

* post_amp input gate on thr, source and drain at the tail node
vtail tail 0 0.45
xload tail thr tail 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=40 nf=8 ad=5.8 as=7.25 pd=46.32 ps=57.9 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1

.control
save thr
tran 2n 4u
meas tran t63 when v(thr)=0.86321 rise=1
let tau_us = (t63 - 101n) * 1e6
echo tau_us = $&tau_us
.endc
.end
