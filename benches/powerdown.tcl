source [file join [file dirname [info script]] .. tcl measure.tcl]
source [file join [file dirname [info script]] macro.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set period $macro::period
set vvp $root/build/rtl/sequencer.vvp
set core_inputs {pda pdab en rst rstb}   ;# sequencer outputs in the core's port order

# BENCH SETTINGS
# Each case names its PD rise and, with the clock stopped, the time of the
# last CLK fall ("" holds CLK high from the last rise). awake is the instant
# at which the analog power-down is read before PD rises.
set modes {
    running {
        cases {at_clk_fall 1.6602e-6 {} in_phase1 1.6125e-6 {}}
        clock run
        awake 1.6e-6
        awake_name pda_awake_v
        stop 4.296875e-6
        windows {{2.734375e-6 3.515625e-6} {3.515625e-6 4.296875e-6}}
        step 1e-9
    }
    stopped {
        cases {at_clk_fall 1.4648e-6 1464.8438e-9 in_phase1 1.4176e-6 {}}
        clock stopped
        awake 1.4e-6
        awake_name pda_before_v
        stop 3.5e-6
        windows {{2.5e-6 3e-6} {3e-6 3.5e-6}}
        step 2e-9
    }
}

# CLK with the clock running, or eight cycles and then held
proc clock_source {kind fall} {
    global period
    if {$kind eq "run"} {
        return "PULSE(0 {vdd} 0 0.2n 0.2n 97.45625n $period)"
    }
    set points {0 0}
    for {set cycle 0} {$cycle < 8} {incr cycle} {
        set rise [expr {$cycle * $period}]
        if {$cycle > 0} {
            lappend points [format %.4fn [expr {$rise * 1e9}]] 0
        }
        lappend points [format %.4fn [expr {($rise + 0.2e-9) * 1e9}]] {{vdd}}
        if {$cycle < 7} {
            set low [expr {$rise + 0.5 * $period}]
            lappend points [format %.4fn [expr {$low * 1e9}]] {{vdd}} [format %.4fn [expr {($low + 0.2e-9) * 1e9}]] 0
        }
    }
    if {$fall ne ""} {
        lappend points [format %.4fn [expr {$fall * 1e9}]] {{vdd}} [format %.4fn [expr {($fall + 0.2e-9) * 1e9}]] 0
    }
    return "PWL([join $points { }])"
}

# PD ramps with the supplies in the core's deck and starts high in the
# sequencer's, whose supply is constant
proc pd_source {rise start} {
    return "PWL(0 $start 20n {vdd} 100n {vdd} 100.2n 0 [format %.4fn [expr {$rise * 1e9}]] 0 [format %.4fn [expr {$rise * 1e9 + 0.2}]] {vdd})"
}

# CORE DECK
# The analog core on transistors and the sequencer in Icarus. Every source
# ramps up from 0 V over 20 ns with PD high, as in the whole-macro decks, and
# the bridge cells between Icarus and the core ramp with them from a supply of
# their own, outside the measured current. Each sequencer output reaches the
# core through a 0 V source, because the current the core draws from a high
# output comes from VDDD in the macro but from the bridge supply here.
proc write_core_deck {path case rise clock} {
    global env root vvp vdd settings core_inputs
    set deck [open $path w]
    puts $deck "Tisma power-down current, $case, analog core on transistors, sequencer in Icarus"
    puts $deck ".include $env(SIGNOFF_HEADER)"
    puts $deck ".include $env(SIGNOFF_NETLIST)"
    puts $deck [macro::inline $root/spice/modulator.spice $root]
    puts $deck ".param ramp_from=0"
    puts $deck [macro::inline $root/benches/macro_sources.spice $root {^(\* MACRO|xdut )}]
    puts $deck "xdut inp inn vref vwb ibias clk d [lmap name $core_inputs {string cat ${name}_core}] vdda vssa vddd vssd modulator_core"
    foreach name $core_inputs {
        puts $deck "vload_$name $name ${name}_core 0"
    }
    puts $deck "vbridge vddd_bridge 0 PWL(0 0 20n {vdd})"
    puts $deck [macro::sequencer_lines $vvp [file dirname $path]/sequencer_$case.log $vdd $macro::powerdown_levels \
        "" vddd_bridge]
    puts $deck "
* CLOCK, INPUT AT +0.25 FS AND PD
vclk clk_s 0 $clock
rclk clk_s clk 50
vinp inp_s 0 PWL(0 0 20n 0.5)
rinp inp_s inp 50
vinn inn_s 0 PWL(0 0 20n 0.3)
rinn inn_s inn 50
vpd pd_s 0 [pd_source $rise 0]
rpd pd_s pd 50"

    # d_cosim would cut trtol to 1 and take far more points than the deck
    # with the transistor sequencer did
    puts $deck ".options method=gear reltol=1e-4 xtrtol=7"

    set measures [list "meas tran pda_awake find v(pda) at=[dict get $settings awake]" \
        "meas tran phi1_at_pd find v(xdut.phi1) at=$rise" \
        "meas tran pd_rise when v(pd)=0.5 rise=1 td=1u"]
    set index 0
    foreach window [dict get $settings windows] {
        lassign $window from to
        lappend measures "meas tran idda$index avg i(vdda) from=$from to=$to" \
            "meas tran iddd$index avg i(vddd) from=$from to=$to"
        foreach name $core_inputs {
            lappend measures "meas tran load_$name$index avg i(vload_$name) from=$from to=$to"
        }
        incr index
    }
    foreach name [concat d $core_inputs] {
        lappend measures "meas tran ${name}_from find v($name) at=$from" "meas tran ${name}_to find v($name) at=$to"
    }
    set names [lmap line $measures {lindex $line 2}]
    set saved [concat {i(vdda) i(vddd) v(xdut.phi1) v(pd) v(d)} [lmap name $core_inputs {string cat "i(vload_$name) v($name)"}]]
    puts $deck ".control
set num_threads=1
save [join $saved]
tran 0.5n [dict get $settings stop] 0 [dict get $settings step]
[join [lmap name $names {string cat "let $name = 1e9"}] \n]
[join $measures \n]
[join [lmap name $names {string cat "echo \"measured $name \$&$name\""}] \n]
.endc
.end"
    close $deck
    return $names
}

# Values echoed by the core deck; a missing or unmeasured value fails the case
proc read_measures {log names} {
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {[regexp -line {^.*(Timestep too small|[Ee]rror|aborted).*$} $text line]} {
        error "ngspice reported: $line (see $log)"
    }
    set values [dict create]
    foreach name $names {
        if {![regexp -line "^measured $name (\\S+)$" $text -> value] || ![string is double -strict $value] \
            || abs($value) > 1e8} {
            error "$name was not measured (see $log)"
        }
        dict set values $name $value
    }
    return $values
}

# Supply current of one case in each window, in A: the core's supplies, the
# current the core draws from the sequencer's high outputs, and the sequencer's
# own deck over the last window
proc run_case {case rise fall} {
    global env root dir vdd settings core_inputs
    set clock [clock_source [dict get $settings clock] $fall]
    set names [write_core_deck $dir/core_$case.sp $case $rise $clock]
    catch {exec ngspice -b $dir/core_$case.sp > $dir/core_$case.log 2>@1}
    set core [read_measures $dir/core_$case.log $names]
    if {[dict get $core pd_rise] < 1e-6} {
        error "case $case: PD rose at [dict get $core pd_rise] s"
    }
    foreach name [concat d $core_inputs] {
        if {abs([dict get $core ${name}_to] - [dict get $core ${name}_from]) > 0.1 * $vdd} {
            error "case $case: $name moved in the window, from [dict get $core ${name}_from] to [dict get $core ${name}_to] V"
        }
    }

    # A low output sinks its load current to VSSD, which the core's supplies already count
    set high [lmap name $core_inputs {expr {[dict get $core ${name}_to] > 0.5 * $vdd ? $name : [continue]}}]
    set windows {}
    for {set index 0} {$index < [llength [dict get $settings windows]]} {incr index} {
        set load 0.0
        foreach name $high {
            set load [expr {$load + [dict get $core load_$name$index]}]
        }
        lappend windows [dict create idda [expr {-[dict get $core idda$index]}] \
            iddd [expr {-[dict get $core iddd$index]}] load $load]
    }

    # SEQUENCER ON TRANSISTORS
    # The same CLK, PD and longest step, and D held where the core left it.
    # Steps of 10 ns put 0.3 % on the sequencer's current at ff_hot with the
    # clock running.
    set d_level [expr {[dict get $core d_to] > 0.5 * $vdd ? "{vdd}" : 0}]
    set sources "vclk clk 0 $clock
vpd pd 0 [pd_source $rise {{vdd}}]
vd d 0 $d_level"
    lassign [lindex [dict get $settings windows] end] from to
    set sequencer [macro::sequencer_deck $dir/sequencer_$case.sp $root $env(SIGNOFF_HEADER) $vdd \
        "power-down current, $case" $sources [dict get $settings stop] $from $to "" [dict get $settings step]]
    if {$sequencer eq ""} {
        error "case $case: the sequencer's deck stalled with a time step too small (see $dir/sequencer_$case.log)"
    }
    if {[dict get $sequencer ready] ne ""} {
        error "case $case: READY rose in the sequencer's deck at [dict get $sequencer ready] s"
    }
    return [dict create core $core windows $windows sequencer [dict get $sequencer current]]
}

measure::main {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    if {[llength $argv] != 1 || ![dict exists $modes [lindex $argv 0]]} {
        error "usage: powerdown.tcl [join [dict keys $modes] |]"
    }
    if {![file exists $vvp]} {
        error "$vvp: no such file (run make)"
    }
    set settings [dict get $modes [lindex $argv 0]]
    set dir $env(SIGNOFF_DIR)
    set vdd $env(SIGNOFF_VDD)

    set worst 0.0
    foreach {case rise fall} [dict get $settings cases] {
        set result [run_case $case $rise $fall]
        set core [dict get $result core]
        set windows [dict get $result windows]
        set means [lmap window $windows {
            expr {([dict get $window idda] + [dict get $window iddd] + [dict get $window load]) * 1e6}
        }]
        lassign [lrange $means end-1 end] early late
        set last [lindex $windows end]
        set load [expr {[dict get $last load] * 1e6}]
        set sequencer [expr {[dict get $result sequencer] * 1e6 + $load}]
        set core_ua [expr {([dict get $last idda] + [dict get $last iddd]) * 1e6}]
        set idd [expr {$core_ua + $sequencer}]
        puts [format "pd_ns_%s = %.4f" $case [expr {[dict get $core pd_rise] * 1e9}]]
        puts [format "%s_%s = %.4f" [dict get $settings awake_name] $case [dict get $core pda_awake]]
        puts [format "phi1_at_pd_v_%s = %.4f" $case [dict get $core phi1_at_pd]]
        puts [format "early_ua_%s = %.4f" $case $early]
        puts [format "late_ua_%s = %.4f" $case $late]
        puts [format "window_change_pct_%s = %.3f" $case [expr {100 * ($late - $early) / $late}]]
        puts [format "idda_ua_%s = %.4f" $case [expr {[dict get $last idda] * 1e6}]]
        puts [format "iddd_ua_%s = %.4f" $case [expr {[dict get $last iddd] * 1e6}]]
        puts [format "core_ua_%s = %.4f" $case $core_ua]
        puts [format "sequencer_load_ua_%s = %.4f" $case $load]
        puts [format "sequencer_ua_%s = %.4f" $case $sequencer]
        puts [format "idd_ua_%s = %.4f" $case $idd]
        set worst [expr {max($worst, $idd)}]

        # SETTLED CURRENT
        # The record ends about 2 us after PD rises, so the core deck's current
        # (its supplies and the sequencer's load) must agree over two windows
        if {abs($late - $early) > max(0.01 * $late, 0.01)} {
            error [format "case %s: the current still moves, %.4f uA then %.4f uA" $case $early $late]
        }
    }
    puts [format "idd_ua = %.4f" $worst]
}
