proc um {value} {
    return [format %.3fum $value]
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

proc place {cellname name x y {transform {}}} {
    box [um $x] [um $y] [um $x] [um $y]
    if {$transform eq {}} {
        getcell $cellname child 0 0
    } else {
        getcell $cellname $transform child 0 0
    }
    identify $name
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pin {layer name x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# p-tap strip with li and metal1 over it
# The tap must pass its contacts by 0.12 um in one direction, so it is drawn longer than the
# contact strip.
proc tap {x1 y1 x2 y2} {
    if {$x2 - $x1 > $y2 - $y1} {
        rect psubdiff [expr {$x1 - 0.13}] $y1 [expr {$x2 + 0.13}] $y2
    } else {
        rect psubdiff $x1 [expr {$y1 - 0.13}] $x2 [expr {$y2 + 0.13}]
    }
    rect psubdiffcont $x1 $y1 $x2 $y2
    rect viali $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
}

# DEVICE CELLS
# Gate contacts on top only, so every unit has its diffusion at y = -w/2 - 0.155.
device vic_pair_unit sky130_fd_pr__nfet_01v8_lvt w 7.5 l 0.35 nf 8 guard 0 topc 1 botc 0
device vic_pair_dummy sky130_fd_pr__nfet_01v8_lvt w 7.5 l 0.35 nf 2 guard 0 topc 1 botc 0
device vic_tail_unit sky130_fd_pr__nfet_01v8 w 16 l 1 nf 4 guard 0 topc 1 botc 0
device vic_tail_dummy sky130_fd_pr__nfet_01v8 w 16 l 1 nf 2 guard 0 topc 1 botc 0
device vic_degeneration sky130_fd_pr__res_high_po_1p41 w 1.41 l 17.05 guard 0

load vic -silent

# FLOORPLAN
set edge 16.5                   ;# outer edge of ring and tracks
set ring_inner 15.9
set pair_y {0 -11.2}
set resistor_y -17.855
set tail_y {-28.26 -46.16}
set top 7.04
set bottom -55.16

# vertical metal3 straps, mirrored for the n side
set strap_gate {15.3 16.5}
set strap_drain {13.4 15.0}
set strap_source {11.4 13.0}

proc strap {span side} {
    lassign $span inner outer
    if {$side eq "p"} {
        return [list [expr {-$outer}] [expr {-$inner}]]
    }
    return [list $inner $outer]
}

# via2 from a metal2 track into a strap
proc strap_via {span side y1 y2} {
    lassign [strap $span $side] x1 x2
    rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# INPUT PAIR
# Rows ABBA over BAAB, A = xmp, B = xmn. Source and drain tracks run on metal2 across the
# whole row in both rows, mirrored in y from one row to the other.
set pair_x {-9.015 -3.005 3.005 9.015}
set pair_tracks {{-3.605 -2.405} {-1.705 -0.505} {0.195 1.395} {2.095 3.295}}
set gate_tracks {{4.5 5.1} {5.5 6.1}}
set pair_rows {
    {{A B B A} {sp sump sumn sn} {hp hn}}
    {{B A A B} {sn sumn sump sp} {hn hp}}
}
set index 0
foreach y $pair_y row $pair_rows {
    lassign $row pattern order gates
    foreach x $pair_x kind $pattern {
        incr index
        if {$kind eq "A"} {
            lassign {sp sump hp} source drain gate
        } else {
            lassign {sn sumn hn} source drain gate
        }
        place vic_pair_unit pair$index $x $y

        # sources on even stripes, drains on odd
        for {set k 0} {$k <= 8} {incr k} {
            set sx [expr {$x + ($k - 4) * 0.64}]
            set net [expr {$k % 2 == 0 ? $source : $drain}]
            set track [lindex $pair_tracks [lsearch $order $net]]
            rect via1 [expr {$sx - 0.16}] [expr {$y + [lindex $track 0] + 0.1}] \
                [expr {$sx + 0.16}] [expr {$y + [lindex $track 1] - 0.1}]
        }

        # gate bar and stub up to its gate track
        rect metal1 [expr {$x - 2.395}] [expr {$y + 3.755}] [expr {$x + 2.395}] [expr {$y + 4.1}]
        set track [lindex $gate_tracks [lsearch $gates $gate]]
        set ty [expr {$y + ([lindex $track 0] + [lindex $track 1]) / 2}]
        rect metal1 [expr {$x - 0.2}] [expr {$y + 3.9}] [expr {$x + 0.2}] [expr {$y + [lindex $track 1]}]
        rect via1 [expr {$x - 0.16}] [expr {$ty - 0.16}] [expr {$x + 0.16}] [expr {$ty + 0.16}]
    }

    # dummies tied down to the tap strip below the row
    foreach x {-13.105 13.105} {
        incr index
        place vic_pair_dummy pair$index $x $y
        rect metal1 [expr {$x - 0.755}] [expr {$y - 4.75}] [expr {$x + 0.755}] [expr {$y + 3.985}]
    }
    tap [expr {-$ring_inner - 0.42}] [expr {$y - 4.65}] [expr {$ring_inner + 0.42}] [expr {$y - 4.31}]

    foreach track [concat $pair_tracks $gate_tracks] {
        rect metal2 -$edge [expr {$y + [lindex $track 0]}] $edge [expr {$y + [lindex $track 1]}]
    }
    foreach net $order track $pair_tracks {
        set y1 [expr {$y + [lindex $track 0]}]
        set y2 [expr {$y + [lindex $track 1]}]
        switch $net {
            sp { strap_via $strap_source p $y1 $y2 }
            sn { strap_via $strap_source n $y1 $y2 }
            sump { strap_via $strap_drain p $y1 $y2 }
            sumn { strap_via $strap_drain n $y1 $y2 }
        }
    }
    foreach net $gates track $gate_tracks {
        set y1 [expr {$y + [lindex $track 0]}]
        set y2 [expr {$y + [lindex $track 1]}]
        strap_via $strap_gate [string index $net 1] $y1 $y2
    }
}

# DEGENERATION
# Turned horizontal, sp end on the left.
place vic_degeneration xrdeg 0 $resistor_y 90
foreach side {p n} sign {-1 1} {
    lassign [strap $strap_source $side] x1 x2
    set pad [expr {$sign * 8.47}]
    set far [expr {$sign * 10.4}]
    rect via1 [expr {min($pad + $sign * 0.18, $far)}] [expr {$resistor_y - 0.45}] \
        [expr {max($pad + $sign * 0.18, $far)}] [expr {$resistor_y + 0.45}]
    rect metal2 [expr {min($x1, $pad)}] [expr {$resistor_y - 0.6}] [expr {max($x2, $pad)}] [expr {$resistor_y + 0.6}]
    strap_via $strap_source $side [expr {$resistor_y - 0.6}] [expr {$resistor_y + 0.6}]
}

# TAILS
# Rows ABBA over BAAB, A = xtp, B = xtn. Sources drop on metal1 into the tap strip below the
# row, drains rise to two metal2 tracks.
set tail_x {-9.075 -3.025 3.025 9.075}
set tail_tracks {{-4.0 -2.0} {2.0 4.0}}
set tail_rows {
    {{A B B A} {sp sn}}
    {{B A A B} {sn sp}}
}
foreach y $tail_y row $tail_rows {
    lassign $row pattern order
    foreach x $tail_x kind $pattern {
        incr index
        set drain [expr {$kind eq "A" ? "sp" : "sn"}]
        place vic_tail_unit tail$index $x $y
        for {set k 0} {$k <= 4} {incr k} {
            set sx [expr {$x + ($k - 2) * 1.29}]
            if {$k % 2 == 0} {
                rect metal1 [expr {$sx - 0.115}] [expr {$y - 8.5}] [expr {$sx + 0.115}] [expr {$y - 8.0}]
            } else {
                set track [lindex $tail_tracks [lsearch $order $drain]]
                rect via1 [expr {$sx - 0.16}] [expr {$y + [lindex $track 0] + 0.1}] \
                    [expr {$sx + 0.16}] [expr {$y + [lindex $track 1] - 0.1}]
            }
        }
    }
    foreach x {-13.835 13.835} {
        incr index
        place vic_tail_dummy tail$index $x $y
        rect metal1 [expr {$x - 1.405}] [expr {$y - 9.0}] [expr {$x + 1.405}] [expr {$y + 8.235}]
    }
    tap [expr {-$ring_inner - 0.42}] [expr {$y - 8.9}] [expr {$ring_inner + 0.42}] [expr {$y - 8.56}]

    # vbn bar over the four units, up to the centre strap
    rect metal1 -11.49 [expr {$y + 8.005}] 11.49 [expr {$y + 8.5}]
    rect via1 -0.16 [expr {$y + 8.09}] 0.16 [expr {$y + 8.41}]
    rect metal2 -0.3 [expr {$y + 8.0}] 0.3 [expr {$y + 8.5}]
    rect via2 -0.2 [expr {$y + 8.05}] 0.2 [expr {$y + 8.45}]

    foreach net $order track $tail_tracks {
        set y1 [expr {$y + [lindex $track 0]}]
        set y2 [expr {$y + [lindex $track 1]}]
        rect metal2 -$edge $y1 $edge $y2
        strap_via $strap_source [string index $net 1] $y1 $y2
    }
}

# GUARD RING
tap [expr {-$ring_inner - 0.42}] [expr {$top - 0.44}] [expr {$ring_inner + 0.42}] [expr {$top - 0.1}]
foreach sign {-1 1} {
    set x1 [expr {$sign * ($ring_inner + 0.08)}]
    set x2 [expr {$sign * ($ring_inner + 0.42)}]
    tap [expr {min($x1, $x2)}] [expr {$bottom + 0.1}] [expr {max($x1, $x2)}] [expr {$top - 0.1}]
}

# STRAPS AND PORTS
set pair_low [expr {[lindex $pair_y 1] - 3.605}]
set pair_high [expr {[lindex $pair_y 0] + 3.295}]
set tail_low [expr {[lindex $tail_y 1] - 4.0}]
foreach side {p n} {
    lassign [strap $strap_gate $side] x1 x2
    rect metal3 $x1 [expr {[lindex $pair_y 1] + 4.5}] $x2 $top
    pin metal3 h$side $x1 [expr {$top - 0.8}] $x2 $top
    lassign [strap $strap_drain $side] x1 x2
    rect metal3 $x1 $pair_low $x2 $top
    pin metal3 sum$side $x1 [expr {$top - 0.8}] $x2 $top
    lassign [strap $strap_source $side] x1 x2
    rect metal3 $x1 $tail_low $x2 $pair_high
}
rect metal3 -0.6 $bottom 0.6 [expr {[lindex $tail_y 0] + 8.5}]
pin metal3 vbn -0.6 $bottom 0.6 [expr {$bottom + 0.8}]
pin metal1 vss [expr {-$edge}] [expr {$bottom + 1}] [expr {-$ring_inner}] [expr {$bottom + 2}]

# vdd has no device here and is labelled on a stub for the level above
pin metal3 vdd -0.6 [expr {$top - 0.5}] 0.6 $top

save vic
gds write vic.gds
quit -noprompt
