Preamplifier with bias and trim DAC: currents, gain, bandwidth and memory after overdrive
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vcm=0.45 vsmall=-0.001

* supplies and reference
vddpre vddpre 0 {vdd}
vddbias vddbias 0 {vdd}
vdddac vdddac 0 {vdd}
vddlogic vddlogic 0 {vdd}
ibias 0 ibias 10u

* inputs through 1 kohm
* The sequence is -1 mV, then +300 mV for 20 ns, -1 mV, then +50 mV for 20 ns and -1 mV again,
* each change 5 ns after an edge of a 50 MHz clock that rises at 0, 20, 40 ns and so on.
vsourcep sourcep 0 pwl(0 {vcm+vsmall/2} 5n {vcm+vsmall/2} 5.1n {vcm+0.15} 25n {vcm+0.15} 25.1n {vcm+vsmall/2}
+ 65n {vcm+vsmall/2} 65.1n {vcm+0.025} 85n {vcm+0.025} 85.1n {vcm+vsmall/2}) ac 0.5
vsourcen sourcen 0 pwl(0 {vcm-vsmall/2} 5n {vcm-vsmall/2} 5.1n {vcm-0.15} 25n {vcm-0.15} 25.1n {vcm-vsmall/2}
+ 65n {vcm-vsmall/2} 65.1n {vcm-0.025} 85n {vcm-0.025} 85.1n {vcm-vsmall/2}) ac -0.5
rsourcep sourcep vip 1k
rsourcen sourcen vin 1k

* circuit, DAC at code 16
x1 vddbias 0 ibias vbp vbl vcasn vcasp lilvane_bias
x2 vddpre 0 vip vin ap an foldp foldn vbp vbl vcasn equalize gatep gaten lilvane_preamp

* decision flag as the SR stage gives it, from 2 ns after each rising edge to the falling edge
vequalize equalize_source 0 pulse(0 {vdd} 2n 100p 100p 7.8n 20n)
requalize equalize_source equalize 1k
x3 vdddac 0 vbp vcasp 0 0 0 0 vddlogic 0 foldp foldn gatep gaten lilvane_trimdac

* latch input pair as load
xloadp 0 ap 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.25 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0 mult=1
xloadn 0 an 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.25 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0 mult=1

.control
save v(ap) v(an) v(foldp) v(gatep) v(x2.source) v(vddpre) i(vddpre) i(vddbias) i(vdddac)
+ @m.x2.xm0.msky130_fd_pr__pfet_01v8[id] @m.x2.xm5.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.x3.xmreference.msky130_fd_pr__pfet_01v8[id] @m.x3.xmfold0.msky130_fd_pr__pfet_01v8[id]
+ @m.x3.xmsink0.msky130_fd_pr__nfet_01v8[id]

* operating point at -1 mV
op
let preamp_ua = -i(vddpre)*1e6
let bias_ua = -i(vddbias)*1e6
let dac_ua = -i(vdddac)*1e6
let tail_ua = @m.x2.xm0.msky130_fd_pr__pfet_01v8[id]*1e6
let cascode_ua = @m.x2.xm5.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let reference_ratio = tail_ua/(@m.x3.xmreference.msky130_fd_pr__pfet_01v8[id]*1e6)
* A unit is a fold unit and a sink unit
let unit_ratio = abs(tail_ua)/((abs(@m.x3.xmfold0.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x3.xmsink0.msky130_fd_pr__nfet_01v8[id]))*1e6)
let output_cm = (v(ap)+v(an))/2
let fold_v = v(foldp)
let diode_v = v(gatep)
let pair_headroom_v = v(x2.source)-v(gatep)
let tail_headroom_v = v(vddpre)-v(x2.source)
let offset_out = v(ap)-v(an)
print tail_ua preamp_ua bias_ua dac_ua cascode_ua output_cm fold_v diode_v pair_headroom_v tail_headroom_v reference_ratio unit_ratio

* gain and bandwidth
ac dec 40 1e5 1e10
let gain_vector = abs(v(ap)-v(an))
meas ac gain find gain_vector at=1e5
let corner_gain = gain/sqrt(2)
meas ac bandwidth_hz when gain_vector=corner_gain fall=1
let time_constant_ns = 1e9/(2*pi*bandwidth_hz)
print time_constant_ns

* memory at the next decision edge, 15 ns after each overdrive
tran 10p 110n
let vd = v(ap)-v(an)
meas tran after300 find vd at=40n
meas tran after50 find vd at=100n
let memory300_mv = 1e3*(after300-op1.offset_out)/ac1.gain
let memory50_mv = 1e3*(after50-op1.offset_out)/ac1.gain
print memory300_mv memory50_mv
.endc
.end
