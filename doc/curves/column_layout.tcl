# Frames the picture of the drawn column slice from doc/curves/layout_png.py with a scale in um.
#
#   tclsh doc/curves/column_layout.tcl PNG PREFIX

source [file join [file dirname [info script]] common.tcl]
if {$argc != 2} {
    puts stderr "usage: column_layout.tcl PNG PREFIX"
    exit 2
}
lassign $argv png prefix

set marked {VBN SE SE_N VBP VBC SAE Q BL PRE_N WL0 WL15}
set box ""
set tics {}
foreach line [split [string trim [read_text ${prefix}_pins.txt]] \n] {
    if {[lindex $line 0] eq "box"} {
        set box [lrange $line 1 end]
        continue
    }
    if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} { fail "${prefix}_pins.txt: not a pin: $line" }
    lassign $line name place
    if {$name in $marked} { lappend tics "\"$name\" $place" }
}
if {[llength $box] != 4} { fail "${prefix}_pins.txt gives no box" }
foreach value $box {
    if {![string is double -strict $value]} { fail "${prefix}_pins.txt: not a box: $box" }
}
lassign $box along_from along_to across_from across_to
set picture [file normalize ${prefix}.png]
if {![file exists $picture]} { fail "no picture $picture" }

# The picture spans the box exactly, so its pixel pitch sets dx and dy.
set file [open $picture rb]
binary scan [read $file 24] x16IuIu pixels_wide pixels_high
close $file
set dx [expr {($along_to - $along_from) / $pixels_wide}]
set dy [expr {($across_to - $across_from) / $pixels_high}]
set length [format %.1f [expr {$along_to - $along_from}]]
set width [format %.1f [expr {$across_to - $across_from}]]

# Fixed margins on a 1600 x 240 canvas, with the height of the plot set to keep
# the picture's aspect (gnuplot drops size ratio -1 once a margin is fixed).
set left 0.035
set right 0.99
set bottom 0.22
set top [expr {$bottom + ($right - $left) * 1600.0 / 240.0 * ($across_to - $across_from) / ($along_to - $along_from)}]

set commands "
set title 'Column slice as drawn, $length x $width um: sense stage and latch at the left, bitcell array (WL0 to WL15) at the right'
set lmargin at screen $left
set rmargin at screen $right
set bmargin at screen $bottom
set tmargin at screen $top
set xrange \[$along_from:$along_to\]
set yrange \[$across_from:$across_to\]
set xtics 10 out nomirror
set mxtics 2
set ytics 4 out nomirror
set x2tics out rotate by 90 left ([join $tics {, }])
set xlabel 'along the slice, um'
set ylabel 'um'
unset key
plot '$picture' binary filetype=png origin=($along_from,$across_from) dx=$dx dy=$dy with rgbimage
"
gnuplot $png $commands 1600,240
