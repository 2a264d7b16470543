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
L 4 0 40 0 60 {}
L 4 -20 -40 -20 -60 {}
L 4 20 -40 20 -60 {}
B 4 -40 -40 40 40 {}
L 4 -20 -10 20 -10 {}
L 4 -20 10 20 10 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=top dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=control dir=in}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vdd dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=vss dir=inout}
T {@symname} -35 22 0 0 0.2 0.2 {}
T {@name} 42 -32 0 0 0.2 0.2 {}
T {top} -37 -5 0 0 0.15 0.15 {}
T {control} 3 27 0 0 0.15 0.15 {}
T {vdd} -27 -37 0 0 0.15 0.15 {}
T {vss} 13 -37 0 0 0.15 0.15 {}
