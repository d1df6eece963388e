v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -1260 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -480 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -1040 0 0 {name=p3 lab=vip}
C {devices/ipin.sym} 0 -980 0 0 {name=p4 lab=vin}
C {devices/opin.sym} 1640 -1000 0 0 {name=p5 lab=ap}
C {devices/opin.sym} 1640 -1060 0 0 {name=p6 lab=an}
C {devices/iopin.sym} 0 -780 0 1 {name=p7 lab=foldp}
C {devices/iopin.sym} 0 -740 0 1 {name=p8 lab=foldn}
C {devices/ipin.sym} 0 -940 0 0 {name=p9 lab=vbp}
C {devices/ipin.sym} 0 -900 0 0 {name=p10 lab=vbl}
C {devices/ipin.sym} 0 -860 0 0 {name=p11 lab=vcasn}
C {devices/ipin.sym} 0 -820 0 0 {name=p12 lab=equalize}
C {devices/iopin.sym} 0 -700 0 1 {name=p13 lab=gatep}
C {devices/iopin.sym} 0 -660 0 1 {name=p14 lab=gaten}
T {Tail. 100 uA, ten bias diodes.
W/L 160 leaves 0.24 V of margin
at vcm 0.6, ss and -40 C.} 600 -1245 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet3_01v8.sym} 460 -1180 0 0 {name=M0
W=160
L=1
nf=20
mult=1
body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -1180 0 0 {name=l1 lab=vbp}
T {Fixed loads, 15 uA. The cascode current
spans 19 to 33 uA over corners, so the
common-mode loads carry 4 to 16 uA
and stay in range.} 920 -1345 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 960 -1180 0 0 {name=M7
W=26
L=3
nf=6
mult=1
body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 940 -1180 0 0 {name=l2 lab=vbl}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1540 -1180 0 1 {name=M8
W=26
L=3
nf=6
mult=1
body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 -1180 0 1 {name=l3 lab=vbl}
T {Common-mode loads. Small gate area, so the
resistor midpoint is lightly loaded and the loop
keeps 60 degrees with no capacitor across R.} 1260 -1345 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1190 -1180 0 1 {name=M9
W=10
L=1.25
nf=2
mult=1
body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1310 -1180 0 0 {name=M10
W=10
L=1.25
nf=2
mult=1
body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 1170 -1070 0 1 {name=R1
W=0.35
L=21
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1190 -1070 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1330 -1070 0 0 {name=R2
W=0.35
L=21
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1310 -1070 0 0 {name=l5 lab=vss}
T {About 20 kohm each.
Gain Gm R about 30.} 1090 -990 0 0 0.25 0.25 {}
T {Input pair. L 0.5 and 90 um2 per half device
for 1.24 mV of pair offset, about 25 uA per half.
Wells on vdd. The body effect lifts the common
source, which keeps the b halves 55 mV above
saturation at fs, 85 C and vcm 0.3.} 20 -1245 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 820 -1040 0 0 {name=M1a
W=180
L=0.5
nf=18
mult=1
body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 800 -1040 0 0 {name=l6 lab=vip}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 140 -1040 0 0 {name=M1b
W=180
L=0.5
nf=18
mult=1
body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 380 -1040 0 1 {name=M2a
W=180
L=0.5
nf=18
mult=1
body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 580 -1040 0 0 {name=M2b
W=180
L=0.5
nf=18
mult=1
body=vdd
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -990 0 0 {name=l7 lab=vin}
T {Cascodes. M11 and M12 run at the density of M5
and M6, so the diode drains sit at the folding-node voltage.} 900 -815 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 960 -930 0 0 {name=M5
W=10
L=0.5
nf=2
mult=1
body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 940 -930 0 0 {name=l8 lab=vcasn}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1540 -930 0 1 {name=M6
W=10
L=0.5
nf=2
mult=1
body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 -930 0 1 {name=l9 lab=vcasn}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 140 -680 0 0 {name=M11
W=6.4
L=0.5
nf=1
mult=1
body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -680 0 0 {name=l10 lab=vcasn}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 580 -680 0 0 {name=M12
W=6.4
L=0.5
nf=1
mult=1
body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 560 -680 0 0 {name=l11 lab=vcasn}
T {K = 3 mirrors. W/L 80 puts each diode about 70 mV
lower than 16 / 1 did, for the b halves of the input
pair. 39 um2 per diode gives 1.24 mV of offset and a
diode time constant near 2.3 ns, short enough to
recover in the 10 ns after equalization.} 20 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 180 -560 0 1 {name=M3b
W=56
L=0.7
nf=4
mult=1
body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 340 -560 0 0 {name=M3a
W=168
L=0.7
nf=12
mult=1
body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 820 -560 0 0 {name=M4a
W=168
L=0.7
nf=12
mult=1
body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 620 -560 0 1 {name=M4b
W=56
L=0.7
nf=4
mult=1
body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {Equalizer. From the latch decision to the end of the
evaluation, M15 shorts the mirror diodes and M16 the
folding nodes, so a large input leaves no memory in
the slow diode nodes. Both are needed. Each switch
puts its charge on both sides alike.} 440 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet3_01v8.sym} 480 -810 0 0 {name=M15
W=2
L=0.15
nf=1
mult=1
body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -810 0 0 {name=l12 lab=equalize}
C {sky130_fd_pr/nfet3_01v8.sym} 720 -850 0 0 {name=M16
W=2
L=0.15
nf=1
mult=1
body=vss
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -850 0 0 {name=l13 lab=equalize}
C {devices/lab_wire.sym} 480 -1100 0 0 {name=l14 lab=source}
C {devices/lab_wire.sym} 270 -860 0 0 {name=l15 lab=gatep}
C {devices/lab_wire.sym} 710 -740 0 0 {name=l16 lab=gaten}
C {devices/lab_wire.sym} 160 -620 0 0 {name=l17 lab=dropp}
C {devices/lab_wire.sym} 600 -620 0 0 {name=l18 lab=dropn}
C {devices/lab_wire.sym} 360 -900 0 0 {name=l19 lab=foldp}
C {devices/lab_wire.sym} 840 -840 0 1 {name=l20 lab=foldn}
C {devices/lab_wire.sym} 1250 -1110 0 0 {name=l21 lab=cm}
N 0 -1260 480 -1260 {}
N 480 -1260 980 -1260 {}
N 980 -1260 1170 -1260 {}
N 1170 -1260 1330 -1260 {}
N 1330 -1260 1520 -1260 {}
N 480 -1260 480 -1210 {}
N 980 -1260 980 -1210 {}
N 1170 -1260 1170 -1210 {}
N 1330 -1260 1330 -1210 {}
N 1520 -1260 1520 -1210 {}
N 480 -1150 480 -1100 {}
N 160 -1100 360 -1100 {}
N 360 -1100 480 -1100 {}
N 480 -1100 600 -1100 {}
N 600 -1100 840 -1100 {}
N 160 -1100 160 -1070 {}
N 360 -1100 360 -1070 {}
N 600 -1100 600 -1070 {}
N 840 -1100 840 -1070 {}
N 0 -1040 120 -1040 {}
N 400 -1040 480 -1040 {}
N 480 -1040 560 -1040 {}
N 480 -1040 480 -990 {}
N 160 -1010 160 -860 {}
N 160 -860 160 -710 {}
N 160 -860 270 -860 {}
N 270 -860 500 -860 {}
N 500 -860 500 -840 {}
N 270 -860 270 -560 {}
N 200 -560 270 -560 {}
N 270 -560 320 -560 {}
N 160 -650 160 -620 {}
N 160 -620 160 -590 {}
N 360 -1010 360 -900 {}
N 360 -900 360 -590 {}
N 360 -900 740 -900 {}
N 740 -900 980 -900 {}
N 740 -900 740 -880 {}
N 500 -780 500 -760 {}
N 500 -760 600 -760 {}
N 600 -1010 600 -760 {}
N 600 -760 600 -740 {}
N 600 -740 600 -710 {}
N 600 -740 710 -740 {}
N 710 -740 710 -560 {}
N 640 -560 710 -560 {}
N 710 -560 800 -560 {}
N 600 -650 600 -620 {}
N 600 -620 600 -590 {}
N 840 -1010 840 -840 {}
N 840 -840 840 -800 {}
N 840 -800 840 -590 {}
N 740 -820 740 -800 {}
N 740 -800 840 -800 {}
N 840 -840 1520 -840 {}
N 1520 -840 1520 -900 {}
N 0 -480 160 -480 {}
N 160 -480 360 -480 {}
N 360 -480 600 -480 {}
N 600 -480 840 -480 {}
N 160 -530 160 -480 {}
N 360 -530 360 -480 {}
N 600 -530 600 -480 {}
N 840 -530 840 -480 {}
N 980 -1150 980 -1120 {}
N 980 -1120 1170 -1120 {}
N 980 -1120 980 -1000 {}
N 980 -1000 980 -960 {}
N 980 -1000 1640 -1000 {}
N 1170 -1150 1170 -1120 {}
N 1170 -1120 1170 -1100 {}
N 1330 -1150 1330 -1120 {}
N 1330 -1120 1330 -1100 {}
N 1330 -1120 1520 -1120 {}
N 1520 -1150 1520 -1120 {}
N 1520 -1120 1520 -1060 {}
N 1520 -1060 1520 -960 {}
N 1520 -1060 1640 -1060 {}
N 1210 -1180 1250 -1180 {}
N 1250 -1180 1290 -1180 {}
N 1250 -1180 1250 -1110 {}
N 1250 -1110 1250 -1040 {}
N 1170 -1040 1250 -1040 {}
N 1250 -1040 1330 -1040 {}
