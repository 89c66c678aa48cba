# LU.b and the wide-metal spacing rules of IHP SG13G2, measured on a GDS file
#
#   tclsh layout/rules.tcl FILE.gds TOPCELL
#
# Every rule follows the kit's KLayout deck (libs.tech/klayout/tech/drc), with
# the values of rule_decks/sg13g2_tech_default.json and the layers of
# rule_decks/layers_def.drc:
#
#   LU.b    rule_decks/feol/7_2_latchup.drc on the derived layers of ihp-sg13g2.drc.
#           N+ (nact_fet) is Activ not pSD, not nSD.block, outside NWell and
#           PWell.block. A tie (ptap) is Activ and pSD outside the same wells.
#           Every point of N+ must lie within 20 um of a tie.
#   M1.e    rule_decks/beol/5_16_metal1.drc, 0.22 um beside Metal1 wider than 0.3 um over a run above 1 um
#   M1.f    the same file, 0.6 um beside lines wider than 10 um over a run above 10 um
#   Mn.e    rule_decks/beol/5_17_metaln.drc, Metal2 to Metal5, 0.24 um, wider than 0.39 um, run above 1 um
#   Mn.f    the same file, 0.6 um, wider than 10 um, run above 10 um
#   TM2.bR  rule_decks/beol/5_25_topmetal2.drc (recommended), 5 um beside TopMetal2
#           outside IND wider than 5 um over a run above 50 um
#
# As in the deck, the wide part of a layer is its opening by half the width
# (sized down, then up), so a line of exactly the width is not wide, and a
# space is flagged where an edge of the wide part faces an edge of the layer
# closer than the value over more than the run.
#
# We differ from the deck in two places, both towards the rule text. The deck
# flags an N+ shape only when no part of it reaches a tie grown by 20 um in
# octagon steps, whereas we take the Euclidean distance of every N+ point, so
# a long N+ strip tied at one end fails here. The deck's separation check is
# shielded, and the metal edge under a wide edge hides the pair, so it reports
# nothing between two wide lines (seen with KLayout 0.30.8). We flag those.
# The deck's pwell also leaves out a 1 nm ring on DigiSub, which we never draw.

set limit_lub_um 20.0
set wide_rules {
    {M1.e   Metal1    {8 0}   0.22 0.3  1.0}
    {M1.f   Metal1    {8 0}   0.6  10.0 10.0}
    {M2.e   Metal2    {10 0}  0.24 0.39 1.0}
    {M2.f   Metal2    {10 0}  0.6  10.0 10.0}
    {M3.e   Metal3    {30 0}  0.24 0.39 1.0}
    {M3.f   Metal3    {30 0}  0.6  10.0 10.0}
    {M4.e   Metal4    {50 0}  0.24 0.39 1.0}
    {M4.f   Metal4    {50 0}  0.6  10.0 10.0}
    {M5.e   Metal5    {67 0}  0.24 0.39 1.0}
    {M5.f   Metal5    {67 0}  0.6  10.0 10.0}
    {TM2.bR TopMetal2 {134 0} 5.0  5.0  50.0}
}
array set layer_numbers {
    activ {1 0} psd {14 0} nsd_block {7 21} nwell {31 0} pwell_block {46 21} ind {27 0}
}

proc fail {message} {
    puts stderr "rules: $message"
    exit 1
}

# GDSII stream

# record type -> name and data type code
array set record_types {
    0 {HEADER 2} 1 {BGNLIB 2} 2 {LIBNAME 6} 3 {UNITS 5} 4 {ENDLIB 0} 5 {BGNSTR 2}
    6 {STRNAME 6} 7 {ENDSTR 0} 8 {BOUNDARY 0} 9 {PATH 0} 10 {SREF 0} 11 {AREF 0}
    12 {TEXT 0} 13 {LAYER 2} 14 {DATATYPE 2} 15 {WIDTH 3} 16 {XY 3} 17 {ENDEL 0}
    18 {SNAME 6} 19 {COLROW 2} 21 {NODE 0} 22 {TEXTTYPE 2} 23 {PRESENTATION 1}
    25 {STRING 6} 26 {STRANS 1} 27 {MAG 5} 28 {ANGLE 5} 33 {PATHTYPE 2}
    45 {BOX 0} 46 {BOXTYPE 2} 48 {BGNEXTN 3} 49 {ENDEXTN 3}
}

proc real8 {data offset} {
    binary scan $data @${offset}Wu word
    set exponent [expr {($word >> 56) & 0x7f}]
    set mantissa [expr {$word & 0xffffffffffffff}]
    set value [expr {$mantissa / 72057594037927936.0 * pow(16.0, $exponent - 64)}]
    return [expr {($word >> 63) ? -$value : $value}]
}

proc ascii {data offset length} {
    return [string trimright [string range $data $offset [expr {$offset + $length - 1}]] "\0 "]
}

