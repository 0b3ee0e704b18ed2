v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -80 60 80 {}
L 4 -80 -60 -60 -60 {}
T {inp} -55 -66 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
T {inn} -55 -46 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
T {cal} -55 -26 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
T {en} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {tail_bias} -55 14 0 0 0.2 0.2 {}
L 4 60 -60 80 -60 {}
T {dmir} 55 -66 0 1 0.2 0.2 {}
L 4 60 -40 80 -40 {}
T {dout} 55 -46 0 1 0.2 0.2 {}
L 4 60 -20 80 -20 {}
T {detect} 55 -26 0 1 0.2 0.2 {}
L 4 60 0 80 0 {}
T {lit} 55 -6 0 1 0.2 0.2 {}
L 4 60 20 80 20 {}
T {quiet} 55 14 0 1 0.2 0.2 {}
L 4 60 40 80 40 {}
T {vdd} 55 34 0 1 0.2 0.2 {}
L 4 60 60 80 60 {}
T {vss} 55 54 0 1 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=inp dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inn dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=dmir dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=dout dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=detect dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=lit dir=out}
B 5 77.5 17.5 82.5 22.5 {name=quiet dir=out}
B 5 -82.5 -22.5 -77.5 -17.5 {name=cal dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=en dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=tail_bias dir=in}
B 5 77.5 37.5 82.5 42.5 {name=vdd dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=vss dir=inout}
T {@symname} -40 85 0 0 0.25 0.25 {}
T {@name} -40 -105 0 0 0.25 0.25 {}
