v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -60 60 60 {}
L 4 -80 -30 -60 -30 {}
T {ibias} -55 -36 0 0 0.2 0.2 {}
L 4 60 -30 80 -30 {}
T {tail_bias} 55 -36 0 1 0.2 0.2 {}
L 4 60 -10 80 -10 {}
T {dac_bias} 55 -16 0 1 0.2 0.2 {}
L 4 -80 30 -60 30 {}
T {en} -55 24 0 0 0.2 0.2 {}
L 4 60 10 80 10 {}
T {vdd} 55 4 0 1 0.2 0.2 {}
L 4 60 30 80 30 {}
T {vss} 55 24 0 1 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=ibias dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=tail_bias dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=dac_bias dir=out}
B 5 -82.5 27.5 -77.5 32.5 {name=en dir=in}
B 5 77.5 7.5 82.5 12.5 {name=vdd dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=vss dir=inout}
T {@symname} -40 65 0 0 0.25 0.25 {}
T {@name} -40 -85 0 0 0.25 0.25 {}
