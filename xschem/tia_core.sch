v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 100 -700 0 0 {name=p1 lab=pd}
C {devices/iopin.sym} 100 -660 0 0 {name=p2 lab=fb}
C {devices/opin.sym} 100 -620 0 0 {name=p3 lab=tia_out}
C {devices/ipin.sym} 100 -580 0 0 {name=p6 lab=en}
C {devices/iopin.sym} 100 -540 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 100 -500 0 0 {name=p5 lab=vss}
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
C {devices/lab_pin.sym} 280 -240 1 0 {name=l45 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 580 -240 1 0 {name=l46 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 880 -240 1 0 {name=l47 sig_type=std_logic lab=en}
T {three matched stages, a = a1^3} 240 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -900 0 0 {name=R1 W=1.41 L=3.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -930 0 1 {name=l13 sig_type=std_logic lab=rf1}
C {devices/lab_pin.sym} 300 -870 0 1 {name=l14 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 280 -900 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 390 -900 0 0 {name=R2 W=1.41 L=3.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 390 -930 0 1 {name=l16 sig_type=std_logic lab=rf2}
C {devices/lab_pin.sym} 390 -870 0 1 {name=l17 sig_type=std_logic lab=rf1}
C {devices/lab_pin.sym} 370 -900 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 -900 0 0 {name=R3 W=1.41 L=3.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 -930 0 1 {name=l19 sig_type=std_logic lab=rf3}
C {devices/lab_pin.sym} 480 -870 0 1 {name=l20 sig_type=std_logic lab=rf2}
C {devices/lab_pin.sym} 460 -900 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 570 -900 0 0 {name=R4 W=1.41 L=3.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 570 -930 0 1 {name=l22 sig_type=std_logic lab=body}
C {devices/lab_pin.sym} 570 -870 0 1 {name=l23 sig_type=std_logic lab=rf3}
C {devices/lab_pin.sym} 550 -900 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 660 -900 0 0 {name=R5 W=1.41 L=3.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 660 -930 0 1 {name=l25 sig_type=std_logic lab=rf5}
C {devices/lab_pin.sym} 660 -870 0 1 {name=l26 sig_type=std_logic lab=body}
C {devices/lab_pin.sym} 640 -900 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 750 -900 0 0 {name=R6 W=1.41 L=3.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 -930 0 1 {name=l28 sig_type=std_logic lab=rf6}
C {devices/lab_pin.sym} 750 -870 0 1 {name=l29 sig_type=std_logic lab=rf5}
C {devices/lab_pin.sym} 730 -900 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 -900 0 0 {name=R7 W=1.41 L=3.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 -930 0 1 {name=l31 sig_type=std_logic lab=rf7}
C {devices/lab_pin.sym} 840 -870 0 1 {name=l32 sig_type=std_logic lab=rf6}
C {devices/lab_pin.sym} 820 -900 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 930 -900 0 0 {name=R8 W=1.41 L=3.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 930 -930 0 1 {name=l34 sig_type=std_logic lab=tia_out}
C {devices/lab_pin.sym} 930 -870 0 1 {name=l35 sig_type=std_logic lab=rf7}
C {devices/lab_pin.sym} 910 -900 0 0 {name=l36 sig_type=std_logic lab=vss}
T {rf 8 x 1.16 kohm, 9.2 kohm at tt, in segments for the body tap; low enough for the crossing's bandwidth, high enough for a trim step under 0.1 ua at the input at ff_hot} 300 -990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -600 0 0 {name=MC1 L=0.35 W=45 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l37 sig_type=std_logic lab=tia_out}
C {devices/lab_pin.sym} 1220 -630 0 1 {name=l38 sig_type=std_logic lab=tia_out}
C {devices/lab_pin.sym} 1220 -570 0 1 {name=l39 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1220 -600 0 1 {name=l40 sig_type=std_logic lab=body}
T {clamp 45 um: closes the 100 ua peak at ss_cold (loop gain 7, extracted)} 1270 -640 0 0 0.2 0.2 {}
T {own p-well over deep n-well, body at tap 4/8: junctions within 0.25 v of forward bias} 1270 -615 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -800 0 0 {name=C1 model=cap_mim_m3_1 W=3.6 L=2.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -830 0 1 {name=l43 sig_type=std_logic lab=tia_out}
C {devices/lab_pin.sym} 1700 -770 0 1 {name=l44 sig_type=std_logic lab=fb}
T {cf 18 ff, 26 ff with the clamp's own fb to tia_out capacitance: 49 deg at the 50 ua trough with slow devices and low passives, 88 mhz dark with fast devices and high passives, extracted} 1740 -820 0 0 0.2 0.2 {}
