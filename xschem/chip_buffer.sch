v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -570 0 0 {name=p1 lab=in}
C {opin.sym} -400 -540 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -510 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 80 0 0 {name=M1n L=4 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 80 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 50 2 0 {name=l2 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 110 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 80 2 0 {name=l4 sig_type=std_logic lab=vss}
T {long, so the trip tracks over corners} 40 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1p L=0.8 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l5 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 2 0 {name=l6 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 -30 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {mirror length and density} 40 20 0 0 0.2 0.2 {}
T {ratioed to trip at the post_amp balanced output} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 80 0 0 {name=M2n L=0.35 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 80 0 0 {name=l9 sig_type=std_logic lab=n1}
C {lab_pin.sym} 320 50 2 0 {name=l10 sig_type=std_logic lab=n2}
C {lab_pin.sym} 320 110 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 80 2 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M2p L=0.35 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l13 sig_type=std_logic lab=n1}
C {lab_pin.sym} 320 30 2 0 {name=l14 sig_type=std_logic lab=n2}
C {lab_pin.sym} 320 -30 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 0 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 80 0 0 {name=M3n L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 80 0 0 {name=l17 sig_type=std_logic lab=n2}
C {lab_pin.sym} 620 50 2 0 {name=l18 sig_type=std_logic lab=n3}
C {lab_pin.sym} 620 110 2 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 80 2 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M3p L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l21 sig_type=std_logic lab=n2}
C {lab_pin.sym} 620 30 2 0 {name=l22 sig_type=std_logic lab=n3}
C {lab_pin.sym} 620 -30 2 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 0 2 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 80 0 0 {name=M4n L=0.35 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 80 0 0 {name=l25 sig_type=std_logic lab=n3}
C {lab_pin.sym} 920 50 2 0 {name=l26 sig_type=std_logic lab=out}
C {lab_pin.sym} 920 110 2 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 80 2 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=M4p L=0.35 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l29 sig_type=std_logic lab=n3}
C {lab_pin.sym} 920 30 2 0 {name=l30 sig_type=std_logic lab=out}
C {lab_pin.sym} 920 -30 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 0 2 0 {name=l32 sig_type=std_logic lab=vdd}
T {taper of about 2.5 a stage into 50 ff} 340 100 0 0 0.2 0.2 {}
