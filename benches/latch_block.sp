* latch and SR stage: decision time, supply current and kickback at the latch input
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vcmlatch=1.0

* supply of latch and SR alone
vsupply vdd 0 {vdd}

* clock at 50 MHz, rising at 10 ns + k 20 ns
vclock clksource 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclock clksource clk 1k

* latch input, changing 5 ns after each rising edge
* edge    10   30   50   70   90  110  130  150 ns
* input  -25  +25  -25   +1   -1   +1  +25   -1 mV
vdiff diff 0 pwl(0 -25m 15n -25m 15.1n 25m 35n 25m 35.1n -25m 55n -25m 55.1n 1m
+ 75n 1m 75.1n -1m 95n -1m 95.1n 1m 115n 1m 115.1n 25m 135n 25m 135.1n -1m)
bsourcep sourcep 0 v='vcmlatch + v(diff)/2'
bsourcen sourcen 0 v='vcmlatch - v(diff)/2'

* preamplifier output resistance
rdrivep sourcep ap 20k
rdriven sourcen an 20k

xlatch vdd 0 clk ap an lp ln lilvane_latch
xsr vdd 0 lp ln outp outn decided lilvane_sr

* estimated wire loads
cwireap ap 0 2f
cwirean an 0 2f
cwirelp lp 0 2f
cwireln ln 0 2f

* next stage
cloadp outp 0 20f
cloadn outn 0 20f

.save v(clk) v(ap) v(an) v(diff) v(outp) v(outn) i(vsupply)
.tran 5p 160n

* decision time, each after a decision of the other sign
.meas tran tpos25 trig v(clk) val='vdd/2' rise=1 td=29n targ v(outp) val='vdd/2' rise=1 td=29n
.meas tran tneg25 trig v(clk) val='vdd/2' rise=1 td=49n targ v(outn) val='vdd/2' rise=1 td=49n
.meas tran tpos1 trig v(clk) val='vdd/2' rise=1 td=69n targ v(outp) val='vdd/2' rise=1 td=69n
.meas tran tneg1 trig v(clk) val='vdd/2' rise=1 td=89n targ v(outn) val='vdd/2' rise=1 td=89n
.meas tran tpos1small trig v(clk) val='vdd/2' rise=1 td=109n targ v(outp) val='vdd/2' rise=1 td=109n
.meas tran tneg1large trig v(clk) val='vdd/2' rise=1 td=149n targ v(outn) val='vdd/2' rise=1 td=149n
.meas tran decision_pos25_ns param='tpos25*1e9'
.meas tran decision_neg25_ns param='tneg25*1e9'
.meas tran decision_pos1_after_neg25_ns param='tpos1*1e9'
.meas tran decision_neg1_after_pos1_ns param='tneg1*1e9'
.meas tran decision_pos1_after_neg1_ns param='tpos1small*1e9'
.meas tran decision_neg1_after_pos25_ns param='tneg1large*1e9'
.meas tran decision_max_ns param='max(max(max(tpos25, tneg25), max(tpos1, tneg1)), max(tpos1small, tneg1large))*1e9'

* outputs 8 ns after each edge
.meas tran outp30 find v(outp) at=38n
.meas tran outp50 find v(outp) at=58n
.meas tran outp70 find v(outp) at=78n
.meas tran outp90 find v(outp) at=98n
.meas tran outp110 find v(outp) at=118n
.meas tran outp130 find v(outp) at=138n
.meas tran outp150 find v(outp) at=158n
.meas tran decision_errors param='(outp30 < vdd/2) + (outp50 > vdd/2) + (outp70 < vdd/2) + (outp90 > vdd/2)
+ + (outp110 < vdd/2) + (outp130 < vdd/2) + (outp150 > vdd/2)'

* supply current over five cycles
.meas tran idd avg i(vsupply) from=30n to=130n
.meas tran idd_ua param='-idd*1e6'

* kickback at ap and an over the +1 mV cycle
.meas tran commonmax max par('(v(ap)+v(an))/2') from=69n to=89n
.meas tran commonmin min par('(v(ap)+v(an))/2') from=69n to=89n
.meas tran differencemax max par('v(ap)-v(an)-v(diff)') from=69n to=89n
.meas tran differencemin min par('v(ap)-v(an)-v(diff)') from=69n to=89n
.meas tran kickback_common_mv param='max(commonmax - vcmlatch, vcmlatch - commonmin)*1e3'
.meas tran kickback_differential_mv param='max(differencemax, -differencemin)*1e3'

.end
