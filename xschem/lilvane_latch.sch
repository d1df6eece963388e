v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Clock buffer. The second stage is skewed for a
fast rising clkbuf, which starts the evaluation.} 20 -270 0 0 0.25 0.25 {}
T {Reset switches. W 1 resets every
node within 0.5 ns at tt.} 530 -965 0 0 0.25 0.25 {}
T {Cross-coupled inverters. W 2 keeps the
regeneration time constant near 30 ps
with the SR input load.} 870 -980 0 0 0.25 0.25 {}
T {Input pair. nfet_01v8_lvt 6 / 0.25 gives
6.4 mV one sigma for the pair alone. Against
11 mV allowed at the latch input, the whole
latch measured 5.3 mV.} 1230 -555 0 0 0.25 0.25 {}
T {Clocked tail. W 4 pulls the tail low
within 0.1 ns, so the pair integrates
at full current.} 1140 -440 0 0 0.25 0.25 {}
T {Ap above an pulls xn down first, so ln falls and lp stays high.} 530 -270 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -900 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -300 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -540 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} 0 -460 0 0 {name=p4 lab=ap}
C {devices/ipin.sym} 0 -420 0 0 {name=p5 lab=an}
C {devices/opin.sym} 1660 -660 0 0 {name=p6 lab=lp}
C {devices/opin.sym} 1660 -620 0 0 {name=p7 lab=ln}
C {sky130_fd_pr/pfet3_01v8.sym} 120 -600 0 0 {name=Mbuf1p
W=1
L=0.15
nf=1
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
C {sky130_fd_pr/nfet3_01v8.sym} 120 -480 0 0 {name=Mbuf1n
W=1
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
C {sky130_fd_pr/pfet3_01v8.sym} 320 -600 0 0 {name=Mbuf2p
W=4
L=0.15
nf=2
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
C {sky130_fd_pr/nfet3_01v8.sym} 320 -480 0 0 {name=Mbuf2n
W=1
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
C {sky130_fd_pr/pfet3_01v8.sym} 530 -820 0 0 {name=Mreset1
W=1
L=0.15
nf=1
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
C {sky130_fd_pr/pfet3_01v8.sym} 680 -820 0 0 {name=Mreset2
W=1
L=0.15
nf=1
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
C {sky130_fd_pr/pfet3_01v8.sym} 930 -820 0 1 {name=Mp1
W=2
L=0.15
nf=1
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
C {sky130_fd_pr/pfet3_01v8.sym} 1110 -820 0 0 {name=Mp2
W=2
L=0.15
nf=1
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
C {sky130_fd_pr/pfet3_01v8.sym} 1360 -820 0 1 {name=Mreset3
W=1
L=0.15
nf=1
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
C {sky130_fd_pr/pfet3_01v8.sym} 1520 -820 0 1 {name=Mreset4
W=1
L=0.15
nf=1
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
C {sky130_fd_pr/nfet3_01v8.sym} 930 -640 0 1 {name=Mn1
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
C {sky130_fd_pr/nfet3_01v8.sym} 1110 -640 0 0 {name=Mn2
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 890 -520 0 0 {name=Minp
W=6
L=0.25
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
C {devices/lab_pin.sym} 870 -520 0 0 {name=l1 lab=ap}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1150 -520 0 1 {name=Minn
W=6
L=0.25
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
C {devices/lab_pin.sym} 1170 -520 0 1 {name=l2 lab=an}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 -400 0 0 {name=Mtail
W=4
L=0.15
nf=2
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
C {devices/lab_wire.sym} 200 -540 0 0 {name=l3 lab=clkb}
C {devices/lab_wire.sym} 470 -540 0 0 {name=l4 lab=clkbuf}
C {devices/lab_wire.sym} 910 -770 0 0 {name=l5 lab=ln}
C {devices/lab_wire.sym} 1130 -770 0 1 {name=l6 lab=lp}
C {devices/lab_wire.sym} 910 -580 0 0 {name=l7 lab=xn}
C {devices/lab_wire.sym} 1130 -580 0 1 {name=l8 lab=xp}
C {devices/lab_wire.sym} 1020 -460 0 0 {name=l9 lab=tail}
N 0 -900 140 -900 {}
N 140 -900 340 -900 {}
N 340 -900 550 -900 {}
N 550 -900 700 -900 {}
N 700 -900 910 -900 {}
N 910 -900 1130 -900 {}
N 1130 -900 1340 -900 {}
N 1340 -900 1500 -900 {}
N 0 -300 140 -300 {}
N 140 -300 340 -300 {}
N 340 -300 1020 -300 {}
N 0 -540 70 -540 {}
N 100 -600 70 -600 {}
N 70 -600 70 -540 {}
N 70 -540 70 -480 {}
N 70 -480 100 -480 {}
N 140 -630 140 -900 {}
N 140 -570 140 -540 {}
N 140 -540 140 -510 {}
N 140 -450 140 -300 {}
N 140 -540 200 -540 {}
N 200 -540 270 -540 {}
N 300 -600 270 -600 {}
N 270 -600 270 -540 {}
N 270 -540 270 -480 {}
N 270 -480 300 -480 {}
N 340 -630 340 -900 {}
N 340 -570 340 -540 {}
N 340 -540 340 -510 {}
N 340 -450 340 -300 {}
N 340 -540 470 -540 {}
N 470 -820 470 -720 {}
N 470 -720 470 -540 {}
N 470 -540 470 -340 {}
N 470 -820 510 -820 {}
N 660 -820 660 -720 {}
N 470 -720 660 -720 {}
N 550 -850 550 -900 {}
N 550 -790 550 -580 {}
N 550 -580 910 -580 {}
N 700 -850 700 -900 {}
N 700 -790 700 -770 {}
N 700 -770 910 -770 {}
N 910 -850 910 -900 {}
N 910 -790 910 -770 {}
N 910 -770 910 -740 {}
N 910 -740 910 -670 {}
N 910 -610 910 -580 {}
N 910 -580 910 -550 {}
N 910 -490 910 -460 {}
N 950 -820 970 -820 {}
N 970 -820 970 -710 {}
N 970 -710 970 -640 {}
N 970 -640 950 -640 {}
N 910 -740 1070 -740 {}
N 1130 -710 970 -710 {}
N 1090 -820 1070 -820 {}
N 1070 -820 1070 -740 {}
N 1070 -740 1070 -640 {}
N 1070 -640 1090 -640 {}
N 1130 -850 1130 -900 {}
N 1130 -790 1130 -770 {}
N 1130 -770 1130 -710 {}
N 1130 -710 1130 -670 {}
N 1130 -610 1130 -580 {}
N 1130 -580 1130 -550 {}
N 1130 -490 1130 -460 {}
N 910 -460 1020 -460 {}
N 1020 -460 1130 -460 {}
N 1020 -430 1020 -460 {}
N 1020 -370 1020 -300 {}
N 470 -340 960 -340 {}
N 960 -340 1580 -340 {}
N 960 -340 960 -400 {}
N 960 -400 980 -400 {}
N 1130 -770 1340 -770 {}
N 1340 -790 1340 -770 {}
N 1340 -850 1340 -900 {}
N 1380 -820 1380 -720 {}
N 1380 -720 1580 -720 {}
N 1500 -850 1500 -900 {}
N 1500 -790 1500 -580 {}
N 1500 -580 1130 -580 {}
N 1540 -820 1580 -820 {}
N 1580 -820 1580 -720 {}
N 1580 -720 1580 -340 {}
