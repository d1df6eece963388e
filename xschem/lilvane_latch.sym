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
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vdd dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vss dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=clk dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=ap dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=an dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=lp dir=out}
B 5 97.5 17.5 102.5 22.5 {name=ln dir=out}
T {@symname} -60 -85 0 0 0.25 0.25 {}
T {@name} -60 65 0 0 0.25 0.25 {}
T {vdd} -75 -47 0 0 0.2 0.2 {}
T {vss} -75 -27 0 0 0.2 0.2 {}
T {clk} -75 -7 0 0 0.2 0.2 {}
T {ap} -75 13 0 0 0.2 0.2 {}
T {an} -75 33 0 0 0.2 0.2 {}
T {lp} 75 -27 0 1 0.2 0.2 {}
T {ln} 75 13 0 1 0.2 0.2 {}
