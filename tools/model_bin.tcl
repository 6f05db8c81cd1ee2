#!/usr/bin/env tclsh
# Usage: tclsh tools/model_bin.tcl PARAMS RAMP_CODES
# The analog error beneath model_diff_lsb: where the model's noiseless residue equation puts
# each ramp input inside the code the transistors gave it.

source [file join [file dirname [info script]] measure.tcl]

if {[llength $argv] != 2} { error "usage: model_bin.tcl PARAMS RAMP_CODES" }
lassign $argv params_path ramp_path
set threshold [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) / 2.0 : 0.9}]
set params [measure::read_params $params_path]

set positions {}
foreach row [measure::read_table $ramp_path 9 16] {
    set code [measure::code [lrange $row 1 end] $threshold]
    lappend positions [format %.3f [measure::bin_position $params [lindex $row 0] $code]]
}
puts "model_bin_positions: $positions"
puts "model_bin_err_lsb = [format %.3f [measure::bin_error $positions]]"
