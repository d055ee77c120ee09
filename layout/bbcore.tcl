# DEVICE SIZES
# Output and diode unit of the mirror (total width, length, fingers). Every unit is drawn as two
# halves of unit_ng/2 fingers, so unit_ng must stay even.
set unit_w 34
set unit_l 2.8
set unit_ng 4
set res_w 2                  ;# rsil, about 500 ohm
set res_l 143
set c1_side 9.89             ;# cap_cmim unit, two make 0.29 pF
set c2_side 15.26            ;# cap_cmim unit, two make 0.7 pF
set sw_l 0.13
set inv_wn 0.5
set inv_wp 1
set pd_w 0.5
# transmission gates: nmos w ng, pmos w ng
array set gate_switch {
    F {4 1 2 1}
    A {4 1 2 1}
    B {8 2 4 1}
    C {16 4 8 2}
}

set out_gds build/bbcore/bbcore.gds

# PITCHES AND SPACINGS
set track_pitch 0.8
set track_w 0.4
set trunk_pitch 0.8
set trunk_w 0.4
set stub_w 0.2
set via_w 0.4
set unit_gap 1.0
set small_gap 1.2
set channel_gap 1.0

# GENERAL DRAWING
proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc via {layer x y {size 0.4}} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# DEVICE CELLS
# Each generator cell is made once in a scratch cell and placed by name afterwards. The labels
# of the cell give its terminals in the cell's own coordinates.
proc device {type params} {
    global device_cells
    set key [list $type $params]
    if {[info exists device_cells($key)]} {
        return $device_cells($key)
    }
    load scratch
    box values 0 0 0 0
    set inst [magic::gencell_create $type sg13g2 $params]
    set def [instance list celldef $inst]
    load $def
    select top cell
    set bbox [box values]
    select area labels
    set terms {}
    foreach text [setlabel text] position [setlabel box] {
        lappend terms [list $text [lindex $position 0] [lindex $position 1]]
    }
    set device_cells($key) [list $def $bbox [lsort -unique $terms]]
    load bbcore
    return $device_cells($key)
}

# Place a device cell with its lower left corner at x y. Returns the terminals in core
# coordinates as a list of {label x y}.
proc place {cell x y} {
    lassign $cell def bbox terms
    set x [snap $x]
    set y [snap $y]
    box values ${x}um ${y}um ${x}um ${y}um
    set inst [getcell $def]
    select cell $inst
    lassign [box values] ix iy
    set dx [expr {$x - $ix}]
    set dy [expr {$y - $iy}]
    if {abs($dx) > 0.001} {
        if {$dx > 0} {move e ${dx}um} else {move w [expr {-$dx}]um}
    }
    if {abs($dy) > 0.001} {
        if {$dy > 0} {move n ${dy}um} else {move s [expr {-$dy}]um}
    }
    select clear
    set ox [expr {$x - [lindex $bbox 0]}]
    set oy [expr {$y - [lindex $bbox 1]}]
    set placed {}
    foreach term $terms {
        lassign $term text tx ty
        lappend placed [list $text [expr {$tx + $ox}] [expr {$ty + $oy}]]
    }
    return $placed
}

