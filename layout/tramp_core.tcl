# Tramp core layout: the OTA over its compensation bank, written to build/gds/tramp_core.gds

source layout/tramp_ota.tcl
source layout/tramp_ccomp.tcl

proc core_layer {layer} {
    return [string map {metal m} $layer]
}

proc core_pin {pins name} {
    lassign [dict get $pins $name] layer x1 y1 x2 y2
    return [list [core_layer $layer] $x1 $y1 $x2 $y2]
}

# via stack from layer 'from' up to layer 'to' at (x, y)
proc core_climb {x y from to} {
    set level [string index $from end]
    set last [string index $to end]
    while {$level < $last} {
        ota_via$level $x $y
        incr level
    }
}

proc core_label {name layer x1 y1 x2 y2 index} {
    ota_rect $layer $x1 $y1 $x2 $y2
    box [ota_grid $x1]um [ota_grid $y1]um [ota_grid $x2]um [ota_grid $y2]um
    label $name c $layer
    port make $index
}

draw_tramp_ccomp
draw_tramp_ota

load tramp_core
box values 0 0 0 0
snap internal
drc off

# the bank's top edge, and a channel of 3.5 um up to the OTA
set bank_top 0
dict for {name pin} $ccomp_pins {
    set bank_top [expr {max($bank_top, [lindex $pin 4])}]
}
set ota_y [ota_grid [expr {$bank_top + 3.5}]]

box values 0 0 0 0
getcell tramp_ccomp child 0 0
box values 0 [expr {int(round($ota_y * 200))}] 0 [expr {int(round($ota_y * 200))}]
getcell tramp_ota child 0 0

# X and OUT from the bank's top pins up to the OTA's bottom pins, across on metal4
foreach name {XP XN OUTP OUTN} track {1.0 1.0 2.0 2.0} {
    set y [expr {$bank_top + $track}]
    lassign [core_pin $ccomp_pins $name] layer x1 y1 x2 y2
    set xb [expr {($x1 + $x2) / 2.0}]
    ota_rect $layer [expr {$xb - 0.2}] $y1 [expr {$xb + 0.2}] [expr {$y + 0.2}]
    core_climb $xb $y $layer m4
    lassign [core_pin $ota_pins $name] layer x1 y1 x2 y2
    set xo [expr {($x1 + $x2) / 2.0}]
    ota_vwire m3 $xo $y [expr {$ota_y + 0.2}]
    ota_via3 $xo $y
    ota_hwire m4 $y $xb $xo
}

# supplies: each OTA supply column down onto the bank's rail of the same name
lassign [core_pin $ccomp_pins VDD] vdd_layer x1 vdd_low x2 vdd_high
lassign [core_pin $ccomp_pins VSS] vss_layer x1 vss_low x2 vss_high
foreach name {VDD VSS} {
    lassign [core_pin $ccomp_pins $name] layer x1 y1 x2 y2
    if {$x1 > -35.9 || $x2 < 35.9} {
        error "the bank's $name rail ends inside the OTA's supply columns (x = -35.9 to 35.9)"
    }
}
set vdd_y [expr {($vdd_low + $vdd_high) / 2.0}]
set vss_y [expr {($vss_low + $vss_high) / 2.0}]
foreach s {-1 1} {
    foreach {x y layer} [list 34.0 $vss_y $vss_layer 35.4 $vdd_y $vdd_layer] {
        set xs [expr {$s * $x}]
        ota_rect m3 [expr {$xs - 0.5}] [expr {$y - 0.25}] [expr {$xs + 0.5}] [expr {$ota_y + 0.5}]
        foreach dx {-0.25 0.25} {
            set level [string index $layer end]
            while {$level < 3} {
                ota_via$level [expr {$xs + $dx}] $y
                incr level
            }
        }
    }
}

# ports of the core, on metal of the top cell
set index 0
foreach name {VDD VSS IB INP INN OUTP OUTN SENSEP SENSEN XP XN CC0 CC1 CC2 CC3 CC4 CC5 CC6} {
    if {[string match CC* $name]} {
        lassign [core_pin $ccomp_pins $name] layer x1 y1 x2 y2
    } else {
        lassign [core_pin $ota_pins $name] layer x1 y1 x2 y2
        set y1 [expr {$y1 + $ota_y}]
        set y2 [expr {$y2 + $ota_y}]
    }
    core_label $name $layer $x1 $y1 $x2 $y2 $index
    incr index
}

file mkdir build/gds
gds write build/gds/tramp_core.gds
quit -noprompt
