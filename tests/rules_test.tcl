# layout/rules.tcl on small layouts with known distances and spaces

source [file join $cases gds_writer.tcl]
set rules [file join $root layout rules.tcl]

set ACTIV {1 0}
set PSD {14 0}
set NWELL {31 0}
set METAL1 {8 0}
set METAL2 {10 0}
set METAL3 {30 0}
set TOPMETAL2 {134 0}

# a 1 um substrate tie with its pSD
proc rules_tie {x y} {
    global ACTIV PSD
    return [list [gds::rect $ACTIV $x $y [expr {$x + 1}] [expr {$y + 1}]] \
                 [gds::rect $PSD [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 1.1}] [expr {$y + 1.1}]]]
}

# Writes the cells into the scratch folder and runs the script on the top cell,
# returns {exit_code output}
proc rules_run {name cells {top top}} {
    global rules scratch
    set path [file join $scratch rules_$name.gds]
    gds::write $path $cells
    return [tool $rules $path $top]
}

# The metal cases carry a lone tie and the N+ cases a small Metal1 square far
# away, since the script refuses a layout without Activ or metal.
set tie_only [rules_tie -100 -100]
set metal_only [list [gds::rect $METAL1 -100 -100 -99.8 -99.8]]

proc rules_metal {name elements} {
    global tie_only
    return [rules_run $name [list top [concat $tie_only $elements]]]
}

proc rules_lub {name elements} {
    global metal_only
    return [rules_run $name [list top [concat $metal_only $elements]]]
}

# clean: N+ 3 um from a tie, an ntap and a P+ inside an NWell, metal at its limits
set elements [list [gds::rect $ACTIV 0 0 2 1] {*}[rules_tie 3 0] \
    [gds::rect $NWELL 30 0 40 10] [gds::rect $ACTIV 32 2 33 3] [gds::rect $ACTIV 35 2 36 3] [gds::rect $PSD 34.9 1.9 36.1 3.1] \
    [gds::rect $METAL1 0 5 1 8] [gds::rect $METAL1 1.25 5 1.41 8] \
    [gds::rect $METAL2 0 10 0.5 13] [gds::rect $METAL2 0.74 10 0.94 13]]
lassign [rules_run clean [list top $elements]] code output
check "rules passes a clean layout" {$code == 0 && [figure $output lub_violations] == 0 && [figure $output wide_spacing_violations] == 0} "exit $code, $output"
check "rules measures the clean N+ at 3 um" {[figure $output lub_worst_um] eq "3.000"} $output
check "rules counts the shapes it read" {[figure $output shapes_read] == 11} $output
check "rules leaves N+ inside an NWell out" {[figure $output lub_nplus_areas] == 1} $output

# LU.b: the farthest point of a 1 um N+ square from the only tie
lassign [rules_lub lub_25 [list [gds::rect $ACTIV 0 0 1 1] {*}[rules_tie 25 0]]] code output
check "rules flags N+ 25 um from its tie" {$code == 0 && [figure $output lub_violations] == 1 && [figure $output lub_worst_um] eq "25.000"} $output
check "rules names the LU.b violation" {[regexp -line {^violation: LU\.b Activ N\+ at \(0\.000, [01]\.000\) um: 25\.000 um} $output]} $output
lassign [rules_lub lub_15 [list [gds::rect $ACTIV 0 0 1 1] {*}[rules_tie 15 0]]] code output
check "rules passes N+ 15 um from its tie" {$code == 0 && [figure $output lub_violations] == 0 && [figure $output lub_worst_um] eq "15.000"} $output

# LU.b: Euclidean distance, 12 and 16 um make exactly 20
lassign [rules_lub lub_diagonal [list [gds::rect $ACTIV 0 0 1 1] {*}[rules_tie 12 16]]] code output
check "rules passes N+ exactly 20 um away on a diagonal" {$code == 0 && [figure $output lub_violations] == 0 && [figure $output lub_worst_um] eq "20.000"} $output
lassign [rules_lub lub_diagonal_far [list [gds::rect $ACTIV 0 0 1 1] {*}[rules_tie 12 16.5]]] code output
check "rules flags N+ 20.4 um away on a diagonal" {[figure $output lub_violations] == 1 && [figure $output lub_worst_um] eq "20.402"} $output

# LU.b: every part of an area counts, not only its nearest point
lassign [rules_lub lub_strip [list [gds::rect $ACTIV 0 0 30 1] {*}[rules_tie -2 0]]] code output
check "rules flags the far end of an N+ strip" {[figure $output lub_violations] == 1 && [figure $output lub_worst_um] eq "31.000"} $output
lassign [rules_lub lub_between [list [gds::rect $ACTIV 0 0 30 1] {*}[rules_tie -2 0] {*}[rules_tie 31 0]]] code output
check "rules finds the worst point inside an edge" {[figure $output lub_violations] == 0 && [figure $output lub_worst_um] eq "16.000"} $output

