package require math::fourier

namespace eval measure {}

# INPUT FILES

proc measure::read_rows {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        foreach field $line {
            if {![string is double -strict $field]} {
                error "$path:$number: not a number: '$field'"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] == 0} {
        error "$path: no data"
    }
    return $rows
}

# Reads the header of an ngspice binary raw file (real data only) and returns
# a dict of its vector names, point count and the byte offset of its data.
proc measure::raw_header {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set handle [open $path rb]
    set names {}
    set points ""
    set variables ""
    set offset ""
    while {[gets $handle line] >= 0} {
        if {[regexp {^Flags:\s*(.*)$} $line -> flags] && [string match *complex* $flags]} {
            close $handle
            error "$path: complex data is not read"
        }
        regexp {^No\. Variables:\s*(\d+)} $line -> variables
        regexp {^No\. Points:\s*(\d+)} $line -> points
        if {$line eq "Variables:"} {
            if {$variables eq ""} {
                close $handle
                error "$path: variable list before its count"
            }
            for {set index 0} {$index < $variables} {incr index} {
                if {[gets $handle entry] < 0 || [llength $entry] < 3} {
                    close $handle
                    error "$path: variable list cut short at $index of $variables"
                }
                lappend names [string tolower [lindex $entry 1]]
            }
        }
        if {$line eq "Binary:"} {
            set offset [tell $handle]
            break
        }
    }
    set size [file size $path]
    close $handle
    if {$offset eq "" || $points eq "" || [llength $names] == 0} {
        error "$path: not an ngspice binary raw file"
    }
    set needed [expr {$offset + 8 * $points * [llength $names]}]
    if {$size < $needed} {
        error "$path: $size bytes, the header promises $needed"
    }
    dict create path $path names $names points $points offset $offset
}

# One point of a binary raw file as a dict of name and value.
proc measure::raw_point {header index} {
    set names [dict get $header names]
    if {$index < 0 || $index >= [dict get $header points]} {
        error "point $index is outside 0 to [expr {[dict get $header points] - 1}]"
    }
    set handle [open [dict get $header path] rb]
    seek $handle [expr {[dict get $header offset] + 8 * $index * [llength $names]}]
    set bytes [read $handle [expr {8 * [llength $names]}]]
    close $handle
    binary scan $bytes q* values
    set point [dict create]
    foreach name $names value $values {
        dict set point $name $value
    }
    return $point
}

proc measure::last_column {rows} {
    lmap row $rows {lindex $row end}
}

# Reads ngspice wrdata output written with wr_singlescale and wr_vecnames,
# and returns a dict from lower-case node name to its list of values.
proc measure::read_waves {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set handle [open $path r]
    gets $handle header

    set names {}
    foreach name $header {
        set name [string tolower $name]
        regexp {^v\((.*)\)$} $name -> name
        lappend names $name
    }
    if {[llength $names] < 2 || [lindex $names 0] ne "time"} {
        close $handle
        error "$path: header does not start with time: '$header'"
    }

    # Values are kept as numbers without their text, line by line, because a
    # whole sampler record as text took 2 GB
    set width [llength $names]
    set columns [lrepeat $width {}]
    set number 1
    while {[gets $handle line] >= 0} {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} fields] || $fields != $width} {
            close $handle
            error "$path:$number: $fields fields, expected $width"
        }
        set index 0
        foreach field $line {
            if {![string is double -strict $field] || [catch {expr {double($field)}} value]} {
                close $handle
                error "$path:$number: not a number: '$field'"
            }
            lset columns $index end+1 $value
            incr index
        }
    }
    close $handle
    if {[llength [lindex $columns 0]] == 0} {
        error "$path: no data"
    }

    set waves [dict create]
    foreach name $names column $columns {
        dict set waves $name $column
    }
    return $waves
}

# SPECTRUM

