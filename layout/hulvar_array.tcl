# Draws hulvar_array from the kit's device generators with the sizes that design/array.py writes.
# Run from build/layout: magic -dnull -noconsole -rcfile <kit magicrc> ../../layout/hulvar_array.tcl

source ../design/hulvar_array_sizes.tcl

# SLICE PLAN (um, from the slice's lower left)
set left_trunks {TH 0.5 OFF 1.5 GD 2.5 GO 3.5}
set right_trunks {VSS 28.0 VGATE 29.0 VDRV 30.0 PD 31.0 VCAS 32.0}
set buses {OFF 1.5 VSS 4.0 VGATE 6.5 VDRV 8.5 VCAS 10.5}
set device_x 5.0
set precharge_y 6.0
set logic_y 14.0
set drain_mim_x 12.0
set switch_y 44.0
set output_x 24.5
set plate_x 34.0
set plate_y 16.0
set plate_pitch 1.25
set output_plate_x 34.0
set dummies 1
set hv_finger_pitch 0.83  ;# at l = 0.45 um
set stack_half 0.8
set output_gap 0.75  ;# keeps the plate node's coupling to the VSS plates low
set pa_d_half 14.0
set ground_plates {}

# The right trunks, plates and pitch move right when the widest drain switch, the drain MIM or the
# output plate resistor needs it.
set widest 0.0
set largest 0.0
set tallest 0.0
foreach cell $drain {
    lassign $cell side width fingers
    set widest [expr {max($widest, $fingers * $hv_finger_pitch + 1.0)}]
    set largest [expr {max($largest, $side)}]
    set tallest [expr {max($tallest, $width / $fingers)}]
}
set shift [expr {max(0.0, $device_x + $widest + 1.5 - [dict get $right_trunks VSS],
                     $drain_mim_x + $largest + 1.2 + 1.5 - [dict get $right_trunks PD],
                     $output_plate_x + [lindex $output_plate 1] * $plate_pitch + 1.5 - [dict get $right_trunks VSS])}]
dict for {net x} $right_trunks {dict set right_trunks $net [expr {$x + $shift}]}
set plate_x [expr {$plate_x + $shift}]
set plate_end [expr {$plate_x + [lindex $drain_plate 1] * $plate_pitch + 1.5}]

# The output switch sits above the tallest drain switch, right below the output MIM's lower right
# corner, so its drain rises straight into the MIM's bottom plate.
set output_y [expr {ceil($switch_y + $tallest + 4.0)}]
set mim_y [expr {$output_y + 12.0}]

# the pitch stays on a 0.5 um grid, so every slice snaps alike
set pitch [expr {ceil(2.0 * max($output_mim + 1.2 + 10.0, $plate_end)) / 2.0}]

# HELPERS
proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

# Small cuts sit in their own cells, because Magic places via squares on a grid anchored at the
# origin of the cell that holds them, and a 0.2 um via away from that grid writes no square.
proc cut {layer x y {size 0.2}} {
    if {$size > 0.2} {
        set half [expr {$size / 2.0}]
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        return
    }
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    getcell ${layer}_cut
}

proc cut_cells {} {
    foreach layer {via1 via2 via3 via4} {
        load ${layer}_cut
        box values 0 0 0.2um 0.2um
        paint $layer
    }
}

proc where {label {raw 0}} {
    box values 0 0 0 0
    findlabel $label
    set corners [box values]
    if {$corners eq {0 0 0 0}} {error "no label $label"}
    set x [expr {([lindex $corners 0] + [lindex $corners 2]) / 2.0}]
    set y [expr {([lindex $corners 1] + [lindex $corners 3]) / 2.0}]
    if {$raw} {return [list $x $y]}
    return [list [snap $x] [snap $y]]
}

proc bounds {instance} {
    select cell $instance
    set corners [box values]
    select clear
    return $corners
}

