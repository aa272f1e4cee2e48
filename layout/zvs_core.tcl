# memory units and their source resistors
set mem_w 8.3
set mem_l 0.61
set mem_res_l 18

# switches
set switch_l 0.15
set ms_w 1
set md_w 0.5
set mt_w 3
set rx_l 1.5
set mr_w 0.42
set mr_l 10

# hold capacitors and lead resistors
set hold_side 7.5
set hold_long 9
set lead_l 2.6

# ota-a and its mirror ota-b, width and length by device
array set ota_size {
    b0 {8 1} b1 {8 1} b2 {20 1} b3 {10 1} b4 {2.3 4} b5 {0.84 0.5} b6 {3 1}
    t {200 1} 1 {32 0.35} 2 {32 0.35} 7 {28 1} 8 {28 1} 9 {6 0.35} 10 {6 0.35}
    5 {12 0.5} 6 {12 0.5} 3 {48 0.5} 4 {48 0.5} 11 {40 1} 12 {40 1}
}
set sense_l 95
set sense_side 4
set sense_long 6.25

# memory bias and regulators, the digit names serve both xrp and xrn
array set bias_size {
    q0 {4 1} q1 {2 1} q2 {4 1} q5 {0.42 20} q5b {0.42 20} q6 {40 1} r0 {2 1} r1 {4 0.5}
    0 {2 1} 1 {4 0.5} 2 {4 0.5} 3 {4 0.5} 4 {2 1} 5 {2 0.5} 6 {2 0.5}
}
set reg_cap_side 10
set reg_lead_l 5.05

set out build/layout/zvs_core
set drawn_tracks {}
set drawn_buses {}
set pin_at {}
set supplies {}

units microns
snap internal
cellname create zvs_core
load zvs_core
box 0 0 0 0

proc on_grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [on_grid [expr {min($x1, $x2)}]] [on_grid [expr {min($y1, $y2)}]] [on_grid [expr {max($x1, $x2)}]] [on_grid [expr {max($y1, $y2)}]]
    paint $layer
}

# vias put their centre on the grid first: edges rounded one by one from an off-grid centre left a via1
# short of its m1 overlap, and a via3 came out of the gds with no cut
proc via1 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# m1 to m4 with the cuts stepping towards dir, returns the x of the via3
proc stack {x y dir} {
    via1 $x $y
    hline m2 $y $x [expr {$x + $dir * 0.6}]
    via2 [expr {$x + $dir * 0.45}] $y
    hline m3 $y [expr {$x + $dir * 0.25}] [expr {$x + $dir * 1.1}] 0.2
    via3 [expr {$x + $dir * 0.9}] $y
    return [expr {$x + $dir * 0.9}]
}

# m3 landing of a via stack that has no bus, tall enough for the minimum area
proc landing {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.31}] [expr {$x + 0.2}] [expr {$y + 0.31}]
}

proc hline {layer y x1 x2 {half 0.13}} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vline {layer x y1 y2 {half 0.2}} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# substrate (p) or well (n) tap strip with m1 on top
proc tap {kind x1 y1 x2 y2} {
    set inset 0.15
    rect li $x1 $y1 $x2 $y2
    rect [expr {$kind eq "n" ? "nsd" : "psd"}] $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    set cx1 [expr {min($x1, $x2) + $inset}]
    set cy1 [expr {min($y1, $y2) + $inset}]
    set cx2 [expr {max($x1, $x2) - $inset}]
    set cy2 [expr {max($y1, $y2) - $inset}]
    rect [expr {$kind eq "n" ? "nsc" : "psc"}] $cx1 $cy1 $cx2 $cy2
    rect mcon $cx1 $cy1 $cx2 $cy2
}

# a generator cell placed with its origin at x y
proc device {name type x y orient args} {
    magic::gencell sky130::$type $name {*}$args
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell $orient child 0 0 parent [on_grid $x] [on_grid $y]
    identify $name
}

proc pin {name layer x y} {
    box [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    label $name c $layer
}

# m2 track points by net and height, m3 bus ends by net
proc mark {net y x} {
    global points
    lappend points([list $net [on_grid $y]]) $x
}

proc reach {net y} {
    global reaches
    lappend reaches($net) $y
}

# draw the marked tracks, join each net's tracks on its bus and forget them
proc route {buses} {
    global points reaches drawn_tracks drawn_buses
    set low {}
    foreach key [lsort [array names points]] {
        lassign $key net y
        set xs $points($key)
        if {[dict exists $buses $net]} {
            set x [dict get $buses $net]
            lappend xs $x
            via2 $x $y
            dict lappend low $net $y
        } elseif {[llength [array names points [list $net *]]] > 1} {
            error "$net has tracks at several heights and no bus"
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
        hline m2 $y $x1 $x2
        lappend drawn_tracks [list $net $y $x1 $x2]
    }
    foreach net [dict keys $buses] {
        set ys [expr {[dict exists $low $net] ? [dict get $low $net] : {}}]
        if {[info exists reaches($net)]} {
            lappend ys {*}$reaches($net)
        }
        if {[llength $ys] == 0} {
            continue
        }
        set x [dict get $buses $net]
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        vline m3 $x $y1 $y2
        lappend drawn_buses [list $net $x $y1 $y2]
    }
    array unset points
    array unset reaches
}

# crossings of different nets on one layer, found before drc and lvs would
proc check_routes {} {
    global drawn_tracks drawn_buses
    foreach {list gap across} [list $drawn_tracks 0.3 0.44 $drawn_buses 0.3 0.79] {
        set count [llength $list]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $list $i] net a b1 b2
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $list $j] other c d1 d2
                if {$net eq $other || abs($a - $c) > $across} {
                    continue
                }
                if {$b1 < $d2 + $gap && $d1 < $b2 + $gap} {
                    error "$net and $other collide near $a: $b1 $b2 against $c: $d1 $d2"
                }
            }
        }
    }
}

# supply strap from a rail end to the rings at the cell edge, drawn once the edge is known
proc supply {net y x dir} {
    global supplies
    lappend supplies [list $net $y $x $dir]
}

# transistor geometry, measured on the generator's cells
proc pfet {type} {
    return [string match *pfet* $type]
}

proc finger_pitch {l} {
    return [expr {$l + 0.29}]
}

proc diff_width {l nf} {
    return [expr {$nf * [finger_pitch $l] + 0.29}]
}