# Spurious-free dynamic range of a coherent record: the largest bin above
# DC against the next largest, with no window.
proc measure::sfdr_db {samples} {
    set count [llength $samples]
    if {$count < 8} {
        error "$count samples are too few for a spectrum"
    }
    set mean [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
    set centred [lmap value $samples {expr {$value - $mean}}]

    set magnitudes {}
    set bin 0
    foreach term [math::fourier::dft $centred] {
        if {$bin > 0 && $bin <= $count / 2} {
            lassign $term re im
            lappend magnitudes [expr {hypot($re, $im)}]
        }
        incr bin
    }

    set sorted [lsort -real -decreasing $magnitudes]
    lassign $sorted fundamental spur
    if {$fundamental <= 0.0} {
        error "the record has no signal"
    }
    set spur [expr {max($spur, $fundamental * 1e-15)}]
    return [expr {20.0 * log10($fundamental / $spur)}]
}

# TERMINAL STRESS

proc measure::read_subckts {paths} {
    set subckts [dict create]
    foreach path $paths {
        if {![file exists $path]} {
            error "$path: no such file"
        }
        set handle [open $path r]
        set text [read $handle]
        close $handle

        # join continuation lines
        set lines {}
        foreach line [split [string tolower $text] \n] {
            if {[string match +* $line] && [llength $lines] > 0} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }

        set current ""
        foreach line $lines {
            set line [string trim $line]
            if {$line eq "" || [string match \\** $line]} {
                continue
            }
            set words [regexp -all -inline {\S+} $line]
            switch -- [lindex $words 0] {
                .subckt {
                    set current [lindex $words 1]
                    set ports [lmap word [lrange $words 2 end] {
                        if {[string first = $word] >= 0} continue
                        set word
                    }]
                    dict set subckts $current [dict create ports $ports lines {}]
                }
                .ends {
                    set current ""
                }
                default {
                    if {$current ne ""} {
                        dict with subckts $current {
                            lappend lines $words
                        }
                    }
                }
            }
        }
    }
    return $subckts
}

# Splits an instance line into its name, nodes and subcircuit.
proc measure::parse_instance {words} {
    set positional [lmap word $words {
        if {[string first = $word] >= 0} continue
        set word
    }]
    return [list [lindex $positional 0] [lrange $positional 1 end-1] [lindex $positional end]]
}

# Kit passives, which have no MOS terminal to judge and are passed over by name
set measure::passives {cap_cmim rppd rhigh rsil}

# Every lv MOS device below an instance, with its D G S B as ngspice names
# the nodes (an inner node carries the instance path, a port the outer net)
# and its type, n or p. Capacitors, resistors and the kit passives are passed
# over; any other device fails the reading, because its terminals would go
# unjudged.
proc measure::flatten {subckts words {path ""} {outer {}}} {
    lassign [parse_instance $words] name nodes model
    set nodes [lmap node $nodes {
        if {[dict exists $outer $node]} {
            dict get $outer $node
        } elseif {$node in {0 gnd}} {
            set node 0
        } elseif {$path eq ""} {
            set node
        } else {
            string cat $path $node
        }
    }]

    if {[regexp {^sg13_lv_([np])mos$} $model -> type]} {
        if {[llength $nodes] != 4} {
            error "$path$name: a MOS device needs four nodes"
        }
        return [list [list $path$name {*}$nodes $type]]
    }
    if {$model in $measure::passives} {
        return {}
    }
    if {![dict exists $subckts $model]} {
        error "$path$name: model $model is neither an lv MOS device nor a kit passive nor a subcircuit of the netlist"
    }

    set ports [dict get $subckts $model ports]
    if {[llength $ports] != [llength $nodes]} {
        error "$path$name: [llength $nodes] nodes for the [llength $ports] ports of $model"
    }
    set map [dict create]
    foreach port $ports node $nodes {
        dict set map $port $node
    }

    set devices {}
    foreach line [dict get $subckts $model lines] {
        switch -glob -- [lindex $line 0] {
            x* {
                lappend devices {*}[flatten $subckts $line "$path$name." $map]
            }
            c* - r* - .* {}
            default {
                error "$path$name.[lindex $line 0]: a device the reader does not know"
            }
        }
    }
    return $devices
}

# A node's record, with ground as zeros. Lists never pass through expr,
# which would give every value a text form.
proc measure::trace_of {waves node zeros} {
    if {$node eq "0"} {
        return $zeros
    }
    return [dict get $waves $node]
}

# The largest voltage between two terminals of any device, over the whole
# record: gate-source, gate-drain, gate-bulk, drain-source, drain-bulk and
# source-bulk. Returns the ratio to vdd, the device, the pair, the volts and
# the time; on a tie the first device, pair and time win. Each pair of nodes
# is read once, since many devices share their terminals' nodes, and only in
# the stretches of the record where its nodes' extremes leave room to beat
# the worst peak read so far.
proc measure::stress {devices waves vdd {stretch 500}} {
    set times [dict get $waves time]
    set count [llength $times]
    set zeros [lrepeat $count 0.0]

    # NODE PAIRS
    set pairs [dict create]
    foreach device $devices {
        lassign $device name drain gate source bulk
        foreach node [list $drain $gate $source $bulk] {
            if {$node ne "0" && ![dict exists $waves $node]} {
                error "node $node of $name is not in the waveforms"
            }
        }
        foreach {first second} [list $gate $source $gate $drain $gate $bulk $drain $source $drain $bulk $source $bulk] {
            dict set pairs [lsort [list $first $second]] 1
        }
    }
    if {[dict size $pairs] == 0} {
        error "no MOS device to judge"
    }

    # EXTREMES OF EACH NODE IN EACH STRETCH
    set starts {}
    for {set index 0} {$index < $count} {incr index $stretch} {
        lappend starts $index
    }
    set extremes [dict create]
    foreach nodes [dict keys $pairs] {
        foreach node $nodes {
            if {![dict exists $extremes $node]} {
                set values [trace_of $waves $node $zeros]
                dict set extremes $node [lmap index $starts {
                    set part [lrange $values $index [expr {$index + $stretch - 1}]]
                    list [tcl::mathfunc::min {*}$part] [tcl::mathfunc::max {*}$part]
                }]
            }
        }
    }

    # PEAK OF EACH PAIR WHERE IT CAN STILL WIN
    set candidates {}
    dict for {nodes unused} $pairs {
        set bounds [lmap one [dict get $extremes [lindex $nodes 0]] two [dict get $extremes [lindex $nodes 1]] {
            lassign $one low1 high1
            lassign $two low2 high2
            expr {max($high1 - $low2, $high2 - $low1)}
        }]
        foreach index $starts bound $bounds {
            lappend candidates [list $bound $nodes $index]
        }
    }
    set peaks [dict create]
    set best -1.0
    foreach candidate [lsort -real -decreasing -index 0 $candidates] {
        lassign $candidate bound nodes index
        if {$bound < $best} {
            break
        }
        set last [expr {$index + $stretch - 1}]
        lassign [lmap node $nodes {
            lrange [trace_of $waves $node $zeros] $index $last
        }] first second
        set peak [expr {[dict exists $peaks $nodes] ? [dict get $peaks $nodes] : 0.0}]
        foreach a $first b $second {
            set volts [expr {abs($a - $b)}]
            if {$volts > $peak} {
                set peak $volts
            }
        }
        dict set peaks $nodes $peak
        set best [expr {max($best, $peak)}]
    }

    # FIRST DEVICE, PAIR AND TIME AT THE PEAK
    foreach device $devices {
        lassign $device name drain gate source bulk
        set terminal [dict create d $drain g $gate s $source b $bulk]
        foreach pair {gs gd gb ds db sb} {
            set nodes [lsort [list [dict get $terminal [string index $pair 0]] [dict get $terminal [string index $pair 1]]]]
            if {[dict exists $peaks $nodes] && [dict get $peaks $nodes] == $best} {
                lassign [lmap node $nodes {trace_of $waves $node $zeros}] first second
                foreach a $first b $second time $times {
                    if {abs($a - $b) >= $best} {
                        return [list [expr {$best / $vdd}] $name $pair $best $time]
                    }
                }
            }
        }
    }
    error "the peak of $best V was not found again"
}

# WELL JUNCTIONS
# Each distinct PMOS bulk is an n-well over the substrate, and each NMOS bulk
# other than the substrate an isolated p-well over the deep n-well, which sits
# on the isolation node. Returns a list of {kind well reverse time forward
# time} with the peak reverse and forward bias of each junction over the
# record, n-wells first, each kind sorted by well.
proc measure::junctions {devices waves substrate isolation} {
    set times [dict get $waves time]
    set zeros [lrepeat [llength $times] 0.0]

    set wells [dict create]
    foreach device $devices {
        lassign $device name drain gate source bulk type
        if {$type eq "p"} {
            dict set wells [list nwell $bulk] 1
        } elseif {$type eq "n" && $bulk ne $substrate} {
            dict set wells [list pwell $bulk] 1
        } elseif {$type ni {n p}} {
            error "$name: no device type"
        }
    }

    set result {}
    foreach key [lsort [dict keys $wells]] {
        lassign $key kind well
        set nodes [expr {$kind eq "nwell" ? [list $well $substrate] : [list $isolation $well]}]
        lassign [lmap node $nodes {
            if {$node eq "0"} {
                set zeros
            } elseif {[dict exists $waves $node]} {
                dict get $waves $node
            } else {
                error "node $node is not in the waveforms"
            }
        }] high low
        set reverse [list -1e9 0.0]
        set forward [list -1e9 0.0]
        foreach a $high b $low time $times {
            set bias [expr {$a - $b}]
            if {$bias > [lindex $reverse 0]} {
                set reverse [list $bias $time]
            }
            if {-$bias > [lindex $forward 0]} {
                set forward [list [expr {-$bias}] $time]
            }
        }
        lappend result [list $kind $well {*}$reverse {*}$forward]
    }
    return $result
}

# SETTLING

proc measure::value_at {rows time} {
    set previous ""
    foreach row $rows {
        lassign $row t v
        if {$t >= $time} {
            if {$previous eq ""} {
                if {$t == $time} {
                    return $v
                }
                break
            }
            lassign $previous t0 v0
            if {$t == $t0} {
                return $v
            }
            return [expr {$v0 + ($v - $v0) * ($time - $t0) / ($t - $t0)}]
        }
        set previous $row
    }
    error "time $time is outside the record"
}

# Error of a step at one instant against its settled value, in percent of
# the step, and the last instant at which the error lay outside the band.
proc measure::settling {rows start at final band} {
    set initial [value_at $rows $start]
    set settled [value_at $rows $final]
    set step [expr {$settled - $initial}]
    if {$step == 0.0} {
        error "no step between $start and $final"
    }
    set error_pct [expr {abs([value_at $rows $at] - $settled) / abs($step) * 100.0}]

    set last $start
    foreach row $rows {
        lassign $row t v
        if {$t < $start || $t > $final} {
            continue
        }
        if {abs($v - $settled) / abs($step) * 100.0 > $band} {
            set last $t
        }
    }
    return [list $error_pct [expr {($last - $start) * 1e9}]]
}

# BITSTREAM

proc measure::ones_density {bits} {
    set count 0
    foreach bit $bits {
        if {$bit ni {0 1}} {
            error "not a bit: '$bit'"
        }
        incr count $bit
    }
    if {[llength $bits] == 0} {
        error "no bits"
    }
    return [expr {double($count) / [llength $bits]}]
}

# SAMPLED RECORDS

# Linear interpolation in a time list by bisection, for long transient records.
proc measure::interpolate {times values time} {
    set last [expr {[llength $times] - 1}]
    if {$last < 0 || [llength $values] != $last + 1} {
        error "times and values differ in length"
    }
    if {$time < [lindex $times 0] || $time > [lindex $times $last]} {
        error "time $time is outside the record"
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Time average over [start, stop] by the trapezoid rule.
proc measure::average {times values start stop} {
    if {!($stop > $start)} {
        error "empty interval $start to $stop"
    }
    set sum 0.0
    set previous_time $start
    set previous_value [interpolate $times $values $start]
    foreach t $times v $values {
        if {$t <= $start} {
            continue
        }
        if {$t >= $stop} {
            break
        }
        set sum [expr {$sum + 0.5 * ($v + $previous_value) * ($t - $previous_time)}]
        set previous_time $t
        set previous_value $v
    }
    set v [interpolate $times $values $stop]
    set sum [expr {$sum + 0.5 * ($v + $previous_value) * ($stop - $previous_time)}]
    return [expr {$sum / ($stop - $start)}]
}

# First instant at which a record crosses a level upward, or "" if it never does.
proc measure::rise_time {times values level} {
    set previous_time ""
    foreach t $times v $values {
        if {$previous_time ne "" && $previous_value < $level && $v >= $level} {
            return [expr {$previous_time + ($level - $previous_value) * ($t - $previous_time) / ($v - $previous_value)}]
        }
        set previous_time $t
        set previous_value $v
    }
    return ""
}

# Logic levels at given instants, against half the supply.
proc measure::bits_at {times values instants vdd} {
    lmap instant $instants {
        expr {[interpolate $times $values $instant] > 0.5 * $vdd ? 1 : 0}
    }
}

# Value of the last simulated point at or before an instant, never interpolated.
proc measure::value_before {times values time} {
    set last [expr {[llength $times] - 1}]
    if {$last < 0 || [llength $values] != $last + 1} {
        error "times and values differ in length"
    }
    if {$time < [lindex $times 0]} {
        error "time $time is before the record"
    }
    set low 0
    set high $last
    if {[lindex $times $high] <= $time} {
        return [lindex $values $high]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [lindex $values $low]
}

# Every upward crossing of a level, as the time of the last point below it.
proc measure::rise_points {times values level} {
    set crossings {}
    set previous_time ""
    foreach t $times v $values {
        if {$previous_time ne "" && $previous_value < $level && $v >= $level} {
            lappend crossings $previous_time
        }
        set previous_time $t
        set previous_value $v
    }
    return $crossings
}

# Every downward crossing of a level, as the time of the last point above it.
proc measure::fall_points {times values level} {
    set crossings {}
    set previous_time ""
    foreach t $times v $values {
        if {$previous_time ne "" && $previous_value >= $level && $v < $level} {
            lappend crossings $previous_time
        }
        set previous_time $t
        set previous_value $v
    }
    return $crossings
}

# First simulated point at or after start that lies within band of target,
# or "" if none does.
proc measure::arrival {times values start target band} {
    foreach t $times v $values {
        if {$t >= $start && abs($v - $target) < $band} {
            return $t
        }
    }
    return ""
}

# Time from each strobe to the first simulated point at which the latch nodes
# stand apart by the level, or "" for a strobe that stays balanced through the
# window. Returns one entry a strobe.
proc measure::regeneration {times first second strobes level window} {
    if {[llength $first] != [llength $times] || [llength $second] != [llength $times]} {
        error "times and values differ in length"
    }
    if {!($level > 0) || !($window > 0)} {
        error "the level and the window must be positive"
    }
    set delays {}
    set index 0
    set count [llength $times]
    foreach strobe $strobes {
        while {$index < $count && [lindex $times $index] < $strobe} {
            incr index
        }
        set delay ""
        for {set k $index} {$k < $count} {incr k} {
            set t [lindex $times $k]
            if {$t > $strobe + $window} {
                break
            }
            if {abs([lindex $first $k] - [lindex $second $k]) >= $level} {
                set delay [expr {$t - $strobe}]
                break
            }
        }
        lappend delays $delay
    }
    return $delays
}

# LOOP CHECKS

proc measure::check_bits {bits} {
    foreach bit $bits {
        if {$bit ni {0 1}} {
            error "not a bit: '$bit'"
        }
    }
}

proc measure::rms {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum / [llength $values])}]
}

# Each integrator's step over a clock against the step that the loop equations
# give from the input, the bit of that clock and the capacitor ratios. v1 and v2
# are the differential outputs at the end of phase 2, one a clock, and bit k is
# the decision that drives the DAC in phase 2 of clock k. Stage 2 samples the
# output that stage 1 held from the clock before. Returns the rms error of
# each stage in percent of its rms predicted step.
proc measure::loop_error {v1 v2 bits input vref capacitors} {
    foreach key {cs1 ci1 cs2 cd2 ci2} {
        if {![dict exists $capacitors $key]} {
            error "capacitor $key is missing"
        }
        if {!([dict get $capacitors $key] > 0)} {
            error "capacitor $key must be positive"
        }
    }
    set count [llength $bits]
    if {[llength $v1] != $count || [llength $v2] != $count} {
        error "[llength $v1] and [llength $v2] outputs for $count bits"
    }
    if {$count < 3} {
        error "$count clocks are too few"
    }
    check_bits $bits
    foreach value [concat $v1 $v2 [list $input $vref]] {
        if {![string is double -strict $value]} {
            error "not a number: '$value'"
        }
    }
    dict with capacitors {}
    set errors1 {}
    set errors2 {}
    set steps1 {}
    set steps2 {}
    for {set k 1} {$k < $count} {incr k} {
        set feedback [expr {(2 * [lindex $bits $k] - 1) * $vref}]
        set predicted1 [expr {double($cs1) / $ci1 * ($input - $feedback)}]
        set predicted2 [expr {double($cs2) / $ci2 * [lindex $v1 [expr {$k - 1}]] - double($cd2) / $ci2 * $feedback}]
        set step1 [expr {[lindex $v1 $k] - [lindex $v1 [expr {$k - 1}]]}]
        set step2 [expr {[lindex $v2 $k] - [lindex $v2 [expr {$k - 1}]]}]
        lappend errors1 [expr {$step1 - $predicted1}]
        lappend errors2 [expr {$step2 - $predicted2}]
        lappend steps1 $predicted1
        lappend steps2 $predicted2
    }
    set result {}
    foreach errors [list $errors1 $errors2] steps [list $steps1 $steps2] {
        set scale [rms $steps]
        if {$scale == 0.0} {
            error "the loop equations predict no step"
        }
        lappend result [expr {100.0 * [rms $errors] / $scale}]
    }
    return $result
}

# Clocks whose bit disagrees with the sign of the comparator input, counting
# only inputs larger than the bound. Returns the count and the clocks judged.
proc measure::wrong_decisions {inputs bits bound} {
    if {[llength $inputs] != [llength $bits]} {
        error "[llength $inputs] inputs for [llength $bits] bits"
    }
    if {[llength $bits] == 0} {
        error "no bits"
    }
    if {!($bound >= 0)} {
        error "the bound must not be negative"
    }
    check_bits $bits
    set wrong 0
    set judged 0
    foreach input $inputs bit $bits {
        if {![string is double -strict $input]} {
            error "not a number: '$input'"
        }
        if {abs($input) <= $bound} {
            continue
        }
        incr judged
        if {($input > 0) != ($bit == 1)} {
            incr wrong
        }
    }
    return [list $wrong $judged]
}

proc measure::worst {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "not a number: '$value'"
        }
        if {$value > $worst} {
            set worst $value
        }
    }
    return $worst
}