# place a generated device with the lower left of its bounding box at x, y
proc device {generator instance x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $instance {*}$args
    set corners [bounds $instance]
    select cell $instance
    move e [snap [expr {$x - [lindex $corners 0]}]]um
    move n [snap [expr {$y - [lindex $corners 1]}]]um
    select clear
    return [bounds $instance]
}

# m2 from a via1 at (x, y) to a via2 on the m3 trunk at xt
proc lead {x y xt {height 0.2}} {
    cut via1 $x $y
    set x0 [expr {min($x, $xt) - 0.15}]
    set x1 [expr {max($x, $xt) + 0.15}]
    rect m2 $x0 [expr {$y - $height / 2.0}] $x1 [expr {$y + $height / 2.0}]
    cut via2 $xt $y
}

# m1 pad and lead from a contact head
proc head_lead {x y xt} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    lead $x $y $xt
}

# The pad sits outside the ring's centre line, to keep clear of the gate contact inside.
proc ring_lead {x y xt} {
    set y [expr {$y - 0.1}]
    head_lead $x $y $xt
}

# m1 over a gate contact, which alone is under the minimum area
proc gate_pad {x y {width 0.46}} {
    rect m1 [expr {$x - $width / 2.0}] [expr {$y - 0.105}] [expr {$x + $width / 2.0}] [expr {$y + 0.105}]
}

proc trunk {x y0 y1} {
    rect m3 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
}

# column of via1 squares on a contact stripe at x, centres from y0 up to y1
proc stripe_vias {x y0 y1} {
    for {set y $y0} {$y <= $y1 + 0.001} {set y [expr {$y + 0.5}]} {
        cut via1 $x $y
    }
}

# metal plates on m3 to top, joined by via areas, over a box that already holds m2
proc plate_stack {x0 y0 x1 y1 top} {
    set layers {m2 m3 m4 m5}
    set vias {via2 via3 via4}
    for {set index 0} {$index < [lsearch $layers $top]} {incr index} {
        rect [lindex $layers [expr {$index + 1}]] $x0 $y0 $x1 $y1
        rect [lindex $vias $index] [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    }
}

# A multi-finger switch whose drain and source straps are m2 plates over the two halves of the
# fingers, each stripe joined to its own plate by a column of vias, because the straps carry the
# cell's RF current. The plates stand gap um off the centre line, the drain plate below it (side
# -1) or above it (side 1). With inner set, the drains are the stripes between fingers and the
# sources take both outer stripes. Thin leads still join the drain plate to the trunk at xd (none
# for an empty xd) and the source plate and the guard ring to xs. Returns the drain and source
# plates as {x0 y0 x1 y1} and the gate's height.
proc switch_plates {instance fingers xg xd xs {side -1} {inner 0} {gap 0.35}} {
    lassign [where $instance/D0 1] x0 ymid
    lassign [where $instance/S1 1] x1 -
    lassign [where $instance/G] xgate ygate
    lassign [where $instance/B] xring yring
    set step [expr {$x1 - $x0}]
    set ymid [snap $ymid]
    # 0.75 um short of the gate contact keeps the plate 0.24 um from the gate's m2 lead
    set reach [snap [expr {abs($ygate - $ymid) - 0.75}]]
    set near [expr {$ymid + $side * $gap}]
    set far [expr {$ymid + $side * $reach}]
    set drain_y [list [expr {min($near, $far)}] [expr {max($near, $far)}]]
    set near [expr {$ymid - $side * $gap}]
    set far [expr {$ymid - $side * $reach}]
    set source_y [list [expr {min($near, $far)}] [expr {max($near, $far)}]]

    set drains {}
    set sources {}
    for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
        set x [snap [expr {$x0 + $stripe * $step}]]
        if {($stripe + $inner) % 2 == 0} {
            lappend drains $x
            lassign $drain_y ya yb
        } else {
            lappend sources $x
            lassign $source_y ya yb
        }
        stripe_vias $x [expr {$ya + 0.25}] [expr {$yb - 0.25}]
    }
    set plates {}
    foreach xs_list [list $drains $sources] ys [list $drain_y $source_y] {
        lassign $ys ya yb
        set box [list [expr {[lindex $xs_list 0] - 0.15}] $ya [expr {[lindex $xs_list end] + 0.15}] $yb]
        rect m2 {*}$box
        lappend plates $box
    }
    if {$xd ne ""} {
        lassign $drain_y ya yb
        set ydrain [snap [expr {($ya + $yb) / 2.0}]]
        rect m2 [lindex $drains 0] [expr {$ydrain - 0.15}] [expr {$xd + 0.15}] [expr {$ydrain + 0.15}]
        cut via2 $xd $ydrain
    }
    lassign $source_y ya yb
    set ysource [snap [expr {($ya + $yb) / 2.0}]]
    rect m2 [lindex $sources 0] [expr {$ysource - 0.15}] [expr {$xs + 0.15}] [expr {$ysource + 0.15}]
    cut via2 $xs $ysource
    ring_lead $xring $yring $xs
    gate_pad $xgate $ygate 0.6
    lead $xgate $ygate $xg
    return [list {*}$plates $ygate]
}

