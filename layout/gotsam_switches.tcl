namespace eval gotsam_switches {
    variable axis 23.0         ;# mirror axis between the P half (left) and the N half
    variable row_y {21.38 18.62 15.86 13.1}   ;# centres of switch rows 1 to 4, 2.76 um apart
    variable width 89.0
    variable vdd_rail {27.8 29.0}
    variable vss_rail {0.0 1.2}
    variable port_row {26.4 27.4}             ;# top edge ports, under the VDD rail
    variable half 0.15                        ;# half width of a routing track

    # Distances from the axis of the vertical metal2 lines in each half
    variable line_u
    array set line_u {
        sample_n 0.6  hold_n 1.2  feedback_n 10.5  feedback_p 11.8
        hold_p 20.6  sample_p 21.3  x_drop 11.15  outp 6.2  inp 4.5
    }

    # Feed tracks below the switches: gate signal, feed y, fork y
    variable forks {
        sample_p   3.3 3.9
        hold_p     4.5 5.1
        feedback_p 5.7 6.3
        feedback_n 6.9 7.5
        hold_n     8.1 8.7
        sample_n   9.3 9.9
    }
    variable bn_track 10.5
    variable inn_track 11.1
    variable inp_track 11.7

    # Corridor over row 1 (metal2)
    variable vmid_line {22.9 23.3}
    variable xp_line {24.0 24.4}
    variable xn_line {25.3 25.7}
}

# PRIMITIVES

proc gotsam_switches::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
    paint $layer
}

