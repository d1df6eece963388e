v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Test inverter} -460 -560 0 0 0.4 0.4 {}
T {Series gate inp to vip, always on} -160 -560 0 0 0.4 0.4 {}
T {It matches the gate on the vin side, so both inputs
see the same resistance and capacitance.} -160 -200 0 0 0.25 0.25 {}
T {Series gate inn to vin, off in test mode} 300 -560 0 0 0.4 0.4 {}
T {nfet_01v8_lvt 10 / 0.15 keeps the on-resistance near 200 ohm
at vcm 0.6 and 1.62 V, where the PMOS is nearly off. Larger
adds input capacitance for no gain against the 1 kohm source.} 300 -200 0 0 0.25 0.25 {}
T {Short vip to vin in test mode} 760 -560 0 0 0.4 0.4 {}
T {Carries only the off gate's leakage,
so small devices are enough.} 760 -200 0 0 0.25 0.25 {}
C {devices/iopin.sym} -700 -560 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 -530 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -680 -480 0 0 {name=p3 lab=test}
C {devices/iopin.sym} -700 -430 0 0 {name=p4 lab=inp}
C {devices/iopin.sym} -700 -400 0 0 {name=p5 lab=inn}
C {devices/iopin.sym} -700 -370 0 0 {name=p6 lab=vip}
C {devices/iopin.sym} -700 -340 0 0 {name=p7 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} -400 -450 0 0 {name=Mtestinv_p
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
C {devices/lab_pin.sym} -420 -450 0 0 {name=l1 lab=test}
C {devices/lab_pin.sym} -380 -480 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -380 -450 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -380 -420 0 1 {name=l4 lab=testb}
C {sky130_fd_pr/nfet_01v8.sym} -400 -300 0 0 {name=Mtestinv_n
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
C {devices/lab_pin.sym} -420 -300 0 0 {name=l5 lab=test}
C {devices/lab_pin.sym} -380 -330 0 1 {name=l6 lab=testb}
C {devices/lab_pin.sym} -380 -300 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -380 -270 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -450 0 0 {name=Mseriesp_n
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
C {devices/lab_pin.sym} -120 -450 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -80 -480 0 1 {name=l10 lab=inp}
C {devices/lab_pin.sym} -80 -450 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} -80 -420 0 1 {name=l12 lab=vip}
C {sky130_fd_pr/pfet_01v8.sym} -100 -300 0 0 {name=Mseriesp_p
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
C {devices/lab_pin.sym} -120 -300 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} -80 -330 0 1 {name=l14 lab=inp}
C {devices/lab_pin.sym} -80 -300 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} -80 -270 0 1 {name=l16 lab=vip}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -450 0 0 {name=Mseriesn_n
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
C {devices/lab_pin.sym} 340 -450 0 0 {name=l17 lab=testb}
C {devices/lab_pin.sym} 380 -480 0 1 {name=l18 lab=inn}
C {devices/lab_pin.sym} 380 -450 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 380 -420 0 1 {name=l20 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 360 -300 0 0 {name=Mseriesn_p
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
C {devices/lab_pin.sym} 340 -300 0 0 {name=l21 lab=test}
C {devices/lab_pin.sym} 380 -330 0 1 {name=l22 lab=inn}
C {devices/lab_pin.sym} 380 -300 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 380 -270 0 1 {name=l24 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 820 -450 0 0 {name=Mshort_n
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
C {devices/lab_pin.sym} 800 -450 0 0 {name=l25 lab=test}
C {devices/lab_pin.sym} 840 -480 0 1 {name=l26 lab=vip}
C {devices/lab_pin.sym} 840 -450 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 840 -420 0 1 {name=l28 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 820 -300 0 0 {name=Mshort_p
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
C {devices/lab_pin.sym} 800 -300 0 0 {name=l29 lab=testb}
C {devices/lab_pin.sym} 840 -330 0 1 {name=l30 lab=vip}
C {devices/lab_pin.sym} 840 -300 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 840 -270 0 1 {name=l32 lab=vin}