# transistor with its rail-side diffusion edge at y0 and its gate pads towards dir
# nets are {even odd gate}, the even columns starting on the left for sign 1
# sd and gates map nets to track heights, rails map nets to heights reached in m1
# a gate on the odd net makes a diode, strapped locally
proc mos {name type x y0 dir w l nf sign nets sd gates rails {stub_offset 0}} {
    set finger [expr {double($w) / $nf}]
    if {abs($finger * 200 - round($finger * 200)) > 1e-6} {
        error "$name: finger width $finger is off grid"
    }
    set shift [expr {[pfet $type] ? 0.18 : 0.155}]
    set to_pad [expr {[pfet $type] ? 0.32 : 0.275}]
    set orient [expr {$dir > 0 ? "0" : "v"}]
    device $name $type $x [expr {$y0 + $dir * ($finger / 2.0 + $shift)}] $orient \
        w $finger l $l nf $nf guard 0 topc 1 botc 0
    set pitch [finger_pitch $l]
    set far [expr {$y0 + $dir * $finger}]
    set pad [expr {$far + $dir * $to_pad}]
    set lo [expr {min($y0, $far)}]
    set hi [expr {max($y0, $far)}]
    lassign $nets even odd gate
    set half [expr {[diff_width $l $nf] / 2.0}]
    if {$even eq $odd && $odd eq $gate} {
        # dummy, one m1 sheet from the rail over the pads
        rect m1 [expr {$x - $half}] [dict get $rails $even] [expr {$x + $half}] [expr {$pad + $dir * 0.115}]
        return
    }
    set strap_x [list [expr {$x - ($nf / 2.0 - 0.5) * $pitch - 0.165}] [expr {$x + ($nf / 2.0 - 0.5) * $pitch + 0.165}]]
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {$x + $sign * ($k - $nf / 2.0) * $pitch}]
        set net [expr {$k % 2 ? $odd : $even}]
        if {[dict exists $rails $net]} {
            rect m1 [expr {$cx - 0.115}] $y0 [expr {$cx + 0.115}] [dict get $rails $net]
        }
        if {[dict exists $sd $net]} {
            set ty [dict get $sd $net]
            if {$ty < $lo + 0.16 || $ty > $hi - 0.16} {
                if {($ty - $y0) * $dir > 0} {
                    error "$name: track of $net at $ty is on the gate side"
                }
                rect m1 [expr {$cx - 0.115}] $y0 [expr {$cx + 0.115}] $ty
            }
            via1 $cx $ty
            mark $net $ty $cx
        } elseif {![dict exists $rails $net]} {
            error "$name: $net has neither track nor rail"
        }
        if {$k % 2 && $gate eq $odd} {
            rect m1 [expr {$cx - 0.115}] $far [expr {$cx + 0.115}] $pad
            lappend strap_x [expr {$cx - 0.115}] [expr {$cx + 0.115}]
        }
    }
    if {$gate ne $odd} {
        if {![dict exists $gates $gate]} {
            error "$name: gate $gate has no track"
        }
        set sx [expr {$x + ((($nf - 1) / 2) + 0.5 - $nf / 2.0) * $pitch + $stub_offset}]
        lappend strap_x [expr {$sx - 0.115}] [expr {$sx + 0.115}]
    }
    rect m1 [tcl::mathfunc::min {*}$strap_x] [expr {$pad - 0.115}] [tcl::mathfunc::max {*}$strap_x] [expr {$pad + 0.115}]
    if {$gate eq $odd} {
        return
    }
    set gy [dict get $gates $gate]
    if {($gy - $pad) * $dir < 0.4} {
        error "$name: gate track of $gate is not past the pads"
    }
    rect m1 [expr {$sx - 0.115}] $pad [expr {$sx + 0.115}] $gy
    via1 $sx $gy
    mark $gate $gy $sx
}

# heights in one row of the rail, the tracks under and over the diffusion and the gate tracks
# an entry of two nets puts both on one track, one for each side, and an empty entry leaves a gap
proc row {bottom dir rail pmos finger under over gates} {
    set to_pad [expr {$pmos ? 0.32 : 0.275}]
    set entries {}
    set y [expr {$rail ne "" ? 0.47 : 0}]
    if {$rail ne ""} {
        lappend entries [list rails $rail 0.235]
    }
    set y [expr {$y + ([llength $under] ? 0.45 : 0.6)}]
    foreach nets $under {
        foreach net $nets {
            lappend entries [list sd $net $y]
        }
        set y [expr {$y + 0.5}]
    }
    set edge [expr {[llength $under] ? $y - 0.05 : $y}]
    set y [expr {$edge + 0.25}]
    foreach nets $over {
        foreach net $nets {
            lappend entries [list sd $net $y]
        }
        set y [expr {$y + 0.5}]
    }
    if {$y - 0.34 > $edge + $finger} {
        error "row: [llength $over] tracks do not fit over $finger um"
    }
    set y [expr {$edge + $finger + $to_pad + 0.45}]
    foreach nets $gates {
        foreach net $nets {
            lappend entries [list gates $net $y]
        }
        set y [expr {$y + 0.5}]
    }
    set height [expr {$y - 0.05}]
    set result [dict create sd {} gates {} rails {} bottom $bottom top [expr {$bottom + $height}] dir $dir]
    lappend entries [list edge {} $edge]
    foreach entry $entries {
        lassign $entry kind net v
        set at [expr {$dir > 0 ? $bottom + $v : $bottom + $height - $v}]
        if {$kind eq "edge"} {
            dict set result edge $at
        } else {
            dict set result $kind $net $at
        }
        if {$kind eq "rails"} {
            dict set result rail_y $at
        }
    }
    return $result
}

# transistor placed in a row
proc place {row name type x w l nf sign nets {stub_offset 0}} {
    mos $name $type $x [dict get $row edge] [dict get $row dir] $w $l $nf $sign $nets \
        [dict get $row sd] [dict get $row gates] [dict get $row rails] $stub_offset
}

# rail strip of a row between x1 and x2
proc rail {row kind x1 x2} {
    set y [dict get $row rail_y]
    tap $kind $x1 [expr {$y - 0.235}] $x2 [expr {$y + 0.235}]
}

# supply rings around the cell: vss taps outside, vdd on m2 inside
set ring_width 1.0
set ring_gap 0.4
set inner_margin [expr {2 * $ring_width + $ring_gap + 0.6}]

# switch band, side p mirrored into side n
set switch_bottom $inner_margin
set high(PHI2) [expr {$switch_bottom + 0.4}]
set high(PHI1) [expr {$high(PHI2) + 0.5}]
set high(VGX) [expr {$high(PHI1) + 0.5}]
set switch_finger [expr {max($mt_w, $ms_w, $md_w)}]
set switch_top_edge [expr {$high(VGX) + 0.45 + 0.275 + $switch_finger}]
set low(X) [expr {$switch_top_edge + 0.45}]
set low(RX) [expr {$low(X) + 0.5}]
set low(A) [expr {$low(RX) + 0.5}]
set low(VG) [expr {$low(A) + 0.5}]
set mr_edge [expr {$low(VG) + 0.45}]
set high(vbr) [expr {$mr_edge + $mr_w + 0.275 + 0.45}]
set mr_x [expr {0.6 + [finger_pitch $mr_l] / 2.0}]
set md_x 1.5
set ms_x [expr {$md_x + 1.5}]
set mt_x [expr {$ms_x + 1.5}]
set rx_x [expr {$mt_x + 2.0}]
# the rx top head ends just over the rx track, so its poly stays clear of mr
set rx_y [expr {$low(RX) + 0.16 - ($rx_l / 2.0 + 2.05)}]
set riser_x 2.0

