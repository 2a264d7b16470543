v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -50 60 50 {}
L 4 -20 -50 -20 -70 {}
L 4 20 -50 20 -70 {}
B 5 -22.5 -72.5 -17.5 -67.5 {name=vdd dir=inout}
B 5 17.5 -72.5 22.5 -67.5 {name=vss dir=inout}
T {vdd} -27 -47 0 0 0.15 0.15 {}
T {vss} 13 -47 0 0 0.15 0.15 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=clk dir=in}
T {clk} -57 -35 0 0 0.12 0.12 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=rst dir=in}
T {rst} -57 -15 0 0 0.12 0.12 {}
L 4 60 -30 80 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=ip dir=out}
T {ip} 57 -35 0 1 0.12 0.12 {}
L 4 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=qp dir=out}
T {qp} 57 -15 0 1 0.12 0.12 {}
L 4 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=in dir=out}
T {in} 57 5 0 1 0.12 0.12 {}
L 4 60 30 80 30 {}
B 5 77.5 27.5 82.5 32.5 {name=qn dir=out}
T {qn} 57 25 0 1 0.12 0.12 {}
T {@symname} -55 55 0 0 0.2 0.2 {}
T {@name} 62 -70 0 0 0.2 0.2 {}