# A one-finger gate device: drain to the trunk at xd (left), source to xs (right), gate to xg (left),
# guard ring to xb (right).
proc gate_device {instance xg xd xs xb} {
    lassign [where $instance/D] xdrain ydrain
    lassign [where $instance/S] xsource ysource
    lassign [where $instance/G] xgate ygate
    lassign [where $instance/B] xring yring
    lead $xdrain $ydrain $xd
    lead $xsource $ysource $xs
    gate_pad $xgate $ygate
    gate_pad $xgate [expr {2.0 * $ydrain - $ygate}]
    lead $xgate $ygate $xg
    ring_lead $xring $yring $xb
}

# A one-finger follower: pads on both gate contacts and the guard ring to the trunk at xb. Returns
# the drain and source stripes' x, their middle and the top gate contact.
proc follower {instance xb} {
    lassign [where $instance/D] xdrain ymid
    lassign [where $instance/S] xsource -
    lassign [where $instance/G] xgate ygate
    lassign [where $instance/B] xring yring
    gate_pad $xgate $ygate 0.6
    gate_pad $xgate [expr {2.0 * $ymid - $ygate}] 0.6
    ring_lead $xring $yring $xb
    return [list $xdrain $xsource $ymid $xgate $ygate]
}

# An rppd of the given straight length as legs in series, joined on m1 at alternate ends. Returns
# the two ends of the chain, both at the bottom for an even count of legs.
proc plate {name x y length legs width} {
    set leg [expr {$length / $legs}]
    set ends {}
    for {set index 0} {$index < $legs} {incr index} {
        set instance ${name}_$index
        device rppd $instance [expr {$x + $index * $::plate_pitch}] $y w $width l $leg bar 0 guard 0 vias 0
        set top($index) [where $instance/R1]
        set bottom($index) [where $instance/R2]
    }
    for {set index 1} {$index < $legs} {incr index} {
        if {$index % 2} {set joint top} else {set joint bottom}
        lassign [set ${joint}([expr {$index - 1}])] xa ya
        lassign [set ${joint}($index)] xb yb
        rect m1 [expr {$xa - 0.15}] [expr {$ya - 0.15}] [expr {$xb + 0.15}] [expr {$yb + 0.15}]
    }
    set last [expr {$legs - 1}]
    if {$last % 2} {set end $bottom($last)} else {set end $top($last)}
    return [list $bottom(0) $end]
}

