source [file join [file dirname [info script]] measure.tcl]

measure::main {
    set options [dict create -waves "" -start "" -at "" -final "" -band 0.05 -name error_pct]
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            error "usage: settling.tcl -waves FILE -start T0 -at T1 -final T2 \[-band PCT\] \[-name FIGURE\]"
        }
        dict set options $key $value
    }
    foreach key {-start -at -final -band} {
        if {![string is double -strict [dict get $options $key]]} {
            error "$key must be a number, not '[dict get $options $key]'"
        }
    }
    dict with options {
        if {!(${-start} < ${-at} && ${-at} <= ${-final})} {
            error "times must satisfy start < at <= final"
        }
        set rows [measure::read_rows ${-waves}]
        foreach row $rows {
            if {[llength $row] != 2} {
                error "${-waves}: expected two columns, time and value"
            }
        }
        lassign [measure::settling $rows ${-start} ${-at} ${-final} ${-band}] error settle
        puts [format "%s = %.5f" ${-name} $error]
        if {${-name} eq "error_pct"} {
            puts [format "settle_ns = %.2f" $settle]
        }
    }
}