foreach {side sign} {p 1 n -1} {
    set suffix [string toupper $side]
    set sd [dict create X$suffix $low(X) rx$side $low(RX) A$suffix $low(A) VG $low(VG)]
    set gates [dict create PHI1 $high(PHI1) PHI2 $high(PHI2) VGX $high(VGX) vbr $high(vbr)]
    set at [expr {-$sign}]
    mos md$side sky130_fd_pr__nfet_01v8_lvt [expr {$at * $md_x}] $switch_top_edge -1 $md_w $switch_l 1 $sign \
        [list A$suffix A$suffix PHI2] $sd $gates {}
    mos ms$side sky130_fd_pr__nfet_01v8_lvt [expr {$at * $ms_x}] $switch_top_edge -1 $ms_w $switch_l 1 $sign \
        [list X$suffix A$suffix PHI1] $sd $gates {}
    mos mt$side sky130_fd_pr__nfet_01v8_lvt [expr {$at * $mt_x}] $switch_top_edge -1 $mt_w $switch_l 1 $sign \
        [list rx$side X$suffix PHI2] $sd $gates {}
    mos mr$side sky130_fd_pr__nfet_01v8 [expr {$at * $mr_x}] $mr_edge 1 $mr_w $mr_l 1 $sign \
        [list VG A$suffix vbr] $sd $gates {}
    device rx$side sky130_fd_pr__res_high_po_0p69 [expr {$at * $rx_x}] $rx_y 0 l $rx_l guard 0
    via1 [expr {$at * $rx_x}] $low(RX)
    mark rx$side $low(RX) [expr {$at * $rx_x}]
    via1 [expr {$at * $rx_x}] $high(VGX)
    mark VGX $high(VGX) [expr {$at * $rx_x}]
    # the riser to the hold capacitor leaves the a track between ms and mr
    mark A$suffix $low(A) [expr {$at * $riser_x}]
}
set switch_top [expr {$high(vbr) + 0.45}]

# hold capacitors, turned so that the bottom plate contacts face the lead resistors above
set cap_gap 1.6
set riser_top [expr {$switch_top + 0.3}]
set capm_bottom [expr {$riser_top + 1.6}]
set capm_top [expr {$capm_bottom + $hold_long}]
set cap_origin_x [expr {$cap_gap + $hold_side / 2.0}]
set cap_y [expr {$capm_bottom + $hold_long / 2.0 + 0.73}]
set lead_y [expr {$capm_top + 3.2}]
set lead_head [expr {$lead_l / 2.0 + 1.0}]
set lead_x [expr {$cap_gap + $hold_side + 1.0 - $lead_head}]
foreach {side sign} {p 1 n -1} {
    set suffix [string toupper $side]
    set at [expr {-$sign}]
    device cm$side sky130_fd_pr__cap_mim_m3_1 [expr {$at * $cap_origin_x}] $cap_y 270 w $hold_long l $hold_side
    set x [expr {$at * $riser_x}]
    vline m3 $x $low(A) [expr {$riser_top + 0.2}]
    via2 $x $low(A)
    via3 $x $riser_top
    vline m4 $x [expr {$riser_top - 0.2}] [expr {$capm_bottom + 1.0}]
    device rz$side sky130_fd_pr__res_high_po_0p69 [expr {$at * $lead_x}] $lead_y 90 l $lead_l guard 0
    # inner head to the bottom plate, outer head to cmp or cmn
    set inner [expr {$at * ($lead_x - $lead_head)}]
    set outer [expr {$at * ($lead_x + $lead_head)}]
    via1 $inner $lead_y
    via2 $inner $lead_y
    vline m3 $inner [expr {$capm_top - 0.5}] [expr {$lead_y + 0.2}]
    set cm_x($side) [stack $outer $lead_y $sign]
}

# memory array: two rows of half units, row 1 is row 0 turned about the centre,
# so every unit has its centroid there; one degeneration resistor under each column of row 0
set order {dummy mop1 mon2 mop3 mmp mmn mon3 mop2 mon1 dummy}
foreach unit {mmp mop1 mop2 mop3 mmn mon1 mon2 mon3} {
    set side [string index $unit 2]
    set suffix [string toupper $side]
    set gate_of($unit) G$suffix
    set drain_of($unit) [expr {[string index $unit 1] eq "m" ? "X$suffix" : "Y$suffix"}]
    set source_of($unit) s[string range $unit 1 end]
}
set gate_of(dummy) VSS
set drain_of(dummy) VSS
set source_of(dummy) VSS
set count [llength $order]
# bar pitch of the generator's 1p41 arrays
set column_pitch 1.89
set half_w [expr {$mem_w / 2.0}]
set res_half [expr {$mem_res_l / 2.0 + 2.28}]
set head_in [expr {$mem_res_l / 2.0 - 0.055}]
set head_out [expr {$mem_res_l / 2.0 + 2.05}]

set array_bottom [expr {$lead_y + 0.635 + 0.6}]
set res_y [expr {$array_bottom + 0.47 + 0.8 + $res_half}]
set head_top [expr {$res_y + $head_out}]
set head_mid [expr {$res_y + ($head_in + $head_out) / 2.0}]
set edge(0) [expr {$head_top + 0.8}]
set pad(0) [expr {$edge(0) + $half_w + 0.275}]
set gate_track(GP) [expr {$pad(0) + 0.5}]
set gate_track(GN) [expr {$pad(0) + 1.3}]
set pad(1) [expr {$pad(0) + 1.8}]
set edge(1) [expr {$pad(1) + 0.275 + $half_w}]
set source_base [expr {$edge(1) + 0.45}]
set array_top [expr {$source_base + 8 * 0.5}]

# drain tracks from the gate side, mirrored between the rows so that p and n see the same neighbours
# an outer vss track in row 1 keeps the source channel off xn, and row 0 gets one for xp
set drains(0) {YP YN XN XP}
set drains(1) {YN YP XP XN}
set drain_pitch [expr {$half_w / 5}]
foreach row {0 1} {
    set dir [expr {$row ? -1 : 1}]
    set gate_side [expr {$edge($row) + $dir * $half_w}]
    foreach net $drains($row) j {0 1 2 3} {
        dict set row_tracks($row) $net [expr {$gate_side - $dir * ($j + 0.5) * $drain_pitch}]
    }
    set shield($row) [expr {$gate_side - $dir * 4.5 * $drain_pitch}]
}
dict set row_rails(0) VSS $head_mid
dict set row_rails(1) VSS [expr {$array_top + 0.235}]
set source_rank {1 8 2 7 3 6 4 5}
for {set c 0} {$c < $count} {incr c} {
    set x_of($c) [expr {($c - ($count - 1) / 2.0) * $column_pitch}]
}
for {set c 1} {$c < $count - 1} {incr c} {
    set unit [lindex $order $c]
    dict set row_rails(0) $source_of($unit) $head_mid
    # the half in row 1 sits in the mirrored column and reaches the resistor over its own track
    set y [expr {$source_base + [lsearch $source_rank [expr {$count - 1 - $c}]] * 0.5}]
    dict set row_tracks(1) $source_of($unit) $y
    set source_bus($source_of($unit)) $x_of($c)
}
set gates [dict create GP $gate_track(GP) GN $gate_track(GN)]

device rm sky130_fd_pr__res_high_po_1p41 0 $res_y 0 l $mem_res_l guard 0 nx $count
foreach row {0 1} {
    for {set c 0} {$c < $count} {incr c} {
        set unit [lindex [expr {$row ? [lreverse $order] : $order}] $c]
        set x $x_of($c)
        # source on the outer side of each column
        set sign [expr {$x < 0 ? 1 : -1}]
        set stub [expr {[string index $unit 2] eq "p" ? -0.35 : 0.35}]
        mos m${row}_$c sky130_fd_pr__nfet_01v8 $x $edge($row) [expr {$row ? -1 : 1}] $half_w $mem_l 1 $sign \
            [list $source_of($unit) $drain_of($unit) $gate_of($unit)] $row_tracks($row) $gates $row_rails($row) $stub
    }
}

