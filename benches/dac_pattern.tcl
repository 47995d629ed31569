# Types out benches/dac_pattern.spice: the DAC decision D and DB for the sampler testbenches.

set clocks 136
set period 195.3125e-9
set input_hz [expr {27 * 5.12e6 / 128}]
set sample_at 98.3e-9     ;# phi1e falls here on the clock generator at tt
set change_at 32e-9       ;# strobe rises near 29 ns, the latch follows
set edge 0.1e-9
set seed 0xACE1

# PATTERN
# D follows the sign of the input sample and a 16-bit LFSR flips it on about
# half of the clocks, so the plates often start a track phase from the far rail.
set lfsr $seed
set bits {}
for {set clock 0} {$clock < $clocks} {incr clock} {
    set phase [expr {2 * acos(-1) * $input_hz * ($clock * $period + $sample_at)}]
    set positive [expr {sin($phase) >= 0}]
    set flip [expr {$lfsr & 1}]
    lappend bits [expr {$positive ^ $flip}]
    set feedback [expr {(($lfsr >> 0) ^ ($lfsr >> 2) ^ ($lfsr >> 3) ^ ($lfsr >> 5)) & 1}]
    set lfsr [expr {($lfsr >> 1) | ($feedback << 15)}]
}

# PWL POINTS
# A new decision appears during phase 1 and is held through phase 2, as the
# comparator latch does.
proc points {bits invert period change_at edge} {
    set level [expr {$invert ? 1 : 0}]
    set points [list 0 [expr {$level ? "{vdd}" : "0"}]]
    set clock 0
    foreach bit $bits {
        set next [expr {$invert ? !$bit : $bit}]
        if {$next != $level} {
            set start [expr {$clock * $period + $change_at}]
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

puts "* DAC decision pattern, written by benches/dac_pattern.tcl; do not edit"
puts "* Seed $seed, $clocks clocks, [llength [lsearch -all $bits 1]] ones."
puts [pwl_source vd d [points $bits 0 $period $change_at $edge]]
puts [pwl_source vdb db [points $bits 1 $period $change_at $edge]]
