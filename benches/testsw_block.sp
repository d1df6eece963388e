* test switches: series on-resistance and the input difference left in test mode
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

vsupply vdd 0 {vdd}

* normal mode, 10 uA drawn through each series gate
vtestlow testlowsource 0 0
rtestlow testlowsource testlow 1k
vcommon common 0 0.45
xnormal vdd 0 testlow common common vipnormal vinnormal lilvane_testsw
iprobep vipnormal 0 10u
iproben vinnormal 0 10u

* test mode, the two tester drivers 50 mV apart
vtesthigh testhighsource 0 {vdd}
rtesthigh testhighsource testhigh 1k
vinp inpsource 0 0.45
vinn innsource 0 0.50
rinp inpsource inptest 50
rinn innsource inntest 50
xtest vdd 0 testhigh inptest inntest viptest vintest lilvane_testsw

.dc vcommon 0.3 0.6 0.05

.meas dc ron_inp_030_ohm find par('(v(common) - v(vipnormal))/10u') at=0.3
.meas dc ron_inn_030_ohm find par('(v(common) - v(vinnormal))/10u') at=0.3
.meas dc ron_inp_045_ohm find par('(v(common) - v(vipnormal))/10u') at=0.45
.meas dc ron_inn_045_ohm find par('(v(common) - v(vinnormal))/10u') at=0.45
.meas dc ron_inp_060_ohm find par('(v(common) - v(vipnormal))/10u') at=0.6
.meas dc ron_inn_060_ohm find par('(v(common) - v(vinnormal))/10u') at=0.6

.meas dc test_difference_mv find par('(v(viptest) - v(vintest))*1e3') at=0.45
.meas dc test_vip_error_mv find par('(v(viptest) - v(inpsource))*1e3') at=0.45
.meas dc test_leakage_na find par('(v(innsource) - v(inntest))/50*1e9') at=0.45

.end
