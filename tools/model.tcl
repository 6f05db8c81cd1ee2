# Usage: tclsh tools/model.tcl sine|histogram|codes PARAMS OUTDIR [INPUTS] [--samples N]
#        [--cycles M] [--amplitude V] [--clipping fails|allowed] [--span V];
#        PARAMS is a parameter file or the word ideal.

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc gcd {a b} {
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

# ARGUMENTS
if {[llength $argv] < 3} {
    fail "usage: tclsh tools/model.tcl sine|histogram|codes PARAMS OUTDIR \[INPUTS\] \[options\]"
}
lassign $argv mode params out
set rest [lrange $argv 3 end]

array set option {samples {} cycles 511 amplitude 0.55 clipping fails span 0.64}
set inputs {}
if {$mode eq "codes"} {
    if {[llength $rest] < 1} { fail "codes needs an INPUTS file" }
    set inputs [file normalize [lindex $rest 0]]
    set rest [lrange $rest 1 end]
    if {[catch {open $inputs} handle]} { fail "cannot read $inputs" }
    set levels 0
    set number 0
    foreach line [split [read $handle] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![string is double -strict $line]} { fail "$inputs:$number: not one number: $line" }
        incr levels
    }
    close $handle
    if {$levels == 0} { fail "$inputs holds no input" }
} elseif {$mode ni {sine histogram}} {
    fail "unknown mode $mode"
}
if {[llength $rest] % 2} { fail "options come in pairs: $rest" }
foreach {name value} $rest {
    set key [string range $name 2 end]
    if {[string range $name 0 1] ne "--" || ![info exists option($key)]} { fail "unknown option $name" }
    set option($key) $value
}
if {$option(samples) eq ""} {
    set option(samples) [expr {$mode eq "histogram" ? 65536 : 1024}]
}
foreach key {samples cycles} {
    if {![string is integer -strict $option($key)] || $option($key) < 1} {
        fail "--$key must be a positive integer, not $option($key)"
    }
}
foreach key {amplitude span} {
    if {![string is double -strict $option($key)] || $option($key) <= 0} {
        fail "--$key must be a positive number, not $option($key)"
    }
}

if {$option(clipping) ni {fails allowed}} { fail "--clipping is fails or allowed, not $option(clipping)" }

# A coherent record needs the signal's cycles prime to the conversions, so every sample
# falls on its own phase.
if {$mode eq "sine"} {
    if {$option(samples) < 1024} { fail "the sine needs at least 1024 conversions" }
    if {2 * $option(cycles) >= $option(samples)} { fail "--cycles must stay below Nyquist" }
    if {[gcd $option(samples) $option(cycles)] != 1} {
        fail "--cycles $option(cycles) is not prime to --samples $option(samples)"
    }
}

if {$params ne "ideal"} {
    set params [file normalize $params]
    if {![file readable $params]} { fail "cannot read $params" }
}

# COMPILE
file mkdir $out
set out [file normalize $out]
set image [file join $out model.vvp]
set sources [concat [list $root/benches/model_tb.sv] [lsort [glob $root/model/*.sv]] [list $root/rtl/seq.sv]]
if {[catch {exec iverilog -g2012 -o $image -s model_tb {*}$sources 2>@1} message]} {
    fail "iverilog failed: $message"
}

# RUN
set record [file join $out [expr {$mode eq "codes" ? "model_codes.txt" : "model_$mode.txt"}]]
set log [file join $out model_$mode.log]
file delete $record
set plusargs [list +mode=$mode +params=$params +out=$record +samples=$option(samples)]
switch -- $mode {
    sine      { lappend plusargs +cycles=$option(cycles) +amplitude=$option(amplitude) +step=0.5 }
    histogram { lappend plusargs +span=$option(span) +step=5 }
    codes     { lappend plusargs +inputs=$inputs }
}
set failed [catch {exec vvp -n $image {*}$plusargs > $log 2>@1}]
set handle [open $log]
set text [read $handle]
close $handle
if {$failed || ![regexp -line {^conversions = (\d+)$} $text -> conversions]} {
    puts stderr $text
    fail "the model run failed, see $log"
}

# FIGURES
switch -- $mode {
    sine {
        puts "amplitude_v = $option(amplitude)"
        puts "input_mhz = [format %.6g [expr {$option(cycles) * 4.0 / $option(samples)}]]"
        set command [list python3 $root/tools/spectrum.py sine $record $option(cycles) $conversions]
    }
    histogram {
        puts "span_v = $option(span)"
        set command [list python3 $root/tools/spectrum.py histogram $record $conversions]
    }
    codes {
        set codes {}
        set handle [open $record]
        foreach line [split [read $handle] \n] {
            if {[regexp {^\s*#} $line] || [string trim $line] eq ""} continue
            lappend codes [lindex $line 1]
        }
        close $handle
        if {[llength $codes] != $conversions} { fail "$record holds [llength $codes] codes" }
        puts "codes: $codes"
        exit 0
    }
}
if {[catch {exec {*}$command 2>@1} figures]} {
    puts stderr $figures
    fail "the measurement failed"
}
puts $figures

# A sine that reaches an end code is clipped, so its SNDR is not the converter's.
if {$mode eq "sine" && $option(clipping) eq "fails"} {
    if {![regexp -line {^codes_at_ends = (\d+)$} $figures -> ends]} { fail "no codes_at_ends line" }
    if {$ends > 0} { fail "$ends conversions at code 0 or 255: the input is outside full scale" }
}
