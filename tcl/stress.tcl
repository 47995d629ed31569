source [file join [file dirname [info script]] measure.tcl]

measure::main {
    set options [dict create -vdd "" -waves "" -netlist "" -top ""]
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            error "usage: stress.tcl -vdd V -waves FILE -netlist FILE,... -top \"INSTANCE LINE\""
        }
        dict set options $key $value
    }
    dict for {key value} $options {
        if {$value eq ""} {
            error "$key is missing"
        }
    }
    set vdd [dict get $options -vdd]
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "-vdd must be a positive number, not '$vdd'"
    }

    set subckts [measure::read_subckts [split [dict get $options -netlist] ,]]
    set top [regexp -all -inline {\S+} [string tolower [dict get $options -top]]]
    set devices [measure::flatten $subckts $top]
    set waves [measure::read_waves [dict get $options -waves]]

    lassign [measure::stress $devices $waves $vdd] ratio device pair volts time
    puts "stress worst: $device $pair [format %.3f $volts] V at [format %.4g $time] s of [llength $devices] devices"
    puts [format "stress_ratio = %.4f" $ratio]
}
