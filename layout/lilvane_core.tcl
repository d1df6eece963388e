# Run from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lilvane_core.tcl
#
# Devices are sized from build/xschem at run time. Every diffusion strip and gate reaches on metal 2
# a metal 3 track in the channel above its row (below, for a row that faces down), and the tracks of
# a net that reaches several channels meet on a metal 4 spine.

set cells {lilvane_preamp lilvane_latch lilvane_sr}
set output build/layout

# Units
set dbu [magic::i2u 1]
proc u {um} {expr {int(round($um / $::dbu))}}

# Netlists
proc netlist_lines {file} {
    set f [open $file]
    set text [read $f]
    close $f
    regsub -all {\n\+} $text " " text
    return [split $text \n]
}

foreach cell $cells {
    foreach line [netlist_lines build/xschem/$cell.spice] {
        if {[regexp {^\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
            set cell_pins($cell) $pins
        } elseif {[regexp {^X(\S+)\s+(.*?)\s+(sky130_fd_pr__\S+)\s+(.*)$} $line -> name nodes model parameters]} {
            regexp {\mW=([0-9.e+-]+)} $parameters -> w
            regexp {\mL=([0-9.e+-]+)} $parameters -> l
            set nf 1
            regexp {\mnf=([0-9]+)} $parameters -> nf
            lappend cell_devices($cell) [list $name $nodes $model $w $l $nf]
        }
    }
}

# Flattening through the core's instances
foreach line [netlist_lines spice/lilvane_core.spice] {
    if {![regexp {^(x\S+)\s+(.*)$} $line -> instance rest]} continue
    set cell [lindex $rest end]
    foreach pin $cell_pins($cell) node [lrange $rest 0 end-1] {
        set pin_net($pin) $node
    }
    foreach device $cell_devices($cell) {
        lassign $device name nodes model w l nf
        set nets {}
        foreach node $nodes {
            if {[lsearch -exact $cell_pins($cell) $node] >= 0} {
                lappend nets $pin_net($node)
            } else {
                lappend nets ${instance}_$node
            }
        }
        # Magic's generators take the width of one finger.
        set dev($name) [dict create model $model w [expr {double($w) / $nf}] l $l nf $nf nets $nets]
    }
    array unset pin_net
}

# Drawing primitives
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc extent {layer area} {
    select clear
    box values {*}$area
    select area $layer
    set found [select bbox]
    select clear
    if {[lindex $found 2] - [lindex $found 0] <= 1} {return ""}
    return $found
}

proc centred_box {x y half} {
    box values [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via 1 with both metals stretched along a vertical strip, so neighbouring strips keep their spacing.
proc via1 {x y} {
    set h [u 0.13]
    set e [u 0.16]
    rect via1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect m1 [expr {$x - $h}] [expr {$y - $e}] [expr {$x + $h}] [expr {$y + $e}]
    rect m2 [expr {$x - $h}] [expr {$y - $e}] [expr {$x + $h}] [expr {$y + $e}]
}

proc via2 {x y} {
    centred_box $x $y [u 0.14]
    sky130::via2_draw
}

proc via3 {x y} {
    centred_box $x $y [u 0.16]
    sky130::via3_draw
}

# Terminals: each is a net and a point on metal 1, recorded per row
proc terminal {net x y} {
    lappend ::row_terminals [list $net $x $y]
}

# A unit: a MOS device's fingers, or a poly resistor laid along the row
proc create {instance name fingers width x y} {
    set d $::dev($name)
    if {$width eq ""} {set width [dict get $d w]}
    box values $x $y $x $y
    if {[string match *res* [dict get $d model]]} {
        magic::gencell sky130::[dict get $d model]_0p35 $instance l [dict get $d l] guard 0
        select cell $instance
        rotate 90
        select cell $instance
        move to $x $y
    } else {
        magic::gencell sky130::[dict get $d model] $instance w $width l [dict get $d l] \
            nf $fingers guard 0 botc 0
    }
    select cell $instance
    return [box values]
}

# Every strip and the gates of a MOS unit brought out. Sources take the even places counted from the
# unit's outer end, and the gates leave on that end. A switch between the two nets of a pair is its
# own mirror image, so on the right its drain takes the source's places.
proc wire_mos {instance name fingers mirrored tie} {
    set d $::dev($name)
    lassign [dict get $d nets] drain gate source
    if {$tie ne ""} {
        lassign [list $tie $tie $tie] drain gate source
    }
    set flip $mirrored
    if {[info exists ::mirror($drain)] && $::mirror($drain) eq $source} {set flip 0}
    select cell $instance
    set area [box values]
    lassign $area x1 y1 x2 y2

    # Strips
    set diffusion [expr {[string match *pfet* [dict get $d model]] ? "pdiffc" : "ndiffc"}]
    lassign [extent $diffusion $area] cx1 cy1 cx2 cy2
    set half [expr {[u 0.17] / 2}]
    set first [expr {$cx1 + $half}]
    set pitch [expr {double($cx2 - $half - $first) / $fingers}]
    set ymid [expr {($cy1 + $cy2) / 2}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set place [expr {$flip ? $fingers - $i : $i}]
        set net [expr {$place % 2 ? $drain : $source}]
        set sx [expr {$first + int(round($i * $pitch))}]
        via1 $sx $ymid
        terminal $net $sx $ymid
    }

    # Gates joined on metal 1
    set gx [expr {$mirrored ? $cx2 + [u 0.51] : $cx1 - [u 0.51]}]
    lassign [extent pc [list $x1 $cy2 $x2 $y2]] px1 py1 px2 py2
    set bar [list [expr {min($gx - [u 0.13], $px1)}] [expr {max($gx + [u 0.13], $px2)}]]
    set top [expr {($py1 + $py2) / 2}]
    rect m1 [lindex $bar 0] [expr {$py1 - [u 0.03]}] [lindex $bar 1] [expr {$py2 + [u 0.03]}]
    set bottom [extent pc [list $x1 $y1 $x2 $cy1]]
    if {$bottom ne ""} {
        # Short gates take their contacts alternately at top and bottom.
        lassign $bottom bx1 by1 bx2 by2
        rect m1 [expr {min($gx - [u 0.13], $bx1)}] [expr {$by1 - [u 0.03]}] [expr {max($gx + [u 0.13], $bx2)}] \
            [expr {$by2 + [u 0.03]}]
        rect m1 [expr {$gx - [u 0.13]}] [expr {$by1 - [u 0.03]}] [expr {$gx + [u 0.13]}] [expr {$py2 + [u 0.03]}]
    }
    via1 $gx $top
    terminal $gate $gx $top
}

proc wire_resistor {instance name mirrored} {
    lassign [dict get $::dev($name) nets] end1 end2
    if {$mirrored} {lassign [list $end2 $end1] end1 end2}
    select cell $instance
    lassign [box values] x1 y1 x2 y2
    set third [expr {($x2 - $x1) / 3}]
    set heads [list [list $x1 $y1 [expr {$x1 + $third}] $y2] [list [expr {$x2 - $third}] $y1 $x2 $y2]]
    foreach net [list $end1 $end2] head $heads {
        lassign [extent m1 $head] hx1 hy1 hx2 hy2
        set hx [expr {($hx1 + $hx2) / 2}]
        set hy [expr {($hy1 + $hy2) / 2}]
        via1 $hx $hy
        terminal $net $hx $hy
    }
}

# Rows
set gap [u 1.6]
set track_pitch [u 0.8]
set track_half [u 0.2]
set stub_half [u 0.1]
set ring_clearance [u 0.8]
set ring_side [u 1.5]
set row_bottom 0
set channels {}

# Nets drawn as mirror images of each other, the first ones shielded, and nets that hold still
set sensitive {ap an lp ln xlatch_xn xlatch_xp gatep gaten xpreamp_dropp xpreamp_dropn
    foldp foldn vip vin}
set pairs [concat $sensitive {xsr_setb xsr_resetb xsr_q xsr_qb outp outn xsr_lnb xsr_lpb
    xsr_stackset xsr_stackreset}]
foreach {p n} $pairs {
    set mirror($p) $n
    set mirror($n) $p
}
set quiet {vdd vss vbp vbl vcasn}

# Items are {device fingers} or {dummy device fingers}. Units stand in mirrored pairs about the
# axis, the first with the last, and the right half is wired as the mirror image of the left.
# A row that opens leaves its channel to the row above, which faces down onto it.
proc row {kind items {facing up}} {
    global gap row_bottom row_terminals
    if {$facing ne "down"} {set row_terminals {}}
    set rail [expr {$kind eq "pmos" ? "vdd" : "vss"}]
    set floor $row_bottom

    # Units at their generated widths, a row that faces down first well clear of the rows below
    set y [expr {$row_bottom + $::ring_clearance + [u 0.4] + ($facing eq "down" ? [u 20] : 0)}]
    set top $y
    set x 0
    set units {}
    foreach item $items {
        set tie ""
        if {[lindex $item 0] eq "dummy"} {
            set tie $rail
            set item [lrange $item 1 end]
        }
        lassign $item name fingers width
        set instance [format "%s_%d" $name [incr ::unit_count]]
        lassign [create $instance $name $fingers $width $x $y] x1 y1 x2 y2
        lappend units [list $instance $name $fingers $tie [expr {$x2 - $x1}]]
        set top [expr {max($top, $y2)}]
        set x [expr {$x2 + $gap}]
    }

    # Places from the axis outward
    set count [llength $units]
    set half [expr {$count / 2}]
    if {$count % 2} {
        set width [lindex $units $half 4]
        set place($half) [expr {-$width / 2}]
        set offset [expr {$width - $width / 2 + $gap}]
    } else {
        set offset [expr {$gap / 2}]
    }
    for {set k 1} {$k <= $half} {incr k} {
        set l [expr {$half - $k}]
        set r [expr {$count - 1 - $l}]
        set place($l) [expr {-$offset - [lindex $units $l 4]}]
        set place($r) $offset
        set offset [expr {$offset + max([lindex $units $l 4], [lindex $units $r 4]) + $gap}]
    }
    set right [expr {$offset - $gap}]
    set left [expr {-$right}]

    # A row that faces down takes the columns of the row below
    for {set i 0} {$i < $count} {incr i} {
        set width [lindex $units $i 4]
        if {$facing eq "down" && [llength $::columns] == $count} {
            set place($i) [expr {[lindex $::columns $i] - $width / 2}]
        }
        lappend centres [expr {$place($i) + $width / 2}]
    }
    set ::columns $centres

    # Wiring
    set i 0
    foreach unit $units {
        lassign $unit instance name fingers tie
        select cell $instance
        move to $place($i) $y
        set mirrored [expr {$i > ($count - 1) / 2}]
        if {[string match *res* [dict get $::dev($name) model]]} {
            wire_resistor $instance $name $mirrored
        } else {
            wire_mos $instance $name $fingers $mirrored $tie
        }
        incr i
    }

    # Guard ring around the row, tied to its rail on the side of its channel
    set ring [list [expr {$left - $::ring_side}] [expr {$y - $::ring_clearance}] \
                  [expr {$right + $::ring_side}] [expr {$top + $::ring_clearance}]]
    box values {*}$ring
    if {$kind eq "pmos"} {
        sky130::nwell_draw
    } else {
        sky130::subconn_guard_draw
    }
    set tx [expr {[lindex $ring 0] + [u 0.35]}]
    set ty [lindex $ring [expr {$facing eq "down" ? 1 : 3}]]
    centred_box $tx $ty [u 0.085]
    sky130::mcon_draw
    via1 $tx $ty
    terminal $rail $tx $ty

    switch $facing {
        open {
            set row_bottom [lindex $ring 3]
        }
        down {
            # Drawn high, then lowered onto the channel that its own terminals help to size. Magic's
            # select area takes paint only, so the units move one by one.
            set base [expr {$floor + [u 1.0]}]
            set drop [expr {[lindex $ring 1] - $base - ([levels $row_terminals $base] - 1) * $::track_pitch - [u 1.0]}]
            box values [expr {$left - [u 50]}] [expr {$floor + [u 10]}] [expr {$right + [u 50]}] \
                [expr {[lindex $ring 3] + [u 10]}]
            select area
            move s $drop
            foreach unit $units {
                select cell [lindex $unit 0]
                move s $drop
            }
            select clear
            set row_terminals [lmap t $row_terminals {
                lassign $t net sx sy
                list $net $sx [expr {$sy > $base ? $sy - $drop : $sy}]
            }]
            channel $row_terminals $base
            set row_bottom [expr {[lindex $ring 3] - $drop + [u 1.6]}]
        }
        default {
            set base [expr {$ty + [u 1.0]}]
            set count [channel $row_terminals $base]
            set row_bottom [expr {$base + $count * $::track_pitch + [u 0.6]}]
        }
    }
}

# One metal 3 level per net. The two nets of a pair take equal spans, mirrored, and share a level
# when each keeps to its own half. Where a stub from above meets one from below, the net from
# above takes the higher level, so that the two never overlap.
proc levels {terminals base} {
    upvar span span level level shields shields
    foreach t $terminals {
        lassign $t net sx
        if {[info exists span($net)]} {
            lassign $span($net) x1 x2
            set span($net) [list [expr {min($x1, $sx)}] [expr {max($x2, $sx)}]]
        } else {
            set span($net) [list $sx $sx]
        }
    }
    foreach net [array names span] {
        if {![info exists ::mirror($net)] || ![info exists span($::mirror($net))]} continue
        lassign $span($net) x1 x2
        lassign $span($::mirror($net)) m1 m2
        set reach($net) [list [expr {min($x1, -$m2)}] [expr {max($x2, -$m1)}]]
    }
    foreach net [array names reach] {
        set span($net) $reach($net)
    }
    foreach a $terminals {
        lassign $a lower xa ya
        foreach b $terminals {
            lassign $b upper xb yb
            if {$ya < $base && $yb > $base && $lower ne $upper && abs($xa - $xb) < [u 0.4]} {
                lappend below($upper) $lower
            }
        }
    }
    set count 0
    set shields {}
    set waiting [lsort -command rails_first [array names span]]
    while {[llength $waiting]} {
        set net ""
        foreach candidate $waiting {
            set group [list $candidate]
            if {[info exists ::mirror($candidate)] && [info exists span($::mirror($candidate))]} {
                lappend group $::mirror($candidate)
            }
            set ready 1
            foreach member $group {
                foreach lower [expr {[info exists below($member)] ? $below($member) : {}}] {
                    if {![info exists level($lower)] && [lsearch $group $lower] < 0} {set ready 0}
                }
            }
            if {$ready} {
                set net $candidate
                break
            }
        }
        if {$net eq ""} {error "stubs from above and below cross in a channel"}
        set waiting [lsearch -all -inline -not -exact $waiting $net]
        if {[info exists ::mirror($net)]} {
            set waiting [lsearch -all -inline -not -exact $waiting $::mirror($net)]
        }
        if {[info exists ::mirror($net)] && [info exists span($::mirror($net))]} {
            lassign $span($net) x1 x2
            if {$x2 < [u -1.5] || $x1 > [u 1.5]} {
                set level($net) $count
                set level($::mirror($net)) $count
            } elseif {[lsearch $::sensitive $net] < 0} {
                set level($net) $count
                set level($::mirror($net)) [incr count]
            } else {
                # A pair on two levels is not a mirror image, so shields above and below give both
                # nets the same neighbours.
                if {[lsearch $shields [expr {$count - 1}]] < 0} {
                    lappend shields $count
                    incr count
                }
                set level($net) $count
                set level($::mirror($net)) [incr count]
                lappend shields [incr count]
            }
        } else {
            set level($net) $count
        }
        incr count
    }
    foreach upper [array names below] {
        foreach lower $below($upper) {
            if {$level($upper) <= $level($lower)} {error "stubs of $upper and $lower cross in a channel"}
        }
    }
    return $count
}

# Stubs on metal 2 from the terminals to their levels
proc channel {terminals base} {
    set count [levels $terminals $base]
    foreach t $terminals {
        lassign $t net sx sy
        set ly [expr {$base + $level($net) * $::track_pitch}]
        rect m2 [expr {$sx - $::stub_half}] [expr {min($sy, $ly)}] [expr {$sx + $::stub_half}] [expr {max($sy, $ly)}]
        via2 $sx $ly
    }
    foreach net [array names span] {
        lappend ::channels [list $net [expr {$base + $level($net) * $::track_pitch}] {*}$span($net)]
    }
    set x1 [tcl::mathfunc::min {*}[lmap net [array names span] {lindex $span($net) 0}]]
    set x2 [tcl::mathfunc::max {*}[lmap net [array names span] {lindex $span($net) 1}]]
    foreach shield $shields {
        lappend ::channels [list vss [expr {$base + $shield * $::track_pitch}] $x1 $x2]
    }
    return $count
}

proc rails_first {a b} {
    set order {vdd vss}
    set ia [lsearch $order $a]
    set ib [lsearch $order $b]
    if {$ia < 0} {set ia 9}
    if {$ib < 0} {set ib 9}
    if {$ia != $ib} {return [expr {$ia - $ib}]}
    return [string compare $a $b]
}

# Split each device of a pattern into count units. An odd finger count leaves the first unit of a
# device one finger larger, which moves that device's centroid by a fraction of a finger pitch.
proc units {pattern count} {
    set items {}
    foreach name $pattern {
        set nf [dict get $::dev($name) nf]
        if {![info exists seen($name)]} {set seen($name) 0}
        set fingers [expr {$nf / $count + ($seen($name) < $nf % $count)}]
        set ::placed($name) 1
        incr seen($name)
        lappend items [list $name $fingers]
    }
    return $items
}

# A one-finger device in two units of half its width, one on each side of the axis
proc halves {args} {
    set items {}
    foreach name $args {
        set ::placed($name) 1
        lappend items [list $name 1 [expr {[dict get $::dev($name) w] / 2.0}]]
    }
    return $items
}

# A device in one unit
proc whole {args} {
    set items {}
    foreach name $args {
        set ::placed($name) 1
        lappend items [list $name [dict get $::dev($name) nf]]
    }
    return $items
}

load lilvane_core -silent
snap internal
drc off
set unit_count 0

# SR stage, packed tighter, its input inverters at the ends and its two rows facing one channel
set gap [u 0.9]
row nmos [whole Minset_n Mbufset_n Mnandset_n2 Mnandset_n1 Moutn_n Mdecided_n1 Mdecided_n2 Moutp_n \
              Mnandreset_n1 Mnandreset_n2 Mbufreset_n Minreset_n] open
row pmos [whole Minset_p Mbufset_p Mnandset_p1 Mnandset_p2 Moutn_p Mdecided_p1 Mdecided_p2 Moutp_p \
              Mnandreset_p2 Mnandreset_p1 Mbufreset_p Minreset_p] down
set gap [u 1.6]

# Latch, with its clock buffers on the axis and its two rows facing one channel
set pair [units {Minp Minn Minn Minp} 2]
row nmos [concat [whole Mn1] [lrange $pair 0 1] [whole Mbuf1n Mtail Mbuf2n] [lrange $pair 2 3] [whole Mn2]] open
row pmos [whole Mp1 Mreset1 Mreset2 Mbuf1p Mbuf2p Mreset3 Mreset4 Mp2] down

# Common-mode resistors
row nmos [whole R1 R2]

# Loads
row pmos [whole M9 M7 M8 M10]

# K mirrors and cascodes, with the equalising switches split about the axis
set mirrors {M3a M3b M4b M4a M4a M4b M3b M3a}
set mirrors [units $mirrors 2]
row nmos [concat [whole M5 M11] [lrange $mirrors 0 3] [halves M16 M15 M15 M16] [lrange $mirrors 4 7] [whole M12 M6]]

# Input array, with dummies at both ends
set inputs {M1a M1b M2b M2a M2a M2b M1b M1a}
row pmos [concat {{dummy M1a 2}} [units $inputs 2] {{dummy M1a 2}}]

# Tail
row pmos [whole M0]

foreach name [array names dev] {
    if {![info exists placed($name)]} {error "$name of the netlists has no place in the layout"}
}

# Spines join the tracks of a net that reaches several channels. Quiet nets stand beside the rows.
# The two nets of a pair stand at mirrored places near their wiring, and a common net on the axis,
# or on two mirrored spines where the axis is taken.
set left 0
set right 0
foreach channel $channels {
    lassign $channel net ty x1 x2
    set left [expr {min($left, $x1)}]
    set right [expr {max($right, $x2)}]
    lappend reach($net) $channel
}
set side(left) [expr {$left - [u 2.0]}]
set side(right) [expr {$right + [u 2.0]}]
set spine_pitch [u 1.0]
set end [u 0.3]
set spines {}

proc heights {net} {
    set heights {}
    foreach channel $::reach($net) {
        lappend heights [lindex $channel 1]
    }
    return [list [tcl::mathfunc::min {*}$heights] [tcl::mathfunc::max {*}$heights]]
}

proc free {x low high} {
    foreach spine $::spines {
        lassign $spine sx slow shigh
        if {abs($sx - $x) < $::spine_pitch && $low < $shigh + $::spine_pitch && $high > $slow - $::spine_pitch} {
            return 0
        }
    }
    return 1
}

proc middle {net} {
    set sum 0
    foreach channel $::reach($net) {
        lassign $channel net ty x1 x2
        set sum [expr {$sum + ($x1 + $x2) / 2.0}]
    }
    return [expr {$sum / [llength $::reach($net)]}]
}

proc spine {net xs} {
    lassign [heights $net] low high
    foreach sx $xs {
        foreach channel $::reach($net) {
            lassign $channel net ty x1 x2
            lappend ::stretch($net,$ty) $sx
            via3 $sx $ty
        }
        set wire [list [expr {$sx - $::track_half}] [expr {$low - $::end}] [expr {$sx + $::track_half}] [expr {$high + $::end}]]
        rect m4 {*}$wire
        set ::port_wire($net) [list m4 $wire]
        lappend ::spines [list $sx $low $high]
    }
}

set multiple {}
foreach net [array names reach] {
    if {[llength $reach($net)] > 1} {lappend multiple $net}
}
foreach net [lsort -command rails_first $multiple] {
    if {[lsearch -exact $quiet $net] < 0} continue
    set where [expr {[middle $net] < 0 ? "left" : "right"}]
    spine $net $side($where)
    set side($where) [expr {$side($where) + ($where eq "left" ? -$spine_pitch : $spine_pitch)}]
}
foreach net [lsort $multiple] {
    if {[lsearch -exact $quiet $net] >= 0 || [info exists mirror($net)]} continue
    lassign [heights $net] low high
    set d 0
    while {!([free $d $low $high] && [free [expr {-$d}] $low $high])} {
        set d [expr {$d + $spine_pitch}]
    }
    spine $net [lsort -unique [list [expr {-$d}] $d]]
}
foreach {p n} $pairs {
    if {[lsearch -exact $multiple $p] < 0} continue
    lassign [heights $p] low high
    set centre [expr {([middle $p] - [middle $n]) / 2}]
    set sign [expr {$centre < 0 ? -1 : 1}]
    set d [expr {max($spine_pitch, int(round(abs($centre) / $spine_pitch)) * $spine_pitch)}]
    while {!([free $d $low $high] && [free [expr {-$d}] $low $high])} {
        set d [expr {$d + $spine_pitch}]
    }
    spine $p [expr {$sign * $d}]
    spine $n [expr {-$sign * $d}]
}

# Tracks, stretched to their spines
foreach channel $channels {
    lassign $channel net ty x1 x2
    if {[info exists stretch($net,$ty)]} {
        set x1 [tcl::mathfunc::min $x1 {*}$stretch($net,$ty)]
        set x2 [tcl::mathfunc::max $x2 {*}$stretch($net,$ty)]
    }
    set wire [list [expr {$x1 - $end}] [expr {$ty - $track_half}] [expr {$x2 + $end}] [expr {$ty + $track_half}]]
    rect m3 {*}$wire
    if {[llength $reach($net)] == 1} {set port_wire($net) [list m3 $wire]}
}

# Ports
foreach line [netlist_lines spice/lilvane_core.spice] {
    if {[regexp {^\.subckt\s+lilvane_core\s+(.*)$} $line -> ports]} break
}
set index 0
foreach port $ports {
    lassign $port_wire($port) layer wire
    box values {*}$wire
    label $port c $layer
    port make [incr index]
}

# Output
select top cell
puts "lilvane_core [expr {[box width] * $dbu}] x [expr {[box height] * $dbu}] um"
file mkdir $output
gds write $output/lilvane_core.gds
quit -noprompt