# resistor heads: the bottoms to vss, the tops of the units met by their source buses
set strip_y [expr {$array_bottom + 0.235}]
for {set c 0} {$c < $count} {incr c} {
    set x $x_of($c)
    rect m1 [expr {$x - 0.4}] $strip_y [expr {$x + 0.4}] [expr {$res_y - $head_in}]
    set unit [lindex $order $c]
    if {$unit ne "dummy"} {
        set net $source_of($unit)
        via1 $x [expr {$head_mid + 0.4}]
        via2 $x [expr {$head_mid + 0.4}]
        reach $net [expr {$head_mid + 0.4}]
    }
}

set array_left [expr {$x_of(0) - 0.905}]
set bus(YP) [expr {$array_left - 0.8}]
set bus(XP) [expr {$array_left - 1.7}]
set bus(YN) [expr {-$bus(YP)}]
set bus(XN) [expr {-$bus(XP)}]
set ring_x [expr {$bus(XP) - 0.9}]
set exit_x [expr {$ring_x - 1.0}]

# vss ring of the array, the dummy heads tied to it sideways
tap p $ring_x $array_bottom [expr {-$ring_x}] [expr {$array_bottom + 0.47}]
tap p $ring_x $array_top [expr {-$ring_x}] [expr {$array_top + 0.47}]
tap p [expr {$ring_x - 0.47}] $array_bottom $ring_x [expr {$array_top + 0.47}]
tap p [expr {-$ring_x}] $array_bottom [expr {0.47 - $ring_x}] [expr {$array_top + 0.47}]
foreach row {0 1} {
    hline m2 $shield($row) [expr {$ring_x - 0.4}] [expr {0.4 - $ring_x}]
    lappend drawn_tracks [list VSS $shield($row) [expr {$ring_x - 0.4}] [expr {0.4 - $ring_x}]]
    via1 [expr {$ring_x - 0.235}] $shield($row)
    via1 [expr {0.235 - $ring_x}] $shield($row)
}
rect m1 $ring_x [expr {$head_mid - 0.3}] [expr {$x_of(0) + 0.4}] [expr {$head_mid + 0.3}]
rect m1 [expr {-$ring_x}] [expr {$head_mid - 0.3}] [expr {$x_of(9) - 0.4}] [expr {$head_mid + 0.3}]

foreach net {GP GN} x [list $exit_x [expr {-$exit_x}]] {
    mark $net $gate_track($net) $x
}
set buses [dict create YP $bus(YP) XP $bus(XP) YN $bus(YN) XN $bus(XN)]
foreach net [array names source_bus] {
    dict set buses $net $source_bus($net)
}

# memory bias and regulators above the array, side p on the left
# single-finger rows, {w l} of each device, spaced for the longest
proc single_row {sizes} {
    set w 0
    set l 0
    foreach size $sizes {
        lassign $size dw dl
        set w [expr {max($w, $dw)}]
        set l [expr {max($l, $dl)}]
    }
    return [list $w [expr {[diff_width $l 1] + 0.8}]]
}

lassign $bias_size(q0) q0_w q0_l
lassign [single_row [list $bias_size(4) $bias_size(q1) [list [expr {$q0_w / 2.0}] $q0_l]]] finger pitch_l1
set r [row $array_top 1 VSS 0 $finger {} {{tp tn} pbm IBIAS_M} {IBIAS_M}]
foreach {name x sign nets w l} [list \
    xrp4 [expr {-2 * $pitch_l1}] 1 {VSS tp IBIAS_M} {*}$bias_size(4) \
    xq0a [expr {-$pitch_l1}] 1 {VSS IBIAS_M IBIAS_M} [expr {$q0_w / 2.0}] $q0_l \
    xq1 0 1 {VSS pbm IBIAS_M} {*}$bias_size(q1) \
    xq0b $pitch_l1 -1 {VSS IBIAS_M IBIAS_M} [expr {$q0_w / 2.0}] $q0_l \
    xrn4 [expr {2 * $pitch_l1}] -1 {VSS tn IBIAS_M} {*}$bias_size(4)] {
    place $r $name sky130_fd_pr__nfet_01v8 $x $w $l 1 $sign $nets
}
set bias_half [expr {2 * $pitch_l1 + 1.2}]
set first_rail $r

lassign $bias_size(q6) q6_w q6_l
set q6_nf 8
set r [row [dict get $r top] 1 VSS 0 [expr {$q6_w / $q6_nf}] {} {{tp tn} {dp dn} {RGP RGN} vbr VGX} {sg {syp syn}}]
set q6_half [expr {[diff_width $q6_l $q6_nf] / 2.0}]
lassign $bias_size(2) pair_w pair_l
set pair_width [diff_width $pair_l 2]
place $r xq6 sky130_fd_pr__nfet_01v8 0 $q6_w $q6_l $q6_nf 1 {VGX vbr vbr}
foreach {side sign} {p 1 n -1} {
    set at [expr {-$sign}]
    set x2 [expr {$at * ($q6_half + 0.8 + $pair_width / 2.0)}]
    set x3 [expr {$x2 + $at * ($pair_width + 0.8)}]
    place $r xr${side}2 sky130_fd_pr__nfet_01v8_lvt $x2 $pair_w $pair_l 2 $sign [list t$side d$side sg]
    place $r xr${side}3 sky130_fd_pr__nfet_01v8_lvt $x3 {*}$bias_size(3) 2 $sign [list t$side RG[string toupper $side] sy$side]
    set bias_half [expr {max($bias_half, abs($x3) + $pair_width / 2.0 + 0.6)}]
}
rail $r p [expr {-$bias_half}] $bias_half
rail $first_rail p [expr {-$bias_half}] $bias_half
foreach x [list [expr {0.235 - $bias_half}] [expr {$bias_half - 0.235}]] {
    vline m1 $x [dict get $first_rail rail_y] [dict get $r rail_y] 0.235
}

# lvt pmos on their own wells, tapped to their sources
set r [row [dict get $r top] 1 well 1 2 {} {VSS {syp syn} sg} {{YP YN} VG}]
set well_half [expr {$pair_width / 2.0 + 0.4}]
set well_pitch [expr {2 * $well_half + 1.4}]
foreach {name x sign nets} [list \
    xrp1 [expr {-$well_pitch}] 1 {syp VSS YP} xr1 0 1 {sg VSS VG} xrn1 $well_pitch -1 {syn VSS YN}] {
    set source [lindex $nets 0]
    set rails [dict create $source [dict get $r rail_y]]
    lassign $bias_size([expr {$name eq "xr1" ? "r1" : "1"}]) w l
    mos $name sky130_fd_pr__pfet_01v8_lvt $x [dict get $r edge] 1 $w $l 2 $sign $nets \
        [dict get $r sd] [dict get $r gates] $rails
    set y [dict get $r rail_y]
    tap n [expr {$x - $pair_width / 2.0}] [expr {$y - 0.235}] [expr {$x + $pair_width / 2.0}] [expr {$y + 0.235}]
    rect nwell [expr {$x - $well_half}] [expr {$y - 0.5}] [expr {$x + $well_half}] [expr {[dict get $r top] - 0.2}]
}
set own_well_top [dict get $r top]
# vg and vgx cross or run beside x and y alike on both sides
set vg_x [expr {$ring_x - 0.25}]
reach VGX [dict get $r gates VG]
mark VG $low(VG) [expr {-$vg_x}]
mark VGX $high(VGX) $vg_x

