namespace eval macro {
    variable period 195.3125e-9
    variable sequencer_outputs {rstb rst en pdab pda bs ready}   ;# most significant first, as d_cosim orders its vectors
    variable powerdown_levels 0100100                           ;# the outputs while PD is high
}

# Copies a SPICE file into a deck with its $ROOT includes expanded, because
# ngspice itself does not expand $ROOT. Lines matching skip are left out.
proc macro::inline {path root {skip ""}} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.include\s+\$ROOT/(\S+)} $line -> relative]} {
            lappend lines "* from $relative" [inline [file join $root $relative] $root]
        } elseif {$skip eq "" || ![regexp -nocase $skip $line]} {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# SEQUENCER IN ICARUS
# The sequencer runs as its gate-level netlist under d_cosim. Its outputs reach
# the core through kit cells on transistors, and an output saved high goes
# through an inverter fed with its complement, so that no net of the core moves
# while d_cosim outputs start at 0. The bench-only cells take their supply from
# the bridge node, which the bench feeds from a source of its own: the
# sequencer's transistor deck already counts its own output stages, so the
# kit cells are counted once.
proc macro::sequencer_lines {vvp log vdd levels state bridge} {
    variable sequencer_outputs
    set arguments [list \"$vvp\" \"+log:$log\" \"+invert:$levels\"]
    if {$state ne ""} {
        lappend arguments \"+state:$state\" \"+expect:$levels\"
    }
    set outputs [lmap name $sequencer_outputs {string cat seq_$name}]
    set analog [lmap name $sequencer_outputs {string cat seq_${name}_a}]
    set lines [list "* SEQUENCER IN ICARUS" \
        "xdsense dsense d $bridge vssd sg13g2_buf_1" \
        "aseqin \[dsense pd clk\] \[seq_d seq_pd seq_clk\] seqin" \
        ".model seqin adc_bridge in_low=[expr {0.5 * $vdd}] in_high=[expr {0.5 * $vdd}] rise_delay=1p fall_delay=1p" \
        "aseq \[seq_d seq_pd seq_clk\] \[$outputs\] null seq" \
        ".model seq d_cosim simulation=\"ivlng\" sim_args=\[[join $arguments { }]\] delay=1p" \
        "aseqout \[$outputs\] \[$analog\] seqout" \
        ".model seqout dac_bridge out_low=0 out_high=$vdd t_rise=20p t_fall=20p"]
    foreach name $sequencer_outputs level [split $levels ""] {
        set cell [expr {$level ? "sg13g2_inv_1" : "sg13g2_buf_1"}]
        lappend lines "xseq_$name $name seq_${name}_a $bridge vssd $cell"
    }
    return [join $lines \n]
}

# SEQUENCER ON TRANSISTORS
# Runs the sequencer's transistor netlist alone with the given CLK, PD and D
# sources (on nodes clk, pd and d) to the stop time, and returns a dict with
# its mean VDDD current over the window (A, drawn current positive), the time
# READY first rises (or "" if it never does) and the deck's log. Returns ""
# when ngspice stalls with a time step too small. step is the longest time step.
proc macro::sequencer_deck {path root header vdd title sources stop from to {options ""} {step 10n}} {
    set deck [open $path w]
    puts $deck "Tisma sequencer on transistors, $title"
    puts $deck ".include $header"
    if {$options ne ""} {
        puts $deck ".options $options"
    }
    puts $deck [inline $root/build/rtl/sequencer.spice $root]
    puts $deck $sources
    puts $deck "vddd vddd 0 {vdd}
xsequencer clk pd d ready bs pda pdab en rst rstb vddd 0 sequencer
cready ready 0 100f
cbs bs 0 100f
.control
set num_threads=1
tran 0.1n $stop 0 $step
let iddd = 1
let ready_at = -1
meas tran iddd avg i(vddd) from=$from to=$to
meas tran ready_at when v(ready)=[expr {0.5 * $vdd}] rise=1
echo \"sequencer_current \$&iddd ready \$&ready_at\"
.endc
.end"
    close $deck
    set log [file rootname $path].log
    catch {exec ngspice -b $path > $log 2>@1}
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {[regexp {Timestep too small} $text]} {
        return ""
    }
    if {![regexp -line {^sequencer_current (\S+) ready (\S+)$} $text -> current ready]} {
        error "the sequencer's deck gave no figure (see $log)"
    }
    if {![string is double -strict $current] || ![string is double -strict $ready] || $current > 0} {
        error "the sequencer's deck measured '$current' A and READY at '$ready' (see $log)"
    }
    return [dict create current [expr {-$current}] ready [expr {$ready < 0 ? "" : $ready}] log $log]
}
