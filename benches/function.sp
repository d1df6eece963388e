* Lilvane whole-circuit function: normal decisions, overdrive recovery, and test-mode counts
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/lilvane.spice
.include spice/lilvane_counter_cosim.spice
.param vcm=0.45

* Supply and reference
vsupply vdd 0 {vdd}
ireference vdd ibias 10u

* Inputs through 1 kohm, changing 8 ns after each rising edge, the latest that the input timing requirement allows.
* Decisions 0 to 14 are +1 -1 -1 +1 +1 mV, +50 then -1, -50 then +1, +300 then -1, -300 then +1, +1, -1.
vcommon common 0 {vcm}
vhalf_plus source_plus common pwl(
+ 0 0.5m 18n 0.5m 18.1n -0.5m 58n -0.5m 58.1n 0.5m 98n 0.5m 98.1n 25m 118n 25m 118.1n -0.5m
+ 138n -0.5m 138.1n -25m 158n -25m 158.1n 0.5m 178n 0.5m 178.1n 150m 198n 150m 198.1n -0.5m
+ 218n -0.5m 218.1n -150m 238n -150m 238.1n 0.5m 278n 0.5m 278.1n -0.5m 295n -0.5m 295.1n 0)
vhalf_minus source_minus common pwl(
+ 0 -0.5m 18n -0.5m 18.1n 0.5m 58n 0.5m 58.1n -0.5m 98n -0.5m 98.1n -25m 118n -25m 118.1n 0.5m
+ 138n 0.5m 138.1n 25m 158n 25m 158.1n -0.5m 178n -0.5m 178.1n -150m 198n -150m 198.1n 0.5m
+ 218n 0.5m 218.1n 150m 238n 150m 238.1n -0.5m 278n -0.5m 278.1n 0.5m 295n 0.5m 295.1n 50m)
rsource_plus source_plus inp 1k
rsource_minus source_minus inn 1k

* Clock at 50 MHz, rising at 10 ns + 20 ns k
vclock clock_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclock clock_source clk 1k

* Test mode from 295 ns at code 0, then code 31 from 1695 ns. In test mode only inp is driven
* as the tester does, and inn is held 50 mV away, which the test switches must disconnect.
vreset reset_source 0 pwl(0 0 3n 0 3.1n {vdd})
rreset reset_source rst_n 1k
vtest test_source 0 pwl(0 0 295n 0 295.1n {vdd})
rtest test_source test 1k
vtrim4 trim4_source 0 pwl(0 {vdd} 295n {vdd} 295.1n 0 1695n 0 1695.1n {vdd})
vtrim3 trim3_source 0 pwl(0 0 1695n 0 1695.1n {vdd})
vtrim2 trim2_source 0 pwl(0 0 1695n 0 1695.1n {vdd})
vtrim1 trim1_source 0 pwl(0 0 1695n 0 1695.1n {vdd})
vtrim0 trim0_source 0 pwl(0 0 1695n 0 1695.1n {vdd})
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k

xdut vdd 0 inp inn clk ibias trim4 trim3 trim2 trim1 trim0 test 0 outp outn
+ rst_n ones6 ones5 ones4 ones3 ones2 ones1 ones0 done lilvane

* Next stage
cload_plus outp 0 20f
cload_minus outn 0 20f

.control
* Comparisons are gt and lt, since > and < would redirect output here
save v(outp) v(outn) v(done) v(ones0) v(ones1) v(ones2) v(ones3) v(ones4) v(ones5) v(ones6) v(vdd)
* The time step may reach 500 ps between events. Against the 100 ps default of the print step, the preamplifier's
* output at each of the first 15 edges moved by at most 0.13 mV, 4 uV at the input (tt, vcm 0.3), in 57 % of the time.
tran 100p 3100n 0 500p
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
.endc
.end
