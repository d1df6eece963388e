* Lilvane whole-circuit function: normal decisions, overdrive recovery, and test-mode counts, in normal mode and then
* in fast mode
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/lilvane.spice
.include spice/lilvane_counter_cosim.spice
.param vcm=0.45

* Latest input change after the rising edge in fast mode, from bench input_timing at 100 MHz
.param fast_change=2n

* Supply and reference
vsupply vdd 0 {vdd}
ireference vdd ibias 10u

* Inputs through 1 kohm, changing 8 ns after each rising edge in normal mode and fast_change after it in fast mode,
* the latest that each mode's input timing allows. Decisions 0 to 14 of each mode are +1 -1 -1 +1 +1 mV, +50 then -1,
* -50 then +1, +300 then -1, -300 then +1, +1, -1. Fast mode's start at 3130 ns, after two decisions at 100 MHz that
* are not read, while the trim current settles from code 31 in test mode, as the counter's two skipped decisions do.
vcommon common 0 {vcm}
vhalf_plus source_plus common pwl(
+ 0 0.5m 18n 0.5m 18.1n -0.5m 58n -0.5m 58.1n 0.5m 98n 0.5m 98.1n 25m 118n 25m 118.1n -0.5m
+ 138n -0.5m 138.1n -25m 158n -25m 158.1n 0.5m 178n 0.5m 178.1n 150m 198n 150m 198.1n -0.5m
+ 218n -0.5m 218.1n -150m 238n -150m 238.1n 0.5m 278n 0.5m 278.1n -0.5m 295n -0.5m 295.1n 0
+ 3101n 0 3101.1n 0.5m {3130n+fast_change} 0.5m {3130.1n+fast_change} -0.5m
+ {3150n+fast_change} -0.5m {3150.1n+fast_change} 0.5m {3170n+fast_change} 0.5m {3170.1n+fast_change} 25m
+ {3180n+fast_change} 25m {3180.1n+fast_change} -0.5m {3190n+fast_change} -0.5m {3190.1n+fast_change} -25m
+ {3200n+fast_change} -25m {3200.1n+fast_change} 0.5m {3210n+fast_change} 0.5m {3210.1n+fast_change} 150m
+ {3220n+fast_change} 150m {3220.1n+fast_change} -0.5m {3230n+fast_change} -0.5m {3230.1n+fast_change} -150m
+ {3240n+fast_change} -150m {3240.1n+fast_change} 0.5m {3260n+fast_change} 0.5m {3260.1n+fast_change} -0.5m
+ 3282n -0.5m 3282.1n 0)
vhalf_minus source_minus common pwl(
+ 0 -0.5m 18n -0.5m 18.1n 0.5m 58n 0.5m 58.1n -0.5m 98n -0.5m 98.1n -25m 118n -25m 118.1n 0.5m
+ 138n 0.5m 138.1n 25m 158n 25m 158.1n -0.5m 178n -0.5m 178.1n -150m 198n -150m 198.1n 0.5m
+ 218n 0.5m 218.1n 150m 238n 150m 238.1n -0.5m 278n -0.5m 278.1n 0.5m 295n 0.5m 295.1n 50m
+ 3101n 50m 3101.1n -0.5m {3130n+fast_change} -0.5m {3130.1n+fast_change} 0.5m
+ {3150n+fast_change} 0.5m {3150.1n+fast_change} -0.5m {3170n+fast_change} -0.5m {3170.1n+fast_change} -25m
+ {3180n+fast_change} -25m {3180.1n+fast_change} 0.5m {3190n+fast_change} 0.5m {3190.1n+fast_change} 25m
+ {3200n+fast_change} 25m {3200.1n+fast_change} -0.5m {3210n+fast_change} -0.5m {3210.1n+fast_change} -150m
+ {3220n+fast_change} -150m {3220.1n+fast_change} 0.5m {3230n+fast_change} 0.5m {3230.1n+fast_change} 150m
+ {3240n+fast_change} 150m {3240.1n+fast_change} -0.5m {3260n+fast_change} -0.5m {3260.1n+fast_change} 0.5m
+ 3282n 0.5m 3282.1n 50m)
rsource_plus source_plus inp 1k
rsource_minus source_minus inn 1k

* Clock at 50 MHz, rising at 10 ns + 20 ns k, 155 pulses to 3100 ns, then at 100 MHz from 3110 ns
vclock clock_normal 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n 155)
vclock_fast clock_source clock_normal pulse(0 {vdd} 3110n 100p 100p 4.9n 10n)
rclock clock_source clk 1k