# vdd pmos: lvt mirror loads, the pbm mirror, the two long devices of the vbr source
lassign $bias_size(5) w5 l5
lassign $bias_size(6) w6 l6
set nf5 [expr {max(1, round($w5 / 2.0))}]
set nf6 [expr {max(1, round($w6 / 2.0))}]
set finger [expr {max(double($w5) / $nf5, double($w6) / $nf6)}]
set r [row [expr {$own_well_top + 1.9}] 1 VDD 1 $finger {} {{dp dn} {RGP RGN}} {{dp dn}}]
set rg_row $r
set vdd_well_bottom [expr {[dict get $r bottom] - 0.3}]
set x5 [expr {0.4 + [diff_width $l5 $nf5] / 2.0}]
set x6 [expr {$x5 + ([diff_width $l5 $nf5] + [diff_width $l6 $nf6]) / 2.0 + 0.8}]
foreach {side sign} {p 1 n -1} {
    set at [expr {-$sign}]
    set suffix [string toupper $side]
    place $r xr${side}5 sky130_fd_pr__pfet_01v8_lvt [expr {$at * $x5}] $w5 $l5 $nf5 $sign [list VDD d$side d$side]
    # gate stub on the inner pad on both sides, so that the d track stays off the rg drain
    place $r xr${side}6 sky130_fd_pr__pfet_01v8_lvt [expr {$at * $x6}] $w6 $l6 $nf6 $sign [list VDD RG$suffix d$side] \
        [expr {$sign > 0 ? [finger_pitch $l6] : 0}]
}
rail $r n [expr {-$bias_half}] $bias_half

lassign $bias_size(q2) q2_w q2_l
lassign [single_row [list $bias_size(0) $bias_size(r0) [list [expr {$q2_w / 2.0}] $q2_l]]] finger pitch_l1
set r [row [dict get $r top] 1 VDD 1 $finger {} {{syp syn} sg pbm} {pbm}]
foreach {name x sign nets w l} [list \
    xrp0 [expr {-2 * $pitch_l1}] 1 {VDD syp pbm} {*}$bias_size(0) \
    xq2a [expr {-$pitch_l1}] 1 {VDD pbm pbm} [expr {$q2_w / 2.0}] $q2_l \
    xr0 0 1 {VDD sg pbm} {*}$bias_size(r0) \
    xq2b $pitch_l1 -1 {VDD pbm pbm} [expr {$q2_w / 2.0}] $q2_l \
    xrn0 [expr {2 * $pitch_l1}] -1 {VDD syn pbm} {*}$bias_size(0)] {
    place $r $name sky130_fd_pr__pfet_01v8 $x $w $l 1 $sign $nets
}
rail $r n [expr {-$bias_half}] $bias_half

set r [row [dict get $r top] 1 VDD 1 [lindex $bias_size(q5b) 0] {} {q5} {pbm}]
place $r xq5b sky130_fd_pr__pfet_01v8 0 {*}$bias_size(q5b) 1 1 {VDD q5 pbm}
rail $r n [expr {-$bias_half}] $bias_half
set r [row [dict get $r top] 1 "" 1 [lindex $bias_size(q5) 0] {q5 vbr} {} {pbm}]
place $r xq5 sky130_fd_pr__pfet_01v8 0 {*}$bias_size(q5) 1 1 {q5 vbr pbm}
set bias_top [dict get $r top]
rect nwell [expr {-$bias_half - 0.4}] $vdd_well_bottom [expr {$bias_half + 0.4}] [expr {$bias_top + 0.3}]

# the drains of xr1, xrp1 and xrn1 go down to the array's vss strip
set x 2.4
via1 $x [expr {$array_top + 0.235}]
via2 $x [expr {$array_top + 0.235}]
reach VSS [expr {$array_top + 0.235}]
dict set buses VSS $x

# the mirror node d is bussed on the inner side, well away from rg, so that the regulator output
# does not couple back into its own mirror
set rg_bus 8.6
set reg_cap_inner [expr {-$vg_x + 1.75}]
set reg_origin [expr {$reg_cap_inner + $reg_cap_side / 2.0}]
set centre_top [expr {$bias_top + 0.6}]
foreach {p n x} [list tp tn 9.4 RGP RGN $rg_bus syp syn 7.0 dp dn 3.4] {
    dict set buses $p -$x
    dict set buses $n $x
}
foreach {net x} {pbm -0.8 IBIAS_M 0.8 sg -1.6 q5 1.6} {
    dict set buses $net $x
}
reach YP $centre_top
reach YN $centre_top

# centre buses
dict set buses VG $vg_x
dict set buses VGX [expr {-$vg_x}]
dict set buses PHI1 -0.45
dict set buses PHI2 0.45
dict set buses vbr 0
foreach net {VG VGX PHI1 PHI2 XP XN} {
    reach $net 0.2
}
route $buses

# ota rows from the bottom are the pair, tail and loads, pmos cascodes, nmos cascodes and sinks,
# with the common-mode sense capacitors and resistors on top, and u runs outwards from the inner edge
set unit_gap 0.8
set sense_segments 8
set ota_inner [expr {-$exit_x + 1.2}]

# width of a run of row devices with their gaps
proc span {content} {
    global unit_gap
    set width [expr {-$unit_gap}]
    foreach device $content {
        lassign $device dev type w l nf
        set width [expr {$width + [diff_width $l $nf] + $unit_gap}]
    }
    return $width
}

