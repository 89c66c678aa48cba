# March C- controller through the stock OpenROAD flow, then timed one corner at a time
#
#   tclsh flow/flow.tcl [RUN_FOLDER]          (default $SIGNOFF_DIR)
#   tclsh flow/flow.tcl --figures RUN_FOLDER  (only reads the reports of a finished run)
#
# Run output goes under RUN_FOLDER (WORK_HOME of the flow), and the timing
# reports of the two corners into its folder timing.

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc write_file {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

proc read_file {path} {
    if {![file readable $path]} { fail "missing report $path" }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# Violations left by the detailed router, and nets that still break the
# antenna rule after its repair, from the flow's metrics of the route step.
proc route_violations {path} {
    set text [read_file $path]
    if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(-?[0-9]+)\s*[,\}]} $text -> errors]} {
        fail "no detailed-route violation count in $path"
    }
    set antenna [regexp -all -inline {"detailedroute__antenna__violating__nets"\s*:\s*(-?[0-9]+)\s*[,\}]} $text]
    if {![llength $antenna]} { fail "no antenna count in $path" }
    return [expr {$errors + [lindex $antenna end]}]
}

# Slack of the worst path of a report_checks report
proc worst_slack {path} {
    set text [read_file $path]
    if {[regexp {No paths found} $text]} { fail "no timed path in $path" }
    set slacks [regexp -all -inline -line {^\s*(-?[0-9]+\.[0-9]+)\s+slack \((?:MET|VIOLATED)\)\s*$} $text]
    if {![llength $slacks]} { fail "no slack in $path" }
    set worst ""
    foreach {line value} $slacks {
        if {$worst eq "" || $value < $worst} { set worst $value }
    }
    return $worst
}

# The session of each corner must have held the derates, left check_setup
# silent and annotated every driver from the SPEF. The one exception is the
# dummy loads that the tree builder places, whose outputs have no net.
proc session_checks {reports corner} {
    set constraints [read_file [file join $reports constraints_$corner.sdc]]
    if {![regexp -line {^set_timing_derate -early 0\.95(00)?$} $constraints]
        || ![regexp -line {^set_timing_derate -late 1\.05(00)?$} $constraints]} {
        fail "the $corner session did not hold derates of 0.95 and 1.05"
    }
    set path [file join $reports checks_$corner.rpt]
    if {[string trim [read_file $path]] ne ""} { fail "check_setup found problems at $corner (see $path)" }
    set path [file join $reports parasitics_$corner.rpt]
    set text [read_file $path]
    if {![regexp -line {^Found ([0-9]+) unannotated drivers\.$} $text -> count]
        || ![regexp -line {^Found ([0-9]+) partially unannotated drivers\.$} $text -> partial]} {
        fail "no parasitic annotation count in $path"
    }
    set listed [regexp -all -inline -line {^ (\S+)$} $text]
    set missing $partial
    foreach {line pin} $listed {
        if {![regexp {^clkload[0-9]+/} $pin]} { incr missing }
    }
    if {[llength $listed] / 2 != $count} { fail "unannotated drivers listed and counted differ in $path" }
    if {$missing} { fail "$missing drivers at $corner have no routed parasitics (see $path)" }
}

proc print_figures {run} {
    set reports [file join $run timing]
    set figures [list route_violations [route_violations [file join $run logs ihp-sg13g2 march_bist base 5_2_route.json]]]
    foreach corner {slow fast} {
        session_checks $reports $corner
        lappend figures setup_slack_${corner}_ns [worst_slack [file join $reports setup_$corner.rpt]]
        lappend figures hold_slack_${corner}_ns [worst_slack [file join $reports hold_$corner.rpt]]
    }
    foreach {name value} $figures { puts "$name = $value" }
}

# Reports only
if {[lindex $argv 0] eq "--figures"} {
    if {[llength $argv] != 2} { fail "usage: tclsh flow/flow.tcl --figures RUN_FOLDER" }
    print_figures [file normalize [lindex $argv 1]]
    exit 0
}

