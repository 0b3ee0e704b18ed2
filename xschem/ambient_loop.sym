v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -70 60 90 {}
L 4 -80 -60 -60 -60 {}
T {pd} -55 -66 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
T {thr} -55 -46 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
T {tia_out} -55 -26 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
T {cal} -55 -6 0 0 0.2 0.2 {}
L 4 60 -60 80 -60 {}
T {hold} 55 -66 0 1 0.2 0.2 {}
L 4 60 -40 80 -40 {}
T {fast} 55 -46 0 1 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {tail_bias} -55 14 0 0 0.2 0.2 {}
L 4 60 -20 80 -20 {}
T {vdd} 55 -26 0 1 0.2 0.2 {}
L 4 60 0 80 0 {}
T {vss} 55 -6 0 1 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=pd dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=thr dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=tia_out dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=cal dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=hold dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=fast dir=out}
B 5 77.5 17.5 82.5 22.5 {name=thr_fg dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=tail_bias dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=vdd dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=vss dir=inout}
L 4 60 20 80 20 {}
T {thr_fg} 55 14 0 1 0.2 0.2 {}
T {@symname} -40 95 0 0 0.25 0.25 {}
T {@name} -40 -95 0 0 0.25 0.25 {}
