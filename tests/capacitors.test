package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Unit count of each array in a netlist text.
proc unit_counts {text} {
    set counts [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\.subckt (\S+)} $line -> name]} {
            dict set counts $name 0
        } elseif {[regexp {^xunit\d+ plus minus cap_cmim w=14\.8u l=14\.8u$} $line]} {
            dict incr counts $name
        }
    }
    return $counts
}

set generated [exec [info nameofexecutable] [file join $root spice capacitors.tcl]]
set counts [unit_counts $generated]

test committed-equals-generated {the committed arrays are the generator's output} -body {
    expr {[string trimright [read_text [file join $root spice capacitors.spice]]] eq [string trimright $generated]}
} -result 1

test stage1-coefficient {Cs1 over Ci1 is 1/6} -body {
    expr {[dict get $counts ci1_array] == 6 * [dict get $counts cs1_array]}
} -result 1

test stage2-coefficients {Cs2 over Ci2 is 1/2 and Cd2 is a third of Cs2} -body {
    list [expr {[dict get $counts ci2_array] == 2 * [dict get $counts cs2_array]}] \
        [expr {[dict get $counts cs2_array] == 3 * [dict get $counts cd2_array]}]
} -result {1 1}

test noise-zeros-at-dc {b2 over a2 b1 is 2} -body {
    set a2 [expr {double([dict get $counts cs2_array]) / [dict get $counts ci2_array]}]
    set b1 [expr {double([dict get $counts cs1_array]) / [dict get $counts ci1_array]}]
    set b2 [expr {double([dict get $counts cd2_array]) / [dict get $counts ci2_array]}]
    format %.6f [expr {$b2 / ($a2 * $b1)}]
} -result 2.000000

test stage1-sampling-capacitor {Cs1 is 12 units, about 4 pF} -body {
    dict get $counts cs1_array
} -result 12

cleanupTests
