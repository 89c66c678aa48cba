# Plots the access runs of bench/curves/curves.toml at ss, swept in supply and in temperature with --at.
#
#   tclsh doc/curves/access_supply_temperature.tcl ?-numbers? PNG SUPPLY_FOLDER TEMPERATURE_FOLDER
#
# Each folder is the spec folder of one signoff sim. The supply run at the
# temperature sweep's supply also stands in the temperature panel, so the
# corner's own point is run once.

source [file join [file dirname [info script]] common.tcl]
lassign [parse_arguments "access_supply_temperature.tcl ?-numbers? PNG SUPPLY_FOLDER TEMPERATURE_FOLDER" 3] \
    png supply_folder temperature_folder

# {vdd temp access excursion misreads corner} of every access run in a folder
proc access_runs {folder} {
    set runs {}
    foreach run [lsort [glob -nocomplain -type d -directory [file join $folder access] *]] {
        set corner [read_corner $run]
        set figures [read_figures [file join $run run.log] {misreads t_access_ns bl_excursion_mv}]
        lappend runs [list [dict get $corner vdd] [dict get $corner temp] \
            [dict get $figures t_access_ns] [dict get $figures bl_excursion_mv] \
            [dict get $figures misreads] [dict get $corner name]]
    }
    if {![llength $runs]} { fail "$folder holds no access run" }
    return $runs
}

proc only {runs index what} {
    set values [lsort -unique -real [lmap run $runs { lindex $run $index }]]
    if {[llength $values] != 1} { fail "the $what sweep runs at more than one [lindex {supply temperature} $index]: $values" }
    return [lindex $values 0]
}

set supply_runs [lsort -real -index 0 [access_runs $supply_folder]]
set temperature_runs [access_runs $temperature_folder]
set supply_temp [only $supply_runs 1 supply]
set temperature_vdd [only $temperature_runs 0 temperature]
foreach run $supply_runs {
    if {[lindex $run 0] == $temperature_vdd && [lindex $run 1] ni [lmap other $temperature_runs { lindex $other 1 }]} {
        lappend temperature_runs $run
    }
}
set temperature_runs [lsort -real -index 1 $temperature_runs]
set corners [lsort -unique [lmap run [concat $supply_runs $temperature_runs] { lindex $run 5 }]]
if {[llength $corners] != 1} { fail "the runs come from more than one corner: $corners" }

foreach run $supply_runs {
    lassign $run vdd temp access excursion misreads
    print_figure "t_access_ns_vdd_$vdd" $access
    print_figure "bl_excursion_mv_vdd_$vdd" $excursion
    print_figure "misreads_vdd_$vdd" $misreads
}
foreach run $temperature_runs {
    lassign $run vdd temp access excursion misreads
    print_figure "t_access_ns_temp_$temp" $access
    print_figure "bl_excursion_mv_temp_$temp" $excursion
    print_figure "misreads_temp_$temp" $misreads
}
if {$numbers_only} { exit 0 }

# Every point carries its access time; a run with a misread counts the whole
# cycle in the deck, so its label says so.
proc point_label {run} {
    lassign $run vdd temp access excursion misreads
    if {$misreads > 0} { return [format "%.2f ns, %d misread" $access [expr {int($misreads)}]] }
    return [format "%.2f ns" $access]
}
set commands [data_block supply \
    [lmap run $supply_runs { lindex $run 0 }] \
    [lmap run $supply_runs { lindex $run 2 }] \
    [lmap run $supply_runs { format {"%s"} [point_label $run] }]]
append commands [data_block temperature \
    [lmap run $temperature_runs { lindex $run 1 }] \
    [lmap run $temperature_runs { lindex $run 2 }] \
    [lmap run $temperature_runs { format {"%s"} [point_label $run] }]]
append commands "
set multiplot layout 1,2 title 'Read access, clock edge to Q15, worst read of the access bench, [lindex $corners 0] corner, column extracted'
set grid
unset key
set ylabel 'access, ns'
set yrange \[0:*\]
set offsets 0.03, 0.03, graph 0.1, 0
set title 'against supply at $supply_temp C'
set xlabel 'VDD, V'
plot \$supply using 1:2 with linespoints linewidth 2 pointtype 7, \\
     '' using 1:2:3 with labels offset 0,1.2 font ',9'
set offsets 15, 15, graph 0.1, 0
set title 'against temperature at $temperature_vdd V'
set xlabel 'temperature, C'
plot \$temperature using 1:2 with linespoints linewidth 2 pointtype 7, \\
     '' using 1:2:3 with labels offset 0,1.2 font ',9'
unset multiplot
"
gnuplot $png $commands
