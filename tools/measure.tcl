# Converter figures computed from values that a bench writes.

namespace eval measure {}

# READING
# Each data line holds the same number of numbers. Blank lines and lines starting
# with # are skipped. Anything else is an error, so a garbled file never yields a figure.
proc measure::read_table {path columns {rows ""}} {
    if {![file readable $path]} { error "missing data file $path" }
    set file [open $path r]
    set text [read $file]
    close $file

    set table {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != $columns} { error "$path:$number: expected $columns values, got '$line'" }
        foreach value $line {
            if {![string is double -strict $value]} { error "$path:$number: not a number: '$value'" }
        }
        lappend table $line
    }
    if {$rows ne "" && [llength $table] != $rows} {
        error "$path: expected $rows rows, got [llength $table]"
    }
    if {[llength $table] == 0} { error "$path: no data" }
    return $table
}

# LINE FIT
# Least-squares line through (x, y); returns {slope offset}.
proc measure::line_fit {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} { error "line fit needs two or more (x, y) pairs" }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set det [expr {$count * $sxx - $sx * $sx}]
    if {$det == 0} { error "line fit: all x are equal" }
    set slope [expr {($count * $sxy - $sx * $sy) / $det}]
    set offset [expr {($sy - $slope * $sx) / $count}]
    return [list $slope $offset]
}

# Largest distance of y from its least-squares line, in the unit of y.
proc measure::fit_error {xs ys} {
    lassign [line_fit $xs $ys] slope offset
    set worst 0.0
    foreach x $xs y $ys {
        set distance [expr {abs($y - ($slope * $x + $offset))}]
        if {$distance > $worst} { set worst $distance }
    }
    return $worst
}

# Steps that go down, with y taken in order of rising x.
proc measure::nonmonotonic {xs ys} {
    set pairs {}
    foreach x $xs y $ys { lappend pairs [list $x $y] }
    set pairs [lsort -real -index 0 $pairs]
    set count 0
    set previous ""
    foreach pair $pairs {
        set y [lindex $pair 1]
        if {$previous ne "" && $y < $previous} { incr count }
        set previous $y
    }
    return $count
}

# DNL
# Largest |step / mean step - 1| of an output sampled at every code in order.
proc measure::dnl {values} {
    set count [llength $values]
    if {$count < 3} { error "DNL needs three or more codes" }
    set span [expr {[lindex $values end] - [lindex $values 0]}]
    if {$span == 0} { error "DNL: output does not move" }
    set step [expr {double($span) / ($count - 1)}]
    set worst 0.0
    set worst_code 0
    for {set code 1} {$code < $count} {incr code} {
        set error [expr {abs(([lindex $values $code] - [lindex $values $code-1]) / $step - 1.0)}]
        if {$error > $worst} { set worst $error; set worst_code $code }
    }
    return [list $worst $worst_code]
}

# Output at every code of a binary DAC from its output at code 0 and at each bit alone,
# given as a dict code -> output for codes 0, 1, 2, 4 ... 2^(bits-1).
proc measure::dac_from_weights {outputs bits} {
    for {set bit 0} {$bit < $bits} {incr bit} {
        if {![dict exists $outputs [expr {1 << $bit}]]} { error "no output for bit $bit" }
    }
    if {![dict exists $outputs 0]} { error "no output for code 0" }
    set zero [dict get $outputs 0]
    set values {}
    for {set code 0} {$code < (1 << $bits)} {incr code} {
        set value $zero
        for {set bit 0} {$bit < $bits} {incr bit} {
            if {($code >> $bit) & 1} {
                set value [expr {$value + [dict get $outputs [expr {1 << $bit}]] - $zero}]
            }
        }
        lappend values $value
    }
    return $values
}

# CODES
# Code from bit voltages, MSB first, against a threshold.
proc measure::code {bits threshold} {
    set code 0
    foreach bit $bits {
        if {![string is double -strict $bit]} { error "not a bit voltage: '$bit'" }
        set code [expr {2 * $code + ($bit > $threshold ? 1 : 0)}]
    }
    return $code
}

# Largest absolute difference between paired values.
proc measure::worst_difference {as bs} {
    if {[llength $as] != [llength $bs] || [llength $as] == 0} { error "worst difference needs equal, non-empty lists" }
    set worst 0.0
    foreach a $as b $bs {
        set difference [expr {abs($a - $b)}]
        if {$difference > $worst} { set worst $difference }
    }
    return $worst
}

# WAKE
# Code as a continuous value from the residue at the LSB decision, where the DAC held the
# code with bit 0 set. residue is positive when the input lies above that trial, and one
# LSB is two units of differential current. The comparator's offset shifts every value of
# one corner alike, so only differences between conversions are meaningful.
proc measure::fine_code {code residue unit} {
    foreach value [list $code $residue $unit] {
        if {![string is double -strict $value]} { error "fine code: not a number: '$value'" }
    }
    if {$code != int($code) || $code < 0 || $code > 255} { error "fine code: no 8-bit code: $code" }
    if {$unit <= 0} { error "fine code: unit current must be positive, got $unit" }
    return [expr {(int($code) | 1) - 0.5 + $residue / (2.0 * $unit)}]
}

# Error of the DAC's differential current at a code, in LSB, when every unit carries
# unit instead of settled.
proc measure::bias_error_lsb {unit settled code} {
    if {$settled <= 0 || $unit <= 0} { error "bias error: unit currents must be positive" }
    return [expr {abs($unit / $settled - 1.0) * abs(2.0 * $code - 255.0) / 2.0}]
}

# Distance of the nearest code to either end of an 8-bit range.
proc measure::code_margin {codes} {
    if {[llength $codes] == 0} { error "code margin needs codes" }
    set margin 255
    foreach code $codes {
        if {$code < 0 || $code > 255} { error "code margin: no 8-bit code: $code" }
        set margin [expr {min($margin, $code, 255 - $code)}]
    }
    return $margin
}