# SEQUENCER LOG

# Reads the state lines of the co-simulated sequencer's log and returns the
# flops and output levels of the last one at or before the time, in ps.
proc measure::sequencer_state {path time} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set found ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string match check* $line]} {
            continue
        }
        if {![regexp {^state (\d+) ([01xz]+) ([01xz]+)$} $line -> at flops levels]} {
            error "$path:$number: not a known state line: '$line'"
        }
        if {$at <= $time} {
            set found [list $flops $levels]
        }
    }
    if {$found eq ""} {
        error "$path: no state at or before $time ps"
    }
    if {![regexp {^[01]+ [01]+$} $found]} {
        error "$path: the state at $time ps is unknown: $found"
    }
    return $found
}

# Limit of a geometrically settling sequence from its last three terms
# (Aitken's delta-squared), or the last term when it has stopped moving.
# A record whose last two steps are both within the tolerance is taken as
# settled; its ripple is not geometric, and extrapolating it would amplify noise.
proc measure::settled_value {values {tolerance 1e-9}} {
    if {[llength $values] < 3} {
        error "need three values to extrapolate, got [llength $values]"
    }
    if {$tolerance < 0} {
        error "tolerance must not be negative, got $tolerance"
    }
    lassign [lrange $values end-2 end] x0 x1 x2
    if {abs($x2 - $x1) < $tolerance && abs($x1 - $x0) < $tolerance} {
        return $x2
    }
    set denominator [expr {$x2 - 2.0 * $x1 + $x0}]
    if {abs($denominator) < 1e-12 || abs($x2 - $x1) < 1e-9} {
        return $x2
    }
    set ratio [expr {($x2 - $x1) / ($x1 - $x0)}]
    if {abs($ratio) >= 1.0} {
        error "sequence does not converge (ratio [format %.3f $ratio])"
    }
    return [expr {$x2 - ($x2 - $x1) * ($x2 - $x1) / $denominator}]
}

