v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -60 60 -60 60 60 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -40 60 -40 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=pd dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=fb dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=tia_out dir=out}
B 5 -42.5 77.5 -37.5 82.5 {name=en dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {pd} -55 -27 0 0 0.15 0.15 {}
T {fb} -55 13 0 0 0.15 0.15 {}
T {tia_out} 10 -7 0 0 0.15 0.15 {}
T {vdd} 5 -55 0 0 0.15 0.15 {}
T {vss} 5 45 0 0 0.15 0.15 {}
T {en} -35 45 0 0 0.15 0.15 {}
T {@name} -55 -80 0 0 0.2 0.2 {}
T {@symname} -55 65 0 0 0.15 0.15 {}
