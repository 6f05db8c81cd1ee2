# DRAWING HELPERS
proc um {value} {
    format %.3fum [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pin {layer name x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc via1 {x y {wx 0.32} {wy 0.32}} {
    set hx [expr {$wx / 2}]
    set hy [expr {$wy / 2}]
    rect metal1 [expr {$x - $hx - 0.06}] [expr {$y - $hy - 0.06}] [expr {$x + $hx + 0.06}] [expr {$y + $hy + 0.06}]
    rect metal2 [expr {$x - $hx - 0.06}] [expr {$y - $hy - 0.04}] [expr {$x + $hx + 0.06}] [expr {$y + $hy + 0.04}]
    rect via1 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

proc via2 {x y {wx 0.3} {wy 0.3}} {
    set hx [expr {$wx / 2}]
    set hy [expr {$wy / 2}]
    rect metal2 [expr {$x - $hx - 0.1}] [expr {$y - $hy - 0.05}] [expr {$x + $hx + 0.1}] [expr {$y + $hy + 0.05}]
    rect metal3 [expr {$x - $hx - 0.1}] [expr {$y - $hy - 0.1}] [expr {$x + $hx + 0.1}] [expr {$y + $hy + 0.1}]
    rect via2 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Tap ring, outer edge x1 y1 x2 y2
proc ring {kind x1 y1 x2 y2} {
    set t 0.17
    foreach name {x1 y1 x2 y2} {
        set $name [expr {round([set $name] / 0.005) * 0.005}]
    }
    if {$kind eq "p"} {
        set diff nsubdiff
        set cont nsc
        rect nwell [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    } else {
        set diff psubdiff
        set cont psc
    }
    set xi1 [expr {$x1 + $t}]
    set xi2 [expr {$x2 - $t}]
    set yi1 [expr {$y1 + $t}]
    set yi2 [expr {$y2 - $t}]
    foreach layer [list $diff locali] {
        rect $layer $x1 $y1 $x2 $yi1
        rect $layer $x1 $yi2 $x2 $y2
        rect $layer $x1 $y1 $xi1 $y2
        rect $layer $xi2 $y1 $x2 $y2
    }
    foreach layer [list $cont viali] {
        rect $layer [expr {$x1 + 0.5}] $y1 [expr {$x2 - 0.5}] $yi1
        rect $layer [expr {$x1 + 0.5}] $yi2 [expr {$x2 - 0.5}] $y2
        rect $layer $x1 [expr {$y1 + 0.5}] $xi1 [expr {$y2 - 0.5}]
        rect $layer $xi2 [expr {$y1 + 0.5}] $x2 [expr {$y2 - 0.5}]
    }
    rect metal1 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$yi1 + 0.03}]
    rect metal1 [expr {$x1 - 0.03}] [expr {$yi2 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
    rect metal1 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$xi1 + 0.03}] [expr {$y2 + 0.03}]
    rect metal1 [expr {$xi2 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
}

# DEVICE CELLS
set short {
    sky130_fd_pr__nfet_01v8 n sky130_fd_pr__nfet_01v8_lvt nlvt
    sky130_fd_pr__pfet_01v8 p sky130_fd_pr__pfet_01v8_hvt phvt
    sky130_fd_pr__res_high_po_0p35 res sky130_fd_pr__res_high_po_0p69 res_wide
    sky130_fd_pr__cap_mim_m3_1 mim
}
set cells {}

proc device {type args} {
    set name comparator_[dict get $::short $type]
    foreach {key value} $args {
        if {$key in {w l}} {append name _$key[string map {. p} $value]}
    }
    if {$name ni $::cells} {
        load $name -silent
        box 0 0 0 0
        set params [dict merge [sky130::${type}_defaults] $args]
        sky130::${type}_draw $params
        property library sky130
        property gencell $type
        property parameters $params
        save $name
        lappend ::cells $name
        load comparator -silent
    }
    return $name
}

proc unit {type w l} {
    device $type w $w l $l nf 1 topc 1 botc 0 guard 0
}

# Contact rectangles (um) that the generator put in a saved cell
proc contacts {cell} {
    set file [open $cell.mag]
    set layer ""
    set rects {}
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {$layer eq "viali" && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend rects [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    close $file
    return $rects
}

# Stripes are the two lowest contacts, the gate pad is the rest
proc unit_geometry {cell} {
    set rects [lsort -real -index 1 [contacts $cell]]
    set stripes [lsort -real -index 0 [lrange $rects 0 1]]
    set gate [lrange $rects 2 end]
    lassign [lindex $stripes 0] lx1 sb lx2 st
    lassign [lindex $stripes 1] rx1 - rx2 -
    set gx1 [tcl::mathfunc::min {*}[lmap r $gate {lindex $r 0}]]
    set gx2 [tcl::mathfunc::max {*}[lmap r $gate {lindex $r 2}]]
    set gb [tcl::mathfunc::min {*}[lmap r $gate {lindex $r 1}]]
    set gt [tcl::mathfunc::max {*}[lmap r $gate {lindex $r 3}]]
    dict create half [expr {$rx2 + 0.06}] lx [expr {($lx1 + $lx2) / 2}] rx [expr {($rx1 + $rx2) / 2}] \
        sb [expr {$sb - 0.06}] st [expr {$st + 0.06}] gx [expr {($gx1 + $gx2) / 2}] \
        gb [expr {$gb - 0.03}] gt [expr {$gt + 0.03}]
}

# ROWS
# Each row of single-finger units sits in its own tap ring, centred on the axis of its
# column. Metal1 stubs drop from the stripes to metal2 tracks below and rise from the gate
# pads to tracks above.
set tracks {}
set taps {}
set instance 0

proc track_width {net wide} {
    if {[dict exists $wide $net]} {return [dict get $wide $net]}
    return 0.4
}

# Track centres going away from the devices, one slot a list of nets
proc slot_positions {start direction slots wide} {
    set positions {}
    set edge $start
    foreach slot $slots {
        set width [tcl::mathfunc::max {*}[lmap net $slot {track_width $net $wide}]]
        set centre [expr {$edge + $direction * ($width / 2)}]
        lappend positions [list $centre $width]
        set edge [expr {$centre + $direction * ($width / 2 + 0.25)}]
    }
    return [list $positions $edge]
}

proc slot_of {net slots} {
    set index 0
    foreach slot $slots {
        if {$net in $slot} {return $index}
        incr index
    }
    error "net $net has no track"
}

# A stub of a differential net runs on across its partner's track as well, so the two nets
# cross each other's stubs equally often
proc partner_track {net slots positions y0} {
    if {![dict exists $::mirrored $net]} {return [expr {$y0 + [lindex $positions [slot_of $net $slots] 0]}]}
    set partner [dict get $::mirrored $net]
    foreach candidate [list $partner $net] {
        set index 0
        foreach slot $slots {
            if {$candidate in $slot} {return [expr {$y0 + [lindex $positions $index 0]}]}
            incr index
        }
    }
}

# Width of a row of units {type w l left gate right}
proc span {units gap} {
    set total [expr {$gap * ([llength $units] - 1)}]
    foreach spec $units {
        lassign $spec type w l
        if {$type eq "space"} {
            set total [expr {$total + $w - $gap}]
            continue
        }
        set total [expr {$total + 2 * [dict get [unit_geometry [unit $type $w $l]] half]}]
    }
    return $total
}

# A unit whose three nets are the rail is a dummy
proc row {kind axis row_width ytop gap units bottom top {wide {}}} {
    global tracks
    set rail [expr {$kind eq "p" ? "vdd" : "vss"}]
    set infos {}
    set total [span $units $gap]
    if {$total + 1.0 > $row_width} {error "row at $ytop needs [expr {$total + 1.0}] um"}
    set low 0.0
    set high 0.0
    foreach spec $units {
        lassign $spec type w l left gate right
        if {$type eq "space"} {
            lappend infos [list space $w]
            continue
        }
        set cell [unit $type $w $l]
        set geometry [unit_geometry $cell]
        lappend infos [list $cell $geometry $left $gate $right]
        set low [expr {min($low, [dict get $geometry sb])}]
        set high [expr {max($high, [dict get $geometry gt])}]
    }

    # heights relative to the device origin
    lassign [slot_positions [expr {$low - 0.35}] -1 $bottom $wide] below bottom_edge
    lassign [slot_positions [expr {$high + 0.35}] 1 $top $wide] above top_edge
    set outer_top [expr {$top_edge + 0.4 + 0.17}]
    set outer_bottom [expr {$bottom_edge - 0.4 - 0.17}]
    set y0 [expr {$ytop - $outer_top}]

    # units
    set x [expr {$axis - $total / 2}]
    set vias {}
    foreach info $infos {
        lassign $info cell geometry left gate right
        if {$cell eq "space"} {
            set x [expr {$x + $geometry - $gap}]
            continue
        }
        set xc [expr {$x + [dict get $geometry half]}]
        set x [expr {$x + 2 * [dict get $geometry half] + $gap}]
        box [um $xc] [um $y0] [um $xc] [um $y0]
        getcell $cell child 0 0
        identify comparator_unit[incr ::instance]
        set sb [expr {$y0 + [dict get $geometry sb]}]
        set st [expr {$y0 + [dict get $geometry st]}]
        set gt [expr {$y0 + [dict get $geometry gt]}]
        set lx [expr {$xc + [dict get $geometry lx]}]
        set rx [expr {$xc + [dict get $geometry rx]}]
        if {$left eq $rail && $gate eq $rail && $right eq $rail} {
            rect metal1 [expr {$lx - 0.115}] [expr {$st - 0.1}] [expr {$rx + 0.115}] $gt
        } else {
            set gx [expr {$xc + [dict get $geometry gx]}]
            set slot [slot_of $gate $top]
            lassign [lindex $above $slot] centre width
            set ty [expr {$y0 + $centre}]
            set end [expr {max($ty, [partner_track $gate $top $above $y0])}]
            rect metal1 [expr {$gx - 0.115}] [expr {$gt - 0.05}] [expr {$gx + 0.115}] [expr {$end + 0.25}]
            via1 $gx $ty
            lappend vias [list top $slot $gate [expr {$gx - 0.22}] [expr {$gx + 0.22}]]
        }
        foreach net [list $left $right] sx [list $lx $rx] side {-1 1} {
            set slot [slot_of $net $bottom]
            lassign [lindex $below $slot] centre width
            set ty [expr {$y0 + $centre}]
            if {$width >= 1.0} {
                set x1 [expr {$sx - $side * 0.115}]
                set x2 [expr {$sx + $side * 0.885}]
                if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
                rect metal1 $x1 [expr {$ty - $width / 2 + 0.05}] $x2 [expr {$sb + 0.1}]
                via1 [expr {($x1 + $x2) / 2}] $ty 0.76 [expr {$width - 0.3}]
                lappend vias [list bottom $slot $net [expr {$x1 - 0.06}] [expr {$x2 + 0.06}]]
            } else {
                # pads move outward, clear of the stub beside them
                set vx [expr {$sx + $side * 0.1}]
                set end [expr {min($ty, [partner_track $net $bottom $below $y0])}]
                rect metal1 [expr {$sx - 0.115}] [expr {$end - 0.25}] [expr {$sx + 0.115}] [expr {$sb + 0.1}]
                via1 $vx $ty
                lappend vias [list bottom $slot $net [expr {$vx - 0.22}] [expr {$vx + 0.22}]]
            }
        }
    }

    # rail tracks land on the ring, the others wait for their trunks
    set xr1 [expr {$axis - $row_width / 2 - 0.085}]
    set xr2 [expr {$axis + $row_width / 2 + 0.085}]
    foreach side {bottom top} positions [list $below $above] slots [list $bottom $top] {
        set index 0
        foreach slot $slots position $positions {
            lassign $position centre width
            set ty [expr {$y0 + $centre}]
            foreach net $slot {
                set spans [lmap v $vias {
                    if {[lindex $v 0] ne $side || [lindex $v 1] != $index || [lindex $v 2] ne $net} continue
                    lrange $v 3 4
                }]
                if {$net eq $rail} {
                    rect metal2 $xr1 [expr {$ty - $width / 2}] $xr2 [expr {$ty + $width / 2}]
                    via1 $xr1 $ty 0.32 [expr {max(0.32, $width - 0.3)}]
                    via1 $xr2 $ty 0.32 [expr {max(0.32, $width - 0.3)}]
                    set x1 $xr1
                    set x2 $xr2
                } elseif {[llength $spans] == 0} {
                    error "net $net has a track and no terminal"
                } else {
                    set x1 [tcl::mathfunc::min {*}[lmap s $spans {lindex $s 0}]]
                    set x2 [tcl::mathfunc::max {*}[lmap s $spans {lindex $s 1}]]
                }
                lappend tracks [list $net $ty $width $x1 $x2 "$ytop $side $index" $axis]
            }
            incr index
        }
    }

    ring $kind [expr {$axis - $row_width / 2 - 0.17}] [expr {$y0 + $outer_bottom}] \
        [expr {$axis + $row_width / 2 + 0.17}] $ytop
    return [expr {$y0 + $outer_bottom}]
}

# UNITS
set n2 {sky130_fd_pr__nfet_01v8 2 0.25}
set n4 {sky130_fd_pr__nfet_01v8 4 0.25}
set p4 {sky130_fd_pr__pfet_01v8 4 0.25}
set bias {sky130_fd_pr__nfet_01v8 4 1}
set park {sky130_fd_pr__nfet_01v8 0.42 0.5}
set sink {sky130_fd_pr__nfet_01v8 2.5 0.5}
set amp {sky130_fd_pr__nfet_01v8 8 1}
set input {sky130_fd_pr__nfet_01v8_lvt 2 0.5}
set cross {sky130_fd_pr__nfet_01v8 2 0.15}
set buffer {sky130_fd_pr__nfet_01v8 0.5 0.25}
set logic {sky130_fd_pr__nfet_01v8 0.5 0.25}
set hvt sky130_fd_pr__pfet_01v8_hvt
proc dummy {spec rail} {concat [lrange $spec 0 2] $rail $rail $rail}

# Mirror loads, diode outside, each side over its amplifier
set mirror_units [list [dummy $p4 vdd] \
    [concat $p4 vdd mirror_p mirror_p] [concat $p4 gate_p mirror_p vdd] {space 10.2} \
    [concat $p4 vdd mirror_n gate_n] [concat $p4 mirror_n mirror_n vdd] \
    [dummy $p4 vdd]]

# Each error amplifier is sense, ref, ref, sense between two pairs of its tail units, and
# the sumn side mirrors the sump side. The power-down pulls on the sink gates stand at the
# row ends.
set amplifier_units {}
foreach side {p n} {
    set half [list \
        {*}[lrepeat 2 [concat $bias vss vbcmp tail_$side] [concat $bias tail_$side vbcmp vss]] \
        [concat $n4 mirror_$side sum$side tail_$side] [concat $n4 gate_$side vsum tail_$side] \
        [concat $n4 tail_$side vsum gate_$side] [concat $n4 tail_$side sum$side mirror_$side] \
        {*}[lrepeat 2 [concat $bias vss vbcmp tail_$side] [concat $bias tail_$side vbcmp vss]]]
    if {$side eq "n"} {
        set half [lreverse [lmap unit $half {lreplace $unit 3 5 [lindex $unit 5] [lindex $unit 4] [lindex $unit 3]}]]
        lappend amplifier_units [dummy $n4 vss] {*}$half [dummy $n4 vss] [concat $park vss sleep gate_n]
    } else {
        lappend amplifier_units [concat $park gate_p sleep vss] [dummy $n4 vss] {*}$half
    }
}

set sink_units [list [dummy $sink vss] \
    [concat $sink vss gate_p sump] [concat $sink vss gate_n sumn] \
    [concat $sink sumn gate_n vss] [concat $sink sump gate_p vss] \
    [dummy $sink vss]]

# Preamplifier pair with five of its tail units at each end
set preamp_units [list \
    {*}[lrepeat 5 [concat $bias vss vbcmp amp_tail]] [dummy $amp vss] \
    [concat $amp amp_tail gate_p pre_n] [concat $amp pre_p gate_n amp_tail] \
    [concat $amp amp_tail gate_n pre_p] [concat $amp pre_n gate_p amp_tail] \
    [dummy $amp vss] {*}[lrepeat 5 [concat $bias amp_tail vbcmp vss]]]

# Latch tail units on both sides of the split clock device
set tail_units [list [dummy $bias vss] \
    {*}[lrepeat 4 [concat $bias vss vbcmp switch]] \
    [concat $cross switch lat common] [concat $cross common lat switch] \
    {*}[lrepeat 4 [concat $bias switch vbcmp vss]] [dummy $bias vss]]

set input_units [list [dummy $input vss] \
    [concat $input common pre_p drain_p] [concat $input drain_n pre_n common] \
    [concat $input common pre_n drain_n] [concat $input drain_p pre_p common] \
    [dummy $input vss]]

set latch_n_units [list [dummy $cross vss] \
    [concat $buffer clear out_p vss] [concat $cross out_p out_n drain_p] \
    [concat $cross drain_n out_p out_n] [concat $buffer vss out_n set] \
    [dummy $cross vss]]

set latch_p_units [list \
    [list $hvt 2 0.15 vdd vdd vdd] \
    [list $hvt 1 0.15 vdd out_p clear] \
    [list $hvt 0.42 0.15 out_p awake vdd] \
    [list $hvt 1 0.15 vdd lat drain_p] \
    [list $hvt 1 0.15 out_p lat vdd] \
    [list $hvt 2 0.15 vdd out_n out_p] \
    [list $hvt 2 0.15 out_n out_p vdd] \
    [list $hvt 1 0.15 vdd lat out_n] \
    [list $hvt 1 0.15 drain_n lat vdd] \
    [list $hvt 0.42 0.15 vdd awake out_n] \
    [list $hvt 1 0.15 set out_n vdd] \
    [list $hvt 2 0.15 vdd vdd vdd]]

set logic_p_units [list \
    [list $hvt 2 0.15 vdd clear state_stack1] \
    [list $hvt 2 0.15 state_stack1 state_b state_stack2] \
    [list $hvt 2 0.15 state_stack2 sleep state] \
    [list $hvt 2 0.15 vdd set state_b_stack] \
    [list $hvt 2 0.15 state_b_stack state state_b] \
    [list $hvt 2 0.15 vdd state_b cmp] \
    [list $hvt 0.42 0.5 vdd sleep awake] \
    [list $hvt 0.42 8 vdd vss sleep]]

set logic_n_units [list \
    [concat $logic state clear vss] \
    [concat $logic vss state_b state] \
    [concat $logic state sleep vss] \
    [concat $logic state_b set vss] \
    [concat $logic vss state state_b] \
    {sky130_fd_pr__nfet_01v8 1 0.25 cmp state_b vss} \
    {sky130_fd_pr__nfet_01v8 0.42 0.5 vss sleep awake} \
    [concat $bias sleep vbcmp vss]]

# COLUMNS
# The loop column carries the shunt loops and the preamplifier on the block axis, and the
# latch column stands to its right on an axis of its own.
load comparator -silent
box 0 0 0 0
set a_width [expr {ceil(2 * max([span $amplifier_units 0.5], [span $preamp_units 0.6])) / 2 + 1.5}]
set b_width [expr {ceil(2 * max([span $tail_units 0.5], [span $logic_p_units 0.6])) / 2 + 1.5}]
set xb [expr {$a_width / 2 + 2.34 + $b_width / 2}]

# TRUNKS
# The columns of an n net mirror those of its p partner about the axis of its column, and a
# common net takes a column on each side.
set a_edge [expr {$a_width / 2 - 0.6}]
set b_edge [expr {$b_width / 2 - 0.6}]
set trunks [dict create \
    vss [list [list 0 $xb] 1.6] sump {{-2.5} 1.2} sumn {{2.5} 1.2} \
    vsum {{-4 4} 0.5} gate_p {{-5.5} 0.5} gate_n {{5.5} 0.5} \
    mirror_p {{-7.5} 0.5} mirror_n {{7.5} 0.5} \
    pre_p [list [list -7 [expr {$xb - 7}]] 0.5] pre_n [list [list 7 [expr {$xb + 7}]] 0.5] \
    vbcmp [list [list -10 10 [expr {$xb - 9.2}] [expr {$xb + 9.2}]] 0.5] \
    sleep [list [list -12 12 [expr {$xb - 8.2}] [expr {$xb + 8.2}]] 0.5] \
    vdd [list [list -$a_edge $a_edge [expr {$xb - $b_edge}] [expr {$xb + $b_edge}]] 0.8]]
foreach {net offsets} {
    out_p {-1.4} out_n {1.4} drain_p {-2.2} drain_n {2.2} common {-3 3}
    clear {-3.8} set {3.8} lat {-4.6 4.6} awake {-5.4 5.4}
    state {-2.2} state_b {1.4} cmp {3}
} {
    dict set trunks $net [list [lmap offset $offsets {expr {$xb + $offset}}] 0.5]
}
set ports {sump sumn vsum vbcmp vdd vss}
set partners {
    sump sumn gate_p gate_n mirror_p mirror_n tail_p tail_n pre_p pre_n
    drain_p drain_n out_p out_n clear set
}
set mirrored $partners
foreach {a b} $partners {dict set mirrored $b $a}

proc axis_of {x} {
    expr {$x > $::a_width / 2 + 1.0 ? $::xb : 0.0}
}

proc tap {net x y} {
    lappend ::taps [list $net $x $y]
}

# m2 wire from a point to the nearest trunk column of its net, at height y
proc to_trunk {net x y} {
    set tx ""
    foreach column [lindex [dict get $::trunks $net] 0] {
        if {$tx eq "" || abs($column - $x) < abs($tx - $x)} {set tx $column}
    }
    rect metal2 $x [expr {$y - 0.2}] $tx [expr {$y + 0.2}]
    via2 $tx $y
    tap $net $tx $y
}

# Port on metal2 at the right edge, drawn in the gap under a row
set right_edge [expr {$xb + $b_width / 2 + 0.67}]
proc to_edge {net y} {
    set tx [tcl::mathfunc::max {*}[lindex [dict get $::trunks $net] 0]]
    rect metal2 $tx [expr {$y - 0.2}] $::right_edge [expr {$y + 0.2}]
    via2 $tx $y
    tap $net $tx $y
    pin metal2 $net [expr {$::right_edge - 0.5}] [expr {$y - 0.2}] $::right_edge [expr {$y + 0.2}]
}

# Metal4 link between trunk columns of the two columns
proc link {net x1 x2 y {from ""} {to ""}} {
    via3 $x1 $y
    via3 $x2 $y
    if {$from eq ""} {lassign [list $x1 $x2] from to}
    rect metal4 [expr {$from - 0.3}] [expr {$y - 0.3}] [expr {$to + 0.3}] [expr {$y + 0.3}]
    tap $net $x1 $y
    tap $net $x2 $y
}

set block_top 0.0

# LATCH COLUMN
# Logic at the top, the latch below it. The preamplifier outputs come over in the gap
# above the latch inputs, which must lie below the preamplifier row of the loop column, so
# the column starts under the block top.
set y [row n $xb $b_width -2.5 0.6 $logic_n_units \
    {vss state_b state cmp awake sleep} {state_b state clear set sleep vbcmp}]
to_edge cmp [expr {$y - 0.5}]
set y [row p $xb $b_width [expr {$y - 1.0}] 0.6 $logic_p_units \
    {vdd {state_stack1 state_b_stack} state_stack2 state_b state cmp awake sleep} \
    {state_b state clear set sleep vss}]
# one n-well over both p rows
rect nwell [expr {$xb - $b_width / 2 - 0.47}] [expr {$y - 1.3}] [expr {$xb + $b_width / 2 + 0.47}] [expr {$y + 0.3}]
set y [row p $xb $b_width [expr {$y - 1.0}] 0.6 $latch_p_units \
    {vdd out_p out_n vdd drain_p drain_n vdd {clear set}} {vdd out_p out_n vdd lat awake}]
set y [row n $xb $b_width [expr {$y - 1.0}] 0.6 $latch_n_units \
    {vss out_p out_n vss drain_p drain_n vss {clear set}} {vss out_p out_n vss}]
set gap_top $y
set y [row n $xb $b_width [expr {$y - 3.0}] 0.6 $input_units \
    {vss drain_p drain_n vss common} {vss pre_p pre_n vss}]
to_edge lat [expr {$y - 0.5}]
set y [row n $xb $b_width [expr {$y - 1.0}] 0.5 $tail_units \
    {common switch vss} {vbcmp lat}]
set latch_bottom $y

# LOOP COLUMN
# Rows stand 1 um apart, and 2 um where links between the columns run in the gap.
set y [row p 0 $a_width 0 0.6 $mirror_units \
    {{mirror_p mirror_n} {gate_p gate_n} vdd} {{mirror_p mirror_n}}]
set link_sleep [expr {$y - 0.55}]
set link_vbcmp [expr {$y - 1.45}]
set y [row n 0 $a_width [expr {$y - 2.0}] 0.5 $amplifier_units \
    {{tail_p tail_n} {mirror_p mirror_n} {gate_p gate_n} vss} {{sump sumn} vsum vbcmp sleep}]
set y [row n 0 $a_width [expr {$y - 1.0}] 2.0 $sink_units \
    {vss sump sumn vss} {vss gate_p gate_n vss} {sump 1.2 sumn 1.2 vss 1.2}]
set link_vss [expr {$y - 0.55}]
set link_vdd [expr {$y - 1.45}]
set y [row n 0 $a_width [expr {$y - 2.0}] 0.6 $preamp_units \
    {vss amp_tail vss pre_n pre_p vss} {vss gate_p gate_n vss vbcmp}]

# the gap under the preamplifier opens down to the latch column's gap
set link_pre_p [expr {$gap_top - 0.6}]
set link_pre_n [expr {$gap_top - 2.4}]
if {$link_pre_p > $y - 0.6} {error "latch input gap at $gap_top is above the preamplifier bottom $y"}

# RESISTORS
# Each load is two 14.5 um bars in series, stacked p, n, n, p, close enough that one implant
# covers them. Bars are turned so that the upper contact of the cell lies to the right.
set load [device sky130_fd_pr__res_high_po_0p69 w 0.69 l 14.5 guard 0]
set zero [device sky130_fd_pr__res_high_po_0p35 w 0.35 l 1.5 guard 0]
set res_top [expr {$gap_top - 3.0}]
set bar_y {}
foreach index {0 1 2 3} {
    lappend bar_y [expr {$res_top - 1.6 - 1.2 * $index}]
}
foreach name {comparator_load_p1 comparator_load_n1 comparator_load_n2 comparator_load_p2} by $bar_y {
    box 0um [um $by] 0um [um $by]
    getcell $load 90 child 0 0
    identify $name
}
set pad_end [expr {[lindex [lsort -real -index 3 [contacts $load]] end 3] + 0.06}]
set pad_inner [expr {$pad_end - 2.1}]

# pre_p on the left of the top bar and pre_n on the right of the second, each with its
# series joint on the far side and its supply on the bar below
set xo [expr {$pad_end - 0.3}]
set xi [expr {$pad_inner + 0.3}]
lassign $bar_y y_p1 y_n1 y_n2 y_p2
via1 $xo $y_p1
via1 $xo $y_p2
rect metal2 [expr {$xo - 0.2}] $y_p2 [expr {$xo + 0.2}] $y_p1
via1 [expr {-$xi}] $y_n1
via1 [expr {-$xi}] $y_n2
rect metal2 [expr {-$xi - 0.2}] $y_n2 [expr {-$xi + 0.2}] $y_n1
via1 [expr {-$xi}] $y_p1
to_trunk pre_p [expr {-$xi}] $y_p1
via1 $xi $y_n1
to_trunk pre_n $xi $y_n1
via1 [expr {-$xo}] $y_p2
to_trunk vdd [expr {-$xo}] $y_p2

# n supply on metal1 under the p joint
rect metal1 $pad_inner [expr {$y_n2 - 0.125}] [expr {$pad_end + 1.2}] [expr {$y_n2 + 0.125}]
via1 [expr {$pad_end + 1.0}] $y_n2
to_trunk vdd [expr {$pad_end + 1.0}] $y_n2

# zero resistors, gate at the top
set zero_pad [lindex [lsort -real -index 3 [contacts $zero]] end]
set zero_top [expr {([lindex $zero_pad 1] + [lindex $zero_pad 3]) / 2}]
set zero_y [expr {[lindex $bar_y 3] - 2.5 - [lindex $zero_pad 3]}]
set zero_x 9.5
set comp_x {}
foreach side {p n} x [list [expr {-$zero_x}] $zero_x] {
    box [um $x] [um $zero_y] [um $x] [um $zero_y]
    getcell $zero child 0 0
    identify comparator_zero_$side
    set gy [expr {$zero_y + $zero_top - 0.3}]
    via1 $x $gy
    to_trunk gate_$side $x $gy
    set cy [expr {$zero_y - $zero_top + 0.3}]
    via1 $x $cy
    rect metal2 [expr {$x - 0.2}] $cy [expr {$x + 0.2}] [expr {$cy - 1.0}]
    via2 $x [expr {$cy - 1.0}]
    rect metal3 [expr {$x - 0.25}] [expr {$cy - 1.0}] [expr {$x + 0.25}] [expr {$cy - 2.0}]
    via3 $x [expr {$cy - 2.0}]
    lappend comp_x $x [expr {$cy - 2.0}]
}
set res_bottom [expr {$zero_y - $zero_top - 4.0}]

# vss rail inside the resistor ring
set rail_y [expr {$res_bottom + 0.8}]
rect metal2 [expr {-$a_width / 2 - 0.085}] [expr {$rail_y - 0.2}] [expr {$a_width / 2 + 0.085}] [expr {$rail_y + 0.2}]
via1 [expr {-$a_width / 2 - 0.085}] $rail_y
via1 [expr {$a_width / 2 + 0.085}] $rail_y
via2 0 $rail_y 0.8 0.3
tap vss 0 $rail_y
ring n [expr {-$a_width / 2 - 0.17}] $res_bottom [expr {$a_width / 2 + 0.17}] $res_top

# COMPENSATION CAPACITORS
# Top plates come down from the zero resistors on metal4. The sumn capacitor is flipped so
# that both bottom plate straps face the middle, where a metal4 bridge takes them to vss.
set cap [device sky130_fd_pr__cap_mim_m3_1 w 22 l 22]
set cap_top [expr {$res_bottom - 3.5}]
set cap_y [expr {$cap_top - 11.2}]
foreach side {p n} x {-14 14} orientation {0 h} {
    box [um $x] [um $cap_y] [um $x] [um $cap_y]
    getcell $cap $orientation child 0 0
    identify comparator_comp_$side
}
foreach {x cy} $comp_x {
    rect metal4 [expr {$x - 0.4}] [expr {$cap_y}] [expr {$x + 0.4}] [expr {$cy + 0.3}]
}
rect metal4 -2.57 [expr {$cap_y + 9.0}] 2.57 [expr {$cap_top + 1.9}]
via3 0 [expr {$cap_top + 1.6}]
tap vss 0 [expr {$cap_top + 1.6}]

# PREAMPLIFIER OUTPUT CAPACITORS
# Under the latch column, placed as the compensation pair is about its own axis. The pre
# trunks come down to the top plates on metal4 and the bottom plate straps meet in the middle.
set output_size 4
set output_cap [device sky130_fd_pr__cap_mim_m3_1 w $output_size l $output_size]
set output_top [expr {$latch_bottom - 3.0}]
set output_y [expr {$output_top - $output_size / 2.0 - 0.2}]
foreach side {p n} direction {-1 1} orientation {0 h} {
    set x [expr {$xb + $direction * (3.0 + $output_size / 2.0)}]
    box [um $x] [um $output_y] [um $x] [um $output_y]
    getcell $output_cap $orientation child 0 0
    identify comparator_output_$side
    set tx [expr {$xb + $direction * 7}]
    via3 $tx [expr {$output_top + 1.6}]
    tap pre_$side $tx [expr {$output_top + 1.6}]
    rect metal4 [expr {$tx - 0.4}] $output_y [expr {$tx + 0.4}] [expr {$output_top + 1.9}]
}
rect metal4 [expr {$xb - 2.57}] [expr {$output_y + 0.5}] [expr {$xb + 2.57}] [expr {$output_top + 1.9}]
via3 $xb [expr {$output_top + 1.6}]
tap vss $xb [expr {$output_top + 1.6}]

# LINKS
link sleep 12 [expr {$xb - 8.2}] $link_sleep
link vbcmp 10 [expr {$xb - 9.2}] $link_vbcmp
link vss 0 $xb $link_vss
link vdd $a_edge [expr {$xb - $b_edge}] $link_vdd
# Both cross the same columns, which keeps their couplings alike
link pre_p -7 [expr {$xb - 7}] $link_pre_p -7 [expr {$xb + 7}]
link pre_n 7 [expr {$xb + 7}] $link_pre_n -7 [expr {$xb + 7}]

# TRUNK WIRING
# A differential pair in a row gets mirror-image tracks, each track reaches every column of
# its net on its own side of the block, and no two nets of a slot may meet.
set extents {}
foreach track $tracks {
    lassign $track net ty width x1 x2 slot axis
    if {[dict exists $trunks $net]} {
        lassign [dict get $trunks $net] columns tw
        foreach tx $columns {
            if {[axis_of $tx] != $axis} continue
            set x1 [expr {min($x1, $tx - $tw / 2 - 0.1)}]
            set x2 [expr {max($x2, $tx + $tw / 2 + 0.1)}]
        }
    } elseif {[llength [lsearch -all -index 0 $tracks $net]] > 1} {
        error "net $net spans tracks and has no trunk"
    }
    set key "[lrange $slot 0 1] $axis $net"
    if {[dict exists $extents $key]} {
        lassign [dict get $extents $key] e1 e2
        set x1 [expr {min($x1, $e1)}]
        set x2 [expr {max($x2, $e2)}]
    }
    dict set extents $key [list $x1 $x2]
}
set wired {}
foreach track $tracks {
    lassign $track net ty width - - slot axis
    set row [lrange $slot 0 1]
    lassign [dict get $extents "$row $axis $net"] x1 x2
    if {$net ni {vss vdd} && [dict exists $mirrored $net]} {
        set key "$row $axis [dict get $mirrored $net]"
        if {[dict exists $extents $key]} {
            lassign [dict get $extents $key] p1 p2
            set x1 [expr {min($x1, 2 * $axis - $p2)}]
            set x2 [expr {max($x2, 2 * $axis - $p1)}]
        }
    }
    if {[dict exists $trunks $net]} {
        lassign [dict get $trunks $net] columns tw
        foreach tx $columns {
            if {[axis_of $tx] != $axis} continue
            via2 $tx $ty [expr {$tw - 0.2}] [expr {min(0.3, $width - 0.1)}]
            if {$width > 0.6} {via2 $tx $ty [expr {$tw - 0.2}] [expr {$width - 0.3}]}
            tap $net $tx $ty
        }
    }
    rect metal2 $x1 [expr {$ty - $width / 2}] $x2 [expr {$ty + $width / 2}]
    dict lappend wired "$slot $axis" [list $x1 $x2 $net]
}
dict for {slot list} $wired {
    set list [lsort -real -index 0 $list]
    for {set i 1} {$i < [llength $list]} {incr i} {
        if {[lindex $list $i 2] ne [lindex $list [expr {$i - 1}] 2] &&
            [lindex $list $i 0] < [lindex $list [expr {$i - 1}] 1] + 0.3} {
            error "slot $slot: [lindex $list $i 2] meets [lindex $list [expr {$i - 1}] 2] ($list)"
        }
    }
}

set columns_drawn {}
dict for {net column} $trunks {
    lassign $column columns tw
    foreach tx $columns {
        # a column spans the taps of its net and those of its mirror column
        set partner $net
        if {[dict exists $mirrored $net]} {set partner [dict get $mirrored $net]}
        set mirror_x [expr {2 * [axis_of $tx] - $tx}]
        set ys [lmap t $taps {
            lassign $t name x y
            if {!($name eq $net && abs($x - $tx) < 0.01) && !($name eq $partner && abs($x - $mirror_x) < 0.01)} continue
            set y
        }]
        set port [expr {$net in $ports && [axis_of $tx] == 0}]
        if {$port} {lappend ys [expr {$block_top + 1.0}]}
        if {[llength $ys] == 0} continue
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.25}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
        foreach other $columns_drawn {
            lassign $other name ox ow oy1 oy2
            if {abs($ox - $tx) < ($ow + $tw) / 2 + 0.299 && $oy1 < $y2 + 0.3 && $y1 < $oy2 + 0.3} {
                error "trunk $net at $tx meets $name"
            }
        }
        lappend columns_drawn [list $net $tx $tw $y1 $y2]
        rect metal3 [expr {$tx - $tw / 2}] $y1 [expr {$tx + $tw / 2}] $y2
        if {$port && $tx == [lindex $columns 0]} {
            pin metal3 $net [expr {$tx - $tw / 2}] [expr {$block_top + 0.5}] [expr {$tx + $tw / 2}] [expr {$block_top + 1.25}]
        }
    }
}

save comparator
gds write comparator.gds
quit -noprompt
