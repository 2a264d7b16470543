v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 0 -50 0 {}
L 4 50 0 70 0 {}
L 4 -20 -40 -20 -60 {}
L 4 20 -40 20 -60 {}
B 4 -50 -40 50 40 {}
B 5 -72.5 -2.5 -67.5 2.5 {name=in dir=in}
B 5 67.5 -2.5 72.5 2.5 {name=out dir=out}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vdd dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=vss dir=inout}
L 4 -30 40 -30 60 {}
B 5 -32.5 57.5 -27.5 62.5 {name=ctrl1 dir=in}
T {ctrl1} -27 43 3 1 0.1 0.1 {}
L 4 -10 40 -10 60 {}
B 5 -12.5 57.5 -7.5 62.5 {name=ctrl2 dir=in}
T {ctrl2} -7 43 3 1 0.1 0.1 {}
L 4 10 40 10 60 {}
B 5 7.5 57.5 12.5 62.5 {name=ctrl3 dir=in}
T {ctrl3} 13 43 3 1 0.1 0.1 {}
L 4 30 40 30 60 {}
B 5 27.5 57.5 32.5 62.5 {name=ctrl4 dir=in}
T {ctrl4} 33 43 3 1 0.1 0.1 {}
T {@symname} -45 -35 0 0 0.2 0.2 {}
T {@name} 52 -32 0 0 0.2 0.2 {}
T {in} -47 -5 0 0 0.15 0.15 {}
T {out} 47 -5 0 1 0.15 0.15 {}
T {vdd} -27 -37 0 0 0.15 0.15 {}
T {vss} 13 -37 0 0 0.15 0.15 {}
