v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -500 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 -470 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -700 -440 0 0 {name=p3 lab=ibias}
C {devices/opin.sym} -700 -410 0 0 {name=p4 lab=vbp}
C {devices/opin.sym} -700 -380 0 0 {name=p5 lab=vbl}
C {devices/opin.sym} -700 -350 0 0 {name=p6 lab=vcasn}
C {devices/opin.sym} -700 -320 0 0 {name=p7 lab=vcasp}
T {Reference and its mirrors} -400 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -300 0 0 {name=Mreference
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
C {devices/lab_pin.sym} -420 -300 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -380 -330 0 1 {name=l2 lab=ibias}
C {devices/lab_pin.sym} -380 -300 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} -380 -270 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 -300 0 0 {name=Msinkp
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
C {devices/lab_pin.sym} -220 -300 0 0 {name=l5 lab=ibias}
C {devices/lab_pin.sym} -180 -330 0 1 {name=l6 lab=vbp}
C {devices/lab_pin.sym} -180 -300 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -180 -270 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=Msinkl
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
C {devices/lab_pin.sym} -20 -300 0 0 {name=l9 lab=ibias}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l10 lab=vbl}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=Msinkc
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
C {devices/lab_pin.sym} 180 -300 0 0 {name=l13 lab=ibias}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l14 lab=vcasp}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l16 lab=vss}
T {10 uA from the ibias pin. L 2 units of 2.5 uA,
10 uA to vbp and vbl, 2.5 uA to vcasp.} -400 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -500 0 0 {name=Mdiodep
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
C {devices/lab_pin.sym} -220 -500 0 0 {name=l17 lab=vbp}
C {devices/lab_pin.sym} -180 -530 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} -180 -500 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} -180 -470 0 1 {name=l20 lab=vbp}
T {One tenth of the preamplifier tail in its
8 um fingers, so the tail is 100 uA.} -300 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -500 0 0 {name=Mdiodel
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
C {devices/lab_pin.sym} -20 -500 0 0 {name=l21 lab=vbl}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l24 lab=vbl}
T {Same length as the fixed loads. 17 to 26
gives about 15 uA in each.} 0 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -500 0 0 {name=Mdiodec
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
C {devices/lab_pin.sym} 180 -500 0 0 {name=l25 lab=vcasp}
C {devices/lab_pin.sym} 220 -530 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 220 -500 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 220 -470 0 1 {name=l28 lab=vcasp}
T {VSG about 1.05 V at 2.5 uA puts the
DAC unit drains about 0.55 V below vdd.} 200 -580 0 0 0.25 0.25 {}
T {Cascode bias for vcasn} 500 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -500 0 0 {name=Msourcen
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
C {devices/lab_pin.sym} 480 -500 0 0 {name=l29 lab=vbp}
C {devices/lab_pin.sym} 520 -530 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 520 -500 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 520 -470 0 1 {name=l32 lab=vcasn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -300 0 0 {name=Mcascoden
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
C {devices/lab_pin.sym} 480 -300 0 0 {name=l33 lab=vcasn}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l34 lab=vcasn}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l36 lab=stack}
C {sky130_fd_pr/res_high_po.sym} 500 -150 0 0 {name=Rstack
W=0.35
L=21
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 -180 0 1 {name=l37 lab=stack}
C {devices/lab_pin.sym} 500 -120 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l39 lab=vss}
T {5 uA from vbp. The top device has the
density of the preamplifier cascodes, and the
resistor holds stack near 0.2 V at every
temperature, which becomes the folding-node
voltage. A triode device here rose 0.12 V
from -40 to 85 C and took the mirror
cascodes out of saturation when hot.} 600 -320 0 0 0.25 0.25 {}
T {Generated by xschem/generate/cells.py} -900 -1000 0 0 0.3 0.3 {}
