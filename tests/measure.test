package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

set scratch [makeDirectory measure_scratch]

proc write_file {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc run_script {script args} {
    set command [list [info nameofexecutable] [file join $::root tcl $script] {*}$args]
    set status [catch {exec {*}$command 2>@1} output]
    return [list $status $output]
}

# A coherent sine in bin 27 of 128 with spurs given as {bin dBc ...}.
proc sine_record {spurs} {
    set samples {}
    for {set n 0} {$n < 128} {incr n} {
        set value [expr {0.8 * sin(2 * acos(-1) * 27 * $n / 128.0)}]
        foreach {bin dbc} $spurs {
            set value [expr {$value + 0.8 * pow(10, $dbc / 20.0) * cos(2 * acos(-1) * $bin * $n / 128.0)}]
        }
        lappend samples $value
    }
    return $samples
}

# SFDR

test sfdr-1 {one spur at -80 dBc gives 80 dB} -body {
    format %.2f [measure::sfdr_db [sine_record {54 -80}]]
} -result 80.00

test sfdr-2 {half the spur amplitude gives 6 dB more} -body {
    format %.2f [measure::sfdr_db [sine_record {54 -86.0206}]]
} -result 86.02

test sfdr-3 {the largest spur wins, larger one in the lower bin} -body {
    format %.2f [measure::sfdr_db [sine_record {20 -78 60 -90}]]
} -result 78.00

test sfdr-4 {the largest spur wins, larger one in the upper bin} -body {
    format %.2f [measure::sfdr_db [sine_record {20 -90 60 -78}]]
} -result 78.00

test sfdr-5 {an offset is not a spur} -body {
    set samples [lmap value [sine_record {54 -80}] {expr {$value + 0.3}}]
    format %.2f [measure::sfdr_db $samples]
} -result 80.00

test sfdr-6 {the command prints the figure from the last column} -body {
    set lines [lmap value [sine_record {81 -77}] {format "1e-9 %.12g" $value}]
    run_script sfdr.tcl [write_file spectrum.txt [join $lines \n]]
} -result {0 {sfdr_db = 77.00}}

test sfdr-7 {a missing file fails} -body {
    lindex [run_script sfdr.tcl [file join $scratch absent.txt]] 0
} -result 1

test sfdr-8 {an empty file fails} -body {
    run_script sfdr.tcl [write_file empty.txt ""]
} -match glob -result {1 *no data*}

test sfdr-9 {a garbled line fails} -body {
    run_script sfdr.tcl [write_file garbled.txt "0.1\n0.2\nnan(x)\n"]
} -match glob -result {1 *not a number*}

# TERMINAL STRESS

set cascode_netlist {
.subckt reset_path g vdda x phi
xclamp x phi 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xcascode g 0 x x sg13_lv_pmos w=2u l=0.13u
+ ng=1 m=1
.ends
.subckt half g vdda phi
xpath g vdda x phi reset_path
.ends
}

test stress-1 {a cascode 1.46 V below its source at 1.2 V reports 1.22} -body {
    set netlist [write_file cascode.spice $cascode_netlist]
    set waves [write_file cascode.txt "time v(g) v(vdda) v(xs.x) v(phi)\n0 -0.88 1.2 0.58 0.0\n1e-9 -0.4 1.2 0.9 0.0\n"]
    run_script stress.tcl -vdd 1.2 -waves $waves -netlist $netlist -top "xs g vdda phi half" -substrate 0 -isolation vdda
} -result {0 {stress worst: xs.xpath.xcascode ds 1.460 V at 0 s of 2 devices
stress_ratio = 1.2167
junction nwell xs.x to substrate: 0.900 V reverse at 1e-09 s, -0.580 V forward at 0 s
nwell_substrate_junctions = 1
nwell_substrate_reverse_v = 0.9000
nwell_substrate_reverse_ratio = 0.7500
nwell_substrate_forward_v = -0.5800
isolated_pwell_junctions = 0}}

test stress-2 {a grounded-bulk drain at 2.44 V counts against 1.32 V} -body {
    set netlist [write_file plate.spice ".subckt plate a in phi\nxpull a phi in 0 sg13_lv_nmos w=1u l=0.13u\n.ends\n"]
    set waves [write_file plate.txt "time a in phi\n0 2.44 0.4 0\n1e-9 0.4 0.4 1.32\n"]
    lindex [split [lindex [run_script stress.tcl -vdd 1.32 -waves $waves -netlist $netlist -top "xp a in phi plate" -substrate 0 -isolation vdda] 1] \n] 1
} -result {stress_ratio = 1.8485}

test stress-2b {a netlist without isolated p-wells needs no isolation node in the waveforms} -body {
    set netlist [write_file plate2.spice ".subckt plate a in phi\nxpull a phi in 0 sg13_lv_nmos w=1u l=0.13u\n.ends\n"]
    set waves [write_file plate2.txt "time a in phi\n0 2.44 0.4 0\n1e-9 0.4 0.4 1.32\n"]
    run_script stress.tcl -vdd 1.32 -waves $waves -netlist $netlist -top "xp a in phi plate" -substrate 0 -isolation vdda
} -result {0 {stress worst: xp.xpull gd 2.440 V at 0 s of 1 devices
stress_ratio = 1.8485
nwell_substrate_junctions = 0
isolated_pwell_junctions = 0}}

test stress-3 {the worst device wins, worse one first} -body {
    set devices {{x1 d1 g1 0 0} {x2 d2 g2 0 0}}
    set waves [dict create time {0 1} d1 {0 0} g1 {1.1 0} d2 {0 0} g2 {0.9 0}]
    lrange [measure::stress $devices $waves 1.0] 0 2
} -result {1.1 x1 gs}

test stress-4 {the worst device wins, worse one last} -body {
    set devices {{x1 d1 g1 0 0} {x2 d2 g2 0 0}}
    set waves [dict create time {0 1} d1 {0 0} g1 {0 0.9} d2 {0 0} g2 {0 1.1}]
    lrange [measure::stress $devices $waves 1.0] 0 2
} -result {1.1 x2 gs}

test stress-4b {short stretches find a late peak of one pair beside an early lower one} -body {
    set devices {{x1 d1 g1 0 0} {x2 d2 g2 0 0}}
    set waves [dict create time {0 1 2 3 4 5 6} d1 {0 0 0 0 0 0 0} g1 {0.1 0.2 0.1 0.2 0.1 1.3 0.2} \
        d2 {0 0 0 0 0 0 0} g2 {1.2 0.1 0.1 0.1 0.1 0.1 0.1}]
    measure::stress $devices $waves 1.0 2
} -result {1.3 x1 gs 1.3 5}

test stress-4c {on a tie the first device and the first time win, with short stretches} -body {
    set devices {{x1 d1 g1 0 0} {x2 d2 g2 0 0}}
    set waves [dict create time {0 1 2 3 4 5} d1 {0 0 0 0 0 0} g1 {0 0 0 0 0.9 0.9} \
        d2 {0 0 0 0 0 0} g2 {0.9 0 0 0 0 0.9}]
    list [measure::stress $devices $waves 1.0 2] [measure::stress [lreverse $devices] $waves 1.0 2]
} -result {{0.9 x1 gs 0.9 4} {0.9 x2 gs 0.9 0}}

test stress-5 {a node missing from the waveforms fails} -body {
    set netlist [write_file cascode2.spice $cascode_netlist]
    set waves [write_file partial.txt "time v(xs.g) v(vdda)\n0 -0.88 1.2\n"]
    run_script stress.tcl -vdd 1.2 -waves $waves -netlist $netlist -top "xs g vdda phi half" -substrate 0 -isolation vdda
} -match glob -result {1 *not in the waveforms*}

test stress-6 {a garbled waveform line fails} -body {
    set netlist [write_file cascode3.spice $cascode_netlist]
    set waves [write_file garbled_waves.txt "time v(g) v(vdda) v(xs.x) v(phi)\n0 -0.88 1.2\n"]
    run_script stress.tcl -vdd 1.2 -waves $waves -netlist $netlist -top "xs g vdda phi half" -substrate 0 -isolation vdda
} -match glob -result {1 *fields, expected 5*}

test stress-7 {a top cell with no MOS device fails} -body {
    set netlist [write_file empty_cell.spice ".subckt nothing a\n.ends\n"]
    set waves [write_file nothing.txt "time a\n0 0\n"]
    run_script stress.tcl -vdd 1.2 -waves $waves -netlist $netlist -top "xn a nothing" -substrate 0 -isolation vdda
} -match glob -result {1 *no MOS device*}

# Unknown devices and well junctions
set wells_netlist {
.subckt wells h q vdda phi
xboost q phi h h sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xkeep q phi vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xiso q phi 0 q sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xcap h q cap_cmim w=5u l=5u
rload q phi 1k
cwl_h h 0 5f
.ends
}

test stress-8 {a device of an unknown model fails the reading} -body {
    set netlist [write_file unknown.spice ".subckt odd a b
xhv a b 0 0 sg13_hv_nmos w=1u l=0.45u
.ends
"]
    set waves [write_file odd.txt "time a b\n0 0 0\n"]
    run_script stress.tcl -vdd 1.2 -waves $waves -netlist $netlist -top "xo a b odd" -substrate 0 -isolation vdda
} -match glob -result {1 *xo.xhv: model sg13_hv_nmos is neither*}

test stress-9 {an element of an unknown kind fails the reading} -body {
    set netlist [write_file diode.spice ".subckt clamp a b
xm a b 0 0 sg13_lv_nmos w=1u l=0.13u
d1 a 0 dantenna
.ends
"]
    set waves [write_file clamp.txt "time a b\n0 0 0\n"]
    run_script stress.tcl -vdd 1.2 -waves $waves -netlist $netlist -top "xc a b clamp" -substrate 0 -isolation vdda
} -match glob -result {1 *xc.d1: a device the reader does not know*}

test stress-10 {capacitors, resistors and kit passives are passed over} -body {
    set devices [measure::flatten [measure::read_subckts [list [write_file wells.spice $wells_netlist]]] {xw h q vdda phi wells}]
    lmap device $devices {lindex $device 0}
} -result {xw.xboost xw.xkeep xw.xiso}

test stress-11 {each well's peak reverse and forward bias, n-wells over the substrate, p-wells under the isolation} -body {
    set devices [measure::flatten [measure::read_subckts [list [write_file wells2.spice $wells_netlist]]] {xw h q vdda phi wells}]
    set waves [dict create time {0 1 2} h {2.1 0.3 -0.2} q {0.4 1.5 0.1} vdda {1.2 1.2 1.2} phi {0 0 0}]
    lmap junction [measure::junctions $devices $waves 0 vdda] {
        lassign $junction kind well reverse at forward when
        format "%s %s %.3f %g %.3f %g" $kind $well $reverse $at $forward $when
    }
} -result {{nwell h 2.100 0 0.200 2} {nwell vdda 1.200 0 -1.200 0} {pwell q 1.100 2 0.300 1}}

test stress-12 {the worst well wins in the printed figures, worse one in either order} -body {
    set netlist [write_file wells3.spice $wells_netlist]
    set first [write_file first.txt "time h q vdda phi\n0 2.4 0.4 1.2 0\n1e-9 0.3 0.5 1.2 0\n"]
    set second [write_file second.txt "time h q vdda phi\n0 0.3 0.4 1.2 0\n1e-9 2.4 0.5 1.2 0\n"]
    lmap waves [list $first $second] {
        lsearch -inline -glob [split [lindex [run_script stress.tcl -vdd 1.2 -waves $waves -netlist $netlist \
            -top "xw h q vdda phi wells" -substrate 0 -isolation vdda] 1] \n] nwell_substrate_reverse_v*
    }
} -result {{nwell_substrate_reverse_v = 2.4000} {nwell_substrate_reverse_v = 2.4000}}

test stress-13 {the isolation node must be in the waveforms} -body {
    set netlist [write_file wells4.spice $wells_netlist]
    set waves [write_file noiso.txt "time h q vdd phi\n0 0.3 0.4 1.2 0\n"]
    run_script stress.tcl -vdd 1.2 -waves $waves -netlist $netlist -top "xw h q vdd phi wells" -substrate 0 -isolation vdda
} -match glob -result {1 *node vdda is not in the waveforms*}

test stress-14 {a missing option fails} -body {
    set netlist [write_file wells5.spice $wells_netlist]
    set waves [write_file opt.txt "time h q vdda phi\n0 0.3 0.4 1.2 0\n"]
    run_script stress.tcl -vdd 1.2 -waves $waves -netlist $netlist -top "xw h q vdda phi wells" -substrate 0
} -match glob -result {1 *-isolation is missing*}

# SETTLING

# A first-order step of time constant tau from 0.2 V to 0.6 V, sampled every 0.1 ns.
proc step_record {tau sign} {
    set lines {}
    for {set n 0} {$n <= 2000} {incr n} {
        set t [expr {$n * 1e-10}]
        lappend lines [format "%.4e %.12g" $t [expr {0.4 + $sign * 0.2 * (1 - 2 * exp(-$t / $tau))}]]
    }
    return [join $lines \n]
}

test settling-1 {a 10 ns pole leaves exp(-8) of the step at 80 ns} -body {
    run_script settling.tcl -waves [write_file rise.txt [step_record 10e-9 1]] -start 0 -at 80e-9 -final 200e-9
} -result {0 {error_pct = 0.03355
settle_ns = 76.00}}

test settling-2 {a falling step gives the same error} -body {
    lindex [run_script settling.tcl -waves [write_file fall.txt [step_record 10e-9 -1]] -start 0 -at 80e-9 -final 200e-9] 1
} -match glob -result {error_pct = 0.03355*}

test settling-3 {twice the time constant is far slower} -body {
    run_script settling.tcl -waves [write_file slow.txt [step_record 20e-9 1]] -start 0 -at 80e-9 -final 200e-9 -name worst_error_pct
} -result {0 {worst_error_pct = 1.82711}}

test settling-4 {a time outside the record fails} -body {
    run_script settling.tcl -waves [write_file short.txt [step_record 10e-9 1]] -start 0 -at 80e-9 -final 300e-9
} -match glob -result {1 *outside the record*}

test settling-5 {a third column fails} -body {
    run_script settling.tcl -waves [write_file three.txt "0 0.1 1\n1e-9 0.2 1\n"] -start 0 -at 0.5e-9 -final 1e-9
} -match glob -result {1 *two columns*}

# SAMPLED RECORDS

test record-1 {interpolation between two points, late and early} -body {
    list [measure::interpolate {0 1 2 4} {0 10 20 0} 3.0] [measure::interpolate {0 1 2 4} {0 10 20 0} 0.5]
} -result {10.0 5.0}

test record-2 {a time past the record fails} -body {
    measure::interpolate {0 1 2} {0 1 2} 2.5
} -returnCodes error -match glob -result {*outside the record*}

test record-3 {average of a ramp is its midpoint, on an uneven grid} -body {
    format %.6f [measure::average {0 0.1 0.5 2 3} {0 0.1 0.5 2 3} 0.25 2.25]
} -result 1.250000

test record-4 {average of a square wave over whole periods is half its height} -body {
    format %.6f [measure::average {0 0.999 1 1.999 2 2.999 3 3.999 4} {0 0 1 1 0 0 1 1 0} 0 4]
} -result 0.500000

test record-5 {the first upward crossing, not a later one nor a falling one} -body {
    measure::rise_time {0 1 2 3 4 5} {1 0 0 1 0 1} 0.5
} -result 2.5

test record-6 {a record that never crosses gives nothing} -body {
    measure::rise_time {0 1 2} {0 0.2 0.4} 0.5
} -result {}

test record-7 {bits against half the supply} -body {
    measure::bits_at {0 1 2 3} {0 1.2 0.1 0.7} {0.6 1 2 3} 1.2
} -result {1 1 0 1}

test record-8 {a geometric sequence extrapolates to its limit, rising or ringing} -body {
    list [format %.6f [measure::settled_value {0.3 0.55 0.675 0.7375}]] [format %.6f [measure::settled_value {1.0 0.2 0.6 0.4}]]
} -result {0.800000 0.466667}

test record-9 {a diverging sequence fails} -body {
    measure::settled_value {0.1 0.2 0.4}
} -returnCodes error -match glob -result {*does not converge*}

test record-11 {a record flat within the tolerance stands at its last value, not its extrapolation} -body {
    set record {0.6001 0.6004 0.6002}
    list [format %.6f [measure::settled_value $record 0.5e-3]] [format %.6f [measure::settled_value $record]]
} -result {0.600200 0.600280}

test record-12 {one step beyond the tolerance is enough to extrapolate, rising or falling} -body {
    list [format %.6f [measure::settled_value {0.3 0.55 0.675} 0.2]] [format %.6f [measure::settled_value {0.8 0.55 0.425} 0.2]]
} -result {0.800000 0.300000}

test record-13 {a negative tolerance fails} -body {
    measure::settled_value {0.1 0.2 0.25} -1
} -returnCodes error -match glob -result {*must not be negative*}

test record-10 {two values are not enough} -body {
    measure::settled_value {0.1 0.2}
} -returnCodes error -match glob -result {*three values*}

# BINARY RAW FILES

# A raw file as ngspice writes it, with three points of time and two nodes.
proc write_raw {name points {cut 0}} {
    set header "Title: test\nDate: today\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\nNo. Points: $points\nVariables:\n\t0\ttime\ttime\n\t1\tV(XDUT.A)\tvoltage\n\t2\tv(b)\tvoltage\nBinary:\n"
    set values {}
    for {set index 0} {$index < 3} {incr index} {
        lappend values [expr {$index * 1e-9}] [expr {0.1 + $index}] [expr {-0.5 * $index}]
    }
    set bytes [binary format q* $values]
    set bytes [string range $bytes 0 end-$cut]
    set path [file join $::scratch $name]
    set handle [open $path wb]
    puts -nonewline $handle [encoding convertto ascii $header]$bytes
    close $handle
    return $path
}

test raw-1 {names are read in lower case and a point is read whole, first and last} -body {
    set header [measure::raw_header [write_raw three.raw 3]]
    set last [measure::raw_point $header 2]
    set first [measure::raw_point $header 0]
    list [dict get $header names] [dict get $last time] [dict get $last v(xdut.a)] [dict get $last v(b)] [dict get $first v(b)]
} -result {{time v(xdut.a) v(b)} 2e-9 2.1 -1.0 -0.0}

test raw-2 {a point outside the file fails} -body {
    measure::raw_point [measure::raw_header [write_raw outside.raw 3]] 3
} -returnCodes error -match glob -result {*outside 0 to 2*}

test raw-3 {a file cut short fails} -body {
    measure::raw_header [write_raw cut.raw 3 8]
} -returnCodes error -match glob -result {*bytes, the header promises*}

test raw-4 {a text file is not a raw file} -body {
    measure::raw_header [write_file notraw.raw "time v(a)\n0 1\n"]
} -returnCodes error -match glob -result {*not an ngspice binary raw file*}

test raw-5 {a missing file fails} -body {
    measure::raw_header [file join $scratch none.raw]
} -returnCodes error -match glob -result {*no such file*}

# ONES DENSITY

test density-1 {five ones in eight bits} -body {
    run_script density.tcl [write_file bits.txt "1\n0\n1\n1\n0\n1\n0\n1\n"]
} -result {0 {ones_density = 0.6250}}

test density-2 {a value that is not a bit fails} -body {
    run_script density.tcl [write_file badbits.txt "1\n0\n2\n"]
} -match glob -result {1 *not a bit*}

test density-3 {an empty file fails} -body {
    lindex [run_script density.tcl [write_file nobits.txt "\n"]] 0
} -result 1

# SIMULATED POINTS

test before-1 {the last point at or before an instant, never interpolated} -body {
    set times {0 1e-9 2e-9 3e-9}
    set values {10 11 12 13}
    list [measure::value_before $times $values 1.5e-9] [measure::value_before $times $values 2e-9] \
        [measure::value_before $times $values 0] [measure::value_before $times $values 5e-9]
} -result {11 12 10 13}

test before-2 {an instant before the record fails} -body {
    measure::value_before {1 2} {3 4} 0.5
} -returnCodes error -match glob -result {*before the record*}

test rise-points-1 {every upward crossing, as the point below the level} -body {
    measure::rise_points {0 1 2 3 4 5 6} {0 1 0 0.2 1 1 0} 0.5
} -result {0 3}

test fall-points-1 {every downward crossing, as the point above the level} -body {
    measure::fall_points {0 1 2 3 4 5 6} {1 0 1 1 0.2 1 0} 0.5
} -result {0 3 5}

test arrival-1 {the first point after the start within the band} -body {
    set times {0 1 2 3 4 5}
    set values {0 1.2 0 0.3 1.1 1.2}
    list [measure::arrival $times $values 2 1.2 0.6] [measure::arrival $times $values 0 1.2 0.6] \
        [measure::arrival $times $values 2 0 0.6] [measure::arrival $times $values 6 1.2 0.6]
} -result {4 1 2 {}}

# LATCH REGENERATION

test regeneration-1 {the first point apart by the level, one entry a strobe} -body {
    set times {0 1 2 3 4 5 6 7 8 9}
    set first {1 1 0.6 0.2 0 1 1 0.6 0.6 0.6}
    set second {1 1 0.6 0.9 1 1 1 0.6 0.6 0.6}
    measure::regeneration $times $first $second {1.5 5.5} 0.5 3
} -result {1.5 {}}

test regeneration-2 {a latch that parts after the window is not resolved} -body {
    measure::regeneration {0 1 2 3 4} {1 0.6 0.6 0.6 0} {1 0.6 0.6 0.6 1} {0.5} 0.5 3
} -result {{}}

test regeneration-3 {records of different lengths fail} -body {
    measure::regeneration {0 1 2} {1 1} {1 1 1} {0.5} 0.5 3
} -returnCodes error -match glob -result {*differ in length*}

# LOOP EQUATIONS

# An ideal second-order loop at +0.25 FS, with each stage's step scaled by a gain
# and stage 2's DAC keeping a share of the last bit.
proc ideal_loop {count {gain1 1.0} {gain2 1.0} {memory 0.0}} {
    set v1 0.0
    set v2 0.0
    set previous 1
    set ends1 {}
    set ends2 {}
    set bits {}
    for {set k 0} {$k < $count} {incr k} {
        set bit [expr {$v2 > 0 ? 1 : 0}]
        set y [expr {2 * $bit - 1}]
        set dac2 [expr {($y - $memory * $previous) * 0.8}]
        set next1 [expr {$v1 + $gain1 * (0.2 - $y * 0.8) / 6.0}]
        set v2 [expr {$v2 + $gain2 * (0.5 * $v1 - $dac2 / 6.0)}]
        set v1 $next1
        set previous $y
        lappend ends1 $v1
        lappend ends2 $v2
        lappend bits $bit
    }
    list $ends1 $ends2 $bits
}

set loop_capacitors {cs1 12 ci1 72 cs2 3 cd2 1 ci2 6}

test loop-1 {the ideal loop has no error and a density near 0.625} -body {
    lassign [ideal_loop 200] ends1 ends2 bits
    set errors [measure::loop_error $ends1 $ends2 $bits 0.2 0.8 $::loop_capacitors]
    list {*}[lmap value $errors {format %.4f $value}] [format %.2f [measure::ones_density $bits]]
} -result {0.0000 0.0000 0.62}

test loop-2 {a stage-1 step 1 % short gives 1 % in stage 1 alone} -body {
    lassign [ideal_loop 200 0.99] ends1 ends2 bits
    lmap value [measure::loop_error $ends1 $ends2 $bits 0.2 0.8 $::loop_capacitors] {format %.3f $value}
} -result {1.000 0.000}

test loop-3 {a stage-2 step 3 % long gives 3 % in stage 2 alone} -body {
    lassign [ideal_loop 200 1.0 1.03] ends1 ends2 bits
    lmap value [measure::loop_error $ends1 $ends2 $bits 0.2 0.8 $::loop_capacitors] {format %.3f $value}
} -result {0.000 3.000}

test loop-4 {a stage-1 step twice the equations gives 100 %} -body {
    lassign [ideal_loop 200 2.0] ends1 ends2 bits
    format %.1f [lindex [measure::loop_error $ends1 $ends2 $bits 0.2 0.8 $::loop_capacitors] 0]
} -result 100.0

test loop-5 {bits of the wrong sign give a large error in both stages} -body {
    lassign [ideal_loop 200] ends1 ends2 bits
    set inverted [lmap bit $bits {expr {1 - $bit}}]
    set errors [measure::loop_error $ends1 $ends2 $inverted 0.2 0.8 $::loop_capacitors]
    expr {[lindex $errors 0] > 100 && [lindex $errors 1] > 50}
} -result 1

test loop-6 {the bit of the clock before, one edge late, is caught} -body {
    lassign [ideal_loop 200] ends1 ends2 bits
    set late [list 1 {*}[lrange $bits 0 end-1]]
    expr {[lindex [measure::loop_error $ends1 $ends2 $late 0.2 0.8 $::loop_capacitors] 0] > 50}
} -result 1

test loop-7 {a stage-2 DAC keeping 77 % of the last bit shows in stage 2} -body {
    lassign [ideal_loop 200 1.0 1.0 0.77] ends1 ends2 bits
    set errors [measure::loop_error $ends1 $ends2 $bits 0.2 0.8 $::loop_capacitors]
    list [format %.3f [lindex $errors 0]] [expr {[lindex $errors 1] > 20}]
} -result {0.000 1}

test loop-13 {a stage-2 DAC keeping 1.6 % of the last bit fails the 2 % limit, 1 % passes it} -body {
    set errors {}
    foreach memory {0.016 0.01} {
        lassign [ideal_loop 200 1.0 1.0 $memory] ends1 ends2 bits
        lappend errors [expr {[lindex [measure::loop_error $ends1 $ends2 $bits 0.2 0.8 $::loop_capacitors] 1] > 2.0}]
    }
    set errors
} -result {1 0}

test loop-8 {swapped sampling and DAC capacitors of stage 2 are caught} -body {
    lassign [ideal_loop 200] ends1 ends2 bits
    set swapped {cs1 12 ci1 72 cs2 1 cd2 3 ci2 6}
    expr {[lindex [measure::loop_error $ends1 $ends2 $bits 0.2 0.8 $swapped] 1] > 50}
} -result 1

test loop-9 {a missing capacitor fails} -body {
    lassign [ideal_loop 20] ends1 ends2 bits
    measure::loop_error $ends1 $ends2 $bits 0.2 0.8 {cs1 12 ci1 72 cs2 3 ci2 6}
} -returnCodes error -match glob -result {*cd2 is missing*}

test loop-10 {a garbled bit fails} -body {
    lassign [ideal_loop 20] ends1 ends2 bits
    measure::loop_error $ends1 $ends2 [lreplace $bits 5 5 x] 0.2 0.8 $::loop_capacitors
} -returnCodes error -match glob -result {*not a bit*}

test loop-11 {outputs and bits of different lengths fail} -body {
    lassign [ideal_loop 20] ends1 ends2 bits
    measure::loop_error [lrange $ends1 1 end] $ends2 $bits 0.2 0.8 $::loop_capacitors
} -returnCodes error -match glob -result {*outputs for 20 bits*}

test loop-12 {a garbled output fails} -body {
    lassign [ideal_loop 20] ends1 ends2 bits
    measure::loop_error $ends1 [lreplace $ends2 3 3 nan?] $bits 0.2 0.8 $::loop_capacitors
} -returnCodes error -match glob -result {*not a number*}

# DECISIONS

test decisions-1 {a bit against its input is counted, small inputs are not judged} -body {
    measure::wrong_decisions {0.01 -0.01 0.001 -0.02 -0.0015} {1 0 0 1 1} 2e-3
} -result {1 3}

test decisions-2 {inputs of the other sign count every judged bit} -body {
    measure::wrong_decisions {-0.01 0.01 -0.001 -0.02} {1 0 0 1} 2e-3
} -result {3 3}

test decisions-3 {a garbled bit fails} -body {
    measure::wrong_decisions {0.01 -0.01} {1 z} 2e-3
} -returnCodes error -match glob -result {*not a bit*}

test decisions-4 {a missing input fails} -body {
    measure::wrong_decisions {0.01} {1 0} 2e-3
} -returnCodes error -match glob -result {*1 inputs for 2 bits*}

test decisions-5 {a garbled input fails} -body {
    measure::wrong_decisions {0.01 abc} {1 0} 2e-3
} -returnCodes error -match glob -result {*not a number*}

test worst-1 {the larger of two in either order} -body {
    list [measure::worst {1.5 4.25}] [measure::worst {4.25 1.5}]
} -result {4.25 4.25}

test worst-2 {a garbled value fails} -body {
    measure::worst {1.5 none}
} -returnCodes error -match glob -result {*not a number*}

# SEQUENCER LOG

test sequencer-1 {the state of the last falling edge at or before the instant} -body {
    set path [write_file sequencer.log "state 0 xxx xx\nstate 100 001 10\ncheck 80 001 10 00\nstate 300 011 11\n"]
    list [measure::sequencer_state $path 299] [measure::sequencer_state $path 300]
} -result {{001 10} {011 11}}

test sequencer-2 {an unknown flop fails} -body {
    measure::sequencer_state [write_file unknown.log "state 0 000 00\nstate 100 0x1 10\n"] 150
} -returnCodes error -match glob -result {*is unknown*}

test sequencer-3 {a garbled line fails} -body {
    measure::sequencer_state [write_file garbled.log "state 0 000 00\nstat 100 011 10\n"] 150
} -returnCodes error -match glob -result {*not a known state line*}

test sequencer-4 {no state before the instant fails} -body {
    measure::sequencer_state [write_file late.log "state 200 000 00\n"] 150
} -returnCodes error -match glob -result {*no state at or before*}

test sequencer-5 {a missing log fails} -body {
    measure::sequencer_state [file join $scratch none.log] 150
} -returnCodes error -match glob -result {*no such file*}

# WAKE-UP

# A held output that takes v(k) = settled + amplitude ratio^k + (-1)^k ripple
# through each clock k of 100 ns. Neighbouring averages then settle
# geometrically to the settled value, which leaves amplitude ratio^k +
# (-1)^k ripple as the error in clock k.
proc held_record {settled amplitude ratio ripple clocks} {
    set times {}
    set values {}
    for {set k 0} {$k < $clocks} {incr k} {
        set value [expr {$settled + $amplitude * pow($ratio, $k) + ($k % 2 ? -$ripple : $ripple)}]
        lappend times [expr {$k * 100e-9}] [expr {($k + 1) * 100e-9 - 1e-12}]
        lappend values $value $value
    }
    return [list $times $values]
}

test wakeup-1 {the error at READY in clock 10 is the decay and the ripple left there} -body {
    lassign [held_record 0.6 0.1 0.7 1e-3 14] times values
    format %.4f [expr {1e3 * [measure::wakeup_error $times [list $values] 1030e-9 100e-9]}]
} -result [format %.4f [expr {1e3 * (0.1 * pow(0.7, 10) + 1e-3)}]]

test wakeup-2 {the worse output wins, whichever comes first} -body {
    lassign [held_record 0.6 0.1 0.7 1e-3 14] times worse
    lassign [held_record 0.4 -0.05 0.7 1e-3 14] times better
    list [format %.4f [expr {1e3 * [measure::wakeup_error $times [list $worse $better] 1030e-9 100e-9]}]] \
        [format %.4f [expr {1e3 * [measure::wakeup_error $times [list $better $worse] 1030e-9 100e-9]}]]
} -result {3.8248 3.8248}

test wakeup-3 {READY a clock early reads that clock, not the last one} -body {
    lassign [held_record 0.6 0.1 0.7 1e-3 14] times values
    format %.4f [expr {1e3 * [measure::wakeup_error $times [list $values] 930e-9 100e-9]}]
} -result [format %.4f [expr {1e3 * (0.1 * pow(0.7, 9) - 1e-3)}]]

test wakeup-4 {an output flat to half a millivolt reads its ripple alone} -body {
    lassign [held_record 0.6 0 0.7 1e-3 14] times values
    format %.4f [expr {1e3 * [measure::wakeup_error $times [list $values] 1030e-9 100e-9]}]
} -result 1.0000

test wakeup-5 {a record that starts after the eighth clock before READY fails} -body {
    lassign [held_record 0.6 0.1 0.7 1e-3 14] times values
    measure::wakeup_error [lrange $times 6 end] [list [lrange $values 6 end]] 1030e-9 100e-9
} -returnCodes error -match glob -result {*eight clocks before READY*}

test wakeup-6 {a record that ends before READY fails} -body {
    lassign [held_record 0.6 0.1 0.7 1e-3 14] times values
    measure::wakeup_error [lrange $times 0 19] [list [lrange $values 0 19]] 1030e-9 100e-9
} -returnCodes error -match glob -result {*eight clocks before READY*}

test wakeup-7 {a garbled value fails, even far from the samples} -body {
    lassign [held_record 0.6 0.1 0.7 1e-3 14] times values
    measure::wakeup_error $times [list [lreplace $values 0 0 0.6.1]] 1030e-9 100e-9
} -returnCodes error -match glob -result {*not a number*}

test wakeup-11 {a NaN fails} -body {
    lassign [held_record 0.6 0.1 0.7 1e-3 14] times values
    measure::wakeup_error $times [list [lreplace $values 5 5 nan]] 1030e-9 100e-9
} -returnCodes error -match glob -result {*not a number*}

test wakeup-8 {an output shorter than the record fails} -body {
    lassign [held_record 0.6 0.1 0.7 1e-3 14] times values
    measure::wakeup_error $times [list [lrange $values 0 end-1]] 1030e-9 100e-9
} -returnCodes error -match glob -result {*values for*}

test wakeup-9 {times out of order fail} -body {
    lassign [held_record 0.6 0.1 0.7 1e-3 14] times values
    measure::wakeup_error [lreplace $times 3 3 1e-6] [list $values] 1030e-9 100e-9
} -returnCodes error -match glob -result {*backwards*}

test wakeup-10 {no output fails} -body {
    lassign [held_record 0.6 0.1 0.7 1e-3 14] times values
    measure::wakeup_error $times {} 1030e-9 100e-9
} -returnCodes error -match glob -result {*no outputs*}

cleanupTests