proc ota {letter out} {
    global riser_x ota_size unit_gap sense_l sense_segments sense_side sense_long ota_inner riser_top buses
    global lead_y pin_at gate_track cm_x cap_gap hold_side capm_bottom sense_top drop_top
    set side [expr {$letter eq "a" ? "p" : "n"}]
    set suffix [string toupper $side]
    set big [string toupper $letter]
    set names [list a_ ${letter}_ CMSA_DRIVE CMS${big}_DRIVE CMSA CMS$big VG_A VG_$big IBIAS_A IBIAS_$big \
        GP_DRIVE G${suffix}_DRIVE CMP_DRIVE CM${suffix}_DRIVE AP A$suffix]
    set g G$suffix
    set g_drive G${suffix}_DRIVE
    set cm CM$suffix
    set cm_drive CM${suffix}_DRIVE
    set cms CMS$big
    set cms_drive CMS${big}_DRIVE
    set dev_sign [expr {$out < 0 ? 1 : -1}]
    set inner_nets {a_tail a_fm a_fp a_lm a_lp a_pb a_nc a_pc}
    set outer_nets {IBIAS_A VG_A}
    set u 0.5
    foreach net $inner_nets {
        set bus_u($net) $u
        set u [expr {$u + 0.8}]
    }
    set start [expr {$u + 0.4}]
    # the pair reaches in under the ends of the tail and fold buses, which keeps the a track short
    set pair_start [expr {$bus_u(a_tail) + 0.3}]

    # row contents as name type w l nf nets, from the inner edge out; {at u} moves the next device out to u
    set pair_gates {VG_A {} AP}
    lassign $ota_size(1) pair_w pair_l
    set pair_nf 2
    set units 4
    set pair_finger [expr {$pair_w / $units / $pair_nf}]
    set pair {}
    set dummy [list VDD VDD VDD]
    lappend pair [list d0 sky130_fd_pr__pfet_01v8_lvt [expr {$pair_finger * $pair_nf}] $pair_l $pair_nf $dummy]
    foreach unit {1 2 2 1 1 2 2 1} k {0 1 2 3 4 5 6 7} {
        set drain [expr {$unit == 1 ? "a_fm" : "a_fp"}]
        set gate [expr {$unit == 1 ? "VG_A" : "AP"}]
        lappend pair [list ${unit}_$k sky130_fd_pr__pfet_01v8_lvt [expr {$pair_finger * $pair_nf}] $pair_l $pair_nf \
            [list a_tail $drain $gate]]
    }
    lappend pair [list d1 sky130_fd_pr__pfet_01v8_lvt [expr {$pair_finger * $pair_nf}] $pair_l $pair_nf $dummy]

    set tail {}
    lappend tail [list b3 sky130_fd_pr__pfet_01v8 {*}$ota_size(b3) 1 {VDD a_nc a_pb}]
    lappend tail [list b2 sky130_fd_pr__pfet_01v8 {*}$ota_size(b2) 1 {VDD a_pb a_pb}]
    foreach {name half} {11 a 12 a t {} 12 b 11 b} {
        lassign $ota_size($name) w l
        set drain [dict get {11 a_lm 12 a_lp t a_tail} $name]
        set nf [expr {$name eq "t" ? 10 : 1}]
        set w [expr {$name eq "t" ? $w : $w / 2.0}]
        lappend tail [list $name$half sky130_fd_pr__pfet_01v8 $w $l $nf [list VDD $drain a_pb]]
    }

    # sinks: the cms pair centred under the sense network, the fixed pair further out
    set sink_lead {}
    lappend sink_lead [list b6 sky130_fd_pr__nfet_01v8 {*}$ota_size(b6) 1 {VSS a_pc IBIAS_A}]
    lappend sink_lead [list b0 sky130_fd_pr__nfet_01v8 {*}$ota_size(b0) 1 {VSS IBIAS_A IBIAS_A}]
    set sink_cms {}
    foreach {name half} {9 a 10 a 10 b 9 b} {
        lassign $ota_size($name) w l
        set drain [dict get {9 a_fm 10 a_fp} $name]
        lappend sink_cms [list $name$half sky130_fd_pr__nfet_01v8 [expr {$w / 2.0}] $l 1 [list VSS $drain CMSA]]
    }
    set sink [concat $sink_lead $sink_cms]
    lappend sink [list b1 sky130_fd_pr__nfet_01v8 {*}$ota_size(b1) 1 {VSS a_pb IBIAS_A}]
    foreach {name half} {7 a 8 a 8 b 7 b} {
        lassign $ota_size($name) w l
        set drain [dict get {7 a_fm 8 a_fp} $name]
        lappend sink [list $name$half sky130_fd_pr__nfet_01v8 [expr {$w / 2.0}] $l 2 [list VSS $drain IBIAS_A]]
    }
    set centre [expr {$start + [span $sink_lead] + $unit_gap + [span $sink_cms] / 2.0}]

    # each output drops from its sense resistor end past the capacitors, just outside the capm.11 keep-out
    set plate_half [expr {$sense_side / 2.0 + 0.93}]
    set drop [expr {2 * $plate_half + 1.4}]

    # the cascodes of each output sit together under its drop, with the bias diode between the groups,
    # so that the g and cm output tracks never run side by side; they need no common centroid, because
    # a cascode's offset is divided by its gain
    set pcasc {}
    foreach {name half} {3 a 3 b} {
        lassign $ota_size($name) w l
        lappend pcasc [list $name$half sky130_fd_pr__pfet_01v8_lvt [expr {$w / 2.0}] $l 4 {a_lm GP_DRIVE a_pc}]
    }
    lappend pcasc [list b5 sky130_fd_pr__pfet_01v8_lvt {*}$ota_size(b5) 1 {VDD a_pc a_pc}]
    foreach {name half} {4 a 4 b} {
        lassign $ota_size($name) w l
        lappend pcasc [list $name$half sky130_fd_pr__pfet_01v8_lvt [expr {$w / 2.0}] $l 4 {a_lp CMP_DRIVE a_pc}]
    }

    set ncasc {}
    foreach {name half} {5 a 5 b} {
        lassign $ota_size($name) w l
        lappend ncasc [list $name$half sky130_fd_pr__nfet_01v8 [expr {$w / 2.0}] $l 1 {a_fm GP_DRIVE a_nc}]
    }
    lappend ncasc [list b4 sky130_fd_pr__nfet_01v8 {*}$ota_size(b4) 1 {VSS a_nc a_nc}]
    set group {}
    foreach {name half} {6 a 6 b} {
        lassign $ota_size($name) w l
        lappend group [list $name$half sky130_fd_pr__nfet_01v8 [expr {$w / 2.0}] $l 1 {a_fp CMP_DRIVE a_nc}]
    }
    lappend ncasc [list at [expr {$centre + $drop - [span $group] / 2.0}]] {*}$group

    # each row as contents, pmos, rail, tracks over the diffusion, gate tracks
    set rows [list \
        pair $pair 1 VDD {a_tail a_fm a_fp} $pair_gates \
        tail $tail 1 VDD {a_nc a_pb a_lm a_lp a_tail} {a_pb} \
        pcasc $pcasc 1 VDD {a_pc a_lm a_lp GP_DRIVE CMP_DRIVE} {a_pc} \
        ncasc $ncasc 0 VSS {a_nc GP_DRIVE CMP_DRIVE a_fm a_fp} {a_nc} \
        sink $sink 0 VSS {a_fm a_fp a_pc a_pb IBIAS_A} {IBIAS_A CMSA}]

    # the pair's ap track lines up with the riser of the hold capacitor
    set probe [row 0 -1 VDD 1 $pair_finger {} {a_tail a_fm a_fp} $pair_gates]
    set y [expr {$riser_top - [dict get $probe gates AP]}]
    set rows_right 0
    set well_bottom $y
    foreach {name content pmos rail over gates} $rows {
        set row_start($name) [expr {$name eq "pair" ? $pair_start : $start}]
        set finger 0
        set u $row_start($name)
        foreach device $content {
            if {[lindex $device 0] eq "at"} {
                set u [expr {max($u, [lindex $device 1])}]
                continue
            }
            lassign $device dev type w l nf nets
            set finger [expr {max($finger, double($w) / $nf)}]
            set u [expr {$u + [diff_width $l $nf] + $unit_gap}]
        }
        set rows_right [expr {max($rows_right, $u - $unit_gap)}]
        if {$name eq "ncasc"} {
            set well_top [expr {$y + 0.3}]
            set y [expr {$y + 1.0}]
        }
        set r [row $y -1 $rail $pmos $finger {} [string map $names $over] [string map $names $gates]]
        set u $row_start($name)
        foreach device $content {
            if {[lindex $device 0] eq "at"} {
                if {[lindex $device 1] < $u} {
                    error "$name row: no room before [lindex $device 1]"
                }
                set u [lindex $device 1]
                continue
            }
            lassign $device dev type w l nf nets
            set half [expr {[diff_width $l $nf] / 2.0}]
            set x [expr {$out * ($ota_inner + $u + $half)}]
            place $r x${letter}_${name}_$dev $type $x $w $l $nf $dev_sign [string map $names $nets]
            set u [expr {$u + 2 * $half + $unit_gap}]
        }
        set row_of($name) $r
        set y [dict get $r top]
    }
    set rows_top $y

    # rails, reaching the supply rings at the outer edge
    foreach {name kind} {pair n tail n pcasc n ncasc p sink p} {
        set r $row_of($name)
        set x1 [expr {$out * ($ota_inner + $row_start($name) - 0.3)}]
        set x2 [expr {$out * ($ota_inner + $rows_right + 0.3)}]
        rail $r $kind $x1 $x2
        set ry [dict get $r rail_y]
        set net [expr {$kind eq "n" ? "VDD" : "VSS"}]
        supply $net $ry $x2 $out
    }
    set well_x1 [expr {$out * ($ota_inner + $start - 0.7)}]
    set well_x2 [expr {$out * ($ota_inner + $rows_right + 0.7)}]
    rect nwell $well_x1 [expr {$well_bottom - 0.3}] $well_x2 $well_top
    rect nwell [expr {$out * ($ota_inner + $pair_start - 0.7)}] [expr {$well_bottom - 0.3}] $well_x1 \
        [expr {[dict get $row_of(pair) top] + 0.3}]

    # sense capacitors side by side over the sinks, turned so that their bottom plates meet at the centre
    set cap_bottom [expr {$rows_top + 1.2}]
    set cap_y [expr {$cap_bottom + $sense_long / 2.0 + 0.2}]
    set centre_x [expr {$out * ($ota_inner + $centre)}]
    foreach {net k} [list $g_drive -1 $cm_drive 1] {
        set orient [expr {$k * $out > 0 ? "h" : "0"}]
        set origin [expr {$out * ($ota_inner + $centre + $k * $plate_half)}]
        device x${letter}_cs[expr {$k < 0 ? 1 : 2}] sky130_fd_pr__cap_mim_m3_1 $origin $cap_y $orient \
            w $sense_side l $sense_long
        # top plate out to the drop of its output
        set drop_x($net) [expr {$out * ($ota_inner + $centre + $k * $drop)}]
        hline m4 $cap_y $drop_x($net) $origin 0.2
        via3 $drop_x($net) $cap_y
    }
    # bottom plate contacts joined
    rect m4 [expr {$centre_x - 0.5}] [expr {$cap_y - $sense_long / 2.0 - 0.14}] \
        [expr {$centre_x + 0.5}] [expr {$cap_y + $sense_long / 2.0 + 0.14}]

    # sense resistors in one array of a dummy, rs1, rs2 and a dummy, the segments in series by head straps
    set segment [expr {double($sense_l) / $sense_segments}]
    set bars [expr {2 * $sense_segments + 2}]
    set bar_pitch 0.83
    set head_in [expr {$segment / 2.0 - 0.055}]
    set head_out [expr {$segment / 2.0 + 2.05}]
    set res_bottom [expr {$cap_y + $sense_long / 2.0 + 0.8}]
    set res_y [expr {$res_bottom + $segment / 2.0 + 2.28}]
    device x${letter}_rs sky130_fd_pr__res_high_po_0p35 $centre_x $res_y 0 l $segment guard 0 nx $bars
    set sense_top [expr {max($sense_top, 2 * $res_y - $res_bottom)}]
    for {set b 0} {$b < $bars} {incr b} {
        set bx($b) [expr {$out * ($ota_inner + $centre + ($b - ($bars - 1) / 2.0) * $bar_pitch)}]
    }
    set top_y [expr {$res_y + ($head_in + $head_out) / 2.0}]
    set bottom_y [expr {$res_y - ($head_in + $head_out) / 2.0}]
    for {set b 1} {$b < $bars - 2} {incr b} {
        # tops join 1-2, 3-4 ..., bottoms join 2-3, 4-5 ..., so both ends of each resistor are at the bottom
        set y [expr {$b % 2 ? $top_y : $bottom_y}]
        rect m1 $bx($b) [expr {$y - 0.6}] $bx([expr {$b + 1}]) [expr {$y + 0.6}]
    }
    foreach b [list 0 [expr {$bars - 1}]] {
        # dummies down to the vss rail of the sinks
        rect m1 [expr {$bx($b) - 0.125}] [dict get $row_of(sink) rail_y] [expr {$bx($b) + 0.125}] $top_y
    }
    set end_y [expr {$bottom_y + 0.3}]
    set drop_top [expr {max($drop_top, $end_y + 0.2)}]
    foreach {net b} [list $g_drive 1 $cm_drive [expr {$bars - 2}]] {
        via1 $bx($b) $end_y
        mark $net $end_y $bx($b)
        dict set buses $net $drop_x($net)
    }
    # the middle of the array down to the bottom plates, which meet there
    set joint_y [expr {$bottom_y - 0.45}]
    via1 $centre_x $end_y
    vline m2 $centre_x $joint_y $end_y 0.13
    via2 $centre_x $joint_y
    vline m3 $centre_x $cap_bottom [expr {$joint_y + 0.2}]

    # cms from its pin under the capacitors down to the gates of the cms pair
    dict set buses $cms $centre_x
    reach $cms [expr {$cap_bottom - 0.65}]
    pin $cms_drive m3 $centre_x [expr {$cap_bottom + 0.1}]
    pin $cms m3 $centre_x [expr {$cap_bottom - 0.65}]

    # buses
    set outer_u [expr {$rows_right + 1.5}]
    set u $outer_u
    foreach net $outer_nets {
        set bus_u($net) $u
        set u [expr {$u + 0.8}]
    }
    foreach net [array names bus_u] {
        dict set buses [string map $names $net] [expr {$out * ($ota_inner + $bus_u($net))}]
    }
    # references at the outer edge
    set ibias [string map $names IBIAS_A]
    set ibias_y [expr {([dict get $row_of(sink) gates $ibias] + [dict get $row_of(sink) sd $ibias]) / 2.0}]
    set pins [list VG_A [dict get $row_of(pair) gates [string map $names VG_A]] IBIAS_A $ibias_y]
    foreach {net y} $pins {
        set net [string map $names $net]
        reach $net $y
        dict set pin_at $net $y
    }

    # g from the array over the vss rail of the sinks to its pin beside the drop of g_drive
    set g_y [dict get $row_of(sink) rail_y]
    set exit [expr {$out * ($ota_inner - 1.2)}]
    set g_end [expr {$drop_x($g_drive) - $out * 0.7}]
    via2 $exit $gate_track($g)
    vline m3 $exit $gate_track($g) $g_y
    landing $exit $gate_track($g)
    landing $exit $g_y
    via3 $exit $g_y
    hline m4 $g_y $exit $g_end 0.2
    pin $g m4 [expr {$g_end - $out * 0.2}] $g_y
    pin $g_drive m3 $drop_x($g_drive) $g_y

    # cm from its pin under the drop of cm_drive across the tail row to the lead resistor
    set cm_track [dict get $row_of(pcasc) sd $cm_drive]
    set cm_top [expr {$cm_track - 0.7}]
    vline m4 $drop_x($cm_drive) [expr {$lead_y - 0.2}] $cm_top
    hline m4 $lead_y $drop_x($cm_drive) $cm_x($side) 0.2
    pin $cm m4 $drop_x($cm_drive) [expr {$cm_top - 0.2}]
    pin $cm_drive m3 $drop_x($cm_drive) [expr {$cm_track + 0.6}]

    # the ap track goes on into the near corner of the hold capacitor's top plate
    set x [expr {$out * ($ota_inner - 0.6)}]
    set corner [expr {$out * ($cap_gap + $hold_side - 0.6)}]
    mark [string map $names AP] $riser_top $x
    via2 $x $riser_top
    via3 $x $riser_top
    landing $x $riser_top
    hline m4 $riser_top $x $corner 0.2
    vline m4 $corner [expr {$riser_top - 0.2}] [expr {$capm_bottom + 1.0}]
    return [expr {$ota_inner + $u - 0.8}]
}

