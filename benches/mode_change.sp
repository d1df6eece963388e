* Lilvane decisions after fast changes, either way
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/lilvane.spice
.param vcm=0.45

* Supply and reference
vsupply vdd 0 {vdd}
ireference vdd ibias 10u

* Inputs through 1 kohm, written by the control block
vcommon common 0 {vcm}
vhalf_plus source_plus common pwl(0 0 1n 0)
ehalf_minus source_minus common source_plus common -1
rsource_plus source_plus inp 1k
rsource_minus source_minus inn 1k

* Five decisions at 50 MHz in normal mode from 10 ns, then fast rises at 101 ns in the reset phase and forty decisions
* follow at 100 MHz from 110 ns. Fast falls at 506 ns and twenty decisions follow at 50 MHz from 510 ns.
vclock clock_normal 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n 5)
vclock_fast clock_fast clock_normal pulse(0 {vdd} 110n 100p 100p 4.9n 10n 40)
vclock_back clock_source clock_fast pulse(0 {vdd} 510n 100p 100p 9.9n 20n)
rclock clock_source clk 1k
vfast fast_source 0 pwl(0 0 101n 0 101.1n {vdd} 506n {vdd} 506.1n 0)
rfast fast_source fast 1k

* Normal use at code 16
vlow low_source 0 0
vhigh high_source 0 {vdd}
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

.control
* Comparisons are gt and lt, since > and < would redirect output here
* Latest input change after the rising edge in fast mode, as in bench function
let fast_change = 2n

* Rising edges, and the mode of each decision
let count = 65
let edge = vector(count)
let in_fast = vector(count) * 0
let k = 0
while k lt count
  let edge[k] = 10n + k * 20n
  if k gt 4
    let edge[k] = 110n + (k - 5) * 10n
    let in_fast[k] = 1
  end
  if k gt 44
    let edge[k] = 510n + (k - 45) * 20n
    let in_fast[k] = 0
  end
  let k = k + 1
end

* Inputs +50, -1, -50 and +1 mV in turn, so that the first decision after each change is -1 mV right after +50 mV.
* Each changes 8 ns after the edge that decides the one before in normal mode, fast_change after it in fast mode.
* Compose would read a space and a minus as a subtraction.
let pattern = vector(4)
let pattern[0] = 25m
let pattern[1] = -0.5m
let pattern[2] = -25m
let pattern[3] = 0.5m
compose expected_pattern values 1 0 0 1
let points = vector(4 * count)
let points[1] = pattern[0]
let k = 0
while k lt count - 1
  let change = edge[k] + 8n + in_fast[k] * (fast_change - 8n)
  let points[4 * k + 2] = change
  let points[4 * k + 3] = pattern[k - 4 * floor(k / 4)]
  let points[4 * k + 4] = change + 100p
  let points[4 * k + 5] = pattern[k + 1 - 4 * floor((k + 1) / 4)]
  let k = k + 1
end
let points[4 * count - 2] = edge[count - 1] + 20n
let points[4 * count - 1] = pattern[(count - 1) - 4 * floor((count - 1) / 4)]
alter @vhalf_plus[pwl] = points

save v(outp) v(outn)
tran 100p 900n
linearize v(outp) v(outn)

* Decisions, read 45 % of a period after each edge, before the clock falls
let wrong = vector(count)
let k = 0
while k lt count
  let index = floor((edge[k] + 9n - in_fast[k] * 4.5n) / 100p + 0.5)
  let decided = v(outp)[index] gt v(outn)[index]
  let wrong[k] = decided ne expected_pattern[k - 4 * floor(k / 4)]
  let k = k + 1
end

* From each change of fast to the edge of the first decision after which every one is right. Forty decisions at
* 100 MHz follow the rise and twenty at 50 MHz the fall, 400 ns each way. A wrong decision before the first change,
* or in the last of either group, leaves no settled state to time, and the figure is then 10 us.
let wrong_before = 0
let wrong_after_rise = 0
let wrong_after_fall = 0
let settled_rise = 110n
let settled_fall = 510n
let k = 0
while k lt count
  if k lt 5
    let wrong_before = wrong_before + wrong[k]
  end
  if in_fast[k] gt 0
    let wrong_after_rise = wrong_after_rise + wrong[k]
    if wrong[k] gt 0
      let settled_rise = edge[k] + 10n
    end
  end
  if k gt 44
    let wrong_after_fall = wrong_after_fall + wrong[k]
    if wrong[k] gt 0
      let settled_fall = edge[k] + 20n
    end
  end
  let k = k + 1
end
let mode_change_rise_ns = (settled_rise - 101n) * 1e9
let mode_change_fall_ns = (settled_fall - 506n) * 1e9
let mode_change_ns = mode_change_rise_ns
if mode_change_fall_ns gt mode_change_rise_ns
  let mode_change_ns = mode_change_fall_ns
end
if wrong_before + wrong[44] + wrong[64] gt 0
  let mode_change_ns = 10000
end
print wrong_before wrong_after_rise wrong_after_fall mode_change_rise_ns mode_change_fall_ns mode_change_ns
.endc
.end
