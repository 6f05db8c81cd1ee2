proc fmt {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc device {cellname type args} {
    load $cellname -silent
    box 0 0 0 0
    set params [dict merge [sky130::${type}_defaults] $args]
    sky130::${type}_draw $params
    property library sky130
    property gencell $type
    property parameters $params
    save $cellname
    return $cellname
}

proc rect {layer x1 y1 x2 y2} {
    box [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    paint $layer
}

proc pin {layer name x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc place {cellname name x y} {
    box [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    getcell $cellname child 0 0
    identify $name
}

# via1 of 0.32 um width centred on a metal1 stripe
proc stripe_via {x y1 y2} {
    rect metal1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
    rect via1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
}

# DEVICE CELLS
set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt
device sumnode_source $pfet w 7.65 l 1 nf 42 guard 0 topc 1 botc 0
device sumnode_cascode_upper $pfet w 14.7 l 0.5 nf 2 guard 0 topc 0 botc 1
device sumnode_cascode_lower $pfet w 14.7 l 0.5 nf 2 guard 0 topc 1 botc 0

# steering pairs as bit, finger width and fingers of both devices
set steering {
    7 8 8
    6 8 4
    5 8 2
    4 4 2
    3 2 2
    2 1 2
    1 0.5 2
    0 0.42 2
}
foreach {bit w nf} $steering {
    device sumnode_steer$bit $pfet_lvt w $w l 0.35 nf $nf guard 0 topc 1 botc 0
}

load sumnode -silent

# COMMON-MODE SOURCES
# One 42-finger diffusion with shared vdd sources. Drain stripes 2, 4 .. 40 alternate
# sp and sn as ABBA, fingers 0 and 41 are dummies between two vdd stripes.
set column_pitch 2.58
place sumnode_source xcm 0 0
proc source_stripe {i} {
    return [expr {($i - 21) * 1.29}]
}
# ABBA order of the drain columns
set side {}
for {set j 1} {$j <= 20} {incr j} {
    lappend side [lindex {p n n p} [expr {($j - 1) % 4}]]
}

# vbp gate bar and dummy gates
pin metal1 vbp [expr {[source_stripe 1] + 0.165}] 3.85 [expr {[source_stripe 41] - 0.165}] 4.35
rect metal1 [expr {[source_stripe 0] - 0.115}] 3.645 [expr {[source_stripe 0] + 0.3}] 4.08
rect metal1 [expr {[source_stripe 42] - 0.3}] 3.645 [expr {[source_stripe 42] + 0.115}] 4.08

# vdd strap on metal2
set ring_x 29.0
rect metal2 [expr {-$ring_x - 0.2}] -0.5 [expr {$ring_x + 0.2}] 0.5
foreach i {0 42} {
    stripe_via [source_stripe $i] -0.4 0.4
}
for {set i 1} {$i <= 41} {incr i 2} {
    stripe_via [source_stripe $i] -0.4 0.4
}

# CASCODES
# Each column holds two cascode halves mirrored about a tap strip, so no diffusion lies
# 15 um or more from an n-tap (LU.3). The upper half takes its source from the drain stripe
# above, the lower half through a metal2 jumper across the gate bar.
set upper_y -14.535
set upper_top -7.005
set upper_bottom -21.705
set lower_y -31.035
set lower_top -23.865
set lower_bottom -38.565
set gate_high -21.91
set gate_low -23.66
for {set j 0} {$j <= 21} {incr j} {
    set x [expr {$j * $column_pitch - 27.09}]
    place sumnode_cascode_upper xcu$j $x $upper_y
    place sumnode_cascode_lower xcl$j $x $lower_y
}

# sp and sn straps between the rows
set strap_y {p -4.75 n -6.25}
set x_first [expr {$column_pitch - 27.09}]
set x_last [expr {20 * $column_pitch - 27.09}]
foreach s {p n} {
    set y [dict get $strap_y $s]
    rect metal2 [expr {$x_first - 0.5}] [expr {$y - 0.3}] [expr {$x_last + 0.5}] [expr {$y + 0.3}]
}

# sump and sumn straps over both halves
set sum_y {p {-11.0 -34.57} n {-17.7 -27.87}}
set strap_x 27.6
foreach s {p n} {
    foreach y [dict get $sum_y $s] {
        rect metal2 -$strap_x [expr {$y - 1.0}] $strap_x [expr {$y + 1.0}]
    }
}

for {set j 1} {$j <= 20} {incr j} {
    set x [expr {$j * $column_pitch - 27.09}]
    set s [lindex $side [expr {$j - 1}]]
    rect metal1 [expr {$x - 0.115}] $upper_top [expr {$x + 0.115}] -4.005
    set y [dict get $strap_y $s]
    stripe_via $x [expr {$y - 0.16}] [expr {$y + 0.16}]
    stripe_via $x [expr {$upper_bottom + 0.1}] [expr {$upper_bottom + 0.42}]
    stripe_via $x [expr {$lower_top - 0.42}] [expr {$lower_top - 0.1}]
    rect metal2 [expr {$x - 0.16}] [expr {$lower_top - 0.42}] [expr {$x + 0.16}] [expr {$upper_bottom + 0.42}]
    foreach y [dict get $sum_y $s] {
        foreach dx {-0.79 0.79} {
            stripe_via [expr {$x + $dx}] [expr {$y - 0.6}] [expr {$y + 0.6}]
        }
    }
}

# vbpc gate bar over both pad rows
pin metal1 vbpc [expr {$x_first - 0.625}] $gate_low [expr {$x_last + 0.625}] $gate_high

# Dummy cascodes tie every terminal to vdd through the end source stripes.
foreach x {-27.09 27.09} {
    rect metal1 [expr {$x - 0.115}] $upper_top [expr {$x + 0.115}] -4.005
    rect metal1 [expr {$x - 0.905}] $upper_top [expr {$x + 0.905}] [expr {$upper_top + 0.4}]
    rect metal1 [expr {$x - 0.905}] $lower_top [expr {$x + 0.905}] $upper_bottom
}

# Tap strips join the ring on both sides.
proc tap_strip {y x} {
    rect nsd -$x [expr {$y - 0.145}] $x [expr {$y + 0.145}]
    rect li -$x [expr {$y - 0.085}] $x [expr {$y + 0.085}]
    rect nsc [expr {0.7 - $x}] [expr {$y - 0.085}] [expr {$x - 0.7}] [expr {$y + 0.085}]
}
foreach y {-5.505 -22.785 -39.71} {
    tap_strip $y $ring_x
}

# STEERING PAIRS
# Each pair is one diffusion mirrored about a shared c stripe: sump and steer fingers on the
# left, sumn and steerb fingers on the right.
set stripe_bottom -49.45
set steer_pitch 0.64
set sump_y [expr {$stripe_bottom - 0.9}]
set sumn_y [expr {$stripe_bottom - 2.1}]
set c_low [expr {$stripe_bottom - 3.5}]
set c_high [expr {$stripe_bottom - 3.0}]
foreach y [list $sump_y $sumn_y] {
    rect metal2 -$strap_x [expr {$y - 0.5}] $strap_x [expr {$y + 0.5}]
}

set gap 4.0
set span 0
foreach {bit w nf} $steering {
    set span [expr {$span + $nf * $steer_pitch}]
}
set left [expr {-($span + 7 * $gap) / 2.0}]
foreach {bit w nf} $steering {
    set center [fmt [expr {$left + $nf * $steer_pitch / 2.0}]]
    set left [expr {$left + $nf * $steer_pitch + $gap}]
    place sumnode_steer$bit xs$bit $center [expr {$stripe_bottom + $w / 2.0 + 0.18}]

    # stripe nets
    if {$nf == 2} {
        set nets {p c n}
    } else {
        set nets {}
        for {set i 0} {$i <= $nf} {incr i} {
            if {$i % 2 == 0} {
                lappend nets c
            } elseif {$i < $nf / 2} {
                lappend nets p
            } else {
                lappend nets n
            }
        }
    }
    set c_x {}
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$center + ($i - $nf / 2.0) * $steer_pitch}]
        switch [lindex $nets $i] {
            p {
                rect metal1 [expr {$x - 0.115}] [expr {$sump_y - 0.16}] [expr {$x + 0.115}] $stripe_bottom
                stripe_via $x [expr {$sump_y - 0.16}] [expr {$sump_y + 0.16}]
            }
            n {
                rect metal1 [expr {$x - 0.115}] [expr {$sumn_y - 0.16}] [expr {$x + 0.115}] $stripe_bottom
                stripe_via $x [expr {$sumn_y - 0.16}] [expr {$sumn_y + 0.16}]
            }
            c {
                rect metal1 [expr {$x - 0.115}] $c_low [expr {$x + 0.115}] $stripe_bottom
                lappend c_x $x
            }
        }
    }
    pin metal1 c$bit [expr {min([lindex $c_x 0] - 0.115, $center - 0.3)}] $c_low \
        [expr {max([lindex $c_x end] + 0.115, $center + 0.3)}] $c_high

    # gate pins over the pads
    set pad_low [expr {$stripe_bottom + $w + 0.205}]
    set pad_high [expr {$stripe_bottom + $w + 0.435}]
    set x0 [expr {$center - $nf / 2.0 * $steer_pitch}]
    set xm $center
    set x1 [expr {$center + $nf / 2.0 * $steer_pitch}]
    rect metal1 [expr {$x0 + 0.165}] $pad_low [expr {$xm - 0.165}] $pad_high
    pin metal1 steer$bit [expr {$x0 - 0.25}] $pad_low [expr {$xm - 0.165}] [expr {$pad_high + 0.5}]
    rect metal1 [expr {$xm + 0.165}] $pad_low [expr {$x1 - 0.165}] $pad_high
    pin metal1 steerb$bit [expr {$xm + 0.165}] $pad_low [expr {$x1 + 0.25}] [expr {$pad_high + 0.5}]
}

# sump and sumn risers on metal3, mirrored about the centre line
set riser_top [expr {[lindex [dict get $sum_y p] 0] + 1.0}]
set riser_bottom [expr {$sumn_y - 0.5}]
foreach {s x1 x2} {p -27.5 -25.5 n 25.5 27.5} {
    pin metal3 sum$s $x1 $riser_bottom $x2 $riser_top
    foreach y [dict get $sum_y $s] {
        rect via2 [expr {$x1 + 0.2}] [expr {$y - 0.8}] [expr {$x2 - 0.2}] [expr {$y + 0.8}]
    }
    set y [expr {$s eq "p" ? $sump_y : $sumn_y}]
    rect via2 [expr {$x1 + 0.2}] [expr {$y - 0.35}] [expr {$x2 - 0.2}] [expr {$y + 0.35}]
}

# GUARD RING
# n-tap ring with metal1 on every side. Its well paint covers the whole block.
set ring_top 5.6
set ring_bottom -53.85
set ring_y [expr {($ring_top + $ring_bottom) / 2.0}]
box 0um [fmt $ring_y]um 0um [fmt $ring_y]um
sky130::guard_ring [expr {2 * $ring_x}] [expr {$ring_top - $ring_bottom}] [dict merge $sky130::ruleset \
    {plus_diff_type nsd plus_contact_type nsc sub_type nwell viagl 100 viagr 100}]
rect metal1 [expr {-$ring_x - 0.2}] [expr {$ring_bottom - 0.2}] [expr {-$ring_x + 0.2}] [expr {$ring_top + 0.2}]
rect metal1 [expr {$ring_x - 0.2}] [expr {$ring_bottom - 0.2}] [expr {$ring_x + 0.2}] [expr {$ring_top + 0.2}]
rect metal1 [expr {-$ring_x - 0.2}] [expr {$ring_bottom - 0.2}] [expr {$ring_x + 0.2}] [expr {$ring_bottom + 0.2}]
pin metal1 vdd [expr {-$ring_x - 0.2}] [expr {$ring_top - 0.2}] [expr {$ring_x + 0.2}] [expr {$ring_top + 0.2}]
foreach x [list -$ring_x $ring_x] {
    rect via1 [expr {$x - 0.16}] -0.4 [expr {$x + 0.16}] 0.4
}

# vss has no device here, only a metal2 pin over the lower ring side
pin metal2 vss -5.0 [expr {$ring_bottom - 0.2}] 5.0 [expr {$ring_bottom + 0.2}]

select top cell
save sumnode
gds write sumnode.gds
quit -noprompt
