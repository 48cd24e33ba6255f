namespace eval gotsam_cmfb {
    variable width 57.36
    variable axis 28.68
    variable mirror 0

    # VERTICAL PLAN
    variable cap_y 7.6          ;# lower edge of the capacitor row
    variable exit_y 12.4        ;# bottom-plate via stacks
    variable island_y 14.6      ;# top-plate via stacks
    variable cmc_y 15.8
    variable vbn_y 17.2
    variable outp_y 18.6
    variable outn_y 20.0
    variable store_top_y 20.8
    variable row_a_y 22.4       ;# refresh and transfer switches on the store tops
    variable vss_y 24.2
    variable refresh_t_y 25.0
    variable transfer_t_y 25.8
    variable row_b_y 28.0       ;# native NMOS and driver NMOS
    variable input_y 30.2
    variable store_bot_y 31.0
    variable output_y 31.8
    variable driver_in_y 30.6
    variable row_c_y 33.8       ;# PMOS
    variable refresh_b_y 36.2
    variable transfer_b_y 37.0
    variable vdd_bottom 37.8
    variable vdd_top 39.4
    variable pad_bottom 40.0
    variable pad_top 41.2
}

proc gotsam_cmfb::internal {value} {
    return [expr {int(round($value * 200.0))}]
}

proc gotsam_cmfb::rect {layer x1 y1 x2 y2} {
    variable mirror
    variable width
    if {$mirror} {
        set left [expr {$width - max($x1, $x2)}]
        set right [expr {$width - min($x1, $x2)}]
    } else {
        set left [expr {min($x1, $x2)}]
        set right [expr {max($x1, $x2)}]
    }
    box values [internal $left]i [internal [expr {min($y1, $y2)}]]i \
        [internal $right]i [internal [expr {max($y1, $y2)}]]i
    paint $layer
}

proc gotsam_cmfb::square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# VIAS

proc gotsam_cmfb::mcon {x y} {
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    square li $x $y 0.085
    square mcon $x $y 0.085
}

proc gotsam_cmfb::via1 {x y} {
    rect m1 [expr {$x - 0.17}] [expr {$y - 0.2}] [expr {$x + 0.17}] [expr {$y + 0.2}]
    square m2 $x $y 0.2
    square via1 $x $y 0.13
}

proc gotsam_cmfb::via2 {x y} {
    square m2 $x $y 0.24
    square m3 $x $y 0.2
    square via2 $x $y 0.14
}

proc gotsam_cmfb::via3 {x y} {
    square m3 $x $y 0.22
    square m4 $x $y 0.2
    square via3 $x $y 0.16
}