# LU.b: P+ inside an NWell is no tie, and a tie may butt the N+
set elements [list [gds::rect $ACTIV 0 0 1 1] [gds::rect $NWELL 2 -1 6 3] [gds::rect $ACTIV 3 0 4 1] [gds::rect $PSD 2.9 -0.1 4.1 1.1] {*}[rules_tie 15 0]]
lassign [rules_lub lub_well $elements] code output
check "rules ignores P+ inside an NWell as a tie" {[figure $output lub_worst_um] eq "15.000"} $output
lassign [rules_lub lub_butted [list [gds::rect $ACTIV 0 0 4 1] [gds::rect $PSD 2 -0.1 4.1 1.1]]] code output
check "rules splits Activ at the pSD edge" {$code == 0 && [figure $output lub_worst_um] eq "2.000" && [figure $output lub_ties] == 1} $output

# LU.b: an L-shaped polygon and a path with square ends
set corner [gds::polygon $ACTIV {0 0 10 0 10 1 1 1 1 10 0 10}]
lassign [rules_lub lub_polygon [list $corner {*}[rules_tie 12 0]]] code output
check "rules reads an L-shaped polygon" {[figure $output lub_worst_um] eq "15.000"} $output
lassign [rules_lub lub_path [list [gds::path $ACTIV 1 {0 0 10 0} 2] {*}[rules_tie 30.5 -0.5]]] code output
check "rules extends a path of type 2" {[figure $output lub_worst_um] eq "31.000"} $output

# LU.b: no N+ at all is a true zero
lassign [rules_lub lub_none [list {*}[rules_tie 0 0] [gds::rect $NWELL 10 0 20 10] [gds::rect $ACTIV 12 2 13 3]]] code output
check "rules reads zero N+ areas as clean" {$code == 0 && [figure $output lub_nplus_areas] == 0 && [figure $output lub_violations] == 0} $output

# Metal1: 0.5 um line beside a 0.16 um line over 2 um
lassign [rules_metal m1_near [list [gds::rect $METAL1 0 0 0.5 3] [gds::rect $METAL1 0.7 0.5 0.86 2.5]]] code output
check "rules flags Metal1 0.20 um beside a wide line" {$code == 0 && [figure $output wide_spacing_violations] == 1} $output
check "rules names the Metal1 violation" {[regexp -line {^violation: M1\.e Metal1 at \(0\.500, 0\.500\) \(0\.700, 2\.500\) um} $output]} $output
lassign [rules_metal m1_clear [list [gds::rect $METAL1 0 0 0.5 3] [gds::rect $METAL1 0.75 0.5 0.91 2.5]]] code output
check "rules passes Metal1 0.25 um beside a wide line" {$code == 0 && [figure $output wide_spacing_violations] == 0} $output
lassign [rules_metal m1_narrow [list [gds::rect $METAL1 0 0 0.3 3] [gds::rect $METAL1 0.5 0.5 0.66 2.5]]] code output
check "rules takes a 0.3 um line as not wide" {[figure $output wide_spacing_violations] == 0} $output
lassign [rules_metal m1_short [list [gds::rect $METAL1 0 0 0.5 3] [gds::rect $METAL1 0.7 0.5 0.86 1.5]]] code output
check "rules passes a run of exactly 1 um" {[figure $output wide_spacing_violations] == 0} $output

# the wide line on the other side, and above and below
lassign [rules_metal m1_left [list [gds::rect $METAL1 0 0.5 0.16 2.5] [gds::rect $METAL1 0.36 0 0.86 3]]] code output
check "rules flags a wide line on the right" {[figure $output wide_spacing_violations] == 1} $output
lassign [rules_metal m1_above [list [gds::rect $METAL1 0 0 3 0.5] [gds::rect $METAL1 0.5 0.7 2.5 0.86]]] code output
check "rules flags a thin line above a wide one" {[figure $output wide_spacing_violations] == 1 && [regexp {at \(0\.500, 0\.500\) \(2\.500, 0\.700\)} $output]} $output
lassign [rules_metal m1_below [list [gds::rect $METAL1 0.5 -0.36 2.5 -0.2] [gds::rect $METAL1 0 0 3 0.5]]] code output
check "rules flags a thin line below a wide one" {[figure $output wide_spacing_violations] == 1} $output

