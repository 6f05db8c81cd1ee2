#!/usr/bin/env tclsh
# Usage: tclsh tools/characterise.tcl, inside a signoff command bench; writes $SIGNOFF_DIR/params.txt.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools measure.tcl]
source [file join $root tools spice.tcl]

set dir [spice::environment]

# One deck a block group: the fixtures, the runner's parameters and the body.
proc simulate {name title {parameters {}}} {
    global root
    set lines [list ".include [file join $root benches fixtures.inc]"]
    dict for {key value} $parameters { lappend lines ".param $key=$value" }
    lappend lines ".include [file join $root benches $name.inc]"
    return [spice::run $name $title $lines]
}

proc figure {figures name} { spice::figure $figures $name }

set begin [clock milliseconds]

# RESIDUE
# Code 128 over the input gives the VIC's curve, and zero input at code 0 and each bit alone the
# DAC's weights. Every constant goes into vic_offset, with dac_base at minus half the weights.
set dc [simulate model_dc "didsar model characterisation: residue and noise at the comparator"]
if {[figure $dc residue_points] != 21} { error "model_dc: expected 21 residue points" }
set curve_x {}
set curve_y {}
set residues [dict create]
foreach row [measure::read_table [file join $dir model_residue.txt] 3 21] {
    lassign $row held code residue
    if {$code == 128} {
        lappend curve_x $held
        lappend curve_y $residue
        if {abs($held) < 1e-6} { dict set residues 128 $residue }
    } else {
        dict set residues [expr {int($code)}] $residue
    }
}
lassign [measure::odd_fit $curve_x $curve_y] intercept gm cubic
set weights [measure::bit_weights $residues 8]
set sum 0.0
foreach weight $weights { set sum [expr {$sum + $weight}] }
set base [expr {-$sum / 2.0}]
set params [dict create]
dict set params corner_temp_c $env(SIGNOFF_TEMP)
dict set params vic_offset_ua [expr {$intercept + $base + [lindex $weights 7]}]
dict set params vic_gm_ua_per_v $gm
dict set params vic_cubic_ua_per_v3 $cubic
dict set params dac_base_ua $base
for {set bit 0} {$bit < 8} {incr bit} { dict set params dac_weight${bit}_ua [lindex $weights $bit] }
dict set params cmp_noise_ua [figure $dc cmp_noise_ua]
puts "noise_referral = [figure $dc noise_referral]"

# SAMPLER
set sah [simulate model_sah "didsar model characterisation: sampler in the converter's front"]
set sources {}
set held_values {}
foreach row [measure::read_table [file join $dir model_sah.txt] 2 3] {
    lappend sources [lindex $row 0]
    lappend held_values [lindex $row 1]
}
lassign [measure::line_fit $sources $held_values] gain pedestal
dict set params sah_tau_ns [figure $sah sah_tau_ns]
dict set params sah_gain $gain
dict set params sah_offset_mv [expr {1e3 * $pedestal}]
dict set params sah_cap_pf [figure $sah sah_cap_pf]

# COMPARATOR
# The deck places its levels from the dc curve, and every decision is referred to the dc residue
# at the held input of that cycle, the residue that the model computes.
set centre [expr {-$intercept / $gm}]
for {set step 0} {$step < 20} {incr step} {
    set centre [expr {$centre - ($intercept + $gm * $centre + $cubic * $centre ** 3) / ($gm + 3.0 * $cubic * $centre ** 2)}]
}
set slope [expr {1.0 / ($gm + 3.0 * $cubic * $centre ** 2)}]
set cmp [simulate model_cmp "didsar model characterisation: comparator decisions in the converter's front" \
    [dict create centre [format %.9g $centre] step [format %.9g $slope]]]
if {[figure $cmp decisions] != 13} { error "model_cmp: expected 13 decisions" }
set inputs {}
set probed {}
set decisions {}
set delays {}
foreach row [measure::read_table [file join $dir model_decisions.txt] 5 13] {
    lassign $row cycle held residue decision delay
    lappend inputs [expr {$intercept + $gm * $held + $cubic * $held ** 3}]
    lappend probed $residue
    lappend decisions [expr {int($decision)}]
    lappend delays $delay
}
lassign [measure::threshold $inputs $decisions] threshold gap
if {$gap > 0.2 || $gap < -0.2} { error "comparator threshold not resolved to 0.1 uA: decisions change over $gap uA" }
lassign [measure::threshold $probed $decisions] probed_threshold probed_gap

# cycles 10 to 13 hold -2, +2, -0.5 and +0.5 uA, each after a decision of the other sign
set pairs {}
foreach {large small sign} {9 11 0 10 12 1} {
    if {[lindex $decisions $large] != $sign || [lindex $decisions $small] != $sign} {
        error "comparator decided [lindex $decisions $large] and [lindex $decisions $small] in the [expr {$sign ? "positive" : "negative"}] delay cycles"
    }
    lappend pairs [measure::regeneration \
        [expr {[lindex $inputs $small] - $threshold}] [lindex $delays $small] \
        [expr {[lindex $inputs $large] - $threshold}] [lindex $delays $large] 0.5]
}
lassign [measure::slower $pairs] tau delay
dict set params cmp_offset_ua [expr {-$threshold}]
dict set params cmp_delay_ns $delay
dict set params cmp_tau_ns $tau
dict set params lat_delay_ns [figure $cmp lat_delay_ns]

# SETTLING
# The settle bench's two conversions with the logic's delay. The model takes the share of the
# 64-unit step still to come at the latch edge, the larger of its two directions. The bench
# prints settle_err_ua only when every latch edge was measured.
set settle [simulate settle_body "didsar model characterisation: summing-node settling after each DAC step"]
figure $settle settle_err_ua
dict set params settle_left [figure $settle settle_frac_64]

# PARAMETERS
set keys {corner_temp_c sah_tau_ns sah_gain sah_offset_mv sah_cap_pf vic_offset_ua vic_gm_ua_per_v
    vic_cubic_ua_per_v3 dac_base_ua dac_weight0_ua dac_weight1_ua dac_weight2_ua dac_weight3_ua
    dac_weight4_ua dac_weight5_ua dac_weight6_ua dac_weight7_ua cmp_offset_ua cmp_noise_ua
    cmp_delay_ns cmp_tau_ns settle_left lat_delay_ns}
set file [open [file join $dir params.txt] w]
puts $file "# didsar model parameters at $env(SIGNOFF_CORNER), from tools/characterise.tcl"
puts $file "# cmp_noise_ua is an estimate from .noise: ngspice has no periodic noise analysis."
puts $file "# comparator threshold in the probed sink currents: [format %.4f $probed_threshold] uA (gap [format %.3f $probed_gap]),\
    in the dc residue: [format %.4f $threshold] uA (gap [format %.3f $gap])"
foreach key $keys {
    puts $file "$key = [format %.6g [dict get $params $key]]"
    puts "$key = [format %.6g [dict get $params $key]]"
}
close $file
puts "# characterisation: [format %.1f [expr {([clock milliseconds] - $begin) / 1000.0}]] s"
