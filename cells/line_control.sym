v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -380 60 380 {}
L 4 -20 -380 -20 -400 {}
L 4 20 -380 20 -400 {}
B 5 -22.5 -402.5 -17.5 -397.5 {name=vdd dir=inout}
B 5 17.5 -402.5 22.5 -397.5 {name=vss dir=inout}
T {vdd} -27 -377 0 0 0.15 0.15 {}
T {vss} 13 -377 0 0 0.15 0.15 {}
L 4 -80 -360 -60 -360 {}
B 5 -82.5 -362.5 -77.5 -357.5 {name=code0 dir=in}
T {code0} -57 -365 0 0 0.12 0.12 {}
L 4 -80 -340 -60 -340 {}
B 5 -82.5 -342.5 -77.5 -337.5 {name=code1 dir=in}
T {code1} -57 -345 0 0 0.12 0.12 {}
L 4 -80 -320 -60 -320 {}
B 5 -82.5 -322.5 -77.5 -317.5 {name=code2 dir=in}
T {code2} -57 -325 0 0 0.12 0.12 {}
L 4 -80 -300 -60 -300 {}
B 5 -82.5 -302.5 -77.5 -297.5 {name=code3 dir=in}
T {code3} -57 -305 0 0 0.12 0.12 {}
L 4 -80 -280 -60 -280 {}
B 5 -82.5 -282.5 -77.5 -277.5 {name=code4 dir=in}
T {code4} -57 -285 0 0 0.12 0.12 {}
L 4 -80 -260 -60 -260 {}
B 5 -82.5 -262.5 -77.5 -257.5 {name=code5 dir=in}
T {code5} -57 -265 0 0 0.12 0.12 {}
L 4 -80 -240 -60 -240 {}
B 5 -82.5 -242.5 -77.5 -237.5 {name=code6 dir=in}
T {code6} -57 -245 0 0 0.12 0.12 {}
L 4 -80 -220 -60 -220 {}
B 5 -82.5 -222.5 -77.5 -217.5 {name=code7 dir=in}
T {code7} -57 -225 0 0 0.12 0.12 {}
L 4 -80 -200 -60 -200 {}
B 5 -82.5 -202.5 -77.5 -197.5 {name=rst dir=in}
T {rst} -57 -205 0 0 0.12 0.12 {}
L 4 60 -360 80 -360 {}
B 5 77.5 -362.5 82.5 -357.5 {name=c1 dir=out}
T {c1} 57 -365 0 1 0.12 0.12 {}
L 4 60 -340 80 -340 {}
B 5 77.5 -342.5 82.5 -337.5 {name=c2 dir=out}
T {c2} 57 -345 0 1 0.12 0.12 {}
L 4 60 -320 80 -320 {}
B 5 77.5 -322.5 82.5 -317.5 {name=c3 dir=out}
T {c3} 57 -325 0 1 0.12 0.12 {}
L 4 60 -300 80 -300 {}
B 5 77.5 -302.5 82.5 -297.5 {name=c4 dir=out}
T {c4} 57 -305 0 1 0.12 0.12 {}
L 4 60 -280 80 -280 {}
B 5 77.5 -282.5 82.5 -277.5 {name=c5 dir=out}
T {c5} 57 -285 0 1 0.12 0.12 {}
L 4 60 -260 80 -260 {}
B 5 77.5 -262.5 82.5 -257.5 {name=c6 dir=out}
T {c6} 57 -265 0 1 0.12 0.12 {}
L 4 60 -240 80 -240 {}
B 5 77.5 -242.5 82.5 -237.5 {name=c7 dir=out}
T {c7} 57 -245 0 1 0.12 0.12 {}
L 4 60 -220 80 -220 {}
B 5 77.5 -222.5 82.5 -217.5 {name=c8 dir=out}
T {c8} 57 -225 0 1 0.12 0.12 {}
L 4 60 -200 80 -200 {}
B 5 77.5 -202.5 82.5 -197.5 {name=c9 dir=out}
T {c9} 57 -205 0 1 0.12 0.12 {}
L 4 60 -180 80 -180 {}
B 5 77.5 -182.5 82.5 -177.5 {name=c10 dir=out}
T {c10} 57 -185 0 1 0.12 0.12 {}
L 4 60 -160 80 -160 {}
B 5 77.5 -162.5 82.5 -157.5 {name=c11 dir=out}
T {c11} 57 -165 0 1 0.12 0.12 {}
L 4 60 -140 80 -140 {}
B 5 77.5 -142.5 82.5 -137.5 {name=c12 dir=out}
T {c12} 57 -145 0 1 0.12 0.12 {}
L 4 60 -120 80 -120 {}
B 5 77.5 -122.5 82.5 -117.5 {name=c13 dir=out}
T {c13} 57 -125 0 1 0.12 0.12 {}
L 4 60 -100 80 -100 {}
B 5 77.5 -102.5 82.5 -97.5 {name=c14 dir=out}
T {c14} 57 -105 0 1 0.12 0.12 {}
L 4 60 -80 80 -80 {}
B 5 77.5 -82.5 82.5 -77.5 {name=c15 dir=out}
T {c15} 57 -85 0 1 0.12 0.12 {}
L 4 60 -60 80 -60 {}
B 5 77.5 -62.5 82.5 -57.5 {name=c16 dir=out}
T {c16} 57 -65 0 1 0.12 0.12 {}
L 4 60 -40 80 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=c17 dir=out}
T {c17} 57 -45 0 1 0.12 0.12 {}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=c18 dir=out}
T {c18} 57 -25 0 1 0.12 0.12 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=c19 dir=out}
T {c19} 57 -5 0 1 0.12 0.12 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=c20 dir=out}
T {c20} 57 15 0 1 0.12 0.12 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=c21 dir=out}
T {c21} 57 35 0 1 0.12 0.12 {}
L 4 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=c22 dir=out}
T {c22} 57 55 0 1 0.12 0.12 {}
L 4 60 80 80 80 {}
B 5 77.5 77.5 82.5 82.5 {name=c23 dir=out}
T {c23} 57 75 0 1 0.12 0.12 {}
L 4 60 100 80 100 {}
B 5 77.5 97.5 82.5 102.5 {name=c24 dir=out}
T {c24} 57 95 0 1 0.12 0.12 {}
L 4 60 120 80 120 {}
B 5 77.5 117.5 82.5 122.5 {name=c25 dir=out}
T {c25} 57 115 0 1 0.12 0.12 {}
L 4 60 140 80 140 {}
B 5 77.5 137.5 82.5 142.5 {name=c26 dir=out}
T {c26} 57 135 0 1 0.12 0.12 {}
L 4 60 160 80 160 {}
B 5 77.5 157.5 82.5 162.5 {name=c27 dir=out}
T {c27} 57 155 0 1 0.12 0.12 {}
L 4 60 180 80 180 {}
B 5 77.5 177.5 82.5 182.5 {name=c28 dir=out}
T {c28} 57 175 0 1 0.12 0.12 {}
L 4 60 200 80 200 {}
B 5 77.5 197.5 82.5 202.5 {name=c29 dir=out}
T {c29} 57 195 0 1 0.12 0.12 {}
L 4 60 220 80 220 {}
B 5 77.5 217.5 82.5 222.5 {name=c30 dir=out}
T {c30} 57 215 0 1 0.12 0.12 {}
L 4 60 240 80 240 {}
B 5 77.5 237.5 82.5 242.5 {name=c31 dir=out}
T {c31} 57 235 0 1 0.12 0.12 {}
L 4 60 260 80 260 {}
B 5 77.5 257.5 82.5 262.5 {name=c32 dir=out}
T {c32} 57 255 0 1 0.12 0.12 {}
L 4 60 280 80 280 {}
B 5 77.5 277.5 82.5 282.5 {name=c33 dir=out}
T {c33} 57 275 0 1 0.12 0.12 {}
L 4 60 300 80 300 {}
B 5 77.5 297.5 82.5 302.5 {name=c34 dir=out}
T {c34} 57 295 0 1 0.12 0.12 {}
L 4 60 320 80 320 {}
B 5 77.5 317.5 82.5 322.5 {name=c35 dir=out}
T {c35} 57 315 0 1 0.12 0.12 {}
L 4 60 340 80 340 {}
B 5 77.5 337.5 82.5 342.5 {name=c36 dir=out}
T {c36} 57 335 0 1 0.12 0.12 {}
L 4 60 360 80 360 {}
B 5 77.5 357.5 82.5 362.5 {name=c37 dir=out}
T {c37} 57 355 0 1 0.12 0.12 {}
T {@symname} -55 385 0 0 0.2 0.2 {}
T {@name} 62 -400 0 0 0.2 0.2 {}
