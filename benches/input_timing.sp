* Lilvane small decisions after a large input, against the time the input changes after the rising edge
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/lilvane.spice
.param vcm=0.45

* Normal mode at 50 MHz, or fast mode at 100 MHz with fast=1
.param fast=0
.param period={20n - 10n * fast}
.param first_change={4n - 3n * fast}
.param change_step={1n - 0.5n * fast}

* Supply and reference
vsupply vdd 0 {vdd}
ireference vdd ibias 10u

* Inputs through 1 kohm. Each case takes three cycles from its first rising edge. The input steps from the small one
* to the large one a quarter period after the first edge, and the second edge decides the large one. At the change
* time after the second edge it steps to the small one of the other sign, which the third edge decides. The change
* times run in twelve steps, from 4 to 15 ns at 50 MHz and from 1 to 6.5 ns at 100 MHz, each with +300 then -1 mV
* and with -300 then +1 mV. Each case starts from the small input of its large one's sign, left by the case before,
* so every case has the same history.
.func large(k) {10n + 3 * period * k + period / 4}
.func small(k) {10n + 3 * period * k + period + first_change + change_step * floor(k / 2)}
vcommon common 0 {vcm}
vhalf_plus source_plus common pwl(
+ 0 0.5m
+ {large(0)} 0.5m {large(0)+0.1n} 150m {small(0)} 150m {small(0)+0.1n} -0.5m
+ {large(1)} -0.5m {large(1)+0.1n} -150m {small(1)} -150m {small(1)+0.1n} 0.5m
+ {large(2)} 0.5m {large(2)+0.1n} 150m {small(2)} 150m {small(2)+0.1n} -0.5m
+ {large(3)} -0.5m {large(3)+0.1n} -150m {small(3)} -150m {small(3)+0.1n} 0.5m
+ {large(4)} 0.5m {large(4)+0.1n} 150m {small(4)} 150m {small(4)+0.1n} -0.5m
+ {large(5)} -0.5m {large(5)+0.1n} -150m {small(5)} -150m {small(5)+0.1n} 0.5m
+ {large(6)} 0.5m {large(6)+0.1n} 150m {small(6)} 150m {small(6)+0.1n} -0.5m
+ {large(7)} -0.5m {large(7)+0.1n} -150m {small(7)} -150m {small(7)+0.1n} 0.5m
+ {large(8)} 0.5m {large(8)+0.1n} 150m {small(8)} 150m {small(8)+0.1n} -0.5m
+ {large(9)} -0.5m {large(9)+0.1n} -150m {small(9)} -150m {small(9)+0.1n} 0.5m
+ {large(10)} 0.5m {large(10)+0.1n} 150m {small(10)} 150m {small(10)+0.1n} -0.5m
+ {large(11)} -0.5m {large(11)+0.1n} -150m {small(11)} -150m {small(11)+0.1n} 0.5m
+ {large(12)} 0.5m {large(12)+0.1n} 150m {small(12)} 150m {small(12)+0.1n} -0.5m
+ {large(13)} -0.5m {large(13)+0.1n} -150m {small(13)} -150m {small(13)+0.1n} 0.5m
+ {large(14)} 0.5m {large(14)+0.1n} 150m {small(14)} 150m {small(14)+0.1n} -0.5m
+ {large(15)} -0.5m {large(15)+0.1n} -150m {small(15)} -150m {small(15)+0.1n} 0.5m
+ {large(16)} 0.5m {large(16)+0.1n} 150m {small(16)} 150m {small(16)+0.1n} -0.5m
+ {large(17)} -0.5m {large(17)+0.1n} -150m {small(17)} -150m {small(17)+0.1n} 0.5m
+ {large(18)} 0.5m {large(18)+0.1n} 150m {small(18)} 150m {small(18)+0.1n} -0.5m
+ {large(19)} -0.5m {large(19)+0.1n} -150m {small(19)} -150m {small(19)+0.1n} 0.5m
+ {large(20)} 0.5m {large(20)+0.1n} 150m {small(20)} 150m {small(20)+0.1n} -0.5m
+ {large(21)} -0.5m {large(21)+0.1n} -150m {small(21)} -150m {small(21)+0.1n} 0.5m
+ {large(22)} 0.5m {large(22)+0.1n} 150m {small(22)} 150m {small(22)+0.1n} -0.5m
+ {large(23)} -0.5m {large(23)+0.1n} -150m {small(23)} -150m {small(23)+0.1n} 0.5m)
ehalf_minus source_minus common source_plus common -1
rsource_plus source_plus inp 1k
rsource_minus source_minus inn 1k

* Clock rising at 10 ns + k period
vclock clock_source 0 pulse(0 {vdd} 10n 100p 100p {period / 2 - 100p} {period})
rclock clock_source clk 1k

* Code 16, test low
vlow low_source 0 0
vhigh high_source 0 {vdd}
vfast fast_source 0 {fast * vdd}
rfast fast_source fast 1k
rtest low_source test 1k
rtrim4 high_source trim4 1k
rtrim3 low_source trim3 1k
rtrim2 low_source trim2 1k
rtrim1 low_source trim1 1k
rtrim0 low_source trim0 1k

xdut vdd 0 inp inn clk ibias trim4 trim3 trim2 trim1 trim0 test fast outp outn lilvane_analog

* Next stage
cload_plus outp 0 20f
cload_minus outn 0 20f

* The timing parameters as voltages, for the control block
vperiod period_probe 0 {period}
vfirst first_probe 0 {first_change}
vstep step_probe 0 {change_step}
.tran 100p {72 * period + 10n}

.control
* Comparisons are gt and lt, since > and < would redirect output here
save v(outp) v(outn) v(period_probe) v(first_probe) v(step_probe)
run
linearize v(outp) v(outn) v(period_probe) v(first_probe) v(step_probe)
let period = v(period_probe)[0]
let first = v(first_probe)[0]
let step = v(step_probe)[0]

* Small decisions, read 45 % of a period after the third edge of each case, before the clock falls. The latest right
* time is one step before the first when that fails.
let case = 0
let latest_right_ns = (first - step) * 1e9
let all_right = 1
let change = 0
while change lt 12
  let change_ps = floor((first + change * step) * 1e12 + 0.5)
  foreach sign plus minus
    let index = floor((10n + (3 * case + 2) * period + 0.45 * period) / 100p + 0.5)
    let decided = v(outp)[index] gt v(outn)[index]
    let wrong = decided eq (case - 2 * floor(case / 2) eq 0)
    echo wrong_after_{$sign}_{$&change_ps}ps = $&wrong
    let all_right = all_right * (wrong eq 0)
    let case = case + 1
  end
  if all_right
    let latest_right_ns = change_ps / 1000
  end
  let change = change + 1
end
echo latest_right_ns = $&latest_right_ns
.endc
.end
