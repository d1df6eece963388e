v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 20 -220 20 -190 {}
N 20 -190 20 -100 {}
N -300 -300 -90 -300 {}
N -90 -300 20 -300 {}
N 20 -300 20 -250 {}
N -90 -300 -90 -150 {}
N -90 -150 -20 -150 {}
N -20 -150 -20 -220 {}
N 260 -220 260 -190 {}
N 260 -190 260 -100 {}
N 220 -220 220 -150 {}
N 260 -440 260 -470 {}
N 260 -470 260 -520 {}
N 260 -410 260 -380 {}
N 260 -380 260 -330 {}
N 260 -330 260 -250 {}
N 220 -440 200 -440 {}
N 200 -440 200 -380 {}
N 200 -380 260 -380 {}
N 260 -330 320 -330 {}
N 500 -220 500 -190 {}
N 500 -190 500 -100 {}
N 460 -220 460 -150 {}
N 500 -440 500 -470 {}
N 500 -470 500 -520 {}
N 500 -410 500 -380 {}
N 500 -380 500 -330 {}
N 500 -330 500 -250 {}
N 460 -440 440 -440 {}
N 440 -440 440 -380 {}
N 440 -380 500 -380 {}
N 500 -330 560 -330 {}
N 740 -220 740 -190 {}
N 740 -190 740 -100 {}
N 700 -220 700 -150 {}
N 740 -440 740 -470 {}
N 740 -470 740 -520 {}
N 740 -410 740 -380 {}
N 740 -380 740 -330 {}
N 740 -330 740 -250 {}
N 700 -440 680 -440 {}
N 680 -440 680 -380 {}
N 680 -380 740 -380 {}
N 740 -330 800 -330 {}
N -20 -150 220 -150 {}
N 220 -150 460 -150 {}
N 460 -150 700 -150 {}
N 1020 -440 1020 -470 {}
N 1020 -470 1020 -520 {}
N 980 -440 950 -440 {}
N 1020 -410 1020 -370 {}
N 1020 -370 1020 -330 {}
N 1020 -330 1020 -280 {}
N 1020 -370 1080 -370 {}
N 1020 -330 920 -330 {}
N 920 -330 920 -250 {}
N 920 -250 980 -250 {}
N 1020 -220 1020 -200 {}
N 1020 -200 1020 -180 {}
N 1020 -120 1020 -100 {}
N 1000 -150 980 -150 {}
N 980 -150 980 -100 {}
N 1020 -250 1150 -250 {}
N 1150 -250 1150 -100 {}
N -300 -520 260 -520 {}
N 260 -520 500 -520 {}
N 500 -520 740 -520 {}
N 740 -520 1020 -520 {}
N -300 -100 20 -100 {}
N 20 -100 260 -100 {}
N 260 -100 500 -100 {}
N 500 -100 740 -100 {}
N 740 -100 980 -100 {}
N 980 -100 1020 -100 {}
N 1020 -100 1150 -100 {}
T {Reference and its mirrors} -100 -700 0 0 0.4 0.4 {}
T {One tenth of the preamplifier
tail in its 8 um fingers,
so the tail is 100 uA.} 180 -640 0 0 0.25 0.25 {}
T {Same length as the fixed
loads. 17 to 26 gives about
15 uA in each.} 420 -640 0 0 0.25 0.25 {}
T {VSG about 1.05 V at 2.5 uA
puts the DAC unit drains
about 0.55 V below vdd.} 660 -640 0 0 0.25 0.25 {}
T {10 uA from the ibias pin. L 2 units of 2.5 uA,
10 uA to vbp and vbl, 2.5 uA to vcasp.} -100 -70 0 0 0.25 0.25 {}
T {Cascode bias for vcasn} 900 -700 0 0 0.4 0.4 {}
T {5 uA from vbp. The top device has the
density of the preamplifier cascodes, and the
resistor holds stack near 0.2 V at every
temperature, which becomes the folding-node
voltage. A triode device here rose 0.12 V
from -40 to 85 C and took the mirror
cascodes out of saturation when hot.} 1190 -330 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -520 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -100 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -300 0 1 {name=p3 lab=ibias}
C {devices/opin.sym} 320 -330 0 0 {name=p4 lab=vbp}
C {devices/opin.sym} 560 -330 0 0 {name=p5 lab=vbl}
C {devices/opin.sym} 1080 -370 0 0 {name=p6 lab=vcasn}
C {devices/opin.sym} 800 -330 0 0 {name=p7 lab=vcasp}
C {sky130_fd_pr/nfet_01v8.sym} 0 -220 0 0 {name=Mreference
W=8
L=2
nf=4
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
C {sky130_fd_pr/nfet_01v8.sym} 240 -220 0 0 {name=Msinkp
W=8
L=2
nf=4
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
C {sky130_fd_pr/nfet_01v8.sym} 480 -220 0 0 {name=Msinkl
W=8
L=2
nf=4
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
C {sky130_fd_pr/nfet_01v8.sym} 720 -220 0 0 {name=Msinkc
W=2
L=2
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
C {sky130_fd_pr/pfet_01v8.sym} 240 -440 0 0 {name=Mdiodep
W=16
L=1
nf=2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -440 0 0 {name=Mdiodel
W=17
L=3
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -440 0 0 {name=Mdiodec
W=0.5
L=2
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
C {sky130_fd_pr/pfet_01v8.sym} 1000 -440 0 0 {name=Msourcen
W=8
L=1
nf=4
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -250 0 0 {name=Mcascoden
W=1.6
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
C {sky130_fd_pr/res_high_po.sym} 1020 -150 0 0 {name=Rstack
W=0.35
L=21
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 950 -440 0 0 {name=l1 lab=vbp}
C {devices/lab_wire.sym} 1020 -200 0 0 {name=l2 lab=stack}
