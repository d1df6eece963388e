v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vdd dir=inout}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vss dir=inout}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ibias dir=inout}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vbp dir=out}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vbl dir=out}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=vcasn dir=out}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=vcasp dir=out}
T {@symname} -60 -85 0 0 0.25 0.25 {}
T {@name} -60 65 0 0 0.25 0.25 {}
T {vdd} -75 -47 0 0 0.2 0.2 {}
T {vss} -75 -27 0 0 0.2 0.2 {}
T {ibias} -75 -7 0 0 0.2 0.2 {}
T {vbp} 75 -47 0 1 0.2 0.2 {}
T {vbl} 75 -27 0 1 0.2 0.2 {}
T {vcasn} 75 -7 0 1 0.2 0.2 {}
T {vcasp} 75 13 0 1 0.2 0.2 {}