# Reads every structure into shapes(CELL), refs(CELL) and other_shapes(CELL).
# Shapes on layers that no rule uses are only counted.
proc read_gds {path wanted} {
    global shapes refs other_shapes record_types dbu_um
    if {![file exists $path]} { fail "$path does not exist" }
    if {[catch {open $path rb} file]} { fail "cannot read $path" }
    set data [read $file]
    close $file
    set size [string length $data]
    if {$size < 4} { fail "$path is not a GDSII stream (too short)" }

    set position 0
    set cell ""
    set element ""
    set ended 0
    set first 1
    while {$position < $size} {
        if {$position + 4 > $size} { fail "$path is truncated at byte $position" }
        binary scan $data @${position}Sucucu length type code
        if {$first} {
            if {$type != 0 || $code != 2 || $length != 6} { fail "$path is not a GDSII stream (no HEADER record)" }
            set first 0
        }
        if {$length < 4 || $length % 2} { fail "$path is garbled: record length $length at byte $position" }
        if {$position + $length > $size} { fail "$path is truncated: record at byte $position runs past the end" }
        if {![info exists record_types($type)]} {
            if {$type > 59} { fail "$path is garbled: record type $type at byte $position" }
            incr position $length
            continue
        }
        lassign $record_types($type) name expected
        if {$code != $expected} { fail "$path is garbled: $name record with data type $code at byte $position" }
        set body [expr {$position + 4}]
        set count [expr {$length - 4}]

        switch -- $name {
            UNITS {
                if {$count != 16} { fail "$path is garbled: UNITS record of $count bytes" }
                set dbu_um [expr {[real8 $data [expr {$body + 8}]] * 1e6}]
                if {!($dbu_um > 0 && $dbu_um < 1)} { fail "$path has a database unit of $dbu_um um" }
            }
            BGNSTR {
                if {$cell ne "" || $element ne ""} { fail "$path is garbled: BGNSTR inside a structure at byte $position" }
                set cell "\0"
            }
            STRNAME {
                if {$cell ne "\0"} { fail "$path is garbled: STRNAME outside BGNSTR at byte $position" }
                set cell [ascii $data $body $count]
                if {$cell eq ""} { fail "$path is garbled: empty structure name" }
                if {[info exists shapes($cell)]} { fail "$path defines cell $cell twice" }
                set shapes($cell) {}
                set refs($cell) {}
                set other_shapes($cell) 0
            }
            ENDSTR {
                if {$cell eq "" || $cell eq "\0" || $element ne ""} { fail "$path is garbled: ENDSTR at byte $position" }
                set cell ""
            }
            BOUNDARY - PATH - SREF - AREF - TEXT - NODE - BOX {
                if {$cell eq "" || $cell eq "\0" || $element ne ""} { fail "$path is garbled: $name outside a structure at byte $position" }
                set element $name
                array unset item
                set item(width) 0
                set item(pathtype) 0
                set item(strans) 0
                set item(mag) 1.0
                set item(angle) 0.0
                set item(begin) 0
                set item(end) 0
            }
            LAYER - DATATYPE - PATHTYPE - BOXTYPE - TEXTTYPE {
                if {$element eq "" || $count != 2} { fail "$path is garbled: $name at byte $position" }
                binary scan $data @${body}S value
                set item([string tolower $name]) $value
            }
            WIDTH - BGNEXTN - ENDEXTN {
                if {$element eq "" || $count != 4} { fail "$path is garbled: $name at byte $position" }
                binary scan $data @${body}I value
                set item([dict get {WIDTH width BGNEXTN begin ENDEXTN end} $name]) $value
            }
            XY {
                if {$element eq "" || $count % 8} { fail "$path is garbled: XY at byte $position" }
                binary scan $data @${body}I[expr {$count / 4}] item(xy)
            }
            SNAME {
                if {$element eq ""} { fail "$path is garbled: SNAME at byte $position" }
                set item(sname) [ascii $data $body $count]
            }
            STRANS {
                if {$element eq "" || $count != 2} { fail "$path is garbled: STRANS at byte $position" }
                binary scan $data @${body}Su item(strans)
            }
            MAG - ANGLE {
                if {$element eq "" || $count != 8} { fail "$path is garbled: $name at byte $position" }
                set item([string tolower $name]) [real8 $data $body]
            }
            COLROW {
                if {$element eq "" || $count != 4} { fail "$path is garbled: COLROW at byte $position" }
                binary scan $data @${body}SS item(cols) item(rows)
            }
            ENDEL {
                if {$element eq ""} { fail "$path is garbled: ENDEL without an element at byte $position" }
                add_element $path $cell $element item $wanted
                set element ""
            }
            ENDLIB {
                if {$cell ne "" || $element ne ""} { fail "$path is garbled: ENDLIB inside a structure" }
                set ended 1
            }
        }
        incr position $length
        if {$ended} break
    }
    if {!$ended} { fail "$path is truncated: no ENDLIB record" }
    if {[string trimright [string range $data $position end] "\0"] ne ""} {
        fail "$path is garbled: data after ENDLIB"
    }
    if {![info exists dbu_um]} { fail "$path has no UNITS record" }
}

