v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 180 -580 150 -580 {}
N 550 -580 580 -580 {}
N 220 -580 310 -580 {}
N 510 -580 435 -580 {}
N -300 -640 220 -640 {}
N 220 -640 510 -640 {}
N 220 -610 220 -640 {}
N 510 -610 510 -640 {}
N 220 -550 220 -520 {}
N 510 -550 510 -520 {}
N 220 -520 510 -520 {}
N 550 -280 580 -280 {}
N 220 -280 310 -280 {}
N 510 -280 435 -280 {}
N -300 -340 220 -340 {}
N 220 -340 510 -340 {}
N 220 -310 220 -340 {}
N 510 -310 510 -340 {}
N 220 -250 220 -220 {}
N 510 -250 510 -220 {}
N 220 -220 510 -220 {}
N 750 -430 720 -430 {}
N 790 -430 880 -430 {}
N 1080 -430 1005 -430 {}
N 510 -520 790 -520 {}
N 790 -520 1080 -520 {}
N 1080 -520 1280 -520 {}
N 790 -460 790 -520 {}
N 1080 -460 1080 -520 {}
N 510 -220 790 -220 {}
N 790 -220 1080 -220 {}
N 1080 -220 1280 -220 {}
N 790 -400 790 -220 {}
N 1080 -400 1080 -220 {}
N -300 -130 20 -130 {}
N 20 -130 20 -100 {}
N 20 -70 20 -100 {}
N -300 190 20 190 {}
N 20 190 20 160 {}
N 20 130 20 160 {}
N -20 -70 -60 -70 {}
N -60 -70 -60 30 {}
N -60 30 -60 130 {}
N -60 130 -20 130 {}
N -240 30 -60 30 {}
N 20 -40 20 30 {}
N 20 30 20 100 {}
N 20 30 160 30 {}
N 160 30 600 30 {}
N 600 30 1180 30 {}
N 1180 30 1180 -430 {}
N 1180 -430 1120 -430 {}
N 160 30 160 -280 {}
N 160 -280 180 -280 {}
T {Series gate inp to vip, always on} 100 -820 0 0 0.4 0.4 {}
T {It matches the gate on the vin side, so both inputs
see the same resistance and capacitance.} 100 -780 0 0 0.25 0.25 {}
T {Series gate inn to vin, off in test mode} 100 -500 0 0 0.4 0.4 {}
T {nfet_01v8_lvt 10 / 0.15 keeps the on-resistance near 200 ohm
at vcm 0.6 and 1.62 V, where the PMOS is nearly off. Larger
adds input capacitance for no gain against the 1 kohm source.} 100 -460 0 0 0.25 0.25 {}
T {Short vip to vin in test mode} 720 -820 0 0 0.4 0.4 {}
T {Carries only the off gate's leakage,
so small devices are enough.} 720 -780 0 0 0.25 0.25 {}
T {Test inverter} -160 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -130 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 190 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -240 30 0 0 {name=p3 lab=test}
C {devices/iopin.sym} -300 -640 0 1 {name=p4 lab=inp}
C {devices/iopin.sym} -300 -340 0 1 {name=p5 lab=inn}
C {devices/iopin.sym} 1280 -520 0 0 {name=p6 lab=vip}
C {devices/iopin.sym} 1280 -220 0 0 {name=p7 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 0 -70 0 0 {name=Mtestinv_p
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 130 0 0 {name=Mtestinv_n
W=0.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -580 0 0 {name=Mseriesp_n
W=10
L=0.15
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
C {sky130_fd_pr/pfet_01v8.sym} 530 -580 0 1 {name=Mseriesp_p
W=4
L=0.15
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -280 0 0 {name=Mseriesn_n
W=10
L=0.15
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
C {sky130_fd_pr/pfet_01v8.sym} 530 -280 0 1 {name=Mseriesn_p
W=4
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 770 -430 0 0 {name=Mshort_n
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
C {sky130_fd_pr/pfet_01v8.sym} 1100 -430 0 1 {name=Mshort_p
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 150 -580 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 580 -580 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 310 -580 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 435 -580 0 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 580 -280 0 1 {name=l5 lab=test}
C {devices/lab_pin.sym} 310 -280 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 435 -280 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 720 -430 0 0 {name=l8 lab=test}
C {devices/lab_pin.sym} 880 -430 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 1005 -430 0 0 {name=l10 lab=vdd}
C {devices/lab_wire.sym} 600 30 0 0 {name=l11 lab=testb}
