v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -100 -1000 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -100 -260 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -80 -940 0 0 {name=p3 lab=vbp}
N -80 -940 -40 -940 {}
C {devices/ipin.sym} -80 -1100 0 0 {name=p4 lab=vcasp}
C {devices/ipin.sym} -80 -200 0 0 {name=p5 lab=trim0}
C {devices/ipin.sym} -80 -160 0 0 {name=p6 lab=trim1}
C {devices/ipin.sym} -80 -120 0 0 {name=p7 lab=trim2}
C {devices/ipin.sym} -80 -80 0 0 {name=p8 lab=trim3}
C {devices/ipin.sym} -80 -40 0 0 {name=p9 lab=trim4}
C {devices/ipin.sym} -80 0 0 0 {name=p10 lab=test}
C {devices/iopin.sym} 3500 -620 0 0 {name=p11 lab=foldp}
C {devices/iopin.sym} 3500 -600 0 0 {name=p12 lab=foldn}
C {devices/iopin.sym} 3500 -560 0 0 {name=p13 lab=gatep}
C {devices/iopin.sym} 3500 -540 0 0 {name=p14 lab=gaten}
C {sky130_fd_pr/pfet_01v8.sym} 0 -940 0 0 {name=Mreference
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
N -20 -940 -40 -940 {}
C {devices/lab_pin.sym} -40 -940 0 0 {name=l1 lab=vbp}
N 20 -940 40 -940 {}
C {devices/lab_pin.sym} 40 -940 0 1 {name=l2 lab=vdd}
N 20 -970 20 -1000 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -850 0 0 {name=Mreferencetop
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
N -20 -850 -40 -850 {}
C {devices/lab_pin.sym} -40 -850 0 0 {name=l3 lab=reference}
N 20 -850 40 -850 {}
C {devices/lab_pin.sym} 40 -850 0 1 {name=l4 lab=vss}
N 20 -910 20 -880 {}
C {devices/lab_wire.sym} 20 -895 0 0 {name=w1 lab=reference}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -760 0 0 {name=Mreferencediode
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
N -20 -760 -40 -760 {}
C {devices/lab_pin.sym} -40 -760 0 0 {name=l5 lab=reference}
N 20 -760 40 -760 {}
C {devices/lab_pin.sym} 40 -760 0 1 {name=l6 lab=vss}
N 20 -820 20 -790 {}
N 20 -730 20 -260 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -940 0 0 {name=Mreferenceunit
W=2
L=16
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 180 -940 160 -940 {}
C {devices/lab_pin.sym} 160 -940 0 0 {name=l7 lab=unitgate}
N 220 -940 240 -940 {}
C {devices/lab_pin.sym} 240 -940 0 1 {name=l8 lab=vdd}
N 220 -970 220 -1000 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -850 0 0 {name=Mreferencesinktop
W=3.17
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
N 180 -850 160 -850 {}
C {devices/lab_pin.sym} 160 -850 0 0 {name=l9 lab=reference}
N 220 -850 240 -850 {}
C {devices/lab_pin.sym} 240 -850 0 1 {name=l10 lab=vss}
N 220 -910 220 -880 {}
C {devices/lab_wire.sym} 220 -895 0 0 {name=w2 lab=unitgate}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -760 0 0 {name=Mreferencesink
W=3.17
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
N 180 -760 160 -760 {}
C {devices/lab_pin.sym} 160 -760 0 0 {name=l11 lab=reference}
N 220 -760 240 -760 {}
C {devices/lab_pin.sym} 240 -760 0 1 {name=l12 lab=vss}
N 220 -820 220 -790 {}
N 220 -730 220 -260 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -940 0 0 {name=Msinkmirror
W=2
L=16
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 400 -940 380 -940 {}
C {devices/lab_pin.sym} 380 -940 0 0 {name=l13 lab=unitgate}
N 440 -940 460 -940 {}
C {devices/lab_pin.sym} 460 -940 0 1 {name=l14 lab=vdd}
N 440 -970 440 -1000 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -820 0 0 {name=Msinkmirrorcascode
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
N 400 -820 380 -820 {}
C {devices/lab_pin.sym} 380 -820 0 0 {name=l15 lab=vcasp}
N 440 -820 460 -820 {}
C {devices/lab_pin.sym} 460 -820 0 1 {name=l16 lab=vdd}
N 440 -910 440 -850 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -360 0 0 {name=Msinkdiode
W=1
L=20
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 400 -360 380 -360 {}
C {devices/lab_pin.sym} 380 -360 0 0 {name=l17 lab=sinkgate}
N 440 -360 460 -360 {}
C {devices/lab_pin.sym} 460 -360 0 1 {name=l18 lab=vss}
N 440 -790 440 -390 {}
C {devices/lab_wire.sym} 440 -500 0 0 {name=w3 lab=sinkgate}
N 440 -330 440 -260 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -940 0 0 {name=Mfold0
W=2
L=16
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
N 680 -940 660 -940 {}
C {devices/lab_pin.sym} 660 -940 0 0 {name=l19 lab=unitgate}
N 720 -940 740 -940 {}
C {devices/lab_pin.sym} 740 -940 0 1 {name=l20 lab=vdd}
N 720 -970 720 -1000 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -820 0 0 {name=Mfold0cascode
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
N 680 -820 660 -820 {}
C {devices/lab_pin.sym} 660 -820 0 0 {name=l21 lab=vcasp}
N 720 -820 740 -820 {}
C {devices/lab_pin.sym} 740 -820 0 1 {name=l22 lab=vdd}
N 720 -910 720 -850 {}
N 720 -790 720 -760 {}
N 660 -760 720 -760 {}
N 720 -760 780 -760 {}
C {devices/lab_wire.sym} 690 -760 0 0 {name=w4 lab=fold0steer}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -700 0 0 {name=Mfold0switchp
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
N 620 -700 600 -700 {}
C {devices/lab_pin.sym} 600 -700 0 0 {name=l23 lab=trim0}
N 660 -700 680 -700 {}
C {devices/lab_pin.sym} 680 -700 0 1 {name=l24 lab=fold0steer}
N 660 -760 660 -730 {}
N 660 -670 660 -620 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -700 0 0 {name=Mfold0switchn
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
N 740 -700 720 -700 {}
C {devices/lab_pin.sym} 720 -700 0 0 {name=l25 lab=trimb0}
N 780 -700 800 -700 {}
C {devices/lab_pin.sym} 800 -700 0 1 {name=l26 lab=fold0steer}
N 780 -760 780 -730 {}
N 780 -670 780 -600 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -480 0 0 {name=Msink0switchp
W=1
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
N 620 -480 600 -480 {}
C {devices/lab_pin.sym} 600 -480 0 0 {name=l27 lab=trimb0}
N 660 -480 680 -480 {}
C {devices/lab_pin.sym} 680 -480 0 1 {name=l28 lab=vss}
N 660 -560 660 -510 {}
N 660 -450 660 -420 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 -480 0 0 {name=Msink0switchn
W=1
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
N 740 -480 720 -480 {}
C {devices/lab_pin.sym} 720 -480 0 0 {name=l29 lab=trim0}
N 780 -480 800 -480 {}
C {devices/lab_pin.sym} 800 -480 0 1 {name=l30 lab=vss}
N 780 -540 780 -510 {}
N 780 -450 780 -420 {}
N 660 -420 720 -420 {}
N 720 -420 780 -420 {}
C {devices/lab_wire.sym} 690 -420 0 0 {name=w5 lab=sink0drain}
C {sky130_fd_pr/nfet_01v8.sym} 700 -360 0 0 {name=Msink0
W=1
L=20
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
N 680 -360 660 -360 {}
C {devices/lab_pin.sym} 660 -360 0 0 {name=l31 lab=sinkgate}
N 720 -360 740 -360 {}
C {devices/lab_pin.sym} 740 -360 0 1 {name=l32 lab=vss}
N 720 -420 720 -390 {}
N 720 -330 720 -260 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -1180 0 0 {name=Minverterp0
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
N 880 -1180 860 -1180 {}
C {devices/lab_pin.sym} 860 -1180 0 0 {name=l33 lab=trim0}
N 920 -1180 940 -1180 {}
C {devices/lab_pin.sym} 940 -1180 0 1 {name=l34 lab=vdd}
N 920 -1210 920 -1230 {}
C {devices/lab_pin.sym} 920 -1230 0 1 {name=l35 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -1090 0 0 {name=Minvertern0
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
N 880 -1090 860 -1090 {}
C {devices/lab_pin.sym} 860 -1090 0 0 {name=l36 lab=trim0}
N 920 -1090 940 -1090 {}
C {devices/lab_pin.sym} 940 -1090 0 1 {name=l37 lab=vss}
N 920 -1150 920 -1135 {}
N 920 -1135 920 -1120 {}
N 920 -1060 920 -1030 {}
C {devices/lab_pin.sym} 920 -1030 0 1 {name=l38 lab=vss}
N 920 -1135 980 -1135 {}
C {devices/lab_pin.sym} 980 -1135 0 1 {name=l39 lab=trimb0}
T {Group 0, 1 unit} 640 -1300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -940 0 0 {name=Mfold1
W=2
L=16
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1080 -940 1060 -940 {}
C {devices/lab_pin.sym} 1060 -940 0 0 {name=l40 lab=unitgate}
N 1120 -940 1140 -940 {}
C {devices/lab_pin.sym} 1140 -940 0 1 {name=l41 lab=vdd}
N 1120 -970 1120 -1000 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -820 0 0 {name=Mfold1cascode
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
N 1080 -820 1060 -820 {}
C {devices/lab_pin.sym} 1060 -820 0 0 {name=l42 lab=vcasp}
N 1120 -820 1140 -820 {}
C {devices/lab_pin.sym} 1140 -820 0 1 {name=l43 lab=vdd}
N 1120 -910 1120 -850 {}
N 1120 -790 1120 -760 {}
N 1060 -760 1120 -760 {}
N 1120 -760 1180 -760 {}
C {devices/lab_wire.sym} 1090 -760 0 0 {name=w6 lab=fold1steer}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -700 0 0 {name=Mfold1switchp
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
N 1020 -700 1000 -700 {}
C {devices/lab_pin.sym} 1000 -700 0 0 {name=l44 lab=trim1}
N 1060 -700 1080 -700 {}
C {devices/lab_pin.sym} 1080 -700 0 1 {name=l45 lab=fold1steer}
N 1060 -760 1060 -730 {}
N 1060 -670 1060 -620 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 -700 0 0 {name=Mfold1switchn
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
N 1140 -700 1120 -700 {}
C {devices/lab_pin.sym} 1120 -700 0 0 {name=l46 lab=trimb1}
N 1180 -700 1200 -700 {}
C {devices/lab_pin.sym} 1200 -700 0 1 {name=l47 lab=fold1steer}
N 1180 -760 1180 -730 {}
N 1180 -670 1180 -600 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -480 0 0 {name=Msink1switchp
W=1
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
N 1020 -480 1000 -480 {}
C {devices/lab_pin.sym} 1000 -480 0 0 {name=l48 lab=trimb1}
N 1060 -480 1080 -480 {}
C {devices/lab_pin.sym} 1080 -480 0 1 {name=l49 lab=vss}
N 1060 -560 1060 -510 {}
N 1060 -450 1060 -420 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -480 0 0 {name=Msink1switchn
W=1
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
N 1140 -480 1120 -480 {}
C {devices/lab_pin.sym} 1120 -480 0 0 {name=l50 lab=trim1}
N 1180 -480 1200 -480 {}
C {devices/lab_pin.sym} 1200 -480 0 1 {name=l51 lab=vss}
N 1180 -540 1180 -510 {}
N 1180 -450 1180 -420 {}
N 1060 -420 1120 -420 {}
N 1120 -420 1180 -420 {}
C {devices/lab_wire.sym} 1090 -420 0 0 {name=w7 lab=sink1drain}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -360 0 0 {name=Msink1
W=1
L=20
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1080 -360 1060 -360 {}
C {devices/lab_pin.sym} 1060 -360 0 0 {name=l52 lab=sinkgate}
N 1120 -360 1140 -360 {}
C {devices/lab_pin.sym} 1140 -360 0 1 {name=l53 lab=vss}
N 1120 -420 1120 -390 {}
N 1120 -330 1120 -260 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -1180 0 0 {name=Minverterp1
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
N 1280 -1180 1260 -1180 {}
C {devices/lab_pin.sym} 1260 -1180 0 0 {name=l54 lab=trim1}
N 1320 -1180 1340 -1180 {}
C {devices/lab_pin.sym} 1340 -1180 0 1 {name=l55 lab=vdd}
N 1320 -1210 1320 -1230 {}
C {devices/lab_pin.sym} 1320 -1230 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -1090 0 0 {name=Minvertern1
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
N 1280 -1090 1260 -1090 {}
C {devices/lab_pin.sym} 1260 -1090 0 0 {name=l57 lab=trim1}
N 1320 -1090 1340 -1090 {}
C {devices/lab_pin.sym} 1340 -1090 0 1 {name=l58 lab=vss}
N 1320 -1150 1320 -1135 {}
N 1320 -1135 1320 -1120 {}
N 1320 -1060 1320 -1030 {}
C {devices/lab_pin.sym} 1320 -1030 0 1 {name=l59 lab=vss}
N 1320 -1135 1380 -1135 {}
C {devices/lab_pin.sym} 1380 -1135 0 1 {name=l60 lab=trimb1}
T {Group 1, 2 units} 1040 -1300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -940 0 0 {name=Mfold2
W=2
L=16
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1480 -940 1460 -940 {}
C {devices/lab_pin.sym} 1460 -940 0 0 {name=l61 lab=unitgate}
N 1520 -940 1540 -940 {}
C {devices/lab_pin.sym} 1540 -940 0 1 {name=l62 lab=vdd}
N 1520 -970 1520 -1000 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -820 0 0 {name=Mfold2cascode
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
N 1480 -820 1460 -820 {}
C {devices/lab_pin.sym} 1460 -820 0 0 {name=l63 lab=vcasp}
N 1520 -820 1540 -820 {}
C {devices/lab_pin.sym} 1540 -820 0 1 {name=l64 lab=vdd}
N 1520 -910 1520 -850 {}
N 1520 -790 1520 -760 {}
N 1460 -760 1520 -760 {}
N 1520 -760 1580 -760 {}
C {devices/lab_wire.sym} 1490 -760 0 0 {name=w8 lab=fold2steer}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -700 0 0 {name=Mfold2switchp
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
N 1420 -700 1400 -700 {}
C {devices/lab_pin.sym} 1400 -700 0 0 {name=l65 lab=trim2}
N 1460 -700 1480 -700 {}
C {devices/lab_pin.sym} 1480 -700 0 1 {name=l66 lab=fold2steer}
N 1460 -760 1460 -730 {}
N 1460 -670 1460 -620 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -700 0 0 {name=Mfold2switchn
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
N 1540 -700 1520 -700 {}
C {devices/lab_pin.sym} 1520 -700 0 0 {name=l67 lab=trimb2}
N 1580 -700 1600 -700 {}
C {devices/lab_pin.sym} 1600 -700 0 1 {name=l68 lab=fold2steer}
N 1580 -760 1580 -730 {}
N 1580 -670 1580 -600 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -480 0 0 {name=Msink2switchp
W=1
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
N 1420 -480 1400 -480 {}
C {devices/lab_pin.sym} 1400 -480 0 0 {name=l69 lab=trimb2}
N 1460 -480 1480 -480 {}
C {devices/lab_pin.sym} 1480 -480 0 1 {name=l70 lab=vss}
N 1460 -560 1460 -510 {}
N 1460 -450 1460 -420 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -480 0 0 {name=Msink2switchn
W=1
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
N 1540 -480 1520 -480 {}
C {devices/lab_pin.sym} 1520 -480 0 0 {name=l71 lab=trim2}
N 1580 -480 1600 -480 {}
C {devices/lab_pin.sym} 1600 -480 0 1 {name=l72 lab=vss}
N 1580 -540 1580 -510 {}
N 1580 -450 1580 -420 {}
N 1460 -420 1520 -420 {}
N 1520 -420 1580 -420 {}
C {devices/lab_wire.sym} 1490 -420 0 0 {name=w9 lab=sink2drain}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -360 0 0 {name=Msink2
W=1
L=20
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1480 -360 1460 -360 {}
C {devices/lab_pin.sym} 1460 -360 0 0 {name=l73 lab=sinkgate}
N 1520 -360 1540 -360 {}
C {devices/lab_pin.sym} 1540 -360 0 1 {name=l74 lab=vss}
N 1520 -420 1520 -390 {}
N 1520 -330 1520 -260 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -1180 0 0 {name=Minverterp2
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
N 1680 -1180 1660 -1180 {}
C {devices/lab_pin.sym} 1660 -1180 0 0 {name=l75 lab=trim2}
N 1720 -1180 1740 -1180 {}
C {devices/lab_pin.sym} 1740 -1180 0 1 {name=l76 lab=vdd}
N 1720 -1210 1720 -1230 {}
C {devices/lab_pin.sym} 1720 -1230 0 1 {name=l77 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -1090 0 0 {name=Minvertern2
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
N 1680 -1090 1660 -1090 {}
C {devices/lab_pin.sym} 1660 -1090 0 0 {name=l78 lab=trim2}
N 1720 -1090 1740 -1090 {}
C {devices/lab_pin.sym} 1740 -1090 0 1 {name=l79 lab=vss}
N 1720 -1150 1720 -1135 {}
N 1720 -1135 1720 -1120 {}
N 1720 -1060 1720 -1030 {}
C {devices/lab_pin.sym} 1720 -1030 0 1 {name=l80 lab=vss}
N 1720 -1135 1780 -1135 {}
C {devices/lab_pin.sym} 1780 -1135 0 1 {name=l81 lab=trimb2}
T {Group 2, 4 units} 1440 -1300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -940 0 0 {name=Mfold3
W=2
L=16
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1880 -940 1860 -940 {}
C {devices/lab_pin.sym} 1860 -940 0 0 {name=l82 lab=unitgate}
N 1920 -940 1940 -940 {}
C {devices/lab_pin.sym} 1940 -940 0 1 {name=l83 lab=vdd}
N 1920 -970 1920 -1000 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -820 0 0 {name=Mfold3cascode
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
N 1880 -820 1860 -820 {}
C {devices/lab_pin.sym} 1860 -820 0 0 {name=l84 lab=vcasp}
N 1920 -820 1940 -820 {}
C {devices/lab_pin.sym} 1940 -820 0 1 {name=l85 lab=vdd}
N 1920 -910 1920 -850 {}
N 1920 -790 1920 -760 {}
N 1860 -760 1920 -760 {}
N 1920 -760 1980 -760 {}
C {devices/lab_wire.sym} 1890 -760 0 0 {name=w10 lab=fold3steer}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1840 -700 0 0 {name=Mfold3switchp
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
N 1820 -700 1800 -700 {}
C {devices/lab_pin.sym} 1800 -700 0 0 {name=l86 lab=trim3}
N 1860 -700 1880 -700 {}
C {devices/lab_pin.sym} 1880 -700 0 1 {name=l87 lab=fold3steer}
N 1860 -760 1860 -730 {}
N 1860 -670 1860 -620 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 -700 0 0 {name=Mfold3switchn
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
N 1940 -700 1920 -700 {}
C {devices/lab_pin.sym} 1920 -700 0 0 {name=l88 lab=trimb3}
N 1980 -700 2000 -700 {}
C {devices/lab_pin.sym} 2000 -700 0 1 {name=l89 lab=fold3steer}
N 1980 -760 1980 -730 {}
N 1980 -670 1980 -600 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 -480 0 0 {name=Msink3switchp
W=1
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
N 1820 -480 1800 -480 {}
C {devices/lab_pin.sym} 1800 -480 0 0 {name=l90 lab=trimb3}
N 1860 -480 1880 -480 {}
C {devices/lab_pin.sym} 1880 -480 0 1 {name=l91 lab=vss}
N 1860 -560 1860 -510 {}
N 1860 -450 1860 -420 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 -480 0 0 {name=Msink3switchn
W=1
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
N 1940 -480 1920 -480 {}
C {devices/lab_pin.sym} 1920 -480 0 0 {name=l92 lab=trim3}
N 1980 -480 2000 -480 {}
C {devices/lab_pin.sym} 2000 -480 0 1 {name=l93 lab=vss}
N 1980 -540 1980 -510 {}
N 1980 -450 1980 -420 {}
N 1860 -420 1920 -420 {}
N 1920 -420 1980 -420 {}
C {devices/lab_wire.sym} 1890 -420 0 0 {name=w11 lab=sink3drain}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -360 0 0 {name=Msink3
W=1
L=20
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1880 -360 1860 -360 {}
C {devices/lab_pin.sym} 1860 -360 0 0 {name=l94 lab=sinkgate}
N 1920 -360 1940 -360 {}
C {devices/lab_pin.sym} 1940 -360 0 1 {name=l95 lab=vss}
N 1920 -420 1920 -390 {}
N 1920 -330 1920 -260 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -1180 0 0 {name=Minverterp3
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
N 2080 -1180 2060 -1180 {}
C {devices/lab_pin.sym} 2060 -1180 0 0 {name=l96 lab=trim3}
N 2120 -1180 2140 -1180 {}
C {devices/lab_pin.sym} 2140 -1180 0 1 {name=l97 lab=vdd}
N 2120 -1210 2120 -1230 {}
C {devices/lab_pin.sym} 2120 -1230 0 1 {name=l98 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -1090 0 0 {name=Minvertern3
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
N 2080 -1090 2060 -1090 {}
C {devices/lab_pin.sym} 2060 -1090 0 0 {name=l99 lab=trim3}
N 2120 -1090 2140 -1090 {}
C {devices/lab_pin.sym} 2140 -1090 0 1 {name=l100 lab=vss}
N 2120 -1150 2120 -1135 {}
N 2120 -1135 2120 -1120 {}
N 2120 -1060 2120 -1030 {}
C {devices/lab_pin.sym} 2120 -1030 0 1 {name=l101 lab=vss}
N 2120 -1135 2180 -1135 {}
C {devices/lab_pin.sym} 2180 -1135 0 1 {name=l102 lab=trimb3}
T {Group 3, 8 units} 1840 -1300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -940 0 0 {name=Mfold4
W=2
L=16
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2280 -940 2260 -940 {}
C {devices/lab_pin.sym} 2260 -940 0 0 {name=l103 lab=unitgate}
N 2320 -940 2340 -940 {}
C {devices/lab_pin.sym} 2340 -940 0 1 {name=l104 lab=vdd}
N 2320 -970 2320 -1000 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -820 0 0 {name=Mfold4cascode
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
N 2280 -820 2260 -820 {}
C {devices/lab_pin.sym} 2260 -820 0 0 {name=l105 lab=vcasp}
N 2320 -820 2340 -820 {}
C {devices/lab_pin.sym} 2340 -820 0 1 {name=l106 lab=vdd}
N 2320 -910 2320 -850 {}
N 2320 -790 2320 -760 {}
N 2260 -760 2320 -760 {}
N 2320 -760 2380 -760 {}
C {devices/lab_wire.sym} 2290 -760 0 0 {name=w12 lab=fold4steer}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 -700 0 0 {name=Mfold4switchp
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
N 2220 -700 2200 -700 {}
C {devices/lab_pin.sym} 2200 -700 0 0 {name=l107 lab=trim4}
N 2260 -700 2280 -700 {}
C {devices/lab_pin.sym} 2280 -700 0 1 {name=l108 lab=fold4steer}
N 2260 -760 2260 -730 {}
N 2260 -670 2260 -620 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2360 -700 0 0 {name=Mfold4switchn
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
N 2340 -700 2320 -700 {}
C {devices/lab_pin.sym} 2320 -700 0 0 {name=l109 lab=trimb4}
N 2380 -700 2400 -700 {}
C {devices/lab_pin.sym} 2400 -700 0 1 {name=l110 lab=fold4steer}
N 2380 -760 2380 -730 {}
N 2380 -670 2380 -600 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -480 0 0 {name=Msink4switchp
W=1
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
N 2220 -480 2200 -480 {}
C {devices/lab_pin.sym} 2200 -480 0 0 {name=l111 lab=trimb4}
N 2260 -480 2280 -480 {}
C {devices/lab_pin.sym} 2280 -480 0 1 {name=l112 lab=vss}
N 2260 -560 2260 -510 {}
N 2260 -450 2260 -420 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 -480 0 0 {name=Msink4switchn
W=1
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
N 2340 -480 2320 -480 {}
C {devices/lab_pin.sym} 2320 -480 0 0 {name=l113 lab=trim4}
N 2380 -480 2400 -480 {}
C {devices/lab_pin.sym} 2400 -480 0 1 {name=l114 lab=vss}
N 2380 -540 2380 -510 {}
N 2380 -450 2380 -420 {}
N 2260 -420 2320 -420 {}
N 2320 -420 2380 -420 {}
C {devices/lab_wire.sym} 2290 -420 0 0 {name=w13 lab=sink4drain}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -360 0 0 {name=Msink4
W=1
L=20
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2280 -360 2260 -360 {}
C {devices/lab_pin.sym} 2260 -360 0 0 {name=l115 lab=sinkgate}
N 2320 -360 2340 -360 {}
C {devices/lab_pin.sym} 2340 -360 0 1 {name=l116 lab=vss}
N 2320 -420 2320 -390 {}
N 2320 -330 2320 -260 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -1180 0 0 {name=Minverterp4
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
N 2480 -1180 2460 -1180 {}
C {devices/lab_pin.sym} 2460 -1180 0 0 {name=l117 lab=trim4}
N 2520 -1180 2540 -1180 {}
C {devices/lab_pin.sym} 2540 -1180 0 1 {name=l118 lab=vdd}
N 2520 -1210 2520 -1230 {}
C {devices/lab_pin.sym} 2520 -1230 0 1 {name=l119 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -1090 0 0 {name=Minvertern4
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
N 2480 -1090 2460 -1090 {}
C {devices/lab_pin.sym} 2460 -1090 0 0 {name=l120 lab=trim4}
N 2520 -1090 2540 -1090 {}
C {devices/lab_pin.sym} 2540 -1090 0 1 {name=l121 lab=vss}
N 2520 -1150 2520 -1135 {}
N 2520 -1135 2520 -1120 {}
N 2520 -1060 2520 -1030 {}
C {devices/lab_pin.sym} 2520 -1030 0 1 {name=l122 lab=vss}
N 2520 -1135 2580 -1135 {}
C {devices/lab_pin.sym} 2580 -1135 0 1 {name=l123 lab=trimb4}
T {Group 4, 16 units} 2240 -1300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -960 0 0 {name=Mtestfoldtop
W=2
L=16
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
N 2680 -960 2660 -960 {}
C {devices/lab_pin.sym} 2660 -960 0 0 {name=l124 lab=unitgate}
N 2720 -960 2740 -960 {}
C {devices/lab_pin.sym} 2740 -960 0 1 {name=l125 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -890 0 0 {name=Mtestfoldbottom
W=2
L=16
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
N 2680 -890 2660 -890 {}
C {devices/lab_pin.sym} 2660 -890 0 0 {name=l126 lab=unitgate}
N 2720 -890 2740 -890 {}
C {devices/lab_pin.sym} 2740 -890 0 1 {name=l127 lab=vdd}
N 2720 -930 2720 -920 {}
N 2720 -990 2720 -1000 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -820 0 0 {name=Mtestfoldcascode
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
N 2680 -820 2660 -820 {}
C {devices/lab_pin.sym} 2660 -820 0 0 {name=l128 lab=vcasp}
N 2720 -820 2740 -820 {}
C {devices/lab_pin.sym} 2740 -820 0 1 {name=l129 lab=vdd}
N 2720 -860 2720 -850 {}
N 2720 -790 2720 -760 {}
N 2660 -760 2720 -760 {}
N 2720 -760 2780 -760 {}
C {devices/lab_wire.sym} 2690 -760 0 0 {name=w14 lab=testfoldsteer}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2640 -700 0 0 {name=Mtestfoldswitchp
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
N 2620 -700 2600 -700 {}
C {devices/lab_pin.sym} 2600 -700 0 0 {name=l130 lab=testb}
N 2660 -700 2680 -700 {}
C {devices/lab_pin.sym} 2680 -700 0 1 {name=l131 lab=testfoldsteer}
N 2660 -760 2660 -730 {}
N 2660 -670 2660 -620 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2760 -700 0 0 {name=Mtestfoldswitchn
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
N 2740 -700 2720 -700 {}
C {devices/lab_pin.sym} 2720 -700 0 0 {name=l132 lab=test}
N 2780 -700 2800 -700 {}
C {devices/lab_pin.sym} 2800 -700 0 1 {name=l133 lab=testfoldsteer}
N 2780 -760 2780 -730 {}
N 2780 -670 2780 -600 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 -480 0 0 {name=Mtestsinkswitchp
W=1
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
N 2620 -480 2600 -480 {}
C {devices/lab_pin.sym} 2600 -480 0 0 {name=l134 lab=test}
N 2660 -480 2680 -480 {}
C {devices/lab_pin.sym} 2680 -480 0 1 {name=l135 lab=vss}
N 2660 -560 2660 -510 {}
N 2660 -450 2660 -420 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 -480 0 0 {name=Mtestsinkswitchn
W=1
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
N 2740 -480 2720 -480 {}
C {devices/lab_pin.sym} 2720 -480 0 0 {name=l136 lab=testb}
N 2780 -480 2800 -480 {}
C {devices/lab_pin.sym} 2800 -480 0 1 {name=l137 lab=vss}
N 2780 -540 2780 -510 {}
N 2780 -450 2780 -420 {}
N 2660 -420 2720 -420 {}
N 2720 -420 2780 -420 {}
C {devices/lab_wire.sym} 2690 -420 0 0 {name=w15 lab=testsinkdrain}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -380 0 0 {name=Mtestsinktop
W=1
L=20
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
N 2680 -380 2660 -380 {}
C {devices/lab_pin.sym} 2660 -380 0 0 {name=l138 lab=sinkgate}
N 2720 -380 2740 -380 {}
C {devices/lab_pin.sym} 2740 -380 0 1 {name=l139 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -310 0 0 {name=Mtestsinkbottom
W=1
L=20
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
N 2680 -310 2660 -310 {}
C {devices/lab_pin.sym} 2660 -310 0 0 {name=l140 lab=sinkgate}
N 2720 -310 2740 -310 {}
C {devices/lab_pin.sym} 2740 -310 0 1 {name=l141 lab=vss}
N 2720 -350 2720 -340 {}
N 2720 -420 2720 -410 {}
N 2720 -280 2720 -260 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -1180 0 0 {name=Minverterptest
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
N 2880 -1180 2860 -1180 {}
C {devices/lab_pin.sym} 2860 -1180 0 0 {name=l142 lab=test}
N 2920 -1180 2940 -1180 {}
C {devices/lab_pin.sym} 2940 -1180 0 1 {name=l143 lab=vdd}
N 2920 -1210 2920 -1230 {}
C {devices/lab_pin.sym} 2920 -1230 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -1090 0 0 {name=Minverterntest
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
N 2880 -1090 2860 -1090 {}
C {devices/lab_pin.sym} 2860 -1090 0 0 {name=l145 lab=test}
N 2920 -1090 2940 -1090 {}
C {devices/lab_pin.sym} 2940 -1090 0 1 {name=l146 lab=vss}
N 2920 -1150 2920 -1135 {}
N 2920 -1135 2920 -1120 {}
N 2920 -1060 2920 -1030 {}
C {devices/lab_pin.sym} 2920 -1030 0 1 {name=l147 lab=vss}
N 2920 -1135 2980 -1135 {}
C {devices/lab_pin.sym} 2980 -1135 0 1 {name=l148 lab=testb}
T {Test, half a unit} 2640 -1300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -960 0 0 {name=Mbalancefoldtop
W=2
L=16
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
N 3080 -960 3060 -960 {}
C {devices/lab_pin.sym} 3060 -960 0 0 {name=l149 lab=unitgate}
N 3120 -960 3140 -960 {}
C {devices/lab_pin.sym} 3140 -960 0 1 {name=l150 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -890 0 0 {name=Mbalancefoldbottom
W=2
L=16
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
N 3080 -890 3060 -890 {}
C {devices/lab_pin.sym} 3060 -890 0 0 {name=l151 lab=unitgate}
N 3120 -890 3140 -890 {}
C {devices/lab_pin.sym} 3140 -890 0 1 {name=l152 lab=vdd}
N 3120 -930 3120 -920 {}
N 3120 -990 3120 -1000 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 -820 0 0 {name=Mbalancecascode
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
N 3080 -820 3060 -820 {}
C {devices/lab_pin.sym} 3060 -820 0 0 {name=l153 lab=vcasp}
N 3120 -820 3140 -820 {}
C {devices/lab_pin.sym} 3140 -820 0 1 {name=l154 lab=vdd}
N 3120 -860 3120 -850 {}
N 3120 -790 3120 -620 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -380 0 0 {name=Mbalancesinktop
W=1
L=20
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
N 3080 -380 3060 -380 {}
C {devices/lab_pin.sym} 3060 -380 0 0 {name=l155 lab=sinkgate}
N 3120 -380 3140 -380 {}
C {devices/lab_pin.sym} 3140 -380 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -310 0 0 {name=Mbalancesinkbottom
W=1
L=20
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
N 3080 -310 3060 -310 {}
C {devices/lab_pin.sym} 3060 -310 0 0 {name=l157 lab=sinkgate}
N 3120 -310 3140 -310 {}
C {devices/lab_pin.sym} 3140 -310 0 1 {name=l158 lab=vss}
N 3120 -350 3120 -340 {}
N 3120 -560 3120 -410 {}
N 3120 -280 3120 -260 {}
T {Balance, half a unit} 3040 -1300 0 0 0.4 0.4 {}
T {Typed out by xschem/trimdac_schematic.py. Edit that script, not this drawing.} -160 -1480 0 0 0.3 0.3 {}
T {Reference} -160 -1380 0 0 0.4 0.4 {}
T {One 8 um finger of the tail (1/20) sets the reference. The 3.17:11 sink and the
eight-unit diode then give the unit its current, set from the trip points at the five corners
for equal margins on range and step. Four fold units into five sink units make the sink unit
0.8 of the fold unit.} -160 -1330 0 0 0.25 0.25 {}
T {Each unit splits like the input pair's signal. The fold unit (pfet_01v8 2 / 16, 0.556 of the unit)
enters a folding node as the a half's current does, and the sink unit (nfet_01v8 1 / 20, 0.444)
leaves the other side's diode node, which the K mirror turns into the b half's current. So the
trim passes through the same mirrors as the input and its shift does not depend on how far they
recover before the decision. A sink, not a source, on the diode node keeps its DC current and
the input pair's headroom. Long units for 0.7 % one-sigma matching of a unit's weight. A group is
one unit with mult = 2^k. The kit's mismatch divides by the square root of mult, so it draws like
2^k units, and its corner shift, which follows a device's whole width, stays that of one unit.
Bit high sends the group to foldn and out of gaten, which moves the trip point up.
In test mode the steered half unit joins the balance half on the plus side, which lowers the
trip point by half a step, so that the tester's search ends on the code nearest zero.} 700 -200 0 0 0.25 0.25 {}
N -100 -1000 20 -1000 {}
N 20 -1000 220 -1000 {}
N 220 -1000 440 -1000 {}
N 440 -1000 720 -1000 {}
N 720 -1000 1120 -1000 {}
N 1120 -1000 1520 -1000 {}
N 1520 -1000 1920 -1000 {}
N 1920 -1000 2320 -1000 {}
N 2320 -1000 2720 -1000 {}
N 2720 -1000 3120 -1000 {}
N 3120 -1000 3500 -1000 {}
N -100 -260 20 -260 {}
N 20 -260 220 -260 {}
N 220 -260 440 -260 {}
N 440 -260 720 -260 {}
N 720 -260 1120 -260 {}
N 1120 -260 1520 -260 {}
N 1520 -260 1920 -260 {}
N 1920 -260 2320 -260 {}
N 2320 -260 2720 -260 {}
N 2720 -260 3120 -260 {}
N 3120 -260 3500 -260 {}
N 600 -620 660 -620 {}
N 660 -620 1060 -620 {}
N 1060 -620 1460 -620 {}
N 1460 -620 1860 -620 {}
N 1860 -620 2260 -620 {}
N 2260 -620 2660 -620 {}
N 2660 -620 3120 -620 {}
N 3120 -620 3500 -620 {}
N 600 -600 780 -600 {}
N 780 -600 1180 -600 {}
N 1180 -600 1580 -600 {}
N 1580 -600 1980 -600 {}
N 1980 -600 2380 -600 {}
N 2380 -600 2780 -600 {}
N 2780 -600 3500 -600 {}
N 600 -560 660 -560 {}
N 660 -560 1060 -560 {}
N 1060 -560 1460 -560 {}
N 1460 -560 1860 -560 {}
N 1860 -560 2260 -560 {}
N 2260 -560 2660 -560 {}
N 2660 -560 3120 -560 {}
N 3120 -560 3500 -560 {}
N 600 -540 780 -540 {}
N 780 -540 1180 -540 {}
N 1180 -540 1580 -540 {}
N 1580 -540 1980 -540 {}
N 1980 -540 2380 -540 {}
N 2380 -540 2780 -540 {}
N 2780 -540 3500 -540 {}
