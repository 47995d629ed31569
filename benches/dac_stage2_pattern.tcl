# Types out benches/dac_stage2_pattern.spice: the decisions D and DB for the DAC testbench.

set clocks 24
set period 195.3125e-9
set origin -50e-9          ;# the testbench starts 50 ns into phase 1 of clock 0
set change_at 32e-9        ;# after the strobe, as the comparator latch does
set edge 0.1e-9
set seed 0xACE1
set bound 2

# PATTERN
# A 16-bit LFSR picks each bit. A bit that would take OTA2 more than two steps
# from zero is inverted, so the output stays inside its linear swing.
set lfsr $seed
set level 0
set bits {}
for {set clock 0} {$clock < $clocks} {incr clock} {
    set bit [expr {$lfsr & 1}]
    set move [expr {$bit ? -1 : 1}]
    if {abs($level + $move) > $bound} {
        set bit [expr {!$bit}]
        set move [expr {-$move}]
    }
    incr level $move
    lappend bits $bit
    set feedback [expr {(($lfsr >> 0) ^ ($lfsr >> 2) ^ ($lfsr >> 3) ^ ($lfsr >> 5)) & 1}]
    set lfsr [expr {($lfsr >> 1) | ($feedback << 15)}]
}

# PWL POINTS
proc points {bits invert period origin change_at edge} {
    set level [expr {$invert ? ![lindex $bits 0] : [lindex $bits 0]}]
    set points [list 0 [expr {$level ? "{vdd}" : "0"}]]
    set clock 0
    foreach bit $bits {
        set next [expr {$invert ? !$bit : $bit}]
        if {$next != $level} {
            set start [expr {$clock * $period + $origin + $change_at}]
            lappend points [format %.4fn [expr {$start * 1e9}]] [expr {$level ? "{vdd}" : "0"}]
            lappend points [format %.4fn [expr {($start + $edge) * 1e9}]] [expr {$next ? "{vdd}" : "0"}]
            set level $next
        }
        incr clock
    }
    return $points
}

proc pwl_source {name node points} {
    set lines {}
    set line "$name $node 0 PWL("
    foreach {time value} $points {
        if {[string length $line] > 100} {
            lappend lines $line
            set line "+"
        }
        append line " $time $value"
    }
    lappend lines "$line )"
    return [join $lines \n]
}

puts "* DAC testbench decisions, written by benches/dac_stage2_pattern.tcl; do not edit"
puts "* Seed $seed, $clocks clocks, bits [join $bits {}]."
puts [pwl_source vd d_src [points $bits 0 $period $origin $change_at $edge]]
puts [pwl_source vdb db_src [points $bits 1 $period $origin $change_at $edge]]