# The first end leads straight to its trunk, the second drops 1 um first to clear it.
proc plate_leads {ends first_trunk second_trunk} {
    lassign [lindex $ends 0] xa ya
    head_lead $xa $ya $first_trunk
    lassign [lindex $ends 1] xb yb
    rect m1 [expr {$xb - 0.15}] [expr {$yb - 0.15}] [expr {$xb + 0.15}] [expr {$yb + 0.15}]
    cut via1 $xb $yb
    set drop [expr {$yb - 1.0}]
    rect m2 [expr {$xb - 0.15}] [expr {$drop - 0.15}] [expr {$xb + 0.15}] [expr {$yb + 0.15}]
    rect m2 [expr {$second_trunk - 0.15}] [expr {$drop - 0.15}] [expr {$xb + 0.15}] [expr {$drop + 0.15}]
    cut via2 $second_trunk $drop
}

# DRAWING
cut_cells
load hulvar_array
tech unlock *
set slices [expr {$cells + 2 * $dummies}]
set width [expr {$slices * $pitch}]
lassign $output_switch output_width output_fingers
set output_finger [expr {$output_width / $output_fingers}]
set mim_side [expr {$output_mim + 1.2}]

for {set position 0} {$position < $cells} {incr position} {
    set line [lindex $placement $position]
    # equal-length names, because findlabel also matches a label whose name starts with the one asked
    set tag [format %02d $line]
    lassign [lindex $drain $line] drain_side drain_width drain_fingers
    set ox [expr {($position + $dummies) * $pitch}]
    dict for {net x} $left_trunks {set left($net) [expr {$ox + $x}]}
    dict for {net x} $right_trunks {set right($net) [expr {$ox + $x}]}
    set x [expr {$ox + $device_x}]

    # drain plate precharge, at the foot of the logic column
    # Drain and source both lead right, from opposite halves of their stripes, so the leads never
    # cross.
    set instance qd_$tag
    device sg13_hv_nmos $instance $x $precharge_y w 4 l 0.45 nf 1 guard 1 topc 1 botc 1 viasrc 0 viadrn 0 viagate 0
    lassign [follower $instance $right(VSS)] xdrain xsource ymid xgate ygate
    lead $xdrain [expr {$ymid - 1.0}] $right(VDRV)
    set pd_y [expr {$ymid + 1.0}]
    lead $xsource $pd_y $right(PD)
    lead $xgate $ygate $left(GO)

    # gate inverters and pull-downs, one column
    set y $logic_y
    foreach {name generator w gate output supply} [list \
            n1 sg13_lv_nmos $gate_n TH GO VSS   p1 sg13_lv_pmos $gate_p TH GO VGATE \
            n2 sg13_lv_nmos $gate_n GO GD VSS   p2 sg13_lv_pmos $gate_p GO GD VGATE \
            f1 sg13_lv_nmos $pull_down OFF GO VSS   f2 sg13_lv_nmos $pull_down OFF GD VSS] {
        set instance ${name}_$tag
        lassign [device $generator $instance $x $y w $w l 0.13 nf 1 guard 1 topc 1 botc 1 viasrc 0 viadrn 0 viagate 0] - - - top
        if {$generator eq "sg13_lv_pmos"} {set ring VDRV} else {set ring VSS}
        gate_device $instance $left($gate) $left($output) $right($supply) $right($ring)
        set y [expr {$top + 1.5}]
    }

    # drain switch
    # Its source plate rises to the VSS band on TopMetal1 and its drain plate to the drain MIM's
    # bottom plate, both through via areas, because the drain cells carry PA_D's RF current.
    set instance sd_$tag
    lassign [device sg13_hv_nmos $instance $x $switch_y \
        w [expr {$drain_width / $drain_fingers}] l 0.45 nf $drain_fingers guard 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0] - - - switch_top
    lassign [switch_plates $instance $drain_fingers $left(GD) $right(PD) $right(VSS)] drain_box source_plate
    set drain_strap_y [snap [expr {([lindex $drain_box 1] + [lindex $drain_box 3]) / 2.0}]]
    plate_stack {*}$drain_box m4
    plate_stack {*}$source_plate m5
    lappend ground_plates $source_plate

    # output switch
    # Its drains take the three inner stripes, the smaller junction, as in the cell's netlist, and
    # rise through one via stack at the right end into the MIM's bottom plate. The stack is kept
    # narrow, because every fF on the plate node adds to C_p at the top code.
    set instance so_$tag
    lassign [device sg13_hv_nmos $instance [expr {$ox + $output_x}] $output_y \
                 w $output_finger l 0.45 nf $output_fingers guard 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0] - - output_right
    set stack_x [snap [expr {$output_right - 0.4}]]
    lassign [switch_plates $instance $output_fingers $left(GO) "" $right(VSS) 1 1 $output_gap] plate_box source_plate output_gate_y
    lassign $plate_box - py0 - py1
    set plate_strap_y [snap [expr {($py0 + $py1) / 2.0}]]
    set stack [list [expr {$stack_x - $stack_half}] $py0 [expr {$stack_x + $stack_half}] $py1]
    rect m2 [lindex $plate_box 2] $py0 [lindex $stack 2] $py1
    plate_stack {*}$stack m5
    rect m5 [lindex $stack 0] $py0 [lindex $stack 2] [expr {$mim_y + 1.0}]
    plate_stack {*}$source_plate m5
    lappend ground_plates $source_plate

    # output plate resistor beside the switch, its plate end on the drain strap
    set ends [plate ro_$tag [expr {$ox + $output_plate_x}] [expr {$plate_strap_y - 0.4}] {*}$output_plate $plate_width]
    lassign [lindex $ends 0] xa ya
    rect m1 [expr {$xa - 0.15}] [expr {$ya - 0.15}] [expr {$xa + 0.15}] [expr {$ya + 0.15}]
    cut via1 $xa $ya
    rect m2 [expr {$xa - 0.15}] [expr {min($ya, $plate_strap_y) - 0.15}] [expr {$xa + 0.15}] [expr {max($ya, $plate_strap_y) + 0.15}]
    rect m2 [expr {$stack_x - 0.15}] [expr {$plate_strap_y - 0.15}] [expr {$xa + 0.15}] [expr {$plate_strap_y + 0.15}]
    lassign [lindex $ends 1] xb yb
    head_lead $xb $yb $right(VCAS)

    # drain plate resistor
    set first [plate rd_$tag [expr {$ox + $plate_x}] $plate_y {*}$drain_plate $plate_width]
    plate_leads $first $right(VDRV) $right(PD)

    # drain MIM, centred on the PA_D strap
    set drain_y [expr {$logic_y + 12.0}]
    set instance cd_$tag
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $instance w $drain_side l $drain_side
    lassign [bounds $instance] cx0 cy0 cx1 cy1
    select cell $instance
    move e [snap [expr {$ox + $drain_mim_x - $cx0}]]um
    move n [snap [expr {$drain_y - ($cy0 + $cy1) / 2.0}]]um
    select clear
    lassign [bounds $instance] cx0 cy0 cx1 cy1
    set cyc [expr {($cy0 + $cy1) / 2.0}]
    set cxc [expr {($cx0 + $cx1) / 2.0}]
    cut via6 $cxc $cyc [expr {$drain_side - 1.0}]

    # bottom plate straight up to the drain switch's drain plate
    lassign $drain_box dx0 dy0 dx1 dy1
    rect m5 $cx0 $cyc $cx1 $dy1
    rect via4 [expr {max($cx0, $dx0) + 0.1}] [expr {$dy0 + 0.1}] [expr {min($cx1, $dx1) - 0.1}] [expr {$dy1 - 0.1}]

    # output MIM
    set instance co_$tag
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $instance w $output_mim l $output_mim
    lassign [bounds $instance] cx0 cy0 cx1 cy1
    select cell $instance
    move e [snap [expr {$ox + 1.0 - $cx0}]]um
    move n [snap [expr {$mim_y - $cy0}]]um
    select clear
    lassign [bounds $instance] cx0 cy0 cx1 cy1
    cut via6 [expr {($cx0 + $cx1) / 2.0}] [expr {($cy0 + $cy1) / 2.0}] 20.0

    # trunks
    trunk $left(OFF) 0.5 [expr {$switch_y + 24.0}]
    trunk $left(GO) 0.5 [expr {$output_gate_y + 0.25}]
    trunk $left(GD) 0.5 $switch_top
    trunk $left(TH) 0.0 [expr {$switch_y - 2.0}]
    foreach net {VSS VGATE VDRV VCAS} {trunk $right($net) 0.5 [expr {$output_y + 12.0}]}
    trunk $right(PD) [expr {$pd_y - 0.25}] [expr {$drain_strap_y + 0.25}]
    dict for {net y} $buses {
        if {[info exists right($net)]} {set xt $right($net)} else {set xt $left($net)}
        cut via3 $xt $y
    }
    rect m3 [expr {$left(TH) - 0.15}] 0 [expr {$left(TH) + 0.15}] 0.5
    box values [snap [expr {$left(TH) - 0.15}]]um 0 [snap [expr {$left(TH) + 0.15}]]um 0.5um
    label TH$line s m3
}

