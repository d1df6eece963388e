* Lilvane supply current at 50 MHz in normal mode and at 100 MHz in fast mode, in test mode, trim DAC at code 31, counter
* as kit cells
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/lilvane.spice
.include build/rtl/lilvane_counter_gates.spice
.param vcm=0.45

* Supply, with the bias reference drawn from it too
vsupply vdd 0 {vdd}
ireference vdd ibias 10u

* Inputs at the common mode through 1 kohm
vcommon common 0 {vcm}
rsource_plus common inp 1k
rsource_minus common inn 1k

* Clock at 50 MHz, normal mode
vclock clock_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclock clock_source clk 1k
vfast fast_source 0 0
rfast fast_source fast 1k

* Test mode from the start, code 31, counter reset released at 3 ns
vreset reset_source 0 pwl(0 0 3n 0 3.1n {vdd})
rreset reset_source rst_n 1k
vhigh high_source 0 {vdd}
rtest high_source test 1k
rtrim4 high_source trim4 1k
rtrim3 high_source trim3 1k
rtrim2 high_source trim2 1k
rtrim1 high_source trim1 1k
rtrim0 high_source trim0 1k

xdut vdd 0 inp inn clk ibias trim4 trim3 trim2 trim1 trim0 test fast outp outn
+ rst_n ones6 ones5 ones4 ones3 ones2 ones1 ones0 done lilvane

* Next stage
cload_plus outp 0 20f
cload_minus outn 0 20f

.control
* Ten cycles after two of settling, in each mode
tran 50p 250n
meas tran supply_average avg i(vsupply) from=50n to=250n
let idd_ua = -supply_average * 1e6
print idd_ua

* Fast mode at 100 MHz, from a new operating point
let high = v(vdd)[0]
alter vfast dc = $&high
alter @vclock[pulse] = [ 0 $&high 10n 100p 100p 4.9n 10n ]
tran 50p 130n
meas tran supply_average_fast avg i(vsupply) from=30n to=130n
let idd_fast_ua = -supply_average_fast * 1e6
print idd_fast_ua
.endc
.end
