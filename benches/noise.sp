* Lilvane input-referred noise, estimated from .noise of the preamplifier and of the latch
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/lilvane.spice
.param vcm=0.45 latch_common=1.0

* ngspice has no periodic noise analysis. The preamplifier's output noise is integrated over
* all frequencies, since the latch samples it within a few hundred ps, and divided by its gain.
* The latch is taken at its metastable point over 1/(2 T) with T = 200 ps of integration.

vsupply vdd 0 {vdd}
ireference vdd ibias 10u

* Preamplifier amplifying, clock low, latch in reset as its load
vcommon common 0 {vcm}
vinput source_plus common dc 0 ac 1
rsource_plus source_plus inp 1k
rsource_minus common inn 1k
vlow low 0 0
vhigh high 0 {vdd}
xdut vdd 0 inp inn low ibias high low low low low low outp outn lilvane_analog
cload_plus outp 0 20f
cload_minus outn 0 20f

* Latch alone, clock high, inputs equal at the preamplifier's output common mode
vlatch_common latch_common 0 {latch_common}
vlatch_input latch_plus latch_common dc 0 ac 1
xlatch vdd 0 high latch_plus latch_common latch_lp latch_ln lilvane_latch
xsr vdd 0 latch_lp latch_ln latch_outp latch_outn lilvane_sr
clatch_plus latch_outp 0 20f
clatch_minus latch_outn 0 20f

.control
* Each analysis makes a new plot, so results are carried between them as variables
op
let common_mode = (v(xdut.xcore.ap) + v(xdut.xcore.an)) / 2
set common_mode = "$&common_mode"
alter vlatch_common dc = $common_mode
ac lin 1 1k 1k
let preamp_gain = abs(v(xdut.xcore.ap) - v(xdut.xcore.an))
set preamp_gain = "$&preamp_gain"
noise v(xdut.xcore.ap, xdut.xcore.an) vinput dec 20 1 100g
set preamp_output_uv = "$&noise2.onoise_total"
noise v(latch_lp, latch_ln) vlatch_input dec 20 1 2.5g
let latch_input_uv = noise4.inoise_total * 1e6
let preamp_uv = $preamp_output_uv * 1e6 / $preamp_gain
let latch_uv = latch_input_uv / $preamp_gain
let noise_uv = sqrt(preamp_uv^2 + latch_uv^2)
echo "common_mode = $common_mode"
echo "preamp_gain = $preamp_gain"
print preamp_uv latch_input_uv latch_uv noise_uv
.endc
.end