# WAKE-UP

# Largest error of held outputs at READY against their settled reset values,
# in V, with each output read at the instant given for READY. Each output is
# sampled at the same point of the clock in the eight clocks before it. The feedback DAC still kicks the held integrators every
# clock, so neighbouring samples are averaged before the settled value is
# extrapolated from the last three averages, and averages flat to half a
# millivolt stand as settled. What ripple is left counts as error at READY.
proc measure::wakeup_error {times outputs ready period} {
    if {[llength $outputs] == 0} {
        error "no outputs"
    }
    if {!([string is double -strict $ready] && [string is double -strict $period] && $period > 0)} {
        error "READY at '$ready' s with a clock of '$period' s"
    }
    set previous ""
    foreach time $times {
        if {![string is double -strict $time]} {
            error "not a time: '$time'"
        }
        if {$previous ne "" && $time < $previous} {
            error "time runs backwards at $time s"
        }
        set previous $time
    }
    if {[llength $times] < 2 || $ready - 8 * $period < [lindex $times 0] || $ready > [lindex $times end]} {
        error "the record does not hold the eight clocks before READY at $ready s"
    }

    set worst 0.0
    foreach values $outputs {
        if {[llength $values] != [llength $times]} {
            error "[llength $values] values for [llength $times] times"
        }
        foreach value $values {
            if {![string is double -strict $value] || [catch {expr {abs($value) < 1e3}} finite] || !$finite} {
                error "not a number: '$value'"
            }
        }
        set samples {}
        for {set back 8} {$back >= 1} {incr back -1} {
            lappend samples [interpolate $times $values [expr {$ready - $back * $period}]]
        }
        set averages {}
        foreach earlier [lrange $samples 0 end-1] later [lrange $samples 1 end] {
            lappend averages [expr {0.5 * ($earlier + $later)}]
        }
        set settled [settled_value $averages 0.5e-3]
        set error [expr {abs([interpolate $times $values $ready] - $settled)}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# COMMAND LINE

proc measure::main {script} {
    if {[catch {uplevel #0 $script} message]} {
        puts stderr "[file tail $::argv0]: $message"
        exit 1
    }
}
