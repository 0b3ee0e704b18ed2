v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -570 0 0 {name=p1 lab=ibias}
C {opin.sym} -400 -540 0 0 {name=p2 lab=tail_bias}
C {opin.sym} -400 -510 0 0 {name=p3 lab=dac_bias}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -450 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0 L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -30 2 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {bench current diode} 40 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 -30 2 0 {name=l6 sig_type=std_logic lab=pb}
C {lab_pin.sym} 320 30 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 2 0 {name=l8 sig_type=std_logic lab=vss}
T {half of m0, 10 ua} 340 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -250 0 0 {name=M2 L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -250 0 0 {name=l9 sig_type=std_logic lab=pb}
C {lab_pin.sym} 320 -220 2 0 {name=l10 sig_type=std_logic lab=pb}
C {lab_pin.sym} 320 -280 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -250 2 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -250 0 0 {name=M3 L=1 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -250 0 0 {name=l13 sig_type=std_logic lab=pb}
C {lab_pin.sym} 620 -220 2 0 {name=l14 sig_type=std_logic lab=tail_bias}
C {lab_pin.sym} 620 -280 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -250 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {15 ua to the tail diode} 640 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M4 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l17 sig_type=std_logic lab=tail_bias}
C {lab_pin.sym} 620 -30 2 0 {name=l18 sig_type=std_logic lab=tail_bias}
C {lab_pin.sym} 620 30 2 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 2 0 {name=l20 sig_type=std_logic lab=vss}
T {one tail finger} 640 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -250 0 0 {name=M5 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -250 0 0 {name=l21 sig_type=std_logic lab=pb}
C {lab_pin.sym} 920 -220 2 0 {name=l22 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} 920 -280 2 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -250 2 0 {name=l24 sig_type=std_logic lab=vdd}
T {5 ua to the dac diode} 940 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M6 L=2 W=1 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l25 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} 920 -30 2 0 {name=l26 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} 920 30 2 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 2 0 {name=l28 sig_type=std_logic lab=vss}
T {seven dac unit cells} 940 20 0 0 0.2 0.2 {}
T {pfet diode, long like its mirrors} 340 -270 0 0 0.2 0.2 {}