proc add_element {path cell element item_name wanted} {
    global shapes refs other_shapes
    upvar 1 $item_name item
    set points [expr {[info exists item(xy)] ? [llength $item(xy)] / 2 : 0}]
    switch -- $element {
        BOUNDARY - PATH - BOX {
            if {![info exists item(layer)] || $points == 0} { fail "$path is garbled: $element without LAYER or XY in $cell" }
            set datatype [expr {[info exists item(datatype)] ? $item(datatype) : [expr {[info exists item(boxtype)] ? $item(boxtype) : 0}]}]
            set key "$item(layer) $datatype"
            if {[lsearch -exact $wanted $key] < 0} {
                incr other_shapes($cell)
                return
            }
            if {$element ne "PATH" && $points < 4} { fail "$path: $element with $points points on $key in $cell" }
            lappend shapes($cell) [list $key $element $item(xy) $item(width) $item(pathtype) $item(begin) $item(end)]
        }
        SREF - AREF {
            if {![info exists item(sname)] || $points == 0} { fail "$path is garbled: $element without SNAME or XY in $cell" }
            if {$item(strans) & 0x0006} { fail "$path: absolute magnification or angle in $cell is not supported" }
            if {$item(mag) <= 0} { fail "$path: placement of $item(sname) in $cell with magnification $item(mag)" }
            set angle $item(angle)
            set quarter [expr {round($angle / 90.0)}]
            if {abs($angle - 90.0 * $quarter) > 1e-9} { fail "$path: placement of $item(sname) in $cell at $angle degrees is not Manhattan" }
            if {$element eq "AREF"} {
                if {$points != 3 || ![info exists item(cols)] || $item(cols) < 1 || $item(rows) < 1} {
                    fail "$path is garbled: AREF of $item(sname) in $cell"
                }
                set array [list $item(cols) $item(rows) {*}[lrange $item(xy) 2 5]]
            } else {
                set array {}
            }
            set reflect [expr {($item(strans) & 0x8000) != 0}]
            lappend refs($cell) [list $item(sname) [lrange $item(xy) 0 1] $reflect $item(mag) [expr {$quarter & 3}] $array]
        }
    }
}

# Geometry in the cell: Manhattan polygons and paths to rectangles {x1 y1 x2 y2}

proc polygon_rects {xy where} {
    set count [expr {[llength $xy] / 2}]
    if {[lindex $xy 0] == [lindex $xy end-1] && [lindex $xy 1] == [lindex $xy end]} { incr count -1 }
    set edges {}
    set ys {}
    for {set i 0} {$i < $count} {incr i} {
        set j [expr {($i + 1) % $count}]
        set x1 [lindex $xy [expr {2 * $i}]]
        set y1 [lindex $xy [expr {2 * $i + 1}]]
        set x2 [lindex $xy [expr {2 * $j}]]
        set y2 [lindex $xy [expr {2 * $j + 1}]]
        lappend ys $y1
        if {$x1 == $x2} {
            if {$y1 != $y2} { lappend edges [list $x1 [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]] }
        } elseif {$y1 != $y2} {
            fail "non-Manhattan polygon $where"
        }
    }

    # even-odd fill between the vertical edges of every slab
    set ys [lsort -integer -unique $ys]
    set rects {}
    for {set k 0} {$k < [llength $ys] - 1} {incr k} {
        set low [lindex $ys $k]
        set high [lindex $ys [expr {$k + 1}]]
        set xs {}
        foreach edge $edges {
            lassign $edge x bottom top
            if {$bottom <= $low && $top >= $high} { lappend xs $x }
        }
        set xs [lsort -integer $xs]
        foreach {left right} $xs {
            if {$right ne "" && $right > $left} { lappend rects [list $left $low $right $high] }
        }
    }
    return $rects
}

