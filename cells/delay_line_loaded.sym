v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -400 0 -380 0 {}
L 4 380 0 400 0 {}
L 4 -20 -40 -20 -60 {}
L 4 20 -40 20 -60 {}
B 4 -380 -40 380 40 {}
B 5 -402.5 -2.5 -397.5 2.5 {name=in dir=in}
B 5 397.5 -2.5 402.5 2.5 {name=out dir=out}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vdd dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=vss dir=inout}
L 4 -360 40 -360 60 {}
B 5 -362.5 57.5 -357.5 62.5 {name=c1 dir=in}
T {c1} -357 43 3 1 0.1 0.1 {}
L 4 -340 40 -340 60 {}
B 5 -342.5 57.5 -337.5 62.5 {name=c2 dir=in}
T {c2} -337 43 3 1 0.1 0.1 {}
L 4 -320 40 -320 60 {}
B 5 -322.5 57.5 -317.5 62.5 {name=c3 dir=in}
T {c3} -317 43 3 1 0.1 0.1 {}
L 4 -300 40 -300 60 {}
B 5 -302.5 57.5 -297.5 62.5 {name=c4 dir=in}
T {c4} -297 43 3 1 0.1 0.1 {}
L 4 -280 40 -280 60 {}
B 5 -282.5 57.5 -277.5 62.5 {name=c5 dir=in}
T {c5} -277 43 3 1 0.1 0.1 {}
L 4 -260 40 -260 60 {}
B 5 -262.5 57.5 -257.5 62.5 {name=c6 dir=in}
T {c6} -257 43 3 1 0.1 0.1 {}
L 4 -240 40 -240 60 {}
B 5 -242.5 57.5 -237.5 62.5 {name=c7 dir=in}
T {c7} -237 43 3 1 0.1 0.1 {}
L 4 -220 40 -220 60 {}
B 5 -222.5 57.5 -217.5 62.5 {name=c8 dir=in}
T {c8} -217 43 3 1 0.1 0.1 {}
L 4 -200 40 -200 60 {}
B 5 -202.5 57.5 -197.5 62.5 {name=c9 dir=in}
T {c9} -197 43 3 1 0.1 0.1 {}
L 4 -180 40 -180 60 {}
B 5 -182.5 57.5 -177.5 62.5 {name=c10 dir=in}
T {c10} -177 43 3 1 0.1 0.1 {}
L 4 -160 40 -160 60 {}
B 5 -162.5 57.5 -157.5 62.5 {name=c11 dir=in}
T {c11} -157 43 3 1 0.1 0.1 {}
L 4 -140 40 -140 60 {}
B 5 -142.5 57.5 -137.5 62.5 {name=c12 dir=in}
T {c12} -137 43 3 1 0.1 0.1 {}
L 4 -120 40 -120 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=c13 dir=in}
T {c13} -117 43 3 1 0.1 0.1 {}
L 4 -100 40 -100 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=c14 dir=in}
T {c14} -97 43 3 1 0.1 0.1 {}
L 4 -80 40 -80 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=c15 dir=in}
T {c15} -77 43 3 1 0.1 0.1 {}
L 4 -60 40 -60 60 {}
B 5 -62.5 57.5 -57.5 62.5 {name=c16 dir=in}
T {c16} -57 43 3 1 0.1 0.1 {}
L 4 -40 40 -40 60 {}
B 5 -42.5 57.5 -37.5 62.5 {name=c17 dir=in}
T {c17} -37 43 3 1 0.1 0.1 {}
L 4 -20 40 -20 60 {}
B 5 -22.5 57.5 -17.5 62.5 {name=c18 dir=in}
T {c18} -17 43 3 1 0.1 0.1 {}
L 4 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=c19 dir=in}
T {c19} 3 43 3 1 0.1 0.1 {}
L 4 20 40 20 60 {}
B 5 17.5 57.5 22.5 62.5 {name=c20 dir=in}
T {c20} 23 43 3 1 0.1 0.1 {}
L 4 40 40 40 60 {}
B 5 37.5 57.5 42.5 62.5 {name=c21 dir=in}
T {c21} 43 43 3 1 0.1 0.1 {}
L 4 60 40 60 60 {}
B 5 57.5 57.5 62.5 62.5 {name=c22 dir=in}
T {c22} 63 43 3 1 0.1 0.1 {}
L 4 80 40 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=c23 dir=in}
T {c23} 83 43 3 1 0.1 0.1 {}
L 4 100 40 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=c24 dir=in}
T {c24} 103 43 3 1 0.1 0.1 {}
L 4 120 40 120 60 {}
B 5 117.5 57.5 122.5 62.5 {name=c25 dir=in}
T {c25} 123 43 3 1 0.1 0.1 {}
L 4 140 40 140 60 {}
B 5 137.5 57.5 142.5 62.5 {name=c26 dir=in}
T {c26} 143 43 3 1 0.1 0.1 {}
L 4 160 40 160 60 {}
B 5 157.5 57.5 162.5 62.5 {name=c27 dir=in}
T {c27} 163 43 3 1 0.1 0.1 {}
L 4 180 40 180 60 {}
B 5 177.5 57.5 182.5 62.5 {name=c28 dir=in}
T {c28} 183 43 3 1 0.1 0.1 {}
L 4 200 40 200 60 {}
B 5 197.5 57.5 202.5 62.5 {name=c29 dir=in}
T {c29} 203 43 3 1 0.1 0.1 {}
L 4 220 40 220 60 {}
B 5 217.5 57.5 222.5 62.5 {name=c30 dir=in}
T {c30} 223 43 3 1 0.1 0.1 {}
L 4 240 40 240 60 {}
B 5 237.5 57.5 242.5 62.5 {name=c31 dir=in}
T {c31} 243 43 3 1 0.1 0.1 {}
L 4 260 40 260 60 {}
B 5 257.5 57.5 262.5 62.5 {name=c32 dir=in}
T {c32} 263 43 3 1 0.1 0.1 {}
L 4 280 40 280 60 {}
B 5 277.5 57.5 282.5 62.5 {name=c33 dir=in}
T {c33} 283 43 3 1 0.1 0.1 {}
L 4 300 40 300 60 {}
B 5 297.5 57.5 302.5 62.5 {name=c34 dir=in}
T {c34} 303 43 3 1 0.1 0.1 {}
L 4 320 40 320 60 {}
B 5 317.5 57.5 322.5 62.5 {name=c35 dir=in}
T {c35} 323 43 3 1 0.1 0.1 {}
L 4 340 40 340 60 {}
B 5 337.5 57.5 342.5 62.5 {name=c36 dir=in}
T {c36} 343 43 3 1 0.1 0.1 {}
L 4 360 40 360 60 {}
B 5 357.5 57.5 362.5 62.5 {name=c37 dir=in}
T {c37} 363 43 3 1 0.1 0.1 {}
T {@symname} -375 -35 0 0 0.2 0.2 {}
T {@name} 382 -32 0 0 0.2 0.2 {}
T {in} -377 -5 0 0 0.15 0.15 {}
T {out} 377 -5 0 1 0.15 0.15 {}
T {vdd} -27 -37 0 0 0.15 0.15 {}
T {vss} 13 -37 0 0 0.15 0.15 {}
