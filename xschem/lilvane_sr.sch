v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Input buffers. Two inverters isolate the latch from the NAND gates.
A NAND input's load depends on the stored state, so NAND inputs on
ln and lp made the latch repeat its last decision at 1 mV (ff, 85 C,
common mode 1.3 V). The first inverter, 0.84 / 1.68, keeps the latch
outputs light. Every device is twice its first size, because the
drawn wiring slowed the stage.} 20 -1110 0 0 0.25 0.25 {}
T {Set side on top, where ln falls when ap > an.
Reset side below, where lp falls when an > ap.} 20 -690 0 0 0.25 0.25 {}
T {Cross-coupled NAND2. Feedback input on top
of each stack, because it switches last.} 1000 -220 0 0 0.25 0.25 {}
T {Output inverters. P 4 / N 2 drive 20 fF and
the drawn wiring in about 60 ps at tt.} 1380 -1060 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -1000 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -240 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -460 0 0 {name=p3 lab=lp}
C {devices/ipin.sym} 0 -860 0 0 {name=p4 lab=ln}
C {devices/opin.sym} 1720 -460 0 0 {name=p5 lab=outp}
C {devices/opin.sym} 1720 -860 0 0 {name=p6 lab=outn}
C {sky130_fd_pr/pfet3_01v8.sym} 120 -920 0 0 {name=Minset_p
W=1.68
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
C {sky130_fd_pr/nfet3_01v8.sym} 120 -800 0 0 {name=Minset_n
W=0.84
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
C {devices/lab_pin.sym} 140 -740 0 0 {name=l1 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 320 -920 0 0 {name=Mbufset_p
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
C {sky130_fd_pr/nfet3_01v8.sym} 320 -800 0 0 {name=Mbufset_n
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
C {devices/lab_pin.sym} 340 -740 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1120 -920 0 0 {name=Mnandset_p1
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
C {sky130_fd_pr/pfet3_01v8.sym} 1370 -920 0 1 {name=Mnandset_p2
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
C {sky130_fd_pr/nfet3_01v8.sym} 1160 -800 0 1 {name=Mnandset_n1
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
C {sky130_fd_pr/nfet3_01v8.sym} 1120 -710 0 0 {name=Mnandset_n2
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
C {devices/lab_pin.sym} 1140 -660 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1580 -920 0 0 {name=Moutn_p
W=4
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
C {sky130_fd_pr/nfet3_01v8.sym} 1580 -800 0 0 {name=Moutn_n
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
C {devices/lab_pin.sym} 1600 -740 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 120 -520 0 0 {name=Minreset_p
W=1.68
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
C {devices/lab_pin.sym} 140 -570 0 0 {name=l5 lab=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 120 -400 0 0 {name=Minreset_n
W=0.84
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
C {sky130_fd_pr/pfet3_01v8.sym} 320 -520 0 0 {name=Mbufreset_p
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
C {devices/lab_pin.sym} 340 -570 0 0 {name=l6 lab=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 320 -400 0 0 {name=Mbufreset_n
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
C {sky130_fd_pr/pfet3_01v8.sym} 1010 -520 0 0 {name=Mnandreset_p1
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
C {devices/lab_pin.sym} 1030 -570 0 0 {name=l7 lab=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 1260 -520 0 1 {name=Mnandreset_p2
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
C {devices/lab_pin.sym} 1240 -570 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1050 -400 0 1 {name=Mnandreset_n1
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
C {sky130_fd_pr/nfet3_01v8.sym} 1010 -310 0 0 {name=Mnandreset_n2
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
C {sky130_fd_pr/pfet3_01v8.sym} 1580 -520 0 0 {name=Moutp_p
W=4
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
C {devices/lab_pin.sym} 1600 -570 0 0 {name=l9 lab=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1580 -400 0 0 {name=Moutp_n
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
C {devices/opin.sym} 870 -700 0 0 {name=p7 lab=decided}
T {Decision flag. High once either latch output has fallen.
The preamplifier equalizes its mirror diodes with it for
the rest of the evaluation, which clears the memory of a
large input before the reset phase.} 400 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet3_01v8.sym} 540 -760 0 0 {name=Mdecided_p1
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
C {devices/lab_pin.sym} 560 -810 0 0 {name=l10 lab=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 780 -760 0 1 {name=Mdecided_p2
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
C {devices/lab_pin.sym} 760 -810 0 0 {name=l11 lab=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 540 -640 0 0 {name=Mdecided_n1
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
C {sky130_fd_pr/nfet3_01v8.sym} 580 -550 0 1 {name=Mdecided_n2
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
C {devices/lab_pin.sym} 560 -500 0 0 {name=l12 lab=vss}
C {devices/lab_wire.sym} 200 -860 0 0 {name=l13 lab=lnb}
C {devices/lab_wire.sym} 200 -460 0 0 {name=l14 lab=lpb}
C {devices/lab_wire.sym} 400 -860 0 0 {name=l15 lab=setb}
C {devices/lab_wire.sym} 400 -460 0 0 {name=l16 lab=resetb}
C {devices/lab_wire.sym} 1250 -860 0 0 {name=l17 lab=q}
C {devices/lab_wire.sym} 1140 -460 0 0 {name=l18 lab=qb}
C {devices/lab_wire.sym} 1140 -745 0 1 {name=l19 lab=stackset}
C {devices/lab_wire.sym} 1030 -345 0 1 {name=l20 lab=stackreset}
C {devices/lab_wire.sym} 560 -585 0 0 {name=l21 lab=stackdecided}
N 0 -1000 140 -1000 {}
N 140 -1000 340 -1000 {}
N 340 -1000 1140 -1000 {}
N 1140 -1000 1350 -1000 {}
N 1350 -1000 1600 -1000 {}
N 0 -240 140 -240 {}
N 140 -240 340 -240 {}
N 340 -240 1030 -240 {}
N 1030 -240 1600 -240 {}
N 0 -860 60 -860 {}
N 100 -920 60 -920 {}
N 60 -920 60 -860 {}
N 60 -860 60 -800 {}
N 60 -800 100 -800 {}
N 140 -950 140 -1000 {}
N 140 -890 140 -860 {}
N 140 -860 140 -830 {}
N 140 -770 140 -740 {}
N 140 -860 200 -860 {}
N 200 -860 260 -860 {}
N 300 -920 260 -920 {}
N 260 -920 260 -860 {}
N 260 -860 260 -800 {}
N 260 -800 300 -800 {}
N 340 -950 340 -1000 {}
N 340 -890 340 -860 {}
N 340 -860 340 -830 {}
N 340 -770 340 -740 {}
N 340 -860 400 -860 {}
N 400 -860 450 -860 {}
N 450 -860 1030 -860 {}
N 450 -860 450 -760 {}
N 450 -760 520 -760 {}
N 450 -760 450 -640 {}
N 450 -640 520 -640 {}
N 560 -790 560 -810 {}
N 560 -730 560 -700 {}
N 560 -700 760 -700 {}
N 760 -730 760 -700 {}
N 560 -700 560 -670 {}
N 760 -700 870 -700 {}
N 760 -790 760 -810 {}
N 560 -610 560 -585 {}
N 560 -585 560 -580 {}
N 560 -520 560 -500 {}
N 800 -760 840 -760 {}
N 840 -760 840 -550 {}
N 840 -550 600 -550 {}
N 840 -550 840 -460 {}
N 1100 -920 1030 -920 {}
N 1030 -920 1030 -860 {}
N 1030 -860 1030 -710 {}
N 1030 -710 1100 -710 {}
N 1140 -950 1140 -1000 {}
N 1140 -890 1140 -860 {}
N 1140 -860 1250 -860 {}
N 1250 -860 1350 -860 {}
N 1350 -890 1350 -860 {}
N 1140 -860 1140 -830 {}
N 1350 -950 1350 -1000 {}
N 1140 -770 1140 -745 {}
N 1140 -745 1140 -740 {}
N 1140 -680 1140 -660 {}
N 1390 -920 1460 -920 {}
N 1460 -920 1460 -800 {}
N 1460 -800 1180 -800 {}
N 1460 -800 1460 -460 {}
N 1350 -860 1350 -830 {}
N 1350 -830 1350 -520 {}
N 1350 -520 1350 -400 {}
N 1350 -400 1070 -400 {}
N 1280 -520 1350 -520 {}
N 1350 -830 1520 -830 {}
N 1560 -920 1520 -920 {}
N 1520 -920 1520 -830 {}
N 1520 -830 1520 -800 {}
N 1520 -800 1560 -800 {}
N 1600 -950 1600 -1000 {}
N 1600 -890 1600 -860 {}
N 1600 -860 1600 -830 {}
N 1600 -860 1720 -860 {}
N 1600 -770 1600 -740 {}
N 0 -460 60 -460 {}
N 100 -520 60 -520 {}
N 60 -520 60 -460 {}
N 60 -460 60 -400 {}
N 60 -400 100 -400 {}
N 140 -550 140 -570 {}
N 140 -490 140 -460 {}
N 140 -460 140 -430 {}
N 140 -370 140 -240 {}
N 140 -460 200 -460 {}
N 200 -460 260 -460 {}
N 300 -520 260 -520 {}
N 260 -520 260 -460 {}
N 260 -460 260 -400 {}
N 260 -400 300 -400 {}
N 340 -550 340 -570 {}
N 340 -490 340 -460 {}
N 340 -460 340 -430 {}
N 340 -370 340 -240 {}
N 340 -460 400 -460 {}
N 400 -460 840 -460 {}
N 840 -460 920 -460 {}
N 990 -520 920 -520 {}
N 920 -520 920 -460 {}
N 920 -460 920 -310 {}
N 920 -310 990 -310 {}
N 1030 -550 1030 -570 {}
N 1030 -490 1030 -460 {}
N 1030 -460 1140 -460 {}
N 1140 -460 1240 -460 {}
N 1240 -490 1240 -460 {}
N 1240 -460 1460 -460 {}
N 1030 -460 1030 -430 {}
N 1240 -550 1240 -570 {}
N 1030 -370 1030 -345 {}
N 1030 -345 1030 -340 {}
N 1030 -280 1030 -240 {}
N 1460 -460 1520 -460 {}
N 1560 -520 1520 -520 {}
N 1520 -520 1520 -460 {}
N 1520 -460 1520 -400 {}
N 1520 -400 1560 -400 {}
N 1600 -550 1600 -570 {}
N 1600 -490 1600 -460 {}
N 1600 -460 1600 -430 {}
N 1600 -460 1720 -460 {}
N 1600 -370 1600 -240 {}
