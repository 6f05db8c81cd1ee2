#!/usr/bin/env tclsh
# Known answers for the converter measurements and their post scripts.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools measure.tcl]

set passed 0
set failed 0
proc check {name ok} {
    global passed failed
    if {$ok} { incr passed } else { incr failed; puts "FAIL $name" }
}
proc near {a b {tolerance 1e-9}} { expr {abs($a - $b) <= $tolerance} }
proc fails {script} { expr {[catch {uplevel 1 $script}] == 1} }

# LINE FIT
lassign [measure::line_fit {0 1 2 3} {3 5 7 9}] slope offset
check "fit slope" [near $slope 2.0]
check "fit offset" [near $offset 3.0]
check "fit error of a line" [near [measure::fit_error {0 1 2 3} {3 5 7 9}] 0.0]
# residuals +0.5 -0.5 -0.5 +0.5 are orthogonal to 1 and x, so the fit stays y = x
check "fit error known" [near [measure::fit_error {0 1 2 3} {0.5 0.5 1.5 3.5}] 0.5]
check "fit error reversed" [near [measure::fit_error {3 2 1 0} {3.5 1.5 0.5 0.5}] 0.5]
check "fit of one point fails" [fails {measure::line_fit {1} {1}}]

# MONOTONIC
check "rising" [expr {[measure::nonmonotonic {0 1 2 3} {1 2 3 4}] == 0}]
check "falling" [expr {[measure::nonmonotonic {0 1 2 3} {4 3 2 1}] == 3}]
check "two dips" [expr {[measure::nonmonotonic {0 1 2 3 4} {1 2 1 3 2}] == 2}]
check "two dips, rows reversed" [expr {[measure::nonmonotonic {4 3 2 1 0} {2 3 1 2 1}] == 2}]

# DNL
lassign [measure::dnl {0 1 2 4 5 6}] worst code
check "dnl wide step" [expr {[near $worst [expr {2 / 1.2 - 1}] 1e-9] && $code == 3}]
lassign [measure::dnl {6 5 4 2 1 0}] worst code
check "dnl falling output" [expr {[near $worst [expr {2 / 1.2 - 1}] 1e-9] && $code == 3}]
lassign [measure::dnl {0 1.5 2 3 4 5}] worst code
check "dnl worst first" [expr {[near $worst 0.5] && $code == 1}]
lassign [measure::dnl {0 1 2 3 3.5 5}] worst code
check "dnl worst last" [expr {[near $worst 0.5] && $code == 4}]
check "dnl flat fails" [fails {measure::dnl {1 1 1}}]

# CODES
check "msb first" [expr {[measure::code {1.8 0 0 0 0 0 0 0} 0.9] == 128}]
check "lsb last" [expr {[measure::code {0 0 0 0 0 0 0 1.8} 0.9] == 1}]
check "mixed code" [expr {[measure::code {0 1.8 0 0 0 1.8 1.8 1.8} 0.9] == 71}]
check "bad bit fails" [fails {measure::code {0 x 0} 0.9}]
check "worst difference" [near [measure::worst_difference {1 5} {2 2}] 3.0]
check "worst difference reversed" [near [measure::worst_difference {5 1} {2 2}] 3.0]

# READING
set cases [file join $root tests cases]
check "missing file fails" [fails {measure::read_table [file join $cases no_such_file.txt] 2}]
check "garbled line fails" [fails {measure::read_table [file join $cases garbled_table.txt] 2}]
check "short table fails" [fails {measure::read_table [file join $cases ramp_ideal.txt] 9 17}]

# POST SCRIPTS
proc post {script args} {
    global root env
    set env(SIGNOFF_VDD) 1.8
    if {[catch {exec tclsh [file join $root tools $script] {*}$args 2>@1} output]} { return "" }
    return $output
}
proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)$" $output -> value]} { return $value }
    return ""
}
set output [post ramp_post.tcl [file join $cases ramp_ideal.txt]]
check "ideal ramp error" [expr {[figure $output err_lsb] ne "" && [near [figure $output err_lsb] 0.0 0.001]}]
check "ideal ramp gain" [expr {[figure $output gain_lsb_per_v] ne "" && [near [figure $output gain_lsb_per_v] 213.0 0.01]}]
check "ideal ramp monotonic" [expr {[figure $output nonmonotonic] eq "0"}]
set output [post ramp_post.tcl [file join $cases ramp_swapped_bits.txt]]
check "swapped bits ramp error" [expr {[figure $output err_lsb] ne "" && [figure $output err_lsb] > 1.5}]
check "garbled ramp fails" [expr {[post ramp_post.tcl [file join $cases garbled_table.txt]] eq ""}]
check "missing ramp fails" [expr {[post ramp_post.tcl [file join $cases no_such_file.txt]] eq ""}]

