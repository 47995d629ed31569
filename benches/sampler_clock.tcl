namespace eval phases {
    variable period 195.3125e-9
    variable logic {a1n l1n a2n l2n shn stn}    ;# inputs of the phase stages, each low while its phase is high
    variable first_stages {a1n op1e_h l1n op1_h a2n op2e_h l2n op2_h shn osh_h stn ost_h}
    variable tmax 20n
    variable window 50e-9                        ;# no logic edge between 38 ns (strobe, ss_cold) and 97 ns (phi1e, ff_hot)
    variable cell sg13g2_inv_1
    variable calibration_clocks 4
    variable calibration_passes 24
    variable calibration_tolerance 0.01          ;# of the 20 to 80 % transition, at half the supply
    variable transition_tolerance 0.1            ;# of the 20 to 80 % transition
    variable short_clocks 6
    variable read_clock 4
    variable drift_limit 30e-12                  ;# s, clock to clock from two clocks before the read clock
    variable clocks 136
    variable first_read_clock 8                  ;# both templates read their phases from clock 8 on
    variable edge_limit 30e-12                   ;# s, first stages against the short run
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Each interpolated crossing of a level, as a list of {time direction} pairs
# with direction 1 for a rise and 0 for a fall.
proc phases::crossings {times values level} {
    if {[llength $times] != [llength $values]} {
        error "times and values differ in length"
    }
    set crossings {}
    set previous_time ""
    foreach t $times v $values {
        if {$previous_time ne ""} {
            if {$previous_value < $level && $v >= $level} {
                lappend crossings [list [expr {$previous_time + ($level - $previous_value) * ($t - $previous_time) \
                    / ($v - $previous_value)}] 1]
            } elseif {$previous_value >= $level && $v < $level} {
                lappend crossings [list [expr {$previous_time + ($level - $previous_value) * ($t - $previous_time) \
                    / ($v - $previous_value)}] 0]
            }
        }
        set previous_time $t
        set previous_value $v
    }
    return $crossings
}

# The rise and the fall of a record in each clock window from the first to
# the last clock given, as a list of {rise fall} pairs in seconds after the
# window's clock edge. A window must hold exactly one rise and one fall.
proc phases::edges {times values level first last period window} {
    set crossings [crossings $times $values $level]
    set result {}
    for {set clock $first} {$clock <= $last} {incr clock} {
        set from [expr {$clock * $period + $window}]
        set to [expr {$from + $period}]
        if {[lindex $times end] < $to} {
            error "the record ends at [lindex $times end] s, before the end of clock $clock"
        }
        set rises {}
        set falls {}
        foreach crossing $crossings {
            lassign $crossing time direction
            if {$time >= $from && $time < $to} {
                lappend [expr {$direction ? "rises" : "falls"}] [expr {$time - $clock * $period}]
            }
        }
        if {[llength $rises] != 1 || [llength $falls] != 1} {
            error "clock $clock has [llength $rises] rises and [llength $falls] falls"
        }
        lappend result [list [lindex $rises 0] [lindex $falls 0]]
    }
    return $result
}

# Time from 20 to 80 % of the supply through the crossing of half of it
# nearest to an instant.
proc phases::transition {times values vdd instant} {
    set best ""
    foreach level {0.2 0.5 0.8} {
        set crossings [crossings $times $values [expr {$level * $vdd}]]
        set nearest ""
        foreach crossing $crossings {
            set time [lindex $crossing 0]
            if {$nearest eq "" || abs($time - $instant) < abs($nearest - $instant)} {
                set nearest $time
            }
        }
        if {$nearest eq "" || abs($nearest - $instant) > 5e-9} {
            error "no crossing of [expr {$level * 100}] % within 5 ns of $instant s"
        }
        dict set best $level $nearest
    }
    return [expr {abs([dict get $best 0.8] - [dict get $best 0.2])}]
}

proc phases::ngspice {deck} {
    set log [file rootname $deck].log
    set here [pwd]
    cd [file dirname $deck]
    set status [catch {exec ngspice -b $deck > $log 2>@1}]
    cd $here
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {[regexp -line {^(.*Timestep too small.*|\s*Error.*|.*error:.*|.*aborted.*)$} $text line]} {
        error "ngspice: $line (see $log)"
    }
    if {$status} {
        error "ngspice exited with an error (see $log)"
    }
    return $text
}

# A deck template with its $ROOT includes expanded
proc phases::read_template {path root} {
    set text [macro::inline $path $root]
    if {![regexp {\n\.control\n.*\n\.endc\n} $text]} {
        error "$path: no control block"
    }
    return $text
}

# The whole clock generator's lines in a template: from its section title
# to its instance.
proc phases::generator_section {template} {
    if {![regexp {\n(\* CLOCK GENERATOR\n.*?\nxclock [^\n]* clockgen)\n} $template -> section]} {
        error "the template has no CLOCK GENERATOR section ending in its xclock instance"
    }
    return $section
}

# SHORT RUN WITH THE WHOLE GENERATOR
# The testbench's own circuit runs for a few clocks with its own generator and
# loads, and the logic nodes are recorded.
proc phases::short_run {template dir clocks header netlist} {
    variable period
    variable first_stages
    variable tmax
    set vectors [join [lmap node $first_stages {string cat v(xclock.$node)}] { }]
    regexp -indices {\n\.control\n.*\n\.endc\n} $template control
    set body [string replace $template {*}$control "\n.control
set num_threads=1
save $vectors
tran 0.2n [expr {$clocks * $period}] 0 $tmax
let points_per_clock = length(time) / $clocks
echo \"short_run_points_per_clock = \$&points_per_clock\"
set wr_singlescale
set wr_vecnames
wrdata $dir/short_run.txt $vectors
.endc\n"]
    set deck [open $dir/short_run.sp w]
    puts $deck [lindex [split $body \n] 0]
    puts $deck ".include $header"
    puts $deck ".include $netlist"
    puts $deck [join [lrange [split $body \n] 1 end] \n]
    close $deck
    set text [ngspice $dir/short_run.sp]
    if {![regexp -line {^short_run_points_per_clock = (\S+)$} $text -> points]} {
        error "the short run printed no point count (see $dir/short_run.log)"
    }
    set waves [measure::read_waves $dir/short_run.txt]
    dict set waves points $points
    foreach node $first_stages {
        dict set waves $node [dict get $waves xclock.$node]
    }
    return $waves
}

# Edge times of the given nodes in one clock of a record, as a dict from
# node to {rise fall rise_transition fall_transition}, with the largest change
# of an edge time from the clock before.
proc phases::clock_timing {waves clock vdd nodes} {
    variable period
    variable window
    set timing [dict create]
    set drift 0.0
    set times [dict get $waves time]
    foreach node $nodes {
        set values [dict get $waves $node]
        set pairs [edges $times $values [expr {0.5 * $vdd}] [expr {$clock - 1}] $clock $period $window]
        lassign $pairs before now
        foreach old $before new $now {
            set drift [expr {max($drift, abs($new - $old))}]
        }
        lassign $now rise fall
        dict set timing $node [list $rise $fall \
            [transition $times $values $vdd [expr {$clock * $period + $rise}]] \
            [transition $times $values $vdd [expr {$clock * $period + $fall}]]]
    }
    return [list $timing $drift]
}

# The first clock in which every logic node has fallen and risen once
proc phases::first_clock {waves vdd} {
    variable logic
    variable period
    variable window
    set times [dict get $waves time]
    set last [expr {int(floor(([lindex $times end] - $window) / $period)) - 1}]
    for {set clock 0} {$clock <= $last} {incr clock} {
        set complete 1
        foreach node $logic {
            if {[catch {edges $times [dict get $waves $node] [expr {0.5 * $vdd}] $clock $clock $period $window}]} {
                set complete 0
                break
            }
        }
        if {$complete} {
            return $clock
        }
    }
    error "no clock of the short run has every logic edge"
}

# DRIVEN LOGIC NODES
# Each node is driven by a kit inverter from a periodic source that starts in
# the given clock. Inputs holds for each node its input's crossings of half
# the supply and its input's edge times, {fall rise fall_edge rise_edge}, in
# seconds after the clock edge: the input falls for the node's rise. A node
# listed in low starts low, as the generator powers up with phase 1, its
# share and its strobe asserted until the first bottom-plate sample.
proc phases::driven_lines {inputs start {low {}}} {
    variable logic
    variable period
    variable cell
    set lines {}
    foreach node $logic {
        lassign [dict get $inputs $node] fall rise fall_edge rise_edge
        if {$node in $low} {
            lassign [list $fall $rise $fall_edge $rise_edge] from to from_edge to_edge
            set first {{vdd}}
            set second 0
        } else {
            lassign [list $rise $fall $rise_edge $fall_edge] from to from_edge to_edge
            set first 0
            set second {{vdd}}
        }
        set width [expr {fmod(fmod($to - $from, $period) + $period, $period)}]
        set delay [expr {$start * $period + $from - 0.5 * $from_edge}]
        while {$delay < $start * $period} {
            set delay [expr {$delay + $period}]
        }
        set plateau [expr {$width - 0.5 * ($from_edge + $to_edge)}]
        if {$plateau <= 0 || $plateau + $from_edge + $to_edge >= $period} {
            error "the source of $node cannot hold for [expr {$width * 1e9}] ns with its edges"
        }
        lappend lines [format "v%s_in %s_in 0 PULSE(%s %s %.6e %.4e %.4e %.6e %.7e)" \
            $node $node $first $second $delay $from_edge $to_edge $plateau $period]
        lappend lines "x${node}_drive $node ${node}_in vddd 0 $cell"
    }
    lappend lines "xclock [join $logic { }] phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb share shareb strobe vddd 0 clockgen_phases"
    return [join $lines \n]
}

# Logic nodes below half the supply at the start of the first clock's window
proc phases::low_at_start {waves vdd} {
    variable logic
    variable window
    set low {}
    foreach node $logic {
        if {[measure::interpolate [dict get $waves time] [dict get $waves $node] $window] < 0.5 * $vdd} {
            lappend low $node
        }
    }
    return $low
}

# KIT INVERTERS
# The sources, kit inverters and phase stages with the testbench's phase wire
# loads run for a few clocks. The first passes scale each input edge's
# duration by the ratio of the node's 20 to 80 % transition to the short
# run's, until every transition is within its tolerance, and the edges then
# stay. Every pass moves each input edge by the difference between the first
# stage's crossing of half the supply and the short run's, until each is
# within a fraction of its transition.
#
# The first stage is aligned, not the logic node itself, because the kit
# inverter's edge has another shape than the generator's gates: with each
# node crossing at the short run's instant, its upper half rose up to 5 ps
# sooner and phi1e fell 1.5 ps early, which moved the held samples by up to
# 12 uV. From the first stage on, the circuit is the generator's own.
proc phases::calibrate {timing low template dir header phase_stages stdcells vdd} {
    variable logic
    variable first_stages
    variable period
    variable calibration_clocks
    variable calibration_passes
    variable calibration_tolerance
    variable transition_tolerance
    variable tmax
    set loads {}
    foreach line [split $template \n] {
        if {[regexp -nocase {^c\S+\s+(phi1|phi1b|phi1e|phi1eb|phi2|phi2b|phi2e|phi2eb|share|shareb|strobe)\s+0\s} $line]} {
            lappend loads $line
        }
    }
    if {[llength $loads] == 0} {
        error "the template has no phase wire load"
    }
    set inputs [dict create]
    foreach node $logic {
        lassign [dict get $timing $node] rise fall rise_transition fall_transition
        dict set inputs $node [list $rise $fall $rise_transition $fall_transition]
    }
    set vectors [join [lmap {node stage} $first_stages {string cat "v($node) v(xclock.$stage)"}] { }]
    set clock [expr {$calibration_clocks - 1}]
    set shaping 1
    for {set pass 1} {$pass <= $calibration_passes} {incr pass} {
        set deck [open $dir/calibration$pass.sp w]
        puts $deck "Kit inverters into the clock generator's phase stages, pass $pass"
        puts $deck ".include $header"
        puts $deck ".include $phase_stages"
        puts $deck ".include $stdcells"
        puts $deck "vddd vddd 0 {vdd}"
        puts $deck [driven_lines $inputs 1 $low]
        puts $deck [join $loads \n]
        puts $deck ".control
set num_threads=1
save $vectors
tran 0.2n [expr {($calibration_clocks + 0.5) * $period}] 0 $tmax
set wr_singlescale
set wr_vecnames
wrdata $dir/calibration$pass.txt $vectors
.endc
.end"
        close $deck
        ngspice $dir/calibration$pass.sp
        set waves [measure::read_waves $dir/calibration$pass.txt]
        foreach {node stage} $first_stages {
            dict set waves $stage [dict get $waves xclock.$stage]
        }
        lassign [clock_timing $waves $clock $vdd $first_stages] got
        set error 0.0
        set worst_ratio 1.0
        set next [dict create]
        set result [dict create]
        foreach {node stage} $first_stages {
            lassign [dict get $timing $node] rise fall rise_transition fall_transition
            lassign [dict get $timing $stage] stage_rise stage_fall stage_rise_transition stage_fall_transition
            lassign [dict get $got $node] got_rise got_fall got_rise_transition got_fall_transition
            lassign [dict get $got $stage] got_stage_rise got_stage_fall
            lassign [dict get $inputs $node] input_fall input_rise fall_edge rise_edge
            set rise_ratio [expr {$got_rise_transition / $rise_transition}]
            set fall_ratio [expr {$got_fall_transition / $fall_transition}]
            if {$shaping} {
                set fall_edge [expr {min(5e-9, max(10e-12, $fall_edge / $rise_ratio))}]
                set rise_edge [expr {min(5e-9, max(10e-12, $rise_edge / $fall_ratio))}]
            }
            dict set next $node [list [expr {$input_fall + $stage_fall - $got_stage_fall}] \
                [expr {$input_rise + $stage_rise - $got_stage_rise}] $fall_edge $rise_edge]
            dict set result $node [list [expr {$got_rise - $input_fall}] [expr {$got_fall - $input_rise}] \
                $got_rise_transition $got_fall_transition [expr {$got_rise - $rise}] [expr {$got_fall - $fall}]]
            set error [expr {max($error, abs($got_stage_fall - $stage_fall) / $stage_fall_transition, \
                abs($got_stage_rise - $stage_rise) / $stage_rise_transition)}]
            foreach ratio [list $rise_ratio $fall_ratio] {
                if {abs(log($ratio)) > abs(log($worst_ratio))} {
                    set worst_ratio $ratio
                }
            }
        }
        if {abs($worst_ratio - 1) <= $transition_tolerance} {
            set shaping 0
            if {$error <= $calibration_tolerance} {
                return [dict create inputs $inputs nodes $result passes $pass error $error ratio $worst_ratio]
            }
        }
        set inputs $next
    }
    error [format "the first stages are still %.1f %% of their transition off, with a transition ratio of %.3f, after %d passes" \
        [expr {$error * 100}] $worst_ratio $calibration_passes]
}

# The whole testbench: the short run with the whole generator, the kit
# inverters' calibration, and the template's own run with the logic nodes
# driven. Prints the template's log, the timing figures and the post script's.
proc phases::bench {template_path post} {
    global env
    variable period
    variable logic
    variable first_stages
    variable tmax
    variable short_clocks
    variable read_clock
    variable drift_limit
    variable first_read_clock
    variable clocks
    variable edge_limit
    variable window
    variable root
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set dir $env(SIGNOFF_DIR)
    set vdd $env(SIGNOFF_VDD)
    set kit [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]/ihp-sg13g2
    set stdcells $kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
    set stages $root/build/benches/clockgen_phases.spice
    foreach path [list $stdcells $stages] {
        if {![file exists $path]} {
            error "$path: no such file (run make)"
        }
    }
    set template [read_template $template_path $root]

    # CLOCK TIMING FROM THE WHOLE GENERATOR
    set waves [short_run $template $dir $short_clocks $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
    set start [first_clock $waves $vdd]
    # The slow edges after the generator's RC delays scatter by up to 16 ps
    # from clock to clock at ss_cold, in the whole run too. Its start-up moved
    # stn's fall by 73 ps from clock 0 to clock 1 there.
    set drift 0.0
    for {set clock [expr {$read_clock - 2}]} {$clock <= $read_clock} {incr clock} {
        lassign [clock_timing $waves $clock $vdd $first_stages] timing change
        set drift [expr {max($drift, $change)}]
    }
    if {$drift > $drift_limit} {
        error [format "the generator's edges still move by %.3f ps from clock to clock up to clock %d" \
            [expr {$drift * 1e12}] $read_clock]
    }

    # KIT INVERTERS INTO THE PHASE STAGES
    set low [low_at_start $waves $vdd]
    set calibration [calibrate $timing $low $template $dir $env(SIGNOFF_HEADER) $stages $stdcells $vdd]

    # MAIN RUN
    # Mismatch draws follow the order of the devices in the netlist, so the
    # short run cannot share this run's draws. In a mismatch sample the
    # generator's logic therefore carries no mismatch of its own, and its
    # timing is shared by both halves; the phase stages keep their own draws.
    set section [generator_section $template]
    set driven "* CLOCK GENERATOR, LOGIC NODES DRIVEN
* The generator's own phase stages, driven by kit inverters timed so that
* each first stage crosses half the supply when it did in the whole
* generator's clock $read_clock in the short run.
.include $stages
.include $stdcells
[driven_lines [dict get $calibration inputs] $start $low]"
    set body [string map [list $section $driven] $template]
    set tran {tran 0.2n 26562.5n 0 1n}
    if {[string first "\n$tran\n" $body] < 0} {
        error "the template has no '$tran' line"
    }
    set nodes [join [lmap {node stage} $first_stages {string cat "v($node) v(xclock.$stage)"}] { }]
    # The longest step is 20 ns in place of the template's 1 ns, here and in
    # the short run; the held samples stay within the integration noise
    set body [string map [list "\n$tran\n" "\ntran 0.2n 26562.5n 0 $tmax
set wr_singlescale
set wr_vecnames
wrdata $dir/logic.txt $nodes
unset wr_vecnames
"] $body]
    set body [string map [list "\nsave " "\nsave $nodes "] $body]
    set lines [split $body \n]
    set path $dir/[file tail $template_path]
    set deck [open $path w]
    puts $deck [lindex $lines 0]
    puts $deck ".include $env(SIGNOFF_HEADER)"
    puts $deck ".include $env(SIGNOFF_NETLIST)"
    puts $deck [join [lrange $lines 1 end] \n]
    close $deck
    set log [ngspice $path]
    puts -nonewline $log

    # DRIVEN EDGES AGAINST THE SHORT RUN
    set record [measure::read_waves $dir/logic.txt]
    foreach {node stage} $first_stages {
        dict set record $stage [dict get $record xclock.$stage]
    }
    set worst [dict create]
    foreach name $first_stages {
        lassign [dict get $timing $name] rise fall
        set pairs [edges [dict get $record time] [dict get $record $name] [expr {0.5 * $vdd}] \
            $first_read_clock [expr {$clocks - 2}] $period $window]
        set largest 0.0
        foreach pair $pairs {
            lassign $pair got_rise got_fall
            set largest [expr {max($largest, abs($got_rise - $rise), abs($got_fall - $fall))}]
        }
        dict set worst $name $largest
    }
    set stage_error [tcl::mathfunc::max {*}[lmap {node stage} $first_stages {dict get $worst $stage}]]
    set logic_error [tcl::mathfunc::max {*}[lmap {node stage} $first_stages {dict get $worst $node}]]
    if {$stage_error > $edge_limit} {
        error [format "a first stage crosses %.3f ps away from the short run's instant" [expr {$stage_error * 1e12}]]
    }

    # TIMING AND ITS SOURCE
    puts "note: in a mismatch sample the clock generator's logic carries no mismatch of its own; its timing comes from the short run and is shared by both halves"
    puts [format "clock_start = %d" $start]
    puts "note: logic nodes low at power-up: [expr {[llength $low] ? [join $low {, }] : {none}}]"
    puts [format "clock_read = %d" $read_clock]
    puts [format "clock_drift_ps = %.4f" [expr {$drift * 1e12}]]
    puts [format "short_run_points_per_clock = %.0f" [dict get $waves points]]
    puts [format "calibration_passes = %d" [dict get $calibration passes]]
    puts [format "stage_edge_error_ps = %.4f" [expr {$stage_error * 1e12}]]
    puts [format "logic_edge_offset_ps = %.4f" [expr {$logic_error * 1e12}]]
    foreach {node stage} $first_stages {
        lassign [dict get $timing $node] rise fall rise_transition fall_transition
        lassign [dict get $calibration nodes $node] rise_delay fall_delay got_rise_transition got_fall_transition rise_offset fall_offset
        puts [format "note: %s rises at %.4f ns after CLK (20 to 80 %% in %.1f ps, driven %.1f ps, %+.2f ps off, kit inverter delay %.1f ps)" \
            $node [expr {$rise * 1e9}] [expr {$rise_transition * 1e12}] [expr {$got_rise_transition * 1e12}] \
            [expr {$rise_offset * 1e12}] [expr {$rise_delay * 1e12}]]
        puts [format "note: %s falls at %.4f ns after CLK (20 to 80 %% in %.1f ps, driven %.1f ps, %+.2f ps off, kit inverter delay %.1f ps)" \
            $node [expr {$fall * 1e9}] [expr {$fall_transition * 1e12}] [expr {$got_fall_transition * 1e12}] \
            [expr {$fall_offset * 1e12}] [expr {$fall_delay * 1e12}]]
        puts [format "note: %s within %.2f ps and %s within %.2f ps of the short run's instants from clock %d on" \
            $node [expr {[dict get $worst $node] * 1e12}] $stage [expr {[dict get $worst $stage] * 1e12}] $first_read_clock]
    }

    # POST
    puts [exec tclsh {*}$post]
}
