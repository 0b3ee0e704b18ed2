v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -570 0 0 {name=p1 lab=sink}
C {ipin.sym} -400 -540 0 0 {name=p2 lab=dac_bias}
C {iopin.sym} -400 -510 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} 20 -30 2 0 {name=l2 sig_type=std_logic lab=sink}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {unit sink, long for matching, same as a dac diode finger} 40 20 0 0 0.2 0.2 {}