# a notch of one L-shaped polygon
set notch [gds::polygon $METAL1 {0 0 3 0 3 0.5 0.5 0.5 0.5 3 0 3}]
lassign [rules_metal m1_notch [list $notch [gds::rect $METAL1 0.7 0.7 0.86 2.7]]] code output
check "rules reads the notch of an L-shaped line" {[figure $output wide_spacing_violations] == 1 && [regexp {at \(0\.500, 0\.700\) \(0\.700, 2\.700\)} $output]} $output

# a path of type 0 as the wide line
lassign [rules_metal m1_path [list [gds::path $METAL1 0.5 {0.25 0 0.25 3}] [gds::rect $METAL1 0.7 0.5 0.86 2.5]]] code output
check "rules reads a wide path" {[figure $output wide_spacing_violations] == 1} $output

# Metal2 and Metal3: 0.24 um
lassign [rules_metal m2_near [list [gds::rect $METAL2 0 0 0.5 3] [gds::rect $METAL2 0.73 0.5 0.93 2.5]]] code output
check "rules flags Metal2 0.23 um beside a wide line" {[figure $output wide_spacing_violations] == 1 && [regexp -line {^violation: M2\.e Metal2 } $output]} $output
lassign [rules_metal m2_clear [list [gds::rect $METAL2 0 0 0.5 3] [gds::rect $METAL2 0.74 0.5 0.94 2.5]]] code output
check "rules passes Metal2 0.24 um beside a wide line" {$code == 0 && [figure $output wide_spacing_violations] == 0} $output
lassign [rules_metal m1_23 [list [gds::rect $METAL1 0 0 0.5 3] [gds::rect $METAL1 0.73 0.5 0.89 2.5]]] code output
check "rules passes Metal1 0.23 um, which is Metal2's limit" {[figure $output wide_spacing_violations] == 0} $output
lassign [rules_metal m2_thin [list [gds::rect $METAL2 0 0 0.39 3] [gds::rect $METAL2 0.59 0.5 0.79 2.5]]] code output
check "rules takes a 0.39 um Metal2 line as not wide" {[figure $output wide_spacing_violations] == 0} $output
lassign [rules_metal m3_near [list [gds::rect $METAL3 0 0 0.5 3] [gds::rect $METAL3 0.73 0.5 0.93 2.5]]] code output
check "rules flags Metal3 0.23 um beside a wide line" {[regexp -line {^violation: M3\.e Metal3 } $output]} $output

# 0.6 um beside lines wider than 10 um over more than 10 um; a line of exactly
# 10 um is not wider than 10 um
lassign [rules_metal m1_wide [list [gds::rect $METAL1 0 0 10.2 12] [gds::rect $METAL1 10.7 0 20.9 12]]] code output
check "rules flags a 10.2 um pair 0.5 um apart" {[figure $output wide_spacing_violations] == 1 && [regexp -line {^violation: M1\.f Metal1 .*space 0\.500 um over 12\.000 um} $output]} $output
lassign [rules_metal m1_ten [list [gds::rect $METAL1 0 0 10 12] [gds::rect $METAL1 10.5 0 20.5 12]]] code output
check "rules passes a 10 um pair 0.5 um apart" {$code == 0 && [figure $output wide_spacing_violations] == 0} $output
lassign [rules_metal m1_wide_clear [list [gds::rect $METAL1 0 0 10.2 12] [gds::rect $METAL1 10.8 0 21 12]]] code output
check "rules passes a 10.2 um pair 0.6 um apart" {[figure $output wide_spacing_violations] == 0} $output

# TopMetal2: 5 um beside lines wider than 5 um over more than 50 um
lassign [rules_metal tm2_near [list [gds::rect $TOPMETAL2 0 0 6 60] [gds::rect $TOPMETAL2 10 0 12 60]]] code output
check "rules flags TopMetal2 4 um beside a wide line" {[figure $output wide_spacing_violations] == 1 && [regexp -line {^violation: TM2\.bR TopMetal2 } $output]} $output
lassign [rules_metal tm2_short [list [gds::rect $TOPMETAL2 0 0 6 50] [gds::rect $TOPMETAL2 10 0 12 50]]] code output
check "rules passes TopMetal2 over a run of 50 um" {[figure $output wide_spacing_violations] == 0} $output

# hierarchy: a rotated placement puts the N+ 24 um from the tie (17.8 um if
# the rotation were lost)
set nfet [list [gds::rect $ACTIV 10 0 11 1] [gds::rect $METAL1 0 0 0.2 0.2]]
lassign [rules_run sref_rotated [list nfet $nfet top [list [gds::sref nfet 0 0 90] {*}[rules_tie -1 -14]]]] code output
check "rules places a cell rotated by 90 degrees" {[figure $output lub_violations] == 1 && [figure $output lub_worst_um] eq "24.000"} $output

