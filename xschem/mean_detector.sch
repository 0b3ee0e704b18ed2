v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -570 0 0 {name=p1 lab=in}
C {opin.sym} -400 -540 0 0 {name=p2 lab=thr}
C {ipin.sym} -400 -510 0 0 {name=p3 lab=cal}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -450 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=Rm W=0.35 L=49.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 2 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 30 2 0 {name=l2 sig_type=std_logic lab=thr}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {rm cm near 0.5 us} 30 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=Cm model=cap_mim_m3_1 W=25 L=25 MF=8 spiceprefix=X}
C {lab_pin.sym} 300 -30 2 0 {name=l4 sig_type=std_logic lab=thr}
C {lab_pin.sym} 300 30 2 0 {name=l5 sig_type=std_logic lab=vss}
T {10 pf, bottom plate to vss} 330 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M1 L=0.35 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l6 sig_type=std_logic lab=cal}
C {lab_pin.sym} 20 270 2 0 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 330 2 0 {name=l8 sig_type=std_logic lab=thr}
C {lab_pin.sym} 20 300 2 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 300 0 0 {name=M2 L=0.35 W=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 300 0 0 {name=l10 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 320 330 2 0 {name=l11 sig_type=std_logic lab=thr}
C {lab_pin.sym} 320 270 2 0 {name=l12 sig_type=std_logic lab=in}
C {lab_pin.sym} 320 300 2 0 {name=l13 sig_type=std_logic lab=vdd}
T {gate about 2.3 kohm at tt, 6.7 kohm at ss_cold} 340 320 0 0 0.2 0.2 {}
T {a few kohm keeps the cm pole and its zero a decade below the tia crossover} 0 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 330 0 0 {name=M3 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 330 0 0 {name=l14 sig_type=std_logic lab=cal}
C {lab_pin.sym} 620 300 2 0 {name=l15 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 620 360 2 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 330 2 0 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=M4 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 250 0 0 {name=l18 sig_type=std_logic lab=cal}
C {lab_pin.sym} 620 280 2 0 {name=l19 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 620 220 2 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 250 2 0 {name=l21 sig_type=std_logic lab=vdd}
T {minimum inverter, drives two gates only} 640 350 0 0 0.2 0.2 {}
