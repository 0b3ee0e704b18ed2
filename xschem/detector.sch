v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -570 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -540 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -510 0 0 {name=p3 lab=dmir}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=dout}
C {opin.sym} -400 -450 0 0 {name=p5 lab=detect}
C {opin.sym} -400 -420 0 0 {name=p6 lab=lit}
C {opin.sym} -400 -390 0 0 {name=p7 lab=quiet}
C {ipin.sym} -400 -360 0 0 {name=p8 lab=cal}
C {ipin.sym} -400 -330 0 0 {name=p9 lab=en}
C {ipin.sym} -400 -300 0 0 {name=p10 lab=tail_bias}
C {iopin.sym} -400 -270 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p12 lab=vss}
T {comparator} 0 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.35 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -30 2 0 {name=l2 sig_type=std_logic lab=dmir}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {lvt pair like post_amp's, 21 um2 a side: gm about 1.6 ms keeps the trim step near 1 mv} 40 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 0 0 0 {name=M2 L=0.35 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 430 0 0 0 {name=l5 sig_type=std_logic lab=inn}
C {lab_pin.sym} 470 -30 2 0 {name=l6 sig_type=std_logic lab=dout}
C {lab_pin.sym} 470 30 2 0 {name=l7 sig_type=std_logic lab=s2}
C {lab_pin.sym} 470 0 2 0 {name=l8 sig_type=std_logic lab=vss}
T {matches m1, common-centroid with it} 490 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=M3 L=0.8 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l9 sig_type=std_logic lab=dmir}
C {lab_pin.sym} 920 -30 2 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 30 2 0 {name=l11 sig_type=std_logic lab=dmir}
C {lab_pin.sym} 920 0 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {lvt mirror of post_amp's density, so dout balances near the first inverter trip} 940 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 0 0 0 {name=M4 L=0.8 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1330 0 0 0 {name=l13 sig_type=std_logic lab=dmir}
C {lab_pin.sym} 1370 -30 2 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1370 30 2 0 {name=l15 sig_type=std_logic lab=dout}
C {lab_pin.sym} 1370 0 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {matches m3} 1390 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=RA[7:0] W=1.41 L=3.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -30 2 0 {name=l17 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1800 30 2 0 {name=l18 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1780 0 0 0 {name=l19 sig_type=std_logic lab=vss}
T {eight rf segments in parallel a side, 147 ohm at tt: gm r about 0.25} 1840 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2250 0 0 0 {name=RB[7:0] W=1.41 L=3.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2250 -30 2 0 {name=l20 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2250 30 2 0 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2230 0 0 0 {name=l22 sig_type=std_logic lab=vss}
T {matches ra} 2290 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=M5 L=0.5 W=180 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 0 0 0 {name=l23 sig_type=std_logic lab=tail_bias}
C {lab_pin.sym} 2720 -30 2 0 {name=l24 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2720 30 2 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 0 2 0 {name=l26 sig_type=std_logic lab=vss}
T {18 tail fingers of the bias diode, about 240 ua} 2740 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M6 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 250 0 0 {name=l27 sig_type=std_logic lab=tail_bias}
C {lab_pin.sym} 20 220 2 0 {name=l28 sig_type=std_logic lab=lref}
C {lab_pin.sym} 20 280 2 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 250 2 0 {name=l30 sig_type=std_logic lab=vss}
T {one tail finger, 15 ua reference for the level and the stretcher} 40 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 250 0 0 {name=M6p L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 430 250 0 0 {name=l31 sig_type=std_logic lab=lref}
C {lab_pin.sym} 470 220 2 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 470 280 2 0 {name=l33 sig_type=std_logic lab=lref}
C {lab_pin.sym} 470 250 2 0 {name=l34 sig_type=std_logic lab=vdd}
T {lvt diode, long for matching} 490 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 250 0 0 {name=M6q L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 250 0 0 {name=l35 sig_type=std_logic lab=lref}
C {lab_pin.sym} 920 220 2 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 280 2 0 {name=l37 sig_type=std_logic lab=level}
C {lab_pin.sym} 920 250 2 0 {name=l38 sig_type=std_logic lab=vdd}
T {twice m6p, about 33 ua: the level is 33 ua times ra, tracking rf} 940 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 250 0 0 {name=M7 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1330 250 0 0 {name=l39 sig_type=std_logic lab=quiet_b}
C {lab_pin.sym} 1370 220 2 0 {name=l40 sig_type=std_logic lab=level}
C {lab_pin.sym} 1370 280 2 0 {name=l41 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1370 250 2 0 {name=l42 sig_type=std_logic lab=vss}
T {level into the inp source while lit is armed} 1390 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 250 0 0 {name=M7b L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 250 0 0 {name=l43 sig_type=std_logic lab=quiet}
C {lab_pin.sym} 1820 220 2 0 {name=l44 sig_type=std_logic lab=level}
C {lab_pin.sym} 1820 280 2 0 {name=l45 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1820 250 2 0 {name=l46 sig_type=std_logic lab=vss}
T {level into the tail while quiet, so the pair current does not step} 1840 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 250 0 0 {name=M8 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2230 250 0 0 {name=l47 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2270 220 2 0 {name=l48 sig_type=std_logic lab=dout}
C {lab_pin.sym} 2270 280 2 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2270 250 2 0 {name=l50 sig_type=std_logic lab=vss}
T {holds dout low in shutdown, so the first inverter draws no current} 2290 270 0 0 0.2 0.2 {}
T {gain to detect} 0 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 750 0 0 {name=M9 L=4 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 750 0 0 {name=l51 sig_type=std_logic lab=dout}
C {lab_pin.sym} 20 720 2 0 {name=l52 sig_type=std_logic lab=g1}
C {lab_pin.sym} 20 780 2 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 750 2 0 {name=l54 sig_type=std_logic lab=vss}
T {long, as the chip buffer's first inverter} 40 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 750 0 0 {name=M10 L=0.8 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 430 750 0 0 {name=l55 sig_type=std_logic lab=dout}
C {lab_pin.sym} 470 720 2 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 470 780 2 0 {name=l57 sig_type=std_logic lab=g1}
C {lab_pin.sym} 470 750 2 0 {name=l58 sig_type=std_logic lab=vdd}
T {ratioed to trip at the balanced dout} 490 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 750 0 0 {name=M11 L=0.35 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 750 0 0 {name=l59 sig_type=std_logic lab=g1}
C {lab_pin.sym} 920 720 2 0 {name=l60 sig_type=std_logic lab=g2}
C {lab_pin.sym} 920 780 2 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 750 2 0 {name=l62 sig_type=std_logic lab=vss}
T {taper of about 2.5} 940 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 750 0 0 {name=M12 L=0.35 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1330 750 0 0 {name=l63 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1370 720 2 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1370 780 2 0 {name=l65 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1370 750 2 0 {name=l66 sig_type=std_logic lab=vdd}
T {taper} 1390 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 750 0 0 {name=M13 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 750 0 0 {name=l67 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1820 720 2 0 {name=l68 sig_type=std_logic lab=detect_b}
C {lab_pin.sym} 1820 780 2 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 750 2 0 {name=l70 sig_type=std_logic lab=vss}
T {taper} 1840 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 750 0 0 {name=M14 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2230 750 0 0 {name=l71 sig_type=std_logic lab=g2}
C {lab_pin.sym} 2270 720 2 0 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2270 780 2 0 {name=l73 sig_type=std_logic lab=detect_b}
C {lab_pin.sym} 2270 750 2 0 {name=l74 sig_type=std_logic lab=vdd}
T {taper} 2290 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 750 0 0 {name=M15 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 750 0 0 {name=l75 sig_type=std_logic lab=detect_b}
C {lab_pin.sym} 2720 720 2 0 {name=l76 sig_type=std_logic lab=detect}
C {lab_pin.sym} 2720 780 2 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 750 2 0 {name=l78 sig_type=std_logic lab=vss}
T {detect into cal_sar and the stretcher switch} 2740 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M16 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l79 sig_type=std_logic lab=detect_b}
C {lab_pin.sym} 20 970 2 0 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1030 2 0 {name=l81 sig_type=std_logic lab=detect}
C {lab_pin.sym} 20 1000 2 0 {name=l82 sig_type=std_logic lab=vdd}
T {taper} 40 1020 0 0 0.2 0.2 {}
T {stretcher} 0 1350 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=M17 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l83 sig_type=std_logic lab=arm}
C {lab_pin.sym} 20 1470 2 0 {name=l84 sig_type=std_logic lab=armed}
C {lab_pin.sym} 20 1530 2 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1500 2 0 {name=l86 sig_type=std_logic lab=vss}
T {arms the switch once the level has settled} 40 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 1500 0 0 {name=M18 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 430 1500 0 0 {name=l87 sig_type=std_logic lab=detect}
C {lab_pin.sym} 470 1470 2 0 {name=l88 sig_type=std_logic lab=hold}
C {lab_pin.sym} 470 1530 2 0 {name=l89 sig_type=std_logic lab=armed}
C {lab_pin.sym} 470 1500 2 0 {name=l90 sig_type=std_logic lab=vss}
T {switch, discharges c1 within a chip} 490 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1500 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 1470 2 0 {name=l91 sig_type=std_logic lab=hold}
C {lab_pin.sym} 900 1530 2 0 {name=l92 sig_type=std_logic lab=vss}
T {0.8 pf: with m20 a release of 0.3 to 0.45 us} 940 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 1500 0 0 {name=M20 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1330 1500 0 0 {name=l93 sig_type=std_logic lab=lref}
C {lab_pin.sym} 1370 1470 2 0 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1370 1530 2 0 {name=l95 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1370 1500 2 0 {name=l96 sig_type=std_logic lab=vdd}
T {an eighth of m6p, about 2 ua: slow recharge, tracks vdd over lref} 1390 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1500 0 0 {name=M21 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1500 0 0 {name=l97 sig_type=std_logic lab=arm}
C {lab_pin.sym} 1820 1470 2 0 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1530 2 0 {name=l99 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1820 1500 2 0 {name=l100 sig_type=std_logic lab=vdd}
T {holds c1 high while not armed} 1840 1520 0 0 0.2 0.2 {}
T {schmitt trigger to lit} 0 1850 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=M22 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2000 0 0 {name=l101 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 1970 2 0 {name=l102 sig_type=std_logic lab=sn}
C {lab_pin.sym} 20 2030 2 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2000 2 0 {name=l104 sig_type=std_logic lab=vss}
T {schmitt trigger} 40 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 2000 0 0 {name=M23 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 430 2000 0 0 {name=l105 sig_type=std_logic lab=hold}
C {lab_pin.sym} 470 1970 2 0 {name=l106 sig_type=std_logic lab=trig}
C {lab_pin.sym} 470 2030 2 0 {name=l107 sig_type=std_logic lab=sn}
C {lab_pin.sym} 470 2000 2 0 {name=l108 sig_type=std_logic lab=vss}
T {schmitt} 490 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2000 0 0 {name=M24 L=0.35 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 2000 0 0 {name=l109 sig_type=std_logic lab=trig}
C {lab_pin.sym} 920 1970 2 0 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 2030 2 0 {name=l111 sig_type=std_logic lab=sn}
C {lab_pin.sym} 920 2000 2 0 {name=l112 sig_type=std_logic lab=vss}
T {feedback sets the upper trip} 940 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 2000 0 0 {name=M25 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1330 2000 0 0 {name=l113 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1370 1970 2 0 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1370 2030 2 0 {name=l115 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1370 2000 2 0 {name=l116 sig_type=std_logic lab=vdd}
T {schmitt} 1390 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2000 0 0 {name=M26 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2000 0 0 {name=l117 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1820 1970 2 0 {name=l118 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1820 2030 2 0 {name=l119 sig_type=std_logic lab=trig}
C {lab_pin.sym} 1820 2000 2 0 {name=l120 sig_type=std_logic lab=vdd}
T {schmitt} 1840 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 2000 0 0 {name=M27 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2230 2000 0 0 {name=l121 sig_type=std_logic lab=trig}
C {lab_pin.sym} 2270 1970 2 0 {name=l122 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2270 2030 2 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2270 2000 2 0 {name=l124 sig_type=std_logic lab=vdd}
T {feedback sets the lower trip} 2290 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 2000 0 0 {name=M28 L=0.35 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 2000 0 0 {name=l125 sig_type=std_logic lab=trig}
C {lab_pin.sym} 2720 1970 2 0 {name=l126 sig_type=std_logic lab=trig_b}
C {lab_pin.sym} 2720 2030 2 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 2000 2 0 {name=l128 sig_type=std_logic lab=vss}
T {minimum inverter} 2740 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2250 0 0 {name=M29 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2250 0 0 {name=l129 sig_type=std_logic lab=trig}
C {lab_pin.sym} 20 2220 2 0 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2280 2 0 {name=l131 sig_type=std_logic lab=trig_b}
C {lab_pin.sym} 20 2250 2 0 {name=l132 sig_type=std_logic lab=vdd}
T {minimum inverter} 40 2270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 2250 0 0 {name=M28b L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 430 2250 0 0 {name=l133 sig_type=std_logic lab=trig_b}
C {lab_pin.sym} 470 2220 2 0 {name=l134 sig_type=std_logic lab=lit}
C {lab_pin.sym} 470 2280 2 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 2250 2 0 {name=l136 sig_type=std_logic lab=vss}
T {drives 50 ff} 490 2270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2250 0 0 {name=M29b L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 2250 0 0 {name=l137 sig_type=std_logic lab=trig_b}
C {lab_pin.sym} 920 2220 2 0 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 2280 2 0 {name=l139 sig_type=std_logic lab=lit}
C {lab_pin.sym} 920 2250 2 0 {name=l140 sig_type=std_logic lab=vdd}
T {drives 50 ff} 940 2270 0 0 0.2 0.2 {}
T {quiet: cal, or en delayed on its rise} 0 2600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2750 0 0 {name=M30 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2750 0 0 {name=l141 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 2720 2 0 {name=l142 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 2780 2 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2750 2 0 {name=l144 sig_type=std_logic lab=vss}
T {minimum inverter} 40 2770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 2750 0 0 {name=M31 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 430 2750 0 0 {name=l145 sig_type=std_logic lab=en}
C {lab_pin.sym} 470 2720 2 0 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 470 2780 2 0 {name=l147 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 470 2750 2 0 {name=l148 sig_type=std_logic lab=vdd}
T {minimum inverter} 490 2770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2750 0 0 {name=M32 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 2750 0 0 {name=l149 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 920 2720 2 0 {name=l150 sig_type=std_logic lab=delay}
C {lab_pin.sym} 920 2780 2 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 2750 2 0 {name=l152 sig_type=std_logic lab=vss}
T {fast pull-down: quiet rises at once with en} 940 2770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 2750 0 0 {name=M33 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1330 2750 0 0 {name=l153 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1370 2720 2 0 {name=l154 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1370 2780 2 0 {name=l155 sig_type=std_logic lab=delay}
C {lab_pin.sym} 1370 2750 2 0 {name=l156 sig_type=std_logic lab=vdd}
T {slow pull-up, l 8 um} 1390 2770 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2750 0 0 {name=C2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 2720 2 0 {name=l157 sig_type=std_logic lab=delay}
C {lab_pin.sym} 1800 2780 2 0 {name=l158 sig_type=std_logic lab=vss}
T {about 0.3 pf: quiet stays high 0.1 to 0.3 us after en rises} 1840 2770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 2750 0 0 {name=M34 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2230 2750 0 0 {name=l159 sig_type=std_logic lab=delay}
C {lab_pin.sym} 2270 2720 2 0 {name=l160 sig_type=std_logic lab=woken_b}
C {lab_pin.sym} 2270 2780 2 0 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2270 2750 2 0 {name=l162 sig_type=std_logic lab=vss}
T {minimum inverter} 2290 2770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 2750 0 0 {name=M35 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 2750 0 0 {name=l163 sig_type=std_logic lab=delay}
C {lab_pin.sym} 2720 2720 2 0 {name=l164 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 2780 2 0 {name=l165 sig_type=std_logic lab=woken_b}
C {lab_pin.sym} 2720 2750 2 0 {name=l166 sig_type=std_logic lab=vdd}
T {minimum inverter} 2740 2770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=M36 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 3000 0 0 {name=l167 sig_type=std_logic lab=woken_b}
C {lab_pin.sym} 20 2970 2 0 {name=l168 sig_type=std_logic lab=woken}
C {lab_pin.sym} 20 3030 2 0 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3000 2 0 {name=l170 sig_type=std_logic lab=vss}
T {minimum inverter} 40 3020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 3000 0 0 {name=M37 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 430 3000 0 0 {name=l171 sig_type=std_logic lab=woken_b}
C {lab_pin.sym} 470 2970 2 0 {name=l172 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 470 3030 2 0 {name=l173 sig_type=std_logic lab=woken}
C {lab_pin.sym} 470 3000 2 0 {name=l174 sig_type=std_logic lab=vdd}
T {minimum inverter} 490 3020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 3000 0 0 {name=M38 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 3000 0 0 {name=l175 sig_type=std_logic lab=cal}
C {lab_pin.sym} 920 2970 2 0 {name=l176 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 920 3030 2 0 {name=l177 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 3000 2 0 {name=l178 sig_type=std_logic lab=vss}
T {minimum inverter} 940 3020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 3000 0 0 {name=M39 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1330 3000 0 0 {name=l179 sig_type=std_logic lab=cal}
C {lab_pin.sym} 1370 2970 2 0 {name=l180 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1370 3030 2 0 {name=l181 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 1370 3000 2 0 {name=l182 sig_type=std_logic lab=vdd}
T {minimum inverter} 1390 3020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3000 0 0 {name=M40 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 3000 0 0 {name=l183 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 1820 2970 2 0 {name=l184 sig_type=std_logic lab=quiet_n}
C {lab_pin.sym} 1820 3030 2 0 {name=l185 sig_type=std_logic lab=nand}
C {lab_pin.sym} 1820 3000 2 0 {name=l186 sig_type=std_logic lab=vss}
T {nand of cal_b and woken} 1840 3020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 3000 0 0 {name=M41 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2230 3000 0 0 {name=l187 sig_type=std_logic lab=woken}
C {lab_pin.sym} 2270 2970 2 0 {name=l188 sig_type=std_logic lab=nand}
C {lab_pin.sym} 2270 3030 2 0 {name=l189 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2270 3000 2 0 {name=l190 sig_type=std_logic lab=vss}
T {nand} 2290 3020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 3000 0 0 {name=M42 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 3000 0 0 {name=l191 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 2720 2970 2 0 {name=l192 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 3030 2 0 {name=l193 sig_type=std_logic lab=quiet_n}
C {lab_pin.sym} 2720 3000 2 0 {name=l194 sig_type=std_logic lab=vdd}
T {nand} 2740 3020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3250 0 0 {name=M43 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 3250 0 0 {name=l195 sig_type=std_logic lab=woken}
C {lab_pin.sym} 20 3220 2 0 {name=l196 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3280 2 0 {name=l197 sig_type=std_logic lab=quiet_n}
C {lab_pin.sym} 20 3250 2 0 {name=l198 sig_type=std_logic lab=vdd}
T {nand} 40 3270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 3250 0 0 {name=M44 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 430 3250 0 0 {name=l199 sig_type=std_logic lab=quiet_n}
C {lab_pin.sym} 470 3220 2 0 {name=l200 sig_type=std_logic lab=quiet_b}
C {lab_pin.sym} 470 3280 2 0 {name=l201 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 3250 2 0 {name=l202 sig_type=std_logic lab=vss}
T {buffer} 490 3270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 3250 0 0 {name=M45 L=0.35 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 3250 0 0 {name=l203 sig_type=std_logic lab=quiet_n}
C {lab_pin.sym} 920 3220 2 0 {name=l204 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 3280 2 0 {name=l205 sig_type=std_logic lab=quiet_b}
C {lab_pin.sym} 920 3250 2 0 {name=l206 sig_type=std_logic lab=vdd}
T {buffer} 940 3270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 3250 0 0 {name=M46 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1330 3250 0 0 {name=l207 sig_type=std_logic lab=quiet_b}
C {lab_pin.sym} 1370 3220 2 0 {name=l208 sig_type=std_logic lab=quiet}
C {lab_pin.sym} 1370 3280 2 0 {name=l209 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1370 3250 2 0 {name=l210 sig_type=std_logic lab=vss}
T {drives about 100 ff in a few ns} 1390 3270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3250 0 0 {name=M47 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 3250 0 0 {name=l211 sig_type=std_logic lab=quiet_b}
C {lab_pin.sym} 1820 3220 2 0 {name=l212 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 3280 2 0 {name=l213 sig_type=std_logic lab=quiet}
C {lab_pin.sym} 1820 3250 2 0 {name=l214 sig_type=std_logic lab=vdd}
T {drives about 100 ff} 1840 3270 0 0 0.2 0.2 {}
T {arm: quiet_b delayed on its rise} 0 3600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3750 0 0 {name=M48 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 3750 0 0 {name=l215 sig_type=std_logic lab=quiet}
C {lab_pin.sym} 20 3720 2 0 {name=l216 sig_type=std_logic lab=arm_slow}
C {lab_pin.sym} 20 3780 2 0 {name=l217 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3750 2 0 {name=l218 sig_type=std_logic lab=vss}
T {fast pull-down: disarms at once with quiet} 40 3770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 3750 0 0 {name=M49 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 430 3750 0 0 {name=l219 sig_type=std_logic lab=quiet}
C {lab_pin.sym} 470 3720 2 0 {name=l220 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 470 3780 2 0 {name=l221 sig_type=std_logic lab=arm_slow}
C {lab_pin.sym} 470 3750 2 0 {name=l222 sig_type=std_logic lab=vdd}
T {slow pull-up, l 4 um: arms tens of ns after quiet falls, once detect has settled on the level} 490 3770 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 3750 0 0 {name=C3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 3720 2 0 {name=l223 sig_type=std_logic lab=arm_slow}
C {lab_pin.sym} 900 3780 2 0 {name=l224 sig_type=std_logic lab=vss}
T {50 ff} 940 3770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 3750 0 0 {name=M50 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1330 3750 0 0 {name=l225 sig_type=std_logic lab=arm_slow}
C {lab_pin.sym} 1370 3720 2 0 {name=l226 sig_type=std_logic lab=arm_b}
C {lab_pin.sym} 1370 3780 2 0 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1370 3750 2 0 {name=l228 sig_type=std_logic lab=vss}
T {minimum inverter} 1390 3770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3750 0 0 {name=M51 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 3750 0 0 {name=l229 sig_type=std_logic lab=arm_slow}
C {lab_pin.sym} 1820 3720 2 0 {name=l230 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 3780 2 0 {name=l231 sig_type=std_logic lab=arm_b}
C {lab_pin.sym} 1820 3750 2 0 {name=l232 sig_type=std_logic lab=vdd}
T {minimum inverter} 1840 3770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 3750 0 0 {name=M52 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2230 3750 0 0 {name=l233 sig_type=std_logic lab=arm_b}
C {lab_pin.sym} 2270 3720 2 0 {name=l234 sig_type=std_logic lab=arm}
C {lab_pin.sym} 2270 3780 2 0 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2270 3750 2 0 {name=l236 sig_type=std_logic lab=vss}
T {arm drives two switches} 2290 3770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 3750 0 0 {name=M53 L=0.35 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 3750 0 0 {name=l237 sig_type=std_logic lab=arm_b}
C {lab_pin.sym} 2720 3720 2 0 {name=l238 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 3780 2 0 {name=l239 sig_type=std_logic lab=arm}
C {lab_pin.sym} 2720 3750 2 0 {name=l240 sig_type=std_logic lab=vdd}
T {arm drives two switches} 2740 3770 0 0 0.2 0.2 {}
