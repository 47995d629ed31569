source [file join [file dirname [info script]] .. tcl measure.tcl]
source [file join [file dirname [info script]] macro.tcl]
source [file join [file dirname [info script]] sampler_clock.tcl]

measure::main {
    phases::bench $phases::root/benches/sampler.sp [list $phases::root/benches/sampler_post.tcl]
}
