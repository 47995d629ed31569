source [file join [file dirname [info script]] measure.tcl]

measure::main {
    set options [dict create -vdd "" -waves "" -netlist "" -top "" -substrate "" -isolation ""]
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            error "usage: stress.tcl -vdd V -waves FILE -netlist FILE,... -top \"INSTANCE LINE\" -substrate NODE -isolation NODE"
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

    # WELL JUNCTIONS
    set worst [dict create nwell {} pwell {}]
    set substrate [string tolower [dict get $options -substrate]]
    set isolation [string tolower [dict get $options -isolation]]
    foreach junction [measure::junctions $devices $waves $substrate $isolation] {
        lassign $junction kind well reverse reverse_time forward forward_time
        set over [expr {$kind eq "nwell" ? "substrate" : "deep n-well"}]
        puts [format "junction %s %s to %s: %.3f V reverse at %.4g s, %.3f V forward at %.4g s" \
            $kind $well $over $reverse $reverse_time $forward $forward_time]
        dict lappend worst $kind [list $reverse $forward]
    }
    foreach {kind name} {nwell nwell_substrate pwell isolated_pwell} {
        set peaks [dict get $worst $kind]
        puts [format "${name}_junctions = %d" [llength $peaks]]
        if {[llength $peaks] == 0} {
            continue
        }
        set reverse [tcl::mathfunc::max {*}[lmap peak $peaks {lindex $peak 0}]]
        set forward [tcl::mathfunc::max {*}[lmap peak $peaks {lindex $peak 1}]]
        puts [format "${name}_reverse_v = %.4f" $reverse]
        puts [format "${name}_reverse_ratio = %.4f" [expr {$reverse / $vdd}]]
        puts [format "${name}_forward_v = %.4f" $forward]
    }
}