* Test mode from 295 ns at code 0, then code 31 from 1695 ns. In test mode only inp is driven
* as the tester does, and inn is held 50 mV away, which the test switches must disconnect.
* At 3101 ns, in the reset phase, fast rises and the clock moves to 100 MHz, with test low at code 16. Test mode
* returns from 3282 ns at code 0, then code 31 from 3972 ns, 2 ns after a rising edge.
vreset reset_source 0 pwl(0 0 3n 0 3.1n {vdd})
rreset reset_source rst_n 1k
vfast fast_source 0 pwl(0 0 3101n 0 3101.1n {vdd})
rfast fast_source fast 1k
vtest test_source 0 pwl(0 0 295n 0 295.1n {vdd} 3101n {vdd} 3101.1n 0 3282n 0 3282.1n {vdd})
rtest test_source test 1k
vtrim4 trim4_source 0 pwl(0 {vdd} 295n {vdd} 295.1n 0 1695n 0 1695.1n {vdd} 3282n {vdd} 3282.1n 0 3972n 0 3972.1n {vdd})
vtrim3 trim3_source 0 pwl(0 0 1695n 0 1695.1n {vdd} 3101n {vdd} 3101.1n 0 3972n 0 3972.1n {vdd})
vtrim2 trim2_source 0 pwl(0 0 1695n 0 1695.1n {vdd} 3101n {vdd} 3101.1n 0 3972n 0 3972.1n {vdd})
vtrim1 trim1_source 0 pwl(0 0 1695n 0 1695.1n {vdd} 3101n {vdd} 3101.1n 0 3972n 0 3972.1n {vdd})
vtrim0 trim0_source 0 pwl(0 0 1695n 0 1695.1n {vdd} 3101n {vdd} 3101.1n 0 3972n 0 3972.1n {vdd})
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k

xdut vdd 0 inp inn clk ibias trim4 trim3 trim2 trim1 trim0 test fast outp outn
+ rst_n ones6 ones5 ones4 ones3 ones2 ones1 ones0 done lilvane

* Next stage
cload_plus outp 0 20f
cload_minus outn 0 20f

.control
* Comparisons are gt and lt, since > and < would redirect output here
save v(outp) v(outn) v(done) v(ones0) v(ones1) v(ones2) v(ones3) v(ones4) v(ones5) v(ones6) v(vdd)
* The co-simulated counter cannot start again, so fast mode follows normal mode in one transient, not a second one.
* The time step may reach 500 ps between events. Against the 100 ps default of the print step, the preamplifier's
* output at each of the first 15 edges moved by at most 0.13 mV, 4 uV at the input (tt, vcm 0.3), in 57 % of the time.
tran 100p 4670n 0 500p
linearize v(outp) v(outn) v(done) v(ones0) v(ones1) v(ones2) v(ones3) v(ones4) v(ones5) v(ones6) v(vdd)
let half = v(vdd)[0] / 2
let errors = 0

* Normal decisions, read 9 ns after each rising edge. The input change 1 ns before cannot move a decided latch.
compose expected values 1 0 0 1 1 1 0 0 1 1 0 0 1 1 0
let k = 0
while k lt length(expected)
  let index = floor((10n + k * 20n + 9n) / 100p)
  let decided = v(outp)[index] gt v(outn)[index]
  if decided ne expected[k]
    let errors = errors + 1
  end
  let k = k + 1
end
let decisions_wrong = errors

* Counts at the end of each code, and done low while counting
let at_code0 = floor(1690n / 100p)
let at_code31 = floor(3095n / 100p)
let counting = floor(2400n / 100p)
let count_code0 = 0
let count_code31 = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6
  let count_code0 = count_code0 + weight * (v(ones$bit)[at_code0] gt half)
  let count_code31 = count_code31 + weight * (v(ones$bit)[at_code31] gt half)
  let weight = weight * 2
end
let errors = errors + (count_code0 ne 64) + (count_code31 ne 0)
let errors = errors + (v(done)[at_code0] lt half) + (v(done)[at_code31] lt half) + (v(done)[counting] gt half)

print decisions_wrong count_code0 count_code31 errors

* Fast mode's decisions, read 4.5 ns after each rising edge, before the clock falls
let errors_fast = 0
let k = 0
while k lt length(expected)
  let index = floor((3130n + k * 10n + 4.5n) / 100p)
  let decided = v(outp)[index] gt v(outn)[index]
  if decided ne expected[k]
    let errors_fast = errors_fast + 1
  end
  let k = k + 1
end
let decisions_wrong_fast = errors_fast

* Fast mode's counts at the end of each code, and done low while counting
let at_code0 = floor(3965n / 100p)
let at_code31 = floor(4665n / 100p)
let counting = floor(4320n / 100p)
let count_fast_code0 = 0
let count_fast_code31 = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6
  let count_fast_code0 = count_fast_code0 + weight * (v(ones$bit)[at_code0] gt half)
  let count_fast_code31 = count_fast_code31 + weight * (v(ones$bit)[at_code31] gt half)
  let weight = weight * 2
end
let errors_fast = errors_fast + (count_fast_code0 ne 64) + (count_fast_code31 ne 0)
let errors_fast = errors_fast + (v(done)[at_code0] lt half) + (v(done)[at_code31] lt half) + (v(done)[counting] gt half)

print decisions_wrong_fast count_fast_code0 count_fast_code31 errors_fast
.endc
.end
