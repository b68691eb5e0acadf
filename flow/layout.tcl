# tidmix_trim: unrouted nets, antennas, cells and area of the routed layout
read_db $::env(TIDMIX_ODB)
set block [ord::get_db_block]

set unrouted 0
foreach net [$block getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
    set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$terminals >= 2 && [$net getWire] eq "NULL"} {
        puts "unrouted net [$net getName]"
        incr unrouted
    }
}

set antenna_nets [check_antennas]

# cells are every instance but fillers and taps
set cells 0
set cell_area 0.0
set micron [$block getDbUnitsPerMicron]
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getType] in {CORE_SPACER CORE_WELLTAP ENDCAP ENDCAP_PRE ENDCAP_POST}} continue
    incr cells
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $micron / $micron}]

puts "unrouted_nets = $unrouted"
puts "antenna_nets = $antenna_nets"
puts "cells = $cells"
puts "cell_area_um2 = [format %.1f $cell_area]"
puts "core_area_um2 = [format %.1f $core_area]"
