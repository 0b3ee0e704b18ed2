v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -570 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -540 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -510 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=mir}
C {ipin.sym} -400 -450 0 0 {name=p5 lab=tail_bias}
C {iopin.sym} -400 -420 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -390 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.35 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -30 2 0 {name=l2 sig_type=std_logic lab=mir}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2 L=0.35 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l5 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 -30 2 0 {name=l6 sig_type=std_logic lab=out}
C {lab_pin.sym} 320 30 2 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 0 2 0 {name=l8 sig_type=std_logic lab=vss}
T {pair 2 x 14 um2 for 3 mv sigma, low vgs for tail headroom} 340 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -250 0 0 {name=M3 L=0.8 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -250 0 0 {name=l9 sig_type=std_logic lab=mir}
C {lab_pin.sym} 20 -220 2 0 {name=l10 sig_type=std_logic lab=mir}
C {lab_pin.sym} 20 -280 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -250 2 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -250 0 0 {name=M4 L=0.8 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -250 0 0 {name=l13 sig_type=std_logic lab=mir}
C {lab_pin.sym} 320 -220 2 0 {name=l14 sig_type=std_logic lab=out}
C {lab_pin.sym} 320 -280 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -250 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {lvt mirror, long for gain, wide so mir stays near 0.8 v at ss_cold} 340 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 250 0 0 {name=M5 L=0.5 W=200 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 130 250 0 0 {name=l17 sig_type=std_logic lab=tail_bias}
C {lab_pin.sym} 170 220 2 0 {name=l18 sig_type=std_logic lab=tail}
C {lab_pin.sym} 170 280 2 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 250 2 0 {name=l20 sig_type=std_logic lab=vss}
T {20 fingers of the bias diode, 0.3 ma, vdsat near 80 mv} 190 270 0 0 0.2 0.2 {}
