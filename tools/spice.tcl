# ngspice runs for the command benches, which work in $SIGNOFF_DIR.

namespace eval spice {}

# signoff's start-up file in SPICE_USERINIT_DIR sets one thread and the kit's compatibility mode.
proc spice::environment {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_TEMP SIGNOFF_VDD SPICE_USERINIT_DIR} {
        if {![info exists env($name)] || $env($name) eq ""} { error "$name is not set" }
    }
    file mkdir $env(SIGNOFF_DIR)
    return $env(SIGNOFF_DIR)
}

# Writes NAME.sp in the run folder from a title, the corner's header and netlist and the given
# lines, runs it and returns the figures that it echoes as "name = number". Any error line or
# failed measure in the log voids the run, because ngspice goes on after most of them.
proc spice::run {name title lines} {
    global env
    set dir [environment]
    set deck [file join $dir $name.sp]
    set file [open $deck w]
    puts $file $title
    puts $file ".include $env(SIGNOFF_HEADER)"
    puts $file ".include $env(SIGNOFF_NETLIST)"
    foreach line $lines { puts $file $line }
    puts $file ".end"
    close $file

    set log [file join $dir $name.log]
    set start [clock milliseconds]
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    if {$status} { error "$name: ngspice failed: $message (log in $log)" }

    set file [open $log r]
    set text [read $file]
    close $file
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {error|fatal|aborted|failed!|timestep too small|singular matrix|no such command|not a valid|undefined parameter|unable to open} $line]} {
            error "$name: $line (log in $log)"
        }
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> key value]} {
            if {![string is double -strict $value]} { error "$name: $key is not a number: '$value'" }
            dict set figures $key $value
        }
    }
    puts "# $name: [format %.1f $seconds] s"
    return $figures
}

proc spice::figure {figures name} {
    if {![dict exists $figures $name]} { error "no figure $name" }
    return [dict get $figures $name]
}
