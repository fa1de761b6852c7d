# Tramp OTA layout, drawn from the kit's device generators

# paint helpers, coordinates in um on the 5 nm grid

proc ota_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc ota_rect {layer x1 y1 x2 y2} {
    set xa [ota_grid [expr {min($x1, $x2)}]]
    set xb [ota_grid [expr {max($x1, $x2)}]]
    set ya [ota_grid [expr {min($y1, $y2)}]]
    set yb [ota_grid [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# horizontal and vertical wires given by their centre line
proc ota_hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    ota_rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc ota_vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    ota_rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# vias, each with its own landing pads
proc ota_via1 {x y} {
    ota_rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    ota_rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    ota_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc ota_via2 {x y} {
    ota_rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    ota_rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    ota_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc ota_via3 {x y} {
    ota_rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    ota_rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    ota_rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# via1 to via3 stacked on one spot, from metal1 up to metal4
proc ota_stack {x y {top 3}} {
    ota_via1 $x $y
    ota_via2 $x $y
    if {$top > 3} {
        ota_via3 $x $y
    }
}

# ring height and width of a device from the kit's generator, ring centre line to centre line
proc ota_height {model w} {
    return [expr {[string match *pfet* $model] ? $w + 1.66 : $w + 1.57}]
}

proc ota_width {l nf} {
    return [expr {1.14 + $nf * ($l + 0.29)}]
}

# MOSFET from the kit's generator, placed by the lower left corner of its guard ring
# centre line (x0, y0). A device drawn without a ring keeps the same frame.
proc ota_mos {name model x0 y0 w l nf {guard 1}} {
    global ota_dev
    set pmos [string match *pfet* $model]
    if {$guard} {
        set bx $x0
        set by $y0
    } elseif {$pmos} {
        set bx [expr {$x0 + 0.245}]
        set by [expr {$y0 + 0.33}]
    } else {
        set bx [expr {$x0 + 0.425}]
        set by [expr {$y0 + 0.345}]
    }
    box [ota_grid $bx]um [ota_grid $by]um [ota_grid $bx]um [ota_grid $by]um
    magic::gencell sky130::$model $name w $w l $l nf $nf guard $guard viagt [expr {$guard ? 100 : 0}]
    set pitch [expr {$l + 0.29}]
    if {$pmos} {
        set diff0 [expr {$y0 + 0.83}]
        set topbar [expr {$diff0 + $w + 0.32}]
    } else {
        set diff0 [expr {$y0 + 0.785}]
        set topbar [expr {$diff0 + $w + 0.275}]
    }
    set ota_dev($name) [dict create x0 $x0 y0 $y0 w $w l $l nf $nf pitch $pitch \
        diff0 $diff0 diff1 [expr {$diff0 + $w}] botbar [expr {$y0 + 0.51}] topbar $topbar \
        width [ota_width $l $nf] height [ota_height $model $w]]
}

proc ota_get {name key} {
    global ota_dev
    return [dict get $ota_dev($name) $key]
}

# centre of source/drain column k, and of the gate pad between columns k and k+1
proc ota_col {name k} {
    return [expr {[ota_get $name x0] + 0.57 + $k * [ota_get $name pitch]}]
}

proc ota_pad {name k} {
    return [expr {[ota_get $name x0] + 0.57 + ($k + 0.5) * [ota_get $name pitch]}]
}

# metal1 bar over every gate pad on one side, returns its centre line
proc ota_gatebar {name side} {
    set y [ota_get $name ${side}bar]
    set nf [ota_get $name nf]
    ota_rect m1 [expr {[ota_col $name 0] + 0.165}] [expr {$y - 0.115}] \
        [expr {[ota_col $name $nf] - 0.165}] [expr {$y + 0.115}]
    return $y
}

# metal2 strap at height y over the columns listed, via1 on each, stretched to the x positions in reach
proc ota_strap {name columns y {reach {}} {width 0.4}} {
    set xs {}
    foreach k $columns {
        set x [ota_col $name $k]
        ota_via1 $x $y
        lappend xs $x
    }
    foreach x $reach {
        lappend xs $x
    }
    ota_hwire m2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $width
}

proc ota_even {nf} {
    set columns {}
    for {set k 0} {$k <= $nf} {incr k 2} {lappend columns $k}
    return $columns
}

proc ota_odd {nf} {
    set columns {}
    for {set k 1} {$k <= $nf} {incr k 2} {lappend columns $k}
    return $columns
}

# gate tap: via1 on the gate bar at pad k, metal2 down or up to y, then across to x
proc ota_gatetap {name side k y {x {}}} {
    set bar [ota_gatebar $name $side]
    set xp [ota_pad $name $k]
    ota_via1 $xp $bar
    ota_vwire m2 $xp $bar $y 0.3
    if {$x ne {}} {
        ota_hwire m2 $y $xp $x
    }
    return $xp
}

# guard ring around a group of devices drawn without their own, from the kit's ring routine
proc ota_ring {x1 y1 x2 y2 kind} {
    if {$kind eq "p"} {
        set types [dict create plus_diff_type psd plus_contact_type psc sub_type psub]
    } else {
        set types [dict create plus_diff_type nsd plus_contact_type nsc sub_type nwell]
        ota_rect nwell [expr {$x1 - 0.265}] [expr {$y1 - 0.265}] [expr {$x2 + 0.265}] [expr {$y2 + 0.265}]
    }
    set parameters [dict merge $sky130::ruleset $types [dict create viagt 100]]
    set cx [ota_grid [expr {($x1 + $x2) / 2.0}]]
    set cy [ota_grid [expr {($y1 + $y2) / 2.0}]]
    box ${cx}um ${cy}um ${cx}um ${cy}um
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $parameters
}

# high-po resistor array from the generator, nx pieces side by side in one ring
proc ota_res {name x0 y0 l nx} {
    global ota_dev
    box [ota_grid $x0]um [ota_grid $y0]um [ota_grid $x0]um [ota_grid $y0]um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $l nx $nx viagt 100
    set ota_dev($name) [dict create x0 $x0 y0 $y0 l $l nx $nx \
        bottom [expr {$y0 + 1.65}] top [expr {$y0 + $l + 3.64}] \
        width [expr {1.48 + ($nx - 1) * 0.83}] height [expr {$l + 5.29}]]
}

proc ota_piece {name i} {
    return [expr {[ota_get $name x0] + 0.74 + $i * 0.83}]
}

# metal1 link between the ends of pieces i and i+1
proc ota_link {name i side} {
    set y [ota_get $name $side]
    ota_rect m1 [expr {[ota_piece $name $i] - 0.125}] [expr {$y - 0.25}] \
        [expr {[ota_piece $name [expr {$i + 1}]] + 0.125}] [expr {$y + 0.25}]
}

proc ota_label {name layer x1 y1 x2 y2} {
    global ota_pins
    ota_rect $layer $x1 $y1 $x2 $y2
    box [ota_grid $x1]um [ota_grid $y1]um [ota_grid $x2]um [ota_grid $y2]um
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
    dict set ota_pins $name [list $layer $x1 $y1 $x2 $y2]
}

proc draw_tramp_ota {} {
    global ota_pins
    set ota_pins [dict create]

    load tramp_ota
    select top cell

    set nfet sky130_fd_pr__nfet_01v8
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set pfet sky130_fd_pr__pfet_01v8
    set plvt sky130_fd_pr__pfet_01v8_lvt

    # metal3 columns of the P half (-x); the N half mirrors them
    set x_out 1.2
    set x_x 2.4
    set x_tail 3.6
    set x_in 4.8
    set x_vss 34.0
    set x_vdd 35.4
    set edge 36.2

    # Rows from the bottom up, each placed by the lower edge of its ring. Every height
    # below is relative to its row, and each row starts from the top of the one under it.
    # output sinks: 40 fingers of 4 um a side, in two rows of 20
    set sink_w 4
    set sink_h [ota_height $nfet $sink_w]
    set sink_rows [list 2.0 [expr {2.0 + $sink_h + 0.83}]]
    # second-stage drivers and the start-up pull-up
    set yd [expr {[lindex $sink_rows end] + $sink_h + 2.23}]
    # first-stage NMOS row: tail, start-up clamps, CMFB tails, bias diode, start-up detector
    set tail_w 4
    set y0 [expr {$yd + 8.4}]
    set row_top [expr {$y0 + [ota_height $nfet $tail_w]}]
    # input pair, loads, CMFB pair, sense and reference resistors, top edge
    set yg [expr {$row_top + 2.23}]
    set yl [expr {$yg + 8.8}]
    set yc [expr {$yl + 8.8}]
    set yr [expr {$yc + 11.0}]
    set top [expr {$yr + 28.0}]

    foreach s {-1 1} side {p n} {

        # output sinks, 40 fingers in two rows
        foreach row {a b} ys $sink_rows {
            set name xsink${side}_$row
            ota_mos $name $nfet [expr {$s > 0 ? 5.6 : -32.54}] $ys $sink_w 1 20
            ota_strap $name [ota_even 20] [expr {$ys + 1.1}] [expr {$s * $x_vss}]
            ota_via2 [expr {$s * $x_vss}] [expr {$ys + 1.1}]
            ota_strap $name [ota_odd 20] [expr {$ys + $sink_w + 0.45}] [expr {$s * $x_out}]
            ota_via2 [expr {$s * $x_out}] [expr {$ys + $sink_w + 0.45}]
            ota_gatetap $name bot [expr {$s > 0 ? 0 : 19}] [expr {$ys - 0.75}] 0
            ota_via2 0 [expr {$ys - 0.75}]
            set ring [expr {$ys + [ota_get $name height]}]
            ota_via1 [expr {$s * 32.1}] $ring
            ota_hwire m2 $ring [expr {$s * 32.1}] [expr {$s * $x_vss}]
            ota_via2 [expr {$s * $x_vss}] $ring
        }

        # second-stage drivers, ring tied at the top
        set name xdrive$side
        ota_mos $name $plvt [expr {$s > 0 ? 5.6 : -14.42}] $yd 5 0.35 12
        ota_strap $name [ota_odd 12] [expr {$yd + 1.23}] [expr {$s * $x_out}]
        ota_via2 [expr {$s * $x_out}] [expr {$yd + 1.23}]
        ota_strap $name [ota_even 12] [expr {$yd + 5.43}] [expr {$s * $x_vdd}]
        ota_via2 [expr {$s * $x_vdd}] [expr {$yd + 5.43}]
        ota_gatetap $name bot [expr {$s > 0 ? 0 : 11}] [expr {$yd - 0.75}] [expr {$s * $x_x}]
        ota_gatebar $name top
        ota_via2 [expr {$s * $x_x}] [expr {$yd - 0.75}]
        set ring [expr {$yd + [ota_get $name height]}]
        set xr [expr {$s * 14.12}]
        ota_via1 $xr $ring
        ota_hwire m2 $ring $xr [expr {$s * $x_vdd}]
        ota_via2 [expr {$s * $x_vdd}] $ring

        # metal3 columns from the bottom edge
        ota_vwire m3 [expr {$s * $x_out}] 0.2 [expr {$yd + 1.23}]
        ota_vwire m3 [expr {$s * $x_x}] 0.2 [expr {$yl + 3.33}]
    }

    # one well over each driver, the P side's with the start-up pull-up
    ota_rect nwell -24.9 [expr {$yd - 0.3}] -5.3 [expr {$yd + 7.0}]
    ota_rect nwell 5.3 [expr {$yd - 0.3}] 14.8 [expr {$yd + 7.0}]

    # start-up pull-up, gate at VSS, inner column START
    set name xstart_pullup
    set y_pullup [expr {$yd + 1.04}]
    ota_mos $name $pfet -24.6 $yd 0.42 8 1
    ota_via1 [ota_col $name 0] $y_pullup
    ota_vwire m2 [ota_col $name 0] $y_pullup [expr {$yd + 5.43}] 0.3
    ota_via1 [ota_col $name 1] $y_pullup
    ota_hwire m2 $y_pullup [ota_col $name 1] -16.545
    ota_via2 -16.545 $y_pullup
    ota_gatetap $name bot 0 [expr {$yd - 0.75}] -$x_vss
    ota_via2 -$x_vss [expr {$yd - 0.75}]

    # first-stage NMOS row, the tail in the middle and the small devices outward from it,
    # 0.57 um between rings
    set vss_bus [expr {$y0 + 1.135}]
    set ib_bus [expr {$y0 - 0.75}]
    set tail_strap [expr {$y0 + $tail_w + 0.45}]
    set half [expr {[ota_width 1 22] / 2.0}]
    ota_mos xtail $nfet -$half $y0 $tail_w 1 22
    ota_strap xtail [ota_odd 22] $tail_strap
    ota_gatetap xtail bot 10 $ib_bus 0
    ota_via2 0 $ib_bus

    set x -$half
    foreach {name model w l nf} [list xstartp $nfet 1 1 1 xcmtail_sense $nfet 4 1 2 \
            xbias_diode $nfet 4 1 2 xstart_detect $nlvt 1 0.5 1] {
        set x [expr {$x - 0.57 - [ota_width $l $nf]}]
        ota_mos $name $model $x $y0 $w $l $nf
    }
    set x $half
    foreach {name model w l nf} [list xstartn $nfet 1 1 1 xcmtail_ref $nfet 4 1 2] {
        ota_mos $name $model [expr {$x + 0.57}] $y0 $w $l $nf
        set x [expr {$x + 0.57 + [ota_width $l $nf]}]
    }

    # common VSS bus through every source of the row; each two-finger device's drain is its middle column
    foreach {name k} {xstartp 0 xstartn 1 xcmtail_sense 0 xcmtail_sense 2 xcmtail_ref 0 xcmtail_ref 2 \
            xbias_diode 0 xbias_diode 2 xstart_detect 0} {
        ota_via1 [ota_col $name $k] $vss_bus
    }
    foreach k [ota_even 22] {
        ota_via1 [ota_col xtail $k] $vss_bus
    }
    ota_hwire m2 $vss_bus -$x_vss $x_vss 0.36

    # rings of the small devices down to the bus on their outer side
    foreach {name s} {xstartp -1 xstartn 1 xcmtail_sense -1 xcmtail_ref 1 xbias_diode -1 xstart_detect -1} {
        set x [expr {[ota_get $name x0] + ($s > 0 ? [ota_get $name width] - 0.25 : 0.25)}]
        set ring [expr {$y0 + [ota_get $name height]}]
        ota_via1 $x $ring
        ota_vwire m2 $x $ring $vss_bus 0.3
    }
    ota_via2 -$x_vss $vss_bus
    ota_via2 $x_vss $vss_bus

    # IB bus under the row, the CMFB tails tapped on their outer gate
    foreach name {xcmtail_sense xcmtail_ref xbias_diode} k {0 1 0} {
        ota_gatetap $name bot $k $ib_bus
    }
    ota_hwire m2 $ib_bus [ota_pad xbias_diode 0] [ota_pad xcmtail_ref 1]
    set x_diode [ota_col xbias_diode 1]
    ota_stack $x_diode [expr {$y0 + 2.1}]
    ota_vwire m3 $x_diode $ib_bus [expr {$y0 + 2.1}]
    ota_via2 $x_diode $ib_bus

    # start-up clamps onto X, gates on START
    set clamp_track [expr {$row_top + 0.43}]
    foreach name {xstartp xstartn} k {1 0} s {-1 1} {
        set x [ota_col $name $k]
        ota_via1 $x [expr {$y0 + 1.64}]
        ota_vwire m2 $x [expr {$y0 + 1.64}] $clamp_track 0.3
        ota_hwire m2 $clamp_track $x [expr {$s * $x_x}]
        ota_via2 [expr {$s * $x_x}] $clamp_track
        set bar [ota_gatebar $name top]
        ota_stack [ota_pad $name 0] $bar
    }
    # START: the pull-up's drain, both clamps' gates and the detector's drain, across on metal4
    set start_bus [expr {$yd + 2.8}]
    set x_start [expr {[ota_get xbias_diode x0] - 0.24}]
    ota_vwire m3 -16.545 $y_pullup [ota_get xstartp topbar]
    ota_vwire m3 16.545 $start_bus [ota_get xstartn topbar]

    # start-up detector, drain to START, gate on CMSENSE
    set y_detect [expr {$y0 + 1.67}]
    ota_via1 [ota_col xstart_detect 1] $y_detect
    ota_hwire m2 $y_detect [ota_col xstart_detect 1] $x_start 0.3
    ota_via2 $x_start $y_detect
    ota_vwire m3 $x_start $start_bus $y_detect
    set bar [ota_gatebar xstart_detect bot]
    set x_detect [ota_pad xstart_detect 0]
    ota_stack $x_detect $bar

    foreach x [list $x_start -16.545 16.545] {
        ota_via3 $x $start_bus
    }
    ota_hwire m4 $start_bus $x_start 16.545

    # CMFB tails' drains up to the source tracks
    set x_cmsource [ota_col xcmtail_sense 1]
    set x_cmrefsource [ota_col xcmtail_ref 1]
    set y_cmtail [expr {[ota_get xcmtail_sense diff1] - 0.3}]
    ota_stack $x_cmsource $y_cmtail
    ota_stack $x_cmrefsource $y_cmtail

    # input pair, common centroid A B B A with a dummy at each end
    set cells {xdummy_l 2 xinp_a 4 xinn_a 4 xinn_b 4 xinp_b 4 xdummy_r 2}
    set x -10.27
    foreach {name nf} $cells {
        ota_mos $name $nlvt [expr {$x - 0.425}] $yg 5 0.5 $nf 0
        set x [expr {$x + $nf * 0.79 + 0.29 + 0.6}]
    }
    ota_ring -10.695 $yg 10.695 [expr {$yg + 6.57}] p
    set d0 [ota_get xinp_a diff0]
    set tail_track [expr {$d0 + 0.5}]
    set xp_track [expr {$d0 + 2.0}]
    set xn_track [expr {$d0 + 3.5}]
    foreach name {xinp_a xinn_a xinn_b xinp_b} {
        foreach k [ota_even 4] {ota_via1 [ota_col $name $k] $tail_track}
    }
    ota_hwire m2 $tail_track [ota_col xinp_a 0] [ota_col xinp_b 4]
    foreach name {xinp_a xinp_b} {
        foreach k [ota_odd 4] {ota_via1 [ota_col $name $k] $xp_track}
    }
    ota_hwire m2 $xp_track [ota_col xinp_a 1] [ota_col xinp_b 3]
    foreach name {xinn_a xinn_b} {
        foreach k [ota_odd 4] {ota_via1 [ota_col $name $k] $xn_track}
    }
    ota_hwire m2 $xn_track [ota_col xinn_a 1] [ota_col xinn_b 3]
    ota_via2 -$x_x $xp_track
    ota_via2 $x_x $xn_track

    # tail from the row below up to the pair's source track on metal3
    foreach s {-1 1} {
        ota_vwire m3 [expr {$s * $x_tail}] $tail_strap $tail_track
        ota_via2 [expr {$s * $x_tail}] $tail_strap
        ota_via2 [expr {$s * $x_tail}] $tail_track
    }

    # INP under the group, INN over it
    set inp_bus [expr {$yg - 0.8}]
    set inn_bus [expr {$yg + 6.57 + 0.8}]
    ota_gatetap xinp_a bot 1 $inp_bus
    ota_gatetap xinp_b bot 2 $inp_bus
    ota_hwire m2 $inp_bus [ota_pad xinp_a 1] [ota_pad xinp_b 2]
    ota_via2 -$x_in $inp_bus
    ota_gatetap xinn_a top 1 $inn_bus
    ota_gatetap xinn_b top 2 $inn_bus
    ota_hwire m2 $inn_bus [ota_pad xinn_a 1] $x_in
    ota_via2 $x_in $inn_bus

    # dummies: gate, source and drain on the ring, which goes to the VSS columns on metal4
    set ring_top [expr {$yg + 6.57}]
    foreach name {xdummy_l xdummy_r} k {0 1} {
        ota_strap $name {0 1 2} [expr {$d0 + 4.5}]
        set bar [ota_gatebar $name bot]
        set xp [ota_pad $name $k]
        ota_via1 $xp $bar
        ota_vwire m2 $xp $bar $ring_top 0.3
        ota_stack $xp $ring_top 4
        set s [expr {$k ? 1 : -1}]
        ota_hwire m4 $ring_top $xp [expr {$s * $x_vss}]
        ota_via3 [expr {$s * $x_vss}] $ring_top
    }

    # first-stage loads, interdigitated A B B A, with the CMFB diode and its dump beside them
    set x -4.64
    foreach name {xloadp_a xloadn_a xloadn_b xloadp_b} {
        ota_mos $name $pfet [expr {$x - 0.425}] $yl 5.5 0.5 2 0
        set x [expr {$x + 1.87 + 0.6}]
    }
    ota_ring -5.065 $yl 5.065 [expr {$yl + 7.16}] n
    ota_rect nwell -7.9 [expr {$yl - 0.265}] 7.9 [expr {$yl + 7.425}]
    ota_mos xcmdiode $pfet -7.565 $yl 4 0.5 1
    ota_mos xcmdump $pfet 5.635 $yl 4 0.5 1
    set vdd_track [expr {$yl + 1.33}]
    set xp_load [expr {$yl + 3.33}]
    set xn_load [expr {$yl + 5.33}]
    set cm_stack [expr {$yl + 4.3}]
    foreach name {xloadp_a xloadn_a xloadn_b xloadp_b} {
        foreach k {0 2} {ota_via1 [ota_col $name $k] $vdd_track}
    }
    ota_via1 [ota_col xcmdiode 0] $vdd_track
    ota_via1 [ota_col xcmdump 1] $vdd_track
    ota_hwire m2 $vdd_track -$x_vdd $x_vdd
    ota_via2 -$x_vdd $vdd_track
    ota_via2 $x_vdd $vdd_track
    ota_strap xloadp_a {1} $xp_load
    ota_strap xloadp_b {1} $xp_load
    ota_hwire m2 $xp_load [ota_col xloadp_a 1] [ota_col xloadp_b 1]
    ota_via2 -$x_x $xp_load
    ota_hwire m2 $xn_load [ota_col xloadn_a 1] $x_x
    ota_via1 [ota_col xloadn_a 1] $xn_load
    ota_via1 [ota_col xloadn_b 1] $xn_load
    ota_via2 $x_x $xn_load
    ota_vwire m3 $x_x $xp_load $xn_load

    # CMCTRL under the loads
    set cm_bus [expr {$yl - 0.8}]
    foreach name {xloadp_a xloadn_a xloadn_b xloadp_b xcmdiode} k {0 0 1 1 0} {
        ota_gatetap $name bot $k $cm_bus
    }
    ota_hwire m2 $cm_bus [ota_pad xcmdiode 0] [ota_pad xloadp_b 1]
    ota_stack [ota_col xcmdiode 1] $cm_stack
    ota_via2 [ota_col xcmdiode 1] $cm_bus
    ota_gatetap xcmdump bot 0 $cm_bus [ota_col xcmdump 0]
    ota_stack [ota_col xcmdump 0] $cm_stack
    ota_via2 [ota_col xcmdump 0] $cm_bus

    # loads ring to the VDD columns
    set ring [expr {$yl + 7.16}]
    foreach s {-1 1} {
        ota_via1 [expr {$s * 4.5}] $ring
        ota_hwire m2 $ring [expr {$s * 4.5}] [expr {$s * $x_vdd}]
        ota_via2 [expr {$s * $x_vdd}] $ring
    }

    # CMFB pair, interdigitated A B B A (A is the sense side)
    set x 9.0
    foreach name {xcmsense_a xcmref_a xcmref_b xcmsense_b} {
        ota_mos $name $nlvt [expr {$x - 0.425}] $yc 2 1 1 0
        set x [expr {$x + 1.58 + 0.6}]
    }
    ota_ring 8.575 $yc 17.545 [expr {$yc + 3.57}] p
    # ring to the VSS column on metal4
    set ring [expr {$yc + 3.57}]
    ota_stack 17.2 $ring 4
    ota_hwire m4 $ring 17.2 $x_vss
    ota_via3 $x_vss $ring
    set s_via [expr {$yc + 0.785 + 0.5}]
    set d_via [expr {$yc + 0.785 + 1.5}]
    # CMFB tracks on metal4, below and above the pair
    set cmsource [expr {$yc - 1.8}]
    set cmrefsource [expr {$yc - 0.8}]
    set cmctrl [expr {$yc + 7.2}]
    set cmdump [expr {$yc + 8.0}]
    set cmref [expr {$yc + 8.8}]
    set cmsense [expr {$yc + 9.6}]
    foreach {name k y track} [list xcmsense_a 0 $s_via $cmsource xcmsense_a 1 $d_via $cmctrl \
            xcmref_a 0 $d_via $cmdump xcmref_a 1 $s_via $cmrefsource \
            xcmref_b 0 $s_via $cmrefsource xcmref_b 1 $d_via $cmdump \
            xcmsense_b 0 $d_via $cmctrl xcmsense_b 1 $s_via $cmsource] {
        set xc [ota_col $name $k]
        ota_stack $xc $y
        ota_vwire m3 $xc $y $track
        ota_via3 $xc $track
    }
    set cmsense_bus [expr {$yc - 0.8}]
    set cmref_bus [expr {$yc + 4.4}]
    ota_gatetap xcmsense_a bot 0 $cmsense_bus
    ota_gatetap xcmsense_b bot 0 $cmsense_bus
    ota_hwire m2 $cmsense_bus 8.0 [ota_pad xcmsense_b 0]
    ota_via2 8.0 $cmsense_bus
    ota_vwire m3 8.0 $cmsense_bus $cmsense
    ota_gatetap xcmref_a top 0 $cmref_bus
    ota_gatetap xcmref_b top 0 $cmref_bus
    ota_hwire m2 $cmref_bus [ota_pad xcmref_a 0] 18.2
    ota_via2 18.2 $cmref_bus
    ota_vwire m3 18.2 $cmref_bus $cmref

    # metal3 columns from the first-stage row and the loads up to the CMFB tracks
    ota_vwire m3 $x_cmsource $y_cmtail $cmsource
    ota_vwire m3 $x_cmrefsource $y_cmtail $cmrefsource
    ota_vwire m3 $x_detect [ota_get xstart_detect botbar] $cmsense
    ota_vwire m3 [ota_col xcmdiode 1] $cm_bus $cmctrl
    ota_vwire m3 [ota_col xcmdump 0] $cm_bus $cmdump

    # degeneration resistor between the split tails, clear of the reference tail's column
    ota_res xcmdegen 20.5 [expr {$yc - 8.0}] 8 1
    set xd [ota_piece xcmdegen 0]
    ota_stack $xd [ota_get xcmdegen bottom]
    ota_vwire m3 $xd [ota_get xcmdegen bottom] $cmsource
    ota_stack $xd [ota_get xcmdegen top]
    ota_vwire m3 $xd [ota_get xcmdegen top] $cmrefsource

    # metal4 tracks of the CMFB
    foreach x [list $x_cmsource $xd] {ota_via3 $x $cmsource}
    foreach x [list $x_cmrefsource $xd] {ota_via3 $x $cmrefsource}
    ota_hwire m4 $cmsource $x_cmsource $xd
    ota_hwire m4 $cmrefsource [ota_col xcmref_a 1] $xd
    ota_via3 [ota_col xcmdiode 1] $cmctrl
    ota_hwire m4 $cmctrl [ota_col xcmdiode 1] [ota_col xcmsense_b 0]
    ota_via3 [ota_col xcmdump 0] $cmdump
    ota_hwire m4 $cmdump [ota_col xcmdump 0] [ota_col xcmref_b 1]
    ota_via3 18.2 $cmref
    ota_via3 0 $cmref
    ota_hwire m4 $cmref 0 18.2
    ota_via3 8.0 $cmsense
    ota_via3 $x_detect $cmsense

    # IB, INP and INN step out to clear the resistor array
    set ib_step [expr {$yc + 4.8}]
    set inp_step [expr {$yc + 5.6}]
    set inn_step [expr {$yc + 6.4}]
    ota_vwire m3 0 [expr {[lindex $sink_rows 0] - 0.75}] $ib_step
    ota_via3 0 $ib_step
    ota_hwire m4 $ib_step 0 -11.0
    ota_via3 -11.0 $ib_step
    ota_vwire m3 -11.0 $ib_step [expr {$top - 0.2}]
    ota_vwire m3 -$x_in $inp_bus $inp_step
    ota_via3 -$x_in $inp_step
    ota_hwire m4 $inp_step -$x_in -13.0
    ota_via3 -13.0 $inp_step
    ota_vwire m3 -13.0 $inp_step [expr {$top - 0.2}]
    ota_vwire m3 $x_in $inn_bus $inn_step
    ota_via3 $x_in $inn_step
    ota_hwire m4 $inn_step $x_in 13.0
    ota_via3 13.0 $inn_step
    ota_vwire m3 13.0 $inn_step [expr {$top - 0.2}]

    # sense and reference resistors, five series pieces each:
    # SENSEP 0-4, VDD 5-9, CMREF 9-10, VSS 10-14, SENSEN 15-19
    ota_res xres -8.625 $yr 20 20
    set bottom_links {0 2 5 7 9 11 13 16 18}
    set top_links {1 3 6 8 10 12 15 17}
    foreach i $bottom_links {ota_link xres $i bottom}
    foreach i $top_links {ota_link xres $i top}
    set yb [ota_get xres bottom]
    set yt [ota_get xres top]
    foreach i {4 15} {
        ota_stack [ota_piece xres $i] $yb
        ota_vwire m3 [ota_piece xres $i] $cmsense $yb
        ota_via3 [ota_piece xres $i] $cmsense
    }
    ota_hwire m4 $cmsense $x_detect 8.0
    set xm [expr {([ota_piece xres 9] + [ota_piece xres 10]) / 2.0}]
    ota_stack $xm $yb
    ota_vwire m3 $xm $cmref $yb
    # supply rails along the top edge: VDD on metal4 from top - 1.0 to the top, VSS below it
    set vdd_rail [expr {$top - 0.5}]
    set vss_rail [expr {$top - 1.7}]
    foreach i {0 5 14 19} {
        ota_stack [ota_piece xres $i] $yt
    }
    ota_vwire m3 [ota_piece xres 0] $yt [expr {$top - 0.2}]
    ota_vwire m3 [ota_piece xres 19] $yt [expr {$top - 0.2}]
    ota_vwire m3 [ota_piece xres 5] $yt $vdd_rail
    ota_via3 [ota_piece xres 5] $vdd_rail
    ota_vwire m3 [ota_piece xres 14] $yt $vss_rail
    ota_via3 [ota_piece xres 14] $vss_rail
    # the array's ring joins the VSS end on its way up
    ota_stack [ota_piece xres 14] [expr {$yr + [ota_get xres height]}]

    # supply columns and rails
    foreach s {-1 1} {
        ota_rect m3 [expr {$s * $x_vss - 0.5}] 0 [expr {$s * $x_vss + 0.5}] [expr {$vss_rail + 0.3}]
        ota_rect m3 [expr {$s * $x_vdd - 0.5}] 0 [expr {$s * $x_vdd + 0.5}] $top
        ota_via3 [expr {$s * $x_vss}] 0.5
        ota_via3 [expr {$s * $x_vss}] $vss_rail
        ota_via3 [expr {$s * $x_vdd}] $vdd_rail
    }
    ota_rect m4 -$edge [expr {$vss_rail - 0.3}] $edge [expr {$vss_rail + 0.3}]
    ota_rect m4 -$edge 0 $edge 1.0

    # ports
    ota_label VDD m4 -$edge [expr {$top - 1.0}] $edge $top
    ota_label VSS m4 -$edge 0 $edge 1.0
    foreach {name x} [list XP -$x_x OUTP -$x_out OUTN $x_out XN $x_x] {
        ota_label $name m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.5
    }
    foreach {name x} [list IB -11.0 INP -13.0 INN 13.0 SENSEP [ota_piece xres 0] SENSEN [ota_piece xres 19]] {
        ota_label $name m3 [expr {$x - 0.2}] [expr {$top - 0.5}] [expr {$x + 0.2}] $top
    }
}