# BUSES AND STRAPS
dict for {net y} $buses {
    rect m4 0 [expr {$y - 0.6}] $width [expr {$y + 0.6}]
    if {$net ne "VSS"} {
        box values 0 [snap [expr {$y - 0.6}]]um 1um [snap [expr {$y + 0.6}]]um
        label $net w m4
    }
}
set x0 [expr {$dummies * $pitch}]
set x1 [expr {($dummies + $cells) * $pitch}]
set centre [expr {($x0 + $x1) / 2.0}]

# PA_D and RFOUT are labelled at the middle of the row, where the core feeds them, so no cell is
# more than half the row from its port.
set drain_y [expr {$logic_y + 12.0}]
rect m7 $x0 [expr {$drain_y - $pa_d_half}] $x1 [expr {$drain_y + $pa_d_half}]
box values [snap [expr {$centre - 1.0}]]um [snap [expr {$drain_y - $pa_d_half}]]um [snap [expr {$centre + 1.0}]]um [snap [expr {$drain_y + $pa_d_half}]]um
label PA_D c m7
set rf_y [expr {$mim_y + $mim_side / 2.0}]
rect m7 $x0 [expr {$rf_y - 10.0}] $x1 [expr {$rf_y + 10.0}]
box values [snap [expr {$centre - 1.0}]]um [snap [expr {$rf_y - 10.0}]]um [snap [expr {$centre + 1.0}]]um [snap [expr {$rf_y + 10.0}]]um
label RFOUT c m7

