v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -70 60 70 {}
L 4 -20 -70 -20 -90 {}
L 4 20 -70 20 -90 {}
B 5 -22.5 -92.5 -17.5 -87.5 {name=vdd dir=inout}
B 5 17.5 -92.5 22.5 -87.5 {name=vss dir=inout}
T {vdd} -27 -67 0 0 0.15 0.15 {}
T {vss} 13 -67 0 0 0.15 0.15 {}
L 4 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=ip dir=in}
T {ip} -57 -55 0 0 0.12 0.12 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=qp dir=in}
T {qp} -57 -35 0 0 0.12 0.12 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=in dir=in}
T {in} -57 -15 0 0 0.12 0.12 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=qn dir=in}
T {qn} -57 5 0 0 0.12 0.12 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=rot0 dir=in}
T {rot0} -57 25 0 0 0.12 0.12 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=rot1 dir=in}
T {rot1} -57 45 0 0 0.12 0.12 {}
L 4 60 -50 80 -50 {}
B 5 77.5 -52.5 82.5 -47.5 {name=out_ip dir=out}
T {out_ip} 57 -55 0 1 0.12 0.12 {}
L 4 60 -30 80 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=out_qp dir=out}
T {out_qp} 57 -35 0 1 0.12 0.12 {}
L 4 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=out_in dir=out}
T {out_in} 57 -15 0 1 0.12 0.12 {}
L 4 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=out_qn dir=out}
T {out_qn} 57 5 0 1 0.12 0.12 {}
T {@symname} -55 75 0 0 0.2 0.2 {}
T {@name} 62 -90 0 0 0.2 0.2 {}
