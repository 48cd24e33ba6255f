foreach block {gotsam_hold_pair gotsam_switches gotsam_ota gotsam_cmfb} {
    source layout/$block.tcl
}

namespace eval gotsam_channel {
    # Block origins. The hold pair sits centred over the OTA input pins, so XP and XN
    # leave its two corners with the same run to the OTA.
    variable hold {0.0 135.2}
    variable ota {17.695 0.0}
    variable switches {74.695 100.4}
    variable cmfb {163.695 0.0}
    variable right 222.6
    variable top 274.2
}

# PRIMITIVES

proc gotsam_channel::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
    paint $layer
}

proc gotsam_channel::square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Block pin to absolute coordinates
proc gotsam_channel::at {block x y} {
    variable $block
    lassign [set $block] x0 y0
    return [list [expr {$x0 + $x}] [expr {$y0 + $y}]]
}

# Horizontal runs on metal4, vertical runs on metal3
proc gotsam_channel::hwire {x1 x2 y {width 0.6}} {
    set half [expr {$width / 2.0}]
    rect m4 [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc gotsam_channel::vwire {x y1 y2 {width 0.6}} {
    set half [expr {$width / 2.0}]
    rect m3 [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# via2 onto a metal2 pin or rail
proc gotsam_channel::drop {x y} {
    square m3 $x $y 0.3
    square via2 $x $y 0.14
}

# via3 at a metal3 and metal4 corner
proc gotsam_channel::turn {x y} {
    square m3 $x $y 0.3
    square m4 $x $y 0.3
    square via3 $x $y 0.16
}

proc gotsam_channel::stack {x y} {
    square m3 $x $y 0.3
    square m4 $x $y 0.3
    square via2 $x $y 0.14
    square via3 $x $y 0.16
}

# Via arrays from a metal2 rail up to a metal4 strap, one pad per call
proc gotsam_channel::rail_stack {x y1 y2} {
    rect m3 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $y2
    rect via2 [expr {$x - 0.35}] [expr {$y1 + 0.1}] [expr {$x + 0.35}] [expr {$y2 - 0.1}]
    rect via3 [expr {$x - 0.35}] [expr {$y1 + 0.1}] [expr {$x + 0.35}] [expr {$y2 - 0.1}]
}

proc gotsam_channel::pin {name index layer x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
    label $name c $layer
    port make $index
}

proc gotsam_channel::tag {name layer x y} {
    box values {*}[lmap value [list $x $y $x $y] {format %.3fum $value}]
    label $name c $layer
}

proc gotsam_channel::draw {} {
    variable hold
    variable ota
    variable switches
    variable cmfb
    variable right
    variable top

    # PLACEMENT
    foreach {block cell} {hold gotsam_hold_pair switches gotsam_switches ota gotsam_ota cmfb gotsam_cmfb} {
        lassign [set $block] x y
        box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        getcell $cell
        identify x$block
    }
    lassign $hold hold_x hold_y
    lassign $ota ota_x ota_y
    lassign $switches sw_x sw_y
    lassign $cmfb cmfb_x cmfb_y

    # X NETS
    # The hold ports drop onto one metal4 track under the hold pair, the pair goes down
    # to the OTA pins on metal3, and the switches tap it from their left edge. The XP tap
    # is 1.6 um longer than the XN tap, and the XN track is longer by the same amount.
    set track [expr {$hold_y - 1.0}]
    lassign [at ota 50.625 90.4] xp_x ota_pin_y
    lassign [at ota 52.225 90.4] xn_x
    rect m4 $hold_x [expr {$track - 0.3}] [expr {$hold_x + 2.0}] [expr {$hold_y + 1.0}]
    rect m4 [expr {$hold_x + 137.84}] [expr {$track - 0.3}] [expr {$hold_x + 139.84}] [expr {$hold_y + 1.0}]
    rect m4 $hold_x [expr {$track - 0.3}] [expr {$xp_x + 0.3}] [expr {$track + 0.3}]
    rect m4 [expr {$xn_x - 0.3}] [expr {$track - 0.3}] [expr {$hold_x + 139.84}] [expr {$track + 0.3}]
    foreach x [list $xp_x $xn_x] tap_y {24.2 25.5} {
        vwire $x $ota_pin_y $track
        drop $x $ota_pin_y
        turn $x $track
        lassign [at switches 0.5 $tap_y] pin_x pin_y
        turn $x $pin_y
        hwire $x $pin_x $pin_y
        stack $pin_x $pin_y
    }
    tag XP metal4 [expr {$hold_x + 30.0}] $track
    tag XN metal4 [expr {$hold_x + 110.0}] $track

    # BOTTOM PLATES
    # Both leave the right edge of the hold pair, come down right of the switches and
    # cross them on metal4 to the pins on their left edge.
    foreach name {BN BP} port_y {4.0 136.0} b_x {91.0 93.0} pin_y {10.5 14.48} {
        set b_x [expr {$sw_x + $b_x}]
        set from_x [expr {$hold_x + 141.84}]
        set from_y [expr {$hold_y + $port_y}]
        lassign [at switches 0.5 $pin_y] to_x to_y
        rect m4 $from_x [expr {$from_y - 0.5}] [expr {$b_x + 0.5}] [expr {$from_y + 0.5}]
        rect via3 [expr {$from_x + 0.1}] [expr {$from_y - 0.3}] [expr {$from_x + 0.9}] [expr {$from_y + 0.3}]
        vwire $b_x $to_y $from_y 1.0
        foreach y [list $from_y $to_y] {
            rect via3 [expr {$b_x - 0.4}] [expr {$y - 0.4}] [expr {$b_x + 0.4}] [expr {$y + 0.4}]
        }
        hwire $to_x $b_x $to_y 1.0
        stack $to_x $to_y
        tag $name metal4 [expr {$from_x + 2.0}] $from_y
    }

    # OTA AND CMFB PINS
    foreach {name y} {OUTP 4.1 CMC 5.6 OUTN 8.35 VBN 59.35} {
        lassign [at ota 134.5 $y] x y
        stack $x $y
        set ota_pin($name) [list $x $y]
    }
    foreach {name y} {VBN 17.2 OUTP 18.6 OUTN 20.0} {
        lassign [at cmfb 0.6 $y] x y
        stack $x $y
        set cmfb_pin($name) [list $x $y]
    }
    # CMC is picked up outside the CMFB, which keeps metal3 off its capacitor row.
    lassign [at cmfb -0.8 15.8] x y
    rect m2 [expr {$x - 0.4}] [expr {$y - 0.5}] [expr {$cmfb_x + 0.3}] [expr {$y + 0.5}]
    stack $x $y
    set cmfb_pin(CMC) [list $x $y]

    # GAP BETWEEN THE OTA AND THE CMFB
    set vdd_x [expr {$ota_x + 135.9}]
    set vss_x [expr {$ota_x + 137.6}]
    set column(CMC) [expr {$ota_x + 139.0}]
    set column(VBN) [expr {$ota_x + 140.2}]
    set column(OUTP) [expr {$ota_x + 141.6}]
    set column(OUTN) [expr {$ota_x + 143.0}]
    foreach name {CMC VBN} {
        set x $column($name)
        lassign $ota_pin($name) from_x from_y
        lassign $cmfb_pin($name) to_x to_y
        hwire $from_x $x $from_y
        turn $x $from_y
        vwire $x $from_y $to_y
        turn $x $to_y
        hwire $x $to_x $to_y
        tag $name metal3 $x [expr {($from_y + $to_y) / 2.0}]
    }

    # OUTPUTS
    # Each output runs from the switches along the channel, then down the gap past the
    # OTA and CMFB pins to its port on the bottom edge.
    foreach name {OUTP OUTN} pin_x {16.8 29.2} channel_y {92.4 93.8} {
        set x $column($name)
        lassign [at switches $pin_x 2.1] drop_x drop_y
        drop $drop_x $drop_y
        vwire $drop_x $channel_y $drop_y
        turn $drop_x $channel_y
        hwire $drop_x $x $channel_y 0.8
        turn $x $channel_y
        rect m3 [expr {$x - 0.4}] 0 [expr {$x + 0.4}] $channel_y
        foreach pin [list $ota_pin($name) $cmfb_pin($name)] {
            lassign $pin pin_x pin_y
            hwire $pin_x $x $pin_y
            turn $x $pin_y
        }
    }

    # INPUTS AND VMID
    # These drop over the switches onto their own metal2 lines and run along the channel
    # above the outputs to ports on the right edge. VMID runs between INP and INN, so the
    # two inputs couple into it equally and opposite.
    foreach {name pin_x channel_y} {VMID 45.4 97.3 INP 47.1 95.8 INN 48.8 98.8} {
        lassign [at switches $pin_x 26.9] drop_x drop_y
        drop $drop_x $drop_y
        vwire $drop_x $channel_y $drop_y
        turn $drop_x $channel_y
        rect m4 [expr {$drop_x - 0.3}] [expr {$channel_y - 0.3}] $right [expr {$channel_y + 0.3}]
        set channel($name) $channel_y
    }
    foreach {name pin_x} {INP 4.2 INN 53.16} {
        lassign [at cmfb $pin_x 40.6] x y
        drop $x $y
        vwire $x $y $channel($name)
        turn $x $channel($name)
    }

    # CMFB PHASES TO THE RIGHT EDGE
    foreach {name pin_x run_y} {REFRESH 27.88 45.5 TRANSFER 29.48 44.0} {
        lassign [at cmfb $pin_x 40.6] x y
        drop $x $y
        vwire $x $y $run_y
        turn $x $run_y
        rect m4 [expr {$x - 0.3}] [expr {$run_y - 0.3}] $right [expr {$run_y + 0.3}]
        set run($name) $run_y
    }

    # SWITCH PHASES TO THE TOP EDGE
    # The phases step right over the switch drivers and rise beyond the bottom-plate
    # columns, 5 um apart, which keeps them 30 um clear of the XN spine of the hold pair.
    foreach {name pin_x step_y rise_x} {SAMPLE 82.5 26.9 173.0 HOLD 69.5 25.4 178.0 FEEDBACK 56.5 23.9 183.0} {
        lassign [at switches $pin_x 26.9] x y
        set step_y [expr {$sw_y + $step_y}]
        drop $x $y
        vwire $x $step_y $y
        turn $x $step_y
        hwire $x $rise_x $step_y
        turn $rise_x $step_y
        rect m3 [expr {$rise_x - 0.3}] [expr {$step_y - 0.3}] [expr {$rise_x + 0.3}] $top
        set phase($name) $rise_x
    }

    # VSS
    # A metal4 strap covers the OTA rail and narrows above the IB pin into the gap, where
    # one column feeds the CMFB rail (extended on metal2) and the switch rail above.
    rect m4 0 0 [expr {$ota_x + 132.0}] 2.4
    rect m4 [expr {$ota_x + 132.0}] 1.4 [expr {$vss_x + 0.6}] 2.4
    for {set x 2.0} {$x <= 130.0} {set x [expr {$x + 8.0}]} {
        rail_stack [expr {$ota_x + $x}] 0.3 2.1
    }
    rect m2 [expr {$vss_x - 0.6}] $cmfb_y [expr {$cmfb_x + 0.5}] [expr {$cmfb_y + 1.6}]
    rect m3 [expr {$vss_x - 0.6}] 0.2 [expr {$vss_x + 0.6}] [expr {$sw_y + 1.2}]
    rect via2 [expr {$vss_x - 0.4}] 0.3 [expr {$vss_x + 0.4}] 1.2
    rect via3 [expr {$vss_x - 0.4}] 1.5 [expr {$vss_x + 0.4}] 2.3
    rect via2 [expr {$vss_x - 0.4}] [expr {$sw_y + 0.2}] [expr {$vss_x + 0.4}] [expr {$sw_y + 1.0}]

    # VDD
    # One column in the gap, from the port up over the switch drivers to their top rail.
    # Branches cover the OTA rail (both pieces, narrowed where XP and XN leave it) and
    # the CMFB rail.
    rect m3 [expr {$vdd_x - 0.6}] 0 [expr {$vdd_x + 0.6}] [expr {$sw_y + 29.0}]
    rect via2 [expr {$vdd_x - 0.4}] [expr {$sw_y + 28.0}] [expr {$vdd_x + 0.4}] [expr {$sw_y + 28.8}]
    set rail_low [expr {$ota_y + 88.2}]
    set rail_high [expr {$ota_y + 90.7}]
    rect m4 [expr {$ota_x + 0.5}] $rail_low [expr {$ota_x + 47.5}] $rail_high
    rect m4 [expr {$ota_x + 47.5}] $rail_low [expr {$ota_x + 55.5}] [expr {$rail_low + 1.2}]
    rect m4 [expr {$ota_x + 55.5}] $rail_low [expr {$vdd_x + 0.6}] $rail_high
    rect via3 [expr {$vdd_x - 0.4}] [expr {$rail_low + 0.2}] [expr {$vdd_x + 0.4}] [expr {$rail_high - 0.2}]
    foreach x {2 9 16 23 30 37 44 58 65 72 79 86 93 100 107 114 121 128} {
        rail_stack [expr {$ota_x + $x}] [expr {$rail_low + 0.2}] [expr {$rail_high - 0.2}]
    }
    set strap_y [expr {$cmfb_y + 38.6}]
    rect m4 [expr {$vdd_x - 0.6}] [expr {$strap_y - 0.6}] [expr {$cmfb_x + 56.5}] [expr {$strap_y + 0.6}]
    rect via3 [expr {$vdd_x - 0.4}] [expr {$strap_y - 0.5}] [expr {$vdd_x + 0.4}] [expr {$strap_y + 0.5}]
    foreach x {2 9 16 23 34 41 48 55} {
        rail_stack [expr {$cmfb_x + $x}] [expr {$strap_y - 0.5}] [expr {$strap_y + 0.5}]
    }

    # IB
    lassign [at ota 133.5 0.5] ib_x ib_y
    rect m3 [expr {$ib_x - 0.3}] 0 [expr {$ib_x + 0.3}] [expr {$ib_y + 0.3}]
    square via2 $ib_x $ib_y 0.14

    # PORTS
    pin VDD 1 metal3 [expr {$vdd_x - 0.6}] 0 [expr {$vdd_x + 0.6}] 1.0
    pin VSS 2 metal4 0 0 2.0 2.4
    pin INP 3 metal4 [expr {$right - 1.0}] [expr {$channel(INP) - 0.3}] $right [expr {$channel(INP) + 0.3}]
    pin INN 4 metal4 [expr {$right - 1.0}] [expr {$channel(INN) - 0.3}] $right [expr {$channel(INN) + 0.3}]
    foreach name {OUTP OUTN} index {5 6} {
        set x $column($name)
        pin $name $index metal3 [expr {$x - 0.4}] 0 [expr {$x + 0.4}] 1.0
    }
    pin IB 7 metal3 [expr {$ib_x - 0.3}] 0 [expr {$ib_x + 0.3}] 0.8
    pin VMID 8 metal4 [expr {$right - 1.0}] [expr {$channel(VMID) - 0.3}] $right [expr {$channel(VMID) + 0.3}]
    foreach name {SAMPLE FEEDBACK HOLD} index {9 10 11} {
        set x $phase($name)
        pin $name $index metal3 [expr {$x - 0.3}] [expr {$top - 1.0}] [expr {$x + 0.3}] $top
    }
    foreach name {REFRESH TRANSFER} index {12 13} {
        pin $name $index metal4 [expr {$right - 1.0}] [expr {$run($name) - 0.3}] $right [expr {$run($name) + 0.3}]
    }
}

cellname create gotsam_channel
load gotsam_channel
gotsam_channel::draw
select clear
box values 0 0 0 0

file mkdir build/layout
gds write build/layout/gotsam_channel.gds
quit -noprompt
