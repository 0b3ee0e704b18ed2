v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.35 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt pair, 10.5 um2 a side: half the width the trim step alone asks, since its gate load on tia_out costs the ss_cold trough margin} -30 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 0 0 0 {name=M2 L=0.35 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {matches m1, common-centroid with it} 110 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 0 0 0 {name=M3 L=0.8 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt mirror of post_amp's density, so dout balances near the first inverter trip} 250 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 0 0 0 {name=M4 L=0.8 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {matches m3} 390 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 560 0 0 0 {name=RA[7:0] W=1.41 L=3.9 model=res_high_po spiceprefix=X mult=1}
T {eight rf segments in parallel a side, 147 ohm at tt, so gm r stays under 0.3} 530 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=RB[7:0] W=1.41 L=3.9 model=res_high_po spiceprefix=X mult=1}
T {matches ra} 670 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=M5 L=0.5 W=180 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {18 tail fingers of the bias diode, about 240 ua} 810 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 0 0 0 {name=M6 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one tail finger, 15 ua reference for the level and the stretcher} 950 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 0 0 0 {name=M6p L=1 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt diode, long for matching} 1090 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 0 0 0 {name=M6q L=1 W=20 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {five thirds of m6p, about 28 ua: the level is this current times ra, so it tracks rf} 1230 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M7 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {level into the inp source while lit is armed} 1370 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 0 0 0 {name=M7b L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {level into the tail while quiet, so the pair current does not step} 1510 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 2 1 {name=M8 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 0 0 0 {name=l_m8g sig_type=std_logic lab=en}
C {lab_pin.sym} 1700 30 2 0 {name=l_m8s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 0 2 0 {name=l_m8b sig_type=std_logic lab=vdd}
T {holds dout high in shutdown, where tia_out and thr float up and a pull-down would draw current through the pair} 1650 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 0 {name=M9 L=4 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {long, as the chip buffer's first inverter} 2070 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 0 0 0 {name=M10 L=0.8 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {ratioed to trip at the balanced dout} 2210 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2380 0 0 0 {name=M11 L=0.35 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {taper of about 2.5} 2350 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 0 0 0 {name=M12 L=0.35 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {taper} 2490 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2660 0 0 0 {name=M13 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {taper} 2630 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=M14 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {taper} 2770 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 0 0 0 {name=M15 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {detect into cal_sar and the stretcher switch} 2910 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3080 0 0 0 {name=M16 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {taper} 3050 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 0 0 0 {name=M17 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {arms the switch once the level has settled} 3470 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3640 0 0 0 {name=M18 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switch, discharges c1 within a chip} 3610 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3780 0 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {0.8 pf: with m20 a release of 0.3 to 0.45 us} 3750 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3920 0 0 0 {name=M20 L=1 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {an eighth of m6p, about 2 ua: slow recharge, tracks vdd over lref} 3890 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4060 0 0 0 {name=M21 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {holds c1 high while not armed} 4030 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4480 0 0 0 {name=M22 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {schmitt trigger} 4450 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4620 0 0 0 {name=M23 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {schmitt} 4590 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4760 0 0 0 {name=M24 L=0.35 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {feedback sets the upper trip} 4730 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4900 0 0 0 {name=M25 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {schmitt} 4870 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5040 0 0 0 {name=M26 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {schmitt} 5010 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5180 0 0 0 {name=M27 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {feedback sets the lower trip} 5150 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 5320 0 0 0 {name=M28 L=0.35 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 5290 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5460 0 0 0 {name=M29 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 5430 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 0 0 0 {name=M28b L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives 50 ff} 5570 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5740 0 0 0 {name=M29b L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives 50 ff} 5710 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 6160 0 0 0 {name=M30 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 6130 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 0 0 0 {name=M31 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 6270 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 6440 0 0 0 {name=M32 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fast pull-down: quiet rises at once with en} 6410 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 6580 0 0 0 {name=M33 L=12 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {slow pull-up, l 12 um, so quiet holds thr on tia_out until it has settled after a wake} 6550 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6720 0 0 0 {name=C2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
T {about 0.3 pf: quiet stays high 0.1 to 0.35 us after en rises} 6690 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 6860 0 0 0 {name=M34 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 6830 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 7000 0 0 0 {name=M35 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 6970 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 7140 0 0 0 {name=M36 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 7110 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 7280 0 0 0 {name=M37 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 7250 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 7420 0 0 0 {name=M38 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 7390 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 7560 0 0 0 {name=M39 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 7530 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 7700 0 0 0 {name=M40 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nand of cal_b and woken} 7670 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 7840 0 0 0 {name=M41 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nand} 7810 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 7980 0 0 0 {name=M42 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {nand} 7950 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 8120 0 0 0 {name=M43 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {nand} 8090 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 8260 0 0 0 {name=M44 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {buffer} 8230 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 8400 0 0 0 {name=M45 L=0.35 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {buffer} 8370 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 8540 0 0 0 {name=M46 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives about 100 ff in a few ns} 8510 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 8680 0 0 0 {name=M47 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives about 100 ff} 8650 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 9100 0 0 0 {name=M48 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fast pull-down: disarms at once with quiet} 9070 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 9240 0 0 0 {name=M49 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {slow pull-up, l 4 um: arms tens of ns after quiet falls, once detect has settled on the level} 9210 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 9380 0 0 0 {name=C3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {50 ff} 9350 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 9520 0 0 0 {name=M50 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 9490 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 9660 0 0 0 {name=M51 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 9630 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 9800 0 0 0 {name=M52 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {arm drives two switches} 9770 60 3 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 9940 0 0 0 {name=M53 L=0.35 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {arm drives two switches} 9910 60 3 0 0.15 0.15 {}
C {ipin.sym} -200 600 0 0 {name=p1 lab=inp}
C {ipin.sym} -260 620 0 0 {name=p2 lab=inn}
C {iopin.sym} -320 640 0 0 {name=p3 lab=dmir}
C {iopin.sym} -380 660 0 0 {name=p4 lab=dout}
C {opin.sym} -440 680 0 0 {name=p5 lab=detect}
C {opin.sym} -500 700 0 0 {name=p6 lab=lit}
C {opin.sym} -560 720 0 0 {name=p7 lab=quiet}
C {ipin.sym} -620 740 0 0 {name=p8 lab=cal}
C {ipin.sym} -680 760 0 0 {name=p9 lab=en}
C {ipin.sym} -740 780 0 0 {name=p10 lab=tail_bias}
C {iopin.sym} -800 -300 0 0 {name=p11 lab=vdd}
C {iopin.sym} -860 800 0 0 {name=p12 lab=vss}
C {lab_wire.sym} 20 820 0 0 {name=w12 sig_type=std_logic lab=s1}
C {lab_wire.sym} 160 840 0 0 {name=w13 sig_type=std_logic lab=s2}
C {lab_wire.sym} 560 860 0 0 {name=w14 sig_type=std_logic lab=tail}
C {lab_wire.sym} 1080 880 0 0 {name=w15 sig_type=std_logic lab=lref}
C {lab_wire.sym} 1280 900 0 0 {name=w16 sig_type=std_logic lab=level}
C {lab_wire.sym} 1360 920 0 0 {name=w17 sig_type=std_logic lab=quiet_b}
C {lab_wire.sym} 1640 940 0 0 {name=w18 sig_type=std_logic lab=en_b}
C {lab_wire.sym} 2260 960 0 0 {name=w19 sig_type=std_logic lab=g1}
C {lab_wire.sym} 2540 980 0 0 {name=w20 sig_type=std_logic lab=g2}
C {lab_wire.sym} 2820 1000 0 0 {name=w21 sig_type=std_logic lab=detect_b}
C {lab_wire.sym} 3660 1020 0 0 {name=w22 sig_type=std_logic lab=armed}
C {lab_wire.sym} 3460 1040 0 0 {name=w23 sig_type=std_logic lab=arm}
C {lab_wire.sym} 3940 1060 0 0 {name=w24 sig_type=std_logic lab=hold}
C {lab_wire.sym} 4640 1080 0 0 {name=w25 sig_type=std_logic lab=sn}
C {lab_wire.sym} 4720 1100 0 0 {name=w26 sig_type=std_logic lab=trig}
C {lab_wire.sym} 4920 1120 0 0 {name=w27 sig_type=std_logic lab=sp}
C {lab_wire.sym} 5480 1140 0 0 {name=w28 sig_type=std_logic lab=trig_b}
C {lab_wire.sym} 6600 1160 0 0 {name=w29 sig_type=std_logic lab=delay}
C {lab_wire.sym} 7020 1180 0 0 {name=w30 sig_type=std_logic lab=woken_b}
C {lab_wire.sym} 7300 1200 0 0 {name=w31 sig_type=std_logic lab=woken}
C {lab_wire.sym} 7580 1220 0 0 {name=w32 sig_type=std_logic lab=cal_b}
C {lab_wire.sym} 8000 1240 0 0 {name=w33 sig_type=std_logic lab=quiet_n}
C {lab_wire.sym} 7720 1260 0 0 {name=w34 sig_type=std_logic lab=nand}
C {lab_wire.sym} 9260 1280 0 0 {name=w35 sig_type=std_logic lab=arm_slow}
C {lab_wire.sym} 9680 1300 0 0 {name=w36 sig_type=std_logic lab=arm_b}
T {comparator} 0 -880 0 0 0.4 0.4 {}
T {gain to detect} 2100 -880 0 0 0.4 0.4 {}
T {stretcher} 3500 -880 0 0 0.4 0.4 {}
T {schmitt trigger to lit} 4480 -880 0 0 0.4 0.4 {}
T {quiet: cal, or en delayed on its rise} 6160 -880 0 0 0.4 0.4 {}
T {arm: quiet_b delayed on its rise} 9100 -880 0 0 0.4 0.4 {}
N -20 0 -40 0 {lab=inp}
N 20 0 40 0 {lab=vss}
N 120 0 100 0 {lab=inn}
N 160 0 180 0 {lab=vss}
N 260 0 240 0 {lab=dmir}
N 300 0 320 0 {lab=vdd}
N 400 0 380 0 {lab=dmir}
N 440 0 460 0 {lab=vdd}
N 540 0 520 0 {lab=vss}
N 680 0 660 0 {lab=vss}
N 820 0 800 0 {lab=tail_bias}
N 860 0 880 0 {lab=vss}
N 960 0 940 0 {lab=tail_bias}
N 1000 0 1020 0 {lab=vss}
N 1100 0 1080 0 {lab=lref}
N 1140 0 1160 0 {lab=vdd}
N 1240 0 1220 0 {lab=lref}
N 1280 0 1300 0 {lab=vdd}
N 1380 0 1360 0 {lab=quiet_b}
N 1420 0 1440 0 {lab=vss}
N 1520 0 1500 0 {lab=quiet}
N 1560 0 1580 0 {lab=vss}
N 2080 0 2060 0 {lab=dout}
N 2120 0 2140 0 {lab=vss}
N 2220 0 2200 0 {lab=dout}
N 2260 0 2280 0 {lab=vdd}
N 2360 0 2340 0 {lab=g1}
N 2400 0 2420 0 {lab=vss}
N 2500 0 2480 0 {lab=g1}
N 2540 0 2560 0 {lab=vdd}
N 2640 0 2620 0 {lab=g2}
N 2680 0 2700 0 {lab=vss}
N 2780 0 2760 0 {lab=g2}
N 2820 0 2840 0 {lab=vdd}
N 2920 0 2900 0 {lab=detect_b}
N 2960 0 2980 0 {lab=vss}
N 3060 0 3040 0 {lab=detect_b}
N 3100 0 3120 0 {lab=vdd}
N 3480 0 3460 0 {lab=arm}
N 3520 0 3540 0 {lab=vss}
N 3620 0 3600 0 {lab=detect}
N 3660 0 3680 0 {lab=vss}
N 3900 0 3880 0 {lab=lref}
N 3940 0 3960 0 {lab=vdd}
N 4040 0 4020 0 {lab=arm}
N 4080 0 4100 0 {lab=vdd}
N 4460 0 4440 0 {lab=hold}
N 4500 0 4520 0 {lab=vss}
N 4600 0 4580 0 {lab=hold}
N 4640 0 4660 0 {lab=vss}
N 4740 0 4720 0 {lab=trig}
N 4780 0 4800 0 {lab=vss}
N 4880 0 4860 0 {lab=hold}
N 4920 0 4940 0 {lab=vdd}
N 5020 0 5000 0 {lab=hold}
N 5060 0 5080 0 {lab=vdd}
N 5160 0 5140 0 {lab=trig}
N 5200 0 5220 0 {lab=vdd}
N 5300 0 5280 0 {lab=trig}
N 5340 0 5360 0 {lab=vss}
N 5440 0 5420 0 {lab=trig}
N 5480 0 5500 0 {lab=vdd}
N 5580 0 5560 0 {lab=trig_b}
N 5620 0 5640 0 {lab=vss}
N 5720 0 5700 0 {lab=trig_b}
N 5760 0 5780 0 {lab=vdd}
N 6140 0 6120 0 {lab=en}
N 6180 0 6200 0 {lab=vss}
N 6280 0 6260 0 {lab=en}
N 6320 0 6340 0 {lab=vdd}
N 6420 0 6400 0 {lab=en_b}
N 6460 0 6480 0 {lab=vss}
N 6560 0 6540 0 {lab=en_b}
N 6600 0 6620 0 {lab=vdd}
N 6840 0 6820 0 {lab=delay}
N 6880 0 6900 0 {lab=vss}
N 6980 0 6960 0 {lab=delay}
N 7020 0 7040 0 {lab=vdd}
N 7120 0 7100 0 {lab=woken_b}
N 7160 0 7180 0 {lab=vss}
N 7260 0 7240 0 {lab=woken_b}
N 7300 0 7320 0 {lab=vdd}
N 7400 0 7380 0 {lab=cal}
N 7440 0 7460 0 {lab=vss}
N 7540 0 7520 0 {lab=cal}
N 7580 0 7600 0 {lab=vdd}
N 7680 0 7660 0 {lab=cal_b}
N 7720 0 7740 0 {lab=vss}
N 7820 0 7800 0 {lab=woken}
N 7860 0 7880 0 {lab=vss}
N 7960 0 7940 0 {lab=cal_b}
N 8000 0 8020 0 {lab=vdd}
N 8100 0 8080 0 {lab=woken}
N 8140 0 8160 0 {lab=vdd}
N 8240 0 8220 0 {lab=quiet_n}
N 8280 0 8300 0 {lab=vss}
N 8380 0 8360 0 {lab=quiet_n}
N 8420 0 8440 0 {lab=vdd}
N 8520 0 8500 0 {lab=quiet_b}
N 8560 0 8580 0 {lab=vss}
N 8660 0 8640 0 {lab=quiet_b}
N 8700 0 8720 0 {lab=vdd}
N 9080 0 9060 0 {lab=quiet}
N 9120 0 9140 0 {lab=vss}
N 9220 0 9200 0 {lab=quiet}
N 9260 0 9280 0 {lab=vdd}
N 9500 0 9480 0 {lab=arm_slow}
N 9540 0 9560 0 {lab=vss}
N 9640 0 9620 0 {lab=arm_slow}
N 9680 0 9700 0 {lab=vdd}
N 9780 0 9760 0 {lab=arm_b}
N 9820 0 9840 0 {lab=vss}
N 9920 0 9900 0 {lab=arm_b}
N 9960 0 9980 0 {lab=vdd}
N -40 0 -40 600 {lab=inp}
N -200 600 -40 600 {lab=inp}
N 100 0 100 620 {lab=inn}
N -260 620 100 620 {lab=inn}
N 20 -30 20 -200 {lab=dmir}
N 300 30 300 640 {lab=dmir}
N 240 0 240 640 {lab=dmir}
N 380 0 380 640 {lab=dmir}
N -320 -200 -320 640 {lab=dmir}
N -320 -200 20 -200 {lab=dmir}
N -320 640 240 640 {lab=dmir}
N 240 640 300 640 {lab=dmir}
N 300 640 380 640 {lab=dmir}
N 160 -30 160 -220 {lab=dout}
N 440 30 440 660 {lab=dout}
N 1700 -30 1700 -220 {lab=dout}
N 2060 0 2060 660 {lab=dout}
N 2200 0 2200 660 {lab=dout}
N -380 -220 -380 660 {lab=dout}
N -380 -220 160 -220 {lab=dout}
N 160 -220 1700 -220 {lab=dout}
N -380 660 440 660 {lab=dout}
N 440 660 2060 660 {lab=dout}
N 2060 660 2200 660 {lab=dout}
N 2960 -30 2960 -240 {lab=detect}
N 3100 30 3100 680 {lab=detect}
N 3600 0 3600 680 {lab=detect}
N -440 -240 -440 680 {lab=detect}
N -440 -240 2960 -240 {lab=detect}
N -440 680 3100 680 {lab=detect}
N 3100 680 3600 680 {lab=detect}
N 5620 -30 5620 -260 {lab=lit}
N 5760 30 5760 700 {lab=lit}
N -500 -260 -500 700 {lab=lit}
N -500 -260 5620 -260 {lab=lit}
N -500 700 5760 700 {lab=lit}
N 1500 0 1500 720 {lab=quiet}
N 8560 -30 8560 -280 {lab=quiet}
N 8700 30 8700 720 {lab=quiet}
N 9060 0 9060 720 {lab=quiet}
N 9200 0 9200 720 {lab=quiet}
N -560 -280 -560 720 {lab=quiet}
N -560 -280 8560 -280 {lab=quiet}
N -560 720 1500 720 {lab=quiet}
N 1500 720 8700 720 {lab=quiet}
N 8700 720 9060 720 {lab=quiet}
N 9060 720 9200 720 {lab=quiet}
N 7380 0 7380 740 {lab=cal}
N 7520 0 7520 740 {lab=cal}
N -620 740 7380 740 {lab=cal}
N 7380 740 7520 740 {lab=cal}
N 6120 0 6120 760 {lab=en}
N 6260 0 6260 760 {lab=en}
N -680 760 6120 760 {lab=en}
N 6120 760 6260 760 {lab=en}
N 800 0 800 780 {lab=tail_bias}
N 940 0 940 780 {lab=tail_bias}
N -740 780 800 780 {lab=tail_bias}
N 800 780 940 780 {lab=tail_bias}
N 300 -30 300 -300 {lab=vdd}
N 320 0 320 -300 {lab=vdd}
N 440 -30 440 -300 {lab=vdd}
N 460 0 460 -300 {lab=vdd}
N 1140 -30 1140 -300 {lab=vdd}
N 1160 0 1160 -300 {lab=vdd}
N 1280 -30 1280 -300 {lab=vdd}
N 1300 0 1300 -300 {lab=vdd}
N 2260 -30 2260 -300 {lab=vdd}
N 2280 0 2280 -300 {lab=vdd}
N 2540 -30 2540 -300 {lab=vdd}
N 2560 0 2560 -300 {lab=vdd}
N 2820 -30 2820 -300 {lab=vdd}
N 2840 0 2840 -300 {lab=vdd}
N 3100 -30 3100 -300 {lab=vdd}
N 3120 0 3120 -300 {lab=vdd}
N 3940 -30 3940 -300 {lab=vdd}
N 3960 0 3960 -300 {lab=vdd}
N 4080 -30 4080 -300 {lab=vdd}
N 4100 0 4100 -300 {lab=vdd}
N 4780 -30 4780 -300 {lab=vdd}
N 4920 -30 4920 -300 {lab=vdd}
N 4940 0 4940 -300 {lab=vdd}
N 5080 0 5080 -300 {lab=vdd}
N 5220 0 5220 -300 {lab=vdd}
N 5480 -30 5480 -300 {lab=vdd}
N 5500 0 5500 -300 {lab=vdd}
N 5760 -30 5760 -300 {lab=vdd}
N 5780 0 5780 -300 {lab=vdd}
N 6320 -30 6320 -300 {lab=vdd}
N 6340 0 6340 -300 {lab=vdd}
N 6600 -30 6600 -300 {lab=vdd}
N 6620 0 6620 -300 {lab=vdd}
N 7020 -30 7020 -300 {lab=vdd}
N 7040 0 7040 -300 {lab=vdd}
N 7300 -30 7300 -300 {lab=vdd}
N 7320 0 7320 -300 {lab=vdd}
N 7580 -30 7580 -300 {lab=vdd}
N 7600 0 7600 -300 {lab=vdd}
N 8000 -30 8000 -300 {lab=vdd}
N 8020 0 8020 -300 {lab=vdd}
N 8140 -30 8140 -300 {lab=vdd}
N 8160 0 8160 -300 {lab=vdd}
N 8420 -30 8420 -300 {lab=vdd}
N 8440 0 8440 -300 {lab=vdd}
N 8700 -30 8700 -300 {lab=vdd}
N 8720 0 8720 -300 {lab=vdd}
N 9260 -30 9260 -300 {lab=vdd}
N 9280 0 9280 -300 {lab=vdd}
N 9680 -30 9680 -300 {lab=vdd}
N 9700 0 9700 -300 {lab=vdd}
N 9960 -30 9960 -300 {lab=vdd}
N 9980 0 9980 -300 {lab=vdd}
N -800 -300 300 -300 {lab=vdd}
N 300 -300 320 -300 {lab=vdd}
N 320 -300 440 -300 {lab=vdd}
N 440 -300 460 -300 {lab=vdd}
N 460 -300 1140 -300 {lab=vdd}
N 1140 -300 1160 -300 {lab=vdd}
N 1160 -300 1280 -300 {lab=vdd}
N 1280 -300 1300 -300 {lab=vdd}
N 1300 -300 2260 -300 {lab=vdd}
N 2260 -300 2280 -300 {lab=vdd}
N 2280 -300 2540 -300 {lab=vdd}
N 2540 -300 2560 -300 {lab=vdd}
N 2560 -300 2820 -300 {lab=vdd}
N 2820 -300 2840 -300 {lab=vdd}
N 2840 -300 3100 -300 {lab=vdd}
N 3100 -300 3120 -300 {lab=vdd}
N 3120 -300 3940 -300 {lab=vdd}
N 3940 -300 3960 -300 {lab=vdd}
N 3960 -300 4080 -300 {lab=vdd}
N 4080 -300 4100 -300 {lab=vdd}
N 4100 -300 4780 -300 {lab=vdd}
N 4780 -300 4920 -300 {lab=vdd}
N 4920 -300 4940 -300 {lab=vdd}
N 4940 -300 5080 -300 {lab=vdd}
N 5080 -300 5220 -300 {lab=vdd}
N 5220 -300 5480 -300 {lab=vdd}
N 5480 -300 5500 -300 {lab=vdd}
N 5500 -300 5760 -300 {lab=vdd}
N 5760 -300 5780 -300 {lab=vdd}
N 5780 -300 6320 -300 {lab=vdd}
N 6320 -300 6340 -300 {lab=vdd}
N 6340 -300 6600 -300 {lab=vdd}
N 6600 -300 6620 -300 {lab=vdd}
N 6620 -300 7020 -300 {lab=vdd}
N 7020 -300 7040 -300 {lab=vdd}
N 7040 -300 7300 -300 {lab=vdd}
N 7300 -300 7320 -300 {lab=vdd}
N 7320 -300 7580 -300 {lab=vdd}
N 7580 -300 7600 -300 {lab=vdd}
N 7600 -300 8000 -300 {lab=vdd}
N 8000 -300 8020 -300 {lab=vdd}
N 8020 -300 8140 -300 {lab=vdd}
N 8140 -300 8160 -300 {lab=vdd}
N 8160 -300 8420 -300 {lab=vdd}
N 8420 -300 8440 -300 {lab=vdd}
N 8440 -300 8700 -300 {lab=vdd}
N 8700 -300 8720 -300 {lab=vdd}
N 8720 -300 9260 -300 {lab=vdd}
N 9260 -300 9280 -300 {lab=vdd}
N 9280 -300 9680 -300 {lab=vdd}
N 9680 -300 9700 -300 {lab=vdd}
N 9700 -300 9960 -300 {lab=vdd}
N 9960 -300 9980 -300 {lab=vdd}
N 40 0 40 800 {lab=vss}
N 180 0 180 800 {lab=vss}
N 520 0 520 800 {lab=vss}
N 660 0 660 800 {lab=vss}
N 860 30 860 800 {lab=vss}
N 880 0 880 800 {lab=vss}
N 1000 30 1000 800 {lab=vss}
N 1020 0 1020 800 {lab=vss}
N 1440 0 1440 800 {lab=vss}
N 1580 0 1580 800 {lab=vss}
N 1720 0 1720 800 {lab=vss}
N 2120 30 2120 800 {lab=vss}
N 2140 0 2140 800 {lab=vss}
N 2400 30 2400 800 {lab=vss}
N 2420 0 2420 800 {lab=vss}
N 2680 30 2680 800 {lab=vss}
N 2700 0 2700 800 {lab=vss}
N 2960 30 2960 800 {lab=vss}
N 2980 0 2980 800 {lab=vss}
N 3520 30 3520 800 {lab=vss}
N 3540 0 3540 800 {lab=vss}
N 3680 0 3680 800 {lab=vss}
N 3780 30 3780 800 {lab=vss}
N 4500 30 4500 800 {lab=vss}
N 4520 0 4520 800 {lab=vss}
N 4660 0 4660 800 {lab=vss}
N 4800 0 4800 800 {lab=vss}
N 5200 30 5200 800 {lab=vss}
N 5340 30 5340 800 {lab=vss}
N 5360 0 5360 800 {lab=vss}
N 5620 30 5620 800 {lab=vss}
N 5640 0 5640 800 {lab=vss}
N 6180 30 6180 800 {lab=vss}
N 6200 0 6200 800 {lab=vss}
N 6460 30 6460 800 {lab=vss}
N 6480 0 6480 800 {lab=vss}
N 6720 30 6720 800 {lab=vss}
N 6880 30 6880 800 {lab=vss}
N 6900 0 6900 800 {lab=vss}
N 7160 30 7160 800 {lab=vss}
N 7180 0 7180 800 {lab=vss}
N 7440 30 7440 800 {lab=vss}
N 7460 0 7460 800 {lab=vss}
N 7740 0 7740 800 {lab=vss}
N 7860 30 7860 800 {lab=vss}
N 7880 0 7880 800 {lab=vss}
N 8280 30 8280 800 {lab=vss}
N 8300 0 8300 800 {lab=vss}
N 8560 30 8560 800 {lab=vss}
N 8580 0 8580 800 {lab=vss}
N 9120 30 9120 800 {lab=vss}
N 9140 0 9140 800 {lab=vss}
N 9380 30 9380 800 {lab=vss}
N 9540 30 9540 800 {lab=vss}
N 9560 0 9560 800 {lab=vss}
N 9820 30 9820 800 {lab=vss}
N 9840 0 9840 800 {lab=vss}
N -860 800 40 800 {lab=vss}
N 40 800 180 800 {lab=vss}
N 180 800 520 800 {lab=vss}
N 520 800 660 800 {lab=vss}
N 660 800 860 800 {lab=vss}
N 860 800 880 800 {lab=vss}
N 880 800 1000 800 {lab=vss}
N 1000 800 1020 800 {lab=vss}
N 1020 800 1440 800 {lab=vss}
N 1440 800 1580 800 {lab=vss}
N 1580 800 1700 800 {lab=vss}
N 1700 800 1720 800 {lab=vss}
N 1720 800 2120 800 {lab=vss}
N 2120 800 2140 800 {lab=vss}
N 2140 800 2400 800 {lab=vss}
N 2400 800 2420 800 {lab=vss}
N 2420 800 2680 800 {lab=vss}
N 2680 800 2700 800 {lab=vss}
N 2700 800 2960 800 {lab=vss}
N 2960 800 2980 800 {lab=vss}
N 2980 800 3520 800 {lab=vss}
N 3520 800 3540 800 {lab=vss}
N 3540 800 3680 800 {lab=vss}
N 3680 800 3780 800 {lab=vss}
N 3780 800 4500 800 {lab=vss}
N 4500 800 4520 800 {lab=vss}
N 4520 800 4660 800 {lab=vss}
N 4660 800 4800 800 {lab=vss}
N 4800 800 5200 800 {lab=vss}
N 5200 800 5340 800 {lab=vss}
N 5340 800 5360 800 {lab=vss}
N 5360 800 5620 800 {lab=vss}
N 5620 800 5640 800 {lab=vss}
N 5640 800 6180 800 {lab=vss}
N 6180 800 6200 800 {lab=vss}
N 6200 800 6460 800 {lab=vss}
N 6460 800 6480 800 {lab=vss}
N 6480 800 6720 800 {lab=vss}
N 6720 800 6880 800 {lab=vss}
N 6880 800 6900 800 {lab=vss}
N 6900 800 7160 800 {lab=vss}
N 7160 800 7180 800 {lab=vss}
N 7180 800 7440 800 {lab=vss}
N 7440 800 7460 800 {lab=vss}
N 7460 800 7740 800 {lab=vss}
N 7740 800 7860 800 {lab=vss}
N 7860 800 7880 800 {lab=vss}
N 7880 800 8280 800 {lab=vss}
N 8280 800 8300 800 {lab=vss}
N 8300 800 8560 800 {lab=vss}
N 8560 800 8580 800 {lab=vss}
N 8580 800 9120 800 {lab=vss}
N 9120 800 9140 800 {lab=vss}
N 9140 800 9380 800 {lab=vss}
N 9380 800 9540 800 {lab=vss}
N 9540 800 9560 800 {lab=vss}
N 9560 800 9820 800 {lab=vss}
N 9820 800 9840 800 {lab=vss}
N 20 30 20 820 {lab=s1}
N 560 -30 560 -320 {lab=s1}
N 1420 30 1420 820 {lab=s1}
N -1160 -320 -1160 820 {lab=s1}
N -1160 -320 560 -320 {lab=s1}
N -1160 820 20 820 {lab=s1}
N 20 820 1420 820 {lab=s1}
N 160 30 160 840 {lab=s2}
N 700 -30 700 -340 {lab=s2}
N -1180 -340 -1180 840 {lab=s2}
N -1180 -340 700 -340 {lab=s2}
N -1180 840 160 840 {lab=s2}
N 560 30 560 860 {lab=tail}
N 700 30 700 860 {lab=tail}
N 860 -30 860 -360 {lab=tail}
N 1560 30 1560 860 {lab=tail}
N -1200 -360 -1200 860 {lab=tail}
N -1200 -360 860 -360 {lab=tail}
N -1200 860 560 860 {lab=tail}
N 560 860 700 860 {lab=tail}
N 700 860 1560 860 {lab=tail}
N 1000 -30 1000 -380 {lab=lref}
N 1140 30 1140 880 {lab=lref}
N 1080 0 1080 880 {lab=lref}
N 1220 0 1220 880 {lab=lref}
N 3880 0 3880 880 {lab=lref}
N -1220 -380 -1220 880 {lab=lref}
N -1220 -380 1000 -380 {lab=lref}
N -1220 880 1080 880 {lab=lref}
N 1080 880 1140 880 {lab=lref}
N 1140 880 1220 880 {lab=lref}
N 1220 880 3880 880 {lab=lref}
N 1280 30 1280 900 {lab=level}
N 1420 -30 1420 -400 {lab=level}
N 1560 -30 1560 -400 {lab=level}
N -1240 -400 -1240 900 {lab=level}
N -1240 -400 1420 -400 {lab=level}
N 1420 -400 1560 -400 {lab=level}
N -1240 900 1280 900 {lab=level}
N 1360 0 1360 920 {lab=quiet_b}
N 8280 -30 8280 -420 {lab=quiet_b}
N 8420 30 8420 920 {lab=quiet_b}
N 8500 0 8500 920 {lab=quiet_b}
N 8640 0 8640 920 {lab=quiet_b}
N -1260 -420 -1260 920 {lab=quiet_b}
N -1260 -420 8280 -420 {lab=quiet_b}
N -1260 920 1360 920 {lab=quiet_b}
N 1360 920 8420 920 {lab=quiet_b}
N 8420 920 8500 920 {lab=quiet_b}
N 8500 920 8640 920 {lab=quiet_b}
N 6180 -30 6180 -440 {lab=en_b}
N 6320 30 6320 940 {lab=en_b}
N 6400 0 6400 940 {lab=en_b}
N 6540 0 6540 940 {lab=en_b}
N -1280 -440 -1280 940 {lab=en_b}
N -1280 -440 6180 -440 {lab=en_b}
N -1280 940 1640 940 {lab=en_b}
N 1640 940 6320 940 {lab=en_b}
N 6320 940 6400 940 {lab=en_b}
N 6400 940 6540 940 {lab=en_b}
N 2120 -30 2120 -460 {lab=g1}
N 2260 30 2260 960 {lab=g1}
N 2340 0 2340 960 {lab=g1}
N 2480 0 2480 960 {lab=g1}
N -1300 -460 -1300 960 {lab=g1}
N -1300 -460 2120 -460 {lab=g1}
N -1300 960 2260 960 {lab=g1}
N 2260 960 2340 960 {lab=g1}
N 2340 960 2480 960 {lab=g1}
N 2400 -30 2400 -480 {lab=g2}
N 2540 30 2540 980 {lab=g2}
N 2620 0 2620 980 {lab=g2}
N 2760 0 2760 980 {lab=g2}
N -1320 -480 -1320 980 {lab=g2}
N -1320 -480 2400 -480 {lab=g2}
N -1320 980 2540 980 {lab=g2}
N 2540 980 2620 980 {lab=g2}
N 2620 980 2760 980 {lab=g2}
N 2680 -30 2680 -500 {lab=detect_b}
N 2820 30 2820 1000 {lab=detect_b}
N 2900 0 2900 1000 {lab=detect_b}
N 3040 0 3040 1000 {lab=detect_b}
N -1340 -500 -1340 1000 {lab=detect_b}
N -1340 -500 2680 -500 {lab=detect_b}
N -1340 1000 2820 1000 {lab=detect_b}
N 2820 1000 2900 1000 {lab=detect_b}
N 2900 1000 3040 1000 {lab=detect_b}
N 3520 -30 3520 -520 {lab=armed}
N 3660 30 3660 1020 {lab=armed}
N -1360 -520 -1360 1020 {lab=armed}
N -1360 -520 3520 -520 {lab=armed}
N -1360 1020 3660 1020 {lab=armed}
N 3460 0 3460 1040 {lab=arm}
N 4020 0 4020 1040 {lab=arm}
N 9820 -30 9820 -540 {lab=arm}
N 9960 30 9960 1040 {lab=arm}
N -1380 -540 -1380 1040 {lab=arm}
N -1380 -540 9820 -540 {lab=arm}
N -1380 1040 3460 1040 {lab=arm}
N 3460 1040 4020 1040 {lab=arm}
N 4020 1040 9960 1040 {lab=arm}
N 3660 -30 3660 -560 {lab=hold}
N 3780 -30 3780 -560 {lab=hold}
N 3940 30 3940 1060 {lab=hold}
N 4080 30 4080 1060 {lab=hold}
N 4440 0 4440 1060 {lab=hold}
N 4580 0 4580 1060 {lab=hold}
N 4860 0 4860 1060 {lab=hold}
N 5000 0 5000 1060 {lab=hold}
N -1400 -560 -1400 1060 {lab=hold}
N -1400 -560 3660 -560 {lab=hold}
N 3660 -560 3780 -560 {lab=hold}
N -1400 1060 3940 1060 {lab=hold}
N 3940 1060 4080 1060 {lab=hold}
N 4080 1060 4440 1060 {lab=hold}
N 4440 1060 4580 1060 {lab=hold}
N 4580 1060 4860 1060 {lab=hold}
N 4860 1060 5000 1060 {lab=hold}
N 4500 -30 4500 -580 {lab=sn}
N 4640 30 4640 1080 {lab=sn}
N 4780 30 4780 1080 {lab=sn}
N -1420 -580 -1420 1080 {lab=sn}
N -1420 -580 4500 -580 {lab=sn}
N -1420 1080 4640 1080 {lab=sn}
N 4640 1080 4780 1080 {lab=sn}
N 4640 -30 4640 -600 {lab=trig}
N 4720 0 4720 1100 {lab=trig}
N 5060 30 5060 1100 {lab=trig}
N 5140 0 5140 1100 {lab=trig}
N 5280 0 5280 1100 {lab=trig}
N 5420 0 5420 1100 {lab=trig}
N -1440 -600 -1440 1100 {lab=trig}
N -1440 -600 4640 -600 {lab=trig}
N -1440 1100 4720 1100 {lab=trig}
N 4720 1100 5060 1100 {lab=trig}
N 5060 1100 5140 1100 {lab=trig}
N 5140 1100 5280 1100 {lab=trig}
N 5280 1100 5420 1100 {lab=trig}
N 4920 30 4920 1120 {lab=sp}
N 5060 -30 5060 -620 {lab=sp}
N 5200 -30 5200 -620 {lab=sp}
N -1460 -620 -1460 1120 {lab=sp}
N -1460 -620 5060 -620 {lab=sp}
N 5060 -620 5200 -620 {lab=sp}
N -1460 1120 4920 1120 {lab=sp}
N 5340 -30 5340 -640 {lab=trig_b}
N 5480 30 5480 1140 {lab=trig_b}
N 5560 0 5560 1140 {lab=trig_b}
N 5700 0 5700 1140 {lab=trig_b}
N -1480 -640 -1480 1140 {lab=trig_b}
N -1480 -640 5340 -640 {lab=trig_b}
N -1480 1140 5480 1140 {lab=trig_b}
N 5480 1140 5560 1140 {lab=trig_b}
N 5560 1140 5700 1140 {lab=trig_b}
N 6460 -30 6460 -660 {lab=delay}
N 6600 30 6600 1160 {lab=delay}
N 6720 -30 6720 -660 {lab=delay}
N 6820 0 6820 1160 {lab=delay}
N 6960 0 6960 1160 {lab=delay}
N -1500 -660 -1500 1160 {lab=delay}
N -1500 -660 6460 -660 {lab=delay}
N 6460 -660 6720 -660 {lab=delay}
N -1500 1160 6600 1160 {lab=delay}
N 6600 1160 6820 1160 {lab=delay}
N 6820 1160 6960 1160 {lab=delay}
N 6880 -30 6880 -680 {lab=woken_b}
N 7020 30 7020 1180 {lab=woken_b}
N 7100 0 7100 1180 {lab=woken_b}
N 7240 0 7240 1180 {lab=woken_b}
N -1520 -680 -1520 1180 {lab=woken_b}
N -1520 -680 6880 -680 {lab=woken_b}
N -1520 1180 7020 1180 {lab=woken_b}
N 7020 1180 7100 1180 {lab=woken_b}
N 7100 1180 7240 1180 {lab=woken_b}
N 7160 -30 7160 -700 {lab=woken}
N 7300 30 7300 1200 {lab=woken}
N 7800 0 7800 1200 {lab=woken}
N 8080 0 8080 1200 {lab=woken}
N -1540 -700 -1540 1200 {lab=woken}
N -1540 -700 7160 -700 {lab=woken}
N -1540 1200 7300 1200 {lab=woken}
N 7300 1200 7800 1200 {lab=woken}
N 7800 1200 8080 1200 {lab=woken}
N 7440 -30 7440 -720 {lab=cal_b}
N 7580 30 7580 1220 {lab=cal_b}
N 7660 0 7660 1220 {lab=cal_b}
N 7940 0 7940 1220 {lab=cal_b}
N -1560 -720 -1560 1220 {lab=cal_b}
N -1560 -720 7440 -720 {lab=cal_b}
N -1560 1220 7580 1220 {lab=cal_b}
N 7580 1220 7660 1220 {lab=cal_b}
N 7660 1220 7940 1220 {lab=cal_b}
N 7720 -30 7720 -740 {lab=quiet_n}
N 8000 30 8000 1240 {lab=quiet_n}
N 8140 30 8140 1240 {lab=quiet_n}
N 8220 0 8220 1240 {lab=quiet_n}
N 8360 0 8360 1240 {lab=quiet_n}
N -1580 -740 -1580 1240 {lab=quiet_n}
N -1580 -740 7720 -740 {lab=quiet_n}
N -1580 1240 8000 1240 {lab=quiet_n}
N 8000 1240 8140 1240 {lab=quiet_n}
N 8140 1240 8220 1240 {lab=quiet_n}
N 8220 1240 8360 1240 {lab=quiet_n}
N 7720 30 7720 1260 {lab=nand}
N 7860 -30 7860 -760 {lab=nand}
N -1600 -760 -1600 1260 {lab=nand}
N -1600 -760 7860 -760 {lab=nand}
N -1600 1260 7720 1260 {lab=nand}
N 9120 -30 9120 -780 {lab=arm_slow}
N 9260 30 9260 1280 {lab=arm_slow}
N 9380 -30 9380 -780 {lab=arm_slow}
N 9480 0 9480 1280 {lab=arm_slow}
N 9620 0 9620 1280 {lab=arm_slow}
N -1620 -780 -1620 1280 {lab=arm_slow}
N -1620 -780 9120 -780 {lab=arm_slow}
N 9120 -780 9380 -780 {lab=arm_slow}
N -1620 1280 9260 1280 {lab=arm_slow}
N 9260 1280 9480 1280 {lab=arm_slow}
N 9480 1280 9620 1280 {lab=arm_slow}
N 9540 -30 9540 -800 {lab=arm_b}
N 9680 30 9680 1300 {lab=arm_b}
N 9760 0 9760 1300 {lab=arm_b}
N 9900 0 9900 1300 {lab=arm_b}
N -1640 -800 -1640 1300 {lab=arm_b}
N -1640 -800 9540 -800 {lab=arm_b}
N -1640 1300 9680 1300 {lab=arm_b}
N 9680 1300 9760 1300 {lab=arm_b}
N 9760 1300 9900 1300 {lab=arm_b}
