v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 -40 40 {}
L 4 -40 -40 40 0 {}
L 4 -40 40 40 0 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 -60 0 -20 {}
L 4 0 20 0 60 {}
L 4 -20 30 -20 60 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=in dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
B 5 -22.5 57.5 -17.5 62.5 {name=en dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {in} -55 -15 0 0 0.15 0.15 {}
T {out} 45 -15 0 0 0.15 0.15 {}
T {vdd} 5 -55 0 0 0.15 0.15 {}
T {vss} 5 45 0 0 0.15 0.15 {}
T {en} -35 45 0 0 0.15 0.15 {}
T {@name} -35 -60 0 0 0.2 0.2 {}
T {@symname} -35 45 0 0 0.15 0.15 {}
