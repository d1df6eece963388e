* Lilvane small decisions after a large input, against the time the input changes after the rising edge
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/lilvane.spice
.param vcm=0.45

* Supply and reference
vsupply vdd 0 {vdd}
ireference vdd ibias 10u

* Inputs through 1 kohm. Each case takes three cycles from the rising edge at 10 ns + 60 ns k. The input steps
* from the small one to the large one 5 ns after the first edge, and the second edge decides the large one. At the
* change time after the second edge it steps to the small one of the other sign, which the third edge decides.
* Change times run from 4 to 15 ns, each with +300 then -1 mV and with -300 then +1 mV. Each case starts from the
* small input of its large one's sign, left by the case before, so every case has the same history.
vcommon common 0 {vcm}
vhalf_plus source_plus common pwl(
+ 0 0.5m
+ 15n 0.5m 15.1n 150m 34n 150m 34.1n -0.5m
+ 75n -0.5m 75.1n -150m 94n -150m 94.1n 0.5m
+ 135n 0.5m 135.1n 150m 155n 150m 155.1n -0.5m
+ 195n -0.5m 195.1n -150m 215n -150m 215.1n 0.5m
+ 255n 0.5m 255.1n 150m 276n 150m 276.1n -0.5m
+ 315n -0.5m 315.1n -150m 336n -150m 336.1n 0.5m
+ 375n 0.5m 375.1n 150m 397n 150m 397.1n -0.5m
+ 435n -0.5m 435.1n -150m 457n -150m 457.1n 0.5m
+ 495n 0.5m 495.1n 150m 518n 150m 518.1n -0.5m
+ 555n -0.5m 555.1n -150m 578n -150m 578.1n 0.5m
+ 615n 0.5m 615.1n 150m 639n 150m 639.1n -0.5m
+ 675n -0.5m 675.1n -150m 699n -150m 699.1n 0.5m
+ 735n 0.5m 735.1n 150m 760n 150m 760.1n -0.5m
+ 795n -0.5m 795.1n -150m 820n -150m 820.1n 0.5m
+ 855n 0.5m 855.1n 150m 881n 150m 881.1n -0.5m
+ 915n -0.5m 915.1n -150m 941n -150m 941.1n 0.5m
+ 975n 0.5m 975.1n 150m 1002n 150m 1002.1n -0.5m
+ 1035n -0.5m 1035.1n -150m 1062n -150m 1062.1n 0.5m
+ 1095n 0.5m 1095.1n 150m 1123n 150m 1123.1n -0.5m
+ 1155n -0.5m 1155.1n -150m 1183n -150m 1183.1n 0.5m
+ 1215n 0.5m 1215.1n 150m 1244n 150m 1244.1n -0.5m
+ 1275n -0.5m 1275.1n -150m 1304n -150m 1304.1n 0.5m
+ 1335n 0.5m 1335.1n 150m 1365n 150m 1365.1n -0.5m
+ 1395n -0.5m 1395.1n -150m 1425n -150m 1425.1n 0.5m)
vhalf_minus source_minus common pwl(
+ 0 -0.5m
+ 15n -0.5m 15.1n -150m 34n -150m 34.1n 0.5m
+ 75n 0.5m 75.1n 150m 94n 150m 94.1n -0.5m
+ 135n -0.5m 135.1n -150m 155n -150m 155.1n 0.5m
+ 195n 0.5m 195.1n 150m 215n 150m 215.1n -0.5m
+ 255n -0.5m 255.1n -150m 276n -150m 276.1n 0.5m
+ 315n 0.5m 315.1n 150m 336n 150m 336.1n -0.5m
+ 375n -0.5m 375.1n -150m 397n -150m 397.1n 0.5m
+ 435n 0.5m 435.1n 150m 457n 150m 457.1n -0.5m
+ 495n -0.5m 495.1n -150m 518n -150m 518.1n 0.5m
+ 555n 0.5m 555.1n 150m 578n 150m 578.1n -0.5m
+ 615n -0.5m 615.1n -150m 639n -150m 639.1n 0.5m
+ 675n 0.5m 675.1n 150m 699n 150m 699.1n -0.5m
+ 735n -0.5m 735.1n -150m 760n -150m 760.1n 0.5m
+ 795n 0.5m 795.1n 150m 820n 150m 820.1n -0.5m
+ 855n -0.5m 855.1n -150m 881n -150m 881.1n 0.5m
+ 915n 0.5m 915.1n 150m 941n 150m 941.1n -0.5m
+ 975n -0.5m 975.1n -150m 1002n -150m 1002.1n 0.5m
+ 1035n 0.5m 1035.1n 150m 1062n 150m 1062.1n -0.5m
+ 1095n -0.5m 1095.1n -150m 1123n -150m 1123.1n 0.5m
+ 1155n 0.5m 1155.1n 150m 1183n 150m 1183.1n -0.5m
+ 1215n -0.5m 1215.1n -150m 1244n -150m 1244.1n 0.5m
+ 1275n 0.5m 1275.1n 150m 1304n 150m 1304.1n -0.5m
+ 1335n -0.5m 1335.1n -150m 1365n -150m 1365.1n 0.5m
+ 1395n 0.5m 1395.1n 150m 1425n 150m 1425.1n -0.5m)
rsource_plus source_plus inp 1k
rsource_minus source_minus inn 1k

* Clock at 50 MHz, rising at 10 ns + 20 ns k
vclock clock_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclock clock_source clk 1k

* Normal mode at code 16
vlow low_source 0 0
vhigh high_source 0 {vdd}
rtest low_source test 1k
rtrim4 high_source trim4 1k
rtrim3 low_source trim3 1k
rtrim2 low_source trim2 1k
rtrim1 low_source trim1 1k
rtrim0 low_source trim0 1k

xdut vdd 0 inp inn clk ibias trim4 trim3 trim2 trim1 trim0 test 0 outp outn lilvane_analog

* Next stage
cload_plus outp 0 20f
cload_minus outn 0 20f

.control
* Comparisons are gt and lt, since > and < would redirect output here
save v(outp) v(outn)
tran 100p 1450n
linearize v(outp) v(outn)

* Small decisions, read 9 ns after the third edge of each case. The latest right time is 3 when 4 ns fails.
let case = 0
let latest_right_ns = 3
let all_right = 1
foreach change 4 5 6 7 8 9 10 11 12 13 14 15
  foreach sign plus minus
    let index = floor((50n + case * 60n + 9n) / 100p)
    let decided = v(outp)[index] gt v(outn)[index]
    let wrong = decided eq (case - 2 * floor(case / 2) eq 0)
    echo wrong_after_{$sign}_{$change}ns = $&wrong
    let all_right = all_right * (wrong eq 0)
    let case = case + 1
  end
  if all_right
    let latest_right_ns = $change
  end
end
echo latest_right_ns = $&latest_right_ns
.endc
.end