# DNL from bit weights: the MSB one unit short leaves step 0 at code 128, so DNL = 1
set values [measure::dac_from_weights [dict create 0 0 1 1 2 2 4 4 8 8 16 16 32 32 64 64 128 127] 8]
check "weights build codes" [expr {[lindex $values 127] == 127 && [lindex $values 128] == 127 && [lindex $values 255] == 254}]
foreach name {dac_weights_short_msb.txt dac_weights_short_msb_falling.txt} {
    set output [post dnl_post.tcl [file join $cases $name]]
    check "dac $name" [expr {[figure $output dnl_lsb] ne "" && [near [figure $output dnl_lsb] 1.0 0.001] && [figure $output dnl_worst_code] eq "128"}]
}
check "dac missing bit fails" [expr {[post dnl_post.tcl [file join $cases dac_weights_missing_bit.txt]] eq ""}]
check "dac full sweep file fails" [expr {[post dnl_post.tcl [file join $cases dac_one_wide_step.txt]] eq ""}]

# WAKE
check "fine code above the trial" [near [measure::fine_code 247 1e-6 1e-6] 247.0]
check "fine code under the trial" [near [measure::fine_code 246 -2e-6 1e-6] 245.5]
check "fine code of an odd code uses its own trial" [near [measure::fine_code 245 0 2e-6] 244.5]
check "fine code of 256 fails" [fails {measure::fine_code 256 0 1e-6}]
check "fine code without unit fails" [fails {measure::fine_code 200 0 0}]
check "fine code of a word fails" [fails {measure::fine_code 200 x 1e-6}]
check "bias error high unit" [near [measure::bias_error_lsb 1.01e-6 1e-6 255] 1.275]
check "bias error low unit at code 0" [near [measure::bias_error_lsb 0.99e-6 1e-6 0] 1.275]
check "bias error at midscale" [near [measure::bias_error_lsb 1.01e-6 1e-6 128] 0.005]
check "code margin at the bottom" [expr {[measure::code_margin {3 250}] == 3}]
check "code margin at the top" [expr {[measure::code_margin {250 3}] == 3 && [measure::code_margin {5 252}] == 3}]
check "code margin of 256 fails" [fails {measure::code_margin {256}}]

foreach {codes residues} {wake_two_cases.txt wake_two_residues.txt
                          wake_two_cases_reversed.txt wake_two_residues_reversed.txt} {
    set output [post wake_post.tcl [file join $cases $codes] [file join $cases $residues]]
    check "wake worst case $codes" [expr {[figure $output err_lsb] ne "" && [near [figure $output err_lsb] 2.0]}]
    check "wake fine error $codes" [expr {[figure $output fine_err_lsb] ne "" && [near [figure $output fine_err_lsb] 1.6 1e-6]}]
    check "wake bias error $codes" [expr {[figure $output bias_err_lsb] ne "" && [near [figure $output bias_err_lsb] 0.239 1e-6]}]
    check "wake margin $codes" [expr {[figure $output code_margin_lsb] eq "8"}]
}
check "wake near the top fails" [expr {[post wake_post.tcl [file join $cases wake_near_top.txt] [file join $cases wake_near_top_residues.txt]] eq ""}]
check "wake missing residue row fails" [expr {[post wake_post.tcl [file join $cases wake_two_cases.txt] [file join $cases wake_residue_missing.txt]] eq ""}]
check "wake missing residue file fails" [expr {[post wake_post.tcl [file join $cases wake_two_cases.txt] [file join $cases no_such_file.txt]] eq ""}]
check "wake garbled residues fail" [expr {[post wake_post.tcl [file join $cases wake_two_cases.txt] [file join $cases garbled_table.txt]] eq ""}]
check "wake garbled codes fail" [expr {[post wake_post.tcl [file join $cases garbled_table.txt] [file join $cases wake_two_residues.txt]] eq ""}]

