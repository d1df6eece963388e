Trim DAC on the preamplifier: DC trip point at codes 0, 15, 16 and 31, step and range
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vcm=0.45 bit0=0 bit1=0 bit2=0 bit3=0 bit4=0

* supplies and reference
vdd vdd 0 {vdd}
ibias 0 ibias 10u

* inputs through 1 kohm
vdifference difference 0 0
bsourcep sourcep 0 v = {vcm} + v(difference)/2
bsourcen sourcen 0 v = {vcm} - v(difference)/2
rsourcep sourcep vip 1k
rsourcen sourcen vin 1k

* trim code
vtrim0 trim0 0 {vdd*bit0}
vtrim1 trim1 0 {vdd*bit1}
vtrim2 trim2 0 {vdd*bit2}
vtrim3 trim3 0 {vdd*bit3}
vtrim4 trim4 0 {vdd*bit4}

* circuit
x1 vdd 0 ibias vbp vbl vcasn vcasp lilvane_bias
x2 vdd 0 vip vin ap an foldp foldn vbp vbl vcasn 0 gatep gaten lilvane_preamp
x3 vdd 0 vbp vcasp trim0 trim1 trim2 trim3 trim4 0 foldp foldn gatep gaten lilvane_trimdac
xloadp 0 ap 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.25 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0 mult=1
xloadn 0 an 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.25 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0 mult=1

.control
save v(ap) v(an)

* code 0
dc vdifference -0.025 0.025 0.0005
let output = v(ap)-v(an)
meas dc trip0 when output=0 cross=1
set trip0_value = $&trip0

* code 15
alterparam bit0=1
alterparam bit1=1
alterparam bit2=1
alterparam bit3=1
reset
dc vdifference -0.025 0.025 0.0005
let output = v(ap)-v(an)
meas dc trip15 when output=0 cross=1
set trip15_value = $&trip15

* code 16
alterparam bit0=0
alterparam bit1=0
alterparam bit2=0
alterparam bit3=0
alterparam bit4=1
reset
dc vdifference -0.025 0.025 0.0005
let output = v(ap)-v(an)
meas dc trip16 when output=0 cross=1
set trip16_value = $&trip16

* code 31
alterparam bit0=1
alterparam bit1=1
alterparam bit2=1
alterparam bit3=1
reset
dc vdifference -0.025 0.025 0.0005
let output = v(ap)-v(an)
meas dc trip31 when output=0 cross=1
set trip31_value = $&trip31

let trip0_mv = 1e3*$trip0_value
let trip15_mv = 1e3*$trip15_value
let trip16_mv = 1e3*$trip16_value
let trip31_mv = 1e3*$trip31_value
let step_mv = (trip31_mv-trip0_mv)/31
let msb_step_mv = trip16_mv-trip15_mv
let range_mv = trip31_mv
if -trip0_mv < range_mv
  let range_mv = -trip0_mv
end
print trip0_mv trip15_mv trip16_mv trip31_mv step_mv msb_step_mv range_mv
.endc
.end