set sense_top 0
set drop_top 0
set ota_outer [ota a -1]
route $buses
ota b 1
route $buses
check_routes

# regulator capacitors beside the bias block, turned so that the vss contact of the bottom plate faces
# the ring above; the rg pin line rises on m4 from the rg bus and branches into the top plate
# a tall ota brings the tops of its output drops under them, so they are raised to keep capm.11 from that m3
set reg_plate_top [expr {max($bias_top + 1.0, $drop_top + 1.4 + 1.66 + $reg_cap_side)}]
set reg_capm_bottom [expr {$reg_plate_top - 1.66 - $reg_cap_side}]
set reg_cap_y [expr {$reg_capm_bottom + $reg_cap_side / 2.0 + 0.73}]
set rc_y [expr {$reg_plate_top - 0.5}]
foreach {side sign} {p 1 n -1} {
    set suffix [string toupper $side]
    set at [expr {-$sign}]
    device xcr$side sky130_fd_pr__cap_mim_m3_1 [expr {$at * $reg_origin}] $reg_cap_y 270 \
        w $reg_cap_side l $reg_cap_side
    set reg_pin_x($side) [expr {$at * $rg_bus}]
    set reg_lead_y($side) [dict get $rg_row sd RG$suffix]
    via3 $reg_pin_x($side) $reg_lead_y($side)
    hline m4 [expr {$reg_capm_bottom + 1.0}] $reg_pin_x($side) \
        [expr {$at * ($reg_origin - $reg_cap_side / 2.0 + 1.0)}] 0.2
    # the series resistor lies outboard of the capacitor along its top edge; the bottom plate's contact
    # runs out on m3 to the inner head, and the outer head rises on m1 to the vss ring
    set rc_head [expr {$reg_lead_l / 2.0 + 1.0}]
    set rc_inner [expr {$at * ($reg_origin + $reg_cap_side / 2.0 + 2.0)}]
    set reg_res_outer($side) [expr {$rc_inner + $at * 2 * $rc_head}]
    device xrc$side sky130_fd_pr__res_high_po_0p35 [expr {$rc_inner + $at * $rc_head}] $rc_y 90 l $reg_lead_l guard 0
    vline m3 [expr {$at * $reg_origin}] [expr {$reg_plate_top - 1.0}] [expr {$rc_y + 0.2}]
    hline m3 $rc_y [expr {$at * $reg_origin}] $rc_inner 0.2
    via2 $rc_inner $rc_y
    via1 $rc_inner $rc_y
}

