# Usage: tclsh tools/model_records.tcl linearity|sweep [PARAMS]; PARAMS (a file or the word
# ideal) stands in for the model bench's parameters at every corner.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set corners {tt ss_cold ss_hot ff_hot}
set sweep_bins {13 101 203 307 401 457 503 511}
set sweep_amplitudes {0.006 0.06 0.15 0.3 0.45 0.55 0.58 0.6 0.62}

lassign $argv record given
if {$record ni {linearity sweep} || [llength $argv] > 2} {
    puts stderr "usage: tclsh tools/model_records.tcl linearity|sweep \[PARAMS\]"
    exit 2
}
set failures 0

# PARAMETERS
# The model bench writes params.txt in its own run folder under OUT/spec/model/CORNER.
proc parameters {corner out given} {
    if {$given ne ""} { return $given }
    file delete -force $out
    if {[catch {exec signoff sim signoff/didsar.toml model --corner $corner --out $out 2>@1} message]} {
        error "signoff sim model at $corner failed: $message"
    }
    set found [glob -nocomplain $out/spec/model/*/params.txt $out/spec/model/*/*/params.txt]
    if {[llength $found] != 1} { error "expected one params.txt under $out/spec/model, found [llength $found]" }
    return [lindex $found 0]
}

# One model run; returns its figures as a dict.
proc model {mode params out args} {
    if {[catch {exec tclsh tools/model.tcl $mode $params $out {*}$args 2>@1} output]} {
        error "model $mode failed: [lindex [split $output \n] end]"
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return $figures
}

proc row {cells} {
    set clean {}
    foreach cell $cells { lappend clean [string map {\n { } | /} $cell] }
    return "| [join $clean { | }] |"
}

set lines {}
switch -- $record {
    linearity {
        lappend lines [row {corner dnl_max_lsb inl_max_lsb sndr_db enob sfdr_db amplitude_v parameters}]
        lappend lines [row {--- --- --- --- --- --- --- ---}]
        foreach corner $corners {
            set out build/linearity/$corner
            if {[catch {
                set params [parameters $corner $out/bench $given]
                set histogram [model histogram $params $out/histogram]
                set sine [model sine $params $out/sine]
                lappend lines [row [list $corner [dict get $histogram dnl_max_lsb] \
                    [dict get $histogram inl_max_lsb] [dict get $sine sndr_db] [dict get $sine enob] \
                    [dict get $sine sfdr_db] [dict get $sine amplitude_v] $params]]
            } problem]} {
                incr failures
                lappend lines [row [list $corner failed {} {} {} {} {} $problem]]
            }
        }
    }
    sweep {
        set out build/sweep
        lappend lines [row {input_mhz amplitude_v sndr_db enob sfdr_db code_min code_max}]
        lappend lines [row {--- --- --- --- --- --- ---}]
        if {[catch {parameters tt $out/bench $given} params]} {
            puts stderr $params
            exit 1
        }
        set points {}
        foreach bin $sweep_bins { lappend points [list $bin 0.55] }
        foreach amplitude $sweep_amplitudes { lappend points [list 511 $amplitude] }
        foreach point $points {
            lassign $point bin amplitude
            if {[catch {model sine $params $out/sine_${bin}_$amplitude --cycles $bin --amplitude $amplitude --clipping allowed} sine]} {
                incr failures
                lappend lines [row [list [format %.4f [expr {$bin * 4.0 / 1024}]] $amplitude failed {} {} {} $sine]]
                continue
            }
            lappend lines [row [list [dict get $sine input_mhz] $amplitude [dict get $sine sndr_db] \
                [dict get $sine enob] [dict get $sine sfdr_db] [dict get $sine code_min] [dict get $sine code_max]]]
        }
        lappend lines "" "parameters: $params"
    }
}

file mkdir build/$record
set handle [open build/$record/table.md w]
puts $handle [join $lines \n]
close $handle
puts [join $lines \n]
if {$failures} {
    puts stderr "$failures runs failed"
    exit 1
}
