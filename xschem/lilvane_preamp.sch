v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -900 -800 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -900 -770 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -900 -740 0 0 {name=p3 lab=vip}
C {devices/ipin.sym} -900 -710 0 0 {name=p4 lab=vin}
C {devices/opin.sym} -900 -680 0 0 {name=p5 lab=ap}
C {devices/opin.sym} -900 -650 0 0 {name=p6 lab=an}
C {devices/iopin.sym} -900 -620 0 0 {name=p7 lab=foldp}
C {devices/iopin.sym} -900 -590 0 0 {name=p8 lab=foldn}
C {devices/ipin.sym} -900 -560 0 0 {name=p9 lab=vbp}
C {devices/ipin.sym} -900 -530 0 0 {name=p10 lab=vbl}
C {devices/ipin.sym} -900 -500 0 0 {name=p11 lab=vcasn}
C {devices/ipin.sym} -900 -470 0 0 {name=p12 lab=equalize}
T {Tail} -600 -920 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -800 0 0 {name=M0
W=160
L=1
nf=20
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
C {devices/lab_pin.sym} -620 -800 0 0 {name=l1 lab=vbp}
C {devices/lab_pin.sym} -580 -830 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -580 -800 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -580 -770 0 1 {name=l4 lab=source}
T {100 uA, ten bias diodes. W/L 160 leaves
0.24 V of margin at vcm 0.6, ss and -40 C.} -600 -740 0 0 0.25 0.25 {}
T {Loads} 200 -920 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -800 0 0 {name=M7
W=26
L=3
nf=6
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
C {devices/lab_pin.sym} 180 -800 0 0 {name=l5 lab=vbl}
C {devices/lab_pin.sym} 220 -830 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 220 -800 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 220 -770 0 1 {name=l8 lab=ap}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -800 0 0 {name=M8
W=26
L=3
nf=6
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
C {devices/lab_pin.sym} 380 -800 0 0 {name=l9 lab=vbl}
C {devices/lab_pin.sym} 420 -830 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 420 -800 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 420 -770 0 1 {name=l12 lab=an}
T {Fixed part, 15 uA. The cascode current spans
19 to 33 uA over corners, so the common-mode
parts carry 4 to 16 uA and stay in range.} 200 -740 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -800 0 0 {name=M9
W=10
L=1.25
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
C {devices/lab_pin.sym} 580 -800 0 0 {name=l13 lab=cm}
C {devices/lab_pin.sym} 620 -830 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 620 -800 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 620 -770 0 1 {name=l16 lab=ap}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -800 0 0 {name=M10
W=10
L=1.25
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
C {devices/lab_pin.sym} 780 -800 0 0 {name=l17 lab=cm}
C {devices/lab_pin.sym} 820 -830 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 820 -800 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 820 -770 0 1 {name=l20 lab=an}
T {Common-mode part. Small gate area, so the
resistor midpoint is lightly loaded and the loop
keeps 60 degrees with no capacitor across R.} 600 -740 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -800 0 0 {name=R1
W=0.35
L=21
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -830 0 1 {name=l21 lab=ap}
C {devices/lab_pin.sym} 1000 -770 0 1 {name=l22 lab=cm}
C {devices/lab_pin.sym} 980 -800 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 -650 0 0 {name=R2
W=0.35
L=21
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -680 0 1 {name=l24 lab=an}
C {devices/lab_pin.sym} 1000 -620 0 1 {name=l25 lab=cm}
C {devices/lab_pin.sym} 980 -650 0 0 {name=l26 lab=vss}
T {About 20 kohm each.
Gain Gm R about 30.} 1050 -720 0 0 0.25 0.25 {}
T {Input pair} -600 -580 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -450 0 0 {name=M1a
W=180
L=0.5
nf=18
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
C {devices/lab_pin.sym} -620 -450 0 0 {name=l27 lab=vip}
C {devices/lab_pin.sym} -580 -480 0 1 {name=l28 lab=source}
C {devices/lab_pin.sym} -580 -450 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} -580 -420 0 1 {name=l30 lab=foldn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -450 0 0 {name=M1b
W=180
L=0.5
nf=18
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
C {devices/lab_pin.sym} -420 -450 0 0 {name=l31 lab=vip}
C {devices/lab_pin.sym} -380 -480 0 1 {name=l32 lab=source}
C {devices/lab_pin.sym} -380 -450 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -380 -420 0 1 {name=l34 lab=gatep}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -450 0 0 {name=M2a
W=180
L=0.5
nf=18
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
C {devices/lab_pin.sym} -220 -450 0 0 {name=l35 lab=vin}
C {devices/lab_pin.sym} -180 -480 0 1 {name=l36 lab=source}
C {devices/lab_pin.sym} -180 -450 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} -180 -420 0 1 {name=l38 lab=foldp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -450 0 0 {name=M2b
W=180
L=0.5
nf=18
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
C {devices/lab_pin.sym} -20 -450 0 0 {name=l39 lab=vin}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l40 lab=source}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l42 lab=gaten}
T {L 0.5 and 90 um2 per half device for 1.24 mV of pair offset.
About 25 uA per half. Wells on vdd: the body effect lifts the
common source, which keeps the b halves 55 mV above
saturation at fs, 85 C and 0.3 V of input common mode.} -600 -390 0 0 0.25 0.25 {}
T {Cascodes} 300 -580 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -450 0 0 {name=M5
W=10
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
C {devices/lab_pin.sym} 280 -450 0 0 {name=l43 lab=vcasn}
C {devices/lab_pin.sym} 320 -480 0 1 {name=l44 lab=ap}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l46 lab=foldp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -450 0 0 {name=M6
W=10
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
C {devices/lab_pin.sym} 480 -450 0 0 {name=l47 lab=vcasn}
C {devices/lab_pin.sym} 520 -480 0 1 {name=l48 lab=an}
C {devices/lab_pin.sym} 520 -450 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 520 -420 0 1 {name=l50 lab=foldn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -450 0 0 {name=M11
W=6.4
L=0.5
nf=1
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
C {devices/lab_pin.sym} 680 -450 0 0 {name=l51 lab=vcasn}
C {devices/lab_pin.sym} 720 -480 0 1 {name=l52 lab=gatep}
C {devices/lab_pin.sym} 720 -450 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 720 -420 0 1 {name=l54 lab=dropp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -450 0 0 {name=M12
W=6.4
L=0.5
nf=1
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
C {devices/lab_pin.sym} 880 -450 0 0 {name=l55 lab=vcasn}
C {devices/lab_pin.sym} 920 -480 0 1 {name=l56 lab=gaten}
C {devices/lab_pin.sym} 920 -450 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 920 -420 0 1 {name=l58 lab=dropn}
T {M11 and M12 run at the density of M5 and M6,
so the diode drains sit at the folding-node voltage.} 300 -390 0 0 0.25 0.25 {}
T {K = 3 mirrors} -600 -250 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 -120 0 0 {name=M3b
W=56
L=0.7
nf=4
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
C {devices/lab_pin.sym} -620 -120 0 0 {name=l59 lab=gatep}
C {devices/lab_pin.sym} -580 -150 0 1 {name=l60 lab=dropp}
C {devices/lab_pin.sym} -580 -120 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} -580 -90 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 -120 0 0 {name=M3a
W=168
L=0.7
nf=12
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
C {devices/lab_pin.sym} -420 -120 0 0 {name=l63 lab=gatep}
C {devices/lab_pin.sym} -380 -150 0 1 {name=l64 lab=foldp}
C {devices/lab_pin.sym} -380 -120 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} -380 -90 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -120 0 0 {name=M4a
W=168
L=0.7
nf=12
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
C {devices/lab_pin.sym} -220 -120 0 0 {name=l67 lab=gaten}
C {devices/lab_pin.sym} -180 -150 0 1 {name=l68 lab=foldn}
C {devices/lab_pin.sym} -180 -120 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} -180 -90 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -120 0 0 {name=M4b
W=56
L=0.7
nf=4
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
C {devices/lab_pin.sym} -20 -120 0 0 {name=l71 lab=gaten}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l72 lab=dropn}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l74 lab=vss}
T {W/L 80 puts each diode about 70 mV lower than 16 / 1 did,
for the b halves of the input pair. 39 um2 per diode gives
1.24 mV of offset and a diode time constant near 2.3 ns,
short enough to recover in the 10 ns after equalization.} -600 -60 0 0 0.25 0.25 {}
T {Diode equalizer} 200 -250 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -120 0 0 {name=M15
W=2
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
C {devices/lab_pin.sym} 180 -120 0 0 {name=l75 lab=equalize}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l76 lab=gatep}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l78 lab=gaten}
C {sky130_fd_pr/nfet_01v8.sym} 400 -120 0 0 {name=M16
W=2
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
C {devices/lab_pin.sym} 380 -120 0 0 {name=l79 lab=equalize}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l80 lab=foldp}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l82 lab=foldn}
T {Short the mirror diodes and the folding nodes from the latch
decision to the end of the evaluation, so a large input leaves
no memory in the slow diode nodes. Both are needed. Each switch
puts its charge on both sides alike.} 200 -60 0 0 0.25 0.25 {}
T {Generated by xschem/generate/cells.py} -900 -1000 0 0 0.3 0.3 {}
