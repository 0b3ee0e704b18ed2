v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 100 -500 0 0 {name=p1 lab=in}
C {devices/opin.sym} 100 -460 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 100 -420 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 100 -380 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=M2 L=0.35 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l4 sig_type=std_logic lab=out}
T {x2 = 2.5 from the nomograph, v* 0.87 v at tt} 470 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -250 0 0 {name=M1 L=0.35 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l5 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l6 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l8 sig_type=std_logic lab=vss}
T {x1 = 2.5 from the nomograph, a1 3.4 at tt} 470 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -250 0 0 {name=M3 L=0.35 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l9 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 720 -280 0 1 {name=l10 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -220 0 1 {name=l12 sig_type=std_logic lab=vss}
T {diode load with m4, 8 um in all, x1 = x2 = 2.5} 770 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -100 0 0 {name=M4 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l15 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l16 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l18 sig_type=std_logic lab=vss}
T {lvt share stays on with the output below v*, so the trough gain stays bounded} 770 -120 0 0 0.2 0.2 {}