proc path_rects {xy width pathtype begin end where} {
    if {$width < 0} { fail "path with absolute width $where" }
    if {$width == 0} { return {} }
    switch -- $pathtype {
        0 { set begin 0; set end 0 }
        2 { set begin [expr {$width / 2.0}]; set end $begin }
        4 {}
        default { fail "path of type $pathtype $where" }
    }
    set half [expr {$width / 2.0}]
    set count [expr {[llength $xy] / 2}]
    set rects {}
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $xy [expr {2 * $i}] [expr {2 * $i + 3}]] x1 y1 x2 y2
        if {$x1 != $x2 && $y1 != $y2} { fail "non-Manhattan path $where" }
        if {$x1 == $x2 && $y1 == $y2} continue

        # inner joints are extended by half the width, which fills the square
        # corner of a Manhattan path
        set head [expr {$i == 0 ? $begin : $half}]
        set tail [expr {$i == $count - 2 ? $end : $half}]
        if {$x1 == $x2} {
            set sign [expr {$y2 > $y1 ? 1 : -1}]
            set ya [expr {$y1 - $sign * $head}]
            set yb [expr {$y2 + $sign * $tail}]
            lappend rects [list [expr {$x1 - $half}] [expr {min($ya, $yb)}] [expr {$x1 + $half}] [expr {max($ya, $yb)}]]
        } else {
            set sign [expr {$x2 > $x1 ? 1 : -1}]
            set xa [expr {$x1 - $sign * $head}]
            set xb [expr {$x2 + $sign * $tail}]
            lappend rects [list [expr {min($xa, $xb)}] [expr {$y1 - $half}] [expr {max($xa, $xb)}] [expr {$y1 + $half}]]
        }
    }
    return $rects
}

proc cell_rects {cell} {
    global shapes local
    if {[info exists local($cell)]} { return $local($cell) }
    set by_layer [dict create]
    foreach shape $shapes($cell) {
        lassign $shape key element xy width pathtype begin end
        set where "on layer $key in cell $cell"
        if {$element eq "PATH"} {
            set rects [path_rects $xy $width $pathtype $begin $end $where]
        } else {
            set rects [polygon_rects $xy $where]
        }
        dict lappend by_layer $key {*}$rects
    }
    set local($cell) $by_layer
    return $by_layer
}

# Hierarchy

# A transform {a b c d tx ty} maps (x, y) to (a x + b y + tx, c x + d y + ty).
proc placement {origin reflect mag quarter} {
    set cosine [lindex {1 0 -1 0} $quarter]
    set sine [lindex {0 1 0 -1} $quarter]
    set flip [expr {$reflect ? -1.0 : 1.0}]
    return [list [expr {$mag * $cosine}] [expr {-$mag * $sine * $flip}] \
                 [expr {$mag * $sine}] [expr {$mag * $cosine * $flip}] \
                 [expr {double([lindex $origin 0])}] [expr {double([lindex $origin 1])}]]
}

proc compose {outer inner} {
    lassign $outer a b c d e f
    lassign $inner p q r s t u
    return [list [expr {$a * $p + $b * $r}] [expr {$a * $q + $b * $s}] \
                 [expr {$c * $p + $d * $r}] [expr {$c * $q + $d * $s}] \
                 [expr {$a * $t + $b * $u + $e}] [expr {$c * $t + $d * $u + $f}]]
}

proc flatten {cell transform stack} {
    global refs flat shapes_read other_shapes shapes
    if {[lsearch -exact $stack $cell] >= 0} { fail "cell $cell contains itself" }
    lappend stack $cell
    lassign $transform a b c d tx ty
    incr shapes_read [expr {[llength $shapes($cell)] + $other_shapes($cell)}]
    dict for {key rects} [cell_rects $cell] {
        set placed {}
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            set u1 [expr {$a * $x1 + $b * $y1 + $tx}]
            set v1 [expr {$c * $x1 + $d * $y1 + $ty}]
            set u2 [expr {$a * $x2 + $b * $y2 + $tx}]
            set v2 [expr {$c * $x2 + $d * $y2 + $ty}]
            lappend placed [list [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] [expr {max($u1, $u2)}] [expr {max($v1, $v2)}]]
        }
        dict lappend flat $key {*}$placed
    }
    foreach ref $refs($cell) {
        lassign $ref child origin reflect mag quarter array
        if {![info exists refs($child)]} { fail "cell $cell places $child, which the file does not define" }
        if {$array eq ""} {
            flatten $child [compose $transform [placement $origin $reflect $mag $quarter]] $stack
            continue
        }
        lassign $array columns rows colx coly rowx rowy
        lassign $origin x0 y0
        set stepx [expr {double($colx - $x0) / $columns}]
        set stepy [expr {double($coly - $y0) / $columns}]
        set risex [expr {double($rowx - $x0) / $rows}]
        set risey [expr {double($rowy - $y0) / $rows}]
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns} {incr column} {
                set here [list [expr {$x0 + $column * $stepx + $row * $risex}] [expr {$y0 + $column * $stepy + $row * $risey}]]
                flatten $child [compose $transform [placement $here $reflect $mag $quarter]] $stack
            }
        }
    }
}

# flattened rectangles of one layer
proc layer {key} {
    global flat
    if {[dict exists $flat $key]} { return [dict get $flat $key] }
    return {}
}

# Regions: a region is a list of slabs {y1 y2 {x1 x2 x3 x4 ...}} in rising y,
# each with disjoint closed intervals, and adjacent equal slabs merged.

