* Lilvane core: preamplifier, StrongARM latch and SR stage, the block that is drawn in layout/lilvane_core.tcl

.subckt lilvane_core vdd vss vip vin clk foldp foldn vbp vbl vcasn outp outn gatep gaten
xpreamp vdd vss vip vin ap an foldp foldn vbp vbl vcasn decided gatep gaten lilvane_preamp
xlatch vdd vss clk ap an lp ln lilvane_latch
xsr vdd vss lp ln outp outn decided lilvane_sr

.ends lilvane_core
