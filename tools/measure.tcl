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

# MODEL PARAMETERS
# Least-squares fit of y = a + b x + c x^3, the odd curve of a differential stage with an
# offset; returns {a b c}.
proc measure::odd_fit {xs ys} {
    set count [llength $xs]
    if {$count < 4 || $count != [llength $ys]} { error "odd fit needs four or more (x, y) pairs" }
    set matrix {{0.0 0.0 0.0 0.0} {0.0 0.0 0.0 0.0} {0.0 0.0 0.0 0.0}}
    foreach x $xs y $ys {
        foreach value [list $x $y] {
            if {![string is double -strict $value]} { error "odd fit: not a number: '$value'" }
        }
        set basis [list 1.0 $x [expr {$x * $x * $x}]]
        for {set row 0} {$row < 3} {incr row} {
            for {set column 0} {$column < 3} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] + [lindex $basis $row] * [lindex $basis $column]}]
            }
            lset matrix $row 3 [expr {[lindex $matrix $row 3] + [lindex $basis $row] * $y}]
        }
    }
    return [solve $matrix]
}

# Gaussian elimination with partial pivoting on an augmented matrix of n rows.
proc measure::solve {matrix} {
    set size [llength $matrix]
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row $pivot} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} { set best $row }
        }
        if {abs([lindex $matrix $best $pivot]) < 1e-300} { error "singular system" }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $best]
        lset matrix $best $swap
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $pivot] / [lindex $matrix $pivot $pivot]}]
            for {set column $pivot} {$column <= $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $factor * [lindex $matrix $pivot $column]}]
            }
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $size]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $matrix $row $column] * [lindex $result $column]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Residue drop of each bit, from the residue at code 0 and at each bit alone, given as a dict
# code -> residue; returns the weights from bit 0 up.
proc measure::bit_weights {residues bits} {
    if {![dict exists $residues 0]} { error "no residue at code 0" }
    set weights {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set code [expr {1 << $bit}]
        if {![dict exists $residues $code]} { error "no residue for bit $bit" }
        lappend weights [expr {[dict get $residues 0] - [dict get $residues $code]}]
    }
    return $weights
}

# Decision threshold, midway between the largest input decided 0 and the smallest decided 1;
# returns {threshold gap}. A negative gap means that the two sets overlap by that much.
proc measure::threshold {inputs decisions} {
    if {[llength $inputs] != [llength $decisions]} { error "threshold needs one decision an input" }
    set low ""
    set high ""
    foreach input $inputs decision $decisions {
        if {![string is double -strict $input]} { error "threshold: not a number: '$input'" }
        if {$decision eq "0"} {
            if {$low eq "" || $input > $low} { set low $input }
        } elseif {$decision eq "1"} {
            if {$high eq "" || $input < $high} { set high $input }
        } else {
            error "threshold: decision is neither 0 nor 1: '$decision'"
        }
    }
    if {$low eq "" || $high eq ""} { error "threshold: the decisions do not change over the inputs" }
    return [list [expr {($low + $high) / 2.0}] [expr {$high - $low}]]
}

# Regeneration time constant and delay at a reference input from the delays at two input
# levels, with delay = delay(reference) + tau ln(reference / |input|); returns {tau delay}.
proc measure::regeneration {small small_delay large large_delay reference} {
    foreach value [list $small $small_delay $large $large_delay $reference] {
        if {![string is double -strict $value]} { error "regeneration: not a number: '$value'" }
    }
    set small [expr {abs($small)}]
    set large [expr {abs($large)}]
    if {$small <= 0 || $large <= $small} { error "regeneration needs 0 < |small| < |large| inputs" }
    if {$small_delay <= 0 || $large_delay <= 0} { error "regeneration: delays must be positive" }
    set tau [expr {($small_delay - $large_delay) / log($large / $small)}]
    if {$tau <= 0} { error "regeneration: the smaller input did not decide later" }
    return [list $tau [expr {$small_delay + $tau * log($small / $reference)}]]
}

# The slower of several {tau delay} pairs, by delay.
proc measure::slower {pairs} {
    if {[llength $pairs] == 0} { error "slower needs pairs" }
    set worst [lindex $pairs 0]
    foreach pair $pairs {
        if {[lindex $pair 1] > [lindex $worst 1]} { set worst $pair }
    }
    return $worst
}

# MODEL BIN
# Where the model's noiseless residue equation puts an input inside the transistor's code c:
# 0 at the bin's lower transition, 1 at its upper one. The model keeps a trial when the
# residue plus the comparator offset is positive, so code c spans the residue from 0 at the
# DAC's code c to 0 at code c + 1.
proc measure::read_params {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set params [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} continue
        if {![regexp {^([a-z0-9_]+)\s*=\s*(\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "$path:$number: not 'name = number': $line"
        }
        if {[dict exists $params $name]} { error "$path:$number: $name given twice" }
        dict set params $name $value
    }
    return $params
}

proc measure::dac_current {params code} {
    set current [dict get $params dac_base_ua]
    for {set bit 0} {$bit < 8} {incr bit} {
        if {($code >> $bit) & 1} { set current [expr {$current + [dict get $params dac_weight${bit}_ua]}] }
    }
    return $current
}

proc measure::bin_position {params input code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 255} { error "no 8-bit code: '$code'" }
    set held [expr {[dict get $params sah_gain] * $input + [dict get $params sah_offset_mv] * 1e-3}]
    set signal [expr {[dict get $params vic_offset_ua] + [dict get $params vic_gm_ua_per_v] * $held
                      + [dict get $params vic_cubic_ua_per_v3] * $held ** 3 + [dict get $params cmp_offset_ua]}]
    set low [measure::dac_current $params $code]
    set step [expr {$code < 255 ? [measure::dac_current $params [expr {$code + 1}]] - $low : [dict get $params dac_weight0_ua]}]
    if {$step <= 0} { error "DAC step at code $code is not positive" }
    return [expr {($signal - $low) / $step}]
}

# Largest distance outside the transistor's bin, in LSB; 0 when every input lies inside.
proc measure::bin_error {positions} {
    if {[llength $positions] == 0} { error "bin error needs positions" }
    set worst 0.0
    foreach position $positions {
        set distance [expr {$position < 0 ? -$position : ($position > 1 ? $position - 1 : 0.0)}]
        if {$distance > $worst} { set worst $distance }
    }
    return $worst
}
