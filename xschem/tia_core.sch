v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 100 -700 0 0 {name=p1 lab=pd}
C {devices/iopin.sym} 100 -660 0 0 {name=p2 lab=fb}
C {devices/opin.sym} 100 -620 0 0 {name=p3 lab=tia_out}
C {devices/iopin.sym} 100 -580 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 100 -540 0 0 {name=p5 lab=vss}
C {tia_stage.sym} 300 -300 0 0 {name=x1}
C {devices/lab_pin.sym} 240 -300 0 0 {name=l1 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 360 -300 0 1 {name=l2 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 300 -360 3 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 -240 1 0 {name=l4 sig_type=std_logic lab=vss}
C {tia_stage.sym} 600 -300 0 0 {name=x2}
C {devices/lab_pin.sym} 540 -300 0 0 {name=l5 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 660 -300 0 1 {name=l6 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 600 -360 3 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 -240 1 0 {name=l8 sig_type=std_logic lab=vss}
C {tia_stage.sym} 900 -300 0 0 {name=x3}
C {devices/lab_pin.sym} 840 -300 0 0 {name=l9 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 960 -300 0 1 {name=l10 sig_type=std_logic lab=tia_out}
C {devices/lab_pin.sym} 900 -360 3 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 -240 1 0 {name=l12 sig_type=std_logic lab=vss}
T {three matched stages, a = a1^3} 240 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -600 0 0 {name=R1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -630 0 1 {name=l13 sig_type=std_logic lab=tia_out}
C {devices/lab_pin.sym} 600 -570 0 1 {name=l14 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l15 sig_type=std_logic lab=vss}
T {rf 10 kohm at tt} 640 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -600 0 0 {name=M1 L=0.35 W=45 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l16 sig_type=std_logic lab=tia_out}
C {devices/lab_pin.sym} 920 -630 0 1 {name=l17 sig_type=std_logic lab=tia_out}
C {devices/lab_pin.sym} 920 -570 0 1 {name=l18 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 920 -600 0 1 {name=l19 sig_type=std_logic lab=fb}
T {clamp, loop gain 4 at 100 ua (tt), bandwidth 100 mhz dark} 970 -640 0 0 0.2 0.2 {}
T {isolated p-well over deep n-well, body at fb} 970 -615 0 0 0.2 0.2 {}
