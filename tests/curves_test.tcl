# doc/curves scripts: the figures that they read off run folders

set curves [file join $root doc curves]
set runs [file join $scratch curves]
file delete -force $runs
file mkdir $runs

proc write_file {path text} {
    file mkdir [file dirname $path]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# a run folder as signoff leaves it: the corner line of run.sp, the log and
# wrdata tables
proc write_run {folder corner log tables} {
    write_file [file join $folder run.sp] "* run at $corner\n.end\n"
    write_file [file join $folder run.log] $log
    dict for {name rows} $tables {
        set text ""
        foreach row $rows { append text " " [join $row "  "] \n }
        write_file [file join $folder $name] $text
    }
}

# read_waveform: a read at 60 ns with BL15 80 mV above VCLAMP and BLB15 50 mV
# below it in the read cycle; the 200 mV on BL15 before the clock edge lies
# outside the cycle and must not count
set rows [list {time v(clk) v(xmacro.wl15) v(xmacro.bl15) v(xmacro.blb15) v(vclamp) v(xmacro.xcol15.in) v(xmacro.xcol15.inb) v(q15)}]
foreach {ns bl blb} {58.5 0.83 0.83  59.5 1.03 0.83  60 0.83 0.83  62 0.91 0.80  63 0.86 0.78  70 0.83 0.83} {
    lappend rows [list [expr {$ns * 1e-9}] 1.08 0.5 $bl $blb 0.83 0.2 0.1 1.08]
}
set read [file join $runs read]
write_run $read "ss, 1.08 V, -40 C, res wcs, cap wcs, hbt wcs" \
    "read_edge_ns = 6.0000000000e+01\nt_access_ns = 3.5000000000e+00\n" [dict create read_wave.txt $rows]
set script [file join $curves read_waveform.tcl]
lassign [tool $script -numbers [file join $runs read.png] $read] code output
check "read_waveform reads the access time" {$code == 0 && [figure $output t_access_ns] == 3.5} "exit $code, $output"
check "read_waveform takes the bitline excursions in the read cycle" \
    {abs([figure $output bl15_peak_mv] - 80) < 0.01 && abs([figure $output blb15_peak_mv] + 50) < 0.01} $output
set garbled [lreplace $rows 3 3 {6e-8 1.08 0.5 0.83 nonsense 0.83 0.2 0.1 1.08}]
set broken [file join $runs read_garbled]
write_run $broken "ss, 1.08 V, -40 C" "read_edge_ns = 60\nt_access_ns = 3.5\n" [dict create read_wave.txt $garbled]
lassign [tool $script -numbers [file join $runs read.png] $broken] code output
check "read_waveform fails on a garbled table" {$code != 0 && [figure $output bl15_peak_mv] eq ""} $output
lassign [tool $script -numbers [file join $runs read.png] [file join $runs no_such_run]] code output
check "read_waveform fails on a missing run" {$code != 0} $output
write_run $broken "ss, 1.08 V, -40 C" "read_edge_ns = 60\n" [dict create read_wave.txt $rows]
lassign [tool $script -numbers [file join $runs read.png] $broken] code output
check "read_waveform fails on a log without the access time" {$code != 0} $output

# read_butterfly: an inverter falling as QB = 1.8 - 3 Q, mirrored for the
# second curve, trips between the points at 0.4 and 0.5 V, at 0.45 V
set q_forced [list {v-sweep v(xdut.q) v(xdut.qb)}]
set qb_forced [list {v-sweep v(xdut.q) v(xdut.qb)}]
for {set step 0} {$step <= 12} {incr step} {
    set level [expr {$step / 10.0}]
    set answer [expr {min(1.2, max(0.0, 1.8 - 3 * $level))}]
    lappend q_forced [list $level $level $answer]
    lappend qb_forced [list $level $answer $level]
}
set cell [file join $runs butterfly]
write_run $cell "tt, 1.2 V, 27 C" \
    "snm_q_low_mv = 2.1050000000e+02\nsnm_q_high_mv = 2.2000000000e+02\nread_snm_mv = 2.1050000000e+02\n" \
    [dict create butterfly_q_forced.txt $q_forced butterfly_qb_forced.txt $qb_forced]
set script [file join $curves read_butterfly.tcl]
lassign [tool $script -numbers [file join $runs butterfly.png] $cell] code output
check "read_butterfly reads the SNM" {$code == 0 && [figure $output tt_read_snm_mv] == 210.5} "exit $code, $output"
check "read_butterfly finds the trip point" {abs([figure $output tt_trip_v] - 0.45) < 1e-6} $output
set broken [file join $runs butterfly_garbled]
write_run $broken "tt, 1.2 V, 27 C" "snm_q_low_mv = 1\nsnm_q_high_mv = 1\nread_snm_mv = 1\n" \
    [dict create butterfly_q_forced.txt [lreplace $q_forced 5 5 {0.4 0.4}] butterfly_qb_forced.txt $qb_forced]
lassign [tool $script -numbers [file join $runs butterfly.png] $broken] code output
check "read_butterfly fails on a short row" {$code != 0} $output
file delete [file join $broken butterfly_q_forced.txt]
lassign [tool $script -numbers [file join $runs butterfly.png] $broken] code output
check "read_butterfly fails on a missing curve" {$code != 0} $output

# write_margin: Q = 0.5 WL and QB = VDD - WL from zero up, after a preset below
# zero; at a flip of 0.62 V the dots sit at 0.31 and 0.58 V. ngspice prints a
# vector of another plot with the plot's name.
proc write_sweep {rising} {
    set rows [list {v-sweep v(xdut.q) v(xdut.qb)}]
    for {set step -1} {$step <= 24} {incr step} {
        set level [expr {$step * 0.05}]
        if {$level < 0} {
            set pair {0 1.2}
        } else {
            set pair [list [expr {0.5 * $level}] [expr {1.2 - $level}]]
        }
        if {!$rising} { set pair [lreverse $pair] }
        lappend rows [list $level {*}$pair]
    }
    return $rows
}
set log "const.vsupply = 1.2000000000e+00\nconst.flip_to_one_v = 6.2000000000e-01\nconst.flip_to_zero_v = 5.5000000000e-01\ndc2.write_margin_mv = 5.8000000000e+02\n"
set cell [file join $runs write]
write_run $cell "ff, 1.32 V, 105 C" $log [dict create write_to_one.txt [write_sweep 1] write_to_zero.txt [write_sweep 0]]
set script [file join $curves write_margin.tcl]
lassign [tool $script -numbers [file join $runs write.png] $cell] code output
check "write_margin reads the flip points" {$code == 0 && [figure $output ff_flip_to_one_v] == 0.62 && [figure $output ff_write_margin_mv] == 580} "exit $code, $output"
check "write_margin places the dots on Q and QB" \
    {abs([figure $output ff_q_at_flip_to_one_v] - 0.31) < 1e-6 && abs([figure $output ff_qb_at_flip_to_one_v] - 0.58) < 1e-6} $output
check "write_margin places the dots of the write to zero" \
    {abs([figure $output ff_q_at_flip_to_zero_v] - 0.65) < 1e-6 && abs([figure $output ff_qb_at_flip_to_zero_v] - 0.275) < 1e-6} $output
set broken [file join $runs write_broken]
write_run $broken "ff, 1.32 V, 105 C" [string map {6.2000000000e-01 1.5} $log] \
    [dict create write_to_one.txt [write_sweep 1] write_to_zero.txt [write_sweep 0]]
lassign [tool $script -numbers [file join $runs write.png] $broken] code output
check "write_margin fails on a flip outside the sweep" {$code != 0} $output
write_run $broken "ff, 1.32 V, 105 C" $log [dict create write_to_one.txt [write_sweep 1]]
file delete [file join $broken write_to_zero.txt]
lassign [tool $script -numbers [file join $runs write.png] $broken] code output
check "write_margin fails on a missing sweep" {$code != 0} $output

# access_supply_temperature: three supplies at -40 C and two temperatures at
# 1.08 V; the 1.08 V run of the supply sweep joins the temperature panel
proc access_run {folder name vdd temp access} {
    write_run [file join $folder access $name] "ss, $vdd V, $temp C, res wcs, cap wcs, hbt wcs" \
        "misreads = 0.0000000000e+00\nt_access_ns = $access\nbl_excursion_mv = 1.5000000000e+02\n" {}
}
set supply [file join $runs access_supply]
set temperature [file join $runs access_temperature]
access_run $supply ss_temp_-40_vdd_1.08 1.08 -40 3.9
access_run $supply ss_temp_-40_vdd_1.2 1.2 -40 3.1
access_run $supply ss_temp_-40_vdd_1.32 1.32 -40 2.6
access_run $temperature ss_temp_27.0 1.08 27 3.8
access_run $temperature ss_temp_105.0 1.08 105 3.85
set script [file join $curves access_supply_temperature.tcl]
lassign [tool $script -numbers [file join $runs access.png] $supply $temperature] code output
check "access reads each supply" {$code == 0 && [figure $output t_access_ns_vdd_1.2] == 3.1 && [figure $output t_access_ns_vdd_1.32] == 2.6} "exit $code, $output"
check "access takes -40 C from the supply sweep" {[figure $output t_access_ns_temp_-40] == 3.9 && [figure $output t_access_ns_temp_105] == 3.85} $output
access_run $temperature ss_temp_27.0 1.2 27 3.8
lassign [tool $script -numbers [file join $runs access.png] $supply $temperature] code output
check "access fails on a temperature sweep at two supplies" {$code != 0} $output
access_run $temperature ss_temp_27.0 1.08 27 nonsense
lassign [tool $script -numbers [file join $runs access.png] $supply $temperature] code output
check "access fails on a garbled log" {$code != 0} $output
lassign [tool $script -numbers [file join $runs access.png] $supply [file join $runs no_such_folder]] code output
check "access fails on a missing folder" {$code != 0} $output
access_run $temperature ss_temp_27.0 1.08 27 3.8

# Plots: gnuplot is not installed in CI, so these run only where it is.
if {[auto_execok gnuplot] eq ""} {
    puts "skip: gnuplot is not installed, so the curve plots were not tested"
} else {
    foreach {name arguments} [list \
            read_waveform [list $read] \
            read_butterfly [list [file join $runs butterfly]] \
            write_margin [list [file join $runs write]] \
            access_supply_temperature [list $supply $temperature]] {
        set png [file join $runs $name.png]
        lassign [tool [file join $curves $name.tcl] $png {*}$arguments] code output
        set text ""
        if {[file exists $png]} {
            set file [open $png rb]
            set text [read $file]
            close $file
        }
        check "$name plots a PNG that says it is generated" \
            {$code == 0 && [string range $text 1 3] eq "PNG" && [string first "Generated by" $text] > 0} "exit $code, $output"
    }
}
