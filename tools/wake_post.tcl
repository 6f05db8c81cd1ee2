#!/usr/bin/env tclsh
# Usage: tclsh tools/wake_post.tcl [CODES RESIDUES]; both default to $SIGNOFF_DIR/wake_codes.txt
# and $SIGNOFF_DIR/wake_residue.txt.
# Codes: case number, conversion number (0 is the first after wake), eight bit voltages.
# Residues: case, conversion, residue at the LSB decision (A), DAC unit current (A), vbp (V).

source [file join [file dirname [info script]] measure.tcl]

if {[llength $argv] == 2} {
    lassign $argv path residue_path
} elseif {[llength $argv] == 0} {
    set path [file join $env(SIGNOFF_DIR) wake_codes.txt]
    set residue_path [file join $env(SIGNOFF_DIR) wake_residue.txt]
} else {
    error "usage: wake_post.tcl \[CODES RESIDUES\]"
}
set threshold [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) / 2.0 : 0.9}]
set least_margin 3

set code_rows [measure::read_table $path 10]
set residue_rows [measure::read_table $residue_path 5]

set firsts {}
set settled {}
set fine_errors {}
set bias_errors {}
set all_codes {}
foreach case [lsort -integer -unique [lmap row $code_rows {lindex $row 0}]] {
    set codes [dict create]
    foreach row $code_rows {
        if {[lindex $row 0] != $case} continue
        dict set codes [expr {int([lindex $row 1])}] [measure::code [lrange $row 2 end] $threshold]
    }
    if {![dict exists $codes 0] || [dict size $codes] < 3} { error "$path: case $case needs the first and two later conversions" }
    set readings [dict create]
    foreach row $residue_rows {
        if {[lindex $row 0] == $case} { dict set readings [expr {int([lindex $row 1])}] [lrange $row 2 end] }
    }

    # settled code: the last conversion of the case
    set last [lindex [lsort -integer [dict keys $codes]] end]
    foreach conversion [list 0 $last] {
        if {![dict exists $readings $conversion]} { error "$residue_path: case $case has no residue for conversion $conversion" }
    }
    set first_code [dict get $codes 0]
    set last_code [dict get $codes $last]
    lassign [dict get $readings 0] first_residue first_unit first_vbp
    lassign [dict get $readings $last] last_residue last_unit last_vbp

    # one LSB is two settled units for both conversions
    set fine [expr {[measure::fine_code $first_code $first_residue $last_unit]
                    - [measure::fine_code $last_code $last_residue $last_unit]}]
    set bias [measure::bias_error_lsb $first_unit $last_unit $last_code]
    lappend firsts $first_code
    lappend settled $last_code
    lappend fine_errors $fine
    lappend bias_errors $bias
    lappend all_codes {*}[dict values $codes]
    puts [format "case %d: first %d, settled %d, first less settled %+.3f LSB, bias %.3f LSB, vbp %+.3f mV" \
              $case $first_code $last_code $fine $bias [expr {1e3 * ($first_vbp - $last_vbp)}]]
}

set margin [measure::code_margin $all_codes]
puts "code_margin_lsb = $margin"
if {$margin < $least_margin} { error "wake input reads $margin LSB from an end of the range, under $least_margin" }
puts "err_lsb = [measure::worst_difference $firsts $settled]"
puts "fine_err_lsb = [measure::worst_difference $fine_errors [lrepeat [llength $fine_errors] 0]]"
puts "bias_err_lsb = [tcl::mathfunc::max {*}$bias_errors]"