proc merge_spans {spans} {
    set out {}
    set spans [lsort -real -index 0 $spans]
    set start ""
    foreach span $spans {
        lassign $span x1 x2
        if {$start eq ""} {
            set start $x1
            set stop $x2
        } elseif {$x1 <= $stop} {
            if {$x2 > $stop} { set stop $x2 }
        } else {
            lappend out $start $stop
            set start $x1
            set stop $x2
        }
    }
    if {$start ne ""} { lappend out $start $stop }
    return $out
}

proc add_slab {slabs_name y1 y2 intervals} {
    upvar 1 $slabs_name slabs
    if {![llength $intervals]} return
    set last [lindex $slabs end]
    if {[llength $last] && [lindex $last 1] == $y1 && [lindex $last 2] eq $intervals} {
        lset slabs end 1 $y2
    } else {
        lappend slabs [list $y1 $y2 $intervals]
    }
}

proc region {rects} {
    set kept {}
    set ys {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x2 > $x1 && $y2 > $y1} {
            lappend kept [list [expr {double($x1)}] [expr {double($y1)}] [expr {double($x2)}] [expr {double($y2)}]]
            lappend ys [expr {double($y1)}] [expr {double($y2)}]
        }
    }
    if {![llength $kept]} { return {} }
    set ys [lsort -real -unique $ys]
    set kept [lsort -real -index 1 $kept]
    set total [llength $kept]
    set next 0
    set active {}
    set slabs {}
    set count [llength $ys]
    for {set k 0} {$k < $count - 1} {incr k} {
        set low [lindex $ys $k]
        set high [lindex $ys [expr {$k + 1}]]
        set still {}
        foreach rect $active {
            if {[lindex $rect 3] > $low} { lappend still $rect }
        }
        set active $still
        while {$next < $total && [lindex $kept $next 1] <= $low} {
            lappend active [lindex $kept $next]
            incr next
        }
        set spans {}
        foreach rect $active { lappend spans [list [lindex $rect 0] [lindex $rect 2]] }
        add_slab slabs $low $high [merge_spans $spans]
    }
    return $slabs
}

proc combine {p q op} {
    if {![llength $q]} {
        if {$op eq "and"} { return {} }
        return $p
    }
    if {![llength $p]} {
        if {$op eq "or"} { return $q }
        return {}
    }
    set xs [lsort -real -unique [concat $p $q]]
    set ip 0
    set iq 0
    set np [llength $p]
    set nq [llength $q]
    set out {}
    set count [llength $xs]
    for {set k 0} {$k < $count - 1} {incr k} {
        set x [lindex $xs $k]
        set xn [lindex $xs [expr {$k + 1}]]
        while {$ip < $np && [lindex $p [expr {$ip + 1}]] <= $x} { incr ip 2 }
        while {$iq < $nq && [lindex $q [expr {$iq + 1}]] <= $x} { incr iq 2 }
        set in_p [expr {$ip < $np && [lindex $p $ip] <= $x}]
        set in_q [expr {$iq < $nq && [lindex $q $iq] <= $x}]
        switch -- $op {
            and { set keep [expr {$in_p && $in_q}] }
            not { set keep [expr {$in_p && !$in_q}] }
            or  { set keep [expr {$in_p || $in_q}] }
        }
        if {$keep} {
            if {[llength $out] && [lindex $out end] == $x} {
                lset out end $xn
            } else {
                lappend out $x $xn
            }
        }
    }
    return $out
}

# Walks the slabs of both regions over their common breakpoints and calls
# body with low, high, p and q set to each elementary slab and its intervals.
proc each_slab {a b body} {
    set ys {}
    foreach slab $a { lappend ys [lindex $slab 0] [lindex $slab 1] }
    foreach slab $b { lappend ys [lindex $slab 0] [lindex $slab 1] }
    set ys [lsort -real -unique $ys]
    set ia 0
    set ib 0
    set na [llength $a]
    set nb [llength $b]
    set count [llength $ys]
    for {set k 0} {$k < $count - 1} {incr k} {
        set low [lindex $ys $k]
        set high [lindex $ys [expr {$k + 1}]]
        while {$ia < $na && [lindex $a $ia 1] <= $low} { incr ia }
        while {$ib < $nb && [lindex $b $ib 1] <= $low} { incr ib }
        set p {}
        set q {}
        if {$ia < $na && [lindex $a $ia 0] <= $low} { set p [lindex $a $ia 2] }
        if {$ib < $nb && [lindex $b $ib 0] <= $low} { set q [lindex $b $ib 2] }
        uplevel 1 [list set low $low]
        uplevel 1 [list set high $high]
        uplevel 1 [list set p $p]
        uplevel 1 [list set q $q]
        uplevel 1 $body
    }
}

proc boolean {a b op} {
    set slabs {}
    each_slab $a $b {
        add_slab slabs $low $high [combine $p $q $op]
    }
    return $slabs
}

