package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]
source [file join $root benches macro.tcl]
source [file join $root benches sampler_clock.tcl]

set period 100e-9

# A periodic logic record from 0 to the supply, falling at fall and rising
# at rise (s after each clock edge), with 100 ps linear edges, sampled at
# the corners of each edge and every 5 ns between them.
proc logic_record {rise fall clocks {vdd 1.2}} {
    set period $::period
    set edge 100e-12
    set times {0.0}
    set values [list $vdd]
    for {set clock 0} {$clock < $clocks} {incr clock} {
        foreach {at from to} [list $fall $vdd 0.0 $rise 0.0 $vdd] {
            set start [expr {$clock * $period + $at - 0.5 * $edge}]
            lappend times [expr {$start - 2e-9}] $start [expr {$start + $edge}] [expr {$start + $edge + 2e-9}]
            lappend values $from $from $to $to
        }
    }
    set order [lsort -real -indices $times]
    return [list [lmap index $order {lindex $times $index}] [lmap index $order {lindex $values $index}]]
}

# CROSSINGS

test crossings-1 {a rise and a fall at known instants, in order} -body {
    set crossings [phases::crossings {0 1 2 3} {0 1 1 0} 0.25]
    lmap crossing $crossings {format "%.3f %d" {*}$crossing}
} -result {{0.250 1} {2.750 0}}

test crossings-2 {lengths that differ fail} -body {
    phases::crossings {0 1 2} {0 1} 0.5
} -returnCodes error -match glob -result {*differ in length*}

# EDGES IN EACH CLOCK

test edges-1 {rise and fall of each clock, read after its clock edge} -body {
    lassign [logic_record 93e-9 40e-9 4] times values
    set pairs [phases::edges $times $values 0.6 1 2 $period 20e-9]
    lmap pair $pairs {format "%.4f %.4f" [expr {[lindex $pair 0] * 1e9}] [expr {[lindex $pair 1] * 1e9}]}
} -result {{93.0000 40.0000} {93.0000 40.0000}}

test edges-2 {an edge before the window belongs to the clock before} -body {
    lassign [logic_record 93e-9 10e-9 4] times values
    set pair [lindex [phases::edges $times $values 0.6 1 1 $period 20e-9] 0]
    format "%.4f %.4f" [expr {[lindex $pair 0] * 1e9}] [expr {[lindex $pair 1] * 1e9}]
} -result {93.0000 110.0000}

test edges-3 {a clock that stays high fails} -body {
    lassign [logic_record 93e-9 40e-9 4] times values
    set values [lmap time $times value $values {
        expr {$time > 130e-9 && $time < 200e-9 ? 1.2 : $value}
    }]
    phases::edges $times $values 0.6 1 1 $period 20e-9
} -returnCodes error -result {clock 1 has 0 rises and 0 falls}

test edges-3b {a glitch in a clock fails} -body {
    lassign [logic_record 93e-9 40e-9 4] times values
    lappend times 160e-9 160.1e-9 160.2e-9
    lappend values 0.0 1.2 0.0
    set order [lsort -real -indices $times]
    set times [lmap index $order {lindex $times $index}]
    set values [lmap index $order {lindex $values $index}]
    phases::edges $times $values 0.6 1 1 $period 20e-9
} -returnCodes error -result {clock 1 has 2 rises and 2 falls}

test edges-4 {a record that ends inside the last window fails} -body {
    lassign [logic_record 93e-9 40e-9 3] times values
    phases::edges $times $values 0.6 1 2 $period 20e-9
} -returnCodes error -match glob -result {*before the end of clock 2*}

