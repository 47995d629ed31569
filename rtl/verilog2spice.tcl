# Writes a flat gate-level Verilog netlist from Yosys as a SPICE subcircuit of sg13g2_stdcell instances.

proc fail {message} {
    puts stderr "verilog2spice.tcl: $message"
    exit 1
}

proc net_name {text} {
    set name [string trim $text]
    if {[string index $name 0] eq "\\"} {
        set name [string range $name 1 end]
    }
    if {[regexp {['"]} $name]} {
        fail "constant or odd net '$text' left in the netlist"
    }
    return [string map {\[ _ \] "" . _ / _} $name]
}

proc read_cell_ports {path} {
    set ports [dict create]
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
            dict set ports $cell [regexp -all -inline {\S+} $pins]
        }
    }
    close $channel
    return $ports
}

# ARGUMENTS
set options [dict create -netlist "" -cells "" -ports "" -supplies "VDD VSS"]
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        fail "usage: verilog2spice.tcl -netlist FILE.v -cells CELLS.spice -ports \"P1 P2 ...\" \[-supplies \"VDD VSS\"\]"
    }
    dict set options $key $value
}
foreach key {-netlist -cells -ports} {
    if {[dict get $options $key] eq ""} {
        fail "$key is missing"
    }
}
foreach key {-netlist -cells} {
    if {![file readable [dict get $options $key]]} {
        fail "[dict get $options $key]: no such file"
    }
}

set cell_ports [read_cell_ports [dict get $options -cells]]
set channel [open [dict get $options -netlist]]
set text [read $channel]
close $channel

# MODULE
regsub -all {/\*.*?\*/} $text "" text
regsub -all {//[^\n]*} $text "" text
set statements [split [string map {\n " "} $text] ";"]

set module ""
set declared [dict create]
set instances {}
set aliases {}
foreach statement $statements {
    set statement [string trim $statement]
    if {$statement eq ""} {
        continue
    }
    if {[regexp {^module\s+(\S+)\s*\(} $statement -> module]} {
        continue
    }
    if {[regexp {^(input|output|inout)\s+(.*)$} $statement -> direction names]} {
        if {[regexp {\[} $names]} {
            fail "bus port in '$statement': run splitnets -ports"
        }
        foreach name [split $names ,] {
            dict set declared [net_name $name] $direction
        }
        continue
    }
    if {[regexp {^wire\s} $statement]} {
        continue
    }
    if {[regexp {^assign\s+(.+?)\s*=\s*(.+)$} $statement -> left right]} {
        lappend aliases [net_name $left] [net_name $right]
        continue
    }
    if {[regexp {^endmodule} $statement]} {
        continue
    }
    if {[regexp {^(sg13g2_\S+)\s+(\S+)\s*\((.*)\)$} $statement -> cell instance connections]} {
        if {![dict exists $cell_ports $cell]} {
            fail "cell $cell is not in [dict get $options -cells]"
        }
        set pins [dict create]
        foreach {-> pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^()]*?)\s*\)} $connections] {
            dict set pins $pin [net_name $net]
        }
        lappend instances [list $cell [net_name $instance] $pins]
        continue
    }
    fail "cannot read '$statement'"
}
if {$module eq ""} {
    fail "no module in [dict get $options -netlist]"
}

# PORTS
set ports [dict get $options -ports]
foreach port $ports {
    if {![dict exists $declared $port]} {
        fail "port $port is not a port of $module"
    }
}
dict for {port direction} $declared {
    if {$port ni $ports} {
        fail "port $port of $module is missing from -ports"
    }
}
set supplies [dict get $options -supplies]
lassign $supplies vdd vss

# OUTPUT
puts "* $module, written by rtl/verilog2spice.tcl from [file tail [dict get $options -netlist]]; do not edit"
puts ".include [file normalize [dict get $options -cells]]"
puts ""
puts ".subckt $module $ports $supplies"
set count 0
foreach instance $instances {
    lassign $instance cell name pins
    set nodes {}
    foreach pin [dict get $cell_ports $cell] {
        switch -- $pin {
            VDD {lappend nodes $vdd}
            VSS {lappend nodes $vss}
            default {
                if {![dict exists $pins $pin]} {
                    fail "pin $pin of $name ($cell) is not connected"
                }
                lappend nodes [dict get $pins $pin]
            }
        }
    }
    puts "X$name $nodes $cell"
    incr count
}

# Two ports on one net need a buffer, because a subcircuit cannot alias its ports.
foreach {left right} $aliases {
    if {![dict exists $cell_ports sg13g2_buf_1]} {
        fail "sg13g2_buf_1 is needed for assign $left = $right"
    }
    puts "Xalias_$left $left $right $vdd $vss sg13g2_buf_1"
    incr count
}
puts ".ends $module"
puts stderr "verilog2spice.tcl: $count cells"
