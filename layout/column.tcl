# Column slice of heath-clamp, painted flat in um into build/layout/column.gds
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/column.tcl

drc off
set root [file normalize [file join [file dirname [info script]] ..]]
if {![info exists out]} { set out $root/build/layout }
file mkdir $out
file delete $out/column.gds

cellname create column
load column

# Slice pitch and bitcell height. Metal1 and Metal2 are local, and Metal2 also
# carries the bitlines down the slice. Metal3 runs across the slice (word lines,
# enables, bias and supply rails), so slices abut, and Metal4 runs down it.
# The pitch is set by the Metal4 trunks of the sense stage, up to 18 abreast
# at 0.41 um (Metal4 0.2 um wide and 0.21 um apart).
set pitch 8.0
set cx [expr {$pitch / 2}]
set cell_h 1.11

proc grid {v} { return [expr {round($v * 200) / 200.0}] }

proc add {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# shape list placed with its origin at (x0, y0), optionally mirrored in y
proc place {list x0 y0 {flip 0}} {
    foreach shape $list {
        lassign $shape layer x1 y1 x2 y2
        if {$flip} { set y1 [expr {-$y1}]; set y2 [expr {-$y2}] }
        add $layer [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]
    }
}

# a shape and its copy turned by 180 degrees about (0, h/2)
proc pair {h args} {
    set list {}
    foreach shape $args {
        lassign $shape layer x1 y1 x2 y2
        lappend list $shape [list $layer [expr {-$x2}] [expr {$h - $y2}] [expr {-$x1}] [expr {$h - $y1}]]
    }
    return $list
}

# via of 0.19 um centred on (x, y); Magic draws the cut 5 nm inside the area
proc via {layer x y} {
    add $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc label_port {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# MOS with vertical gates of length l over a horizontal diffusion of width w,
# left edge x and bottom y. columns has one entry per source or drain: c for a
# contacted one, - for a plain diffusion between two gates of a stack. Narrow
# devices get 0.3 um contact tabs, kept 0.07 um clear of the gates. Returns the
# x centres of the contact columns and of the gates.
proc mos {type x y w l columns} {
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set cont [expr {$type eq "n" ? "ndc" : "pdc"}]
    set gap [expr {$w < 0.3 ? 0.14 : 0.11}]
    set mid [expr {$y + $w / 2}]
    set last [expr {[llength $columns] - 1}]
    set pos $x
    set contacts {}
    set gates {}
    for {set i 0} {$i <= $last} {incr i} {
        set space 0.18
        if {[lindex $columns $i] eq "c"} {
            set left [expr {$i == 0 ? $x + 0.07 : $pos + $gap}]
            set xc [expr {$left + 0.08}]
            lappend contacts $xc
            if {$w < 0.3} {
                add $diff [expr {$xc - 0.15}] [expr {$mid - 0.15}] [expr {$xc + 0.15}] [expr {$mid + 0.15}]
                add $cont $left [expr {$mid - 0.08}] [expr {$left + 0.16}] [expr {$mid + 0.08}]
                add m1 $left [expr {$mid - 0.13}] [expr {$left + 0.16}] [expr {$mid + 0.13}]
            } else {
                add $cont $left [expr {$y + 0.07}] [expr {$left + 0.16}] [expr {$y + $w - 0.07}]
                add m1 $left [expr {$y + 0.02}] [expr {$left + 0.16}] [expr {$y + $w - 0.02}]
            }
            set pos [expr {$left + 0.16}]
            set space $gap
        }
        if {$i < $last} {
            set left [expr {$pos + $space}]
            lappend gates [expr {$left + $l / 2}]
            add poly $left [expr {$y - 0.18}] [expr {$left + $l}] [expr {$y + $w + 0.18}]
            set pos [expr {$left + $l}]
        }
    }
    add $diff $x $y [expr {$pos + 0.07}] [expr {$y + $w}]
    return [list $contacts $gates]
}

# poly contact centred on (x, y), on a 0.3 um poly pad
proc gate_contact {x y} {
    add poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    add pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# landing pads for a via of the given layer, vertical (v) or horizontal (h)
proc pad {layer x y {dir v}} {
    lassign [dict get {m1 {0.13 0.195} m2 {0.15 0.24} m3 {0.15 0.24} m4 {0.15 0.24}} $layer] a b
    if {$dir eq "h"} { lassign [list $b $a] a b }
    add $layer [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
}

# bitcell
# A thin cell: pass gate and pull-down share a vertical N stripe on each side,
# the two pull-ups sit in the middle N-well, and the right half is the left
# half turned by 180 degrees. Rows alternate in y, so the bitline, supply and
# VSS contacts on the row boundaries are shared. The word line is split in
# poly and joined on Metal3 at mid height.
set h $cell_h
set bitcell [pair $h \
    {ndiff -1.75 -0.15 -1.6 0.42} \
    {ndiff -1.825 -0.15 -1.525 0.15} \
    [list ndiff -1.75 0.42 -1.35 [expr {$h + 0.15}]] \
    [list pdiff -0.655 0.39 -0.505 [expr {$h + 0.15}]] \
    {pdiff -0.73 0.39 -0.43 0.69} \
    [list pdiff -0.73 [expr {$h - 0.15}] -0.43 [expr {$h + 0.15}]] \
    {poly -2.58 0.22 -1.42 0.35} \
    {poly -2.58 0.135 -2.28 0.435} \
    {poly -1.93 0.76 0.32 0.89} \
    {poly 0.02 0.675 0.32 0.975} \
    {ndc -1.755 -0.08 -1.595 0.08} \
    {ndc -1.63 0.49 -1.47 0.65} \
    [list ndc -1.63 [expr {$h - 0.08}] -1.47 [expr {$h + 0.08}]] \
    {pdc -0.66 0.46 -0.5 0.62} \
    [list pdc -0.66 [expr {$h - 0.08}] -0.5 [expr {$h + 0.08}]] \
    {pc -2.51 0.205 -2.35 0.365} \
    {pc 0.09 0.745 0.25 0.905} \
    {m1 -2.105 -0.175 -1.595 0.175} \
    {m1 -1.68 0.46 -0.09 0.65} \
    {m1 0.09 0.46 0.25 0.955} \
    [list m1 -1.68 [expr {$h - 0.175}] -1.42 [expr {$h + 0.175}]] \
    [list m1 -0.71 [expr {$h - 0.175}] -0.45 [expr {$h + 0.175}]] \
    {m1 -2.56 0.11 -2.3 0.46} \
    {via1 -2.06 -0.1 -1.86 0.1} \
    [list via1 -1.65 [expr {$h - 0.1}] -1.45 [expr {$h + 0.1}]] \
    [list via1 -0.68 [expr {$h - 0.1}] -0.48 [expr {$h + 0.1}]] \
    {via1 -2.53 0.185 -2.33 0.385} \
    [list m2 -2.06 0 -1.86 $h] \
    [list m2 -1.65 0 -1.45 $h] \
    [list m2 -0.68 0 -0.48 $h] \
    {m2 -2.59 0.135 -2.27 0.705} \
    {via2 -2.53 0.455 -2.33 0.655} \
    [list m3 [expr {-$pitch / 2}] 0.45 [expr {$pitch / 2}] 0.66] \
    [list nwell -1.04 0 1.04 $h]]

# tie row below a row boundary at y = 0: substrate ties under the VSS lines,
# N-well ties under the VDD lines, and a VDD and a VSS rail across the slice
set tie_h 1.4
set tie_row {}
foreach side {-1 1} {
    foreach {layer x1 y1 x2 y2} {
        psd 1.3 -0.9 1.8 -0.4     psc 1.47 -0.73 1.63 -0.57   m1 1.42 -0.825 1.68 -0.475
        via1 1.45 -0.75 1.65 -0.55  m2 1.45 -1.36 1.65 0          via2 1.45 -1.31 1.65 -1.11
        nsc 0.5 -0.73 0.66 -0.57  m1 0.45 -0.825 0.71 -0.475    via1 0.48 -0.75 0.68 -0.55
        via2 0.48 -0.75 0.68 -0.55  m2 0.48 -0.85 0.68 0          m2 1.86 -0.15 2.06 0
    } {
        lappend tie_row [list $layer [expr {$side * $x1}] $y1 [expr {$side * $x2}] $y2]
    }
}
lappend tie_row {nsd -0.76 -0.9 0.76 -0.4} [list nwell -1.04 -$tie_h 1.04 0] \
    [list m3 [expr {-$pitch / 2}] -0.8 [expr {$pitch / 2}] -0.5] \
    [list m3 [expr {-$pitch / 2}] -1.36 [expr {$pitch / 2}] -1.06]

# array with a tie row at each end
proc array {y0} {
    global bitcell tie_row cx h tie_h
    place $tie_row $cx $y0
    for {set row 0} {$row < 16} {incr row} {
        if {$row % 2} {
            place $bitcell $cx [expr {$y0 + ($row + 1) * $h}] 1
        } else {
            place $bitcell $cx [expr {$y0 + $row * $h}]
        }
    }
    place $tie_row $cx [expr {$y0 + 16 * $h}] 1
    return [expr {$y0 + 16 * $h + $tie_h}]
}

# write driver and precharge
# The write driver is one N stack under the bitlines, BL pull-down on the left
# and BLB on the right, with the DL inverter beside BLB. Its P device sits in
# the precharge well, so the inverter gate runs up through the enable rails.
# The precharge is one P strip: clamp switch, equaliser and clamp switch in a
# row (the equaliser is the 0.15 um neck between the bitline columns), with the
# PRE dummies beside it under their bitline jogs.
proc periphery {y0} {
    global cx pitch tie_h
    set ys [expr {$y0 + 1.9}]
    set ya [expr {$ys + 2.6}]
    set top [expr {$ya + 2.52}]
    set array_y [expr {$top + $tie_h}]
    set xi [expr {$cx + 2.75}]

    # write driver stack: BL, WDE, DL_N, VSS, DL, WDE, BLB
    mos n [expr {$cx - 0.97}] $ys 0.6 0.13 {c - c - c}
    foreach x [list [expr {$cx - 0.63}] [expr {$cx + 0.5}]] {
        add poly $x [expr {$ys + 0.78}] [expr {$x + 0.13}] [expr {$ys + 0.96}]
    }
    add poly [expr {$cx - 0.63}] [expr {$ys + 0.96}] [expr {$cx + 0.63}] [expr {$ys + 1.26}]
    add pc [expr {$cx - 0.56}] [expr {$ys + 1.03}] [expr {$cx + 0.56}] [expr {$ys + 1.19}]
    add m1 [expr {$cx - 0.61}] [expr {$ys + 1.03}] [expr {$cx + 0.61}] [expr {$ys + 1.19}]
    add m1 [expr {$cx - 0.13}] [expr {$ys + 1.05}] [expr {$cx + 0.13}] [expr {$ys + 1.44}]
    via via1 $cx [expr {$ys + 1.245}]
    pad m2 $cx [expr {$ys + 1.245}]
    via via2 $cx [expr {$ys + 1.245}]
    add m3 0 [expr {$ys + 1.14}] $pitch [expr {$ys + 1.35}]
    foreach x [list [expr {$cx - 0.255}] [expr {$cx + 0.255}]] {
        add poly [expr {$x - 0.065}] [expr {$ys - 0.51}] [expr {$x + 0.065}] [expr {$ys - 0.18}]
        gate_contact $x [expr {$ys - 0.51}]
        pad m1 $x [expr {$ys - 0.51}]
        via via1 $x [expr {$ys - 0.51}]
    }
    foreach x [list [expr {$cx - 0.82}] $cx [expr {$cx + 0.82}]] {
        add m1 [expr {$x - 0.13}] [expr {$ys + 0.02}] [expr {$x + 0.13}] [expr {$ys + 0.58}]
        via via1 $x [expr {$ys + 0.3}]
    }
    add m2 [expr {$cx - 2.06}] [expr {$ys + 0.2}] [expr {$cx - 0.67}] [expr {$ys + 0.4}]
    add m2 [expr {$cx + 0.67}] [expr {$ys + 0.2}] [expr {$cx + 2.06}] [expr {$ys + 0.4}]
    pad m2 $cx [expr {$ys + 0.3}]
    via via2 $cx [expr {$ys + 0.3}]
    add m3 0 [expr {$ys + 0.195}] $pitch [expr {$ys + 0.405}]

    # DL inverter
    mos n [expr {$xi - 0.435}] [expr {$ys + 0.225}] 0.15 0.13 {c c}
    mos p [expr {$xi - 0.405}] [expr {$ya + 0.5}] 0.3 0.13 {c c}
    add poly [expr {$xi - 0.065}] [expr {$ys - 1.3}] [expr {$xi + 0.065}] [expr {$ya + 0.98}]
    gate_contact $xi [expr {$ys - 1.3}]
    pad m1 $xi [expr {$ys - 1.3}]
    via via1 $xi [expr {$ys - 1.3}]
    pad m2 $xi [expr {$ys - 1.3}]
    via via2 $xi [expr {$ys - 1.3}]
    pad m1 [expr {$xi - 0.285}] [expr {$ys + 0.3}]
    via via1 [expr {$xi - 0.285}] [expr {$ys + 0.3}]
    pad m2 [expr {$xi - 0.285}] [expr {$ys + 0.3}]
    via via2 [expr {$xi - 0.285}] [expr {$ys + 0.3}]
    add m1 [expr {$xi + 0.205}] [expr {$ys - 0.705}] [expr {$xi + 0.365}] [expr {$ya + 0.78}]
    pad m1 [expr {$xi + 0.285}] [expr {$ys - 0.51}]
    via via1 [expr {$xi + 0.285}] [expr {$ys - 0.51}]
    pad m2 [expr {$xi + 0.285}] [expr {$ys - 0.51}]
    via via2 [expr {$xi + 0.285}] [expr {$ys - 0.51}]
    pad m1 [expr {$xi - 0.255}] [expr {$ya + 0.65}]
    via via1 [expr {$xi - 0.255}] [expr {$ya + 0.65}]
    add m2 [expr {$xi - 0.355}] [expr {$ya + 0.5}] [expr {$xi - 0.155}] [expr {$array_y - 0.5}]
    via via2 [expr {$xi - 0.255}] [expr {$array_y - 0.65}]

    # DL and DL_N on Metal3, DL from Metal4
    pad m2 [expr {$cx - 0.255}] [expr {$ys - 0.51}]
    via via2 [expr {$cx - 0.255}] [expr {$ys - 0.51}]
    add m3 [expr {$cx - 0.41}] [expr {$ys - 0.615}] [expr {$xi + 0.435}] [expr {$ys - 0.405}]
    add m2 [expr {$cx + 0.155}] [expr {$ys - 1.45}] [expr {$cx + 0.355}] [expr {$ys - 0.36}]
    via via2 [expr {$cx + 0.255}] [expr {$ys - 1.3}]
    add m3 [expr {$cx + 0.1}] [expr {$ys - 1.405}] [expr {$xi + 0.15}] [expr {$ys - 1.195}]
    via via3 [expr {$cx + 1.2}] [expr {$ys - 1.3}]
    add m4 [expr {$cx + 1.1}] $y0 [expr {$cx + 1.3}] [expr {$ys - 1.15}]

    # precharge strip: VCLAMP, PRE_N, BL, equaliser, BLB, PRE_N, VCLAMP
    set x0 [expr {$cx - 0.945}]
    mos p $x0 $ya 1.0 0.13 {c c}
    mos p [expr {$x0 + 1.08}] $ya 1.0 0.13 {c c}
    add pdiff [expr {$x0 + 0.74}] $ya [expr {$x0 + 1.15}] [expr {$ya + 0.15}]
    add poly [expr {$x0 + 0.88}] [expr {$ya - 0.39}] [expr {$x0 + 1.01}] [expr {$ya + 0.33}]
    add poly [expr {$x0 + 0.34}] [expr {$ya - 0.39}] [expr {$x0 + 1.55}] [expr {$ya - 0.09}]
    add pc [expr {$x0 + 0.41}] [expr {$ya - 0.32}] [expr {$x0 + 1.48}] [expr {$ya - 0.16}]
    add m1 [expr {$x0 + 0.36}] [expr {$ya - 0.32}] [expr {$x0 + 1.53}] [expr {$ya - 0.16}]
    pad m1 $cx [expr {$ya - 0.4}]
    via via1 $cx [expr {$ya - 0.4}]
    pad m2 $cx [expr {$ya - 0.4}]
    via via2 $cx [expr {$ya - 0.4}]
    add m3 0 [expr {$ya - 0.505}] $pitch [expr {$ya - 0.295}]
    foreach x [list [expr {$x0 + 0.15}] [expr {$x0 + 1.74}]] {
        add m1 [expr {$x - 0.13}] [expr {$ya + 0.02}] [expr {$x + 0.13}] [expr {$ya + 0.98}]
        via via1 $x [expr {$ya + 0.22}]
        pad m2 $x [expr {$ya + 0.22}]
        via via2 $x [expr {$ya + 0.22}]
    }
    add m3 0 [expr {$ya + 0.115}] $pitch [expr {$ya + 0.325}]
    foreach x [list [expr {$x0 + 0.66}] [expr {$x0 + 1.23}]] {
        add m1 [expr {$x - 0.13}] [expr {$ya + 0.02}] [expr {$x + 0.13}] [expr {$ya + 0.98}]
        via via1 $x [expr {$ya + 0.8}]
    }
    add m2 [expr {$cx - 2.06}] [expr {$ya + 0.7}] [expr {$x0 + 0.81}] [expr {$ya + 0.9}]
    add m2 [expr {$x0 + 1.08}] [expr {$ya + 0.7}] [expr {$cx + 2.06}] [expr {$ya + 0.9}]

    # PRE dummies, each with both ends on its bitline
    foreach side {-1 1} {
        mos p [expr {$side > 0 ? $cx + 1.155 : $cx - 1.965}] [expr {$ya + 0.4}] 0.6 0.13 {c c}
        foreach x {1.305 1.815} {
            set x [expr {$cx + $side * $x}]
            add m1 [expr {$x - 0.13}] [expr {$ya + 0.42}] [expr {$x + 0.13}] [expr {$ya + 0.98}]
            via via1 $x [expr {$ya + 0.8}]
        }
        set x [expr {$cx + $side * 1.56}]
        gate_contact $x [expr {$ya + 0.16}]
        add m1 [expr {$cx + $side * 1.69}] [expr {$ya - 0.15}] [expr {$cx + $side * 1.25}] [expr {$ya + 0.24}]
        set x [expr {$cx + $side * 1.4}]
        via via1 $x [expr {$ya + 0.045}]
        add m2 [expr {$x - 0.1}] [expr {$ya - 1.05}] [expr {$x + 0.1}] [expr {$ya + 0.195}]
        via via2 $x [expr {$ya - 0.9}]
    }
    add m3 0 [expr {$ya - 1.005}] $pitch [expr {$ya - 0.795}]
    add nwell [expr {$cx - 2.3}] [expr {$ya - 0.31}] [expr {$cx + 3.47}] $top
    return [dict create top $top ys $ys ya $ya]
}

# sense stage and latch rows
# A row is a line of devices whose diffusions start at one y. Every gate drops
# on Metal2 to a Metal3 track of its net in the channel under the row, and every
# source, drain and tie rises to a track in the channel over it. A net that
# appears in more than one channel is joined by a Metal4 trunk at trunk_x.
set track_pitch 0.45
set rails {SE SE_N SAE VBN VBP VBC VCLAMP VDD VSS}
set tracks {}
set extblock {}

# M2 from a via1 at (x, y) to the Metal3 track of net at ty
proc terminal {net x y ty} {
    global tracks
    via via1 $x $y
    add m2 [expr {$x - 0.1}] [expr {min($y, $ty) - 0.15}] [expr {$x + 0.1}] [expr {max($y, $ty) + 0.15}]
    via via2 $x $ty
    dict lappend tracks [list $ty $net] $x
}

proc unique {list} {
    set out {}
    foreach item $list { if {$item ni $out} { lappend out $item } }
    return $out
}

# devices: {n|p w l nets} with nets alternating diffusion and gate from the
# left, {tie}, and {res w l nets} for an rppd standing upright, nets bottom first
proc row {kind devices} {
    global cursor track_pitch pitch extblock
    set below {}
    set above {}
    set height 0.5
    foreach device $devices {
        set nets [lindex $device end]
        switch [lindex $device 0] {
            n - p {
                foreach {diff gate} $nets { lappend above $diff; lappend below $gate }
                set below [lrange $below 0 end-1]
                set height [expr {max($height, [lindex $device 1])}]
            }
            tie { lappend above [expr {$kind eq "p" ? "VDD" : "VSS"}] }
            res {
                lappend below [lindex $nets 0]
                lappend above [lindex $nets 1]
                set height [expr {max($height, [lindex $device 2] + 0.43)}]
            }
        }
    }
    set below [unique $below]
    set above [unique $above]
    set low {}
    foreach net $below {
        dict set low $net [expr {$cursor + 0.3 + [dict size $low] * $track_pitch}]
    }
    set y [expr {$cursor + 0.3 + max([llength $below] - 1, 0) * $track_pitch + 1.0}]
    set high {}
    foreach net $above {
        dict set high $net [expr {$y + $height + 0.5 + [dict size $high] * $track_pitch}]
    }
    set cursor [expr {$y + $height + 0.5 + max([llength $above] - 1, 0) * $track_pitch + 0.5}]

    set x 0.4
    foreach device $devices {
        switch [lindex $device 0] {
            n - p {
                lassign $device type w l nets
                set columns [lrepeat [expr {([llength $nets] + 1) / 2}] c]
                lassign [mos $type $x $y $w $l $columns] contacts gates
                set top [expr {$y + $w - 0.1}]
                foreach xc $contacts {net gate} $nets {
                    pad m1 $xc $top
                    terminal $net $xc $top [dict get $high $net]
                }
                foreach xg $gates net [lmap {diff gate} $nets {set gate}] {
                    if {$xg eq ""} { continue }
                    set neck [expr {min($l, 0.3) / 2}]
                    add poly [expr {$xg - $neck}] [expr {$y - 0.5}] [expr {$xg + $neck}] [expr {$y - 0.17}]
                    gate_contact $xg [expr {$y - 0.5}]
                    pad m1 $xg [expr {$y - 0.5}]
                    terminal $net $xg [expr {$y - 0.5}] [dict get $low $net]
                }
                set x [expr {[lindex $contacts end] + 0.45}]
            }
            tie {
                set diff [expr {$kind eq "p" ? "nsd" : "psd"}]
                set cont [expr {$kind eq "p" ? "nsc" : "psc"}]
                set net [expr {$kind eq "p" ? "VDD" : "VSS"}]
                set xc [expr {$x + 0.25}]
                add $diff $x $y [expr {$x + 0.5}] [expr {$y + 0.5}]
                add $cont [expr {$xc - 0.08}] [expr {$y + 0.17}] [expr {$xc + 0.08}] [expr {$y + 0.33}]
                pad m1 $xc [expr {$y + 0.25}]
                terminal $net $xc [expr {$y + 0.25}] [dict get $high $net]
                set x [expr {$x + 0.8}]
            }
            res {
                lassign $device what w l nets
                set x [expr {$x + 0.3}]
                set xc [expr {$x + $w / 2}]
                add pres $x $y [expr {$x + $w}] [expr {$y + $l}]
                foreach {yend dir net} [list $y -1 [lindex $nets 0] [expr {$y + $l}] 1 [lindex $nets 1]] {
                    add poly $x $yend [expr {$x + $w}] [expr {$yend + $dir * 0.43}]
                    add pc [expr {$xc - 0.18}] [expr {$yend + $dir * 0.2}] [expr {$xc + 0.18}] [expr {$yend + $dir * 0.36}]
                    add m1 $x [expr {$yend + $dir * 0.13}] [expr {$x + $w}] [expr {$yend + $dir * 0.43}]
                    set ty [dict get [expr {$dir < 0 ? $low : $high}] $net]
                    terminal $net $xc [expr {$yend + $dir * 0.28}] $ty
                }
                lappend extblock [expr {$x - 0.18}] [expr {$y - 0.61}] [expr {$x + $w + 0.18}] [expr {$y + $l + 0.61}]
                set x [expr {$x + $w + 0.5}]
            }
        }
    }
    if {$x > $pitch - 0.1} { puts "row at y = $y is too wide" }
    if {$kind eq "p"} { add nwell 0 [expr {$y - 0.31}] $pitch [expr {$y + $height + 0.31}] }
    return $y
}

# MIM capacitor of the given width (across the slice) and height with its
# bottom plate at y, and the top plate brought up to a Metal5 island over it.
# Via4 may not touch the bottom plate under the MIM (MIM.i), so the plate gets
# a strip below for its vias. Returns the via points of both nets for their
# trunks.
proc mim {width height y top bottom} {
    global cx
    set width [expr {double($width)}]
    set height [expr {double($height)}]
    set edge [expr {$width / 2 + 0.6}]
    if {$edge > $cx - 0.15} { error "MIM of $width um does not fit the pitch with its Metal5 frame" }
    set island [expr {$y + $height + 1.8}]
    add m5 [expr {$cx - $edge}] [expr {$y - 1.0}] [expr {$cx + $edge}] [expr {$y + $height + 1.2}]
    add mimcap [expr {$cx - $width / 2}] [expr {$y + 0.6}] [expr {$cx + $width / 2}] [expr {$y + $height + 0.6}]
    add mimcc [expr {$cx - $width / 2 + 0.4}] [expr {$y + 1.0}] [expr {$cx + $width / 2 - 0.4}] [expr {$y + $height + 0.2}]
    add m6 [expr {$cx - $width / 2 + 0.2}] [expr {$y + 0.8}] [expr {$cx + $width / 2 - 0.2}] [expr {$y + $height + 0.4}]
    add m5 [expr {$cx - 3.2}] $island [expr {$cx + 3.2}] [expr {$island + 2.0}]
    add via5 [expr {$cx - 0.5}] [expr {$island + 0.5}] [expr {$cx + 0.5}] [expr {$island + 1.5}]
    add m6 [expr {$cx - 1.0}] [expr {$y + $height}] [expr {$cx + 1.0}] [expr {$island + 2.0}]
    return [list $top [expr {$island + 1.0}] via4 $bottom [expr {$y - 0.5}] via4]
}

# device sizes, w and l in um, from the sense_stage and sense_latch schematics
# (the B side of the sense stage has the sizes of the A side, and CC is read
# from the schematic below)
set sizes {
    MF {16 0.26}  MM {16 0.26}  MC {8 0.13}  M3 {4 0.13}  M4 {4 0.13}
    M1 {2 0.5}  M2 {2 0.5}  MTS {2 0.13}  MT {12 1}  MBS {1 0.13}  MB {8 2}
    MPN {4 0.13}  MXN {4 0.13}  MPP {4 0.13}  MXP {4 0.13}  MCS {2 0.13}
    MCP {0.3 0.13}  MSW {16 0.13}  MSL {6 0.13}  MIP {6 0.13}  MIN {3 0.13}
    MSP {3 0.13}  MSN {1.5 0.13}  MRPA {3 0.13}  MRNA {1 0.13}
    MBV {1.5 0.13}  MTV {0.5 0.13}
    RZ {0.5 12}
    MI1P {2 0.13}  MI1N {1 0.13}  MRP1 {2 0.13}  MRN1 {1 0.13}
    MHP1 {1 0.13}  MHN1 {2 0.13}  MEP {1.2 0.13}  MEN {0.6 0.13}
    MRS1 {0.6 0.13}  MNA {1.5 0.4}  MPA {1 0.26}  MPH {2 0.13}  MO1P {2 0.13}
    MO1N {1 0.13}  MDP {2 0.13}  MDN {1 0.13}  MK1P {0.3 0.13}
    MK1N {0.3 0.13}  MOP {2.4 0.13}  MON {1.2 0.13}
    M6 {6 0.13}  M8 {3 0.13}
}

# The Miller capacitors are drawn as the schematic gives them, w across the
# slice and l along it, which is how Magic extracts a cap_cmim.
set file [open $root/xschem/sense_stage.sch]
set text [read $file]
close $file
if {![regexp {name=CC w=([0-9.]+)u l=([0-9.]+)u} $text -> width length]} {
    error "no CC in xschem/sense_stage.sch"
}
dict set sizes CC [list $width $length]

# finger width and length of a device drawn as count fingers
proc finger {name {count 1}} {
    global sizes
    lassign [dict get $sizes $name] w l
    return [list [expr {double($w) / $count}] $l]
}

# slice, from the bottom edge up: latch, cascodes, local enables, bleeds, then
# the clamp-loop rows (tails and nulling resistors, bleed switches, Miller
# switches, amplifiers, parks, loads, feed and mirror group), the source
# switches, the precharge hold switches, periphery and array. The loop rows sit
# together under the periphery, so that the bitline, feed gate and diode node
# trunks span the loop rows only.
set bottom 0
set cursor [expr {$bottom + 0.3}]

# latch comparator with the regenerative pair as ABBA, SAE delay chain and
# output latch
row p [list \
    [list p {*}[finger MO1P] {VDD INB OA HDR_N QS}] \
    [list p {*}[finger MK1P] {VDD Q KA EN QS}] \
    [list p {*}[finger MDP] {DM IN VDD}] \
    [list p {*}[finger MOP] {Q QS VDD}] {tie}]
row n [list \
    [list n {*}[finger MO1N] {QS EN OB INB VSS}] \
    [list n {*}[finger MK1N] {QS HDR_N KB Q VSS}] \
    [list n {*}[finger MON] {Q QS VSS}] {tie}]
row n [list \
    [list n {*}[finger MHN1] {HDR_N SAE HM SAE_D VSS}] \
    [list n {*}[finger MRN1] {VSS SAE RST SAE_D VSS}] \
    [list n {*}[finger MEN] {EN HDR_N VSS}] \
    [list n {*}[finger MDN] {DM IN VSS}] {tie}]
row p [list \
    [list p {*}[finger MI1P] {SAE_N SAE VDD SAE_N SD1}] \
    [list p {*}[finger MI1P] {SD2 SD1 VDD SD2 SAE_D}] \
    [list p {*}[finger MRP1] {VDD SAE RM SAE_D RST}] \
    [list p {*}[finger MEP] {EN HDR_N VDD}] {tie}]
row n [list \
    [list n {*}[finger MRS1] {VSS RST IN SD2 INB RST VSS}] \
    [list n {*}[finger MI1N] {SAE_N SAE VSS SAE_N SD1}] \
    [list n {*}[finger MI1N] {SD2 SD1 VSS SD2 SAE_D}] {tie}]
row n [list [list n {*}[finger MNA 2] {IN INB VSS IN INB IN VSS INB IN}] {tie}]
row p [list \
    [list p {*}[finger MHP1] {VDD SAE HDR_N SAE_D VDD}] \
    [list p {*}[finger MPA] {IN INB PS IN INB}] \
    [list p {*}[finger MPH] {PS HDR_N VDD}] {tie}]

# cascodes
row p [list [list p {*}[finger MC 2] {MD VBC IN VBC MD}] [list p {*}[finger MC 2] {MDB VBC INB VBC MDB}] {tie}]

# local enables: START, PARK, PRIME and SEL_N
# The START and PARK inverters share one diffusion of each kind, and the NOR's
# series and parallel pairs are one stack each, so MKP, MKN, MRPB and MRNB are
# drawn at the sizes of MSP, MSN, MRPA and MRNA, which equal them.
row n [list \
    [list n {*}[finger MSN] {PARK SE VSS SE_N START}] \
    [list n {*}[finger MIN 2] {SEL_N START VSS START SEL_N}] \
    [list n {*}[finger MRNA] {PRIME SE_N VSS SE PRIME}] {tie}]
row p [list \
    [list p {*}[finger MSP] {PARK SE VDD SE_N START}] \
    [list p {*}[finger MIP 2] {SEL_N START VDD START SEL_N}] \
    [list p {*}[finger MRPA] {VDD SE_N PRIME_S SE PRIME}] {tie}]

# bleeds
row n [list \
    [list n {*}[finger MB] {VSS VBN BD}] \
    [list n {*}[finger MB] {VSS VBN BDB}] {tie}]

# tails and nulling resistors, FG and FGB at the top of the resistors. The
# Miller capacitors lie over this row and the rows above it, placed so that
# their plate trunks leave a Metal4 slot free where the loop trunks crowd.
set tall [row n [list \
    [list n {*}[finger MT] {VSS VBN TD}] \
    [list n {*}[finger MT] {VSS VBN TDB}] \
    [list res {*}[finger RZ] {CN FG}] \
    [list res {*}[finger RZ] {CNB FGB}] {tie}]]
lassign [dict get $sizes CC] width height
set ends [mim $width $height [expr {$tall - 6.0}] CT CN]
lappend ends {*}[mim $width $height [expr {$tall + $height + 1.0}] CTB CNB]

# bleed switches and bleed primers
row n [list \
    [list n {*}[finger MBS] {BL START BD}] \
    [list n {*}[finger MBV] {BD PRIME VDD}] \
    [list n {*}[finger MBV] {VDD PRIME BDB}] \
    [list n {*}[finger MBS] {BDB START BLB}] {tie}]

# Miller switches
row p [list \
    [list p {*}[finger MCS] {BL SE_N CT}] \
    [list p {*}[finger MCS] {BLB SE_N CTB}] \
    [list p {*}[finger MCP] {CT SE VCLAMP}] \
    [list p {*}[finger MCP] {CTB SE VCLAMP}] {tie}]

# amplifier input pairs, interdigitated, tail switches and tail primers
row n [list \
    [list n {*}[finger M1 2] {X BL TN VCLAMP FG VCLAMP TN BL X}] \
    [list n {*}[finger MTS] {TN START TD}] \
    [list n {*}[finger MTV] {TD PRIME VDD}] {tie}]
row n [list \
    [list n {*}[finger M1 2] {XB BLB TNB VCLAMP FGB VCLAMP TNB BLB XB}] \
    [list n {*}[finger MTS] {TNB START TDB}] \
    [list n {*}[finger MTV] {TDB PRIME VDD}] {tie}]

# parking switches
row n [list \
    [list n {*}[finger MPN] {FG PARK VBP PARK X}] \
    [list n {*}[finger MPN] {FGB PARK VBP PARK XB}] {tie}]
row p [list \
    [list p {*}[finger MPP] {FG SE VBP SE X}] \
    [list p {*}[finger MPP] {FGB SE VBP SE XB}] {tie}]

# loads
row p [list [list p {*}[finger M3] {X X LS X FG}] [list p {*}[finger M3] {FGB XB LS XB XB}] {tie}]

# feed and mirror group: rows AABB, DDCC, CCDD, BBAA, each with a dummy at
# both ends, so all four devices have their centroid at the middle of the
# group. The dummies have gate, source and drain on one net, so LVS drops them.
row p [list [list p {*}[finger MF 4] {FS FS FS FG BL FG FS FG MD FG FS FS FS}] {tie}]
row p [list [list p {*}[finger MF 4] {FSB FSB FSB FGB MDB FGB FSB FGB BLB FGB FSB FSB FSB}] {tie}]
row p [list [list p {*}[finger MF 4] {FSB FSB FSB FGB BLB FGB FSB FGB MDB FGB FSB FSB FSB}] {tie}]
row p [list [list p {*}[finger MF 4] {FS FS FS FG MD FG FS FG BL FG FS FS FS}] {tie}]

# source switches, over the feed group so that FS and FSB stay short
row p [list \
    [list p {*}[finger MSW 4] {VDD SE_N FS SE_N VDD SE_N FS SE_N VDD SE_N FSB SE_N VDD SE_N FSB SE_N VDD}] \
    [list p {*}[finger MSL 2] {VDD SEL_N LS SEL_N VDD}] {tie}]

# precharge hold switches and their dummies, on the precharge gates, under
# the periphery so that their bitline and gate trunks stay short
row p [list \
    [list p {*}[finger M6 2] {VCLAMP PRE_N BL PRE_N VCLAMP}] \
    [list p {*}[finger M6 2] {VCLAMP PRE_N BLB PRE_N VCLAMP}] \
    [list p {*}[finger M8] {BL PRE BL}] \
    [list p {*}[finger M8] {BLB PRE BLB}] {tie}]

# periphery and array
set junction [expr {$cursor + 0.1}]
set y0 [expr {$cursor + 0.6}]
set levels [periphery $y0]
set array_y [expr {[dict get $levels top] + $tie_h}]
set top [array $array_y]
set ys [dict get $levels ys]
set ya [dict get $levels ya]

# supply straps on Metal4 down the left edge
add m4 0.2 [expr {$ys + 0.15}] 0.9 [expr {$array_y - 1.06}]
foreach y [list [expr {$ys + 0.3}] [expr {$array_y - 1.21}]] {
    foreach x {0.345 0.755} { via via3 $x $y }
}

# bitlines from the sense stage into the array
foreach x [list [expr {$cx - 1.96}] [expr {$cx + 1.96}]] {
    add m2 [expr {$x - 0.1}] [expr {$junction - 0.15}] [expr {$x + 0.1}] $array_y
    via via2 $x $junction
    pad m3 $x $junction h
}
lappend ends BL $junction via3 BLB $junction via3 VCLAMP [expr {$ya + 0.22}] via3 \
    PRE_N [expr {$ya - 0.4}] via3 PRE [expr {$ya - 0.9}] via3 \
    VDD [expr {$array_y - 0.65}] via3 VSS [expr {$ys + 0.3}] -

# trunks, each from its lowest track to its highest, with the Metal4 to
# Metal5 vias of the capacitor plates. SE_N has the x beside the right edge,
# which the capacitor islands do not reach, so no plate net may move there.
# The x of each trunk was picked with a scratch search, not kept here, that
# weighed the run of BL, BLB, FG, FGB, X, XB, IN and INB beside the enables,
# tails and latch nets, whose edges kick the lines at the start of a read
# (supplies, biases, feed sources and bleed drains counted as quiet); the
# table was then checked by extraction (loop, one-column read and return
# from standby at every corner). Trunks that reach the periphery keep clear
# of the left strap and of DL.
set trunk_x {
    VSS 0.4 HDR_N 0.81 SEL_N 0.81 DM 1.22 SD2 1.22 PRIME 1.22 VBP 1.22
    QS 1.63 SAE 1.63 MDB 1.63 EN 2.04 VBN 2.04 BL 2.04 SD1 2.45 CT 2.45
    VCLAMP 2.45 SAE_N 2.86 MD 2.86 TDB 3.27 IN 3.68 SE 3.68 PRE 3.68
    PARK 4.09 LS 4.09 RST 4.5 START 4.5 XB 4.5 FS 4.5 PRE_N 4.5 Q 5.14
    SAE_D 5.14 BDB 5.14 CTB 5.14 X 5.14 CNB 5.55 FGB 5.55 BD 5.96 BLB 5.96
    INB 6.37 CN 6.37 TD 6.37 FSB 6.37 FG 6.78 VDD 7.19 SE_N 7.6
}
set channels {}
dict for {key xs} $tracks { dict lappend channels [lindex $key 1] [lindex $key 0] }
dict for {net ys_net} $channels {
    if {[llength $ys_net] > 1 && ![dict exists $trunk_x $net]} {
        puts "trunk needed: $net [tcl::mathfunc::min {*}$ys_net] [tcl::mathfunc::max {*}$ys_net]"
    }
}
set spans {}
dict for {net x} $trunk_x {
    set span {}
    dict for {key xs} $tracks {
        if {[lindex $key 1] ne $net} { continue }
        set y [lindex $key 0]
        lappend span $y
        dict lappend tracks $key $x
        via via3 $x $y
    }
    foreach {name y layer} $ends {
        if {$name ne $net} { continue }
        lappend span $y
        if {$layer ne "-"} { via $layer $x $y }
    }
    set low [tcl::mathfunc::min {*}$span]
    set high [tcl::mathfunc::max {*}$span]
    if {[dict exists $spans $x]} {
        foreach {other other_low other_high} [dict get $spans $x] {
            if {$other_low < $high + 0.6 && $low < $other_high + 0.6} {
                puts "trunks overlap: $net and $other at x = $x"
            }
        }
    }
    dict lappend spans $x $net $low $high
    add m4 [expr {$x - 0.1}] [expr {$low - 0.15}] [expr {$x + 0.1}] [expr {$high + 0.15}]
}

# tracks, rails across the whole slice
dict for {key xs} $tracks {
    lassign $key y net
    if {$net in $rails} {
        add m3 0 [expr {$y - 0.105}] $pitch [expr {$y + 0.105}]
    } else {
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $x1 + 0.7)}]
        add m3 $x1 [expr {$y - 0.105}] $x2 [expr {$y + 0.105}]
    }
}

# Magic keeps the first box of a mask hint only, so one box covers both resistors.
set x1 [tcl::mathfunc::min {*}[lmap {a b c d} $extblock {set a}]]
set x2 [tcl::mathfunc::max {*}[lmap {a b c d} $extblock {set c}]]
property MASKHINTS_EXTBLOCK [list $x1 [lindex $extblock 1] $x2 [lindex $extblock 3]]

# ports, in the order of spice/column.spice
proc label_track {name} {
    global tracks
    foreach key [lsort -real -index 0 [dict keys $tracks]] {
        lassign $key y net
        if {$net ne $name} { continue }
        set x [expr {[tcl::mathfunc::min {*}[dict get $tracks $key]] - 0.15}]
        label_port $name m3 $x [expr {$y - 0.105}] [expr {$x + 0.2}] [expr {$y + 0.105}] [incr ::index]
        return
    }
}
set index 0
foreach name {BL BLB} x [list [expr {$cx - 1.96}] [expr {$cx + 1.96}]] {
    label_port $name m2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] [expr {$y0 + 0.2}] [incr index]
}
for {set row 0} {$row < 16} {incr row} {
    set wl [expr {$array_y + $row * $h}]
    label_port WL$row m3 0 [expr {$wl + 0.45}] 0.2 [expr {$wl + 0.66}] [incr index]
}
label_port PRE_N m3 0 [expr {$ya - 0.505}] 0.2 [expr {$ya - 0.295}] [incr index]
label_port PRE m3 0 [expr {$ya - 1.005}] 0.2 [expr {$ya - 0.795}] [incr index]
label_port WDE m3 0 [expr {$ys + 1.14}] 0.2 [expr {$ys + 1.35}] [incr index]
label_port DL m4 [expr {$cx + 1.1}] $y0 [expr {$cx + 1.3}] [expr {$y0 + 0.2}] [incr index]
foreach name {SE SE_N SAE} { label_track $name }
label_port VCLAMP m3 0 [expr {$ya + 0.115}] 0.2 [expr {$ya + 0.325}] [incr index]
foreach name {VBN VBP VBC Q} { label_track $name }
label_port VDD m3 0 [expr {$array_y - 0.8}] 0.2 [expr {$array_y - 0.5}] [incr index]
label_port VSS m3 0 [expr {$array_y - 1.36}] 0.2 [expr {$array_y - 1.06}] [incr index]

select top cell
drc on
drc check
drc catchup
foreach {why boxes} [drc listall why] {
    puts "Magic DRC: [llength $boxes] x $why at [lrange [lindex $boxes 0] 0 1]"
}
puts [format "size: %.2f x %.2f um" $pitch [expr {$top - $bottom}]]

gds write $out/column.gds
quit -noprompt
