# Writes the clock generator's phase output stages as a subcircuit of their own, for the sampler testbenches.

if {[llength $argv] != 1} {
    puts stderr "usage: clockgen_phases.tcl CLOCKGEN_NETLIST"
    exit 1
}
set path [lindex $argv 0]
set logic {a1n l1n a2n l2n shn stn}
set outputs {phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb share shareb strobe}
set rails {vddd vssd}

# CLOCKGEN SUBCIRCUIT
set handle [open $path r]
set text [read $handle]
close $handle
set lines {}
set inside 0
foreach line [split $text \n] {
    if {[regexp -nocase {^\.subckt\s+clockgen\s} $line]} {
        set inside 1
        set ports [lrange [string tolower $line] 2 end]
        continue
    }
    if {!$inside} {
        continue
    }
    if {[regexp -nocase {^\.ends} $line]} {
        set inside 2
        break
    }
    if {[string match +* $line]} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } elseif {[string trim $line] ne "" && ![string match {\**} $line]} {
        lappend lines $line
    }
}
if {$inside != 2} {
    puts stderr "$path: no complete .subckt clockgen"
    exit 1
}
if {$ports ne [concat clk en $outputs $rails]} {
    puts stderr "$path: clockgen ports are '$ports'"
    exit 1
}

set mos {}
set others {}
foreach line $lines {
    set words [string tolower $line]
    if {[regexp {^x} $words] && [regexp {^sg13_lv_[np]mos$} [lindex $words 5]]} {
        lassign $words name drain gate source bulk
        dict set mos $name [dict create line $line drain $drain gate $gate source $source]
    } else {
        lappend others $words $line
    }
}

# PHASE STAGES
# Every inverter on a path from the six logic nodes to a phase output. An
# inverter's input may be a kept net, its source must be a rail, and its
# output may be touched by no transistor left out.
proc inverters {mos logic rails excluded} {
    set nets $logic
    set kept {}
    set grown 1
    while {$grown} {
        set grown 0
        dict for {name device} $mos {
            dict with device {
                if {$name ni $kept && $gate in $nets && $source in $rails
                        && $drain ni $logic && $drain ni $rails && $drain ni $excluded} {
                    lappend kept $name
                    if {$drain ni $nets} {
                        lappend nets $drain
                    }
                    set grown 1
                }
            }
        }
    }
    return [list $kept $nets]
}

set excluded {}
while 1 {
    lassign [inverters $mos $logic $rails $excluded] kept nets
    set shared {}
    dict for {name device} $mos {
        if {$name ni $kept} {
            foreach terminal {drain source} {
                set net [dict get $device $terminal]
                if {$net in $nets && $net ni $logic && $net ni $shared} {
                    lappend shared $net
                }
            }
        }
    }
    if {[llength $shared] == 0} {
        break
    }
    lappend excluded {*}$shared
}

# Only the stages that lead to a phase output
set reach $outputs
set grown 1
while {$grown} {
    set grown 0
    foreach name $kept {
        set device [dict get $mos $name]
        if {[dict get $device drain] in $reach && [dict get $device gate] ni $reach} {
            lappend reach [dict get $device gate]
            set grown 1
        }
    }
}
set stages [lmap name $kept {
    expr {[dict get $mos $name drain] in $reach ? $name : [continue]}
}]
set driven [lmap name $stages {dict get $mos $name drain}]
foreach net $outputs {
    if {$net ni $driven} {
        puts stderr "$path: no inverter chain from the logic nodes reaches [string toupper $net]"
        exit 1
    }
}
foreach net $logic {
    if {$net ni $reach} {
        puts stderr "$path: logic node $net drives no phase output"
        exit 1
    }
}

# Feedback inverters keep their gate load on the phase outputs. Their own
# outputs keep their wire load only.
set feedback {}
dict for {name device} $mos {
    dict with device {
        if {$gate in $outputs && $source in $rails && $name ni $stages} {
            lappend feedback $name
        }
    }
}
if {[llength $feedback] == 0} {
    puts stderr "$path: no feedback inverter on a phase output"
    exit 1
}
set loaded $reach
foreach name $feedback {
    lappend loaded [dict get $mos $name drain]
}

# Wire loads on the nets that stay
set wires {}
foreach {words line} $others {
    if {[regexp {^c} $words] && [lindex $words 2] in $rails && [lindex $words 1] in $loaded} {
        lappend wires $line
    }
}

puts "* clock generator phase stages, taken from [file tail $path]: [llength $stages] transistors, [llength $feedback] feedback transistors as load"
puts ".subckt clockgen_phases [string toupper [concat $logic $outputs $rails]]"
foreach name [concat $stages $feedback] {
    puts [dict get $mos $name line]
}
foreach line $wires {
    puts $line
}
puts ".ends clockgen_phases"
