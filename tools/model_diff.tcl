#!/usr/bin/env tclsh
# Usage: tclsh tools/model_diff.tcl RAMP_CODES MODEL_CODES
# RAMP_CODES: the transistor ramp's rows (input, eight bit voltages); MODEL_CODES: the model's
# rows (input, code), in the same order.

source [file join [file dirname [info script]] measure.tcl]

if {[llength $argv] != 2} { error "usage: model_diff.tcl RAMP_CODES MODEL_CODES" }
lassign $argv ramp_path model_path
set conversions 16
set threshold [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) / 2.0 : 0.9}]

set inputs {}
set transistor {}
foreach row [measure::read_table $ramp_path 9 $conversions] {
    lappend inputs [lindex $row 0]
    lappend transistor [measure::code [lrange $row 1 end] $threshold]
}
set model {}
foreach row [measure::read_table $model_path 2 $conversions] input $inputs {
    lassign $row model_input code
    if {abs($model_input - $input) > 1e-6} { error "$model_path: input $model_input where the ramp applied $input" }
    if {![string is integer -strict $code] || $code < 0 || $code > 255} { error "$model_path: no 8-bit code: '$code'" }
    lappend model $code
}

puts "model_codes: $model"
puts "model_diff_lsb = [format %.0f [measure::worst_difference $transistor $model]]"
