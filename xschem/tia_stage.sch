v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 100 -500 0 0 {name=p1 lab=in}
C {devices/opin.sym} 100 -460 0 0 {name=p2 lab=out}
C {devices/ipin.sym} 100 -420 0 0 {name=p5 lab=en}
C {devices/iopin.sym} 100 -380 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 100 -340 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=M2 L=0.35 W=36 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l4 sig_type=std_logic lab=out}
T {x2 = 4.5: more a at ff_hot for the crossing's bandwidth, and more pull-up for the 100 ua peak at ss_cold} 470 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -250 0 0 {name=M1 L=0.35 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l5 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l6 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l8 sig_type=std_logic lab=foot}
T {x1 = 2.5 from the nomograph} 470 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -250 0 0 {name=M3 L=0.35 W=3.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l9 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 720 -280 0 1 {name=l10 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -220 0 1 {name=l12 sig_type=std_logic lab=foot}
T {diode load with m4, 8 um in all, x1 and x2 taken on it} 770 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -100 0 0 {name=M4 L=0.35 W=4.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l15 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l16 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l18 sig_type=std_logic lab=foot}
T {lvt share stays on 0.2 v below v*, which bounds the gain at the 50 ua trough} 770 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -400 0 0 {name=M6 L=0.35 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l19 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1320 -430 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -400 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -370 0 1 {name=l22 sig_type=std_logic lab=sense}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -250 0 0 {name=M5 L=0.35 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -250 0 0 {name=l23 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1320 -280 0 1 {name=l24 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1320 -250 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -220 0 1 {name=l26 sig_type=std_logic lab=foot}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=M7 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l27 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l28 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l30 sig_type=std_logic lab=foot}
T {m5 to m7: an eighth of the stage driven by its output, so sense sits near v* in the dark and rises as out falls} 1370 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -250 0 0 {name=M8 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 -250 0 0 {name=l31 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1720 -280 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 -250 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 -220 0 1 {name=l34 sig_type=std_logic lab=out}
T {trough load: off in the dark, on at the 100 ua trough, where m3 and m4 are off} 1770 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M9 L=0.35 W=1040 nf=26 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 100 0 0 {name=l35 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 420 70 0 1 {name=l36 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 420 100 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 130 0 1 {name=l38 sig_type=std_logic lab=vss}
T {footer, off with en low: 3.2 mv at ff_hot and 100 ua; wide, because its resistance raises the stage gain and costs trough margin} 470 80 0 0 0.2 0.2 {}