# met1 riser and met2 track, both centred on a line
proc gotsam_cmfb::riser {x y1 y2} {
    rect m1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

proc gotsam_cmfb::track {y x1 x2} {
    rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# DEVICES

proc gotsam_cmfb::place {device name x y args} {
    variable mirror
    variable width
    if {$mirror} {
        set x [expr {$width - $x}]
    }
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    lassign [box values] llx lly urx ury
    set left [expr {[internal $x] - ($urx - $llx) / 2}]
    set bottom [expr {[internal $y] - ($ury - $lly) / 2}]
    move to ${left}i ${bottom}i
    select clear
}

proc gotsam_cmfb::capacitor {name left flip} {
    variable cap_y
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 10 l 5
    select cell $name
    if {$flip} {
        sideways
    }
    move to [internal $left]i [internal $cap_y]i
    select clear
}

proc gotsam_cmfb::pin {name index x1 y1 x2 y2} {
    rect m2 $x1 $y1 $x2 $y2
    label $name c metal2
    port make $index
}

# ONE HALF
# outside_y is the trunk that the fixed bottom plate and the output switch land on.

proc gotsam_cmfb::half {side input outside_y} {
    variable cap_y
    variable exit_y
    variable island_y
    variable cmc_y
    variable vbn_y
    variable store_top_y
    variable row_a_y
    variable vss_y
    variable refresh_t_y
    variable transfer_t_y
    variable row_b_y
    variable input_y
    variable store_bot_y
    variable output_y
    variable row_c_y
    variable refresh_b_y
    variable transfer_b_y
    variable vdd_bottom
    variable vdd_top
    variable pad_bottom
    variable pad_top
    variable axis
    variable width
    variable mirror [expr {$side eq "n"}]

    set store_riser 3.36
    set input_riser 4.2
    set input_switch 6.0
    set output_switch 9.6
    set output_riser 11.8
    set store_top 13.0
    set refresh_switch 16.0
    set cmc_switch [expr {$axis - 3.0}]
    set fixed_exit 16.86
    set vdd_via [expr {($vdd_bottom + $vdd_top) / 2.0}]
    set pad_middle [expr {($pad_bottom + $pad_top) / 2.0}]

    place sky130_fd_pr__nfet_01v8_lvt ref_$side $refresh_switch $row_a_y \
        w 0.42 l 0.15 topc 1 botc 0
    place sky130_fd_pr__nfet_01v8_lvt cmc_$side $cmc_switch $row_a_y \
        w 0.42 l 0.15 topc 1 botc 0
    place sky130_fd_pr__nfet_03v3_nvt in_${side}_n $input_switch $row_b_y \
        w 1 l 0.5 topc 0 botc 1
    place sky130_fd_pr__nfet_03v3_nvt out_${side}_n $output_switch $row_b_y \
        w 1 l 0.5 topc 0 botc 1
    place sky130_fd_pr__pfet_01v8_lvt in_${side}_p $input_switch $row_c_y \
        w 1 l 0.35 topc 1 botc 0
    place sky130_fd_pr__pfet_01v8_lvt out_${side}_p $output_switch $row_c_y \
        w 1 l 0.35 topc 1 botc 0
    rect nwell 4.6 [expr {$row_c_y - 1.5}] 11.0 [expr {$row_c_y + 1.5}]

    # Capacitor exits
    foreach x [list $store_riser $fixed_exit] {
        via2 $x $exit_y
        via1 $x $exit_y
    }
    rect m4 [expr {$store_top - 0.4}] 12.0 [expr {$store_top + 0.4}] [expr {$island_y + 0.4}]
    rect m3 [expr {$store_top - 0.4}] [expr {$island_y - 0.4}] \
        [expr {$store_top + 0.4}] [expr {$island_y + 0.4}]
    via3 $store_top $island_y
    via2 $store_top $island_y
    via1 $store_top $island_y
    riser $store_top $island_y $store_top_y
    via1 $store_top $store_top_y
    riser $fixed_exit $exit_y $outside_y
    via1 $fixed_exit $outside_y

    # Switches on the store top plate
    set left [expr {$refresh_switch - 0.22}]
    set right [expr {$refresh_switch + 0.22}]
    rect m1 [expr {$left - 0.115}] [expr {$vbn_y - 0.2}] [expr {$left + 0.115}] [expr {$row_a_y - 0.2}]
    via1 $left $vbn_y
    rect m1 [expr {$right - 0.115}] [expr {$store_top_y - 0.2}] [expr {$right + 0.115}] [expr {$row_a_y - 0.2}]
    via1 $right $store_top_y
    set left [expr {$cmc_switch - 0.22}]
    set right [expr {$cmc_switch + 0.22}]
    rect m1 [expr {$left - 0.115}] [expr {$store_top_y - 0.2}] [expr {$left + 0.115}] [expr {$row_a_y - 0.2}]
    via1 $left $store_top_y
    rect m1 [expr {$right - 0.115}] [expr {$cmc_y - 0.2}] [expr {$right + 0.115}] [expr {$row_a_y - 0.2}]
    via1 $right $cmc_y
    track $store_top_y [expr {$store_top - 0.2}] [expr {$left + 0.2}]
    foreach {x line} [list $refresh_switch $refresh_t_y $cmc_switch $transfer_t_y] {
        rect m1 [expr {$x - 0.17}] [expr {$row_a_y + 0.215}] [expr {$x + 0.17}] [expr {$line + 0.2}]
        via1 $x $line
        mcon [expr {$x - 0.6}] [expr {$row_a_y + 0.84}]
        rect m1 [expr {$x - 0.75}] [expr {$row_a_y + 0.7}] [expr {$x - 0.45}] [expr {$vss_y + 0.2}]
        via1 [expr {$x - 0.6}] $vss_y
    }

    # Transmission gates
    foreach {x n_line p_line} [list $input_switch $refresh_t_y $refresh_b_y \
                                   $output_switch $transfer_t_y $transfer_b_y] {
        foreach sign {-1 1} {
            set near [expr {$x + $sign * 0.205}]
            set far [expr {$x + $sign * 0.51}]
            rect m1 $near [expr {$row_b_y + 1.5}] $far [expr {$row_c_y - 1.5}]
            rect m1 [expr {$x + $sign * 0.28}] [expr {$row_b_y + 0.5}] $far [expr {$row_b_y + 1.6}]
            rect m1 $near [expr {$row_c_y - 1.6}] [expr {$x + $sign * 0.435}] [expr {$row_c_y - 0.5}]
        }
        rect m1 [expr {$x - 0.23}] [expr {$n_line - 0.2}] [expr {$x + 0.23}] [expr {$row_b_y - 0.505}]
        via1 $x $n_line
        mcon [expr {$x - 0.8}] [expr {$row_b_y - 1.31}]
        rect m1 [expr {$x - 0.95}] [expr {$vss_y - 0.2}] [expr {$x - 0.65}] [expr {$row_b_y - 1.15}]
        via1 [expr {$x - 0.8}] $vss_y
        rect m1 [expr {$x - 0.17}] [expr {$row_c_y + 0.525}] [expr {$x + 0.17}] [expr {$p_line + 0.2}]
        via1 $x $p_line
        mcon [expr {$x - 0.6}] [expr {$row_c_y + 1.155}]
        rect m1 [expr {$x - 0.75}] [expr {$row_c_y + 1.0}] [expr {$x - 0.45}] [expr {$vdd_via + 0.2}]
        via1 [expr {$x - 0.6}] $vdd_via
    }
    riser $store_riser $exit_y $store_bot_y
    via1 $store_riser $store_bot_y
    via1 [expr {$input_switch + 0.36}] $store_bot_y
    via1 [expr {$output_switch - 0.36}] $store_bot_y
    track $store_bot_y [expr {$store_riser - 0.2}] [expr {$output_switch - 0.16}]
    riser $input_riser $input_y $pad_middle
    via1 $input_riser $input_y
    via1 [expr {$input_switch - 0.36}] $input_y
    track $input_y [expr {$input_riser - 0.2}] [expr {$input_switch - 0.16}]
    via1 $input_riser $pad_middle
    via1 [expr {$output_switch + 0.36}] $output_y
    via1 $output_riser $output_y
    track $output_y [expr {$output_switch + 0.16}] [expr {$output_riser + 0.2}]
    riser $output_riser $outside_y $output_y
    via1 $output_riser $outside_y

    # Input pad on the top edge
    if {$mirror} {
        set x1 [expr {$width - $input_riser - 0.6}]
        set x2 [expr {$width - $input_riser + 0.6}]
    } else {
        set x1 [expr {$input_riser - 0.6}]
        set x2 [expr {$input_riser + 0.6}]
    }
    set mirror 0
    pin $input [expr {$side eq "p" ? 7 : 8}] $x1 $pad_bottom $x2 $pad_top
}

# GATE DRIVER
# side is where the drain and the output lane sit (-1 left, 1 right). The output lane reaches
# output_line, and the input riser comes down from input_line.

proc gotsam_cmfb::inverter {name x side output_line input_line} {
    variable row_b_y
    variable row_c_y
    variable vss_y
    variable driver_in_y
    variable vdd_bottom
    variable vdd_top

    place sky130_fd_pr__nfet_01v8 ${name}_n $x $row_b_y w 0.84 l 0.15 topc 1 botc 0
    place sky130_fd_pr__pfet_01v8 ${name}_p $x $row_c_y w 1.68 l 0.15 topc 0 botc 1

    set lane [expr {$x + $side * 1.4}]
    set riser_x [expr {$x - $side * 1.4}]
    set vdd_via [expr {($vdd_bottom + $vdd_top) / 2.0}]

    # Gate strap and input
    rect m1 [expr {$x - 0.17}] [expr {$row_b_y + 0.425}] [expr {$x + 0.17}] [expr {$row_c_y - 0.865}]
    via1 $x $driver_in_y
    via1 $riser_x $driver_in_y
    track $driver_in_y [expr {min($x, $riser_x) - 0.2}] [expr {max($x, $riser_x) + 0.2}]
    riser $riser_x $driver_in_y $input_line
    via1 $riser_x $input_line

    # Drains and output lane
    set low [expr {$row_b_y - 1.7}]
    set high [expr {$row_c_y + 2.0}]
    rect m1 [expr {$x + $side * 0.105}] $low [expr {$x + $side * 0.335}] [expr {$row_b_y - 0.4}]
    rect m1 [expr {$lane - $side * 0.15}] $low [expr {$x + $side * 0.105}] [expr {$low + 0.3}]
    rect m1 [expr {$x + $side * 0.105}] [expr {$row_c_y + 0.9}] [expr {$x + $side * 0.335}] $high
    rect m1 [expr {$lane - $side * 0.15}] [expr {$high - 0.3}] [expr {$x + $side * 0.105}] $high
    riser $lane [expr {min($low, $output_line - 0.2)}] [expr {max($high, $output_line + 0.2)}]
    via1 $lane $output_line

    # Sources and ring ties
    rect m1 [expr {$x - $side * 0.105}] [expr {$vss_y - 0.2}] [expr {$x - $side * 0.75}] [expr {$row_b_y - 0.4}]
    mcon [expr {$x - $side * 0.6}] [expr {$row_b_y - 1.05}]
    via1 [expr {$x - $side * 0.43}] $vss_y
    rect m1 [expr {$x - $side * 0.105}] [expr {$row_c_y + 0.9}] [expr {$x - $side * 0.75}] [expr {$vdd_via + 0.2}]
    mcon [expr {$x - $side * 0.6}] [expr {$row_c_y + 1.495}]
    via1 [expr {$x - $side * 0.43}] $vdd_via
}

# CELL

proc gotsam_cmfb::draw {} {
    variable width
    variable axis
    variable mirror 0
    variable island_y
    variable cmc_y
    variable vbn_y
    variable outp_y
    variable outn_y
    variable vss_y
    variable refresh_t_y
    variable transfer_t_y
    variable refresh_b_y
    variable transfer_b_y
    variable row_c_y
    variable vdd_bottom
    variable vdd_top
    variable pad_bottom
    variable pad_top

    load gotsam_cmfb
    box values -100um -100um 200um 200um
    select area
    delete
    select clear

    # Capacitor row: store_p, fixed_p, fixed_n, store_n, bottom-plate strips outward
    capacitor store_p 2.5 1
    capacitor fixed_p 16.0 1
    capacitor fixed_n 29.5 0
    capacitor store_n 43.0 0

    # Fixed top plates joined at the centre
    rect m4 27.2 11.6 30.16 12.6
    rect m4 [expr {$axis - 0.4}] 11.6 [expr {$axis + 0.4}] [expr {$island_y + 0.4}]
    rect m3 [expr {$axis - 0.4}] [expr {$island_y - 0.4}] [expr {$axis + 0.4}] [expr {$island_y + 0.4}]
    via3 $axis $island_y
    via2 $axis $island_y
    rect m2 [expr {$axis - 0.2}] [expr {$island_y - 0.24}] [expr {$axis + 0.2}] [expr {$cmc_y + 0.2}]

    # The N half is the P half mirrored about the centre line, but its devices are placed
    # unflipped, so both halves inject the same charge.
    half p INP $outp_y
    half n INN $outn_y

    # Drivers
    set top_via [expr {($pad_bottom + $pad_top) / 2.0}]
    inverter refresh_buf [expr {$axis - 5.25}] -1 $refresh_t_y $refresh_b_y
    inverter refresh_inv [expr {$axis - 1.75}] -1 $refresh_b_y $top_via
    inverter transfer_inv [expr {$axis + 1.75}] 1 $transfer_b_y $top_via
    inverter transfer_buf [expr {$axis + 5.25}] 1 $transfer_t_y $transfer_b_y
    rect nwell [expr {$axis - 6.38}] [expr {$row_c_y - 1.8}] [expr {$axis + 6.38}] [expr {$row_c_y + 1.8}]

    # Gate lines
    track $refresh_t_y 5.8 [expr {$width - 5.8}]
    track $transfer_t_y 9.4 [expr {$width - 9.4}]
    track $refresh_b_y 5.8 [expr {$width - 5.8}]
    track $transfer_b_y 9.4 [expr {$width - 9.4}]

    # Ground line over the switch rows, tied down to the rail at both ends
    rect m2 1.5 [expr {$vss_y - 0.3}] [expr {$width - 1.5}] [expr {$vss_y + 0.3}]
    foreach x [list 1.8 [expr {$width - 1.8}]] {
        riser $x 0.6 $vss_y
        via1 $x 0.8
        via1 $x $vss_y
    }

    # Trunks to the left edge
    track $cmc_y 0 [expr {$width - $axis + 3.0 - 0.02}]
    track $vbn_y 0 [expr {$width - 15.78 + 0.2}]
    track $outp_y 0 [expr {16.86 + 0.2}]
    track $outn_y 0 [expr {$width - 11.8 + 0.2}]

    # PORTS
    pin VDD 1 0 $vdd_bottom $width $vdd_top
    pin VSS 2 0 0 $width 1.6
    pin OUTP 3 0 [expr {$outp_y - 0.5}] 1.2 [expr {$outp_y + 0.5}]
    pin OUTN 4 0 [expr {$outn_y - 0.5}] 1.2 [expr {$outn_y + 0.5}]
    pin CMC 5 0 [expr {$cmc_y - 0.5}] 1.2 [expr {$cmc_y + 0.5}]
    pin VBN 6 0 [expr {$vbn_y - 0.5}] 1.2 [expr {$vbn_y + 0.5}]
    pin REFRESH 9 [expr {$axis - 1.45}] $pad_bottom [expr {$axis - 0.15}] $pad_top
    pin TRANSFER 10 [expr {$axis + 0.15}] $pad_bottom [expr {$axis + 1.45}] $pad_top

    select top cell
    box values 0 0 0 0
}

gotsam_cmfb::draw
