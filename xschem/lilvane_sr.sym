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
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vdd dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vss dir=inout}
B 5 -102.5 7.5 -97.5 12.5 {name=lp dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=ln dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=out}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
B 5 97.5 37.5 102.5 42.5 {name=decided dir=out}
T {@symname} -60 -75 0 0 0.25 0.25 {}
T {@name} -60 55 0 0 0.25 0.25 {}
T {vdd} -75 -37 0 0 0.2 0.2 {}
T {vss} -75 -17 0 0 0.2 0.2 {}
T {lp} -75 3 0 0 0.2 0.2 {}
T {ln} -75 23 0 0 0.2 0.2 {}
T {outp} 75 -27 0 1 0.2 0.2 {}
T {outn} 75 13 0 1 0.2 0.2 {}
T {decided} 75 33 0 1 0.2 0.2 {}
