* Lilvane core: preamplifier, StrongARM latch and SR stage, the block that is drawn

.subckt lilvane_core vdd vss vip vin clk foldp foldn vbp vbl vcasn outp outn
xpreamp vdd vss vip vin ap an foldp foldn vbp vbl vcasn lilvane_preamp
xlatch vdd vss clk ap an lp ln lilvane_latch
xsr vdd vss lp ln outp outn lilvane_sr

* Estimated wire loads, until the core is drawn and extracted
cwire_ap ap vss 4f
cwire_an an vss 4f
cwire_lp lp vss 2f
cwire_ln ln vss 2f
cwire_foldp foldp vss 6f
cwire_foldn foldn vss 6f
.ends lilvane_core
