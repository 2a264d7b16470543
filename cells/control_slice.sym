v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -30 60 30 {}
L 4 -20 -30 -20 -50 {}
L 4 20 -30 20 -50 {}
B 5 -22.5 -52.5 -17.5 -47.5 {name=vdd dir=inout}
B 5 17.5 -52.5 22.5 -47.5 {name=vss dir=inout}
T {vdd} -27 -27 0 0 0.15 0.15 {}
T {vss} 13 -27 0 0 0.15 0.15 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=sin dir=in}
T {sin} -57 -15 0 0 0.12 0.12 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=d dir=in}
T {d} -57 5 0 0 0.12 0.12 {}
L 4 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=sout dir=out}
T {sout} 57 -15 0 1 0.12 0.12 {}
L 4 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=c dir=out}
T {c} 57 5 0 1 0.12 0.12 {}
T {@symname} -55 35 0 0 0.2 0.2 {}
T {@name} 62 -50 0 0 0.2 0.2 {}
