#!/usr/bin/env tclsh
# Usage: tclsh tools/offset_post.tcl [FILE]; FILE defaults to $SIGNOFF_DIR/offset_codes.txt.
# Each row: eight bit voltages of one of four conversions of inputs -0.375 to +0.375 LSB, mean zero.

source [file join [file dirname [info script]] measure.tcl]

if {[llength $argv]} {
    set path [lindex $argv 0]
} else {
    set path [file join $env(SIGNOFF_DIR) offset_codes.txt]
}
set threshold [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) / 2.0 : 0.9}]

set codes {}
foreach row [measure::read_table $path 8 4] { lappend codes [measure::code $row $threshold] }

# Zero input is the centre of code 127: the trial for 128 compares against +1 uA, half a step.
set sum 0.0
foreach code $codes { set sum [expr {$sum + $code}] }
set mean [expr {$sum / [llength $codes]}]
puts "offset_lsb = [format %.2f [expr {abs($mean - 127)}]]"
