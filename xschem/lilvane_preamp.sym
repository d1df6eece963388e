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
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
L 4 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=vdd dir=inout}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vss dir=inout}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vip dir=in}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vin dir=in}
L 4 80 -70 100 -70 {}
B 5 97.5 -72.5 102.5 -67.5 {name=ap dir=out}
L 4 80 -50 100 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=an dir=out}
L 4 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=foldp dir=inout}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=foldn dir=inout}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=vbp dir=in}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=vbl dir=in}
L 4 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=vcasn dir=in}
T {@symname} -60 -115 0 0 0.25 0.25 {}
T {@name} -60 95 0 0 0.25 0.25 {}
T {vdd} -75 -77 0 0 0.2 0.2 {}
T {vss} -75 -57 0 0 0.2 0.2 {}
T {vip} -75 -37 0 0 0.2 0.2 {}
T {vin} -75 -17 0 0 0.2 0.2 {}
T {ap} 75 -77 0 1 0.2 0.2 {}
T {an} 75 -57 0 1 0.2 0.2 {}
T {foldp} 75 -37 0 1 0.2 0.2 {}
T {foldn} 75 -17 0 1 0.2 0.2 {}
T {vbp} 75 3 0 1 0.2 0.2 {}
T {vbl} 75 23 0 1 0.2 0.2 {}
T {vcasn} 75 43 0 1 0.2 0.2 {}
