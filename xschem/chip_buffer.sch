v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -570 0 0 {name=p1 lab=in}
C {opin.sym} -400 -540 0 0 {name=p2 lab=dec}
C {opin.sym} -400 -510 0 0 {name=p3 lab=out}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=lit}
C {ipin.sym} -400 -450 0 0 {name=p5 lab=en}
C {iopin.sym} -400 -420 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -390 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 80 0 0 {name=M1n L=4 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 80 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 50 2 0 {name=l2 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 110 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 80 2 0 {name=l4 sig_type=std_logic lab=vss}
T {long, so the trip tracks over corners} 40 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1p L=0.8 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l5 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -30 2 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 2 0 {name=l7 sig_type=std_logic lab=n1}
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
C {lab_pin.sym} 320 -30 2 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 30 2 0 {name=l15 sig_type=std_logic lab=n2}
C {lab_pin.sym} 320 0 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 80 0 0 {name=M3n L=0.35 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 80 0 0 {name=l17 sig_type=std_logic lab=n2}
C {lab_pin.sym} 620 50 2 0 {name=l18 sig_type=std_logic lab=n3}
C {lab_pin.sym} 620 110 2 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 80 2 0 {name=l20 sig_type=std_logic lab=vss}
T {twice the old size, n3 drives dec and the gate} 640 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M3p L=0.35 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l21 sig_type=std_logic lab=n2}
C {lab_pin.sym} 620 -30 2 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 30 2 0 {name=l23 sig_type=std_logic lab=n3}
C {lab_pin.sym} 620 0 2 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 80 0 0 {name=M4n L=0.35 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 80 0 0 {name=l25 sig_type=std_logic lab=n3}
C {lab_pin.sym} 920 50 2 0 {name=l26 sig_type=std_logic lab=dec}
C {lab_pin.sym} 920 110 2 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 80 2 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=M4p L=0.35 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l29 sig_type=std_logic lab=n3}
C {lab_pin.sym} 920 -30 2 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 30 2 0 {name=l31 sig_type=std_logic lab=dec}
C {lab_pin.sym} 920 0 2 0 {name=l32 sig_type=std_logic lab=vdd}
T {taper of about 2.5 a stage into 50 ff} 340 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M5na L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l33 sig_type=std_logic lab=lit}
C {lab_pin.sym} 20 370 2 0 {name=l34 sig_type=std_logic lab=shut}
C {lab_pin.sym} 20 430 2 0 {name=l35 sig_type=std_logic lab=m5}
C {lab_pin.sym} 20 400 2 0 {name=l36 sig_type=std_logic lab=vss}
T {squelch, static while a packet runs} 40 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 480 0 0 {name=M5nb L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 480 0 0 {name=l37 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 450 2 0 {name=l38 sig_type=std_logic lab=m5}
C {lab_pin.sym} 20 510 2 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 480 2 0 {name=l40 sig_type=std_logic lab=vss}
T {as m5na} 40 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 320 0 0 {name=M5pa L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 320 0 0 {name=l41 sig_type=std_logic lab=lit}
C {lab_pin.sym} 320 290 2 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 350 2 0 {name=l43 sig_type=std_logic lab=shut}
C {lab_pin.sym} 320 320 2 0 {name=l44 sig_type=std_logic lab=vdd}
T {minimum, drives one pair of gates} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 400 0 0 {name=M5pb L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 400 0 0 {name=l45 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 370 2 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 430 2 0 {name=l47 sig_type=std_logic lab=shut}
C {lab_pin.sym} 320 400 2 0 {name=l48 sig_type=std_logic lab=vdd}
T {as m5pa} 340 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 240 0 0 {name=M6pa L=0.35 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 240 0 0 {name=l49 sig_type=std_logic lab=shut}
C {lab_pin.sym} 920 210 2 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 270 2 0 {name=l51 sig_type=std_logic lab=m6}
C {lab_pin.sym} 920 240 2 0 {name=l52 sig_type=std_logic lab=vdd}
T {series pair, each twice m4p, so chips rises as dec does} 940 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 320 0 0 {name=M6pb L=0.35 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 320 0 0 {name=l53 sig_type=std_logic lab=n3}
C {lab_pin.sym} 920 290 2 0 {name=l54 sig_type=std_logic lab=m6}
C {lab_pin.sym} 920 350 2 0 {name=l55 sig_type=std_logic lab=out}
C {lab_pin.sym} 920 320 2 0 {name=l56 sig_type=std_logic lab=vdd}
T {data device next to the output} 940 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 400 0 0 {name=M6na L=0.35 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 400 0 0 {name=l57 sig_type=std_logic lab=n3}
C {lab_pin.sym} 920 370 2 0 {name=l58 sig_type=std_logic lab=out}
C {lab_pin.sym} 920 430 2 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 400 2 0 {name=l60 sig_type=std_logic lab=vss}
T {as m4n} 940 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 480 0 0 {name=M6nb L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 480 0 0 {name=l61 sig_type=std_logic lab=shut}
C {lab_pin.sym} 920 450 2 0 {name=l62 sig_type=std_logic lab=out}
C {lab_pin.sym} 920 510 2 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 480 2 0 {name=l64 sig_type=std_logic lab=vss}
T {holds chips low in the dark} 940 500 0 0 0.2 0.2 {}
