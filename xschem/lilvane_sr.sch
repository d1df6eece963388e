v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Input buffers} -460 -760 0 0 0.4 0.4 {}
T {Two inverters isolate the latch from the NAND gates. A NAND input's
load depends on the stored state, so NAND inputs on ln and lp made
the latch repeat its last decision at 1 mV (ff, 85 C, common mode 1.3 V).
The first inverter, 0.84 / 1.68, keeps the latch outputs light. Every
device is twice its first size, because the drawn wiring slowed the stage.} -460 -880 0 0 0.25 0.25 {}
T {Set side (ln falls when ap > an)} -460 -720 0 0 0.3 0.3 {}
T {Reset side (lp falls when an > ap)} -460 -320 0 0 0.3 0.3 {}
T {Cross-coupled NAND2} 20 -760 0 0 0.4 0.4 {}
T {Feedback input on top of each stack,
because it switches last.} 20 -300 0 0 0.25 0.25 {}
T {Output inverters} 380 -760 0 0 0.4 0.4 {}
T {P 4 / N 2 drive 20 fF and the
drawn wiring in about 60 ps at tt.} 380 -300 0 0 0.25 0.25 {}
C {devices/iopin.sym} -800 -700 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -800 -670 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -780 -620 0 0 {name=p3 lab=lp}
C {devices/ipin.sym} -780 -590 0 0 {name=p4 lab=ln}
C {devices/opin.sym} -800 -540 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -800 -510 0 0 {name=p6 lab=outn}
C {sky130_fd_pr/pfet_01v8.sym} -400 -600 0 0 {name=Minset_p
W=1.68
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
C {devices/lab_pin.sym} -420 -600 0 0 {name=l1 lab=ln}
C {devices/lab_pin.sym} -380 -630 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -380 -600 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -380 -570 0 1 {name=l4 lab=lnb}
C {sky130_fd_pr/nfet_01v8.sym} -400 -450 0 0 {name=Minset_n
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -420 -450 0 0 {name=l5 lab=ln}
C {devices/lab_pin.sym} -380 -480 0 1 {name=l6 lab=lnb}
C {devices/lab_pin.sym} -380 -450 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -380 -420 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 -600 0 0 {name=Mbufset_p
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
C {devices/lab_pin.sym} -220 -600 0 0 {name=l9 lab=lnb}
C {devices/lab_pin.sym} -180 -630 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} -180 -600 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} -180 -570 0 1 {name=l12 lab=setb}
C {sky130_fd_pr/nfet_01v8.sym} -200 -450 0 0 {name=Mbufset_n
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
C {devices/lab_pin.sym} -220 -450 0 0 {name=l13 lab=lnb}
C {devices/lab_pin.sym} -180 -480 0 1 {name=l14 lab=setb}
C {devices/lab_pin.sym} -180 -450 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} -180 -420 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=Mnandset_p1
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
C {devices/lab_pin.sym} -20 -600 0 0 {name=l17 lab=setb}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l20 lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=Mnandset_p2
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
C {devices/lab_pin.sym} 180 -600 0 0 {name=l21 lab=qb}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l24 lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 100 -470 0 0 {name=Mnandset_n1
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
C {devices/lab_pin.sym} 80 -470 0 0 {name=l25 lab=qb}
C {devices/lab_pin.sym} 120 -500 0 1 {name=l26 lab=q}
C {devices/lab_pin.sym} 120 -470 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 120 -440 0 1 {name=l28 lab=stackset}
C {sky130_fd_pr/nfet_01v8.sym} 100 -370 0 0 {name=Mnandset_n2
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
C {devices/lab_pin.sym} 80 -370 0 0 {name=l29 lab=setb}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l30 lab=stackset}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 120 -340 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 -600 0 0 {name=Moutn_p
W=4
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
C {devices/lab_pin.sym} 400 -600 0 0 {name=l33 lab=q}
C {devices/lab_pin.sym} 440 -630 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 440 -600 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 440 -570 0 1 {name=l36 lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 420 -450 0 0 {name=Moutn_n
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
C {devices/lab_pin.sym} 400 -450 0 0 {name=l37 lab=q}
C {devices/lab_pin.sym} 440 -480 0 1 {name=l38 lab=outn}
C {devices/lab_pin.sym} 440 -450 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 440 -420 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 -200 0 0 {name=Minreset_p
W=1.68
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
C {devices/lab_pin.sym} -420 -200 0 0 {name=l41 lab=lp}
C {devices/lab_pin.sym} -380 -230 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} -380 -200 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} -380 -170 0 1 {name=l44 lab=lpb}
C {sky130_fd_pr/nfet_01v8.sym} -400 -50 0 0 {name=Minreset_n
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -420 -50 0 0 {name=l45 lab=lp}
C {devices/lab_pin.sym} -380 -80 0 1 {name=l46 lab=lpb}
C {devices/lab_pin.sym} -380 -50 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} -380 -20 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 -200 0 0 {name=Mbufreset_p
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
C {devices/lab_pin.sym} -220 -200 0 0 {name=l49 lab=lpb}
C {devices/lab_pin.sym} -180 -230 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} -180 -200 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} -180 -170 0 1 {name=l52 lab=resetb}
C {sky130_fd_pr/nfet_01v8.sym} -200 -50 0 0 {name=Mbufreset_n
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
C {devices/lab_pin.sym} -220 -50 0 0 {name=l53 lab=lpb}
C {devices/lab_pin.sym} -180 -80 0 1 {name=l54 lab=resetb}
C {devices/lab_pin.sym} -180 -50 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} -180 -20 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=Mnandreset_p1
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
C {devices/lab_pin.sym} -20 -200 0 0 {name=l57 lab=resetb}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l60 lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=Mnandreset_p2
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
C {devices/lab_pin.sym} 180 -200 0 0 {name=l61 lab=q}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l64 lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} 100 -70 0 0 {name=Mnandreset_n1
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
C {devices/lab_pin.sym} 80 -70 0 0 {name=l65 lab=q}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l66 lab=qb}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 120 -40 0 1 {name=l68 lab=stackreset}
C {sky130_fd_pr/nfet_01v8.sym} 100 30 0 0 {name=Mnandreset_n2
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
C {devices/lab_pin.sym} 80 30 0 0 {name=l69 lab=resetb}
C {devices/lab_pin.sym} 120 0 0 1 {name=l70 lab=stackreset}
C {devices/lab_pin.sym} 120 30 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 120 60 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 -200 0 0 {name=Moutp_p
W=4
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
C {devices/lab_pin.sym} 400 -200 0 0 {name=l73 lab=qb}
C {devices/lab_pin.sym} 440 -230 0 1 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 440 -200 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 440 -170 0 1 {name=l76 lab=outp}
C {sky130_fd_pr/nfet_01v8.sym} 420 -50 0 0 {name=Moutp_n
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
C {devices/lab_pin.sym} 400 -50 0 0 {name=l77 lab=qb}
C {devices/lab_pin.sym} 440 -80 0 1 {name=l78 lab=outp}
C {devices/lab_pin.sym} 440 -50 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 440 -20 0 1 {name=l80 lab=vss}
C {devices/opin.sym} -800 -480 0 0 {name=p7 lab=decided}
T {Decision flag} 580 -760 0 0 0.4 0.4 {}
T {High once either latch output has fallen. The preamplifier
equalizes its mirror diodes with it for the rest of the
evaluation, which clears the memory of a large input
before the reset phase.} 580 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 -600 0 0 {name=Mdecided_p1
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
C {devices/lab_pin.sym} 560 -600 0 0 {name=l501 lab=setb}
C {devices/lab_pin.sym} 600 -630 0 1 {name=l502 lab=vdd}
C {devices/lab_pin.sym} 600 -600 0 1 {name=l503 lab=vdd}
C {devices/lab_pin.sym} 600 -570 0 1 {name=l504 lab=decided}
C {sky130_fd_pr/pfet_01v8.sym} 780 -600 0 0 {name=Mdecided_p2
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
C {devices/lab_pin.sym} 760 -600 0 0 {name=l505 lab=resetb}
C {devices/lab_pin.sym} 800 -630 0 1 {name=l506 lab=vdd}
C {devices/lab_pin.sym} 800 -600 0 1 {name=l507 lab=vdd}
C {devices/lab_pin.sym} 800 -570 0 1 {name=l508 lab=decided}
C {sky130_fd_pr/nfet_01v8.sym} 580 -450 0 0 {name=Mdecided_n1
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
C {devices/lab_pin.sym} 560 -450 0 0 {name=l509 lab=setb}
C {devices/lab_pin.sym} 600 -480 0 1 {name=l510 lab=decided}
C {devices/lab_pin.sym} 600 -450 0 1 {name=l511 lab=vss}
C {devices/lab_pin.sym} 600 -420 0 1 {name=l512 lab=stackdecided}
C {sky130_fd_pr/nfet_01v8.sym} 780 -450 0 0 {name=Mdecided_n2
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
C {devices/lab_pin.sym} 760 -450 0 0 {name=l513 lab=resetb}
C {devices/lab_pin.sym} 800 -480 0 1 {name=l514 lab=stackdecided}
C {devices/lab_pin.sym} 800 -450 0 1 {name=l515 lab=vss}
C {devices/lab_pin.sym} 800 -420 0 1 {name=l516 lab=vss}
