package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [makeDirectory phases_scratch]

proc inverter {name out in} {
    return "XMN$name $out $in VSSD VSSD sg13_lv_nmos w=1u l=0.13u ng=1 m=1\nXMP$name $out $in VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1"
}

# A generator with one chain from each logic node, a NAND and a NOR feeding
# two of the logic nodes, a feedback inverter and an RC delay on PHI1.
proc generator {{skip ""}} {
    set lines [list ".subckt clockgen CLK EN PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B PHI2E PHI2EB SHARE SHAREB STROBE VDDD VSSD"]
    foreach {name out in} {
        1eh op1e_h a1n 1eb PHI1EB op1e_h 1el op1e_l op1e_h 1ed PHI1E op1e_l
        1h op1_h l1n 1b PHI1B op1_h 1l op1_l op1_h 1d PHI1 op1_l
        2eh op2e_h a2n 2eb PHI2EB op2e_h 2el op2e_l op2e_h 2ed PHI2E op2e_l
        2h op2_h l2n 2b PHI2B op2_h 2l op2_l op2_h 2d PHI2 op2_l
        shh osh_h shn shb SHAREB osh_h shl osh_l osh_h shd SHARE osh_l
        sth ost_h stn stl ost_l ost_h std STROBE ost_l
        a1 a1 a1n y0 y0 PHI1 y1 Y1_in y0
    } {
        if {$name ne $skip} {
            lappend lines [inverter $name $out $in]
        }
    }
    lappend lines \
        "XMNA1a a1n CLK a1_x VSSD sg13_lv_nmos w=1u l=0.13u ng=1 m=1" \
        "XMNA1b a1_x EN VSSD VSSD sg13_lv_nmos w=1u l=0.13u ng=1 m=1" \
        "XMPA1a a1n CLK VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1" \
        "XMPA1b a1n EN VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1" \
        "XMNL2a l2n a1 VSSD VSSD sg13_lv_nmos w=1u l=0.13u ng=1 m=1" \
        "XMPL2a l2_x a1 VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1" \
        "XMPL2b l2n EN l2_x VDDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1" \
        "XRY1 Y1_in Y1_rc VSSD rppd w=0.5e-6 l=17e-6 m=1 b=0" \
        "Cwl_y0 y0 VSSD 5f m=1" \
        "Cwl_a1 a1 VSSD 5f m=1" \
        "Cwl_phi1 PHI1 VSSD 20f m=1" \
        ".ends"
    return [join $lines \n]
}

proc run {text} {
    set path [file join $::scratch clockgen.spice]
    set handle [open $path w]
    puts $handle $text
    close $handle
    set status [catch {exec [info nameofexecutable] [file join $::root benches clockgen_phases.tcl] $path 2>@1} output]
    return [list $status $output]
}

test phases-1 {every chain, the feedback inverter and the wire loads, nothing else} -body {
    lassign [run [generator]] status output
    set names [lmap line [split $output \n] {
        expr {[regexp {^[XC]} $line] ? [lindex $line 0] : [continue]}
    }]
    list $status [lindex [split $output \n] 0] [lsort $names]
} -result {0 {* clock generator phase stages, taken from clockgen.spice: 46 transistors, 2 feedback transistors as load} {Cwl_phi1 Cwl_y0 XMN1b XMN1d XMN1eb XMN1ed XMN1eh XMN1el XMN1h XMN1l XMN2b XMN2d XMN2eb XMN2ed XMN2eh XMN2el XMN2h XMN2l XMNshb XMNshd XMNshh XMNshl XMNstd XMNsth XMNstl XMNy0 XMP1b XMP1d XMP1eb XMP1ed XMP1eh XMP1el XMP1h XMP1l XMP2b XMP2d XMP2eb XMP2ed XMP2eh XMP2el XMP2h XMP2l XMPshb XMPshd XMPshh XMPshl XMPstd XMPsth XMPstl XMPy0}}

test phases-2 {the subcircuit's ports} -body {
    lindex [split [lindex [run [generator]] 1] \n] 1
} -result {.subckt clockgen_phases A1N L1N A2N L2N SHN STN PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B PHI2E PHI2EB SHARE SHAREB STROBE VDDD VSSD}

test phases-3 {an output that no chain reaches fails} -body {
    run [generator 2ed]
} -result {1 {*no inverter chain from the logic nodes reaches PHI2E*}} -match glob

test phases-4 {a netlist without the generator fails} -body {
    run ".subckt other A B\n.ends"
} -result {1 {*no complete .subckt clockgen*}} -match glob

test phases-5 {other ports fail} -body {
    run [string map {"CLK EN PHI1 " "CLK EN RST PHI1 "} [generator]]
} -result {1 {*clockgen ports are*}} -match glob

cleanupTests
