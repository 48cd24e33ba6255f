namespace eval gotsam_ota {
    variable axis 51.725          ;# the core is mirrored about this x
    variable right_edge 135.0
    variable top_edge 90.9
}

# HELPERS

proc gotsam_ota::round_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc gotsam_ota::paint_box {layer x0 y0 x1 y1} {
    box [round_grid $x0]um [round_grid $y0]um [round_grid $x1]um [round_grid $y1]um
    paint $layer
}

# Metal1 runs vertically and metal2 horizontally through a via1 unless more
# metal is painted, so the wider overlap sits on the long sides.
proc gotsam_ota::via_m1 {x y} {
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint_box metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paint_box metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc gotsam_ota::via_m2 {x y} {
    paint_box via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    paint_box metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    paint_box metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc gotsam_ota::via_m3 {x y} {
    paint_box via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paint_box metal3 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    paint_box metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# Substrate (p) or well (n) tap along its longer side. Without metal it is
# contacted on local interconnect only, so device strips can cross it.
proc gotsam_ota::tap_strip {kind x0 y0 x1 y1 {metal 1}} {
    if {$kind eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    paint_box $diff $x0 $y0 $x1 $y1
    set horizontal [expr {($x1 - $x0) >= ($y1 - $y0)}]
    if {$horizontal} {
        set start $x0; set length [expr {$x1 - $x0}]; set middle [expr {($y0 + $y1) / 2.0}]
    } else {
        set start $y0; set length [expr {$y1 - $y0}]; set middle [expr {($x0 + $x1) / 2.0}]
    }
    set count [expr {int(($length - 0.34) / 0.36)}]
    set first [expr {$start + $length / 2.0 - ($count - 1) * 0.18}]
    set last [expr {$first + ($count - 1) * 0.36}]
    set pieces [list $cont 0.12 [expr {$length - 0.12}] 0.085 locali 0.04 [expr {$length - 0.04}] 0.085]
    if {$metal} {
        lappend pieces metal1 [expr {$first - 0.145 - $start}] [expr {$last + 0.145 - $start}] 0.115
        for {set i 0} {$i < $count} {incr i} {
            set along [expr {$first + $i * 0.36 - $start}]
            lappend pieces mcon [expr {$along - 0.085}] [expr {$along + 0.085}] 0.085
        }
    }
    foreach {layer from to across} $pieces {
        if {$horizontal} {
            paint_box $layer [expr {$start + $from}] [expr {$middle - $across}] [expr {$start + $to}] [expr {$middle + $across}]
        } else {
            paint_box $layer [expr {$middle - $across}] [expr {$start + $from}] [expr {$middle + $across}] [expr {$start + $to}]
        }
    }
}

# Place a kit device so that the bounding box of its reference layer is
# centred on (x, y). The generator drops it at the box, so it is moved after.
proc gotsam_ota::place_device {name type reference x y args} {
    set parent [cellname list window]
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    load [instance list celldef $name]
    select top cell
    set outline [box values]
    select area $reference
    set area [select bbox]
    load $parent
    set cx [expr {([lindex $area 0] + [lindex $area 2]) / 2.0 - [lindex $outline 0]}]
    set cy [expr {([lindex $area 1] + [lindex $area 3]) / 2.0 - [lindex $outline 1]}]
    set dx [round_grid [expr {$x - $cx * 0.005}]]
    set dy [round_grid [expr {$y - $cy * 0.005}]]
    select cell $name
    if {$dx >= 0} {move e ${dx}um} else {move w [expr {-$dx}]um}
    if {$dy >= 0} {move n ${dy}um} else {move s [expr {-$dy}]um}
    select clear
}

# Gate contacts on one side only; source and drain strips leave on the other.
proc gotsam_ota::place_mos {name type x y w l nf gate} {
    if {[string match *pfet* $type]} {set diff pdiff} else {set diff ndiff}
    if {$gate eq "top"} {set contacts {topc 1 botc 0}} else {set contacts {topc 0 botc 1}}
    place_device $name $type $diff $x $y w $w l $l nf $nf guard 0 {*}$contacts
}

proc gotsam_ota::strip_to_bus {x from y} {
    paint_box metal1 [expr {$x - 0.115}] [expr {min($from, $y)}] [expr {$x + 0.115}] [expr {max($from, $y)}]
    via_m1 $x $y
}

proc gotsam_ota::mirror {side x} {
    variable axis
    if {$side eq "left"} {return $x}
    return [expr {2 * $axis - $x}]
}

proc gotsam_ota::paint_side {side layer x0 y0 x1 y1} {
    set a [mirror $side $x0]
    set b [mirror $side $x1]
    paint_box $layer [expr {min($a, $b)}] $y0 [expr {max($a, $b)}] $y1
}

proc gotsam_ota::tap_side {side kind x0 y0 x1 y1 {metal 1}} {
    set a [mirror $side $x0]
    set b [mirror $side $x1]
    tap_strip $kind [expr {min($a, $b)}] $y0 [expr {max($a, $b)}] $y1 $metal
}

proc gotsam_ota::pin {name index x0 y0 x1 y1} {
    paint_box metal2 $x0 $y0 $x1 $y1
    label $name FreeSans 0.4 0 0 0 c metal2
    select area label
    port make $index
    select clear
}

# Strip centres of each device row, counted from the left
proc gotsam_ota::input_strip {k} {return [expr {34.045 + 1.04 * $k}]}
proc gotsam_ota::fold_strip {j} {return [expr {1.645 + 1.29 * $j}]}
proc gotsam_ota::casp_strip {j} {return [expr {2.145 + 0.79 * $j}]}
proc gotsam_ota::casn_strip {j} {return [expr {1.645 + 1.29 * $j}]}
proc gotsam_ota::sink_strip {j} {return [expr {1.855 + 0.79 * $j}]}
proc gotsam_ota::tail_strip {k} {return [expr {44.095 + 0.79 * $k}]}

proc gotsam_ota::draw {} {
    variable axis
    variable right_edge
    variable top_edge
    set row_bottom 64.1           ;# bottom of the fold sources and the input pair
    set bus_tail 63.35
    set bus_fold(p) 62.35
    set bus_fold(n) 61.35
    set pmos_bar {89.305 89.535}  ;# gate contacts above a PMOS whose top is at 89.1

    # INPUT PAIR
    # Sixteen two-finger units with the drain in the middle share their tail
    # strips. Each side has one unit at an outer end; the dummies are shorted
    # to tail, so LVS drops them.

    set pattern {A B B A B A A B A B B A B A A B}
    set input_top [expr {$row_bottom + 15}]
    set centre [expr {$row_bottom + 7.5}]
    place_mos xin_dummy_left sky130_fd_pr__nfet_01v8_lvt \
        [expr {([input_strip 0] + [input_strip 1]) / 2.0}] $centre 15 0.75 1 top
    place_mos xin_dummy_right sky130_fd_pr__nfet_01v8_lvt \
        [expr {([input_strip 33] + [input_strip 34]) / 2.0}] $centre 15 0.75 1 top
    set unit 0
    foreach letter $pattern {
        set x [input_strip [expr {2 * $unit + 2}]]
        place_mos xin_$unit sky130_fd_pr__nfet_01v8_lvt $x $centre 15 0.75 2 top
        set net [expr {$letter eq "A" ? "p" : "n"}]
        strip_to_bus $x $row_bottom $bus_fold($net)
        lappend fold_taps($net) $x
        paint_box metal1 [expr {[input_strip [expr {2 * $unit + 1}]] + 0.165}] [expr {$input_top + 0.16}] \
            [expr {[input_strip [expr {2 * $unit + 3}]] - 0.165}] [expr {$input_top + 0.39}]
        set gate_bus [expr {$letter eq "A" ? 81.2 : 80.3}]
        paint_box metal1 [expr {$x - 0.13}] [expr {$input_top + 0.16}] [expr {$x + 0.13}] $gate_bus
        via_m1 $x $gate_bus
        lappend gate_taps($letter) $x
        incr unit
    }
    for {set k 1} {$k < 34} {incr k 2} {
        strip_to_bus [input_strip $k] $row_bottom $bus_tail
    }
    foreach {outer inner} {0 1 34 33} {
        set x [input_strip $outer]
        strip_to_bus $x $row_bottom $bus_tail
        set edge [expr {$inner > $outer ? [input_strip $inner] - 0.165 : [input_strip $inner] + 0.165}]
        paint_box metal1 [expr {$x - 0.115}] $input_top [expr {$x + 0.115}] [expr {$input_top + 0.39}]
        paint_box metal1 [expr {min($x - 0.115, $edge)}] [expr {$input_top + 0.16}] \
            [expr {max($x + 0.115, $edge)}] [expr {$input_top + 0.39}]
    }

    # gate buses and the XP and XN columns
    foreach letter {A B} y {81.2 80.3} {
        set taps [lsort -real $gate_taps($letter)]
        paint_box metal2 [expr {[lindex $taps 0] - 0.3}] [expr {$y - 0.2}] [expr {[lindex $taps end] + 0.3}] [expr {$y + 0.2}]
    }
    # XN crosses the XP bus on metal1, halfway between two unit stubs
    via_m1 $axis 80.3
    paint_box metal1 [expr {$axis - 0.13}] 80.3 [expr {$axis + 0.13}] 82.2
    via_m1 $axis 82.2
    paint_box metal2 [expr {$axis - 1.6}] 81.0 [expr {$axis - 0.6}] $top_edge
    paint_box metal2 [expr {$axis - 0.16}] 81.94 [expr {$axis + 1.0}] $top_edge

    # substrate taps at both ends and across the gate ends, tied down to the tail tap
    foreach side {left right} {
        tap_side $side p 33.2 [expr {$row_bottom + 0.3}] 33.61 80.16
        paint_side $side metal1 33.29 54.3 33.52 [expr {$row_bottom + 1.5}]
        paint_side $side metal1 33.29 54.29 34.0 54.52
    }
    tap_strip p 33.2 79.75 70.25 80.16 0

    # FOLD SOURCES
    # Two halves of twelve two-finger units, mirrored about the axis. Each half
    # puts fold_p at its outer end and fold_n at its inner end.

    set pattern {A B B A B A A B B A A B}
    foreach side {left right} {
        set unit 0
        foreach letter $pattern {
            set x [mirror $side [fold_strip [expr {2 * $unit + 1}]]]
            place_mos xfold_${side}_$unit sky130_fd_pr__pfet_01v8 $x [expr {$row_bottom + 12.5}] 25 1 2 top
            set net [expr {$letter eq "A" ? "p" : "n"}]
            strip_to_bus $x $row_bottom $bus_fold($net)
            lappend fold_taps($net) $x
            incr unit
        }
        for {set j 0} {$j <= 24} {incr j 2} {
            via_m1 [mirror $side [fold_strip $j]] 88.6
        }
    }

    # PMOS CASCODES
    # Sources on the odd strips rise to the fold bus, drains are strapped on
    # metal2. The column is offset so that no source strip runs beside a fold_n
    # drain coming down from the fold sources.

    foreach side {left right} net {p n} {
        place_mos xcasp_$net sky130_fd_pr__pfet_01v8 [mirror $side 6.095] 45.6 30 0.5 10 bottom
        for {set j 1} {$j < 10} {incr j 2} {
            set x [mirror $side [casp_strip $j]]
            strip_to_bus $x 60.6 $bus_fold($net)
            lappend fold_taps($net) $x
        }
        for {set j 0} {$j <= 10} {incr j 2} {
            via_m1 [mirror $side [casp_strip $j]] 46.6
        }
        paint_side $side metal2 1.9 46.35 15.2 46.85
        paint_side $side metal2 10.2 8.1 10.7 46.85
    }

    # FOLD AND TAIL BUSES

    foreach net {p n} {
        set taps [lsort -real $fold_taps($net)]
        set y $bus_fold($net)
        paint_box metal2 [expr {[lindex $taps 0] - 0.25}] [expr {$y - 0.25}] \
            [expr {[lindex $taps end] + 0.25}] [expr {$y + 0.25}]
    }
    paint_box metal2 [expr {[input_strip 0] - 0.25}] [expr {$bus_tail - 0.25}] \
        [expr {[input_strip 34] + 0.25}] [expr {$bus_tail + 0.25}]

    # TAIL
    # The tail sits 0.27 um right of the axis so that every other drain strip
    # clears the input strips and rises straight to the tail bus; the rest
    # join them on a metal2 strap. Even strips are VSS.

    place_mos xtail sky130_fd_pr__nfet_01v8 [expr {$axis + 0.27}] 56.725 2.75 0.5 20 bottom
    for {set k 0} {$k <= 20} {incr k} {
        set x [tail_strip $k]
        if {$k % 2 == 0} {
            via_m1 $x 55.85
            continue
        }
        if {$k % 4 == 1} {strip_to_bus $x 58.1 $bus_tail}
        via_m1 $x 57.6
    }
    paint_box metal2 [expr {[tail_strip 0] - 0.25}] 55.6 [expr {[tail_strip 20] + 0.25}] 56.1
    paint_box metal2 [expr {[tail_strip 1] - 0.25}] 57.35 [expr {[tail_strip 19] + 0.25}] 57.85
    paint_box metal1 [expr {[tail_strip 0] + 0.165}] 54.96 68.15 55.19
    via_m1 68.0 55.075
    paint_box metal2 67.84 54.825 104.15 55.325
    tap_strip p 33.2 54.2 70.25 54.61
    foreach x {49.8 51.725 53.65} {via_m1 $x 54.405}

    # VSS trunk between the compensation capacitors, which also takes their bottom plates
    paint_box metal2 49.3 0 54.15 56.1

    # NMOS CASCODES AND SINKS
    # The sinks start 0.21 um right of the cascodes, so that each sink drain via on
    # the sink bus either lands on a cascode source via or clears it.

    foreach side {left right} {
        set net [expr {$side eq "left" ? "p" : "n"}]
        place_mos xcasn_$net sky130_fd_pr__nfet_01v8 [mirror $side 5.515] 19.1 20 1 6 top
        for {set j 0} {$j <= 6} {incr j} {
            strip_to_bus [mirror $side [casn_strip $j]] 9.1 [expr {$j % 2 ? 8.35 : 7.35}]
        }
        place_mos xsink_$net sky130_fd_pr__nfet_01v8 [mirror $side 7.385] 2.77 2.33 0.5 14 bottom
        for {set j 0} {$j <= 14} {incr j} {
            set x [mirror $side [sink_strip $j]]
            if {$j % 2} {strip_to_bus $x 3.935 7.35} else {via_m1 $x 2.1}
        }
        paint_side $side metal2 1.395 7.1 13.165 7.6
        tap_side $side p 0.55 9.3 0.96 28.9
        paint_side $side metal1 0.64 1.94 0.87 9.6
        via_m1 [mirror $side 0.755] 2.1
    }

    # OUTPUTS
    # OUTP crosses to the right edge above the VSS rail and jumps the VSS trunk on metal1.

    paint_box metal2 2.685 8.1 21.75 8.6
    paint_box metal2 21.25 3.85 21.75 8.6
    paint_box metal2 21.25 3.85 48.86 4.35
    via_m1 48.7 4.1
    paint_box metal1 48.57 3.97 54.88 4.23
    via_m1 54.75 4.1
    paint_box metal2 54.59 3.85 $right_edge 4.35
    paint_box metal2 [mirror right 10.7] 8.1 $right_edge 8.6

    # OUTPUT COMPENSATION
    # The top plate is brought out on metal4 to a via stack 1.34 um clear of
    # the cap layer (capm.11), where the zero resistor picks it up on metal1.

    foreach side {left right} net {p n} {
        place_device xzero_$net sky130_fd_pr__res_high_po_1p41 ppolyres [mirror $side 15.0] 44.0 l 1.9
        via_m1 [mirror $side 15.0] 46.6
        paint_side $side metal1 15.0 41.2 20.36 41.54
        set x [mirror $side 20.2]
        via_m1 $x 41.37
        via_m2 $x 41.37
        paint_side $side metal3 19.9 41.07 20.5 41.67
        via_m3 $x 41.37
        paint_side $side metal4 19.95 41.0 22.8 41.74
        place_device xcomp_$net sky130_fd_pr__cap_mim_m3_1 metal3 [mirror $side 36.295] 39.2 w 27 l 20.7
        for {set y 31.0} {$y <= 47.0} {set y [expr {$y + 2.0}]} {
            via_m2 [mirror $side 49.6] $y
        }
    }
    select cell xcomp_n
    sideways
    select clear

    # BIAS LINES ACROSS THE CORE

    paint_box metal1 [expr {[casp_strip 0] + 0.165}] 30.165 104.95 30.395
    paint_box metal1 [expr {[casn_strip 0] + 0.165}] 29.26 105.65 29.49
    paint_box metal1 [expr {[sink_strip 0] + 0.165}] 1.21 108.65 1.44
    paint_box metal1 [expr {[fold_strip 0] + 0.165}] [lindex $pmos_bar 0] 108.61 [lindex $pmos_bar 1]

    # BIAS GROUP
    # PMOS tops line up with the fold sources under the VDD rail, NMOS bottoms
    # line up on one gate bar, and every strip runs to its bus in the channel
    # between them. NMOS strips were placed clear of the PMOS strips above.

    array set bus {rep_fold 63.35 bias_g 62.55 IB 61.75 VSS 60.95 bias_nc 60.15 VBN 59.35 bias_pc 58.55}

    foreach {name type x w l source drain} {
        xrep_fold sky130_fd_pr__pfet_01v8     104.59 25   1   VDD      rep_fold
        xg_diode  sky130_fd_pr__pfet_01v8     106.97 10   1   VDD      bias_g
        xpc_diode sky130_fd_pr__pfet_01v8_hvt 110.45 1.5  1   VDD      bias_pc
        xrep_casp sky130_fd_pr__pfet_01v8     113.08 12.5 0.5 rep_fold VBN
        xnc_src   sky130_fd_pr__pfet_01v8_lvt 116.31 5    2   VDD      bias_nc
        xib       sky130_fd_pr__pfet_01v8_lvt 119.69 20   2   VDD      IB
    } {
        place_mos $name $type $x [expr {89.1 - $w / 2.0}] $w $l 1 top
        set half [expr {($l + 0.29) / 2.0}]
        foreach strip [list [expr {$x - $half}] [expr {$x + $half}]] net [list $source $drain] {
            if {$net eq "VDD"} {
                via_m1 $strip 88.6
            } else {
                strip_to_bus $strip [expr {89.1 - $w}] $bus($net)
            }
        }
    }
    paint_box metal1 109.47 [lindex $pmos_bar 0] 114.47 [lindex $pmos_bar 1]
    paint_box metal1 115.33 [lindex $pmos_bar 0] 121.83 [lindex $pmos_bar 1]
    foreach {x net} {108.46 bias_g 114.32 bias_pc 121.68 IB} {
        paint_box metal1 [expr {$x - 0.15}] $bus($net) [expr {$x + 0.15}] [lindex $pmos_bar 1]
        via_m1 $x $bus($net)
    }

    foreach {name x w l source drain} {
        xpc_sink  112.09 0.5 4 VSS      bias_pc
        xg_sink   117.47 0.5 4 VSS      bias_g
        xnc_diode 122.85 0.5 4 VSS      bias_nc
        xrep_casn 126.73 8.5 1 rep_sink VBN
        xrep_sink 129.11 2.5 0.5 rep_sink VSS
    } {
        place_mos $name sky130_fd_pr__nfet_01v8 $x [expr {49.3 + $w / 2.0}] $w $l 1 bottom
        set half [expr {($l + 0.29) / 2.0}]
        set strips [list [expr {$x - $half}] [expr {$x + $half}]]
        if {$name eq "xrep_casn"} {set strips [lreverse $strips]}
        set top [expr {49.3 + $w}]
        foreach strip $strips net [list $source $drain] {
            if {$net eq "rep_sink"} {
                paint_box metal1 [expr {$strip - 0.115}] $top [expr {$strip + 0.115}] 58.2
            } elseif {$name eq "xpc_sink" && $net eq "bias_pc"} {
                # meets the bias_pc riser, which carries the via
                paint_box metal1 [expr {$strip - 0.115}] $top [expr {$strip + 0.115}] $bus(bias_pc)
            } else {
                strip_to_bus $strip $top $bus($net)
            }
        }
    }
    paint_box metal1 127.26 57.95 128.83 58.2
    paint_box metal1 105.35 48.91 127.21 49.14
    paint_box metal1 128.63 48.91 130.75 49.14
    paint_box metal1 105.35 29.26 105.65 $bus(bias_nc)
    via_m1 105.5 $bus(bias_nc)
    paint_box metal1 130.45 48.91 130.75 $bus(VBN)
    via_m1 130.6 $bus(VBN)
    tap_strip p 109.5 47.9 132.3 48.31
    paint_box metal1 131.85 1.94 132.15 $bus(VSS)
    via_m1 132.0 $bus(VSS)
    via_m1 132.0 2.1

    # bias channel and the lines leaving it
    foreach {net x0 x1} [list rep_fold 104.985 112.935 bias_g 107.365 119.865 IB 120.585 133.75 \
            VSS 109.695 132.25 bias_nc 105.25 125.245 VBN 103.85 $right_edge bias_pc 104.65 114.57] {
        paint_box metal2 $x0 [expr {$bus($net) - 0.2}] $x1 [expr {$bus($net) + 0.2}]
    }
    paint_box metal2 103.85 54.825 104.15 59.55
    paint_box metal2 104.65 30.1 104.95 58.75
    via_m1 104.8 30.28
    paint_box metal1 133.35 0.45 133.65 $bus(IB)
    via_m1 133.5 $bus(IB)
    via_m1 133.5 0.6
    paint_box metal1 108.35 1.21 108.65 5.76
    via_m1 108.5 5.6
    paint_box metal2 108.34 5.35 $right_edge 5.85

    # WELLS AND TAPS
    # A second well tap under the fold sources keeps them within latch-up
    # distance (LU.3); it passes under the drain strips on local interconnect.

    foreach side {left right} {
        paint_side $side nwell 0.3 63.0 33.0 90.75
        paint_side $side nwell 0.3 30.0 10.6 64.1
        tap_side $side n 0.55 31.0 0.96 88.0
        paint_side $side metal1 0.64 87.5 0.87 88.76
        via_m1 [mirror $side 0.755] 88.6
    }
    paint_box nwell 70.45 63.0 122.6 90.75
    tap_strip n 0.6 90.1 32.8 90.51
    tap_strip n 70.65 90.1 122.3 90.51
    tap_strip n 0.55 63.2 32.8 63.61 0
    tap_strip n 70.65 63.2 122.3 63.61 0
    paint_box metal1 32.0 90.19 71.5 90.42
    foreach {x0 x1} {1.0 49.0 54.0 122.0} {
        for {set x $x0} {$x <= $x1} {set x [expr {$x + 4.0}]} {via_m1 $x 90.305}
    }
    tap_strip p 0.5 0.3 131.5 0.71
    for {set x 2.0} {$x <= 131.0} {set x [expr {$x + 4.0}]} {via_m1 $x 0.505}

    # RAILS AND PORTS
    # The VDD rail is split around XP and XN; the well tap line under it joins the halves.

    pin VDD 1 0 88.1 [expr {$axis - 2.3}] $top_edge
    paint_box metal2 [expr {$axis + 1.7}] 88.1 $right_edge $top_edge
    pin VSS 2 0 0 132.6 2.6
    pin XP 3 [expr {$axis - 1.6}] [expr {$top_edge - 1.0}] [expr {$axis - 0.6}] $top_edge
    pin XN 4 $axis [expr {$top_edge - 1.0}] [expr {$axis + 1.0}] $top_edge
    pin OUTP 5 [expr {$right_edge - 1.0}] 3.6 $right_edge 4.6
    pin OUTN 6 [expr {$right_edge - 1.0}] 7.85 $right_edge 8.85
    pin CMC 7 [expr {$right_edge - 1.0}] 5.1 $right_edge 6.1
    pin VBN 8 [expr {$right_edge - 1.0}] 58.85 $right_edge 59.85
    pin IB 9 133.0 0 134.0 1.0
}

cellname create gotsam_ota
load gotsam_ota
gotsam_ota::draw
select top cell
