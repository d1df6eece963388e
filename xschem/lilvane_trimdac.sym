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
L 4 -80 -110 80 -110 {}
L 4 80 -110 80 130 {}
L 4 80 130 -80 130 {}
L 4 -80 130 -80 -110 {}
L 4 -100 -90 -80 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=vdd dir=inout}
L 4 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=vss dir=inout}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vbp dir=in}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vcasp dir=in}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=trim0 dir=in}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=trim1 dir=in}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=trim2 dir=in}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=trim3 dir=in}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=trim4 dir=in}
L 4 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=test dir=in}
L 4 80 -90 100 -90 {}
B 5 97.5 -92.5 102.5 -87.5 {name=foldp dir=inout}
L 4 80 -70 100 -70 {}
B 5 97.5 -72.5 102.5 -67.5 {name=foldn dir=inout}
L 4 80 -50 100 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=gatep dir=inout}
L 4 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=gaten dir=inout}
T {@symname} -60 -135 0 0 0.25 0.25 {}
T {@name} -60 135 0 0 0.25 0.25 {}
T {vdd} -75 -97 0 0 0.2 0.2 {}
T {vss} -75 -77 0 0 0.2 0.2 {}
T {vbp} -75 -57 0 0 0.2 0.2 {}
T {vcasp} -75 -37 0 0 0.2 0.2 {}
T {trim0} -75 -17 0 0 0.2 0.2 {}
T {trim1} -75 3 0 0 0.2 0.2 {}
T {trim2} -75 23 0 0 0.2 0.2 {}
T {trim3} -75 43 0 0 0.2 0.2 {}
T {trim4} -75 63 0 0 0.2 0.2 {}
T {test} -75 83 0 0 0.2 0.2 {}
T {foldp} 75 -97 0 1 0.2 0.2 {}
T {foldn} 75 -77 0 1 0.2 0.2 {}
T {gatep} 75 -57 0 1 0.2 0.2 {}
T {gaten} 75 -37 0 1 0.2 0.2 {}
