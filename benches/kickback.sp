* Lilvane kickback at the input pins through 1 kohm
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/lilvane.spice
.param vcm=0.45

vsupply vdd 0 {vdd}
ireference vdd ibias 10u

* Inputs through 1 kohm held at +1 mV, then +50 mV from 130 ns and +300 mV from 250 ns, so any disturbance at
* the pins 40 ns or more after each step is the circuit's own. The kick grows with the input, because the folding
* node of the conducting side then rests near the common source and the equalizer pulls it down at each decision.
vcommon common 0 {vcm}
vhalf_plus source_plus common pwl(0 0.5m 130n 0.5m 130.1n 25m 250n 25m 250.1n 150m)
vhalf_minus source_minus common pwl(0 -0.5m 130n -0.5m 130.1n -25m 250n -25m 250.1n -150m)
rsource_plus source_plus inp 1k
rsource_minus source_minus inn 1k

vclock clock_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclock clock_source clk 1k

* Normal mode at the middle code
vlow low_source 0 0
vhigh high_source 0 {vdd}
rtest low_source test 1k
rtrim4 high_source trim4 1k
rtrim3 low_source trim3 1k
rtrim2 low_source trim2 1k
rtrim1 low_source trim1 1k
rtrim0 low_source trim0 1k

xdut vdd 0 inp inn clk ibias trim4 trim3 trim2 trim1 trim0 test 0 outp outn lilvane_analog

cload_plus outp 0 20f
cload_minus outn 0 20f

* The time step may reach 100 ps. Against the 20 ps of the print step it moved kickback_mv by 0.2 %, the error at
* the next decision by 0.2 % and the charge by 0.5 % (tt, vcm 0.3 and 0.6), and the peak after the 1 mV input by
* 10 %, in 40 % of the time.
.tran 20p 370n 0 100p

* Disturbance across each source resistor at each input
.meas tran kick_plus_high max par('v(inp) - v(source_plus)') from=50n to=130n
.meas tran kick_plus_low min par('v(inp) - v(source_plus)') from=50n to=130n
.meas tran kick_minus_high max par('v(inn) - v(source_minus)') from=50n to=130n
.meas tran kick_minus_low min par('v(inn) - v(source_minus)') from=50n to=130n
.meas tran kickback_small_mv param='1e3*max(max(kick_plus_high, -kick_plus_low), max(kick_minus_high, -kick_minus_low))'
.meas tran kick_plus_high50 max par('v(inp) - v(source_plus)') from=170n to=250n
.meas tran kick_plus_low50 min par('v(inp) - v(source_plus)') from=170n to=250n
.meas tran kick_minus_high50 max par('v(inn) - v(source_minus)') from=170n to=250n
.meas tran kick_minus_low50 min par('v(inn) - v(source_minus)') from=170n to=250n
.meas tran kickback_50_mv param='1e3*max(max(kick_plus_high50, -kick_plus_low50), max(kick_minus_high50, -kick_minus_low50))'
.meas tran kick_plus_high300 max par('v(inp) - v(source_plus)') from=290n to=370n
.meas tran kick_plus_low300 min par('v(inp) - v(source_plus)') from=290n to=370n
.meas tran kick_minus_high300 max par('v(inn) - v(source_minus)') from=290n to=370n
.meas tran kick_minus_low300 min par('v(inn) - v(source_minus)') from=290n to=370n
.meas tran kickback_300_mv param='1e3*max(max(kick_plus_high300, -kick_plus_low300), max(kick_minus_high300, -kick_minus_low300))'
.meas tran kickback_mv param='max(kickback_small_mv, max(kickback_50_mv, kickback_300_mv))'

* Differential input error at the decision after the last kick of each level (rising edges 6, 12 and 18)
.meas tran next_small find par('v(inp) - v(inn) - v(source_plus) + v(source_minus)') when v(clk)='vdd/2' rise=6
.meas tran next_50 find par('v(inp) - v(inn) - v(source_plus) + v(source_minus)') when v(clk)='vdd/2' rise=12
.meas tran next_300 find par('v(inp) - v(inn) - v(source_plus) + v(source_minus)') when v(clk)='vdd/2' rise=18
.meas tran kickback_next_decision_mv param='1e3*max(abs(next_small), max(abs(next_50), abs(next_300)))'

* Charge drawn through each source resistor while the clock is high after the last kick of each level. Over a whole
* period it is near zero, since the folding node gives the charge back during reset.
.meas tran charge_plus_small integ par('(v(source_plus) - v(inp))/1e3') from=90n to=100n
.meas tran charge_minus_small integ par('(v(source_minus) - v(inn))/1e3') from=90n to=100n
.meas tran charge_plus_50 integ par('(v(source_plus) - v(inp))/1e3') from=210n to=220n
.meas tran charge_minus_50 integ par('(v(source_minus) - v(inn))/1e3') from=210n to=220n
.meas tran charge_plus_300 integ par('(v(source_plus) - v(inp))/1e3') from=330n to=340n
.meas tran charge_minus_300 integ par('(v(source_minus) - v(inn))/1e3') from=330n to=340n
.meas tran kickback_charge_fc param='1e15*max(max(max(abs(charge_plus_small), abs(charge_minus_small)), max(abs(charge_plus_50), abs(charge_minus_50))), max(abs(charge_plus_300), abs(charge_minus_300)))'
.end
