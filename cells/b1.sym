v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 -20 -40 -20 -60 {}
L 4 20 -40 20 -60 {}
B 4 -40 -40 40 40 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=in dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vdd dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=vss dir=inout}
L 4 -20 40 -20 60 {}
B 5 -22.5 57.5 -17.5 62.5 {name=ctrl1 dir=in}
T {ctrl1} -17 43 3 1 0.1 0.1 {}
T {@symname} -35 -35 0 0 0.2 0.2 {}
T {@name} 42 -32 0 0 0.2 0.2 {}
T {in} -37 -5 0 0 0.15 0.15 {}
T {out} 37 -5 0 1 0.15 0.15 {}
T {vdd} -27 -37 0 0 0.15 0.15 {}
T {vss} 13 -37 0 0 0.15 0.15 {}
