v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -900 -1000 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -900 -970 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -900 -940 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} -900 -910 0 0 {name=p4 lab=vcasp}
C {devices/ipin.sym} -900 -880 0 0 {name=p5 lab=trim0}
C {devices/ipin.sym} -900 -850 0 0 {name=p6 lab=trim1}
C {devices/ipin.sym} -900 -820 0 0 {name=p7 lab=trim2}
C {devices/ipin.sym} -900 -790 0 0 {name=p8 lab=trim3}
C {devices/ipin.sym} -900 -760 0 0 {name=p9 lab=trim4}
C {devices/iopin.sym} -900 -730 0 0 {name=p10 lab=foldp}
C {devices/iopin.sym} -900 -700 0 0 {name=p11 lab=foldn}
T {Reference branch} -600 -1120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -1000 0 0 {name=Mreference
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -620 -1000 0 0 {name=l1 lab=vbp}
C {devices/lab_pin.sym} -580 -1030 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -580 -1000 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -580 -970 0 1 {name=l4 lab=reference}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 -850 0 0 {name=Mreferencetop
W=11
L=0.5
nf=11
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -620 -850 0 0 {name=l5 lab=reference}
C {devices/lab_pin.sym} -580 -880 0 1 {name=l6 lab=reference}
C {devices/lab_pin.sym} -580 -850 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -580 -820 0 1 {name=l8 lab=referencestack}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 -850 0 0 {name=Mreferencesinktop
W=2.62
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -420 -850 0 0 {name=l9 lab=reference}
C {devices/lab_pin.sym} -380 -880 0 1 {name=l10 lab=unitgate}
C {devices/lab_pin.sym} -380 -850 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} -380 -820 0 1 {name=l12 lab=sinkstack}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 -700 0 0 {name=Mreferencediode
W=11
L=2
nf=11
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -620 -700 0 0 {name=l13 lab=reference}
C {devices/lab_pin.sym} -580 -730 0 1 {name=l14 lab=referencestack}
C {devices/lab_pin.sym} -580 -700 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} -580 -670 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 -700 0 0 {name=Mreferencesink
W=2.62
L=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -420 -700 0 0 {name=l17 lab=reference}
C {devices/lab_pin.sym} -380 -730 0 1 {name=l18 lab=sinkstack}
C {devices/lab_pin.sym} -380 -700 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} -380 -670 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 -1000 0 0 {name=Mreferenceunit0
W=2.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -220 -1000 0 0 {name=l21 lab=unitgate}
C {devices/lab_pin.sym} -180 -1030 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} -180 -1000 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} -180 -970 0 1 {name=l24 lab=unitgate}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1000 0 0 {name=Mreferenceunit1
W=2.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l25 lab=unitgate}
C {devices/lab_pin.sym} 20 -1030 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 20 -1000 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 -970 0 1 {name=l28 lab=unitgate}
T {One 8 um finger of the tail (1/20), then 2.62:11, then two units.
So I_unit is about I_tail / 170, and the step is 2 I_unit / Gm.
The ratio was set from the clocked trip points at the five corners
for equal margins on range and step. The L 0.5 cascodes hold
both mirror drains alike over supply and corner.} -600 -790 0 0 0.25 0.25 {}
T {Group 0, 1 unit} 260 -1100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1000 0 0 {name=Munit0_0
W=2.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -1000 0 0 {name=l29 lab=unitgate}
C {devices/lab_pin.sym} 320 -1030 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 320 -1000 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 320 -970 0 1 {name=l32 lab=drain0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -820 0 0 {name=Mcascode0
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -820 0 0 {name=l33 lab=vcasp}
C {devices/lab_pin.sym} 320 -850 0 1 {name=l34 lab=drain0}
C {devices/lab_pin.sym} 320 -820 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 320 -790 0 1 {name=l36 lab=steer0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -820 0 0 {name=Mswitchp0
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -820 0 0 {name=l37 lab=trim0}
C {devices/lab_pin.sym} 520 -850 0 1 {name=l38 lab=steer0}
C {devices/lab_pin.sym} 520 -820 0 1 {name=l39 lab=steer0}
C {devices/lab_pin.sym} 520 -790 0 1 {name=l40 lab=foldp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -820 0 0 {name=Mswitchn0
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -820 0 0 {name=l41 lab=trimb0}
C {devices/lab_pin.sym} 720 -850 0 1 {name=l42 lab=steer0}
C {devices/lab_pin.sym} 720 -820 0 1 {name=l43 lab=steer0}
C {devices/lab_pin.sym} 720 -790 0 1 {name=l44 lab=foldn}
C {sky130_fd_pr/pfet_01v8.sym} 900 -820 0 0 {name=Minverterp0
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 880 -820 0 0 {name=l45 lab=trim0}
C {devices/lab_pin.sym} 920 -850 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 920 -820 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 920 -790 0 1 {name=l48 lab=trimb0}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -820 0 0 {name=Minvertern0
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -820 0 0 {name=l49 lab=trim0}
C {devices/lab_pin.sym} 1120 -850 0 1 {name=l50 lab=trimb0}
C {devices/lab_pin.sym} 1120 -820 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1120 -790 0 1 {name=l52 lab=vss}
T {Group 1, 2 units} 260 -740 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -640 0 0 {name=Munit1_0
W=2.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -640 0 0 {name=l53 lab=unitgate}
C {devices/lab_pin.sym} 320 -670 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 320 -640 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 320 -610 0 1 {name=l56 lab=drain1}
C {sky130_fd_pr/pfet_01v8.sym} 500 -640 0 0 {name=Munit1_1
W=2.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -640 0 0 {name=l57 lab=unitgate}
C {devices/lab_pin.sym} 520 -670 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 520 -640 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 520 -610 0 1 {name=l60 lab=drain1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -460 0 0 {name=Mcascode1
W=2
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -460 0 0 {name=l61 lab=vcasp}
C {devices/lab_pin.sym} 320 -490 0 1 {name=l62 lab=drain1}
C {devices/lab_pin.sym} 320 -460 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l64 lab=steer1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -460 0 0 {name=Mswitchp1
W=2
L=0.35
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -460 0 0 {name=l65 lab=trim1}
C {devices/lab_pin.sym} 520 -490 0 1 {name=l66 lab=steer1}
C {devices/lab_pin.sym} 520 -460 0 1 {name=l67 lab=steer1}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l68 lab=foldp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -460 0 0 {name=Mswitchn1
W=2
L=0.35
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -460 0 0 {name=l69 lab=trimb1}
C {devices/lab_pin.sym} 720 -490 0 1 {name=l70 lab=steer1}
C {devices/lab_pin.sym} 720 -460 0 1 {name=l71 lab=steer1}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l72 lab=foldn}
C {sky130_fd_pr/pfet_01v8.sym} 900 -460 0 0 {name=Minverterp1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 880 -460 0 0 {name=l73 lab=trim1}
C {devices/lab_pin.sym} 920 -490 0 1 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 920 -460 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l76 lab=trimb1}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -460 0 0 {name=Minvertern1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -460 0 0 {name=l77 lab=trim1}
C {devices/lab_pin.sym} 1120 -490 0 1 {name=l78 lab=trimb1}
C {devices/lab_pin.sym} 1120 -460 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1120 -430 0 1 {name=l80 lab=vss}
T {Group 2, 4 units} 260 -380 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -280 0 0 {name=Munit2_0
W=2.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -280 0 0 {name=l81 lab=unitgate}
C {devices/lab_pin.sym} 320 -310 0 1 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l84 lab=drain2}
C {sky130_fd_pr/pfet_01v8.sym} 500 -280 0 0 {name=Munit2_1
W=2.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -280 0 0 {name=l85 lab=unitgate}
C {devices/lab_pin.sym} 520 -310 0 1 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l88 lab=drain2}
C {sky130_fd_pr/pfet_01v8.sym} 700 -280 0 0 {name=Munit2_2
W=2.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -280 0 0 {name=l89 lab=unitgate}
C {devices/lab_pin.sym} 720 -310 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 720 -280 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l92 lab=drain2}
C {sky130_fd_pr/pfet_01v8.sym} 900 -280 0 0 {name=Munit2_3
W=2.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 880 -280 0 0 {name=l93 lab=unitgate}
C {devices/lab_pin.sym} 920 -310 0 1 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 920 -280 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l96 lab=drain2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -100 0 0 {name=Mcascode2
W=4
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l97 lab=vcasp}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l98 lab=drain2}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l100 lab=steer2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -100 0 0 {name=Mswitchp2
W=4
L=0.35
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l101 lab=trim2}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l102 lab=steer2}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l103 lab=steer2}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l104 lab=foldp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -100 0 0 {name=Mswitchn2
W=4
L=0.35
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l105 lab=trimb2}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l106 lab=steer2}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l107 lab=steer2}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l108 lab=foldn}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=Minverterp2
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l109 lab=trim2}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l112 lab=trimb2}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=Minvertern2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l113 lab=trim2}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l114 lab=trimb2}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l116 lab=vss}
T {Group 3, 8 units} 2260 -1100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -1000 0 0 {name=Munit3_0
W=2.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 -1000 0 0 {name=l117 lab=unitgate}
C {devices/lab_pin.sym} 2320 -1030 0 1 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 2320 -1000 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 2320 -970 0 1 {name=l120 lab=drain3}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -1000 0 0 {name=Munit3_1
W=2.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2480 -1000 0 0 {name=l121 lab=unitgate}
C {devices/lab_pin.sym} 2520 -1030 0 1 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 2520 -1000 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 2520 -970 0 1 {name=l124 lab=drain3}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -1000 0 0 {name=Munit3_2
W=2.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2680 -1000 0 0 {name=l125 lab=unitgate}
C {devices/lab_pin.sym} 2720 -1030 0 1 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 2720 -1000 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 2720 -970 0 1 {name=l128 lab=drain3}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -1000 0 0 {name=Munit3_3
W=2.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2880 -1000 0 0 {name=l129 lab=unitgate}
C {devices/lab_pin.sym} 2920 -1030 0 1 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 2920 -1000 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 2920 -970 0 1 {name=l132 lab=drain3}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -1000 0 0 {name=Munit3_4
W=2.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3080 -1000 0 0 {name=l133 lab=unitgate}
C {devices/lab_pin.sym} 3120 -1030 0 1 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 3120 -1000 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 3120 -970 0 1 {name=l136 lab=drain3}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -1000 0 0 {name=Munit3_5
W=2.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3280 -1000 0 0 {name=l137 lab=unitgate}
C {devices/lab_pin.sym} 3320 -1030 0 1 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 3320 -1000 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 3320 -970 0 1 {name=l140 lab=drain3}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -1000 0 0 {name=Munit3_6
W=2.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 -1000 0 0 {name=l141 lab=unitgate}
C {devices/lab_pin.sym} 3520 -1030 0 1 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 3520 -1000 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 3520 -970 0 1 {name=l144 lab=drain3}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -1000 0 0 {name=Munit3_7
W=2.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3680 -1000 0 0 {name=l145 lab=unitgate}
C {devices/lab_pin.sym} 3720 -1030 0 1 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 3720 -1000 0 1 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 3720 -970 0 1 {name=l148 lab=drain3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -820 0 0 {name=Mcascode3
W=8
L=0.5
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 -820 0 0 {name=l149 lab=vcasp}
C {devices/lab_pin.sym} 2320 -850 0 1 {name=l150 lab=drain3}
C {devices/lab_pin.sym} 2320 -820 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 2320 -790 0 1 {name=l152 lab=steer3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -820 0 0 {name=Mswitchp3
W=8
L=0.35
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2480 -820 0 0 {name=l153 lab=trim3}
C {devices/lab_pin.sym} 2520 -850 0 1 {name=l154 lab=steer3}
C {devices/lab_pin.sym} 2520 -820 0 1 {name=l155 lab=steer3}
C {devices/lab_pin.sym} 2520 -790 0 1 {name=l156 lab=foldp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -820 0 0 {name=Mswitchn3
W=8
L=0.35
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2680 -820 0 0 {name=l157 lab=trimb3}
C {devices/lab_pin.sym} 2720 -850 0 1 {name=l158 lab=steer3}
C {devices/lab_pin.sym} 2720 -820 0 1 {name=l159 lab=steer3}
C {devices/lab_pin.sym} 2720 -790 0 1 {name=l160 lab=foldn}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -820 0 0 {name=Minverterp3
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2880 -820 0 0 {name=l161 lab=trim3}
C {devices/lab_pin.sym} 2920 -850 0 1 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 2920 -820 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 2920 -790 0 1 {name=l164 lab=trimb3}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -820 0 0 {name=Minvertern3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3080 -820 0 0 {name=l165 lab=trim3}
C {devices/lab_pin.sym} 3120 -850 0 1 {name=l166 lab=trimb3}
C {devices/lab_pin.sym} 3120 -820 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 3120 -790 0 1 {name=l168 lab=vss}
T {Group 4, 16 units} 2260 -740 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -640 0 0 {name=Munit4_0
W=2.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 -640 0 0 {name=l169 lab=unitgate}
C {devices/lab_pin.sym} 2320 -670 0 1 {name=l170 lab=vdd}
C {devices/lab_pin.sym} 2320 -640 0 1 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 2320 -610 0 1 {name=l172 lab=drain4}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -640 0 0 {name=Munit4_1
W=2.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2480 -640 0 0 {name=l173 lab=unitgate}
C {devices/lab_pin.sym} 2520 -670 0 1 {name=l174 lab=vdd}
C {devices/lab_pin.sym} 2520 -640 0 1 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 2520 -610 0 1 {name=l176 lab=drain4}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -640 0 0 {name=Munit4_2
W=2.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2680 -640 0 0 {name=l177 lab=unitgate}
C {devices/lab_pin.sym} 2720 -670 0 1 {name=l178 lab=vdd}
C {devices/lab_pin.sym} 2720 -640 0 1 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 2720 -610 0 1 {name=l180 lab=drain4}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -640 0 0 {name=Munit4_3
W=2.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2880 -640 0 0 {name=l181 lab=unitgate}
C {devices/lab_pin.sym} 2920 -670 0 1 {name=l182 lab=vdd}
C {devices/lab_pin.sym} 2920 -640 0 1 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 2920 -610 0 1 {name=l184 lab=drain4}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -640 0 0 {name=Munit4_4
W=2.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3080 -640 0 0 {name=l185 lab=unitgate}
C {devices/lab_pin.sym} 3120 -670 0 1 {name=l186 lab=vdd}
C {devices/lab_pin.sym} 3120 -640 0 1 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 3120 -610 0 1 {name=l188 lab=drain4}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -640 0 0 {name=Munit4_5
W=2.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3280 -640 0 0 {name=l189 lab=unitgate}
C {devices/lab_pin.sym} 3320 -670 0 1 {name=l190 lab=vdd}
C {devices/lab_pin.sym} 3320 -640 0 1 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 3320 -610 0 1 {name=l192 lab=drain4}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -640 0 0 {name=Munit4_6
W=2.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 -640 0 0 {name=l193 lab=unitgate}
C {devices/lab_pin.sym} 3520 -670 0 1 {name=l194 lab=vdd}
C {devices/lab_pin.sym} 3520 -640 0 1 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 3520 -610 0 1 {name=l196 lab=drain4}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -640 0 0 {name=Munit4_7
W=2.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3680 -640 0 0 {name=l197 lab=unitgate}
C {devices/lab_pin.sym} 3720 -670 0 1 {name=l198 lab=vdd}
C {devices/lab_pin.sym} 3720 -640 0 1 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 3720 -610 0 1 {name=l200 lab=drain4}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -460 0 0 {name=Munit4_8
W=2.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 -460 0 0 {name=l201 lab=unitgate}
C {devices/lab_pin.sym} 2320 -490 0 1 {name=l202 lab=vdd}
C {devices/lab_pin.sym} 2320 -460 0 1 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 2320 -430 0 1 {name=l204 lab=drain4}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -460 0 0 {name=Munit4_9
W=2.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2480 -460 0 0 {name=l205 lab=unitgate}
C {devices/lab_pin.sym} 2520 -490 0 1 {name=l206 lab=vdd}
C {devices/lab_pin.sym} 2520 -460 0 1 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 2520 -430 0 1 {name=l208 lab=drain4}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -460 0 0 {name=Munit4_10
W=2.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2680 -460 0 0 {name=l209 lab=unitgate}
C {devices/lab_pin.sym} 2720 -490 0 1 {name=l210 lab=vdd}
C {devices/lab_pin.sym} 2720 -460 0 1 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 2720 -430 0 1 {name=l212 lab=drain4}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -460 0 0 {name=Munit4_11
W=2.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2880 -460 0 0 {name=l213 lab=unitgate}
C {devices/lab_pin.sym} 2920 -490 0 1 {name=l214 lab=vdd}
C {devices/lab_pin.sym} 2920 -460 0 1 {name=l215 lab=vdd}
C {devices/lab_pin.sym} 2920 -430 0 1 {name=l216 lab=drain4}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -460 0 0 {name=Munit4_12
W=2.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3080 -460 0 0 {name=l217 lab=unitgate}
C {devices/lab_pin.sym} 3120 -490 0 1 {name=l218 lab=vdd}
C {devices/lab_pin.sym} 3120 -460 0 1 {name=l219 lab=vdd}
C {devices/lab_pin.sym} 3120 -430 0 1 {name=l220 lab=drain4}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -460 0 0 {name=Munit4_13
W=2.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3280 -460 0 0 {name=l221 lab=unitgate}
C {devices/lab_pin.sym} 3320 -490 0 1 {name=l222 lab=vdd}
C {devices/lab_pin.sym} 3320 -460 0 1 {name=l223 lab=vdd}
C {devices/lab_pin.sym} 3320 -430 0 1 {name=l224 lab=drain4}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -460 0 0 {name=Munit4_14
W=2.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 -460 0 0 {name=l225 lab=unitgate}
C {devices/lab_pin.sym} 3520 -490 0 1 {name=l226 lab=vdd}
C {devices/lab_pin.sym} 3520 -460 0 1 {name=l227 lab=vdd}
C {devices/lab_pin.sym} 3520 -430 0 1 {name=l228 lab=drain4}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -460 0 0 {name=Munit4_15
W=2.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3680 -460 0 0 {name=l229 lab=unitgate}
C {devices/lab_pin.sym} 3720 -490 0 1 {name=l230 lab=vdd}
C {devices/lab_pin.sym} 3720 -460 0 1 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 3720 -430 0 1 {name=l232 lab=drain4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -280 0 0 {name=Mcascode4
W=16
L=0.5
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 -280 0 0 {name=l233 lab=vcasp}
C {devices/lab_pin.sym} 2320 -310 0 1 {name=l234 lab=drain4}
C {devices/lab_pin.sym} 2320 -280 0 1 {name=l235 lab=vdd}
C {devices/lab_pin.sym} 2320 -250 0 1 {name=l236 lab=steer4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -280 0 0 {name=Mswitchp4
W=16
L=0.35
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2480 -280 0 0 {name=l237 lab=trim4}
C {devices/lab_pin.sym} 2520 -310 0 1 {name=l238 lab=steer4}
C {devices/lab_pin.sym} 2520 -280 0 1 {name=l239 lab=steer4}
C {devices/lab_pin.sym} 2520 -250 0 1 {name=l240 lab=foldp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -280 0 0 {name=Mswitchn4
W=16
L=0.35
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2680 -280 0 0 {name=l241 lab=trimb4}
C {devices/lab_pin.sym} 2720 -310 0 1 {name=l242 lab=steer4}
C {devices/lab_pin.sym} 2720 -280 0 1 {name=l243 lab=steer4}
C {devices/lab_pin.sym} 2720 -250 0 1 {name=l244 lab=foldn}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -280 0 0 {name=Minverterp4
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2880 -280 0 0 {name=l245 lab=trim4}
C {devices/lab_pin.sym} 2920 -310 0 1 {name=l246 lab=vdd}
C {devices/lab_pin.sym} 2920 -280 0 1 {name=l247 lab=vdd}
C {devices/lab_pin.sym} 2920 -250 0 1 {name=l248 lab=trimb4}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -280 0 0 {name=Minvertern4
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3080 -280 0 0 {name=l249 lab=trim4}
C {devices/lab_pin.sym} 3120 -310 0 1 {name=l250 lab=trimb4}
C {devices/lab_pin.sym} 3120 -280 0 1 {name=l251 lab=vss}
C {devices/lab_pin.sym} 3120 -250 0 1 {name=l252 lab=vss}
T {Unit pfet_01v8 2.5 / 6, 15 um2, near 0.47 uA and gm/I 9,
for 1.4 % one-sigma current matching.} 1900 -1120 0 0 0.25 0.25 {}
T {Cascode, switches and inverter scale with the group.
The switch wells sit on steer, so their threshold has no body effect.
Bit high sends the group to foldn, which raises an
and moves the trip point up.} 1300 -300 0 0 0.25 0.25 {}
T {Generated by xschem/generate/cells.py} -900 -1000 0 0 0.3 0.3 {}
