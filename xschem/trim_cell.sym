v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -40 60 40 {}
L 4 -80 -10 -60 -10 {}
T {dac_bias} -55 -16 0 0 0.2 0.2 {}
L 4 60 -10 80 -10 {}
T {sink} 55 -16 0 1 0.2 0.2 {}
L 4 60 10 80 10 {}
T {vss} 55 4 0 1 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=sink dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=dac_bias dir=in}
B 5 77.5 7.5 82.5 12.5 {name=vss dir=inout}
T {@symname} -40 45 0 0 0.25 0.25 {}
T {@name} -40 -65 0 0 0.25 0.25 {}
