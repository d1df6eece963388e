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
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -100 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vdd dir=inout}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vss dir=inout}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vip dir=in}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vin dir=in}
L 4 80 -80 100 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=ap dir=out}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=an dir=out}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=foldp dir=inout}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=foldn dir=inout}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=vbp dir=in}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=vbl dir=in}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=vcasn dir=in}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=equalize dir=in}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=gatep dir=inout}
L 4 80 100 100 100 {}
B 5 97.5 97.5 102.5 102.5 {name=gaten dir=inout}
T {@symname} -60 -125 0 0 0.25 0.25 {}
T {@name} -60 145 0 0 0.25 0.25 {}
T {vdd} -75 -87 0 0 0.2 0.2 {}
T {vss} -75 -67 0 0 0.2 0.2 {}
T {vip} -75 -47 0 0 0.2 0.2 {}
T {vin} -75 -27 0 0 0.2 0.2 {}
T {ap} 75 -87 0 1 0.2 0.2 {}
T {an} 75 -67 0 1 0.2 0.2 {}
T {foldp} 75 -47 0 1 0.2 0.2 {}
T {foldn} 75 -27 0 1 0.2 0.2 {}
T {vbp} 75 -7 0 1 0.2 0.2 {}
T {vbl} 75 13 0 1 0.2 0.2 {}
T {vcasn} 75 33 0 1 0.2 0.2 {}
T {equalize} 75 53 0 1 0.2 0.2 {}
T {gatep} 75 73 0 1 0.2 0.2 {}
T {gaten} 75 93 0 1 0.2 0.2 {}
