source [file join [file dirname [info script]] .. tcl measure.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set period 195.3125e-9
set clocks_after_ready 200
set clocks_simulated 240
set points_per_clock 40
set restarts_allowed 20
set tolerances {{reltol=1e-3} {reltol=7e-4} {reltol=1.4e-3} {reltol=5e-4}}
set step [expr {$period / $points_per_clock}]

# Copies a SPICE file into the deck with its $ROOT includes expanded, because
# ngspice itself does not expand $ROOT.
proc inline {path root} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.include\s+\$ROOT/(\S+)} $line -> relative]} {
            lappend lines "* from $relative" [inline [file join $root $relative] $root]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# Nodes held by a source never take an initial condition
set driven {vdda vddd vssa vssd vref_s vwb_s clk_s inp_s inn_s pd_s}

# One segment of the run, from start (absolute) to the stop time. A segment
# after a restart takes every node from the state of the one before.
proc write_deck {path segment start stop state tolerance} {
    global env root period step driven
    set deck [open $path w]
    puts $deck "Tisma modulator at +0.25 FS DC, whole macro on transistors"
    puts $deck ".include $env(SIGNOFF_HEADER)"
    puts $deck ".include $env(SIGNOFF_NETLIST)"
    puts $deck [inline $root/spice/modulator.spice $root]
    puts $deck [inline $root/benches/macro_sources.spice $root]
    if {[dict size $state] == 0} {
        puts $deck [inline $root/benches/macro_clock.spice $root]
        set pd "PWL(0 {vdd} 100n {vdd} 100.2n 0)"
    } else {
        # A restart falls three quarters into a clock, while CLK is low
        set delay [expr {$period - fmod($start, $period)}]
        puts $deck "vclk clk_s 0 PULSE(0 {vdd} $delay 0.2n 0.2n 97.45625n $period)"
        puts $deck "rclk clk_s clk 50"
        set pd 0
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
    if {[dict size $state] == 0} {
        puts $deck ".ic v(charge_a)=0 v(charge_d)=0"
    } else {
        dict for {name value} $state {
            if {[regexp {^v\(([^#()]+)\)$} $name -> node] && $node ni $driven} {
                puts $deck ".ic v($node)=$value"
            }
        }
    }
    # Every node is saved, but only on a grid of 40 points a clock, so that a
    # stalled run can restart from its last full state.
    # reltol=1e-3 takes a third of the points a clock of 1e-4; the stalls it
    # brings are restarted, each segment with the next tolerance of the list.
    puts $deck ".options interp $tolerance"
    puts $deck ".control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all
tran $step [expr {$stop - $start}] 0 10n
wrdata [file dirname $path]/segment$segment.txt v(ready) v(xdut.d) v(charge_a) v(charge_d)
write [file dirname $path]/segment$segment.raw
.endc
.end"
    close $deck
}

measure::main {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set dir $env(SIGNOFF_DIR)
    set vdd $env(SIGNOFF_VDD)
    set stop [expr {$clocks_simulated * $period}]

    # SIMULATION, RESTARTED WHERE THE TIME STEP STALLS
    # SG13G2's MOS stops now and then with a time step too small, at random
    # clock edges. The run then restarts from the full state of the clock before.
    set segment 0
    set start 0.0
    set state {}
    set columns {time ready xdut.d charge_a charge_d}
    set recorded -1.0
    set record [dict create]
    foreach name $columns {
        dict set record $name {}
    }
    while 1 {
        set tolerance [lindex $tolerances [expr {$segment % [llength $tolerances]}]]
        write_deck $dir/modulator$segment.sp $segment $start $stop $state $tolerance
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
        if {!$stalled} {
            set restart $stop
        } else {
            set failed [expr {$start + $failed}]
            set restart [expr {(floor($failed / $period - 0.75) - 1 + 0.75) * $period}]
            if {$segment >= $restarts_allowed} {
                error "ngspice stalled more than $restarts_allowed times, last at [format %.4f [expr {$failed * 1e6}]] us"
            }
            # A stall within a clock of the segment's start repeats the segment
            # from the same state with the next tolerance.
            if {$restart <= $start + 0.5 * $step} {
                set restart $start
            } else {
                set header [measure::raw_header $dir/segment$segment.raw]
                set index [expr {round(($restart - $start) / $step)}]
                set point [measure::raw_point $header $index]
                if {abs([dict get $point time] + $start - $restart) > 1e-3 * $step} {
                    error "no saved point at the restart instant [format %.4f [expr {$restart * 1e6}]] us"
                }
                set state $point
            }
            puts stderr [format "segment %d stalled at %.4f us, restarting at %.4f us" \
                $segment [expr {$failed * 1e6}] [expr {$restart * 1e6}]]
        }
        file delete $dir/segment$segment.raw
        foreach time [dict get $waves time] ready [dict get $waves ready] d [dict get $waves xdut.d] \
            charge_a [dict get $waves charge_a] charge_d [dict get $waves charge_d] {
            set time [expr {$time + $start}]
            if {$time > $restart + 1e-3 * $step} {
                break
            }
            if {$time < $recorded + 0.5 * $step} {
                continue
            }
            set recorded $time
            foreach name $columns value [list $time $ready $d $charge_a $charge_d] {
                dict lappend record $name $value
            }
        }
        if {!$stalled} {
            break
        }
        set start $restart
        incr segment
    }
    set times [dict get $record time]
    if {[lindex $times end] < $stop - $step} {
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
    set instants {}
    for {set clock $first} {$clock < $last} {incr clock} {
        lappend instants [expr {($clock + 0.5) * $period}]
    }
    set bits [measure::bits_at $times [dict get $record xdut.d] $instants $vdd]
    set handle [open $dir/bitstream.txt w]
    puts $handle [join $bits \n]
    close $handle

    # SUPPLY POWER OVER THE SAME CLOCKS
    # Each charge node holds the supply's delivered charge over 10 nF, with its sign.
    set charge 0.0
    foreach name {charge_a charge_d} {
        set values [dict get $record $name]
        set charge [expr {$charge + [measure::interpolate $times $values [expr {$last * $period}]] \
            - [measure::interpolate $times $values [expr {$first * $period}]]}]
    }
    set current [expr {-$charge * 10e-9 / ($clocks_after_ready * $period)}]

    puts [format "ready_clock = %d" $first]
    puts [format "restarts = %d" $segment]
    puts [format "ones_density = %.4f" [measure::ones_density $bits]]
    puts [format "power_mw = %.4f" [expr {$current * $vdd * 1e3}]]
}
