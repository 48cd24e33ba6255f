namespace eval gotsam_hold_pair {
    variable unit_w 26.71      ;# generated unit, metal3 plate
    variable unit_h 25.25
    variable top_inset 0.395   ;# metal4 top plate inside the metal3 plate
    variable top_offset -0.73  ;# top plate centre, left of the plate centre
    variable channel 7.0       ;# gap between plates, both directions
    variable line 1.5          ;# width of every strap
    variable clearance 1.5     ;# plate to strap, keeps foreign metal3 1.34 um off the MIM edge
    variable tap 3.0
    variable x0 6.0            ;# lower-left plate of the array
    variable y0 9.0
}

proc gotsam_hold_pair::rect {layer x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
    paint $layer
}

proc gotsam_hold_pair::pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

proc gotsam_hold_pair::draw {} {
    foreach name {unit_w unit_h top_inset top_offset channel line clearance tap x0 y0} {
        variable $name
    }

    set pitch_x [expr {$unit_w + $channel}]
    set pitch_y [expr {$unit_h + $channel}]
    set x_right [expr {$x0 + 3 * $pitch_x + $unit_w}]
    set y_top [expr {$y0 + 3 * $pitch_y + $unit_h}]

    # UNITS
    set index(P) 0
    set index(N) 0
    for {set row 0} {$row < 4} {incr row} {
        for {set column 0} {$column < 4} {incr column} {
            set side [expr {($row + $column) % 2 == 0 ? "P" : "N"}]
            set name "c[string tolower $side][incr index($side)]"
            set x [expr {$x0 + $column * $pitch_x}]
            set y [expr {$y0 + $row * $pitch_y}]
            box values {*}[lmap value [list $x $y $x $y] {format %.3fum $value}]
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 24.85 l 24.85
            set unit($row,$column) [list $side $x $y]
        }
    }

    # Every X tooth runs the full width and every B line the full height, so each tooth
    # crosses all eight B lines and both sides see the same crossings.

    # X SPINES, METAL4
    set xp_spine [list [expr {$x0 - 6}] [expr {$x0 - 4}]]
    set xn_spine [list [expr {$x_right + 4}] [expr {$x_right + 6}]]
    set spine_top [expr {$y_top + $clearance + $line}]
    rect m4 [lindex $xp_spine 0] 0 [lindex $xp_spine 1] $spine_top
    rect m4 [lindex $xn_spine 0] 0 [lindex $xn_spine 1] $spine_top

    # X TEETH AND TAPS
    # XP runs under each row and taps P units from below, XN runs over each row and
    # taps N units from above.
    set tooth_left [expr {[lindex $xp_spine 1] + 1}]
    set tooth_right [expr {[lindex $xn_spine 0] - 1}]
    for {set row 0} {$row < 4} {incr row} {
        set y [expr {$y0 + $row * $pitch_y}]
        set xp_low [expr {$y - $clearance - $line}]
        set xn_low [expr {$y + $unit_h + $clearance}]
        rect m4 [lindex $xp_spine 0] $xp_low $tooth_right [expr {$xp_low + $line}]
        rect m4 $tooth_left $xn_low [lindex $xn_spine 1] [expr {$xn_low + $line}]
        for {set column 0} {$column < 4} {incr column} {
            lassign $unit($row,$column) side ux uy
            set center [expr {$ux + $unit_w / 2.0 + $top_offset}]
            set left [expr {$center - $tap / 2.0}]
            set right [expr {$center + $tap / 2.0}]
            if {$side eq "P"} {
                rect m4 $left [expr {$xp_low + $line}] $right [expr {$uy + $top_inset + 1}]
            } else {
                rect m4 $left [expr {$uy + $unit_h - $top_inset - 1}] $right $xn_low
            }
        }
    }

    # B LINES AND TAPS, METAL3
    # BP runs left of each column and taps P plates from the left, BN runs right of each
    # column and taps N plates from the right.
    set bp_spine [list [expr {$y_top + $clearance + $line + 1}] [expr {$y_top + $clearance + $line + 3}]]
    set bn_spine [list [expr {$y0 - 6}] [expr {$y0 - 4}]]
    for {set column 0} {$column < 4} {incr column} {
        set x [expr {$x0 + $column * $pitch_x}]
        set bp_low [expr {$x - $clearance - $line}]
        set bn_low [expr {$x + $unit_w + $clearance}]
        rect m3 $bp_low [expr {$y0 - $clearance - $line}] [expr {$bp_low + $line}] [lindex $bp_spine 1]
        rect m3 $bn_low [lindex $bn_spine 0] [expr {$bn_low + $line}] [expr {$y_top + $clearance + $line}]
        for {set row 0} {$row < 4} {incr row} {
            lassign $unit($row,$column) side ux uy
            set bottom [expr {$uy + $unit_h / 2.0 - $tap / 2.0}]
            set top [expr {$bottom + $tap}]
            if {$side eq "P"} {
                rect m3 [expr {$bp_low + $line}] $bottom [expr {$ux + 1}] $top
            } else {
                rect m3 [expr {$ux + $unit_w - 1}] $bottom $bn_low $top
            }
        }
    }

    # B SPINES
    set edge [expr {$x_right + 9}]
    rect m3 [expr {$x0 - $clearance - $line}] [lindex $bp_spine 0] $edge [lindex $bp_spine 1]
    rect m3 [expr {$x0 - $clearance - $line}] [lindex $bn_spine 0] $edge [lindex $bn_spine 1]

    # PORTS
    pin XP 1 metal4 [lindex $xp_spine 0] 0 [lindex $xp_spine 1] 2
    pin BP 2 metal3 [expr {$edge - 2}] [lindex $bp_spine 0] $edge [lindex $bp_spine 1]
    pin XN 3 metal4 [lindex $xn_spine 0] 0 [lindex $xn_spine 1] 2
    pin BN 4 metal3 [expr {$edge - 2}] [lindex $bn_spine 0] $edge [lindex $bn_spine 1]
}

# Created in memory first, because load alone would read a stale gotsam_hold_pair.mag from disk
cellname create gotsam_hold_pair
load gotsam_hold_pair
gotsam_hold_pair::draw
select clear
box values 0 0 0 0
