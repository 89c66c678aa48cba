# Plots the write_sweep runs of bench/curves/curves.toml (storage nodes against the word-line level at each corner).
#
#   tclsh doc/curves/write_margin.tcl ?-numbers? PNG RUN_FOLDER...

source [file join [file dirname [info script]] common.tcl]
set arguments [parse_arguments "write_margin.tcl ?-numbers? PNG RUN_FOLDER..." 2]
set png [lindex $arguments 0]

# storage nodes at a word-line level, interpolated on a sweep
proc nodes_at {sweep level} {
    set last ""
    foreach s [dict get $sweep v-sweep] q [dict get $sweep v(xdut.q)] qb [dict get $sweep v(xdut.qb)] {
        if {$last ne "" && $last <= $level && $s >= $level && $s > $last} {
            set share [expr {($level - $last) / ($s - $last)}]
            return [list [expr {$last_q + $share * ($q - $last_q)}] [expr {$last_qb + $share * ($qb - $last_qb)}]]
        }
        lassign [list $s $q $qb] last last_q last_qb
    }
    fail "word-line level $level V lies outside the sweep"
}

# The sweeps start below zero, where the word line presets the cell; only
# the part from zero up is a word-line level.
proc sweep_block {name sweep} {
    set levels {}
    set q {}
    set qb {}
    foreach s [dict get $sweep v-sweep] vq [dict get $sweep v(xdut.q)] vqb [dict get $sweep v(xdut.qb)] {
        if {$s < 0} continue
        lappend levels $s
        lappend q $vq
        lappend qb $vqb
    }
    return [data_block $name $levels $q $qb]
}

set commands ""
set plots(one) {}
set plots(zero) {}
set markers {}
set index 0
foreach folder [lrange $arguments 1 end] {
    set corner [read_corner $folder]
    set name [dict get $corner name]
    set figures [read_figures [file join $folder run.log] {vsupply flip_to_one_v flip_to_zero_v write_margin_mv}]
    incr index
    foreach direction {one zero} {
        set sweep [read_table [file join $folder write_to_$direction.txt] {v-sweep v(xdut.q) v(xdut.qb)}]
        set flip [dict get $figures flip_to_${direction}_v]
        lassign [nodes_at $sweep $flip] q qb
        print_figure ${name}_flip_to_${direction}_v $flip
        print_figure ${name}_q_at_flip_to_${direction}_v $q
        print_figure ${name}_qb_at_flip_to_${direction}_v $qb
        append commands [sweep_block ${direction}_$index $sweep]
        append markers "$direction $flip $q $qb $index\n"
        set label [format "%s\\nflip %.3f V, margin %.0f mV" [corner_title $corner] $flip [expr {1000 * ([dict get $figures vsupply] - $flip)}]]
        lappend plots($direction) "\$${direction}_$index using 1:2 with lines linewidth 2 linecolor $index title \"$label\""
        lappend plots($direction) "\$${direction}_$index using 1:3 with lines linewidth 2 dashtype 2 linecolor $index notitle"
        lappend plots($direction) "\$markers using (strcol(1) eq '$direction' && \$5 == $index ? \$2 : NaN):3 with points pointtype 7 pointsize 1.2 linecolor $index notitle"
        lappend plots($direction) "\$markers using (strcol(1) eq '$direction' && \$5 == $index ? \$2 : NaN):4 with points pointtype 7 pointsize 1.2 linecolor $index notitle"
    }
    print_figure ${name}_write_margin_mv [dict get $figures write_margin_mv]
}
if {$numbers_only} { exit 0 }

append commands "\$markers << EOD\n${markers}EOD\n"
append commands "
set multiplot title 'Write margin by word-line sweep, bitlines at VCLAMP and 0 V, no mismatch (Q solid, QB dashed, dots at the flip)'
set xrange \[0:1.35\]
set yrange \[-0.05:1.4\]
set xtics 0.2
set ytics 0.2
set grid
set xlabel 'word-line level, V'
set ylabel 'V'
set tmargin at screen 0.86
set bmargin at screen 0.11
set lmargin at screen 0.08
set rmargin at screen 0.37
unset key
set title 'Q written from 0 to 1 (BLB pulled low)'
plot [join $plots(one) {, }]
set lmargin at screen 0.42
set rmargin at screen 0.71
unset ylabel
set key at screen 0.72,0.86 left top Left reverse samplen 2 spacing 2.6
set title 'Q written from 1 to 0 (BL pulled low)'
plot [join $plots(zero) {, }]
unset multiplot
"
gnuplot $png $commands
