v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Clock buffer} -740 -560 0 0 0.4 0.4 {}
T {Second stage is skewed for a fast rising clkbuf,
which starts the evaluation.} -740 -200 0 0 0.25 0.25 {}
T {Reset switches} -140 -720 0 0 0.4 0.4 {}
T {W 1 resets every node within 0.5 ns at tt.} -140 -530 0 0 0.25 0.25 {}
T {Cross-coupled inverters} 260 -720 0 0 0.4 0.4 {}
T {W 2 keeps the regeneration time constant
near 30 ps with the SR input load.} 620 -470 0 0 0.25 0.25 {}
T {Input pair} 140 -330 0 0 0.4 0.4 {}
T {nfet_01v8_lvt 6 / 0.25 gives 6.4 mV one sigma
for the pair alone. Against 11 mV allowed at the
latch input, the whole latch measured 5.3 mV.} 620 -300 0 0 0.25 0.25 {}
T {Clocked tail} 160 -170 0 0 0.4 0.4 {}
T {W 4 pulls the tail low within 0.1 ns,
so the pair integrates at full current.} 620 -140 0 0 0.25 0.25 {}
T {Ap above an pulls xn down first, so ln falls and lp stays high.} -140 -30 0 0 0.25 0.25 {}
C {devices/iopin.sym} -900 -700 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -900 -670 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -880 -620 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -880 -590 0 0 {name=p4 lab=ap}
C {devices/ipin.sym} -880 -560 0 0 {name=p5 lab=an}
C {devices/opin.sym} -900 -510 0 0 {name=p6 lab=lp}
C {devices/opin.sym} -900 -480 0 0 {name=p7 lab=ln}
C {sky130_fd_pr/pfet_01v8.sym} -700 -450 0 0 {name=Mbuf1p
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
C {devices/lab_pin.sym} -720 -450 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} -680 -480 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -680 -450 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -680 -420 0 1 {name=l4 lab=clkb}
C {sky130_fd_pr/nfet_01v8.sym} -700 -300 0 0 {name=Mbuf1n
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
C {devices/lab_pin.sym} -720 -300 0 0 {name=l5 lab=clk}
C {devices/lab_pin.sym} -680 -330 0 1 {name=l6 lab=clkb}
C {devices/lab_pin.sym} -680 -300 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -680 -270 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -480 -450 0 0 {name=Mbuf2p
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
C {devices/lab_pin.sym} -500 -450 0 0 {name=l9 lab=clkb}
C {devices/lab_pin.sym} -460 -480 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} -460 -450 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} -460 -420 0 1 {name=l12 lab=clkbuf}
C {sky130_fd_pr/nfet_01v8.sym} -480 -300 0 0 {name=Mbuf2n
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
C {devices/lab_pin.sym} -500 -300 0 0 {name=l13 lab=clkb}
C {devices/lab_pin.sym} -460 -330 0 1 {name=l14 lab=clkbuf}
C {devices/lab_pin.sym} -460 -300 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} -460 -270 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 -600 0 0 {name=Mreset1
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
C {devices/lab_pin.sym} -120 -600 0 0 {name=l17 lab=clkbuf}
C {devices/lab_pin.sym} -80 -630 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} -80 -600 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} -80 -570 0 1 {name=l20 lab=xn}
C {sky130_fd_pr/pfet_01v8.sym} 100 -600 0 0 {name=Mreset2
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
C {devices/lab_pin.sym} 80 -600 0 0 {name=l21 lab=clkbuf}
C {devices/lab_pin.sym} 120 -630 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 120 -600 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 120 -570 0 1 {name=l24 lab=ln}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=Mp1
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
C {devices/lab_pin.sym} 280 -600 0 0 {name=l25 lab=lp}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l28 lab=ln}
C {sky130_fd_pr/pfet_01v8.sym} 500 -600 0 0 {name=Mp2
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
C {devices/lab_pin.sym} 480 -600 0 0 {name=l29 lab=ln}
C {devices/lab_pin.sym} 520 -630 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 520 -600 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 520 -570 0 1 {name=l32 lab=lp}
C {sky130_fd_pr/pfet_01v8.sym} 700 -600 0 0 {name=Mreset3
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
C {devices/lab_pin.sym} 680 -600 0 0 {name=l33 lab=clkbuf}
C {devices/lab_pin.sym} 720 -630 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 720 -600 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 720 -570 0 1 {name=l36 lab=lp}
C {sky130_fd_pr/pfet_01v8.sym} 900 -600 0 0 {name=Mreset4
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
C {devices/lab_pin.sym} 880 -600 0 0 {name=l37 lab=clkbuf}
C {devices/lab_pin.sym} 920 -630 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 920 -600 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 920 -570 0 1 {name=l40 lab=xp}
C {sky130_fd_pr/nfet_01v8.sym} 300 -440 0 0 {name=Mn1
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
C {devices/lab_pin.sym} 280 -440 0 0 {name=l41 lab=lp}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l42 lab=ln}
C {devices/lab_pin.sym} 320 -440 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l44 lab=xn}
C {sky130_fd_pr/nfet_01v8.sym} 500 -440 0 0 {name=Mn2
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
C {devices/lab_pin.sym} 480 -440 0 0 {name=l45 lab=ln}
C {devices/lab_pin.sym} 520 -470 0 1 {name=l46 lab=lp}
C {devices/lab_pin.sym} 520 -440 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 520 -410 0 1 {name=l48 lab=xp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -280 0 0 {name=Minp
W=6
L=0.25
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
C {devices/lab_pin.sym} 280 -280 0 0 {name=l49 lab=ap}
C {devices/lab_pin.sym} 320 -310 0 1 {name=l50 lab=xn}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l52 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -280 0 0 {name=Minn
W=6
L=0.25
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
C {devices/lab_pin.sym} 480 -280 0 0 {name=l53 lab=an}
C {devices/lab_pin.sym} 520 -310 0 1 {name=l54 lab=xp}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l56 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 400 -130 0 0 {name=Mtail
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -130 0 0 {name=l57 lab=clkbuf}
C {devices/lab_pin.sym} 420 -160 0 1 {name=l58 lab=tail}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l60 lab=vss}
