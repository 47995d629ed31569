source [file join [file dirname [info script]] .. tcl measure.tcl]
source [file join [file dirname [info script]] macro.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set period $macro::period
set clocks_after_ready 200
set clocks_to_ready 60                   ;# READY rises at clock 57 of the run (READY_CLOCK in rtl/sequencer.sv)
set clocks_simulated [expr {$clocks_after_ready + $clocks_to_ready}]
set segment_clocks 8
set restarts_allowed 20                 ;# two and a half times the most stalls seen in a run (8, at ss_cold and ff_hot in CI)
set tolerances {{reltol=1e-3} {reltol=7e-4} {reltol=1.4e-3} {reltol=5e-4}}
set input 0.2                          ;# differential, +0.25 FS
set capacitors {cs1 12 ci1 72 cs2 3 cd2 1 ci2 6}
set decision_bound 2e-3                ;# V at OTA2's output, well above the comparator's offset
set sequencer_clocks 66                 ;# eight clocks after READY
set sequencer_tolerances {reltol=1e-4 reltol=7e-5 reltol=5e-5}
set powerdown_release 100e-9
set strobe_marks {}                    ;# s after CLK rises, each a breakpoint
set breakpoints 1
set regeneration_window 10e-9          ;# the comparator's decision budget at ss_cold

set sequencer_outputs $macro::sequencer_outputs
set vvp $root/build/rtl/sequencer.vvp

# Nodes held by a source or a bridge never take an initial condition
set driven {vdda vddd vssa vssd vddd_bridge vref_s vwb_s clk_s inp_s inn_s pd_s}
foreach name $sequencer_outputs {
    lappend driven seq_$name
}

# One segment of the run, from start (absolute) to the stop time. A segment
# after the first takes every node and the sequencer's flops from a simulated
# point of the one before.
proc write_deck {path segment start stop state tolerance} {
    global env root period driven
    set deck [open $path w]
    puts $deck "Tisma modulator at +0.25 FS DC, analog core on transistors, sequencer in Icarus"
    puts $deck ".include $env(SIGNOFF_HEADER)"
    puts $deck ".include $env(SIGNOFF_NETLIST)"
    puts $deck [macro::inline $root/spice/modulator.spice $root]
    # Each segment starts from a simulated or a DC point at the full levels
    puts $deck ".param ramp_from=1"
    puts $deck [macro::inline $root/benches/macro_sources.spice $root {^(\* MACRO|xdut )}]
    puts $deck "xdut inp inn vref vwb ibias clk d pda pdab en rst rstb vdda vssa vddd vssd modulator_core"
    puts $deck "vbridge vddd_bridge 0 {vdd}"
    if {$start == 0} {
        puts $deck [macro::inline $root/benches/macro_clock.spice $root]
        set pd "PWL(0 {vdd} 100n {vdd} 100.2n 0)"
        puts $deck [macro::sequencer_lines $::vvp $::dir/sequencer$segment.log $::vdd $macro::powerdown_levels "" vddd_bridge]
    } else {
        # A segment starts while CLK is low
        set delay [expr {$period - fmod($start, $period)}]
        puts $deck "vclk clk_s 0 PULSE(0 {vdd} $delay 0.2n 0.2n 97.45625n $period)"
        puts $deck "rclk clk_s clk 50"
        set pd 0
        puts $deck [macro::sequencer_lines $::vvp $::dir/sequencer$segment.log $::vdd [dict get $state levels] \
            [dict get $state flops] vddd_bridge]
    }
    if {[llength $::strobe_marks] > 0} {
        set delay [expr {$start == 0 ? 0 : $period - fmod($start, $period)}]
        set corners {0 0}
        set level 0
        foreach mark $::strobe_marks {
            set level [expr {1 - $level}]
            lappend corners $mark $level
        }
        lappend corners $period 0
        puts $deck "* BREAKPOINTS THROUGH THE COMPARATOR'S REGENERATION"
        puts $deck "vmarks marks 0 PWL([join $corners { }]) r=0 td=$delay"
        puts $deck "rmarks marks 0 1k"
    }
    puts $deck "
* INPUT AT +0.25 FS, POWER-DOWN RELEASED AT 100 NS
vinp inp_s 0 0.5
rinp inp_s inp 50
vinn inn_s 0 0.3
rinn inn_s inn 50
vpd pd_s 0 $pd
rpd pd_s pd 50

* SUPPLY CHARGE, INTEGRATED ON EVERY TIME STEP
fcharge_a 0 charge_a vdda 1
ccharge_a charge_a 0 10n
fcharge_d 0 charge_d vddd 1
ccharge_d charge_d 0 10n"
    if {$start == 0} {
        puts $deck ".ic v(charge_a)=0 v(charge_d)=0"
    } else {
        dict for {name value} [dict get $state nodes] {
            if {[regexp {^v\(([^#()]+)\)$} $name -> node] && $node ni $driven} {
                puts $deck ".ic v($node)=$value"
            }
        }
    }
    # Every node is saved at every simulated point, so that the segment's last
    # point, or any point before a stall, can start the next segment.
    # d_cosim would cut trtol to 1 and more than double the points a clock
    puts $deck ".options $tolerance xtrtol=7"
    puts $deck ".control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all
tran [expr {$period / 40}] [expr {$stop - $start}] 0 10n
wrdata [file dirname $path]/segment$segment.txt v(clk) v(d) v(xdut.strobe) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.xcomparator.xp) v(xdut.xcomparator.xn) v(xdut.phi2e) v(charge_a) v(charge_d) [lmap name $::sequencer_outputs {string cat v($name)}]
write [file dirname $path]/segment$segment.raw
.endc
.end"
    close $deck
}

# The last simulated point of a raw file at or before an instant
proc raw_state {path time} {
    set header [measure::raw_header $path]
    set names [dict get $header names]
    set column [lsearch -exact $names time]
    if {$column != 0} {
        error "$path: time is not the first vector"
    }
    set low 0
    set high [expr {[dict get $header points] - 1}]
    if {$high < 0} {
        error "$path: no points"
    }
    if {[dict get [measure::raw_point $header 0] time] > $time} {
        error "$path: no point at or before $time s"
    }
    while {$high > $low} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[dict get [measure::raw_point $header $middle] time] <= $time} {
            set low $middle
        } else {
            set high [expr {$middle - 1}]
        }
    }
    return [measure::raw_point $header $low]
}

# Nodes furthest outside the rails at the last point of a stalled segment,
# where floating nodes show. The sampler's boosted nodes, the models' internal
# nodes and the bench's charge integrators are not listed.
proc off_rails {path} {
    global vdd
    if {[catch {measure::raw_header $path} header] || [dict get $header points] == 0} {
        return ""
    }
    set point [measure::raw_point $header [expr {[dict get $header points] - 1}]]
    set outside {}
    dict for {name value} $point {
        if {[regexp {^v\((.+)\)$} $name -> node] && ![string match *#* $node] \
            && ![string match *xsampler* $node] && ![string match charge_* $node]} {
            set beyond [expr {max(-$value, $value - $vdd)}]
            if {$beyond > 0.1} {
                lappend outside [list $node $value $beyond]
            }
        }
    }
    set words [lmap entry [lrange [lsort -real -decreasing -index 2 $outside] 0 4] {
        format "%s %.3f V" [lindex $entry 0] [lindex $entry 1]
    }]
    return [expr {[llength $words] ? ", off the rails: [join $words {, }]" : ""}]
}

# The sequencer's own supply current and READY from its transistors, with D
# replaying the recorded bits. READY must rise on the same clock as in the
# co-simulated sequencer, or a flop of one of them slipped, and the run fails.
# A stall is retried with the next tolerance of the list and fails the run
# when every one has stalled. Each tolerance of the list raised READY on the
# same clock at tt, ss_cold and ff_hot wherever it ran through, and a tighter
# one does not cure a stall but moves it (5e-5 and 2e-5 stalled at clock 29
# at ss_cold, where 1e-4 and 7e-5 ran through). Nothing looser is tried,
# because reltol=1e-3 raised READY four clocks late at ss_cold.
proc sequencer_check {bits ready_clock} {
    global sequencer_tolerances
    foreach tolerance $sequencer_tolerances {
        set result [sequencer_run $bits $tolerance]
        if {$result ne ""} {
            lassign $result current ready
            set clocks [clocks_to_ready $ready]
            if {$clocks != $ready_clock} {
                error "the sequencer on transistors raised READY $clocks clocks after PD fell ($tolerance),\
                    the co-simulated sequencer $ready_clock clocks after (see $::dir/sequencer_current.log)"
            }
            return [list $current $clocks]
        }
        puts stderr "the sequencer's transistor deck stalled with $tolerance"
    }
    error "the sequencer's transistor deck stalled with every tolerance of $sequencer_tolerances"
}

# Clock edges from the first after PD falls to the one that raised READY
proc clocks_to_ready {ready} {
    expr {int(floor($ready / $::period)) - int(ceil($::powerdown_release / $::period)) + 1}
}

proc sequencer_run {bits tolerance} {
    global env root dir period vdd sequencer_clocks
    set points {}
    set time [expr {($sequencer_clocks - [llength $bits]) * $period}]
    foreach bit $bits {
        set level [expr {$bit ? $vdd : 0}]
        lappend points [format %.6e [expr {$time + 25e-9}]] $level [format %.6e [expr {$time + 25.2e-9}]] $level
        set time [expr {$time + $period}]
    }
    set sources "vclk clk 0 PULSE(0 {vdd} 0 0.2n 0.2n 97.45625n $period)
vpd pd 0 PWL(0 {vdd} 100n {vdd} 100.2n 0)
vd d 0 PWL(0 0 [join $points { }])"
    set result [macro::sequencer_deck $dir/sequencer_current.sp $root $env(SIGNOFF_HEADER) $vdd \
        "supply current after READY" $sources [expr {$sequencer_clocks * $period}] \
        [expr {($sequencer_clocks - 8) * $period}] [expr {$sequencer_clocks * $period}] $tolerance]
    if {$result eq ""} {
        return ""
    }
    if {[dict get $result ready] eq ""} {
        error "READY never rose in the sequencer's current deck (see $dir/sequencer_current.log)"
    }
    return [list [dict get $result current] [dict get $result ready]]
}

# The whole run in segments. Returns the record and the run's counts.
proc simulate {} {
    global period segment_clocks tolerances sequencer_outputs strobe_marks breakpoints restarts_allowed vdd dir stop

    # SIMULATION IN SEGMENTS
    # Each segment ends three quarters into a clock, while CLK is low. SG13G2's
    # MOS stops now and then with a time step too small; the run then restarts
    # from the last simulated point three quarters into a clock at least one
    # clock before the stall, or repeats the segment with the next tolerance.
    set segment 0
    set restarts 0
    set repeats 0
    set start 0.0
    set state {}
    set columns [list time clk d xdut.strobe xdut.o1p xdut.o1n xdut.o2p xdut.o2n xdut.xcomparator.xp xdut.xcomparator.xn \
        xdut.phi2e charge_a charge_d {*}$sequencer_outputs]
    set record [dict create]
    foreach name $columns {
        dict set record $name {}
    }
    set points 0
    set tolerance_index 0
    while 1 {
        set boundary [expr {(floor(($start / $period - 0.75) / $segment_clocks + 1e-6) + 1) * $segment_clocks + 0.75}]
        set target [expr {min($boundary * $period, $stop)}]
        if {$target - $start < $period} {
            set target [expr {min(($boundary + $segment_clocks) * $period, $stop)}]
        }
        set tolerance [lindex $tolerances [expr {$tolerance_index % [llength $tolerances]}]]
        write_deck $dir/modulator$segment.sp $segment $start $target $state $tolerance
        catch {exec ngspice -b $dir/modulator$segment.sp > $dir/ngspice$segment.log 2>@1}
        set handle [open $dir/ngspice$segment.log r]
        set text [read $handle]
        close $handle
        set stalled [regexp {Timestep too small; time = ([0-9.eE+-]+)} $text -> failed]
        if {!$stalled && [regexp {Timestep too small; initial timepoint} $text]} {
            set stalled 1
            set failed 0.0
        }
        if {!$stalled && [regexp -line {^.*(Error|error:|aborted).*$} $text line]} {
            error "ngspice reported: $line (see $dir/ngspice$segment.log)"
        }
        if {[catch {measure::read_waves $dir/segment$segment.txt} waves]} {
            if {!$stalled} {
                error $waves
            }
            set waves [dict create]
            foreach name $columns {
                dict set waves $name {}
            }
        }

        # RESTORED SEQUENCER
        # A segment after the first must come up with its saved flops and outputs.
        if {$start > 0} {
            set log $dir/sequencer$segment.log
            set handle [open $log r]
            set check [lsearch -inline -glob [split [read $handle] \n] {check *}]
            close $handle
            if {![regexp {^check \d+ (\S+) (\S+) (\S+)$} $check -> flops levels outputs] \
                || $flops ne [dict get $state flops] || $levels ne [dict get $state levels] \
                || ![regexp {^0+$} $outputs]} {
                error "segment $segment: the sequencer came back as '$check', saved [dict get $state flops] [dict get $state levels]"
            }
            set times [dict get $waves time]
            if {[llength $times] > 0 && [lindex $times end] > 1e-9} {
                foreach name $sequencer_outputs level [split $levels ""] {
                    set volts [measure::value_before $times [dict get $waves $name] 1e-9]
                    if {abs($volts - $level * $vdd) > 0.1 * $vdd} {
                        error "segment $segment: $name is at $volts V after the restart, saved $level"
                    }
                }
            }
        }

        if {!$stalled} {
            set reached $target
        } else {
            set failed [expr {$start + $failed}]
            set reached [expr {(floor($failed / $period - 0.75) - 1 + 0.75) * $period}]
            puts stderr [format "segment %d (%s) stalled at %.4f us%s" $segment $tolerance [expr {$failed * 1e6}] \
                [off_rails $dir/segment$segment.raw]]
        }
        if {$reached <= $start + 0.5 * $period} {
            set reached $start
        }
        set next {}
        if {$reached > $start} {
            set point [raw_state $dir/segment$segment.raw [expr {$reached - $start + 1e-15}]]
            set reached [expr {$start + [dict get $point time]}]
            set phase [expr {fmod($reached, $period) / $period}]
            if {$reached < $stop - 1e-12 && ($phase < 0.55 || $phase > 0.95)} {
                error "segment $segment: the restart point at [format %.4f [expr {$reached * 1e6}]] us is not in the low half of CLK"
            }
            set sequencer [measure::sequencer_state $dir/sequencer$segment.log \
                [expr {round(($reached - $start) * 1e12)}]]
            set next [dict create nodes $point flops [lindex $sequencer 0] levels [lindex $sequencer 1]]
        }
        file delete $dir/segment$segment.raw

        set count 0
        set waves_times [dict get $waves time]
        foreach time $waves_times {
            set time [expr {$time + $start}]
            if {$time > $reached + 1e-15} {
                break
            }
            if {$count > 0 || [llength [dict get $record time]] == 0} {
                dict lappend record time $time
                foreach name [lrange $columns 1 end] {
                    dict lappend record $name [lindex [dict get $waves $name] $count]
                }
            }
            incr count
        }
        incr points [expr {max($count - 1, 0)}]

        if {!$stalled && $reached >= $stop - 1e-12} {
            break
        }

        # STROBE BREAKPOINTS
        # With gear a step longer than the latch's regeneration can hold the
        # comparator balanced, so every segment after the first gets a
        # breakpoint every 0.5 ns from 1 ns before the strobe to 4 ns after it,
        # placed by the first strobes of the run.
        set delays {}
        if {[llength $strobe_marks] == 0} {
            foreach strobe [measure::rise_points [dict get $record time] [dict get $record xdut.strobe] [expr {0.5 * $vdd}]] {
                lappend delays [expr {$strobe - floor($strobe / $period) * $period}]
            }
        }
        if {[llength $delays] >= 3 && $breakpoints} {
            set strobe_delay [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
            set strobe_marks {}
            for {set mark -2} {$mark <= 8} {incr mark} {
                lappend strobe_marks [format %.4e [expr {$strobe_delay + 0.5e-9 * $mark}]]
            }
        }
        if {$stalled} {
            incr restarts
            if {$restarts > $restarts_allowed} {
                error "ngspice stalled more than $restarts_allowed times, last at [format %.4f [expr {$failed * 1e6}]] us"
            }
        }
        if {$reached > $start} {
            set state $next
            set start $reached
            set tolerance_index 0
        } else {
            incr repeats
            incr tolerance_index
        }
        incr segment
    }
    return [dict create record $record restarts $restarts repeats $repeats segments [expr {$segment + 1}] \
        points $points strobe_marks $strobe_marks]
}

# The record and counts go to the run folder, so that the figures can be
# taken again without the simulation (modulator.tcl -analyse).
proc save_run {dir run} {
    set record [dict get $run record]
    set names [dict keys $record]
    set handle [open $dir/record.txt w]
    puts $handle [join $names " "]
    set columns [dict values $record]
    set count [llength [lindex $columns 0]]
    for {set index 0} {$index < $count} {incr index} {
        puts $handle [join [lmap column $columns {lindex $column $index}] " "]
    }
    close $handle
    set handle [open $dir/run.txt w]
    dict for {name value} $run {
        if {$name ne "record"} {
            puts $handle [list $name $value]
        }
    }
    close $handle
}

proc load_run {dir} {
    set run [dict create record [measure::read_waves $dir/record.txt]]
    set handle [open $dir/run.txt r]
    foreach line [split [read $handle] \n] {
        if {[llength $line] == 2} {
            dict set run {*}$line
        }
    }
    close $handle
    return $run
}

measure::main {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VREF} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    # A shorter run, one without the strobe breakpoints, or one at a single
    # tolerance, while designing
    set analyse 0
    foreach argument $argv {
        if {$argument eq "-no-breakpoints"} {
            set breakpoints 0
        } elseif {$argument eq "-analyse"} {
            set analyse 1
        } elseif {[string match -tolerance=* $argument]} {
            set tolerances [list [string range $argument 11 end]]
        } elseif {[string is integer -strict $argument] && $argument > 0} {
            set clocks_after_ready $argument
            set clocks_simulated [expr {$clocks_after_ready + $clocks_to_ready}]
        } else {
            error "usage: modulator.tcl ?CLOCKS_AFTER_READY? ?-no-breakpoints? ?-analyse? ?-tolerance=OPTIONS?"
        }
    }
    if {![file exists $vvp]} {
        error "$vvp: no such file (run make)"
    }
    set dir $env(SIGNOFF_DIR)
    set vdd $env(SIGNOFF_VDD)
    set vref $env(SIGNOFF_VREF)
    set stop [expr {$clocks_simulated * $period}]

    # SIMULATION, OR THE RECORD OF AN EARLIER ONE
    if {$analyse} {
        set run [load_run $dir]
        set strobe_marks [dict get $run strobe_marks]
    } else {
        set run [simulate]
        save_run $dir $run
    }
    dict with run {}
    if {[llength $strobe_marks] == 0 && $breakpoints} {
        error "no strobe placed the breakpoints"
    }
    set times [dict get $record time]
    if {[lindex $times end] < $stop - 1e-12} {
        error "the record ends at [lindex $times end] s, before $stop s"
    }

    # BITSTREAM AFTER READY
    set ready [measure::rise_time $times [dict get $record ready] [expr {0.5 * $vdd}]]
    if {$ready eq ""} {
        error "READY never rose in $clocks_simulated clocks"
    }
    set first [expr {int(ceil($ready / $period))}]
    set last [expr {$first + $clocks_after_ready}]
    if {$last * $period > $stop} {
        error "READY rose at [format %.3f [expr {$ready * 1e6}]] us, too late for $clocks_after_ready clocks"
    }
    # Each integrator is read at the last simulated point before PHI2E starts
    # to fall, which at ss_cold is after the next CLK edge. Halfway down the
    # edge the virtual-ground switches are already injecting their charge, and
    # a reading there put 2 % of error on stage 2 at ss_cold.
    set phase2_ends [measure::fall_points $times [dict get $record xdut.phi2e] [expr {0.9 * $vdd}]]
    set bits {}
    set ends1 {}
    set ends2 {}
    for {set clock $first} {$clock < $last} {incr clock} {
        set volts [measure::value_before $times [dict get $record d] [expr {($clock + 0.5) * $period}]]
        lappend bits [expr {$volts > 0.5 * $vdd ? 1 : 0}]
        set end ""
        foreach fall $phase2_ends {
            if {$fall > ($clock + 0.5) * $period} {
                set end $fall
                break
            }
        }
        if {$end eq "" || $end > ($clock + 1.25) * $period} {
            error "phase 2 of clock $clock has no end"
        }
        foreach stage {1 2} {
            lappend ends$stage [expr {[measure::value_before $times [dict get $record xdut.o${stage}p] $end] \
                - [measure::value_before $times [dict get $record xdut.o${stage}n] $end]}]
        }
    }
    set handle [open $dir/bitstream.txt w]
    puts $handle [join $bits \n]
    close $handle

    # DECISIONS AGAINST THE COMPARATOR INPUT
    # OTA2's output is read at the last simulated point before STROBE crosses
    # half the supply in each clock.
    set strobes [measure::rise_points $times [dict get $record xdut.strobe] [expr {0.5 * $vdd}]]
    set inputs {}
    set strobes_used {}
    set clock $first
    foreach strobe $strobes {
        set index [expr {int(floor($strobe / $period))}]
        if {$index < $first || $index >= $last} {
            continue
        }
        if {$index != $clock} {
            error "no strobe in clock $clock"
        }
        lappend strobes_used $strobe
        lappend inputs [expr {[measure::value_before $times [dict get $record xdut.o2p] $strobe] \
            - [measure::value_before $times [dict get $record xdut.o2n] $strobe]}]
        incr clock
    }
    if {$clock != $last} {
        error "strobes found in [expr {$clock - $first}] of $clocks_after_ready clocks"
    }
    lassign [measure::wrong_decisions $inputs $bits $decision_bound] wrong judged

    # Time from each strobe to D where the bit changes, a held latch shows here
    set decision 0.0
    set previous [lindex $bits 0]
    foreach strobe [lrange $strobes_used 1 end] bit [lrange $bits 1 end] {
        if {$bit != $previous} {
            set arrived [measure::arrival $times [dict get $record d] $strobe [expr {$bit * $vdd}] [expr {0.5 * $vdd}]]
            if {$arrived eq ""} {
                error "D never took the bit of the strobe at [format %.4f [expr {$strobe * 1e6}]] us"
            }
            set decision [expr {max($decision, $arrived - $strobe)}]
        }
        set previous $bit
    }

    # LATCH REGENERATION
    # A strobe whose latch nodes have not parted by half the supply within the
    # comparator's budget was held balanced by the integration.
    set regeneration [measure::regeneration $times [dict get $record xdut.xcomparator.xp] \
        [dict get $record xdut.xcomparator.xn] $strobes_used [expr {0.5 * $vdd}] $regeneration_window]
    set unresolved [llength [lsearch -all -exact $regeneration ""]]
    set resolved [lsearch -all -inline -not -exact $regeneration ""]
    set slowest [expr {[llength $resolved] ? [tcl::mathfunc::max {*}$resolved] : 0.0}]

    # LOOP STEPS AGAINST THE LOOP EQUATIONS
    lassign [measure::loop_error $ends1 $ends2 $bits $input $vref $capacitors] error1 error2

    # SUPPLY POWER OVER THE SAME CLOCKS
    # Each charge node holds the supply's delivered charge over 10 nF, with its sign.
    set charge 0.0
    foreach name {charge_a charge_d} {
        set values [dict get $record $name]
        set charge [expr {$charge + [measure::value_before $times $values [expr {$last * $period}]] \
            - [measure::value_before $times $values [expr {$first * $period}]]}]
    }
    set current [expr {-$charge * 10e-9 / ($clocks_after_ready * $period)}]
    lassign [sequencer_check [lrange $bits 0 [expr {$sequencer_clocks - $first - 1}]] [clocks_to_ready $ready]] \
        sequencer ready_clocks

    # OTA OUTPUTS AT READY
    # The held outputs are read at the CLK edge that raises READY. The
    # co-simulated flops switch RST and READY within picoseconds of that edge,
    # and RST's edge kicks both outputs by 3 to 5 mV before the bench's READY
    # crosses half the supply, so a reading at that crossing would hold the
    # release and not the reset value. That kick is printed beside them.
    set release [expr {floor($ready / $period) * $period}]
    foreach stage {1 2} {
        set outputs [list [dict get $record xdut.o${stage}p] [dict get $record xdut.o${stage}n]]
        set held$stage [expr {[measure::wakeup_error $times $outputs $release $period] * 1e3}]
        set kicked$stage [expr {[measure::wakeup_error $times $outputs $ready $period] * 1e3}]
    }

    set span [expr {($stop - 0.0) / $period}]
    puts [format "first_clock_after_ready = %d" $first]
    puts [format "ready_clocks = %d" $ready_clocks]
    puts [format "ota1_error_mv = %.3f" $held1]
    puts [format "ota2_error_mv = %.3f" $held2]
    puts [format "ota1_error_at_ready_crossing_mv = %.3f" $kicked1]
    puts [format "ota2_error_at_ready_crossing_mv = %.3f" $kicked2]
    puts [format "restarts = %d" $restarts]
    puts [format "restarts_allowed = %d" $restarts_allowed]
    puts [format "repeats = %d" $repeats]
    puts [format "segments = %d" $segments]
    puts [format "points_per_clock = %.0f" [expr {$points / $span}]]
    puts [format "ones_density = %.4f" [measure::ones_density $bits]]
    puts [format "core_power_mw = %.4f" [expr {$current * $vdd * 1e3}]]
    puts [format "sequencer_ua = %.3f" [expr {$sequencer * 1e6}]]
    puts [format "power_mw = %.4f" [expr {($current + $sequencer) * $vdd * 1e3}]]
    puts [format "breakpoints = %d" [expr {[llength $strobe_marks] > 0}]]
    puts [format "strobe_ns = %.2f" [expr {fmod([lindex $strobes_used 0], $period) * 1e9}]]
    puts [format "unresolved_strobes = %d" $unresolved]
    puts [format "regeneration_ns = %.2f" [expr {$slowest * 1e9}]]
    puts [format "decisions_judged = %d" $judged]
    puts [format "wrong_decisions = %d" $wrong]
    puts [format "decision_ns = %.2f" [expr {$decision * 1e9}]]
    puts [format "loop_error_stage1_pct = %.3f" $error1]
    puts [format "loop_error_stage2_pct = %.3f" $error2]
    puts [format "loop_error_pct = %.3f" [measure::worst [list $error1 $error2]]]
}
