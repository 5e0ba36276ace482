# Pins of ampdac_logic
# Bank A's outputs sit at the left end of the top edge, under matrix A's control pins, and
# bank B's mirror them at the right end, so the straps to the two matrices match. CLK
# enters at the middle of the bottom edge with INTERP and D beside it.
set width [lindex [ord::get_die_area] 2]
set top [lindex [ord::get_die_area] 3]
set pitch 0.96

# bank outputs, in the order of the core's control pins
set lines {}
foreach bit {0 1 2 3} { lappend lines B\[$bit\] }
for {set segment 1} {$segment <= 15} {incr segment} { lappend lines T\[$segment\] }
set index 0
foreach line $lines {
    set x [expr {2.40 + $pitch * $index}]
    place_pin -pin_name A_$line -layer Metal2 -location [list $x $top] -pin_size {0.2 0.8}
    place_pin -pin_name B_$line -layer Metal2 -location [list [expr {$width - $x}] $top] -pin_size {0.2 0.8}
    incr index
}

# clock and inputs, in steps of two tracks from the middle
set middle [expr {$width / 2}]
foreach {name step} {D[0] -4 D[1] -3 D[2] -2 D[3] -1 CLK 0 INTERP 1 D[4] 2 D[5] 3 D[6] 4 D[7] 5} {
    set x [expr {$middle + 2 * $pitch * $step}]
    place_pin -pin_name $name -layer Metal2 -location [list $x 0] -pin_size {0.2 0.8}
}
