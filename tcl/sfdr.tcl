source [file join [file dirname [info script]] measure.tcl]

measure::main {
    if {[llength $argv] != 1} {
        error "usage: sfdr.tcl SAMPLES"
    }
    set samples [measure::last_column [measure::read_rows [lindex $argv 0]]]
    puts [format "sfdr_db = %.2f" [measure::sfdr_db $samples]]
}
