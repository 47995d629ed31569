set root [file normalize [file join [file dirname [info script]] ..]]
set dir $env(SIGNOFF_DIR)

puts [exec tclsh $root/tcl/sfdr.tcl $dir/held.txt]
puts [string map {sfdr_db cs1_voltage_sfdr_db} [exec tclsh $root/tcl/sfdr.tcl $dir/cs1_voltage.txt]]
puts [exec tclsh $root/tcl/stress.tcl -vdd $env(SIGNOFF_VDD) -waves $dir/waves.txt \
    -netlist $env(SIGNOFF_NETLIST),$dir/sampler.sp -top "xdut inp inn outp outn vwb phi1 vdda 0 sampler" \
    -substrate 0 -isolation vdda]
