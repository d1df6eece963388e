v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N -20 -920 -20 -950 {}
N -20 -950 -20 -1000 {}
N -100 -920 -60 -920 {}
N -20 -720 -110 -720 {}
N -20 -580 -20 -550 {}
N -20 -890 -20 -790 {}
N -20 -790 -20 -750 {}
N -20 -690 -20 -650 {}
N -20 -650 -20 -610 {}
N -20 -550 -20 -500 {}
N -20 -790 100 -790 {}
N 100 -790 100 -720 {}
N 100 -720 100 -650 {}
N 100 -650 100 -580 {}
N 100 -580 20 -580 {}
N 20 -720 100 -720 {}
N 320 -720 410 -720 {}
N 320 -580 320 -550 {}
N 320 -690 320 -650 {}
N 320 -650 320 -610 {}
N 320 -550 320 -500 {}
N 280 -720 190 -720 {}
N 190 -720 190 -650 {}
N 190 -650 190 -580 {}
N 190 -580 280 -580 {}
N 100 -650 180 -650 {}
N 180 -650 190 -650 {}
N 320 -920 320 -950 {}
N 320 -950 320 -1000 {}
N 280 -920 280 -850 {}
N 540 -920 540 -950 {}
N 540 -950 540 -1000 {}
N 500 -920 500 -850 {}
N 320 -750 320 -850 {}
N 320 -850 320 -890 {}
N 540 -890 540 -850 {}
N 920 -920 920 -950 {}
N 920 -950 920 -1000 {}
N 880 -920 880 -850 {}
N 920 -890 920 -820 {}
N 920 -820 920 -800 {}
N 920 -720 1010 -720 {}
N 880 -720 850 -720 {}
N 920 -750 920 -800 {}
N 820 -580 820 -610 {}
N 1020 -580 1020 -610 {}
N 820 -610 820 -640 {}
N 820 -640 870 -640 {}
N 870 -640 920 -640 {}
N 920 -640 1020 -640 {}
N 1020 -640 1020 -610 {}
N 920 -690 920 -640 {}
N 750 -580 780 -580 {}
N 820 -550 820 -400 {}
N 1020 -550 1020 -360 {}
N 1180 -650 1180 -680 {}
N 1180 -510 1180 -480 {}
N 1180 -680 1180 -700 {}
N 1180 -480 1180 -460 {}
N 1180 -620 1180 -580 {}
N 1180 -580 1180 -540 {}
N 1180 -580 1130 -580 {}
N 1130 -580 1060 -580 {}
N 1220 -650 1290 -650 {}
N 1290 -650 1290 -580 {}
N 1290 -580 1290 -510 {}
N 1290 -510 1220 -510 {}
N 1290 -580 1320 -580 {}
N 1580 -920 1580 -950 {}
N 1580 -950 1580 -1000 {}
N 1540 -920 1540 -850 {}
N 1580 -890 1580 -800 {}
N 1740 -920 1740 -950 {}
N 1740 -950 1740 -1000 {}
N 1700 -920 1700 -850 {}
N 1740 -890 1740 -800 {}
N 1660 -720 1750 -720 {}
N 1620 -720 1590 -720 {}
N 1660 -750 1660 -800 {}
N 1580 -800 1660 -800 {}
N 1660 -800 1680 -800 {}
N 1680 -800 1740 -800 {}
N 1560 -580 1560 -610 {}
N 1760 -580 1760 -610 {}
N 1560 -610 1560 -640 {}
N 1560 -640 1610 -640 {}
N 1610 -640 1660 -640 {}
N 1660 -640 1760 -640 {}
N 1760 -640 1760 -610 {}
N 1660 -690 1660 -640 {}
N 1490 -580 1520 -580 {}
N 1560 -550 1560 -400 {}
N 1760 -550 1760 -360 {}
N 1920 -650 1920 -680 {}
N 1920 -510 1920 -480 {}
N 1920 -680 1920 -700 {}
N 1920 -480 1920 -460 {}
N 1920 -620 1920 -580 {}
N 1920 -580 1920 -540 {}
N 1920 -580 1870 -580 {}
N 1870 -580 1800 -580 {}
N 1960 -650 2030 -650 {}
N 2030 -650 2030 -580 {}
N 2030 -580 2030 -510 {}
N 2030 -510 1960 -510 {}
N 2030 -580 2060 -580 {}
N 2240 -920 2240 -950 {}
N 2240 -950 2240 -1000 {}
N 2200 -920 2200 -850 {}
N 2240 -890 2240 -800 {}
N 2400 -920 2400 -950 {}
N 2400 -950 2400 -1000 {}
N 2360 -920 2360 -850 {}
N 2400 -890 2400 -800 {}
N 2560 -920 2560 -950 {}
N 2560 -950 2560 -1000 {}
N 2520 -920 2520 -850 {}
N 2560 -890 2560 -800 {}
N 2720 -920 2720 -950 {}
N 2720 -950 2720 -1000 {}
N 2680 -920 2680 -850 {}
N 2720 -890 2720 -800 {}
N 2480 -720 2570 -720 {}
N 2440 -720 2410 -720 {}
N 2480 -750 2480 -800 {}
N 2240 -800 2400 -800 {}
N 2400 -800 2480 -800 {}
N 2480 -800 2560 -800 {}
N 2560 -800 2660 -800 {}
N 2660 -800 2720 -800 {}
N 2380 -580 2380 -610 {}
N 2580 -580 2580 -610 {}
N 2380 -610 2380 -640 {}
N 2380 -640 2430 -640 {}
N 2430 -640 2480 -640 {}
N 2480 -640 2580 -640 {}
N 2580 -640 2580 -610 {}
N 2480 -690 2480 -640 {}
N 2310 -580 2340 -580 {}
N 2380 -550 2380 -400 {}
N 2580 -550 2580 -360 {}
N 2740 -650 2740 -680 {}
N 2740 -510 2740 -480 {}
N 2740 -680 2740 -700 {}
N 2740 -480 2740 -460 {}
N 2740 -620 2740 -580 {}
N 2740 -580 2740 -540 {}
N 2740 -580 2690 -580 {}
N 2690 -580 2620 -580 {}
N 2780 -650 2850 -650 {}
N 2850 -650 2850 -580 {}
N 2850 -580 2850 -510 {}
N 2850 -510 2780 -510 {}
N 2850 -580 2880 -580 {}
N 3060 -920 3060 -950 {}
N 3060 -950 3060 -1000 {}
N 3020 -920 3020 -850 {}
N 3060 -890 3060 -800 {}
N 3220 -920 3220 -950 {}
N 3220 -950 3220 -1000 {}
N 3180 -920 3180 -850 {}
N 3220 -890 3220 -800 {}
N 3380 -920 3380 -950 {}
N 3380 -950 3380 -1000 {}
N 3340 -920 3340 -850 {}
N 3380 -890 3380 -800 {}
N 3540 -920 3540 -950 {}
N 3540 -950 3540 -1000 {}
N 3500 -920 3500 -850 {}
N 3540 -890 3540 -800 {}
N 3700 -920 3700 -950 {}
N 3700 -950 3700 -1000 {}
N 3660 -920 3660 -850 {}
N 3700 -890 3700 -800 {}
N 3860 -920 3860 -950 {}
N 3860 -950 3860 -1000 {}
N 3820 -920 3820 -850 {}
N 3860 -890 3860 -800 {}
N 4020 -920 4020 -950 {}
N 4020 -950 4020 -1000 {}
N 3980 -920 3980 -850 {}
N 4020 -890 4020 -800 {}
N 4180 -920 4180 -950 {}
N 4180 -950 4180 -1000 {}
N 4140 -920 4140 -850 {}
N 4180 -890 4180 -800 {}
N 3620 -720 3710 -720 {}
N 3580 -720 3550 -720 {}
N 3620 -750 3620 -800 {}
N 3060 -800 3220 -800 {}
N 3220 -800 3380 -800 {}
N 3380 -800 3540 -800 {}
N 3540 -800 3620 -800 {}
N 3620 -800 3700 -800 {}
N 3700 -800 3860 -800 {}
N 3860 -800 4020 -800 {}
N 4020 -800 4120 -800 {}
N 4120 -800 4180 -800 {}
N 3520 -580 3520 -610 {}
N 3720 -580 3720 -610 {}
N 3520 -610 3520 -640 {}
N 3520 -640 3570 -640 {}
N 3570 -640 3620 -640 {}
N 3620 -640 3720 -640 {}
N 3720 -640 3720 -610 {}
N 3620 -690 3620 -640 {}
N 3450 -580 3480 -580 {}
N 3520 -550 3520 -400 {}
N 3720 -550 3720 -360 {}
N 3880 -650 3880 -680 {}
N 3880 -510 3880 -480 {}
N 3880 -680 3880 -700 {}
N 3880 -480 3880 -460 {}
N 3880 -620 3880 -580 {}
N 3880 -580 3880 -540 {}
N 3880 -580 3830 -580 {}
N 3830 -580 3760 -580 {}
N 3920 -650 3990 -650 {}
N 3990 -650 3990 -580 {}
N 3990 -580 3990 -510 {}
N 3990 -510 3920 -510 {}
N 3990 -580 4020 -580 {}
N 4430 -920 4430 -950 {}
N 4430 -950 4430 -1000 {}
N 4390 -920 4390 -850 {}
N 4430 -890 4430 -800 {}
N 4590 -920 4590 -950 {}
N 4590 -950 4590 -1000 {}
N 4550 -920 4550 -850 {}
N 4590 -890 4590 -800 {}
N 4750 -920 4750 -950 {}
N 4750 -950 4750 -1000 {}
N 4710 -920 4710 -850 {}
N 4750 -890 4750 -800 {}
N 4910 -920 4910 -950 {}
N 4910 -950 4910 -1000 {}
N 4870 -920 4870 -850 {}
N 4910 -890 4910 -800 {}
N 5070 -920 5070 -950 {}
N 5070 -950 5070 -1000 {}
N 5030 -920 5030 -850 {}
N 5070 -890 5070 -800 {}
N 5230 -920 5230 -950 {}
N 5230 -950 5230 -1000 {}
N 5190 -920 5190 -850 {}
N 5230 -890 5230 -800 {}
N 5390 -920 5390 -950 {}
N 5390 -950 5390 -1000 {}
N 5350 -920 5350 -850 {}
N 5390 -890 5390 -800 {}
N 5550 -920 5550 -950 {}
N 5550 -950 5550 -1000 {}
N 5510 -920 5510 -850 {}
N 5550 -890 5550 -800 {}
N 5710 -920 5710 -950 {}
N 5710 -950 5710 -1000 {}
N 5670 -920 5670 -850 {}
N 5710 -890 5710 -800 {}
N 5870 -920 5870 -950 {}
N 5870 -950 5870 -1000 {}
N 5830 -920 5830 -850 {}
N 5870 -890 5870 -800 {}
N 6030 -920 6030 -950 {}
N 6030 -950 6030 -1000 {}
N 5990 -920 5990 -850 {}
N 6030 -890 6030 -800 {}
N 6190 -920 6190 -950 {}
N 6190 -950 6190 -1000 {}
N 6150 -920 6150 -850 {}
N 6190 -890 6190 -800 {}
N 6350 -920 6350 -950 {}
N 6350 -950 6350 -1000 {}
N 6310 -920 6310 -850 {}
N 6350 -890 6350 -800 {}
N 6510 -920 6510 -950 {}
N 6510 -950 6510 -1000 {}
N 6470 -920 6470 -850 {}
N 6510 -890 6510 -800 {}
N 6670 -920 6670 -950 {}
N 6670 -950 6670 -1000 {}
N 6630 -920 6630 -850 {}
N 6670 -890 6670 -800 {}
N 6830 -920 6830 -950 {}
N 6830 -950 6830 -1000 {}
N 6790 -920 6790 -850 {}
N 6830 -890 6830 -800 {}
N 5630 -720 5720 -720 {}
N 5590 -720 5560 -720 {}
N 5630 -750 5630 -800 {}
N 4430 -800 4590 -800 {}
N 4590 -800 4750 -800 {}
N 4750 -800 4910 -800 {}
N 4910 -800 5070 -800 {}
N 5070 -800 5230 -800 {}
N 5230 -800 5390 -800 {}
N 5390 -800 5550 -800 {}
N 5550 -800 5630 -800 {}
N 5630 -800 5710 -800 {}
N 5710 -800 5870 -800 {}
N 5870 -800 6030 -800 {}
N 6030 -800 6190 -800 {}
N 6190 -800 6350 -800 {}
N 6350 -800 6510 -800 {}
N 6510 -800 6670 -800 {}
N 6670 -800 6770 -800 {}
N 6770 -800 6830 -800 {}
N 5530 -580 5530 -610 {}
N 5730 -580 5730 -610 {}
N 5530 -610 5530 -640 {}
N 5530 -640 5580 -640 {}
N 5580 -640 5630 -640 {}
N 5630 -640 5730 -640 {}
N 5730 -640 5730 -610 {}
N 5630 -690 5630 -640 {}
N 5460 -580 5490 -580 {}
N 5530 -550 5530 -400 {}
N 5730 -550 5730 -360 {}
N 5890 -650 5890 -680 {}
N 5890 -510 5890 -480 {}
N 5890 -680 5890 -700 {}
N 5890 -480 5890 -460 {}
N 5890 -620 5890 -580 {}
N 5890 -580 5890 -540 {}
N 5890 -580 5840 -580 {}
N 5840 -580 5770 -580 {}
N 5930 -650 6000 -650 {}
N 6000 -650 6000 -580 {}
N 6000 -580 6000 -510 {}
N 6000 -510 5930 -510 {}
N 6000 -580 6030 -580 {}
N 820 -400 1560 -400 {}
N 1560 -400 2380 -400 {}
N 2380 -400 3520 -400 {}
N 3520 -400 5530 -400 {}
N 5530 -400 7040 -400 {}
N 1020 -360 1760 -360 {}
N 1760 -360 2580 -360 {}
N 2580 -360 3720 -360 {}
N 3720 -360 5730 -360 {}
N 5730 -360 7040 -360 {}
N 280 -850 320 -850 {}
N 320 -850 500 -850 {}
N 500 -850 540 -850 {}
N 540 -850 640 -850 {}
N 640 -850 880 -850 {}
N 880 -850 1540 -850 {}
N 1540 -850 1700 -850 {}
N 1700 -850 2200 -850 {}
N 2200 -850 2360 -850 {}
N 2360 -850 2520 -850 {}
N 2520 -850 2680 -850 {}
N 2680 -850 3020 -850 {}
N 3020 -850 3180 -850 {}
N 3180 -850 3340 -850 {}
N 3340 -850 3500 -850 {}
N 3500 -850 3660 -850 {}
N 3660 -850 3820 -850 {}
N 3820 -850 3980 -850 {}
N 3980 -850 4140 -850 {}
N 4140 -850 4390 -850 {}
N 4390 -850 4550 -850 {}
N 4550 -850 4710 -850 {}
N 4710 -850 4870 -850 {}
N 4870 -850 5030 -850 {}
N 5030 -850 5190 -850 {}
N 5190 -850 5350 -850 {}
N 5350 -850 5510 -850 {}
N 5510 -850 5670 -850 {}
N 5670 -850 5830 -850 {}
N 5830 -850 5990 -850 {}
N 5990 -850 6150 -850 {}
N 6150 -850 6310 -850 {}
N 6310 -850 6470 -850 {}
N 6470 -850 6630 -850 {}
N 6630 -850 6790 -850 {}
N -300 -1000 -20 -1000 {}
N -20 -1000 320 -1000 {}
N 320 -1000 540 -1000 {}
N 540 -1000 920 -1000 {}
N 920 -1000 1580 -1000 {}
N 1580 -1000 1740 -1000 {}
N 1740 -1000 2240 -1000 {}
N 2240 -1000 2400 -1000 {}
N 2400 -1000 2560 -1000 {}
N 2560 -1000 2720 -1000 {}
N 2720 -1000 3060 -1000 {}
N 3060 -1000 3220 -1000 {}
N 3220 -1000 3380 -1000 {}
N 3380 -1000 3540 -1000 {}
N 3540 -1000 3700 -1000 {}
N 3700 -1000 3860 -1000 {}
N 3860 -1000 4020 -1000 {}
N 4020 -1000 4180 -1000 {}
N 4180 -1000 4430 -1000 {}
N 4430 -1000 4590 -1000 {}
N 4590 -1000 4750 -1000 {}
N 4750 -1000 4910 -1000 {}
N 4910 -1000 5070 -1000 {}
N 5070 -1000 5230 -1000 {}
N 5230 -1000 5390 -1000 {}
N 5390 -1000 5550 -1000 {}
N 5550 -1000 5710 -1000 {}
N 5710 -1000 5870 -1000 {}
N 5870 -1000 6030 -1000 {}
N 6030 -1000 6190 -1000 {}
N 6190 -1000 6350 -1000 {}
N 6350 -1000 6510 -1000 {}
N 6510 -1000 6670 -1000 {}
N 6670 -1000 6830 -1000 {}
N -300 -500 -20 -500 {}
N -20 -500 320 -500 {}
T {Reference branch} -160 -1180 0 0 0.4 0.4 {}
T {Unit pfet_01v8 2.5 / 6, 15 um2, near 0.47 uA and gm/I 9,
for 1.4 % one-sigma current matching.} -160 -1130 0 0 0.25 0.25 {}
T {One 8 um finger of the tail (1/20), then 2.62:11, then two units.
So I_unit is about I_tail / 170, and the step is 2 I_unit / Gm.
The ratio was set from the clocked trip points at the five corners
for equal margins on range and step. The L 0.5 cascodes hold
both mirror drains alike over supply and corner.} -160 -460 0 0 0.25 0.25 {}
T {Group 0, 1 unit} 840 -1080 0 0 0.4 0.4 {}
T {Group 1, 2 units} 1500 -1080 0 0 0.4 0.4 {}
T {Group 2, 4 units} 2160 -1080 0 0 0.4 0.4 {}
T {Group 3, 8 units} 2980 -1080 0 0 0.4 0.4 {}
T {Group 4, 16 units} 4350 -1080 0 0 0.4 0.4 {}
T {Cascode and switches scale with the group.
The switch wells sit on steer, so their threshold has no body effect.
Bit high sends the group to foldn, which raises an
and moves the trip point up.} 2980.0 -320 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -1000 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -500 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -100 -920 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} 850 -720 0 0 {name=p4 lab=vcasp}
C {devices/ipin.sym} 750 -580 0 0 {name=p5 lab=trim0}
C {devices/ipin.sym} 1490 -580 0 0 {name=p6 lab=trim1}
C {devices/ipin.sym} 2310 -580 0 0 {name=p7 lab=trim2}
C {devices/ipin.sym} 3450 -580 0 0 {name=p8 lab=trim3}
C {devices/ipin.sym} 5460 -580 0 0 {name=p9 lab=trim4}
C {devices/iopin.sym} 7040 -400 0 0 {name=p10 lab=foldp}
C {devices/iopin.sym} 7040 -360 0 0 {name=p11 lab=foldn}
C {sky130_fd_pr/pfet_01v8.sym} -40 -920 0 0 {name=Mreference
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -720 0 1 {name=Mreferencetop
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -720 0 0 {name=Mreferencesinktop
W=2.62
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -580 0 1 {name=Mreferencediode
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -580 0 0 {name=Mreferencesink
W=2.62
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
C {sky130_fd_pr/pfet_01v8.sym} 300 -920 0 0 {name=Mreferenceunit0
W=2.5
L=6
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
C {sky130_fd_pr/pfet_01v8.sym} 520 -920 0 0 {name=Mreferenceunit1
W=2.5
L=6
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
C {sky130_fd_pr/pfet_01v8.sym} 900 -920 0 0 {name=Munit0_0
W=2.5
L=6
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -720 0 0 {name=Mcascode0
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -580 0 0 {name=Mswitchp0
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -580 0 1 {name=Mswitchn0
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
C {sky130_fd_pr/pfet_01v8.sym} 1200 -650 0 1 {name=Minverterp0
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 -510 0 1 {name=Minvertern0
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
C {sky130_fd_pr/pfet_01v8.sym} 1560 -920 0 0 {name=Munit1_0
W=2.5
L=6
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
C {sky130_fd_pr/pfet_01v8.sym} 1720 -920 0 0 {name=Munit1_1
W=2.5
L=6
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 -720 0 0 {name=Mcascode1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 -580 0 0 {name=Mswitchp1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 -580 0 1 {name=Mswitchn1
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
C {sky130_fd_pr/pfet_01v8.sym} 1940 -650 0 1 {name=Minverterp1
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
C {sky130_fd_pr/nfet_01v8.sym} 1940 -510 0 1 {name=Minvertern1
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
C {sky130_fd_pr/pfet_01v8.sym} 2220 -920 0 0 {name=Munit2_0
W=2.5
L=6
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
C {sky130_fd_pr/pfet_01v8.sym} 2380 -920 0 0 {name=Munit2_1
W=2.5
L=6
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
C {sky130_fd_pr/pfet_01v8.sym} 2540 -920 0 0 {name=Munit2_2
W=2.5
L=6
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
C {sky130_fd_pr/pfet_01v8.sym} 2700 -920 0 0 {name=Munit2_3
W=2.5
L=6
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2460 -720 0 0 {name=Mcascode2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2360 -580 0 0 {name=Mswitchp2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -580 0 1 {name=Mswitchn2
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
C {sky130_fd_pr/pfet_01v8.sym} 2760 -650 0 1 {name=Minverterp2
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
C {sky130_fd_pr/nfet_01v8.sym} 2760 -510 0 1 {name=Minvertern2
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
C {sky130_fd_pr/pfet_01v8.sym} 3040 -920 0 0 {name=Munit3_0
W=2.5
L=6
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
C {sky130_fd_pr/pfet_01v8.sym} 3200 -920 0 0 {name=Munit3_1
W=2.5
L=6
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
C {sky130_fd_pr/pfet_01v8.sym} 3360 -920 0 0 {name=Munit3_2
W=2.5
L=6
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
C {sky130_fd_pr/pfet_01v8.sym} 3520 -920 0 0 {name=Munit3_3
W=2.5
L=6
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
C {sky130_fd_pr/pfet_01v8.sym} 3680 -920 0 0 {name=Munit3_4
W=2.5
L=6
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
C {sky130_fd_pr/pfet_01v8.sym} 3840 -920 0 0 {name=Munit3_5
W=2.5
L=6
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
C {sky130_fd_pr/pfet_01v8.sym} 4000 -920 0 0 {name=Munit3_6
W=2.5
L=6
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
C {sky130_fd_pr/pfet_01v8.sym} 4160 -920 0 0 {name=Munit3_7
W=2.5
L=6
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 -720 0 0 {name=Mcascode3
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 -580 0 0 {name=Mswitchp3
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3740 -580 0 1 {name=Mswitchn3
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
C {sky130_fd_pr/pfet_01v8.sym} 3900 -650 0 1 {name=Minverterp3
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
C {sky130_fd_pr/nfet_01v8.sym} 3900 -510 0 1 {name=Minvertern3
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
C {sky130_fd_pr/pfet_01v8.sym} 4410 -920 0 0 {name=Munit4_0
W=2.5
L=6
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
C {sky130_fd_pr/pfet_01v8.sym} 4570 -920 0 0 {name=Munit4_1
W=2.5
L=6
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
C {sky130_fd_pr/pfet_01v8.sym} 4730 -920 0 0 {name=Munit4_2
W=2.5
L=6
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
C {sky130_fd_pr/pfet_01v8.sym} 4890 -920 0 0 {name=Munit4_3
W=2.5
L=6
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
C {sky130_fd_pr/pfet_01v8.sym} 5050 -920 0 0 {name=Munit4_4
W=2.5
L=6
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
C {sky130_fd_pr/pfet_01v8.sym} 5210 -920 0 0 {name=Munit4_5
W=2.5
L=6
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
C {sky130_fd_pr/pfet_01v8.sym} 5370 -920 0 0 {name=Munit4_6
W=2.5
L=6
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
C {sky130_fd_pr/pfet_01v8.sym} 5530 -920 0 0 {name=Munit4_7
W=2.5
L=6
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
C {sky130_fd_pr/pfet_01v8.sym} 5690 -920 0 0 {name=Munit4_8
W=2.5
L=6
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
C {sky130_fd_pr/pfet_01v8.sym} 5850 -920 0 0 {name=Munit4_9
W=2.5
L=6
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
C {sky130_fd_pr/pfet_01v8.sym} 6010 -920 0 0 {name=Munit4_10
W=2.5
L=6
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
C {sky130_fd_pr/pfet_01v8.sym} 6170 -920 0 0 {name=Munit4_11
W=2.5
L=6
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
C {sky130_fd_pr/pfet_01v8.sym} 6330 -920 0 0 {name=Munit4_12
W=2.5
L=6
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
C {sky130_fd_pr/pfet_01v8.sym} 6490 -920 0 0 {name=Munit4_13
W=2.5
L=6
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
C {sky130_fd_pr/pfet_01v8.sym} 6650 -920 0 0 {name=Munit4_14
W=2.5
L=6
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
C {sky130_fd_pr/pfet_01v8.sym} 6810 -920 0 0 {name=Munit4_15
W=2.5
L=6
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5610 -720 0 0 {name=Mcascode4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5510 -580 0 0 {name=Mswitchp4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5750 -580 0 1 {name=Mswitchn4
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
C {sky130_fd_pr/pfet_01v8.sym} 5910 -650 0 1 {name=Minverterp4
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
C {sky130_fd_pr/nfet_01v8.sym} 5910 -510 0 1 {name=Minvertern4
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
C {devices/lab_pin.sym} -110 -720 0 0 {name=l1 lab=vss}
C {devices/lab_wire.sym} -20 -650 0 0 {name=l2 lab=referencestack}
C {devices/lab_pin.sym} 410 -720 0 1 {name=l3 lab=vss}
C {devices/lab_wire.sym} 320 -650 0 0 {name=l4 lab=sinkstack}
C {devices/lab_wire.sym} 180 -650 0 0 {name=l5 lab=reference}
C {devices/lab_pin.sym} 1010 -720 0 1 {name=l6 lab=vdd}
C {devices/lab_wire.sym} 920 -820 0 0 {name=l7 lab=drain0}
C {devices/lab_wire.sym} 870 -640 0 0 {name=l8 lab=steer0}
C {devices/lab_pin.sym} 1180 -700 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1180 -460 0 0 {name=l10 lab=vss}
C {devices/lab_wire.sym} 1130 -580 0 0 {name=l11 lab=trimb0}
C {devices/lab_pin.sym} 1320 -580 0 1 {name=l12 lab=trim0}
C {devices/lab_pin.sym} 1750 -720 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1590 -720 0 0 {name=l14 lab=vcasp}
C {devices/lab_wire.sym} 1680 -800 0 0 {name=l15 lab=drain1}
C {devices/lab_wire.sym} 1610 -640 0 0 {name=l16 lab=steer1}
C {devices/lab_pin.sym} 1920 -700 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1920 -460 0 0 {name=l18 lab=vss}
C {devices/lab_wire.sym} 1870 -580 0 0 {name=l19 lab=trimb1}
C {devices/lab_pin.sym} 2060 -580 0 1 {name=l20 lab=trim1}
C {devices/lab_pin.sym} 2570 -720 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 2410 -720 0 0 {name=l22 lab=vcasp}
C {devices/lab_wire.sym} 2660 -800 0 0 {name=l23 lab=drain2}
C {devices/lab_wire.sym} 2430 -640 0 0 {name=l24 lab=steer2}
C {devices/lab_pin.sym} 2740 -700 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 2740 -460 0 0 {name=l26 lab=vss}
C {devices/lab_wire.sym} 2690 -580 0 0 {name=l27 lab=trimb2}
C {devices/lab_pin.sym} 2880 -580 0 1 {name=l28 lab=trim2}
C {devices/lab_pin.sym} 3710 -720 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 3550 -720 0 0 {name=l30 lab=vcasp}
C {devices/lab_wire.sym} 4120 -800 0 0 {name=l31 lab=drain3}
C {devices/lab_wire.sym} 3570 -640 0 0 {name=l32 lab=steer3}
C {devices/lab_pin.sym} 3880 -700 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 3880 -460 0 0 {name=l34 lab=vss}
C {devices/lab_wire.sym} 3830 -580 0 0 {name=l35 lab=trimb3}
C {devices/lab_pin.sym} 4020 -580 0 1 {name=l36 lab=trim3}
C {devices/lab_pin.sym} 5720 -720 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 5560 -720 0 0 {name=l38 lab=vcasp}
C {devices/lab_wire.sym} 6770 -800 0 0 {name=l39 lab=drain4}
C {devices/lab_wire.sym} 5580 -640 0 0 {name=l40 lab=steer4}
C {devices/lab_pin.sym} 5890 -700 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 5890 -460 0 0 {name=l42 lab=vss}
C {devices/lab_wire.sym} 5840 -580 0 0 {name=l43 lab=trimb4}
C {devices/lab_pin.sym} 6030 -580 0 1 {name=l44 lab=trim4}
C {devices/lab_wire.sym} 640 -850 0 0 {name=l45 lab=unitgate}
