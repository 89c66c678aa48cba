# Plots the butterfly runs of bench/curves/curves.toml (read butterfly of the bitcell at each corner, no mismatch).
#
#   tclsh doc/curves/read_butterfly.tcl ?-numbers? PNG RUN_FOLDER...

source [file join [file dirname [info script]] common.tcl]
set arguments [parse_arguments "read_butterfly.tcl ?-numbers? PNG RUN_FOLDER..." 2]
set png [lindex $arguments 0]

# Each run gives two transfer curves in the Q-QB plane (Q forced with QB
# answering, then QB forced with Q answering) and the SNM that its deck took
# from them. The trip point is where the first curve crosses Q = QB.
set commands ""
set plots {}
set index 0
foreach folder [lrange $arguments 1 end] {
    set corner [read_corner $folder]
    set name [dict get $corner name]
    set figures [read_figures [file join $folder run.log] {read_snm_mv}]
    set q_forced [read_table [file join $folder butterfly_q_forced.txt] {v(xdut.q) v(xdut.qb)}]
    set qb_forced [read_table [file join $folder butterfly_qb_forced.txt] {v(xdut.q) v(xdut.qb)}]

    set trip ""
    set last_q ""
    foreach q [dict get $q_forced v(xdut.q)] qb [dict get $q_forced v(xdut.qb)] {
        set difference [expr {$qb - $q}]
        if {$last_q ne "" && $last_difference > 0 && $difference <= 0} {
            set trip [expr {$last_q + ($q - $last_q) * $last_difference / ($last_difference - $difference)}]
            break
        }
        set last_q $q
        set last_difference $difference
    }
    if {$trip eq ""} { fail "$folder: QB never falls below Q on the curve with Q forced" }

    print_figure ${name}_read_snm_mv [dict get $figures read_snm_mv]
    print_figure ${name}_trip_v $trip

    incr index
    append commands [data_block q_forced_$index [dict get $q_forced v(xdut.q)] [dict get $q_forced v(xdut.qb)]]
    append commands [data_block qb_forced_$index [dict get $qb_forced v(xdut.q)] [dict get $qb_forced v(xdut.qb)]]
    set label [format "%s: SNM %.0f mV" [corner_title $corner] [dict get $figures read_snm_mv]]
    lappend plots "\$q_forced_$index using 1:2 with lines linewidth 2 linecolor $index title '$label'"
    lappend plots "\$qb_forced_$index using 1:2 with lines linewidth 2 linecolor $index notitle"
}
if {$numbers_only} { exit 0 }

append commands "
set title 'Read butterfly, word line at VDD, bitlines at VCLAMP, no mismatch'
set size ratio -1
set xrange \[0:1.35\]
set yrange \[0:1.35\]
set xtics 0.2
set ytics 0.2
set grid
set xlabel 'Q, V'
set ylabel 'QB, V'
set key outside right center Left reverse samplen 2
plot [join $plots {, }]
"
gnuplot $png $commands
