#!/usr/bin/env tclsh
# Usage: tclsh tools/ramp_bench.tcl, inside a signoff command bench.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools measure.tcl]
source [file join $root tools spice.tcl]
set dir [spice::environment]

# TRANSISTOR RAMP
# The converter with its sequencer in d_cosim, 16 conversions at 4 MS/s
set lines [list \
    ".include [file join $root analog didsar_core.spice]" \
    ".include [file join $root analog didsar.spice]" \
    ".include [file join $root benches fixtures.inc]" \
    ".model seq_cosim d_cosim simulation=\"[file join $root build cosim seq_cosim.so]\" delay={cosim_delay}" \
    ".param period=25n" \
    ".include [file join $root benches ramp_body.inc]" \
    ".include [file join $root benches ramp_sah.inc]"]
set ramp [spice::run ramp "didsar ramp: 16 conversions at 4 MS/s, 40 MHz clock" $lines]
foreach name {power_mw sum_min_v sum_max_v sah_vmax_v} { puts "$name = [spice::figure $ramp $name]" }
puts [exec tclsh [file join $root tools ramp_post.tcl] [file join $dir ramp_codes.txt]]

# MODEL
# The blocks characterised at this corner, and the model run on the ramp's applied inputs
puts [exec tclsh [file join $root tools characterise.tcl]]
set file [open [file join $dir model_inputs.txt] w]
puts $file "# differential source voltage (V) of each ramp conversion"
foreach row [measure::read_table [file join $dir ramp_codes.txt] 9 16] { puts $file [lindex $row 0] }
close $file
puts [exec tclsh [file join $root tools model.tcl] codes [file join $dir params.txt] $dir [file join $dir model_inputs.txt]]
puts [exec tclsh [file join $root tools model_diff.tcl] [file join $dir ramp_codes.txt] [file join $dir model_codes.txt]]

# The model's comparator noise can tip an input near a transition, so the noiseless residue
# equation's place for each input inside the transistor's code is printed beneath.
puts [exec tclsh [file join $root tools model_bin.tcl] [file join $dir params.txt] [file join $dir ramp_codes.txt]]
