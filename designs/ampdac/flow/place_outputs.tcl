# Port buffers of the bank outputs under their pins, after global placement
set block [ord::get_db_block]

# The port buffers are new since the power grid was built, and a dont-touch instance takes no
# later connection, so they are tied to the supplies now.
global_connect

set site_width [[[lindex [$block getRows] 0] getSite] getWidth]
set core [$block getCoreArea]
set middle [expr {([$core xMin] + [$core xMax]) / 2}]

# the two rows under the top edge, highest first
set rows [lsort -command {apply {{a b} {expr {[lindex [$b getOrigin] 1] - [lindex [$a getOrigin] 1]}}}} [$block getRows]]
set rows [lrange $rows 0 1]

# port buffers of the bank outputs, by pin position
set buffers {}
foreach bterm [$block getBTerms] {
    if {[$bterm getIoType] ne "OUTPUT"} continue
    set drivers {}
    foreach iterm [[$bterm getNet] getITerms] {
        if {[$iterm isOutputSignal]} { lappend drivers $iterm }
    }
    if {[llength $drivers] != 1} {
        error "port [$bterm getName]: [llength $drivers] drivers, expected its one port buffer"
    }
    set driver [lindex $drivers 0]
    set master [[$driver getInst] getMaster]
    if {![string match *buf* [$master getName]]} {
        error "port [$bterm getName] is driven by [$master getName], not a buffer"
    }
    set box [$bterm getBBox]
    lappend buffers [list [expr {([$box xMin] + [$box xMax]) / 2}] $driver]
}

# A buffer at its pin makes the net that drives the matrix a short stub with no clock wire
# beside it, so a clock edge that moves no register cannot bump the line. What couples on
# the register's side stays there, since a buffer's output does not follow a small bump at
# its input. Pins are closer than a buffer is wide, so neighbours alternate between the two
# rows, and the right half is mirrored so that each buffer of bank B sits as its twin of bank A.
proc place_side {buffers rows site_width mirrored} {
    set count 0
    foreach entry $buffers {
        lassign $entry pin_x driver
        set inst [$driver getInst]
        set master [$inst getMaster]
        set row [lindex $rows [expr {$count % 2}]]
        set row_orient [$row getOrient]

        # output pin's centre in the cell
        set pin_box [[lindex [[$driver getMTerm] getMPins] 0] getGeometry]
        set offset 0
        foreach shape $pin_box {
            set offset [expr {max($offset, ([$shape xMin] + [$shape xMax]) / 2)}]
        }
        if {$mirrored} {
            set offset [expr {[$master getWidth] - $offset}]
            set orient [expr {$row_orient eq "R0" ? "MY" : "R180"}]
        } else {
            set orient $row_orient
        }

        set row_x [lindex [$row getOrigin] 0]
        set x [expr {$row_x + round(double($pin_x - $offset - $row_x) / $site_width) * $site_width}]
        $inst setOrient $orient
        $inst setLocation $x [lindex [$row getOrigin] 1]
        $inst setPlacementStatus FIRM
        $inst setDoNotTouch 1
        incr count
    }
}

set left {}
set right {}
foreach entry $buffers {
    if {[lindex $entry 0] < $middle} { lappend left $entry } else { lappend right $entry }
}
set left [lsort -integer -index 0 $left]
set right [lsort -integer -decreasing -index 0 $right]
place_side $left $rows $site_width 0
place_side $right $rows $site_width 1
utl::info FLW 900 "placed [llength $buffers] port buffers under their pins"
