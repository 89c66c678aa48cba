# Plots the read_wave run of bench/curves/curves.toml (one read at ss, drawn column extracted).
#
#   tclsh doc/curves/read_waveform.tcl ?-numbers? PNG RUN_FOLDER

source [file join [file dirname [info script]] common.tcl]
lassign [parse_arguments "read_waveform.tcl ?-numbers? PNG RUN_FOLDER" 2] png folder

set names {time v(clk) v(xmacro.wl15) v(xmacro.bl15) v(xmacro.blb15) v(vclamp) v(xmacro.xcol15.in) v(xmacro.xcol15.inb) v(q15)}
set table [read_table [file join $folder read_wave.txt] $names]
set figures [read_figures [file join $folder run.log] {read_edge_ns t_access_ns}]
set corner [read_corner $folder]
set edge [dict get $figures read_edge_ns]
set access [dict get $figures t_access_ns]

# window from 1 ns before the read's clock edge, times from that edge
set time {}
set clock {}
set word_line {}
set bl {}
set blb {}
set latch_in {}
set latch_inb {}
set q {}
set bl_peak 0.0
set blb_peak 0.0
foreach t [dict get $table time] \
        vclk [dict get $table v(clk)] vwl [dict get $table v(xmacro.wl15)] \
        vbl [dict get $table v(xmacro.bl15)] vblb [dict get $table v(xmacro.blb15)] \
        vclamp [dict get $table v(vclamp)] vin [dict get $table v(xmacro.xcol15.in)] \
        vinb [dict get $table v(xmacro.xcol15.inb)] vq [dict get $table v(q15)] {
    set ns [expr {$t * 1e9 - $edge}]
    if {$ns < -1.0} continue
    set dbl [expr {1000 * ($vbl - $vclamp)}]
    set dblb [expr {1000 * ($vblb - $vclamp)}]
    lappend time $ns
    lappend clock $vclk
    lappend word_line $vwl
    lappend bl $dbl
    lappend blb $dblb
    lappend latch_in $vin
    lappend latch_inb $vinb
    lappend q $vq
    if {$ns >= 0 && abs($dbl) > abs($bl_peak)} { set bl_peak $dbl }
    if {$ns >= 0 && abs($dblb) > abs($blb_peak)} { set blb_peak $dblb }
}
if {[llength $time] < 2 || [lindex $time end] < 1.0} { fail "$folder: the run ends before the read at $edge ns" }

print_figure read_edge_ns $edge
print_figure t_access_ns $access
print_figure bl15_peak_mv $bl_peak
print_figure blb15_peak_mv $blb_peak
if {$numbers_only} { exit 0 }

set title "Read of word 15 (zeros) after a write of ones into word 13, [corner_title $corner], column extracted"
set last [lindex $time end]
set commands [data_block wave $time $clock $word_line $bl $blb $latch_in $latch_inb $q]
append commands "
set multiplot layout 4,1 title '$title' margins 0.1,0.84,0.1,0.92 spacing 0,0.025
set xrange \[-1:$last\]
set grid
set key outside right top Left reverse samplen 2
set arrow 1 from $access, graph 0 to $access, graph 1 nohead dashtype 2 linecolor rgb 'gray40'
set format x ''
set ylabel 'V'
set yrange \[-0.1:*\]
plot \$wave using 1:2 with lines linewidth 2 title 'CLK', \\
     '' using 1:3 with lines linewidth 2 title 'WL15'
set ylabel 'mV from VCLAMP'
set yrange \[*:*\]
plot \$wave using 1:4 with lines linewidth 2 title 'BL15', \\
     '' using 1:5 with lines linewidth 2 title 'BLB15'
set ylabel 'V'
set yrange \[-0.1:*\]
plot \$wave using 1:6 with lines linewidth 2 title 'latch IN', \\
     '' using 1:7 with lines linewidth 2 title 'latch INB'
set format x '%g'
set xlabel 'time from the clock edge of the read, ns'
set label 1 sprintf('access %.2f ns', $access) at $access, graph 0.5 offset 1,0
plot \$wave using 1:8 with lines linewidth 2 linecolor rgb 'black' title 'Q15'
unset multiplot
"
gnuplot $png $commands
