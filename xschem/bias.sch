v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -570 0 0 {name=p1 lab=ibias}
C {opin.sym} -400 -540 0 0 {name=p2 lab=tail_bias}
C {opin.sym} -400 -510 0 0 {name=p3 lab=dac_bias}
C {ipin.sym} -400 -480 0 0 {name=p6 lab=en}
C {iopin.sym} -400 -450 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -420 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0 L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -30 2 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {bench current diode} 40 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l5 sig_type=std_logic lab=nb}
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
C {lab_pin.sym} 580 -250 0 0 {name=l13 sig_type=std_logic lab=pg}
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
C {lab_pin.sym} 880 -250 0 0 {name=l21 sig_type=std_logic lab=pg}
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
T {shutdown: mirror gates cut from their diodes and pulled off, outputs to vss} 1200 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M7 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l29 sig_type=std_logic lab=en}
C {lab_pin.sym} 1320 -30 2 0 {name=l30 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1320 30 2 0 {name=l31 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1320 0 2 0 {name=l32 sig_type=std_logic lab=vss}
T {gate switch, no dc current} 1340 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -250 0 0 {name=M8 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -250 0 0 {name=l33 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1320 -280 2 0 {name=l34 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1320 -220 2 0 {name=l35 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1320 -250 2 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M9 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l37 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1620 -30 2 0 {name=l38 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1620 30 2 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 2 0 {name=l40 sig_type=std_logic lab=vss}
T {m1 off} 1640 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=M10 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 0 0 0 {name=l41 sig_type=std_logic lab=en}
C {lab_pin.sym} 1920 -30 2 0 {name=l42 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1920 30 2 0 {name=l43 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1920 0 2 0 {name=l44 sig_type=std_logic lab=vss}
T {gate switch, no dc current} 1940 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -250 0 0 {name=M11 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 -250 0 0 {name=l45 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1920 -280 2 0 {name=l46 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1920 -220 2 0 {name=l47 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1920 -250 2 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -250 0 0 {name=M12 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -250 0 0 {name=l49 sig_type=std_logic lab=en}
C {lab_pin.sym} 2220 -280 2 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -220 2 0 {name=l51 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2220 -250 2 0 {name=l52 sig_type=std_logic lab=vdd}
T {m3 and m5 off} 2240 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=M13 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 0 0 0 {name=l53 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2220 -30 2 0 {name=l54 sig_type=std_logic lab=tail_bias}
C {lab_pin.sym} 2220 30 2 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 0 2 0 {name=l56 sig_type=std_logic lab=vss}
T {tail_bias to vss} 2240 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=M14 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 0 0 0 {name=l57 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2520 -30 2 0 {name=l58 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} 2520 30 2 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 0 2 0 {name=l60 sig_type=std_logic lab=vss}
T {dac_bias to vss} 2540 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -250 0 0 {name=M15 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 -250 0 0 {name=l61 sig_type=std_logic lab=en}
C {lab_pin.sym} 2820 -280 2 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 -220 2 0 {name=l63 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2820 -250 2 0 {name=l64 sig_type=std_logic lab=vdd}
T {minimum inverter} 2840 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=M16 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 0 0 0 {name=l65 sig_type=std_logic lab=en}
C {lab_pin.sym} 2820 -30 2 0 {name=l66 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2820 30 2 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 0 2 0 {name=l68 sig_type=std_logic lab=vss}
