v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -90 60 90 {}
L 4 -80 -60 -60 -60 {}
T {t5} -55 -66 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
T {t4} -55 -46 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
T {t3} -55 -26 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
T {t2} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {t1} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
T {t0} -55 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
T {dac_bias} -55 54 0 0 0.2 0.2 {}
L 4 60 -60 80 -60 {}
T {mir} 55 -66 0 1 0.2 0.2 {}
L 4 60 -40 80 -40 {}
T {out} 55 -46 0 1 0.2 0.2 {}
L 4 60 -20 80 -20 {}
T {vdd} 55 -26 0 1 0.2 0.2 {}
L 4 60 0 80 0 {}
T {vss} 55 -6 0 1 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=t5 dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=t4 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=t3 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=t2 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=t1 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=t0 dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=mir dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=out dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=dac_bias dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=vdd dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=vss dir=inout}
T {@symname} -40 95 0 0 0.25 0.25 {}
T {@name} -40 -115 0 0 0.25 0.25 {}