# rectangles of a region, merged upwards where an interval continues
proc region_rects {slabs} {
    set rects {}
    set open [dict create]
    set top ""
    foreach slab $slabs {
        lassign $slab low high intervals
        set kept [dict create]
        if {$top ne "" && $top == $low} {
            foreach {x1 x2} $intervals {
                if {[dict exists $open "$x1 $x2"]} { dict set kept "$x1 $x2" [dict get $open "$x1 $x2"] }
            }
        }
        dict for {span start} $open {
            if {![dict exists $kept $span]} {
                lassign $span x1 x2
                lappend rects [list $x1 $start $x2 $top]
            }
        }
        foreach {x1 x2} $intervals {
            if {![dict exists $kept "$x1 $x2"]} { dict set kept "$x1 $x2" $low }
        }
        set open $kept
        set top $high
    }
    dict for {span start} $open {
        lassign $span x1 x2
        lappend rects [list $x1 $start $x2 $top]
    }
    return $rects
}

proc bounds {rects} {
    set box {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {![llength $box]} {
            set box $rect
        } else {
            lassign $box a b c d
            set box [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
        }
    }
    return $box
}

proc transpose {rects} {
    set out {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend out [list $y1 $x1 $y2 $x2]
    }
    return $out
}

proc flip {slabs} {
    return [region [transpose [region_rects $slabs]]]
}

# shrink or widen every interval along x
proc size_x {slabs distance} {
    set out {}
    foreach slab $slabs {
        lassign $slab low high intervals
        set spans {}
        foreach {x1 x2} $intervals {
            set a [expr {$x1 - $distance}]
            set b [expr {$x2 + $distance}]
            if {$b > $a} { lappend spans [list $a $b] }
        }
        add_slab out $low $high [merge_spans $spans]
    }
    return $out
}

# Opening by a square of side 2 half, one axis at a time: the part of the
# region where a square wider than 2 half fits. This is KLayout's
# sized(-half).sized(half) on Manhattan shapes, which drops a line of exactly
# 2 half.
proc opening {slabs half} {
    set eroded [size_x [flip [size_x $slabs -$half]] -$half]
    return [size_x [flip [size_x $eroded $half]] $half]
}

# Wide-metal spacing

# Gaps along x below space between an edge of the wide part and the facing
# edge of the next metal, over a run above run. Returns {x1 x2 y1 y2 gap length}.
#
# Like the deck, we measure from the wide edge itself, across any narrow stub
# that the wide line carries, and stop at the first metal it does not carry.
proc wide_gaps {metal wide space run} {
    set pieces [dict create]
    each_slab $metal $wide {
        set count [llength $p]
        set k 0
        foreach {w1 w2} $q {
            while {$k < $count && [lindex $p [expr {$k + 1}]] < $w2} { incr k 2 }
            if {$k > 0} {
                set left [lindex $p [expr {$k - 1}]]
                if {$w1 - $left < $space} { dict lappend pieces "$left $w1 right" $low $high }
            }
            if {$k + 2 < $count} {
                set right [lindex $p [expr {$k + 2}]]
                if {$right - $w2 < $space} { dict lappend pieces "$w2 $right left" $low $high }
            }
        }
    }

    # facing edges overlap over a contiguous stretch of slabs
    set found [dict create]
    dict for {key stretches} $pieces {
        lassign $key left right
        set runs {}
        foreach {low high} $stretches {
            if {[llength $runs] && [lindex $runs end] == $low} {
                lset runs end $high
            } else {
                lappend runs $low $high
            }
        }
        foreach {low high} $runs {
            if {$high - $low > $run} { dict lappend found "$left $right" [list $low $high] }
        }
    }

    # one violation for each stretch, whichever side is wide
    set gaps {}
    dict for {key runs} $found {
        lassign $key left right
        foreach {low high} [merge_spans $runs] {
            lappend gaps [list $left $right $low $high [expr {$right - $left}] [expr {$high - $low}]]
        }
    }
    return $gaps
}

proc um {value} {
    global dbu_um
    return [format %.3f [expr {$value * $dbu_um}]]
}

proc db {value_um} {
    global dbu_um
    return [expr {round($value_um / $dbu_um * 1e6) / 1e6}]
}

# LU.b distance of N+ to the substrate ties

# Ties go into square buckets of about four ties each, so that a search
# near a point reads only a few of them.
proc tie_grid {ties} {
    global grid grid_size grid_box
    array unset grid
    set grid_box [bounds $ties]
    lassign $grid_box x1 y1 x2 y2
    set size [expr {2.0 * sqrt(max(($x2 - $x1) * ($y2 - $y1), 1.0) / [llength $ties])}]
    set grid_size [expr {min(max($size, [db 1.0]), [db 20.0])}]
    set index 0
    foreach tie $ties {
        lassign $tie x1 y1 x2 y2
        for {set i [expr {int(floor($x1 / $grid_size))}]} {$i <= int(floor($x2 / $grid_size))} {incr i} {
            for {set j [expr {int(floor($y1 / $grid_size))}]} {$j <= int(floor($y2 / $grid_size))} {incr j} {
                lappend grid($i,$j) $index
            }
        }
        incr index
    }
}

# ties within reach of a box
proc ties_near {x1 y1 x2 y2 reach} {
    global grid grid_size grid_box ties
    lassign $grid_box gx1 gy1 gx2 gy2
    set ilow [expr {int(floor(max($x1 - $reach, $gx1) / $grid_size))}]
    set ihigh [expr {int(floor(min($x2 + $reach, $gx2) / $grid_size))}]
    set jlow [expr {int(floor(max($y1 - $reach, $gy1) / $grid_size))}]
    set jhigh [expr {int(floor(min($y2 + $reach, $gy2) / $grid_size))}]
    set found {}
    for {set i $ilow} {$i <= $ihigh} {incr i} {
        for {set j $jlow} {$j <= $jhigh} {incr j} {
            if {[info exists grid($i,$j)]} { lappend found {*}$grid($i,$j) }
        }
    }
    set near {}
    foreach index [lsort -integer -unique $found] {
        lassign [lindex $ties $index] a b c d
        if {hypot(max($a - $x2, 0.0, $x1 - $c), max($b - $y2, 0.0, $y1 - $d)) <= $reach} {
            lappend near [list $a $b $c $d]
        }
    }
    return $near
}

proc nearest {x y candidates} {
    set best Inf
    foreach tie $candidates {
        lassign $tie x1 y1 x2 y2
        set d [expr {hypot(max($x1 - $x, 0.0, $x - $x2), max($y1 - $y, 0.0, $y - $y2))}]
        if {$d < $best} { set best $d }
    }
    return $best
}

proc nearest_tie {x y} {
    global grid_size grid_box
    lassign $grid_box gx1 gy1 gx2 gy2
    set span [expr {hypot(max($gx2 - $x, $x - $gx1), max($gy2 - $y, $y - $gy1))}]
    set reach $grid_size
    while 1 {
        set best [nearest $x $y [ties_near $x $y $x $y $reach]]
        if {$best <= $reach || $reach > $span} { return $best }
        set reach [expr {2 * $reach}]
    }
}

# Largest distance from any point of the boxes to the nearest tie, by branch
# and bound: a box is split while the best tie bound of its corners (the
# distance to one tie is convex) exceeds the worst point found by more than
# tolerance. Returns {distance x y}.
proc farthest_point {boxes tolerance} {
    set best -1.0
    set where {}
    set stack $boxes
    while {[llength $stack]} {
        lassign [lindex $stack end] x1 y1 x2 y2
        set stack [lrange $stack 0 end-1]
        set cx [expr {($x1 + $x2) / 2.0}]
        set cy [expr {($y1 + $y2) / 2.0}]
        set half [expr {hypot($x2 - $x1, $y2 - $y1) / 2.0}]
        set candidates [ties_near $x1 $y1 $x2 $y2 [expr {[nearest_tie $cx $cy] + $half}]]

        set points [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2 $cx $cy]
        foreach {x y} $points {
            set d [nearest $x $y $candidates]
            if {$d > $best} {
                set best $d
                set where [list $x $y]
            }
        }
        set upper Inf
        foreach tie $candidates {
            lassign $tie a b c d
            set dx [expr {max($a - $x1, $x2 - $c, 0.0)}]
            set dy [expr {max($b - $y1, $y2 - $d, 0.0)}]
            set far [expr {hypot($dx, $dy)}]
            if {$far < $upper} { set upper $far }
        }
        if {$upper <= $best + $tolerance || 2 * $half <= $tolerance} continue
        if {$x2 - $x1 >= $y2 - $y1} {
            lappend stack [list $x1 $y1 $cx $y2] [list $cx $y1 $x2 $y2]
        } else {
            lappend stack [list $x1 $y1 $x2 $cy] [list $x1 $cy $x2 $y2]
        }
    }
    return [list $best {*}$where]
}

# N+ areas as groups of rectangles that share an edge
proc areas {rects} {
    set count [llength $rects]
    for {set i 0} {$i < $count} {incr i} { set parent($i) $i }
    set order {}
    for {set i 0} {$i < $count} {incr i} { lappend order [list $i [lindex $rects $i 0]] }
    set order [lsort -real -index 1 $order]
    for {set a 0} {$a < $count} {incr a} {
        set i [lindex $order $a 0]
        lassign [lindex $rects $i] ix1 iy1 ix2 iy2
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            set j [lindex $order $b 0]
            lassign [lindex $rects $j] jx1 jy1 jx2 jy2
            if {$jx1 > $ix2} break
            set overlap_x [expr {min($ix2, $jx2) - max($ix1, $jx1)}]
            set overlap_y [expr {min($iy2, $jy2) - max($iy1, $jy1)}]
            if {($overlap_x >= 0 && $overlap_y > 0) || ($overlap_x > 0 && $overlap_y >= 0)} {
                set ri $i
                while {$parent($ri) != $ri} { set ri $parent($ri) }
                set rj $j
                while {$parent($rj) != $rj} { set rj $parent($rj) }
                if {$ri != $rj} { set parent($rj) $ri }
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set root $i
        while {$parent($root) != $root} { set root $parent($root) }
        dict lappend groups $root [lindex $rects $i]
    }
    return [dict values $groups]
}

# Main

if {$argc != 2} { fail "usage: tclsh layout/rules.tcl FILE.gds TOPCELL" }
lassign $argv gds_path top_cell

set wanted {}
foreach name [array names layer_numbers] { lappend wanted $layer_numbers($name) }
foreach rule $wide_rules { lappend wanted [lindex $rule 2] }
set wanted [lsort -unique $wanted]

read_gds $gds_path $wanted
if {![info exists refs($top_cell)]} { fail "$gds_path has no cell named $top_cell" }
set flat [dict create]
set shapes_read 0
flatten $top_cell {1.0 0.0 0.0 1.0 0.0 0.0} {}

# Without Activ we cannot tell a layout with no devices from a stream written
# without its front-end layers, so both fail here.
if {![llength [layer $layer_numbers(activ)]]} { fail "$top_cell has no shape on Activ (1/0)" }
set metal_shapes 0
foreach rule $wide_rules { incr metal_shapes [llength [layer [lindex $rule 2]]] }
if {!$metal_shapes} { fail "$top_cell has no shape on Metal1 to Metal5 or TopMetal2" }

# wide-metal spacing, along x and then along y on the transposed layers
set wide_violations {}
set metal [dict create]
foreach rule $wide_rules {
    lassign $rule name layer_name key space_um width_um run_um
    set rects [layer $key]
    if {![llength $rects]} continue
    if {![dict exists $metal $key]} {
        set slabs [region $rects]
        dict set metal $key [list $slabs [flip $slabs]]
    }
    lassign [dict get $metal $key] along across
    set source $along
    if {$name eq "TM2.bR"} {
        set source [boolean $along [region [layer $layer_numbers(ind)]] not]
    }
    set wide [opening $source [expr {[db $width_um] / 2.0}]]
    if {![llength $wide]} continue
    set space [db $space_um]
    set run [db $run_um]

    foreach gap [wide_gaps $along $wide $space $run] {
        lassign $gap x1 x2 y1 y2 width length
        lappend wide_violations "$name $layer_name at ([um $x1], [um $y1]) ([um $x2], [um $y2]) um: space [um $width] um over [um $length] um"
    }
    foreach gap [wide_gaps $across [flip $wide] $space $run] {
        lassign $gap y1 y2 x1 x2 width length
        lappend wide_violations "$name $layer_name at ([um $x1], [um $y1]) ([um $x2], [um $y2]) um: space [um $width] um over [um $length] um"
    }
}

# LU.b
set activ [region [layer $layer_numbers(activ)]]
set outside_well [boolean [region [layer $layer_numbers(nwell)]] [region [layer $layer_numbers(pwell_block)]] or]
set psd [region [layer $layer_numbers(psd)]]
set nplus [boolean [boolean $activ [boolean $psd [region [layer $layer_numbers(nsd_block)]] or] not] $outside_well not]
set ties [region_rects [boolean [boolean $activ $psd and] $outside_well not]]
set nplus_areas [areas [region_rects $nplus]]
set limit [db $limit_lub_um]
set lub_lines {}
set worst 0.0

if {[llength $nplus_areas] && ![llength $ties]} {
    foreach area $nplus_areas {
        lassign [bounds $area] x1 y1
        lappend lub_lines "LU.b Activ N+ at ([um $x1], [um $y1]) um: no substrate tie in $top_cell"
    }
} else {
    tie_grid $ties
    # 0.5 nm is well below the 5 nm grid and the 1 nm that we print
    foreach area $nplus_areas {
        lassign [farthest_point $area [db 0.0005]] distance x y
        if {$distance > $worst} { set worst $distance }
        if {$distance > $limit} {
            lappend lub_lines "LU.b Activ N+ at ([um $x], [um $y]) um: [um $distance] um from the nearest tie"
        }
    }
}

# report
foreach line [concat $lub_lines $wide_violations] { puts "violation: $line" }
puts "shapes_read = $shapes_read"
puts "lub_nplus_areas = [llength $nplus_areas]"
puts "lub_ties = [llength [areas $ties]]"
puts "lub_violations = [llength $lub_lines]"
puts "wide_spacing_violations = [llength $wide_violations]"
if {[llength $nplus_areas] && ![llength $ties]} {
    fail "$top_cell has N+ area but no substrate tie (Activ and pSD outside NWell), so no distance can be given"
}
puts "lub_worst_um = [um $worst]"