foreach {name expected} {offset_four_codes.txt 3.75 offset_four_codes_reversed.txt 3.75 offset_four_codes_below.txt 3.5 offset_ideal.txt 0.0} {
    set output [post offset_post.tcl [file join $cases $name]]
    check "offset $name" [expr {[figure $output offset_lsb] ne "" && [near [figure $output offset_lsb] $expected]}]
}
check "one offset row fails" [expr {[post offset_post.tcl [file join $cases offset_one_code.txt]] eq ""}]

# MODEL PARAMETERS
set xs {-0.6 -0.3 0 0.3 0.6}
set ys {}
foreach x $xs { lappend ys [expr {0.5 + 400.0 * $x - 2.0 * $x ** 3}] }
lassign [measure::odd_fit $xs $ys] a b c
check "odd fit known curve" [expr {[near $a 0.5 1e-9] && [near $b 400.0 1e-9] && [near $c -2.0 1e-6]}]
lassign [measure::odd_fit [lreverse $xs] [lreverse $ys]] a b c
check "odd fit reversed rows" [expr {[near $a 0.5 1e-9] && [near $b 400.0 1e-9] && [near $c -2.0 1e-6]}]
check "odd fit of three points fails" [fails {measure::odd_fit {0 1 2} {0 1 2}}]
check "odd fit of a word fails" [fails {measure::odd_fit {0 1 2 x} {0 1 2 3}}]

set residues [dict create 0 255.0 1 253.0 2 251.0 4 247.0 8 239.0 16 223.0 32 191.0 64 127.0 128 1.0]
check "bit weights, MSB one unit short" [expr {[measure::bit_weights $residues 8] eq {2.0 4.0 8.0 16.0 32.0 64.0 128.0 254.0}}]
check "bit weights without bit 3 fail" [fails {measure::bit_weights [dict remove $residues 8] 8}]
check "bit weights without code 0 fail" [fails {measure::bit_weights [dict remove $residues 0] 8}]

set inputs {-0.6 -0.45 -0.3 -0.15 0 0.15 0.3 0.45 0.6}
set decisions {0 0 0 0 1 1 1 1 1}
lassign [measure::threshold $inputs $decisions] threshold gap
check "threshold known" [expr {[near $threshold -0.075] && [near $gap 0.15]}]
lassign [measure::threshold [lreverse $inputs] [lreverse $decisions]] threshold gap
check "threshold reversed rows" [expr {[near $threshold -0.075] && [near $gap 0.15]}]
lassign [measure::threshold $inputs {1 1 1 1 0 0 0 0 0}] threshold gap
check "threshold of a swapped sign overlaps" [expr {[near $gap -1.2]}]
check "threshold without a change fails" [fails {measure::threshold $inputs {0 0 0 0 0 0 0 0 0}}]
check "threshold with a bad decision fails" [fails {measure::threshold {0 1} {0 2}}]

set small_delay [expr {1.9 + 0.1 * log(0.5 / 0.4)}]
set large_delay [expr {1.9 + 0.1 * log(0.5 / 1.6)}]
lassign [measure::regeneration 0.4 $small_delay 1.6 $large_delay 0.5] tau delay
check "regeneration known" [expr {[near $tau 0.1] && [near $delay 1.9]}]
lassign [measure::regeneration -0.4 $small_delay -1.6 $large_delay 0.5] tau delay
check "regeneration of the negative sign" [expr {[near $tau 0.1] && [near $delay 1.9]}]
check "regeneration with the levels swapped fails" [fails {measure::regeneration 1.6 $large_delay 0.4 $small_delay 0.5}]
check "regeneration faster at the small input fails" [fails {measure::regeneration 0.4 $large_delay 1.6 $small_delay 0.5}]
check "slower pair" [expr {[measure::slower {{0.1 1.9} {0.12 2.1}}] eq {0.12 2.1}}]
check "slower pair reversed" [expr {[measure::slower {{0.12 2.1} {0.1 1.9}}] eq {0.12 2.1}}]

