* Lilvane input-referred noise, estimated from .noise of the preamplifier and from the latch's input pair
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/lilvane.spice
.param vcm=0.45

* ngspice has no periodic noise analysis and its devices are silent in transient. The preamplifier's
* output noise is integrated over all frequencies, since the latch samples it within a few hundred ps,
* and divided by its gain. At the latch's metastable operating point the input pair sits in triode, so
* .noise there says nothing of the integration phase. The latch term is instead the channel noise of its
* input pair, 2 x 4kT/gm with gm at its peak after the clock edge, over 1/(2 T) with T the time that
* the integrating nodes take to fall to mid-supply. Both are referred to the comparator's input. The
* estimate is made in normal mode and again in fast mode, whose figures are named _fast.

vsupply vdd 0 {vdd}
ireference vdd ibias 10u
btemperature kelvin 0 v='temper + 273.15'

* Preamplifier amplifying, clock low, latch in reset as its load. The source resistors are the
* signal source's and make no noise here.
vcommon common 0 {vcm}
vinput source_plus common dc 0 ac 1
rsource_plus source_plus inp 1k noisy=0
rsource_minus common inn 1k noisy=0
vlow low 0 0
vhigh high 0 {vdd}
vfast fast 0 0
xdut vdd 0 inp inn low ibias high low low low low low fast outp outn lilvane_analog
cload_plus outp 0 20f
cload_minus outn 0 20f

* Latch alone, inputs equal at the preamplifier's output common mode, one rising clock edge
vlatch_common latch_common 0 1.0
vlatch_clock latch_clock_source 0 pulse(0 {vdd} 100p 100p 100p 5n 10n)
rlatch_clock latch_clock_source latch_clock 1k
xlatch vdd 0 latch_clock latch_common latch_common latch_lp latch_ln lilvane_latch
xsr vdd 0 latch_lp latch_ln latch_outp latch_outn latch_decided lilvane_sr
clatch_plus latch_outp 0 20f
clatch_minus latch_outn 0 20f

.control
* Each analysis makes a new plot, so results are carried between them as variables
foreach fast 0 1
save all
if $fast > 0
alter vfast dc = $supply
end
op
let common_mode = (v(xdut.xcore.ap) + v(xdut.xcore.an)) / 2
set common_mode = "$&common_mode"
set kelvin = "$&v(kelvin)"
set supply = "$&v(vdd)"
ac lin 1 1k 1k
let preamp_gain = abs(v(xdut.xcore.ap) - v(xdut.xcore.an))
set preamp_gain = "$&preamp_gain"
noise v(xdut.xcore.ap, xdut.xcore.an) vinput dec 20 1 100g
set preamp_output_uv = "$&noise2.onoise_total"

alter vlatch_common dc = $common_mode
save @m.xlatch.xminp.msky130_fd_pr__nfet_01v8_lvt[gm] v(xlatch.xn) v(latch_clock) v(vdd)
tran 2p 2n
let half = v(vdd)[0] / 2
meas tran latch_gm max @m.xlatch.xminp.msky130_fd_pr__nfet_01v8_lvt[gm]
meas tran edge when v(latch_clock)=$&half rise=1
meas tran integrated when v(xlatch.xn)=$&half fall=1
let integration_ps = (integrated - edge) * 1e12
let latch_input_uv = 1e6 * sqrt(2 * 4 * boltz * $kelvin / latch_gm / (2 * (integrated - edge)))
let latch_uv = latch_input_uv / $preamp_gain
let preamp_uv = $preamp_output_uv * 1e6 / $preamp_gain
let noise_uv = sqrt(preamp_uv^2 + latch_uv^2)
if $fast = 0
echo "common_mode = $common_mode"
echo "preamp_gain = $preamp_gain"
print integration_ps latch_gm latch_input_uv latch_uv preamp_uv noise_uv
else
echo "common_mode_fast = $common_mode"
echo "preamp_gain_fast = $preamp_gain"
let integration_fast_ps = integration_ps
let latch_gm_fast = latch_gm
let latch_input_fast_uv = latch_input_uv
let latch_fast_uv = latch_uv
let preamp_fast_uv = preamp_uv
let noise_fast_uv = noise_uv
print integration_fast_ps latch_gm_fast latch_input_fast_uv latch_fast_uv preamp_fast_uv noise_fast_uv
end
end
.endc
.end
