v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 20 {}
L 4 -20 -20 -20 -40 {}
L 4 20 -20 20 -40 {}
B 5 -22.5 -42.5 -17.5 -37.5 {name=vdd dir=inout}
B 5 17.5 -42.5 22.5 -37.5 {name=vss dir=inout}
T {vdd} -27 -17 0 0 0.15 0.15 {}
T {vss} 13 -17 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
T {in} -57 -5 0 0 0.12 0.12 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
T {out} 57 -5 0 1 0.12 0.12 {}
T {@symname} -55 25 0 0 0.2 0.2 {}
T {@name} 62 -40 0 0 0.2 0.2 {}