# VSS BAND
# TopMetal1 over both switches' source plates, under a TopMetal2 strap over the whole switch band,
# both labelled once at the middle of the row. Every cell returns its RF current through the two
# wide top metals, less than a quarter of an ohm from the port, because one thin bus along the row
# would leave the far cells with hundreds of ohms.
set band_y0 1e9
set band_y1 -1e9
foreach plate $ground_plates {
    set band_y0 [expr {min($band_y0, [lindex $plate 1])}]
    set band_y1 [expr {max($band_y1, [lindex $plate 3])}]
}
rect m6 $x0 $band_y0 $x1 $band_y1
foreach plate $ground_plates {
    lassign $plate gx0 gy0 gx1 gy1
    rect via5 [expr {$gx0 + 0.05}] [expr {max($gy0, $band_y0 + 0.35) + 0.05}] [expr {$gx1 - 0.05}] [expr {min($gy1, $band_y1 - 0.35) - 0.05}]
}
# The strap keeps 5 um from the PA_D strap, because the kit's layout rules (section 5.25,
# TopMetal2, rule TM2.bR) ask 5 um between TopMetal2 lines wider than 5 um over a run of more than
# 50 um. It keeps 9.5 um from the RFOUT strap.
set tm2_wide_space 5.0
set ground_y0 [expr {$drain_y + $pa_d_half + $tm2_wide_space}]
set ground_y1 [expr {$rf_y - 10.0 - 9.5}]
if {$ground_y1 - $ground_y0 < 5.0} {
    error "the VSS strap between the PA_D and RFOUT straps is narrower than 5 um"
}
rect m7 $x0 $ground_y0 $x1 $ground_y1
for {set slice $dummies} {$slice < $dummies + $cells} {incr slice} {
    rect via6 [expr {$slice * $pitch + 1.0}] [expr {$band_y0 + 0.5}] [expr {($slice + 1) * $pitch - 1.0}] [expr {$band_y1 - 0.5}]
}
box values [snap [expr {$centre - 1.0}]]um [snap $ground_y0]um [snap [expr {$centre + 1.0}]]um [snap $ground_y1]um
label VSS c m7

