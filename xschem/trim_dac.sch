v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -570 0 0 {name=p1 lab=t5}
C {ipin.sym} -400 -540 0 0 {name=p2 lab=t4}
C {ipin.sym} -400 -510 0 0 {name=p3 lab=t3}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=t2}
C {ipin.sym} -400 -450 0 0 {name=p5 lab=t1}
C {ipin.sym} -400 -420 0 0 {name=p6 lab=t0}
C {iopin.sym} -400 -390 0 0 {name=p7 lab=mir}
C {iopin.sym} -400 -360 0 0 {name=p8 lab=out}
C {ipin.sym} -400 -330 0 0 {name=p9 lab=dac_bias}
C {iopin.sym} -400 -300 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -620 0 0 {name=MI0an L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -620 0 0 {name=l1 sig_type=std_logic lab=t0}
C {lab_pin.sym} 20 -650 2 0 {name=l2 sig_type=std_logic lab=off0}
C {lab_pin.sym} 20 -590 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -620 2 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MI0ap L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -700 0 0 {name=l5 sig_type=std_logic lab=t0}
C {lab_pin.sym} 20 -670 2 0 {name=l6 sig_type=std_logic lab=off0}
C {lab_pin.sym} 20 -730 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -700 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -620 0 0 {name=MI0bn L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -620 0 0 {name=l9 sig_type=std_logic lab=off0}
C {lab_pin.sym} 220 -650 2 0 {name=l10 sig_type=std_logic lab=on0}
C {lab_pin.sym} 220 -590 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -620 2 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -700 0 0 {name=MI0bp L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -700 0 0 {name=l13 sig_type=std_logic lab=off0}
C {lab_pin.sym} 220 -670 2 0 {name=l14 sig_type=std_logic lab=on0}
C {lab_pin.sym} 220 -730 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -700 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -350 0 0 {name=MS0a L=0.35 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -350 0 0 {name=l17 sig_type=std_logic lab=on0}
C {lab_pin.sym} 20 -380 2 0 {name=l18 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 -320 2 0 {name=l19 sig_type=std_logic lab=s0}
C {lab_pin.sym} 20 -350 2 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -350 0 0 {name=MS0b L=0.35 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -350 0 0 {name=l21 sig_type=std_logic lab=off0}
C {lab_pin.sym} 220 -380 2 0 {name=l22 sig_type=std_logic lab=mir}
C {lab_pin.sym} 220 -320 2 0 {name=l23 sig_type=std_logic lab=s0}
C {lab_pin.sym} 220 -350 2 0 {name=l24 sig_type=std_logic lab=vss}
C {trim_cell.sym} 100 -100 0 0 {name=xu0}
C {lab_pin.sym} 180 -110 2 0 {name=l25 sig_type=std_logic lab=s0}
C {lab_pin.sym} 20 -110 0 0 {name=l26 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} 180 -90 2 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -620 0 0 {name=MI1an L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -620 0 0 {name=l28 sig_type=std_logic lab=t1}
C {lab_pin.sym} 520 -650 2 0 {name=l29 sig_type=std_logic lab=off1}
C {lab_pin.sym} 520 -590 2 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -620 2 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -700 0 0 {name=MI1ap L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -700 0 0 {name=l32 sig_type=std_logic lab=t1}
C {lab_pin.sym} 520 -670 2 0 {name=l33 sig_type=std_logic lab=off1}
C {lab_pin.sym} 520 -730 2 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -700 2 0 {name=l35 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -620 0 0 {name=MI1bn L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -620 0 0 {name=l36 sig_type=std_logic lab=off1}
C {lab_pin.sym} 720 -650 2 0 {name=l37 sig_type=std_logic lab=on1}
C {lab_pin.sym} 720 -590 2 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -620 2 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -700 0 0 {name=MI1bp L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -700 0 0 {name=l40 sig_type=std_logic lab=off1}
C {lab_pin.sym} 720 -670 2 0 {name=l41 sig_type=std_logic lab=on1}
C {lab_pin.sym} 720 -730 2 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -700 2 0 {name=l43 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -350 0 0 {name=MS1a L=0.35 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -350 0 0 {name=l44 sig_type=std_logic lab=on1}
C {lab_pin.sym} 520 -380 2 0 {name=l45 sig_type=std_logic lab=out}
C {lab_pin.sym} 520 -320 2 0 {name=l46 sig_type=std_logic lab=s1}
C {lab_pin.sym} 520 -350 2 0 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -350 0 0 {name=MS1b L=0.35 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -350 0 0 {name=l48 sig_type=std_logic lab=off1}
C {lab_pin.sym} 720 -380 2 0 {name=l49 sig_type=std_logic lab=mir}
C {lab_pin.sym} 720 -320 2 0 {name=l50 sig_type=std_logic lab=s1}
C {lab_pin.sym} 720 -350 2 0 {name=l51 sig_type=std_logic lab=vss}
C {trim_cell.sym} 600 -100 0 0 {name=xu1[1:0]}
C {lab_pin.sym} 680 -110 2 0 {name=l52 sig_type=std_logic lab=s1}
C {lab_pin.sym} 520 -110 0 0 {name=l53 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} 680 -90 2 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -620 0 0 {name=MI2an L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -620 0 0 {name=l55 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1020 -650 2 0 {name=l56 sig_type=std_logic lab=off2}
C {lab_pin.sym} 1020 -590 2 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -620 2 0 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -700 0 0 {name=MI2ap L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -700 0 0 {name=l59 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1020 -670 2 0 {name=l60 sig_type=std_logic lab=off2}
C {lab_pin.sym} 1020 -730 2 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -700 2 0 {name=l62 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -620 0 0 {name=MI2bn L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -620 0 0 {name=l63 sig_type=std_logic lab=off2}
C {lab_pin.sym} 1220 -650 2 0 {name=l64 sig_type=std_logic lab=on2}
C {lab_pin.sym} 1220 -590 2 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -620 2 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -700 0 0 {name=MI2bp L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -700 0 0 {name=l67 sig_type=std_logic lab=off2}
C {lab_pin.sym} 1220 -670 2 0 {name=l68 sig_type=std_logic lab=on2}
C {lab_pin.sym} 1220 -730 2 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -700 2 0 {name=l70 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -350 0 0 {name=MS2a L=0.35 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -350 0 0 {name=l71 sig_type=std_logic lab=on2}
C {lab_pin.sym} 1020 -380 2 0 {name=l72 sig_type=std_logic lab=out}
C {lab_pin.sym} 1020 -320 2 0 {name=l73 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1020 -350 2 0 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -350 0 0 {name=MS2b L=0.35 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -350 0 0 {name=l75 sig_type=std_logic lab=off2}
C {lab_pin.sym} 1220 -380 2 0 {name=l76 sig_type=std_logic lab=mir}
C {lab_pin.sym} 1220 -320 2 0 {name=l77 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1220 -350 2 0 {name=l78 sig_type=std_logic lab=vss}
C {trim_cell.sym} 1100 -100 0 0 {name=xu2[3:0]}
C {lab_pin.sym} 1180 -110 2 0 {name=l79 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1020 -110 0 0 {name=l80 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} 1180 -90 2 0 {name=l81 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -620 0 0 {name=MI3an L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -620 0 0 {name=l82 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1520 -650 2 0 {name=l83 sig_type=std_logic lab=off3}
C {lab_pin.sym} 1520 -590 2 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -620 2 0 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -700 0 0 {name=MI3ap L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -700 0 0 {name=l86 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1520 -670 2 0 {name=l87 sig_type=std_logic lab=off3}
C {lab_pin.sym} 1520 -730 2 0 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -700 2 0 {name=l89 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -620 0 0 {name=MI3bn L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -620 0 0 {name=l90 sig_type=std_logic lab=off3}
C {lab_pin.sym} 1720 -650 2 0 {name=l91 sig_type=std_logic lab=on3}
C {lab_pin.sym} 1720 -590 2 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 -620 2 0 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -700 0 0 {name=MI3bp L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -700 0 0 {name=l94 sig_type=std_logic lab=off3}
C {lab_pin.sym} 1720 -670 2 0 {name=l95 sig_type=std_logic lab=on3}
C {lab_pin.sym} 1720 -730 2 0 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 -700 2 0 {name=l97 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -350 0 0 {name=MS3a L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -350 0 0 {name=l98 sig_type=std_logic lab=on3}
C {lab_pin.sym} 1520 -380 2 0 {name=l99 sig_type=std_logic lab=out}
C {lab_pin.sym} 1520 -320 2 0 {name=l100 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1520 -350 2 0 {name=l101 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -350 0 0 {name=MS3b L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -350 0 0 {name=l102 sig_type=std_logic lab=off3}
C {lab_pin.sym} 1720 -380 2 0 {name=l103 sig_type=std_logic lab=mir}
C {lab_pin.sym} 1720 -320 2 0 {name=l104 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1720 -350 2 0 {name=l105 sig_type=std_logic lab=vss}
C {trim_cell.sym} 1600 -100 0 0 {name=xu3[7:0]}
C {lab_pin.sym} 1680 -110 2 0 {name=l106 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1520 -110 0 0 {name=l107 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} 1680 -90 2 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -620 0 0 {name=MI4an L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -620 0 0 {name=l109 sig_type=std_logic lab=t4}
C {lab_pin.sym} 2020 -650 2 0 {name=l110 sig_type=std_logic lab=off4}
C {lab_pin.sym} 2020 -590 2 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -620 2 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -700 0 0 {name=MI4ap L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -700 0 0 {name=l113 sig_type=std_logic lab=t4}
C {lab_pin.sym} 2020 -670 2 0 {name=l114 sig_type=std_logic lab=off4}
C {lab_pin.sym} 2020 -730 2 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -700 2 0 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -620 0 0 {name=MI4bn L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -620 0 0 {name=l117 sig_type=std_logic lab=off4}
C {lab_pin.sym} 2220 -650 2 0 {name=l118 sig_type=std_logic lab=on4}
C {lab_pin.sym} 2220 -590 2 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 -620 2 0 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -700 0 0 {name=MI4bp L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -700 0 0 {name=l121 sig_type=std_logic lab=off4}
C {lab_pin.sym} 2220 -670 2 0 {name=l122 sig_type=std_logic lab=on4}
C {lab_pin.sym} 2220 -730 2 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -700 2 0 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -350 0 0 {name=MS4a L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -350 0 0 {name=l125 sig_type=std_logic lab=on4}
C {lab_pin.sym} 2020 -380 2 0 {name=l126 sig_type=std_logic lab=out}
C {lab_pin.sym} 2020 -320 2 0 {name=l127 sig_type=std_logic lab=s4}
C {lab_pin.sym} 2020 -350 2 0 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -350 0 0 {name=MS4b L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -350 0 0 {name=l129 sig_type=std_logic lab=off4}
C {lab_pin.sym} 2220 -380 2 0 {name=l130 sig_type=std_logic lab=mir}
C {lab_pin.sym} 2220 -320 2 0 {name=l131 sig_type=std_logic lab=s4}
C {lab_pin.sym} 2220 -350 2 0 {name=l132 sig_type=std_logic lab=vss}
C {trim_cell.sym} 2100 -100 0 0 {name=xu4[15:0]}
C {lab_pin.sym} 2180 -110 2 0 {name=l133 sig_type=std_logic lab=s4}
C {lab_pin.sym} 2020 -110 0 0 {name=l134 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} 2180 -90 2 0 {name=l135 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -620 0 0 {name=MI5an L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 -620 0 0 {name=l136 sig_type=std_logic lab=t5}
C {lab_pin.sym} 2520 -650 2 0 {name=l137 sig_type=std_logic lab=off5}
C {lab_pin.sym} 2520 -590 2 0 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 -620 2 0 {name=l139 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -700 0 0 {name=MI5ap L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 -700 0 0 {name=l140 sig_type=std_logic lab=t5}
C {lab_pin.sym} 2520 -670 2 0 {name=l141 sig_type=std_logic lab=off5}
C {lab_pin.sym} 2520 -730 2 0 {name=l142 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 -700 2 0 {name=l143 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -620 0 0 {name=MI5bn L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 -620 0 0 {name=l144 sig_type=std_logic lab=off5}
C {lab_pin.sym} 2720 -650 2 0 {name=l145 sig_type=std_logic lab=on5}
C {lab_pin.sym} 2720 -590 2 0 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 -620 2 0 {name=l147 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -700 0 0 {name=MI5bp L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 -700 0 0 {name=l148 sig_type=std_logic lab=off5}
C {lab_pin.sym} 2720 -670 2 0 {name=l149 sig_type=std_logic lab=on5}
C {lab_pin.sym} 2720 -730 2 0 {name=l150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 -700 2 0 {name=l151 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -350 0 0 {name=MS5a L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 -350 0 0 {name=l152 sig_type=std_logic lab=on5}
C {lab_pin.sym} 2520 -380 2 0 {name=l153 sig_type=std_logic lab=out}
C {lab_pin.sym} 2520 -320 2 0 {name=l154 sig_type=std_logic lab=s5}
C {lab_pin.sym} 2520 -350 2 0 {name=l155 sig_type=std_logic lab=vss}
T {switch width follows the bit current} 2540 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -350 0 0 {name=MS5b L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 -350 0 0 {name=l156 sig_type=std_logic lab=off5}
C {lab_pin.sym} 2720 -380 2 0 {name=l157 sig_type=std_logic lab=mir}
C {lab_pin.sym} 2720 -320 2 0 {name=l158 sig_type=std_logic lab=s5}
C {lab_pin.sym} 2720 -350 2 0 {name=l159 sig_type=std_logic lab=vss}
C {trim_cell.sym} 2600 -100 0 0 {name=xu5[31:0]}
C {lab_pin.sym} 2680 -110 2 0 {name=l160 sig_type=std_logic lab=s5}
C {lab_pin.sym} 2520 -110 0 0 {name=l161 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} 2680 -90 2 0 {name=l162 sig_type=std_logic lab=vss}
T {bit high sinks its cells from out, so a higher code pulls chips low} 0 -850 0 0 0.2 0.2 {}
C {capa.sym} -300 -350 0 0 {name=Cw_out m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -300 -380 2 0 {name=l163 sig_type=std_logic lab=out}
C {lab_pin.sym} -300 -320 2 0 {name=l164 sig_type=std_logic lab=vss}
T {bus across the sink array} -270 -330 0 0 0.2 0.2 {}
C {capa.sym} -300 -200 0 0 {name=Cw_mir m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -300 -230 2 0 {name=l165 sig_type=std_logic lab=mir}
C {lab_pin.sym} -300 -170 2 0 {name=l166 sig_type=std_logic lab=vss}
T {bus across the sink array} -270 -180 0 0 0.2 0.2 {}
C {capa.sym} -300 -50 0 0 {name=Cw_dac_bias m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -300 -80 2 0 {name=l167 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} -300 -20 2 0 {name=l168 sig_type=std_logic lab=vss}
T {gate line of 63 cells} -270 -30 0 0 0.2 0.2 {}
T {minimum inverters, two a bit for both switch phases} 0 -760 0 0 0.2 0.2 {}