test edges-5 {drift and timing from the clock before} -body {
    lassign [logic_record 93e-9 40e-9 4] times values
    lassign [logic_record 93.002e-9 40e-9 4] later
    set times [concat [lrange $times 0 16] [lrange $later 17 end]]
    set waves [dict create time $times]
    foreach node $phases::logic {
        dict set waves $node $values
    }
    set period_saved $phases::period
    set phases::period $period
    set result [phases::clock_timing $waves 2 1.2 $phases::logic]
    set phases::period $period_saved
    lassign $result timing drift
    list [format %.4f [expr {$drift * 1e12}]] [format %.4f [expr {[lindex [dict get $timing shn] 0] * 1e9}]]
} -result {2.0000 93.0020}

# TRANSITION

test transition-1 {a 100 ps ramp is 60 ps from 20 to 80 %} -body {
    lassign [logic_record 93e-9 40e-9 2] times values
    format %.2f [expr {[phases::transition $times $values 1.2 40e-9] * 1e12}]
} -result 60.00

test transition-2 {no edge near the instant fails} -body {
    lassign [logic_record 93e-9 40e-9 2] times values
    phases::transition $times $values 1.2 70e-9
} -returnCodes error -match glob -result {no crossing of 20.0 % within 5 ns*}

# SOURCES

test driven-1 {the input rises for the node's fall and falls for its rise} -body {
    set inputs [dict create]
    foreach node $phases::logic {
        dict set inputs $node {93e-9 2e-9 0.3e-9 0.1e-9}
    }
    lindex [split [phases::driven_lines $inputs 3] \n] 0
} -result {va1n_in a1n_in 0 PULSE(0 {vdd} 5.878875e-07 1.0000e-10 3.0000e-10 9.080000e-08 1.9531250e-07)}

test driven-2 {a high time that wraps past the clock edge} -body {
    set inputs [dict create]
    foreach node $phases::logic {
        dict set inputs $node {5e-9 189e-9 0.1e-9 0.1e-9}
    }
    regexp -inline {PULSE\(.*\)} [lindex [split [phases::driven_lines $inputs 0] \n] 0]
} -result {{PULSE(0 {vdd} 1.889500e-07 1.0000e-10 1.0000e-10 1.121250e-08 1.9531250e-07)}}

test driven-4 {edges too long for the high time fail} -body {
    set inputs [dict create]
    foreach node $phases::logic {
        dict set inputs $node {5e-9 4e-9 2e-9 2e-9}
    }
    phases::driven_lines $inputs 0
} -returnCodes error -match glob -result {the source of a1n cannot hold for *}

test driven-5 {a node that starts low gets a source that starts high} -body {
    set inputs [dict create]
    foreach node $phases::logic {
        dict set inputs $node {93e-9 2e-9 0.3e-9 0.1e-9}
    }
    set lines [split [phases::driven_lines $inputs 0 {l1n}] \n]
    list [regexp -inline {PULSE\(.*\)} [lindex $lines 0]] [regexp -inline {PULSE\(.*\)} [lindex $lines 2]]
} -result {{{PULSE(0 {vdd} 1.950000e-09 1.0000e-10 3.0000e-10 9.080000e-08 1.9531250e-07)}} {{PULSE({vdd} 0 9.285000e-08 3.0000e-10 1.0000e-10 1.041125e-07 1.9531250e-07)}}}

test low-1 {nodes low at the start of the first window} -body {
    set waves [dict create time {0 50e-9 100e-9}]
    foreach node $phases::logic value {0.1 1.1 0.2 1.2 1.0 0.0} {
        dict set waves $node [list 0 $value $value]
    }
    phases::low_at_start $waves 1.2
} -result {a1n a2n stn}

test driven-3 {every node gets its source, its inverter and the stages} -body {
    set inputs [dict create]
    foreach node $phases::logic {
        dict set inputs $node {93e-9 2e-9 0.1e-9 0.1e-9}
    }
    set lines [split [phases::driven_lines $inputs 1] \n]
    list [llength $lines] [lindex $lines 1] [lindex [lindex $lines end] end]
} -result {13 {xa1n_drive a1n a1n_in vddd 0 sg13g2_inv_1} clockgen_phases}

cleanupTests
