set root [file normalize [file join [file dirname [info script]] ..]]
set dir $env(SIGNOFF_DIR)

# BOTH SAMPLERS
proc sfdr {file} {
    set line [exec tclsh $::root/tcl/sfdr.tcl $file]
    if {![regexp {^sfdr_db = (\S+)$} $line -> value]} {
        error "unparsed sfdr line: $line"
    }
    return $value
}
set bulk [sfdr $dir/held.txt]
set gate [sfdr $dir/goheld.txt]

puts [format "sfdr_db = %.2f" $bulk]
puts [format "gate_only_sfdr_db = %.2f" $gate]
puts [format "advantage_db = %.2f" [expr {$bulk - $gate}]]
