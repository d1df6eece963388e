* Test counter in d_cosim counting over two trim codes, with hold and test exit
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/lilvane_counter_cosim.spice
.param vdd=1.8

* Supply and control
vd vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclock clock_source clk 1k
* Reset starts high because Icarus sees no edge on a port that is low from time zero.
vreset reset_source 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 8n 0 8.1n {vdd})
rreset reset_source rst_n 1k
vtest test_source 0 pwl(0 {vdd} 2770n {vdd} 2770.1n 0)
rtest test_source test 1k

* Trim code 5, then 10 from 1400 ns
vtrim0 trim0_source 0 pwl(0 {vdd} 1400n {vdd} 1400.1n 0)
vtrim1 trim1_source 0 pwl(0 0 1400n 0 1400.1n {vdd})
vtrim2 trim2_source 0 pwl(0 {vdd} 1400n {vdd} 1400.1n 0)
vtrim3 trim3_source 0 pwl(0 0 1400n 0 1400.1n {vdd})
vtrim4 trim4_source 0 0
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k
rtrim4 trim4_source trim4 1k

* Comparator output pattern
* Decision k is set 1 ns after rising edge k and sampled at falling edge k, 15 ns + k x 20 ns.
* The first code counts decisions 2 to 65 and sees a one at every k = 2 mod 3, 22 in all.
* The second code counts decisions 72 to 135, all ones, and a window one decision early or late reads 63.
vpattern_first pattern_middle 0 pulse(0 {vdd} 46n 100p 100p 19.9n 60n 23)
vpattern_second pattern_source pattern_middle pulse(0 {vdd} 1446n 100p 100p 1279.9n 3000n 1)
routp pattern_source outp 1k

* Counter
xcounter vdd 0 clk rst_n test trim0 trim1 trim2 trim3 trim4 outp
+ ones0 ones1 ones2 ones3 ones4 ones5 ones6 done lilvane_counter
cones0 ones0 0 10f
cones1 ones1 0 10f
cones2 ones2 0 10f
cones3 ones3 0 10f
cones4 ones4 0 10f
cones5 ones5 0 10f
cones6 ones6 0 10f
cdone done 0 10f

.control
save ones0 ones1 ones2 ones3 ones4 ones5 ones6 done vdd
tran 100p 2800n
linearize ones0 ones1 ones2 ones3 ones4 ones5 ones6 done vdd
let half = vdd[0] / 2

* Readings against expectations
* Each row is a time in ns, the expected ones and the expected done.
* The linearized step is 100 ps, so a sample's index is ten times its time in ns.
* Comparisons are written gt, because > would redirect the output to a file.
compose times values 10 1300 1320 1380 1420 2700 2720 2790
compose expected_ones values 0 21 22 22 0 63 64 0
compose expected_done values 0 0 1 1 0 0 1 0
let errors = 0
let row = 0
while row < length(times)
  let when = times[row]
  let index = when * 10
  let count = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6
    if v(ones$bit)[index] gt half
      let count = count + weight
    end
    let weight = weight * 2
  end
  let flag = done[index] gt half
  let errors = errors + (count ne expected_ones[row]) + (flag ne expected_done[row])
  echo ones_at_$&when = $&count
  echo done_at_$&when = $&flag
  let row = row + 1
end
echo errors = $&errors
.endc

.end