proc cell_width {cell} {
    lassign [lindex $cell 1] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

proc cell_height {cell} {
    lassign [lindex $cell 1] x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}

# MOS terminals
# The generator labels the gate and every diffusion stripe but the last one of an even finger
# count. Stripes alternate drain and source from the left, so the last one is a drain.
proc mos_terminals {placed nets} {
    set stripes {}
    set gates {}
    foreach term $placed {
        lassign $term text x y
        if {[string match G* $text]} {
            lappend gates [list $x $y]
        } elseif {[string match {[DS]*} $text]} {
            lappend stripes [list $x $y]
        }
    }
    set stripes [lsort -real -index 0 $stripes]
    set gates [lsort -real -index 0 $gates]
    if {[llength $stripes] % 2 == 0} {
        lassign [lindex $stripes end-1] xa ya
        lassign [lindex $stripes end] xb yb
        lappend stripes [list [expr {2 * $xb - $xa}] $yb]
    }
    set result {}
    set index 0
    foreach stripe $stripes {
        set net [expr {$index % 2 == 0 ? [dict get $nets d] : [dict get $nets s]}]
        lappend result [list $net {*}$stripe down 0]
        incr index
    }
    lappend result [list [dict get $nets g] {*}[lindex $gates 0] up gate]
    return $result
}

# CHANNELS
# Each row of devices has a channel below for the diffusion stripes and one above for the
# gates: one Metal3 track per net, Metal2 stubs from the terminals, and Via2 where they meet.
# Tracks reach the Metal4 trunks at the sides.
proc channel_nets {terminals dir} {
    set nets {}
    foreach term $terminals {
        if {[lindex $term 3] eq $dir} {
            lappend nets [lindex $term 0]
        }
    }
    return [lsort -unique $nets]
}

proc channel_height {count} {
    global track_pitch channel_gap
    return [expr {$count * $track_pitch + 2 * $channel_gap}]
}

# Track slots: the given order first, empty where a net is absent, then the other nets
proc track_slots {nets order} {
    set slots $order
    foreach net $nets {
        if {$net ni $slots} {lappend slots $net}
    }
    return $slots
}

proc draw_channel {terminals dir base {order {}}} {
    global track_pitch track_w stub_w via_w channel_gap tracks
    set nets [track_slots [channel_nets $terminals $dir] $order]
    set sign [expr {$dir eq "up" ? 1 : -1}]
    set index 0
    foreach net $nets {
        set y($net) [expr {$base + $sign * ($channel_gap + ($index + 0.5) * $track_pitch)}]
        set xmin($net) 1e9
        set xmax($net) -1e9
        incr index
    }
    foreach term $terminals {
        lassign $term net x ty tdir metal1
        if {$tdir ne $dir} continue
        if {$metal1 eq "gate"} {
            set ty [expr {$ty + 0.4}]
            rect metal1 [expr {$x - 0.2}] [expr {$ty - 0.4}] [expr {$x + 0.2}] $ty
            via via1 $x $ty
        } elseif {$metal1} {
            via via1 $x $ty
        }
        set half [expr {$stub_w / 2.0}]
        rect metal2 [expr {$x - $half}] $ty [expr {$x + $half}] $y($net)
        via via2 $x $y($net) $via_w
        set xmin($net) [expr {min($xmin($net), $x)}]
        set xmax($net) [expr {max($xmax($net), $x)}]
    }
    foreach net $nets {
        if {$xmin($net) < 1e9} {
            lappend tracks($net) [list $xmin($net) $xmax($net) $y($net)]
        }
    }
}

proc row {x y gap cells_and_nets} {
    set terminals {}
    foreach item $cells_and_nets {
        lassign $item cell nets
        set placed [place $cell $x $y]
        if {[dict exists $nets r1]} {
            foreach term $placed {
                lassign $term text tx ty
                set dir [expr {$text eq "R1" ? "up" : "down"}]
                lappend terminals [list [dict get $nets [string tolower $text]] $tx $ty $dir 1]
            }
        } else {
            lappend terminals {*}[mos_terminals $placed $nets]
        }
        set x [expr {$x + [cell_width $cell] + $gap}]
    }
    return [list $x $terminals]
}

proc row_height {cells_and_nets} {
    set height 0
    foreach item $cells_and_nets {
        set height [expr {max($height, [cell_height [lindex $item 0]])}]
    }
    return $height
}

proc row_nets {cells_and_nets dir} {
    set nets {}
    foreach item $cells_and_nets {
        lassign $item cell map
        foreach {key net} $map {
            if {($dir eq "up") == ($key in {g r1})} {
                lappend nets $net
            }
        }
    }
    return [lsort -unique $nets]
}

# Substrate or well tap strip, 1 um high, tied by a stub to its net's track below. The contact
# type stays 0.2 um inside the diffusion: painted to the edge, it left cuts on the strip's end.
proc tap_strip {type x1 x2 y net} {
    rect [expr {$type eq "psubdiffcont" ? "psubdiff" : "nsubdiff"}] $x1 $y $x2 [expr {$y + 1.0}]
    rect $type [expr {$x1 + 0.2}] [expr {$y + 0.2}] [expr {$x2 - 0.2}] [expr {$y + 0.8}]
    rect metal1 [expr {$x1 - 1.5}] $y $x2 [expr {$y + 1.0}]
    return [list $net [expr {$x1 - 0.9}] [expr {$y + 0.5}] down 1]
}

# TRUNKS
# One vertical Metal4 trunk per net and side. Every track of the net is drawn out to each of
# its trunks and dropped in with Via3.
proc draw_trunks {} {
    global tracks trunk_x trunk_w track_w via_w ends
    foreach net [array names tracks] {
        if {![info exists trunk_x($net)]} continue
        set xs $trunk_x($net)
        foreach track $tracks($net) {
            lassign $track x1 x2 y
            set lo [expr {min($x1, [tcl::mathfunc::min {*}$xs])}]
            set hi [expr {max($x2, [tcl::mathfunc::max {*}$xs])}]
            set half [expr {$track_w / 2.0}]
            rect metal3 $lo [expr {$y - $half}] $hi [expr {$y + $half}]
            foreach tx $xs {
                via via3 $tx $y $via_w
                lappend ends($net,$tx) $y
            }
        }
    }
    foreach key [array names ends] {
        lassign [split $key ,] net tx
        set ys $ends($key)
        set half [expr {$trunk_w / 2.0}]
        rect metal4 [expr {$tx - $half}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
            [expr {$tx + $half}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }
}

# Extra point on a trunk, for straps that arrive on higher metal
proc trunk_point {net tx y} {
    global ends
    lappend ends($net,$tx) $y
}

# START
drc off
cellname rename (UNNAMED) bbcore
cellname create scratch
load bbcore
units microns

set paths {IP QP IN QN}
if {$unit_ng % 2} {
    error "unit_ng must be even: each unit is drawn as two halves"
}
set half_ng [expr {$unit_ng / 2}]
set finger_w [expr {double($unit_w) / $unit_ng}]

set unit [device sg13_lv_nmos [list w $finger_w l $unit_l nf $half_ng guard 0 \
    conn_gates 1 topc 1 botc 0 viagate 0]]
set rsil_cell [device rsil [list w $res_w l $res_l bar 0 guard 0]]
set c1_cell [device cap_cmim [list w $c1_side l $c1_side]]
set c2_cell [device cap_cmim [list w $c2_side l $c2_side]]
proc small_mos {type w ng} {
    global sw_l
    set params [list w [expr {double($w) / $ng}] l $sw_l nf $ng guard 0 topc 1 botc 0 ccols 2 viagate 0]
    if {$ng > 1} {lappend params conn_gates 1}
    return [device $type $params]
}

# ARRAY ORDER
# Two rows hold each path's nine half-unit slots, I and Q alternating with plus and minus. The
# other two rows repeat them point-mirrored about the array centre, so every half unit has its
# twin at the mirror position and each role (diode, F, A, B, C) is centred on the array centre.
set columns [expr {4 * 9 * 2 / 4}]             ;# half units of four paths in four rows
set roles {D F A B B C C C C}
for {set c 0} {$c < $columns} {incr c} {
    set slot(0,$c) [lindex $paths [expr {$c % 4}]]
    set slot(1,$c) [lindex $paths [expr {($c + 2) % 4}]]
}
set centre_x [expr {($columns - 1) / 2.0}]
foreach path $paths {
    set mine {}
    for {set r 0} {$r < 2} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            if {$slot($r,$c) eq $path} {
                set distance [expr {hypot($c - $centre_x, $r - 1.5)}]
                lappend mine [list $r $c $distance]
            }
        }
    }
    set mine [lsort -real -index 2 $mine]
    foreach entry $mine role $roles {
        lassign $entry r c
        set role_of($r,$c) $role
        set role_of([expr {3 - $r}],[expr {$columns - 1 - $c}]) $role
        set slot([expr {3 - $r}],[expr {$columns - 1 - $c}]) $path
    }
}

proc unit_nets {path role} {
    if {$role eq "D"} {
        return [list d IN_$path g IN_$path s VSS]
    }
    return [list d OUT_$path g G${role}_$path s VSS]
}

# SWITCH ROWS
# Per path the nmos row holds the inverters, the switches and the pull-downs, the pmos row the
# inverters and the switches. The Q paths are in mirrored order.
proc nmos_items {path} {
    global inv_wn pd_w gate_switch
    set items {}
    foreach bit {0 1 2} {
        lappend items [list [small_mos sg13_lv_nmos $inv_wn 1] [list d G${bit}B_$path g MW$bit s VSS]]
    }
    foreach {role gate} {F VDD A MW0 B MW1 C MW2} {
        lassign $gate_switch($role) wn ngn
        lappend items [list [small_mos sg13_lv_nmos $wn $ngn] [list d F2_$path g $gate s G${role}_$path]]
    }
    foreach bit {0 1 2} role {A B C} {
        lappend items [list [small_mos sg13_lv_nmos $pd_w 1] [list d G${role}_$path g G${bit}B_$path s VSS]]
    }
    if {[string match Q* $path]} {set items [lreverse $items]}
    return $items
}

proc pmos_items {path} {
    global inv_wp gate_switch
    set items {}
    foreach bit {0 1 2} {
        lappend items [list [small_mos sg13_lv_pmos $inv_wp 1] [list d G${bit}B_$path g MW$bit s VDD]]
    }
    foreach {role gate} {F VSS A G0B B G1B C G2B} {
        lassign $gate_switch($role) wn ngn wp ngp
        if {$gate ne "VSS"} {set gate ${gate}_$path}
        lappend items [list [small_mos sg13_lv_pmos $wp $ngp] [list d F2_$path g $gate s G${role}_$path]]
    }
    if {[string match Q* $path]} {set items [lreverse $items]}
    return $items
}

# ARRAY ROWS
set dummy [list $unit {d VSS g VSS s VSS}]
for {set r 0} {$r < 4} {incr r} {
    set items [list $dummy]
    for {set c 0} {$c < $columns} {incr c} {
        lappend items [list $unit [unit_nets $slot($r,$c) $role_of($r,$c)]]
    }
    lappend items $dummy
    set array_items($r) $items
}
set array_width [expr {($columns + 2) * ([cell_width $unit] + $unit_gap) - $unit_gap}]

set switch_items(n) {}
set switch_items(p) {}
foreach path {IP IN QN QP} {
    lappend switch_items(n) {*}[nmos_items $path]
    lappend switch_items(p) {*}[pmos_items $path]
}

proc items_width {items gap} {
    set width [expr {-$gap}]
    foreach item $items {
        set width [expr {$width + [cell_width [lindex $item 0]] + $gap}]
    }
    return $width
}

# In the array's drain channels an empty slot follows every output track, so no output runs
# beside another output or beside VSS, and the four outputs see alike loads. Another keeps the
# inputs off the VSS track, which runs the full width of the row.
set array_drain_order {OUT_IP - OUT_QP -- OUT_IN --- OUT_QN ---- IN_IP IN_QP IN_IN IN_QN ----- VSS}

# BAND STACK
# Rows from the bottom: nmos switches, pmos switches in their well, four array rows. Each row
# sits on its diffusion channel and tap strip and carries its gate channel above.
set core_x0 0.0
set core_x1 $array_width
set bands [list n p 0 1 2 3]
set y 0.0
set stack_bottom $y
foreach band $bands {
    if {$band in {n p}} {
        set items $switch_items($band)
        set gap $small_gap
        set width [items_width $items $gap]
        set x [expr {($core_x1 - $core_x0 - $width) / 2.0}]
        set tap_net [expr {$band eq "n" ? "VSS" : "VDD"}]
        set tap_type [expr {$band eq "n" ? "psubdiffcont" : "nsubdiffcont"}]
    } else {
        set items $array_items($band)
        set gap $unit_gap
        set x $core_x0
        set tap_net VSS
        set tap_type psubdiffcont
    }
    set order [expr {$band in {n p} ? {} : $array_drain_order}]
    set down_nets [track_slots [lsort -unique [concat [row_nets $items down] $tap_net]] $order]
    set down_base [expr {$y + [channel_height [llength $down_nets]]}]
    set tap_y [expr {$down_base + 0.2}]
    set dev_y [expr {$tap_y + 2.0}]
    lassign [row $x $dev_y $gap $items] x_end terminals
    set dev_top [expr {$dev_y + [row_height $items]}]
    lappend terminals [tap_strip $tap_type [expr {$x - 1.0 - $gap}] [expr {$x_end}] $tap_y $tap_net]
    if {$band eq "p"} {
        rect nwell [expr {$x - 2.0 - $gap}] [expr {$tap_y - 0.6}] [expr {$x_end + 1.0}] [expr {$dev_top + 0.6}]
    }
    draw_channel $terminals down $down_base $order
    set up_base [expr {$dev_top + 0.3}]
    draw_channel $terminals up $up_base
    set y [expr {$up_base + [channel_height [llength [channel_nets $terminals up]]]}]
}
set stack_top $y

# TRUNK FIELDS
# The I nets have their trunks left of the array, the Q nets right of it, in mirrored order.
# VSS is outermost on both sides, where the capacitors' bottom plate bar ends.
set per_path {F1 F2 IN OUT GF GA GB GC G0B G1B G2B}
set left_nets [list VSS]
foreach path {IP IN} {
    foreach net $per_path {lappend left_nets ${net}_$path}
}
lappend left_nets VDD MW0 MW1 MW2
set right_nets [list VSS]
foreach path {QP QN} {
    foreach net $per_path {lappend right_nets ${net}_$path}
}
set field_gap 3.0
set left_edge [expr {$core_x0 - $field_gap - ([llength $left_nets] - 1) * $trunk_pitch}]
set index 0
foreach net $left_nets {
    lappend trunk_x($net) [expr {$left_edge + $index * $trunk_pitch}]
    incr index
}
set right_edge [expr {$core_x1 + $field_gap + ([llength $right_nets] - 1) * $trunk_pitch}]
set index 0
foreach net $right_nets {
    lappend trunk_x($net) [expr {$right_edge - $index * $trunk_pitch}]
    incr index
}

# FILTER RESISTORS
# Both rsil of each path stand beside the trunk field; their ends reach tracks above and below
# the band stack, clear of the band channels.
set res_gap 2.0
foreach side {left right} paths_here {{IP IN} {QN QP}} {
    set items {}
    foreach path $paths_here {
        lappend items [list $rsil_cell [list r1 IN_$path r2 F1_$path]]
        lappend items [list $rsil_cell [list r1 F2_$path r2 F1_$path]]
    }
    set width [items_width $items $res_gap]
    if {$side eq "left"} {
        set x [expr {$left_edge - 4.0 - $width}]
    } else {
        set items [lreverse $items]
        set x [expr {$right_edge + 4.0}]
    }
    set y0 [expr {($stack_bottom + $stack_top - [cell_height $rsil_cell]) / 2.0}]
    lassign [row $x $y0 $res_gap $items] x_end terminals
    draw_channel $terminals up $stack_top
    draw_channel $terminals down $stack_bottom
    set floor [expr {$stack_bottom - [channel_height [llength [channel_nets $terminals down]]]}]
    set res_floor [expr {[info exists res_floor] ? min($res_floor, $floor) : $floor}]
}

# FILTER CAPACITORS
# Each capacitor is two equal units. The sixteen units stand in one row below the core, I and Q
# alternating, in an order mirrored about the centre line, so each net's two units share the
# row's centre. Top plates rise on TopMetal1 to one Metal5 line per net, which runs out to the
# net's trunk; the bottom plates share a Metal5 bar that reaches both VSS trunks.
set cap_gap 3.0
set cap_line_pitch 3.0
set half_row {}
foreach cell [list $c1_cell $c2_cell] stage {F1 F2} {
    foreach path $paths {
        lappend half_row [list $cell ${stage}_$path]
    }
}
set cap_row [concat $half_row [lreverse $half_row]]
set cap_nets {}
foreach item $half_row {lappend cap_nets [lindex $item 1]}

set cap_width [expr {-$cap_gap}]
set cap_height 0
foreach item $cap_row {
    set cell [lindex $item 0]
    set cap_width [expr {$cap_width + [cell_width $cell] + $cap_gap}]
    set cap_height [expr {max($cap_height, [cell_height $cell])}]
}
set line_top [expr {$res_floor - 2.0}]
set index 0
foreach net $cap_nets {
    set line_y($net) [expr {$line_top - $index * $cap_line_pitch}]
    set line_x($net) $trunk_x($net)
    incr index
}
set cap_top [expr {$line_top - [llength $cap_nets] * $cap_line_pitch - 2.0}]
set cap_y [expr {$cap_top - $cap_height}]
set x [expr {($core_x0 + $core_x1 - $cap_width) / 2.0}]
set bar_y [expr {$cap_y - 3.0}]
foreach item $cap_row {
    lassign $item cell net
    set w [cell_width $cell]
    set h [cell_height $cell]
    place $cell $x [expr {$cap_top - $h}]
    set xc [expr {$x + $w / 2.0}]
    set yc [expr {$cap_top - $h / 2.0}]
    rect metal6 [expr {$xc - 1.0}] $yc [expr {$xc + 1.0}] $line_y($net)
    rect metal6 [expr {$xc - 1.5}] [expr {$line_y($net) - 1.5}] [expr {$xc + 1.5}] [expr {$line_y($net) + 1.5}]
    rect metal5 [expr {$xc - 1.5}] [expr {$line_y($net) - 1.5}] [expr {$xc + 1.5}] [expr {$line_y($net) + 1.5}]
    via via5 $xc $line_y($net) 1.8
    lappend line_x($net) $xc
    rect metal5 [expr {$xc - 1.0}] $bar_y [expr {$xc + 1.0}] [expr {$cap_top - $h + 0.5}]
    set x [expr {$x + $w + $cap_gap}]
}
foreach net $cap_nets {
    set tx [lindex $trunk_x($net) 0]
    rect metal5 [tcl::mathfunc::min {*}$line_x($net)] [expr {$line_y($net) - 0.5}] \
        [tcl::mathfunc::max {*}$line_x($net)] [expr {$line_y($net) + 0.5}]
    via via4 $tx $line_y($net) 0.4
    trunk_point $net $tx $line_y($net)
}
set vss_left [lindex $trunk_x(VSS) 0]
set vss_right [lindex $trunk_x(VSS) end]
rect metal5 [expr {min($vss_left, ($core_x0 + $core_x1 - $cap_width) / 2.0)}] [expr {$bar_y - 1.0}] \
    [expr {max($vss_right, ($core_x0 + $core_x1 + $cap_width) / 2.0)}] $bar_y
foreach vx [list $vss_left $vss_right] {
    via via4 $vx [expr {$bar_y - 0.5}] 0.4
    trunk_point VSS $vx [expr {$bar_y - 0.5}]
}

draw_trunks

# PINS
proc pin {name net side} {
    global trunk_x ends
    set tx [lindex $trunk_x($net) [expr {$side eq "left" ? 0 : "end"}]]
    set ys $ends($net,$tx)
    set top [tcl::mathfunc::max {*}$ys]
    box values ${tx}um ${top}um ${tx}um ${top}um
    label $name FreeSans 0.4 0 0 0 c metal4
    port make
}
pin VDD VDD left
pin VSS VSS left
foreach path {IP IN QP QN} side {left left right right} {
    pin I$path IN_$path $side
    pin O$path OUT_$path $side
}
foreach bit {2 1 0} {
    pin MW$bit MW$bit left
}

# OUTPUT
cellname delete scratch
select top cell
file mkdir [file dirname $out_gds]
gds write $out_gds
puts "bbcore: [box values]"
quit -noprompt