# MODEL AGAINST TRANSISTORS
set ramp [file join $cases ramp_ideal.txt]
set output [post model_diff.tcl $ramp [file join $cases model_codes_ideal.txt]]
check "model diff equal" [expr {[figure $output model_diff_lsb] eq "0"}]
foreach name {model_codes_two_first.txt model_codes_two_last.txt} {
    set output [post model_diff.tcl $ramp [file join $cases $name]]
    check "model diff $name" [expr {[figure $output model_diff_lsb] eq "2"}]
}
set output [post model_diff.tcl [file join $cases ramp_swapped_bits.txt] [file join $cases model_codes_ideal.txt]]
check "model diff against swapped bits" [expr {[figure $output model_diff_lsb] eq "3"}]
check "model diff half code fails" [expr {[post model_diff.tcl $ramp [file join $cases model_codes_half.txt]] eq ""}]
check "model diff short list fails" [expr {[post model_diff.tcl $ramp [file join $cases model_codes_short.txt]] eq ""}]
check "model diff rows out of order fail" [expr {[post model_diff.tcl $ramp [file join $cases model_codes_out_of_order.txt]] eq ""}]
check "model diff missing file fails" [expr {[post model_diff.tcl $ramp [file join $cases no_such_file.txt]] eq ""}]
check "model diff garbled ramp fails" [expr {[post model_diff.tcl [file join $cases garbled_table.txt] [file join $cases model_codes_ideal.txt]] eq ""}]

# MODEL BIN
set ideal [measure::read_params [file join $root tests cases model_params_ideal.txt]]
check "bin centre" [near [measure::bin_position $ideal [expr {3 / 213.0}] 130] 0.5]
check "bin centre below zero" [near [measure::bin_position $ideal [expr {-3 / 213.0}] 124] 0.5]
check "bin two codes low" [near [measure::bin_position $ideal [expr {3 / 213.0}] 128] 2.5]
check "bin two codes high" [near [measure::bin_position $ideal [expr {3 / 213.0}] 132] -1.5]
set doubled [dict replace $ideal vic_gm_ua_per_v 852]
check "bin doubled gain" [near [measure::bin_position $doubled [expr {3 / 213.0}] 130] 3.5]
set shifted [dict replace $ideal cmp_offset_ua 1.0]
check "bin offset" [near [measure::bin_position $shifted [expr {3 / 213.0}] 130] 1.0]
check "bin top code" [near [measure::bin_position $ideal [expr {128 / 213.0}] 255] 0.5]
check "bin no code" [fails {measure::bin_position $ideal 0.0 256}]
check "bin missing key" [fails {measure::bin_position [dict remove $ideal vic_gm_ua_per_v] 0.0 127}]
check "bin error inside" [near [measure::bin_error {0.5 0.1 0.9}] 0.0]
check "bin error above" [near [measure::bin_error {0.5 1.7 -0.4}] 0.7]
check "bin error above, reversed" [near [measure::bin_error {-0.4 1.7 0.5}] 0.7]
check "bin error below" [near [measure::bin_error {1.2 -0.9}] 0.9]
check "bin error below, reversed" [near [measure::bin_error {-0.9 1.2}] 0.9]
check "bin error of nothing" [fails {measure::bin_error {}}]
set ramp [file join $root tests cases ramp_ideal.txt]
set params [file join $root tests cases model_params_ideal.txt]
set output [exec tclsh [file join $root tools model_bin.tcl] $params $ramp]
check "bin script ideal ramp" [regexp -line {^model_bin_err_lsb = 0\.000$} $output]
set output [exec tclsh [file join $root tools model_bin.tcl] $params [file join $root tests cases ramp_swapped_bits.txt]]
check "bin script swapped bits" [regexp -line {^model_bin_err_lsb = 2\.500$} $output]
check "bin script garbled params" [fails {exec tclsh [file join $root tools model_bin.tcl] [file join $root tests cases garbled_table.txt] $ramp}]
check "bin script missing params" [fails {exec tclsh [file join $root tools model_bin.tcl] [file join $root tests cases no_such_file.txt] $ramp}]
check "bin script missing ramp" [fails {exec tclsh [file join $root tools model_bin.tcl] $params [file join $root tests cases no_such_file.txt]}]
set handle [open [file join $root tests cases model_params_ideal.txt]]
set text [read $handle]
close $handle
set twice [file join [file dirname [info script]] .. build tests twice_params.txt]
file mkdir [file dirname $twice]
set handle [open $twice w]
puts $handle "$text\nsah_gain = 1"
close $handle
check "bin params given twice" [fails {measure::read_params $twice}]

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
