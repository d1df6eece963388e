* Lilvane macro. The core, lilvane_core, comes from the sign-off tool: its extracted layout, or its schematic
* in spice/lilvane_core.spice with --schematic.

* Everything but the test counter, for benches in which the counter does not act
.subckt lilvane_analog vdd vss inp inn clk ibias trim4 trim3 trim2 trim1 trim0 test fast outp outn
* fast reaches no block yet: the latch and SR stage that it is to strengthen are open, so fast mode is the same
* circuit clocked at 100 MHz with a trim code of its own.
xtestsw vdd vss test inp inn vip vin lilvane_testsw
xbias vdd vss ibias vbp vbl vcasn vcasp lilvane_bias
xtrimdac vdd vss vbp vcasp trim0 trim1 trim2 trim3 trim4 test foldp foldn gatep gaten lilvane_trimdac
xcore vdd vss vip vin clk foldp foldn vbp vbl vcasn outp outn gatep gaten lilvane_core

* Estimated wire loads, between the blocks
cwire_vip vip vss 8f
cwire_vin vin vss 8f
cwire_vbp vbp vss 10f
cwire_vbl vbl vss 5f
cwire_vcasn vcasn vss 5f
cwire_vcasp vcasp vss 5f
cwire_gatep gatep vss 5f
cwire_gaten gaten vss 5f
cwire_outp outp vss 5f
cwire_outn outn vss 5f
.ends lilvane_analog

* The counter's definition comes from the bench, as d_cosim or as kit cells
.subckt lilvane vdd vss inp inn clk ibias trim4 trim3 trim2 trim1 trim0 test fast outp outn
+ rst_n ones6 ones5 ones4 ones3 ones2 ones1 ones0 done
xanalog vdd vss inp inn clk ibias trim4 trim3 trim2 trim1 trim0 test fast outp outn lilvane_analog
xcounter vdd vss clk rst_n test trim0 trim1 trim2 trim3 trim4 outp
+ ones0 ones1 ones2 ones3 ones4 ones5 ones6 done lilvane_counter
.ends lilvane
