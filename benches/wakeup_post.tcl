source [file join [file dirname [info script]] .. tcl measure.tcl]

set period 195.3125e-9
set pd_falls 100e-9

measure::main {
    set dir $env(SIGNOFF_DIR)
    set vdd $env(SIGNOFF_VDD)
    set waves [measure::read_waves $dir/wakeup.txt]
    set times [dict get $waves time]

    # READY COUNT
    set ready [measure::rise_time $times [dict get $waves ready] [expr {0.5 * $vdd}]]
    if {$ready eq ""} {
        error "READY never rose"
    }
    set ready_clock [expr {int(ceil($ready / $period - 0.01))}]
    set first_clock [expr {int(ceil($pd_falls / $period))}]
    puts [format "ready_clocks = %d" [expr {$ready_clock - $first_clock + 1}]]

    # OUTPUTS AT READY AGAINST THEIR SETTLED RESET VALUES
    # Each output is sampled at the same point of the clock in the eight clocks
    # before READY. The feedback DAC still kicks the held integrators every clock,
    # so neighbouring samples are averaged before the settled value is extrapolated
    # from the last three averages; what ripple is left counts as error at READY.
    foreach stage {1 2} {
        set worst 0.0
        foreach side {p n} {
            set values [dict get $waves xdut.xcore.o$stage$side]
            set samples {}
            for {set back 8} {$back >= 1} {incr back -1} {
                lappend samples [measure::interpolate $times $values [expr {$ready - $back * $period}]]
            }
            set averages {}
            foreach earlier [lrange $samples 0 end-1] later [lrange $samples 1 end] {
                lappend averages [expr {0.5 * ($earlier + $later)}]
            }
            # Averages already flat to half a millivolt stand as settled
            set settled [measure::settled_value $averages 0.5e-3]
            set at_ready [measure::interpolate $times $values $ready]
            set error [expr {abs($at_ready - $settled) * 1e3}]
            if {$error > $worst} {
                set worst $error
            }
        }
        puts [format "ota${stage}_error_mv = %.3f" $worst]
    }
}
