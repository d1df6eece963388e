* Lilvane preamplifier headroom: smallest VDS minus VDSAT of each signal-path group, and the CMFB device's share
.param vcm=0.45

* supply, reference and inputs through 1 kohm
vsupply vdd 0 {vdd}
ireference vdd ibias 10u
vcommon common 0 {vcm}
rsourcep common vip 1k
rsourcen common vin 1k

* preamplifier with its bias, DAC at code 16, latch in reset as its load
xbias vdd 0 ibias vbp vbl vcasn vcasp lilvane_bias
xpreamp vdd 0 vip vin ap an foldp foldn vbp vbl vcasn 0 gatep gaten lilvane_preamp
xtrimdac vdd 0 vbp vcasp 0 0 0 0 vdd 0 foldp foldn gatep gaten lilvane_trimdac
xlatch vdd 0 0 ap an lp ln lilvane_latch
xsr vdd 0 lp ln outp outn decided lilvane_sr
cwireap ap 0 4f
cwirean an 0 4f
cwirefoldp foldp 0 6f
cwirefoldn foldn 0 6f

.control
set num_threads=1
op

* margin of each device, VDS and VDSAT both as magnitudes
let tail = @m.xpreamp.xm0.msky130_fd_pr__pfet_01v8[vds] - @m.xpreamp.xm0.msky130_fd_pr__pfet_01v8[vdsat]
let m1a = @m.xpreamp.xm1a.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xpreamp.xm1a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m1b = @m.xpreamp.xm1b.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xpreamp.xm1b.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m2a = @m.xpreamp.xm2a.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xpreamp.xm2a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m2b = @m.xpreamp.xm2b.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xpreamp.xm2b.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m3a = @m.xpreamp.xm3a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xpreamp.xm3a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m4a = @m.xpreamp.xm4a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xpreamp.xm4a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m3b = @m.xpreamp.xm3b.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xpreamp.xm3b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m4b = @m.xpreamp.xm4b.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xpreamp.xm4b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m11 = @m.xpreamp.xm11.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xpreamp.xm11.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m12 = @m.xpreamp.xm12.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xpreamp.xm12.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m5 = @m.xpreamp.xm5.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xpreamp.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m6 = @m.xpreamp.xm6.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xpreamp.xm6.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m7 = @m.xpreamp.xm7.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xpreamp.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m8 = @m.xpreamp.xm8.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xpreamp.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m9 = @m.xpreamp.xm9.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xpreamp.xm9.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m10 = @m.xpreamp.xm10.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xpreamp.xm10.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* group minima in mV
let tail_mv = 1e3 * tail
let pair_mv = 1e3 * min(min(m1a, m1b), min(m2a, m2b))
let mirror_mv = 1e3 * min(min(m3a, m4a), min(m3b, m4b))
let mirror_cascode_mv = 1e3 * min(m11, m12)
let cascode_mv = 1e3 * min(m5, m6)
let load_mv = 1e3 * min(min(m7, m8), min(m9, m10))
let margin_mv = min(min(min(tail_mv, pair_mv), min(mirror_mv, mirror_cascode_mv)), min(cascode_mv, load_mv))
print tail_mv pair_mv mirror_mv mirror_cascode_mv cascode_mv load_mv margin_mv

* common-mode feedback current, as a share of each output branch
let cmfb_ua = 1e6 * min(@m.xpreamp.xm9.msky130_fd_pr__pfet_01v8_lvt[id], @m.xpreamp.xm10.msky130_fd_pr__pfet_01v8_lvt[id])
let cmfb_share = @m.xpreamp.xm9.msky130_fd_pr__pfet_01v8_lvt[id] / (@m.xpreamp.xm9.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xpreamp.xm7.msky130_fd_pr__pfet_01v8_lvt[id])
let output_cm = (v(ap) + v(an)) / 2
let diode_v = v(gatep)
let source_v = v(xpreamp.source)
let fold_v = v(foldp)
print cmfb_ua cmfb_share output_cm diode_v source_v fold_v
.endc
.end
