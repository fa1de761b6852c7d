# Tramp compensation bank, drawn from the kit's generators (P half left of x = 0, N half mirrored)

# branch rows, bottom to top: name, MIM side, switch finger width, fingers, resistor pieces
# (the sizes of spice/tramp_ccomp.spice, which LVS holds this table to)
set ccomp_rows {
    {0     14.00 5.50 2 {16.53 16.53 16.53}}
    {1     15.82 4.83 3 {12.65 12.65 12.65}}
    {2     17.58 4.38 4 {9.97 9.97 9.97}}
    {3     19.29 5.25 4 {8.04 8.04 8.04}}
    {4     20.67 4.90 5 {6.81 6.81 6.81}}
    {5     21.85 5.40 5 {20.22}}
    {6     22.63 4.83 6 {18.72}}
    {fixed 23.28 0    0 {17.58}}
}

proc ccomp_unit {value} {
    return [expr {int(round($value * 200.0))}]
}

proc ccomp_rect {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    box values [ccomp_unit $left] [ccomp_unit $bottom] [ccomp_unit $right] [ccomp_unit $top]
    paint $layer
}

# a via with its two metals, centred on (x, y)
proc ccomp_via {via x y} {
    # half sizes in 5 nm units
    switch $via {
        via1 {set lower metal1; set upper metal2; set half_cut 26; set half_pad 32}
        via2 {set lower metal2; set upper metal3; set half_cut 28; set half_pad 38}
        via3 {set lower metal3; set upper metal4; set half_cut 32; set half_pad 38}
    }

    # The centre is snapped first, so that rounding never leaves a cut under its minimum size.
    set column [ccomp_unit $x]
    set row [ccomp_unit $y]
    foreach layer [list $lower $upper] {
        box values [expr {$column - $half_pad}] [expr {$row - $half_pad}] [expr {$column + $half_pad}] [expr {$row + $half_pad}]
        paint $layer
    }
    box values [expr {$column - $half_cut}] [expr {$row - $half_cut}] [expr {$column + $half_cut}] [expr {$row + $half_cut}]
    paint $via
}

# generate a device once and keep only its definition
proc ccomp_device {type name args} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    set definition [instance list celldef $name]
    select cell $name
    delete
    select clear
    return $definition
}

proc ccomp_place {definition name x y {orientation 0}} {
    box position [ccomp_unit $x] [ccomp_unit $y]
    set instance [getcell $definition $orientation child 0 0]
    select cell $instance
    identify $name
    select clear
}

