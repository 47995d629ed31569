package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

set generated [exec [info nameofexecutable] [file join $root benches dac_pattern.tcl]]

# Levels of source vd at each clock, read back from the PWL points.
proc decisions {text clocks period change_at} {
    regexp {vd d 0 PWL\(([^)]*)\)} [string map {"\n+" ""} $text] -> body
    set points [string map {n e-9 "{vdd}" 1} $body]
    set bits {}
    for {set clock 0} {$clock < $clocks} {incr clock} {
        set at [expr {$clock * $period + $change_at + 1e-9}]
        set level 0
        foreach {time value} $points {
            if {$time <= $at} {
                set level $value
            }
        }
        lappend bits $level
    }
    return $bits
}

test committed-equals-generated {the committed pattern is the generator's output} -body {
    expr {[string trimright [read_text [file join $root benches dac_pattern.spice]]] eq [string trimright $generated]}
} -result 1

test ones-count {the header's count of ones matches the PWL levels} -body {
    set bits [decisions $generated 136 195.3125e-9 32e-9]
    regexp {(\d+) ones} $generated -> stated
    list [llength $bits] [expr {[llength [lsearch -all $bits 1]] == $stated}]
} -result {136 1}

test complementary-gates {DB is never equal to D at a clock} -body {
    set d [decisions $generated 136 195.3125e-9 32e-9]
    set db [decisions [string map {"vdb db 0" "vd d 0" "vd d 0" "vx x 0"} $generated] 136 195.3125e-9 32e-9]
    set same 0
    foreach a $d b $db {
        if {$a == $b} {
            incr same
        }
    }
    set same
} -result 0

cleanupTests