# Vias on gate jumpers leave out the metal1 pad, because the jumper already covers them
# along y.
proc gotsam_switches::via1 {x y {pads {m1 m2}}} {
    if {"m1" in $pads} {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# mcon with its metal1 cover stretched along y
proc gotsam_switches::mcon {x y} {
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc gotsam_switches::hline {layer x1 x2 y} {
    variable half
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc gotsam_switches::vline {layer x y1 y2} {
    variable half
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc gotsam_switches::pin {name index x1 y1 x2 y2} {
    rect m2 $x1 $y1 $x2 $y2
    label $name c metal2
    port make $index
}

# Places a generated device centred on (x, y). Rotated devices run their gate along x.
proc gotsam_switches::device {name type w l x y rotated} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name w $w l $l
    select cell $name
    if {$rotated} {rotate 90}
    lassign [box values] x1 y1 x2 y2   ;# internal units of 5 nm
    set left [expr {$x - ($x2 - $x1) * 0.0025}]
    set bottom [expr {$y - ($y2 - $y1) * 0.0025}]
    move to [format %.3fum $left] [format %.3fum $bottom]
    select clear
}

# SWITCH HALF
# Drawn in distances u from the axis, x = axis + side * u, so the N half is the
# exact mirror of the P half.

proc gotsam_switches::x_of {side u} {
    variable axis
    return [expr {$axis + $side * $u}]
}

proc gotsam_switches::urect {side layer u1 y1 u2 y2} {
    rect $layer [x_of $side $u1] $y1 [x_of $side $u2] $y2
}

proc gotsam_switches::uvia1 {side u y} {
    via1 [x_of $side $u] $y
}

proc gotsam_switches::half {side tag} {
    variable row_y
    variable line_u
    variable half
    variable forks
    variable vmid_line
    variable vss_rail
    variable vdd_rail
    lassign $row_y r1 r2 r3 r4

    # DEVICES
    # Every switch device is rotated the same way in both halves.
    set nvt sky130_fd_pr__nfet_03v3_nvt
    set lvt sky130_fd_pr__pfet_01v8_lvt
    device xclamp${tag}_n $nvt 1 0.5 [x_of $side 3.51] $r1 1
    device xs3b${tag}_n $nvt 2 0.5 [x_of $side 7.57] $r1 1
    device xs3a${tag}_n $nvt 4 0.5 [x_of $side 5.01] $r2 1
    device xs2${tag}_n $nvt 4 0.5 [x_of $side 5.01] $r3 1
    device xs1${tag}_n $nvt 3 0.5 [x_of $side 5.01] $r4 1
    device xs3b${tag}_p $lvt 2 0.35 [x_of $side 14.595] $r1 1
    device xclamp${tag}_p $lvt 1 0.35 [x_of $side 18.225] $r1 1
    device xs3a${tag}_p $lvt 4 0.35 [x_of $side 15.595] $r2 1
    device xs2${tag}_p $lvt 4 0.35 [x_of $side 15.595] $r3 1
    device xs1${tag}_p $lvt 3 0.35 [x_of $side 15.595] $r4 1

    # One well for the PMOS column
    urect $side nwell 12.5 [expr {$r4 - 1.155}] 19.82 [expr {$r1 + 1.155}]

    # SOURCE AND DRAIN BARS
    # x (top of row 1), clamp tops (VMID), mid, OUT, B and IN
    urect $side m1 6.57 [expr {$r1 + 0.37}] 15.595 [expr {$r1 + 0.8}]
    urect $side m1 3.01 [expr {$r1 + 0.37}] 4.01 [expr {$r1 + 0.8}]
    urect $side m1 17.725 [expr {$r1 + 0.37}] 18.725 [expr {$r1 + 0.8}]
    urect $side m1 3.01 [expr {$r2 + 0.37}] 18.725 [expr {$r1 - 0.37}]
    urect $side m1 3.01 [expr {$r3 + 0.37}] 17.595 [expr {$r2 - 0.37}]
    urect $side m1 3.01 [expr {$r4 + 0.37}] 17.595 [expr {$r3 - 0.37}]
    urect $side m1 3.51 [expr {$r4 - 0.8}] 17.095 [expr {$r4 - 0.37}]

    # GATE JOGS
    # NMOS pads are 0.46 um high, PMOS pads 0.31 um.
    foreach {row u1 u2 line} [list \
            $r1 1.04 2.85 hold_n  $r1 8.73 10.66 feedback_n \
            $r2 7.17 10.66 feedback_n  $r3 1.04 2.85 hold_n  $r4 0.44 3.35 sample_n] {
        urect $side m1 $u1 [expr {$row - 0.23}] $u2 [expr {$row + 0.23}]
        uvia1 $side $line_u($line) $row
    }
    foreach {row u1 u2 line} [list \
            $r1 11.64 13.39 feedback_p  $r1 18.93 20.76 hold_p \
            $r2 11.64 13.39 feedback_p  $r3 17.80 20.76 hold_p  $r4 17.30 21.46 sample_p] {
        urect $side m1 $u1 [expr {$row - 0.155}] $u2 [expr {$row + 0.155}]
        uvia1 $side $line_u($line) $row
    }

    # Unused PMOS pads are stretched to the metal1 minimum area.
    foreach {row u1 u2} [list $r1 15.80 16.18  $r1 17.14 17.52  $r2 17.80 18.18 \
            $r3 13.01 13.39  $r4 13.51 13.89] {
        urect $side m1 $u1 [expr {$row - 0.155}] $u2 [expr {$row + 0.155}]
    }

    # GATE LINES
    # Each runs from its fork below row 4 up to the highest row it drives.
    foreach {line feed fork} $forks {
        set top [expr {$line in {sample_n sample_p} ? $r4 : $r1}]
        vline m2 [x_of $side $line_u($line)] [expr {$fork - 0.16}] [expr {$top + 0.16}]
    }

    # OUT TO THE BOTTOM EDGE, IN DOWN TO ITS TRACK
    set outp_x [x_of $side $line_u(outp)]
    uvia1 $side $line_u(outp) [expr {($r2 + $r3) / 2.0}]
    vline m2 $outp_x 1.6 [expr {($r2 + $r3) / 2.0 + 0.16}]
    uvia1 $side $line_u(inp) [expr {$r4 - 0.585}]

    # VMID DROPS INTO THE CORRIDOR
    set vmid_y [expr {[tcl::mathop::+ {*}$vmid_line] / 2.0}]
    foreach u {3.51 18.225} {
        urect $side m1 [expr {$u - $half}] [expr {$r1 + 0.5}] [expr {$u + $half}] [expr {$vmid_y + 0.16}]
        uvia1 $side $u $vmid_y
    }

    # WELL AND SUBSTRATE TIES
    # Locali straps keep the ties clear of every metal1 track on their way to the rails.
    set rail [lindex $vss_rail 0]
    set strap [x_of $side 2.71]
    rect li [expr {$strap - $half}] [expr {$rail + 0.7}] [expr {$strap + $half}] [expr {$r4 - 1.0}]
    mcon $strap [expr {$rail + 0.9}]
    rect m1 [expr {$strap - 0.16}] [expr {$rail + 0.25}] [expr {$strap + 0.16}] [expr {$rail + 1.05}]
    via1 $strap [expr {$rail + 0.4}]
    set rail [lindex $vdd_rail 1]
    set strap [x_of $side 16.27]
    rect li [expr {$strap - $half}] [expr {$r1 + 0.85}] [expr {$strap + $half}] [expr {$rail - 0.8}]
    mcon $strap [expr {$rail - 0.9}]
    rect m1 [expr {$strap - 0.16}] [expr {$rail - 1.05}] [expr {$strap + 0.16}] [expr {$rail - 0.25}]
    via1 $strap [expr {$rail - 0.4}]
}

# GATE DRIVER
# Columns, left to right: output inverter (the NMOS gate line), input inverter, the
# always-on pass gate and the second output inverter (the PMOS gate line). PMOS row
# on top, NMOS row below, devices unrotated.

proc gotsam_switches::driver {signal x0 yn feed_n feed_p port_index} {
    variable vdd_rail
    variable vss_rail
    variable port_row
    set yp [expr {$yn + 5.335}]
    set low [expr {$yn + 2.0}]
    set mid [expr {$yn + 2.5}]
    set high [expr {$yn + 3.0}]
    set x1 [expr {$x0 + 3.0}]
    set x2 [expr {$x0 + 6.0}]
    set x3 [expr {$x0 + 9.0}]
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8

    # DEVICES
    device x${signal}_on_n $nfet 1.5 0.15 $x0 $yn 0
    device x${signal}_in_n $nfet 0.42 0.15 $x1 $yn 0
    device x${signal}_pass_n $nfet 0.42 0.15 $x2 $yn 0
    device x${signal}_off_n $nfet 0.75 0.15 $x3 $yn 0
    device x${signal}_on_p $pfet 2 0.15 $x0 $yp 0
    device x${signal}_in_p $pfet 0.84 0.15 $x1 $yp 0
    device x${signal}_pass_p $pfet 0.84 0.15 $x2 $yp 0
    device x${signal}_off_p $pfet 1.5 0.15 $x3 $yp 0
    rect nwell [expr {$x0 - 1.055}] [expr {$yp - 2.095}] [expr {$x3 + 1.055}] [expr {$yp + 2.095}]

    # SUPPLY STRAPS AND EXITS
    # Each supply exit carries an mcon onto its device's guard ring.
    rect m1 [expr {$x0 - 0.9}] [expr {$yp + 2.1}] [expr {$x3 + 0.9}] [expr {$yp + 2.4}]
    rect m1 [expr {$x0 - 0.9}] [expr {$yn - 2.1}] [expr {$x3 + 0.9}] [expr {$yn - 1.8}]
    foreach {x side w_p w_n} [list $x0 1 2 1.5  $x1 1 0.84 0.42  $x3 -1 1.5 0.75] {
        set inner [expr {$x + $side * 0.29}]
        set outer [expr {$x + $side * 0.76}]
        set tie [expr {$x + $side * 0.64}]
        rect m1 $inner [expr {$yp + $w_p / 2.0 - 0.2}] $outer [expr {$yp + 2.4}]
        mcon $tie [expr {$yp + $w_p / 2.0 + 0.83}]
        rect m1 $inner [expr {$yn - 2.1}] $outer [expr {$yn - $w_n / 2.0 + 0.2}]
        mcon $tie [expr {$yn - $w_n / 2.0 - 0.785}]
    }
    rect m1 [expr {$x2 + 0.47}] [expr {$yp + 1.105}] [expr {$x2 + 0.77}] [expr {$yp + 2.4}]
    mcon [expr {$x2 + 0.62}] [expr {$yp + 1.25}]
    rect m1 [expr {$x2 - 0.77}] [expr {$yn - 2.1}] [expr {$x2 - 0.47}] [expr {$yn - 0.85}]
    mcon [expr {$x2 - 0.62}] [expr {$yn - 0.995}]
    via1 [expr {$x2 + 1.5}] [expr {$yp + 2.25}]
    vline m2 [expr {$x2 + 1.5}] [expr {$yp + 2.09}] [lindex $vdd_rail 0]
    via1 [expr {$x1 + 1.5}] [expr {$yn - 1.95}]
    vline m2 [expr {$x1 + 1.5}] [lindex $vss_rail 1] [expr {$yn - 1.79}]

    # GATE JUMPERS
    # The outer pads are unused and only stretched to the metal1 minimum area.
    foreach {x w_p w_n} [list $x0 2 1.5  $x1 0.84 0.42  $x2 0.84 0.42  $x3 1.5 0.75] {
        set y [expr {$yp + $w_p / 2.0 + 0.205}]
        rect m1 [expr {$x - 0.145}] $y [expr {$x + 0.145}] [expr {$y + 0.35}]
        set y [expr {$yn - $w_n / 2.0 - 0.16}]
        rect m1 [expr {$x - 0.145}] [expr {$y - 0.35}] [expr {$x + 0.145}] $y
    }
    rect m1 [expr {$x0 - 0.145}] [expr {$yn + 0.91}] [expr {$x0 + 0.145}] [expr {$yp - 1.205}]
    rect m1 [expr {$x1 - 0.145}] [expr {$yn + 0.37}] [expr {$x1 + 0.145}] [expr {$yp - 0.625}]
    rect m1 [expr {$x3 - 0.145}] [expr {$yn + 0.535}] [expr {$x3 + 0.145}] [expr {$yp - 0.955}]

    # OUTPUT AND BAR CONNECTORS
    rect m1 [expr {$x0 - 0.45}] [expr {$yn + 0.2}] [expr {$x0 - 0.29}] [expr {$yp - 0.2}]
    rect m1 [expr {$x1 - 0.45}] [expr {$yn - 0.1}] [expr {$x1 - 0.29}] [expr {$yp + 0.1}]
    rect m1 [expr {$x3 + 0.29}] [expr {$yn}] [expr {$x3 + 0.45}] [expr {$yp - 0.3}]
    rect m1 $x0 [expr {$mid - 0.15}] [expr {$x1 - 0.29}] [expr {$mid + 0.15}]

    # PASS GATE
    # Both strips go up to metal2, which leaves the gate pads free for the cross-coupled
    # supply stubs (PMOS gate to VSS, NMOS gate to VDD).
    foreach y [list $yn $yp] {
        rect m1 [expr {$x2 - 0.44}] [expr {$y - 0.16}] [expr {$x2 - 0.105}] [expr {$y + 0.16}]
        rect m1 [expr {$x2 + 0.105}] [expr {$y - 0.16}] [expr {$x2 + 0.44}] [expr {$y + 0.16}]
        rect via1 [expr {$x2 - 0.40}] [expr {$y - 0.13}] [expr {$x2 - 0.14}] [expr {$y + 0.13}]
        rect via1 [expr {$x2 + 0.14}] [expr {$y - 0.13}] [expr {$x2 + 0.40}] [expr {$y + 0.13}]
    }
    rect m2 [expr {$x2 - 0.42}] [expr {$yn - 0.16}] [expr {$x2 - 0.12}] [expr {$yp + 0.16}]
    rect m2 [expr {$x2 + 0.12}] [expr {$yn - 0.16}] [expr {$x2 + 0.42}] [expr {$yp + 0.16}]
    rect m1 [expr {$x2 - 0.77}] [expr {$yp - 0.855}] [expr {$x2 + 0.145}] [expr {$yp - 0.625}]
    rect m1 [expr {$x2 - 0.77}] [expr {$yn + 0.85}] [expr {$x2 - 0.47}] [expr {$yp - 0.625}]
    mcon [expr {$x2 - 0.62}] [expr {$yn + 0.995}]
    rect m1 [expr {$x2 - 0.145}] [expr {$yn + 0.37}] [expr {$x2 + 0.77}] [expr {$yn + 0.60}]
    rect m1 [expr {$x2 + 0.47}] [expr {$yn + 0.37}] [expr {$x2 + 0.77}] [expr {$yp - 1.105}]
    mcon [expr {$x2 + 0.62}] [expr {$yp - 1.25}]

    # INPUT AND PASSED NODES ON METAL2
    via1 $x1 $high m2
    rect m2 [expr {$x1 - 0.16}] [expr {$high - 0.15}] [expr {$x2 - 0.12}] [expr {$high + 0.15}]
    via1 $x3 $high m2
    rect m2 [expr {$x2 + 0.12}] [expr {$high - 0.15}] [expr {$x3 + 0.16}] [expr {$high + 0.15}]
    set input_x [expr {$x1 + 1.5}]
    vline m2 $input_x [expr {$high - 0.15}] [lindex $port_row 0]
    pin [string toupper $signal] $port_index [expr {$input_x - 0.5}] [lindex $port_row 0] \
        [expr {$input_x + 0.5}] [lindex $port_row 1]

    # OUTPUTS DOWN TO THE FEED TRACKS
    foreach {x feed} [list [expr {$x0 - 0.455}] $feed_n [expr {$x3 + 0.455}] $feed_p] {
        set pad [expr {$x < $x0 ? $x0 - 0.62 : $x3 + 0.29}]
        rect m1 $pad [expr {$low - 0.16}] [expr {$pad + 0.33}] [expr {$low + 0.16}]
        via1 $x $low
        vline m2 $x [expr {$feed - 0.16}] [expr {$low + 0.16}]
        via1 $x $feed
    }
}

proc gotsam_switches::draw {} {
    variable axis
    variable width
    variable forks
    variable line_u
    variable row_y
    variable vdd_rail
    variable vss_rail
    variable port_row
    variable vmid_line
    variable xp_line
    variable xn_line
    variable bn_track
    variable inn_track
    variable inp_track
    lassign $row_y r1 r2 r3 r4

    # SWITCHES
    half -1 p
    half 1 n

    # DRIVERS
    # The drivers sit right of the switches, each output on its own feed track.
    foreach {line y_feed y_fork} $forks {set feed($line) $y_feed}
    foreach {signal x0 index} {feedback 52.0 13  hold 65.0 14  sample 78.0 12} {
        driver $signal $x0 15.3 $feed(${signal}_n) $feed(${signal}_p) $index
        set drop(${signal}_n) [expr {$x0 - 0.455}]
        set drop(${signal}_p) [expr {$x0 + 9.455}]
    }

    # GATE FORKS
    # Each gate signal reaches the axis on its feed track, climbs the axis on metal2 and
    # splits into two mirrored branches, so both halves see the same gate line.
    foreach {line y_feed y_fork} $forks {
        set u $line_u($line)
        hline m1 [expr {$axis - 0.16}] [expr {$drop($line) + 0.16}] $y_feed
        via1 $axis $y_feed
        vline m2 $axis [expr {$y_feed - 0.16}] [expr {$y_fork + 0.16}]
        via1 $axis $y_fork
        hline m1 [expr {$axis - $u - 0.16}] [expr {$axis + $u + 0.16}] $y_fork
        via1 [expr {$axis - $u}] $y_fork
        via1 [expr {$axis + $u}] $y_fork
    }

    # IN AND B TRACKS
    set inp_x 47.1
    set inn_x 48.8
    set in_drop [expr {$axis - $line_u(inp)}]
    vline m2 $in_drop [expr {$inp_track - 0.16}] [expr {$r4 - 0.585}]
    via1 $in_drop $inp_track
    hline m1 [expr {$in_drop - 0.16}] [expr {$inp_x + 0.16}] $inp_track
    via1 $inp_x $inp_track
    vline m2 $inp_x [expr {$inp_track - 0.16}] [lindex $port_row 0]
    set in_drop [expr {$axis + $line_u(inp)}]
    vline m2 $in_drop [expr {$inn_track - 0.16}] [expr {$r4 - 0.585}]
    via1 $in_drop $inn_track
    hline m1 [expr {$in_drop - 0.16}] [expr {$inn_x + 0.16}] $inn_track
    via1 $inn_x $inn_track
    vline m2 $inn_x [expr {$inn_track - 0.16}] [lindex $port_row 0]

    # BP leaves along its bar. BN drops through the N feedback channel to its own track.
    set bn_x [expr {$axis + $line_u(x_drop)}]
    set bar_y [expr {($r3 + $r4) / 2.0}]
    via1 $bn_x $bar_y
    vline m2 $bn_x [expr {$bn_track - 0.16}] [expr {$bar_y + 0.16}]
    via1 $bn_x $bn_track
    hline m1 0.3 [expr {$bn_x + 0.16}] $bn_track
    via1 0.5 $bn_track
    rect m1 0 [expr {$r4 + 0.37}] [x_of -1 17.595] [expr {$r3 - 0.37}]
    via1 0.5 $bar_y

    # CORRIDOR
    # VMID runs next to the x lines on purpose, because it is quiet in every phase.
    set vmid_y [expr {[tcl::mathop::+ {*}$vmid_line] / 2.0}]
    set xp_y [expr {[tcl::mathop::+ {*}$xp_line] / 2.0}]
    set xn_y [expr {[tcl::mathop::+ {*}$xn_line] / 2.0}]
    set vmid_x 45.4
    rect m2 [x_of -1 18.475] [lindex $vmid_line 0] [expr {$vmid_x + 0.15}] [lindex $vmid_line 1]
    vline m2 $vmid_x $vmid_y [lindex $port_row 0]
    set xp_drop [expr {$axis - $line_u(x_drop)}]
    set xn_drop [expr {$axis + $line_u(x_drop)}]
    rect m1 [expr {$xp_drop - 0.15}] [expr {$r1 + 0.5}] [expr {$xp_drop + 0.15}] [expr {$xp_y + 0.16}]
    via1 $xp_drop $xp_y
    rect m2 0 [lindex $xp_line 0] [expr {$xp_drop + 0.16}] [lindex $xp_line 1]
    rect m1 [expr {$xn_drop - 0.15}] [expr {$r1 + 0.5}] [expr {$xn_drop + 0.15}] [expr {$xn_y + 0.16}]
    via1 $xn_drop $xn_y
    rect m2 0 [lindex $xn_line 0] [expr {$xn_drop + 0.16}] [lindex $xn_line 1]

    # PORTS AND RAILS
    pin VDD 1 0 [lindex $vdd_rail 0] $width [lindex $vdd_rail 1]
    pin VSS 2 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1]
    pin INP 3 [expr {$inp_x - 0.5}] [lindex $port_row 0] [expr {$inp_x + 0.5}] [lindex $port_row 1]
    pin INN 4 [expr {$inn_x - 0.5}] [lindex $port_row 0] [expr {$inn_x + 0.5}] [lindex $port_row 1]
    pin BP 5 0 [expr {$bar_y - 0.5}] 1.0 [expr {$bar_y + 0.5}]
    pin BN 6 0 [expr {$bn_track - 0.5}] 1.0 [expr {$bn_track + 0.5}]
    pin XP 7 0 [expr {$xp_y - 0.5}] 1.0 [expr {$xp_y + 0.5}]
    pin XN 8 0 [expr {$xn_y - 0.5}] 1.0 [expr {$xn_y + 0.5}]
    set outp_x [expr {$axis - $line_u(outp)}]
    set outn_x [expr {$axis + $line_u(outp)}]
    pin OUTP 9 [expr {$outp_x - 0.5}] 1.6 [expr {$outp_x + 0.5}] 2.6
    pin OUTN 10 [expr {$outn_x - 0.5}] 1.6 [expr {$outn_x + 0.5}] 2.6
    pin VMID 11 [expr {$vmid_x - 0.5}] [lindex $port_row 0] [expr {$vmid_x + 0.5}] [lindex $port_row 1]
}

# Created in memory first, because load alone would read a stale gotsam_switches.mag from disk
cellname create gotsam_switches
load gotsam_switches
gotsam_switches::draw
select clear
box values 0 0 0 0
