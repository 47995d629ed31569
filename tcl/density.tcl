source [file join [file dirname [info script]] measure.tcl]

measure::main {
    if {[llength $argv] != 1} {
        error "usage: density.tcl BITS"
    }
    set bits [concat {*}[measure::read_rows [lindex $argv 0]]]
    puts [format "ones_density = %.4f" [measure::ones_density $bits]]
}