# Run folder and tools
if {[llength $argv] == 1} {
    set run [file normalize [lindex $argv 0]]
} elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)]} {
    set run [file normalize $env(SIGNOFF_DIR)]
} else {
    fail "usage: tclsh flow/flow.tcl RUN_FOLDER, or set SIGNOFF_DIR"
}
if {![info exists env(FLOW_HOME)] || ![file exists [file join $env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME does not hold the OpenROAD flow"
}
foreach tool {make yosys openroad signoff} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not installed" }
}

# The port budgets count from the mean clock arrival at the registers, with
# the procedures that signoff installs beside its command.
set command [lindex [auto_execok signoff] 0]
while {[file type $command] eq "link"} {
    set command [file join [file dirname $command] [file readlink $command]]
}
set arrival [file join [file dirname [file dirname $command]] sdc.tcl]
if {![file readable $arrival]} { fail "no $arrival beside the signoff command" }

file mkdir $run
set started [clock milliseconds]

# Constraints
# The macro samples A, CS, WE and D at the edge and drives Q 1.9 ns (ff) to
# 3.9 ns (ss) after it, so the datasheet's setup and hold times are the
# output delays and its access range the input delay. start and rst_n come
# from flip-flops of the system on the same clock.
set sdc [file join $run march_bist.sdc]
write_file $sdc [subst -nocommands {# March C- controller beside the heath-clamp macro, 10 ns clock
create_clock -name clk -period 10.0 [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]
set_timing_derate -late 1.05
set_timing_derate -early 0.95

source $arrival
set outside [at_mean_arrival clk]

# macro pins
set_output_delay {*}\$outside -max 0.07 [get_ports {cs we addr[*]}]
set_output_delay {*}\$outside -min -0.07 [get_ports {cs we addr[*]}]
set_output_delay {*}\$outside -max 0.03 [get_ports {wdata[*]}]
set_output_delay {*}\$outside -min -0.15 [get_ports {wdata[*]}]
set_input_delay {*}\$outside -max 3.9 [get_ports {q[*]}]
set_input_delay {*}\$outside -min 1.9 [get_ports {q[*]}]

# system side
set_input_delay {*}\$outside -max 2.0 [get_ports {start rst_n}]
set_input_delay {*}\$outside -min 0.5 [get_ports {start rst_n}]
set_output_delay {*}\$outside -max 2.0 [get_ports {busy done fail fail_addr[*]}]
set_output_delay {*}\$outside -min 0.0 [get_ports {busy done fail fail_addr[*]}]
}]

# Timing repair after the tree sees the port budgets against the built tree.
set post_cts [file join $run post_cts.tcl]
write_file $post_cts "set ::clock_tree_built 1
read_sdc $sdc
repair_timing_helper
detailed_placement
"

# The platform's tracks miss the cells' grid; these pitches and a lighter
# layer adjustment cut the routing time.
set tracks [file join $run make_tracks.tcl]
write_file $tracks "make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
"
set fastroute [file join $run fastroute.tcl]
write_file $fastroute {set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
}

# Flow settings
set config [file join $run config.mk]
write_file $config "export DESIGN_NAME = march_bist
export DESIGN_NICKNAME = march_bist
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = [file join $root rtl march_bist.sv]
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $sdc
export CORNERS = slow fast
export CORE_UTILIZATION = 30
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $post_cts
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export MAKE_TRACKS = $tracks
export FASTROUTE_TCL = $fastroute
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
"

# Stock flow
set env(WORK_HOME) $run
set env(TMPDIR) /tmp
set env(NUM_CORES) 2
set make [list make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config WORK_HOME=$run]
set flow_log [file join $run flow.log]
if {[catch {exec {*}$make finish >& $flow_log} message]} {
    fail "the flow stopped (see $flow_log): [lindex [split $message \n] end]"
}

set results [file join $run results ihp-sg13g2 march_bist base]
foreach name {6_final.odb 6_final.spef} {
    if {![file exists [file join $results $name]]} { fail "the flow left no $name" }
}
set libraries {}
foreach corner {slow fast} {
    set name [string toupper $corner]_LIB_FILES
    if {[catch {exec {*}$make print-$name 2>@1} printed] || ![regexp -line "^$name: (.+)\$" $printed -> files]} {
        fail "the flow gives no $name"
    }
    dict set libraries $corner [string trim $files]
}

# Sign-off timing, one corner a session. The flow extracts one set of
# parasitics, with its nominal rules, so both corners read the same SPEF.
set reports [file join $run timing]
file delete -force $reports
file mkdir $reports
foreach corner {slow fast} {
    set script [file join $run time_$corner.tcl]
    set lines [list "read_db [file join $results 6_final.odb]"]
    foreach library [dict get $libraries $corner] { lappend lines "read_liberty $library" }
    lappend lines "read_spef [file join $results 6_final.spef]" \
        "set ::clock_tree_built 1" \
        "read_sdc $sdc" \
        "set sta_recovery_removal_checks_enabled 1" \
        "write_sdc -no_timestamp [file join $reports constraints_$corner.sdc]"
    foreach {name command} [list \
            setup "report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3" \
            hold "report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3" \
            checks "check_setup -verbose" \
            parasitics "report_parasitic_annotation -report_unannotated"] {
        lappend lines "sta::redirect_file_begin [file join $reports ${name}_$corner.rpt]" $command "sta::redirect_file_end"
    }
    write_file $script "[join $lines \n]\n"
    set log [file join $run time_$corner.log]
    if {[catch {exec openroad -no_init -no_splash -exit $script >& $log} message]} {
        fail "timing at $corner stopped (see $log)"
    }
}

# Wall time, and the CPU time of every finished child from /proc
set wall [expr {([clock milliseconds] - $started) / 1000.0}]
set file [open /proc/self/stat]
set stat [read $file]
close $file
set ticks [exec getconf CLK_TCK]
set fields [split [string range $stat [expr {[string last ")" $stat] + 2}] end]]
set cpu [expr {([lindex $fields 13] + [lindex $fields 14]) / double($ticks)}]
puts [format "flow: %.0f s of wall time, %.0f s of CPU time in the tools, reports in %s" $wall $cpu $run]
print_figures $run
