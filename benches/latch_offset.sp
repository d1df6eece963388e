* latch input-referred offset by bisection, one evaluation per step
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vcmlatch=1.0 difference=0

vsupply vdd 0 {vdd}

* one rising edge at 10 ns, after a full reset
vclock clksource 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclock clksource clk 1k

bsourcep sourcep 0 v='vcmlatch + difference/2'
bsourcen sourcen 0 v='vcmlatch - difference/2'
rdrivep sourcep ap 20k
rdriven sourcen an 20k

xlatch vdd 0 clk ap an lp ln lilvane_latch
xsr vdd 0 lp ln outp outn decided lilvane_sr

cwireap ap 0 2f
cwirean an 0 2f
cwirelp lp 0 2f
cwireln ln 0 2f
cloadp outp 0 20f
cloadn outn 0 20f

.save v(lp) v(ln)

* ln below lp 3 ns after the edge means ap was taken as higher
.control
let low = -0.06
let high = 0.06
let step = 0
while step < 12
  let middle = (low + high)/2
  alterparam difference = $&middle
  reset
  tran 20p 13n
  let decision = v(lp)[length(v(lp)) - 1] - v(ln)[length(v(ln)) - 1]
  if decision > 0
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let offset_mv = (low + high)/2*1e3
echo "latch_offset_mv = $&offset_mv"
.endc

.end
