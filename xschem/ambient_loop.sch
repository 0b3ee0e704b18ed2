v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 100 -900 0 0 {name=p1 lab=pd}
C {devices/ipin.sym} 100 -860 0 0 {name=p2 lab=thr}
C {devices/ipin.sym} 100 -820 0 0 {name=p3 lab=cal}
C {devices/iopin.sym} 100 -780 0 0 {name=p4 lab=hold}
C {devices/ipin.sym} 100 -740 0 0 {name=p5 lab=tail_bias}
C {devices/iopin.sym} 100 -700 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 100 -660 0 0 {name=p7 lab=vss}
T {transconductor} 300 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -700 0 0 {name=M1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -700 0 0 {name=l1 sig_type=std_logic lab=thr}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l2 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 420 -700 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l4 sig_type=std_logic lab=tail}
T {2 um2, pair sigma about 5.5 mv} 450 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -700 0 0 {name=M2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l5 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 820 -730 0 1 {name=l6 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 820 -700 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -670 0 1 {name=l8 sig_type=std_logic lab=tail}
T {matches m1, about 10 ff on pd} 850 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -900 0 0 {name=M3 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -900 0 0 {name=l9 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 820 -930 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -900 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -870 0 1 {name=l12 sig_type=std_logic lab=mir}
T {long for matching} 850 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -900 0 0 {name=M4 L=4 W=1 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -900 0 0 {name=l13 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 420 -930 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -900 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -870 0 1 {name=l16 sig_type=std_logic lab=hold}
T {three of m3, thr rests 40 to 55 mv above pd} 450 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -500 0 0 {name=M5 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l17 sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l18 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l20 sig_type=std_logic lab=vss}
T {0.3 to 0.5 ua, crossover near 100 khz at 15 ua} 650 -520 0 0 0.2 0.2 {}
T {slew} 1300 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -700 0 0 {name=M6 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 -700 0 0 {name=l21 sig_type=std_logic lab=thr}
C {devices/lab_pin.sym} 1420 -730 0 1 {name=l22 sig_type=std_logic lab=slew_mir}
C {devices/lab_pin.sym} 1420 -700 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -670 0 1 {name=l24 sig_type=std_logic lab=slew_tail}
T {small, its offset only moves the slew edges} 1450 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -700 0 0 {name=M7 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 -700 0 0 {name=l25 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1820 -730 0 1 {name=l26 sig_type=std_logic lab=up_mir}
C {devices/lab_pin.sym} 1820 -700 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 -670 0 1 {name=l28 sig_type=std_logic lab=slew_tail}
T {about 5 ff on pd} 1850 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -500 0 0 {name=M8 L=0.5 W=1 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -500 0 0 {name=l29 sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 1620 -530 0 1 {name=l30 sig_type=std_logic lab=slew_tail}
C {devices/lab_pin.sym} 1620 -500 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -470 0 1 {name=l32 sig_type=std_logic lab=vss}
T {ten units, about 9 ua} 1650 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -900 0 0 {name=M9 L=0.5 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -900 0 0 {name=l33 sig_type=std_logic lab=slew_mir}
C {devices/lab_pin.sym} 1420 -930 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -900 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -870 0 1 {name=l36 sig_type=std_logic lab=slew_mir}
T {two units, m10 copies half} 1450 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -900 0 0 {name=M10 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -900 0 0 {name=l37 sig_type=std_logic lab=slew_mir}
C {devices/lab_pin.sym} 1820 -930 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -900 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -870 0 1 {name=l40 sig_type=std_logic lab=slew}
T {unit} 1850 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -700 0 0 {name=M11 L=0.5 W=1 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -700 0 0 {name=l41 sig_type=std_logic lab=tail_bias}
C {devices/lab_pin.sym} 2220 -730 0 1 {name=l42 sig_type=std_logic lab=slew}
C {devices/lab_pin.sym} 2220 -700 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 -670 0 1 {name=l44 sig_type=std_logic lab=vss}
T {three units, slew from 75 mv above pd} 2250 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -500 0 0 {name=M12 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -500 0 0 {name=l45 sig_type=std_logic lab=slew}
C {devices/lab_pin.sym} 2220 -530 0 1 {name=l46 sig_type=std_logic lab=slew}
C {devices/lab_pin.sym} 2220 -500 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 -470 0 1 {name=l48 sig_type=std_logic lab=vss}
T {takes the excess over m11} 2250 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -500 0 0 {name=M13 L=0.5 W=1 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 -500 0 0 {name=l49 sig_type=std_logic lab=slew}
C {devices/lab_pin.sym} 2620 -530 0 1 {name=l50 sig_type=std_logic lab=integ}
C {devices/lab_pin.sym} 2620 -500 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 -470 0 1 {name=l52 sig_type=std_logic lab=vss}
T {twelve times the excess, past rz} 2650 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -900 0 0 {name=M24 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 -900 0 0 {name=l53 sig_type=std_logic lab=up_mir}
C {devices/lab_pin.sym} 2620 -930 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 -900 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 -870 0 1 {name=l56 sig_type=std_logic lab=up_mir}
T {unit} 2650 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -900 0 0 {name=M25 L=0.5 W=1 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 -900 0 0 {name=l57 sig_type=std_logic lab=up_bias}
C {devices/lab_pin.sym} 3020 -930 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 -900 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 -870 0 1 {name=l60 sig_type=std_logic lab=up_mir}
T {six units, sources from 50 to 90 mv below pd} 3050 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -900 0 0 {name=M26 L=0.5 W=1 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 -900 0 0 {name=l61 sig_type=std_logic lab=up_mir}
C {devices/lab_pin.sym} 3420 -930 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3420 -900 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3420 -870 0 1 {name=l64 sig_type=std_logic lab=integ}
T {sixteen times the excess, past rz} 3450 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -600 0 0 {name=M27 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 -600 0 0 {name=l65 sig_type=std_logic lab=up_bias}
C {devices/lab_pin.sym} 3020 -630 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 -600 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 -570 0 1 {name=l68 sig_type=std_logic lab=up_bias}
T {unit} 3050 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -400 0 0 {name=M28 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 -400 0 0 {name=l69 sig_type=std_logic lab=tail_bias}
C {devices/lab_pin.sym} 3020 -430 0 1 {name=l70 sig_type=std_logic lab=up_bias}
C {devices/lab_pin.sym} 3020 -400 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 -370 0 1 {name=l72 sig_type=std_logic lab=vss}
T {one unit of the tail diode} 3050 -420 0 0 0.2 0.2 {}
T {integrator and source} 300 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l73 sig_type=std_logic lab=integ}
C {devices/lab_pin.sym} 400 30 0 1 {name=l74 sig_type=std_logic lab=vss}
T {20 pf, with r1 and m1 to m5 sets the crossover} 430 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 250 0 0 {name=R1 W=0.35 L=27.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 220 0 1 {name=l75 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 400 280 0 1 {name=l76 sig_type=std_logic lab=integ}
C {devices/lab_pin.sym} 380 250 0 0 {name=l77 sig_type=std_logic lab=vss}
T {26 kohm, zero near the rm cm pole} 430 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C2 model=cap_mim_m3_1 W=25 L=25 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l78 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 600 30 0 1 {name=l79 sig_type=std_logic lab=vss}
T {2.5 pf, ripple pole near 2.5 mhz} 630 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M14 L=0.5 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l80 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 0 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 30 0 1 {name=l83 sig_type=std_logic lab=pd}
T {60 ua at ss_cold with the gate at about 0.43 v} 850 -20 0 0 0.2 0.2 {}
T {preset while cal is high} 1300 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M15 L=0.5 W=320 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l84 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l87 sig_type=std_logic lab=preset}
T {five times m14, so m14 rests near 50 na} 1450 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M16 L=3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l88 sig_type=std_logic lab=tail_bias}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l89 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l91 sig_type=std_logic lab=vss}
T {0.25 ua, sets how fast c1 reaches the preset} 1450 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M17 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l92 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l93 sig_type=std_logic lab=integ}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l95 sig_type=std_logic lab=preset}
T {wide, c1 charges through it} 1850 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=M18 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l96 sig_type=std_logic lab=cal_b}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l97 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l99 sig_type=std_logic lab=integ}
T {wide, c1 charges through it} 1850 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=M19 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l100 sig_type=std_logic lab=cal_b}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l101 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l103 sig_type=std_logic lab=gate}
T {minimum switch} 2250 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=M20 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l104 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l105 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l107 sig_type=std_logic lab=hold}
T {minimum switch} 2250 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=M21 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l108 sig_type=std_logic lab=cal_b}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 30 0 1 {name=l111 sig_type=std_logic lab=gate}
T {holds m14 off} 2650 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 200 0 0 {name=M22 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l112 sig_type=std_logic lab=cal_b}
C {devices/lab_pin.sym} 2620 170 0 1 {name=l113 sig_type=std_logic lab=tail_bias}
C {devices/lab_pin.sym} 2620 200 0 1 {name=l114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 230 0 1 {name=l115 sig_type=std_logic lab=tail_gate}
T {minimum switch} 2650 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=M23 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l116 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 3020 170 0 1 {name=l117 sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 3020 200 0 1 {name=l118 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 230 0 1 {name=l119 sig_type=std_logic lab=vss}
T {tails off, so the preset holds} 3050 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 200 0 0 {name=M29 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 200 0 0 {name=l120 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 3420 170 0 1 {name=l121 sig_type=std_logic lab=cal_b}
C {devices/lab_pin.sym} 3420 200 0 1 {name=l122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 230 0 1 {name=l123 sig_type=std_logic lab=vss}
T {minimum inverter} 3450 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 0 0 0 {name=M30 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l124 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 3420 -30 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3420 0 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3420 30 0 1 {name=l127 sig_type=std_logic lab=cal_b}
T {minimum inverter} 3450 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 500 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 470 0 1 {name=l128 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 400 530 0 1 {name=l129 sig_type=std_logic lab=vss}
T {wire from m14 to the tia input} 430 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 500 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 470 0 1 {name=l130 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 800 530 0 1 {name=l131 sig_type=std_logic lab=vss}
T {wire to the switches and m14} 830 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 500 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 470 0 1 {name=l132 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1200 530 0 1 {name=l133 sig_type=std_logic lab=vss}
T {wire to m14} 1230 490 0 0 0.2 0.2 {}
