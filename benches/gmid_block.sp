gm/I of one input half (pfet_01v8_lvt 120 / 0.5) at 20 uA, well on its source
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vcm=0.45 folding=0.30 diode=0.51

* a half drains into the folding node, b half into the mirror diode
vgate gate 0 {vcm}
vdraina draina 0 {folding}
vdrainb drainb 0 {diode}
isourcea 0 sourcea 20u
isourceb 0 sourceb 20u
xhalfa draina gate sourcea sourcea sky130_fd_pr__pfet_01v8_lvt L=0.5 W=120 nf=24 ad=17.4 as=18.85 pd=127 ps=137.6 nrd=0.0024 nrs=0.0024 sa=0 sb=0 sd=0 mult=1
xhalfb drainb gate sourceb sourceb sky130_fd_pr__pfet_01v8_lvt L=0.5 W=120 nf=24 ad=17.4 as=18.85 pd=127 ps=137.6 nrd=0.0024 nrs=0.0024 sa=0 sb=0 sd=0 mult=1

.control
save v(sourcea) v(sourceb) v(gate)

* gm from a 1 % current step
op
let sourcea_low = v(sourcea)
let sourceb_low = v(sourceb)
alter isourcea dc = 20.2u
alter isourceb dc = 20.2u
op
let gm_over_id_a = 0.2u/(v(sourcea)-op1.sourcea_low)/20.1u
let gm_over_id_b = 0.2u/(v(sourceb)-op1.sourceb_low)/20.1u
let vsg = v(sourcea)-v(gate)
print gm_over_id_a gm_over_id_b vsg
.endc
.end
