# Types out spice/capacitors.spice: the loop capacitors as arrays of one cap_cmim unit.

set unit_um 14.8
set arrays {
    cs1_array 12
    ci1_array 72
    cs2_array 3
    cd2_array 1
    ci2_array 6
}

puts "* Loop capacitor arrays, written by spice/capacitors.tcl; do not edit"
puts "* One unit is cap_cmim ${unit_um} um square, about 0.331 pF, so every ratio is a ratio of unit counts."
puts "* The plus plate (top metal, less parasitic) goes to the virtual-ground side."
foreach {name count} $arrays {
    puts ""
    puts ".subckt $name plus minus"
    for {set index 0} {$index < $count} {incr index} {
        puts "xunit$index plus minus cap_cmim w=${unit_um}u l=${unit_um}u"
    }
    puts ".ends $name"
}