proc ccomp_pin {name layer x1 y1 x2 y2 index} {
    global ccomp_pins
    ccomp_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    set corners [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    dict set ccomp_pins $name [list $layer {*}[lmap value $corners {format %.3f $value}]]
}

proc draw_tramp_ccomp {} {
    global ccomp_rows ccomp_pins ccomp_bbox
    set ccomp_pins [dict create]
    set caller [cellname list window]
    set caller_snap [snap list]

    load tramp_ccomp
    snap internal
    drc off
    box values 0 0 0 0

    # inverters: 14 columns on a 2.1 um pitch, NMOS row under PMOS row with the gates facing
    set inverter_pitch 2.1
    set y_nmos 2.6
    set y_pmos [expr {$y_nmos + 3.735}]
    set y_input [expr {$y_nmos + 1.6}]
    # NMOS 0.18 um long, as in the netlist, for ngspice's convergence at ff_cold
    set nmos_inverter [ccomp_device sky130_fd_pr__nfet_01v8 inverter_n w 1 l 0.18 nf 1 topc 1 botc 0 viagb 100]
    set pmos_inverter [ccomp_device sky130_fd_pr__pfet_01v8 inverter_p w 2 l 0.15 nf 1 topc 0 botc 1 viagt 100]

    # switch channel: CCB(j) and CCT(j) go up on lines 2j and 2j + 1
    set fan_bottom 9.6
    set fan_pitch 0.6
    set channel_pitch 0.5
    for {set k 0} {$k < 14} {incr k} {
        set x [expr {($k - 6.5) * $inverter_pitch}]
        set x_out($k) [expr {$x + 0.22}]
        set x_channel($k) [expr {($k - 6.5) * $channel_pitch}]
        set level [expr {$k < 7 ? 6 - $k : $k - 7}]
        set y_jog($k) [expr {$fan_bottom + $level * $fan_pitch}]
    }

    for {set k 0} {$k < 14} {incr k} {
        set x [expr {($k - 6.5) * $inverter_pitch}]
        set branch [expr {$k / 2}]
        ccomp_place $nmos_inverter inverter_n$k $x $y_nmos
        ccomp_place $pmos_inverter inverter_p$k $x $y_pmos

        # sources to the rings, gates joined, drains joined in metal2
        ccomp_rect metal1 [expr {$x - 0.335}] [expr {$y_nmos - 1.1}] [expr {$x - 0.105}] [expr {$y_nmos - 0.6}]
        ccomp_rect metal1 [expr {$x - 0.335}] [expr {$y_pmos + 1.1}] [expr {$x - 0.105}] [expr {$y_pmos + 1.6}]
        ccomp_rect metal1 [expr {$x - 0.145}] [expr {$y_nmos + 0.6}] [expr {$x + 0.145}] [expr {$y_pmos - 1.1}]
        ccomp_via via1 [expr {$x + 0.22}] [expr {$y_nmos - 0.155}]
        ccomp_via via1 [expr {$x + 0.22}] [expr {$y_pmos + 0.18}]
        ccomp_rect metal2 [expr {$x + 0.09}] [expr {$y_nmos - 0.315}] [expr {$x + 0.35}] [expr {$y_jog($k) + 0.16}]

        if {$k % 2 == 0} {
            # input inverter: CC(j) from the bottom edge
            set x_cc [expr {$x - 0.6}]
            ccomp_rect metal2 [expr {$x_cc - 0.13}] 0 [expr {$x_cc + 0.13}] $y_input
            ccomp_via via1 $x_cc $y_input
            ccomp_rect metal1 $x_cc [expr {$y_input - 0.15}] $x [expr {$y_input + 0.15}]
            ccomp_pin CC$branch metal2 [expr {$x_cc - 0.13}] 0 [expr {$x_cc + 0.13}] 0.5 [expr {6 + $branch}]
        } else {
            # second inverter: CCB(j) from the drain line on the left
            set x_jog [expr {$x - $inverter_pitch / 2.0}]
            ccomp_rect metal2 [expr {$x - $inverter_pitch + 0.09}] [expr {$y_input - 0.15}] $x_jog [expr {$y_input + 0.15}]
            ccomp_via via1 $x_jog $y_input
            ccomp_rect metal1 $x_jog [expr {$y_input - 0.15}] $x [expr {$y_input + 0.15}]
        }

        # fan-in to the channel; the inner lines turn first
        ccomp_via via1 $x_out($k) $y_jog($k)
        ccomp_via via1 $x_channel($k) $y_jog($k)
        ccomp_rect metal1 $x_out($k) [expr {$y_jog($k) - 0.15}] $x_channel($k) [expr {$y_jog($k) + 0.15}]
    }
    set x_block [expr {6.5 * $inverter_pitch + 1.055}]
    ccomp_rect nwell [expr {-$x_block}] [expr {$y_pmos - 1.92}] $x_block [expr {$y_pmos + 1.92}]

    # power buses and the rails of the inverter block
    set d_vdd1 3.9
    set d_vdd2 4.7
    set d_out1 5.3
    set d_out2 6.3
    set d_switch 7.0
    set d_mim 21.0
    set side_largest 0
    foreach row $ccomp_rows {
        set side_largest [expr {max($side_largest, [lindex $row 1])}]
    }
    set d_resistor [expr {$d_mim - 0.3}]
    set d_xp1 [expr {$d_mim + $side_largest + 1.86 + 2.9}]
    set d_xp2 [expr {$d_xp1 + 1.0}]
    set d_vss1 [expr {$d_xp2 + 1.0}]
    set d_vss2 [expr {$d_vss1 + 1.0}]

    set y_vdd_block1 [expr {$y_pmos + 1.54}]
    set y_vdd_block2 [expr {$y_pmos + 2.55}]
    ccomp_rect metal1 [expr {-$x_block}] $y_vdd_block1 $x_block $y_vdd_block2
    ccomp_rect metal1 [expr {-$d_vss2}] [expr {$y_nmos - 2.0}] $d_vss2 [expr {$y_nmos - 1.015}]

    # branch rows
    set y [expr {$fan_bottom + 6 * $fan_pitch + 2.5}]
    set piece_pitch 3.1
    foreach row $ccomp_rows {
        lassign $row branch side finger fingers pieces
        set y_bottom $y
        set y_center [expr {$y + 0.2 + $side / 2.0}]
        set y [expr {$y + $side + 0.4 + 2.4}]
        set mim [ccomp_device sky130_fd_pr__cap_mim_m3_1 mim_$branch w $side l $side]
        set resistor [ccomp_device sky130_fd_pr__res_high_po_1p41 null_$branch l [lindex $pieces 0] viagb 100]
        if {$fingers > 0} {
            set nmos [ccomp_device sky130_fd_pr__nfet_01v8_lvt switch_n$branch w $finger l 0.35 nf $fingers viagb 100]
            set pmos [ccomp_device sky130_fd_pr__pfet_01v8_lvt switch_p$branch w $finger l 0.35 nf $fingers viagb 100]
            set half_width [expr {0.32 * $fingers + 0.835}]
            set d_pmos [expr {$d_switch + $half_width}]
            set d_nmos [expr {$d_pmos + 2 * $half_width + 1.0}]
            set y_top [expr {$y_center + $finger / 2.0}]
            set y_source [expr {$y_center + $finger / 4.0}]
            set y_drain [expr {$y_center - $finger / 4.0}]
            set y_cct [expr {$y_top + 1.3}]
        }
        set d_bplate [expr {$d_mim - 0.8}]
        set d_outer [expr {$d_mim + $side + 1.86}]
        set d_island [expr {$d_outer + 1.85}]
        set count [llength $pieces]
        set length [lindex $pieces 0]
        set d_piece [expr {$d_resistor + $length / 2.0 + 2.91}]
        set d_head_in [expr {$d_resistor + 1.91}]
        set d_head_out [expr {$d_piece + $length / 2.0 + 1.0}]
        set y_vss [expr {$y_bottom - 1.2}]

        foreach sign {-1 1} letter {p n} {
            # switches: PMOS next to the axis, sources to OUT, drains to the bottom plate.
            # Offsets from the device centre (0.64 um finger pitch, pads, rings) are the generator's at l = 0.35.
            if {$fingers > 0} {
                ccomp_place $pmos xswp_${branch}_$letter [expr {$sign * $d_pmos}] $y_center
                ccomp_place $nmos xswn_${branch}_$letter [expr {$sign * $d_nmos}] $y_center
                foreach kind {p n} d_device [list $d_pmos $d_nmos] {
                    for {set column 0} {$column <= $fingers} {incr column} {
                        set d_column [expr {$d_device + ($column - $fingers / 2.0) * 0.64}]
                        set y_via [expr {$column % 2 == 0 ? $y_source : $y_drain}]
                        ccomp_via via1 [expr {$sign * $d_column}] $y_via
                    }
                    set d_pad1 [expr {$d_device - ($fingers - 1) * 0.32 - 0.155}]
                    set d_pad2 [expr {$d_device + ($fingers - 1) * 0.32 + 0.155}]

                    # The lower gate pads are joined only to meet the minimum metal1 area.
                    set pad_offset [expr {$kind eq "p" ? 0.205 : 0.16}]
                    ccomp_rect metal1 [expr {$sign * $d_pad1}] [expr {$y_center - $finger / 2.0 - $pad_offset}] \
                        [expr {$sign * $d_pad2}] [expr {$y_center - $finger / 2.0 - $pad_offset - 0.23}]
                    # gate bars: the PMOS one runs on to the axis, the NMOS one rises over the PMOS
                    if {$kind eq "p"} {
                        ccomp_rect metal1 [expr {$sign * $d_pad2}] [expr {$y_top + 0.205}] 0 [expr {$y_top + 0.435}]
                    } else {
                        ccomp_rect metal1 [expr {$sign * $d_pad1}] [expr {$y_top + 0.16}] \
                            [expr {$sign * $d_pad2}] [expr {$y_top + 0.39}]
                        ccomp_rect metal1 [expr {$sign * ($d_device - 0.15)}] [expr {$y_top + 0.3}] \
                            [expr {$sign * ($d_device + 0.15)}] [expr {$y_cct + 0.15}]
                    }
                }
                set d_first [expr {$d_pmos - $fingers * 0.32}]
                set d_last [expr {$d_nmos + $fingers * 0.32}]
                ccomp_rect metal2 [expr {$sign * $d_out1}] [expr {$y_source - 0.2}] [expr {$sign * $d_last}] [expr {$y_source + 0.2}]
                ccomp_rect metal2 [expr {$sign * ($d_first - 0.16)}] [expr {$y_drain - 0.2}] [expr {$sign * $d_bplate}] [expr {$y_drain + 0.2}]
                ccomp_rect metal1 0 [expr {$y_cct - 0.15}] [expr {$sign * ($d_nmos + 0.15)}] [expr {$y_cct + 0.15}]

                # wells to the rails
                set y_ring [expr {$y_center - $finger / 2.0 - 0.83}]
                ccomp_rect metal1 [expr {$sign * $d_vdd1}] [expr {$y_ring - 0.115}] [expr {$sign * $d_pmos}] [expr {$y_ring + 0.115}]
                ccomp_via via1 [expr {$sign * ($d_vdd1 + $d_vdd2) / 2.0}] $y_ring
                ccomp_rect metal1 [expr {$sign * ($d_nmos - 0.2)}] [expr {$y_vss - 0.2}] [expr {$sign * ($d_nmos + 0.2)}] [expr {$y_ring + 0.04}]
                ccomp_rect metal1 [expr {$sign * ($d_nmos - 0.2)}] [expr {$y_vss - 0.2}] [expr {$sign * ($d_vss1 + $d_vss2) / 2.0}] [expr {$y_vss + 0.2}]
                ccomp_via via1 [expr {$sign * ($d_vss1 + $d_vss2) / 2.0}] $y_vss
                set y_plate $y_drain
            } else {
                ccomp_rect metal2 [expr {$sign * $d_out1}] [expr {$y_center - 0.2}] [expr {$sign * $d_bplate}] [expr {$y_center + 0.2}]
                set y_plate $y_center
            }

            # MIM: bottom plate from the inner side, top plate out through metal4 on the outer side.
            # The metal3 island under the top-plate via keeps 1.4 um from the bottom plate (capm.2b, capm.11).
            set d_center [expr {$d_mim + $side / 2.0 + 0.93}]
            ccomp_place $mim xcap_${branch}_$letter [expr {$sign * $d_center}] $y_center [expr {$sign < 0 ? 0 : "h"}]
            ccomp_via via2 [expr {$sign * $d_bplate}] $y_plate
            ccomp_rect metal3 [expr {$sign * ($d_bplate - 0.3)}] [expr {$y_plate - 0.5}] [expr {$sign * ($d_mim + 0.1)}] [expr {$y_plate + 0.5}]
            ccomp_rect metal4 [expr {$sign * ($d_outer - 1.0)}] [expr {$y_center - 0.6}] [expr {$sign * ($d_island + 0.45)}] [expr {$y_center + 0.6}]
            ccomp_rect metal3 [expr {$sign * ($d_island - 0.45)}] [expr {$y_center - 0.6}] [expr {$sign * ($d_island + 0.45)}] [expr {$y_center + 0.6}]
            ccomp_via via3 [expr {$sign * $d_island}] [expr {$y_center + 0.21}]
            ccomp_via via2 [expr {$sign * $d_island}] [expr {$y_center - 0.29}]

            # nulling resistor under the MIM: XP on the inner end of the top piece, Z on the outer end of the lowest
            set y_first [expr {$y_center + ($count - 1) / 2.0 * $piece_pitch}]
            set y_last [expr {2 * $y_center - $y_first}]
            for {set index 0} {$index < $count} {incr index} {
                set y_piece [expr {$y_first - $index * $piece_pitch}]
                ccomp_place $resistor xnull_${branch}_${letter}_$index [expr {$sign * $d_piece}] $y_piece \
                    [expr {$sign < 0 ? 90 : 270}]
            }
            if {$count == 1} {
                set y_xp [expr {$y_center + 0.4}]
                set y_z [expr {$y_center - 0.3}]
            } else {
                set y_xp $y_first
                set y_z $y_last
                ccomp_rect metal1 [expr {$sign * ($d_head_out - 1.0)}] [expr {$y_center - 0.655}] \
                    [expr {$sign * ($d_head_out + 1.0)}] [expr {$y_first + 0.655}]
                ccomp_rect metal1 [expr {$sign * ($d_head_in - 1.0)}] [expr {$y_last - 0.655}] \
                    [expr {$sign * ($d_head_in + 1.0)}] [expr {$y_center + 0.655}]
            }
            ccomp_via via1 [expr {$sign * $d_head_in}] $y_xp
            ccomp_rect metal2 [expr {$sign * $d_head_in}] [expr {$y_xp - 0.2}] [expr {$sign * $d_xp1}] [expr {$y_xp + 0.2}]
            ccomp_via via1 [expr {$sign * $d_head_out}] $y_z
            ccomp_rect metal2 [expr {$sign * ($d_island - 0.19)}] [expr {$y_center - 0.29}] [expr {$sign * ($d_island + 0.19)}] $y_z
            ccomp_rect metal2 [expr {$sign * $d_island}] [expr {$y_z - 0.2}] [expr {$sign * $d_head_out}] [expr {$y_z + 0.2}]

            # rings of the pieces: the metal1 side at the outer end goes to the VSS bus
            set d_ring [expr {$d_piece + $length / 2.0 + 2.645}]
            ccomp_rect metal1 [expr {$sign * ($d_ring - 0.115)}] [expr {$y_last - 1.245}] \
                [expr {$sign * ($d_ring + 0.115)}] [expr {$y_first + 1.245}]
            ccomp_rect metal1 [expr {$sign * $d_ring}] [expr {$y_center - 0.2}] [expr {$sign * ($d_vss1 + $d_vss2) / 2.0}] [expr {$y_center + 0.2}]
            ccomp_via via1 [expr {$sign * ($d_vss1 + $d_vss2) / 2.0}] $y_center
        }

        # gate lines across the channel
        if {$fingers > 0} {
            ccomp_via via1 $x_channel([expr {2 * $branch}]) [expr {$y_top + 0.32}]
            ccomp_via via1 $x_channel([expr {2 * $branch + 1}]) $y_cct
            ccomp_rect metal2 [expr {$x_channel([expr {2 * $branch}]) - 0.13}] $y_jog([expr {2 * $branch}]) \
                [expr {$x_channel([expr {2 * $branch}]) + 0.13}] [expr {$y_top + 0.32}]
            ccomp_rect metal2 [expr {$x_channel([expr {2 * $branch + 1}]) - 0.13}] $y_jog([expr {2 * $branch + 1}]) \
                [expr {$x_channel([expr {2 * $branch + 1}]) + 0.13}] $y_cct
        }
    }

    # top rails and the vertical buses
    set y_vdd_top1 [expr {$y - 1.4}]
    set y_vdd_top2 [expr {$y - 0.4}]
    set y_vss_top1 [expr {$y + 0.2}]
    set y_edge [expr {$y + 1.2}]
    set y_bus_bottom [expr {$fan_bottom + 6 * $fan_pitch + 0.5}]
    foreach sign {-1 1} {
        ccomp_rect metal2 [expr {$sign * $d_vdd1}] $y_vdd_block1 [expr {$sign * $d_vdd2}] $y_vdd_top2
        ccomp_via via1 [expr {$sign * ($d_vdd1 + $d_vdd2) / 2.0}] [expr {($y_vdd_block1 + $y_vdd_block2) / 2.0}]
        ccomp_via via1 [expr {$sign * ($d_vdd1 + $d_vdd2) / 2.0}] [expr {($y_vdd_top1 + $y_vdd_top2) / 2.0}]
        ccomp_rect metal2 [expr {$sign * $d_out1}] $y_bus_bottom [expr {$sign * $d_out2}] $y_edge
        ccomp_rect metal2 [expr {$sign * $d_xp1}] $y_bus_bottom [expr {$sign * $d_xp2}] $y_edge
        ccomp_rect metal2 [expr {$sign * $d_vss1}] [expr {$y_nmos - 2.0}] [expr {$sign * $d_vss2}] $y_edge
        ccomp_via via1 [expr {$sign * ($d_vss1 + $d_vss2) / 2.0}] [expr {$y_nmos - 1.5}]
        ccomp_via via1 [expr {$sign * ($d_vss1 + $d_vss2) / 2.0}] [expr {($y_vss_top1 + $y_edge) / 2.0}]
    }
    ccomp_pin VDD metal1 [expr {-$d_vss2}] $y_vdd_top1 $d_vss2 $y_vdd_top2 0
    ccomp_pin VSS metal1 [expr {-$d_vss2}] $y_vss_top1 $d_vss2 $y_edge 1
    ccomp_pin XP metal2 [expr {-$d_xp2}] [expr {$y_edge - 0.5}] [expr {-$d_xp1}] $y_edge 2
    ccomp_pin XN metal2 $d_xp1 [expr {$y_edge - 0.5}] $d_xp2 $y_edge 3
    ccomp_pin OUTP metal2 [expr {-$d_out2}] [expr {$y_edge - 0.5}] [expr {-$d_out1}] $y_edge 4
    ccomp_pin OUTN metal2 $d_out1 [expr {$y_edge - 0.5}] $d_out2 $y_edge 5

    select top cell
    set ccomp_bbox [lmap value [box values] {format %.3f [expr {$value / 200.0}]}]
    select clear

    # back to the caller's cell, with a box of its own so that the next getcell lands there
    if {$caller ne "" && $caller ne "(UNNAMED)" && $caller ne "tramp_ccomp"} {
        load $caller
        box values 0 0 0 0
    }
    snap $caller_snap
}