# mirrored about x: 19.5 um, which would be 20.5 um unmirrored
lassign [rules_run sref_mirrored [list nfet $nfet top [list [gds::sref nfet 0 0 0 1] {*}[rules_tie 10 -20.5]]]] code output
check "rules places a mirrored cell" {$code == 0 && [figure $output lub_violations] == 0 && [figure $output lub_worst_um] eq "19.500"} $output

# two levels, rotated inside and mirrored outside: the N+ lands at y -11 to -10
set cells [list nfet $nfet middle [list [gds::sref nfet 0 0 90]] top [list [gds::sref middle 0 0 0 1] {*}[rules_tie -1 8]]]
lassign [rules_run sref_nested $cells] code output
check "rules composes nested placements" {[figure $output lub_worst_um] eq "19.000"} $output

# an array of four ties 20 um apart under a 61 um N+ strip
set cells [list tap [rules_tie 0 0] top [list [gds::aref tap 4 1 0 0 20 10] [gds::rect $ACTIV 0 2 61 3] [gds::rect $METAL1 -5 -5 -4.8 -4.8]]]
lassign [rules_run aref $cells] code output
check "rules expands an array" {[figure $output lub_worst_um] eq "9.708" && [figure $output lub_ties] == 4} $output
check "rules counts the shapes of every array member" {[figure $output shapes_read] == 10} $output

# a metal pair in a rotated cell keeps its violation, at the placed location
set pair [list [gds::rect $METAL1 0 0 0.5 3] [gds::rect $METAL1 0.7 0.5 0.86 2.5]]
lassign [rules_run sref_metal [list pair $pair top [list [gds::sref pair 10 0 90] {*}$tie_only]]] code output
check "rules flags the metal of a rotated cell where it is placed" {[figure $output wide_spacing_violations] == 1 && [regexp {at \(7\.500, 0\.500\) \(9\.500, 0\.700\)} $output]} $output

# inputs that must fail
set good [file join $scratch rules_m1_near.gds]
lassign [tool $rules [file join $scratch no_such_file.gds] top] code output
check "rules fails on a missing file" {$code != 0 && [figure $output lub_violations] eq ""} $output

set file [open $good rb]
set bytes [read $file]
close $file
set truncated [file join $scratch rules_truncated.gds]
set file [open $truncated wb]
puts -nonewline $file [string range $bytes 0 [expr {[string length $bytes] / 2}]]
close $file
lassign [tool $rules $truncated top] code output
check "rules fails on a truncated file" {$code != 0 && [figure $output lub_violations] eq ""} $output

set garbled [file join $scratch rules_garbled.gds]
set file [open $garbled wb]
puts -nonewline $file [string replace $bytes 46 47 "\x10\x03"]
close $file
lassign [tool $rules $garbled top] code output
check "rules fails on a garbled record" {$code != 0 && [figure $output lub_violations] eq ""} $output

set text [file join $scratch rules_text.gds]
set file [open $text w]
puts $file "not a layout, only text"
close $file
lassign [tool $rules $text top] code output
check "rules fails on a text file" {$code != 0 && [figure $output lub_violations] eq ""} $output

lassign [tool $rules $good nocell] code output
check "rules fails on a missing cell" {$code != 0 && [figure $output lub_violations] eq ""} $output

lassign [rules_run no_activ [list top [list [gds::rect $METAL1 0 0 1 1]]]] code output
check "rules fails without Activ" {$code != 0 && [figure $output lub_violations] eq ""} $output
lassign [rules_run no_metal [list top [list [gds::rect $ACTIV 0 0 1 1] {*}[rules_tie 3 0]]]] code output
check "rules fails without metal" {$code != 0 && [figure $output wide_spacing_violations] eq ""} $output
lassign [rules_lub no_tie [list [gds::rect $ACTIV 0 0 1 1]]] code output
check "rules fails on N+ without any tie" {$code != 0 && [figure $output lub_worst_um] eq "" && [figure $output lub_violations] == 1} $output
lassign [rules_metal slanted [list [gds::polygon $METAL1 {0 0 1 0 1.5 1 0 1}]]] code output
check "rules fails on a slanted Metal1 edge" {$code != 0 && [figure $output wide_spacing_violations] eq ""} $output
lassign [rules_run undefined [list top [list [gds::sref nocell 0 0] {*}$tie_only {*}$metal_only]]] code output
check "rules fails on a placement of an undefined cell" {$code != 0 && [figure $output lub_violations] eq ""} $output
