source [file join [file dirname [info script]] .. tcl measure.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set period 195.3125e-9
set clocks_after_ready 200
set clocks_simulated 244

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

measure::main {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set dir $env(SIGNOFF_DIR)
    set vdd $env(SIGNOFF_VDD)
    set stop [expr {$clocks_simulated * $period}]

    # DECK
    set deck [open $dir/modulator.sp w]
    puts $deck "Tisma modulator at +0.25 FS DC, whole macro on transistors"
    puts $deck ".include $env(SIGNOFF_HEADER)"
    puts $deck ".include $env(SIGNOFF_NETLIST)"
    puts $deck [inline $root/spice/modulator.spice $root]
    puts $deck [inline $root/benches/macro_sources.spice $root]
    puts $deck [inline $root/benches/macro_clock.spice $root]
    puts $deck {
* INPUT AT +0.25 FS, POWER-DOWN RELEASED AT 100 NS
vinp inp_s 0 0.5
rinp inp_s inp 50
vinn inn_s 0 0.3
rinn inn_s inn 50
vpd pd_s 0 PWL(0 {vdd} 100n {vdd} 100.2n 0)
rpd pd_s pd 50
}
    puts $deck ".control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ready) v(xdut.d) i(vdda) i(vddd)
tran 0.5n $stop 0 1n
wrdata $dir/modulator.txt v(ready) v(xdut.d) i(vdda) i(vddd)
.endc
.end"
    close $deck

    # SIMULATION
    if {[catch {exec ngspice -b $dir/modulator.sp > $dir/ngspice.log 2>@1} message]} {
        error "ngspice failed, see $dir/ngspice.log: $message"
    }
    set log [open $dir/ngspice.log r]
    set text [read $log]
    close $log
    if {[regexp -line {^.*(Error|error:|Timestep too small|aborted).*$} $text line]} {
        error "ngspice reported: $line"
    }

    # BITSTREAM AFTER READY
    set waves [measure::read_waves $dir/modulator.txt]
    set times [dict get $waves time]
    set ready [measure::rise_time $times [dict get $waves ready] [expr {0.5 * $vdd}]]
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
    set bits [measure::bits_at $times [dict get $waves xdut.d] $instants $vdd]
    set handle [open $dir/bitstream.txt w]
    puts $handle [join $bits \n]
    close $handle

    # SUPPLY POWER OVER THE SAME CLOCKS
    set supply [lmap a [dict get $waves i(vdda)] d [dict get $waves i(vddd)] {expr {-($a + $d)}}]
    set current [measure::average $times $supply [expr {$first * $period}] [expr {$last * $period}]]

    puts [format "ready_clock = %d" $first]
    puts [format "ones_density = %.4f" [measure::ones_density $bits]]
    puts [format "power_mw = %.4f" [expr {$current * $vdd * 1e3}]]
}