# DUMMY MIMS
# One at each end of the row and a row above it, both plates on VSS. Every unit faces the same
# switch band below, so only the ends and the top need dummies.
proc dummy {name x y} {
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $::output_mim l $::output_mim
    lassign [bounds $name] cx0 cy0
    select cell $name
    move e [snap [expr {$x - $cx0}]]um
    move n [snap [expr {$y - $cy0}]]um
    select clear
    lassign [bounds $name] cx0 cy0 cx1 cy1
    cut via6 [expr {($cx0 + $cx1) / 2.0}] [expr {($cy0 + $cy1) / 2.0}] 20.0
    return [list $cx0 $cy0 $cx1 $cy1]
}

# 10 um from the units, because the dummies' plates sit on VSS and a closer row couples RFOUT and
# every output plate to it
set top_y [expr {$mim_y + $mim_side + 10.0}]
for {set slice 0} {$slice < $slices} {incr slice} {
    dummy dummy_top_$slice [expr {$slice * $pitch + 1.0}] $top_y
}
set top_strap [expr {$top_y + $mim_side - 0.5}]
rect m5 1.0 $top_strap [expr {$width - $pitch + 1.0 + $mim_side}] [expr {$top_strap + 2.5}]
set top_centre [expr {$top_y + $mim_side / 2.0}]
rect m7 1.0 [expr {$top_centre - 10.0}] [expr {$width - $pitch + 1.0 + $mim_side}] [expr {$top_centre + 10.0}]
foreach {name slice} [list dummy_left 0 dummy_right [expr {$slices - 1}]] {
    set ox [expr {$slice * $pitch}]
    lassign [dummy $name [expr {$ox + 1.0}] $mim_y] cx0 cy0 cx1 cy1
    set centre [expr {($cx0 + $cx1) / 2.0}]
    rect m7 [expr {$centre - 10.0}] [expr {($cy0 + $cy1) / 2.0 - 10.0}] [expr {$centre + 10.0}] $top_centre
    set xv [expr {$ox + 35.0}]
    rect m5 $xv 3.0 [expr {$xv + 2.0}] [expr {$top_strap + 2.5}]
    rect m5 [expr {$cx1 - 1.0}] [expr {$cy0 + 5.0}] [expr {$xv + 1.0}] [expr {$cy0 + 7.0}]
    cut via4 [expr {$xv + 1.0}] [dict get $buses VSS]
}
set xv [expr {35.0 + 1.0}]
rect m6 [expr {$xv - 2.0}] [expr {$top_centre - 2.0}] [expr {$xv + 2.0}] [expr {$top_centre + 2.0}]
cut via6 $xv $top_centre 4.0
cut via5 $xv $top_centre 2.0
rect m5 $xv [expr {$top_centre - 2.0}] [expr {$xv + 1.0}] $top_strap

# PORTS AND OUTPUT
set order [list RFOUT PA_D]
for {set line 0} {$line < $cells} {incr line} {lappend order TH$line}
lappend order OFF VGATE VCAS VDRV VSS
set index 1
foreach net $order {
    findlabel $net
    port make $index
    incr index
}
select top cell
writeall force
gds write hulvar_array.gds
quit -noprompt