# cell edge and supply rings, vss taps outside and vdd on m2 inside
set cell_half [expr {$ota_outer + 1.0 + $inner_margin}]
set cell_top [expr {max(max($centre_top, $reg_plate_top) + $inner_margin, $sense_top + $ring_width + 0.8)}]
set vdd_in [expr {$ring_width + $ring_gap}]
set vdd_mid [expr {$vdd_in + $ring_width / 2.0}]
foreach {x1 y1 x2 y2} [list \
    -$cell_half 0 $cell_half $ring_width \
    -$cell_half [expr {$cell_top - $ring_width}] $cell_half $cell_top \
    -$cell_half 0 [expr {$ring_width - $cell_half}] $cell_top \
    [expr {$cell_half - $ring_width}] 0 $cell_half $cell_top] {
    tap p $x1 $y1 $x2 $y2
}
set a [expr {$cell_half - $vdd_in}]
set b [expr {$a - $ring_width}]
foreach {x1 y1 x2 y2} [list -$a $vdd_in $a [expr {$vdd_in + $ring_width}] \
    -$a [expr {$cell_top - $vdd_in - $ring_width}] $a [expr {$cell_top - $vdd_in}] \
    -$a $vdd_in -$b [expr {$cell_top - $vdd_in}] $b $vdd_in $a [expr {$cell_top - $vdd_in}]] {
    rect m2 $x1 $y1 $x2 $y2
}
foreach strap $supplies {
    lassign $strap net y x dir
    if {$net eq "VSS"} {
        hline m1 $y $x [expr {$dir * $cell_half}] 0.235
    } else {
        set end [expr {$dir * ($cell_half - $vdd_mid)}]
        hline m1 $y $x [expr {$end + $dir * 0.3}] 0.235
        foreach dy {-0.3 0.3} {
            via1 $end [expr {$y + $dy}]
        }
    }
}

# bias vdd rails up to the top ring
# they are tied at their ends and not strapped out to the side rings, because such a strap
# crosses the sense resistors of a taller ota
set tie_y [expr {$cell_top - $vdd_mid}]
foreach x [list [expr {0.235 - $bias_half}] [expr {$bias_half - 0.235}]] {
    vline m1 $x [expr {[dict get $rg_row rail_y] - 0.235}] [expr {$tie_y + 0.3}] 0.235
    foreach dy {-0.3 0.3} {
        via1 $x [expr {$tie_y + $dy}]
    }
}

# the array ring down to the bottom ring
foreach x [list [expr {$ring_x - 0.235}] [expr {0.235 - $ring_x}]] {
    vline m1 $x 0 $array_bottom 0.235
}
# regulator series resistors up to the top ring
foreach side {p n} {
    vline m1 $reg_res_outer($side) [expr {$rc_y - 0.125}] [expr {$cell_top - 0.5}] 0.2
}

# pins on stubs at the cell edge
foreach net {VG VGX PHI1 PHI2 XP XN} {
    pin $net m3 [dict get $buses $net] 0.2
}
foreach net {YP YN} {
    vline m3 [dict get $buses $net] $centre_top $cell_top
    pin $net m3 [dict get $buses $net] [expr {$cell_top - 0.2}]
}
foreach side {p n} {
    set suffix [string toupper $side]
    vline m4 $reg_pin_x($side) [expr {$reg_lead_y($side) - 0.2}] $cell_top
    pin RG$suffix m4 $reg_pin_x($side) [expr {$cell_top - 0.2}]
}
pin IBIAS_M m3 [dict get $buses IBIAS_M] [dict get $first_rail gates IBIAS_M]
dict for {net y} $pin_at {
    set x [dict get $buses $net]
    set rim [expr {$x < 0 ? -$cell_half : $cell_half}]
    via3 $x $y
    landing $x $y
    hline m4 $y $x $rim 0.2
    pin $net m4 [expr {$rim - ($x < 0 ? -0.2 : 0.2)}] $y
}
pin VSS m1 0 0.5
pin VDD m2 0 [expr {$vdd_in + 0.5}]

select top cell
puts "zvs_core bbox [box values]"
file mkdir [file dirname $out]
gds write $out.gds
quit -noprompt
