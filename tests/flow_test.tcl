# flow/flow.tcl: figures from the reports of a finished run

proc write_text {path text} {
    file mkdir [file dirname $path]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# One path as report_checks prints it, cut to its ends and slack
proc timing_path {endpoint slack} {
    set status [expr {$slack < 0 ? "VIOLATED" : "MET"}]
    return "Startpoint: wdata\[0\]\$_DFFE_PN0P_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: $endpoint (output port clocked by clk)
Path Group: clk
Path Type: max
---------------------------------------------------------------------------------
                                    10.121   data required time
                                    -5.346   data arrival time
---------------------------------------------------------------------------------
[format %42.3f $slack]   slack ($status)

"
}

# A finished run: 3 router violations and 2 antenna nets after repair; the
# worst setup slack comes last at slow and first at fast
proc write_run {run} {
    write_text [file join $run logs ihp-sg13g2 march_bist base 5_2_route.json] "{
    \"detailedroute__antenna__violating__nets\": 5,
    \"detailedroute__route__drc_errors\": 3,
    \"detailedroute__antenna__violating__nets\": 2
}
"
    set reports [file join $run timing]
    write_text [file join $reports setup_slow.rpt] "[timing_path cs 4.449][timing_path wdata\[3\] -0.120]"
    write_text [file join $reports setup_fast.rpt] "[timing_path fail 2.250][timing_path cs 5.416]"
    write_text [file join $reports hold_slow.rpt] "[timing_path addr\[1\] 0.316][timing_path we 0.500]"
    write_text [file join $reports hold_fast.rpt] "[timing_path we 0.300][timing_path wdata\[12\] 0.112]"
    foreach corner {slow fast} {
        write_text [file join $reports constraints_$corner.sdc] "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
        write_text [file join $reports checks_$corner.rpt] ""
        write_text [file join $reports parasitics_$corner.rpt] "Found 1 unannotated drivers.\n clkload0/Y\nFound 0 partially unannotated drivers.\n"
    }
}

set flow [file join $root flow flow.tcl]
set run [file join $scratch flow_run]

# Known answers
file delete -force $run
write_run $run
lassign [tool $flow --figures $run] code output
check "flow adds router and antenna violations" {$code == 0 && [figure $output route_violations] == 5} $output
check "flow keeps a negative setup slack, worst last" {[figure $output setup_slack_slow_ns] == -0.120} $output
check "flow finds the worst setup slack first" {[figure $output setup_slack_fast_ns] == 2.250} $output
check "flow reads the slow hold slack" {[figure $output hold_slack_slow_ns] == 0.316} $output
check "flow reads the fast hold slack" {[figure $output hold_slack_fast_ns] == 0.112} $output

# Broken runs must fail: each case spoils one file of a fresh run
set reports [file join $run timing]
foreach {label path text} [list \
        "a missing route count" [file join $run logs ihp-sg13g2 march_bist base 5_2_route.json] "{\"detailedroute__antenna__violating__nets\": 0}\n" \
        "a garbled route count" [file join $run logs ihp-sg13g2 march_bist base 5_2_route.json] "{\"detailedroute__route__drc_errors\": many, \"detailedroute__antenna__violating__nets\": 0}\n" \
        "a report with no path" [file join $reports hold_fast.rpt] "No paths found.\n" \
        "a report with no slack" [file join $reports setup_slow.rpt] "Startpoint: cs\n" \
        "a session without the late derate" [file join $reports constraints_fast.sdc] "set_timing_derate -early 0.9500\n" \
        "a warning of check_setup" [file join $reports checks_slow.rpt] "Warning: There is 1 unconstrained endpoint.\n" \
        "a driver without parasitics" [file join $reports parasitics_fast.rpt] "Found 2 unannotated drivers.\n clkload0/Y\n _235_/Y\nFound 0 partially unannotated drivers.\n"] {
    file delete -force $run
    write_run $run
    write_text $path $text
    lassign [tool $flow --figures $run] code output
    check "flow fails on $label" {$code != 0 && [figure $output setup_slack_fast_ns] eq ""} $output
}

file delete -force $run
write_run $run
file delete [file join $reports setup_fast.rpt]
lassign [tool $flow --figures $run] code output
check "flow fails on a missing report" {$code != 0 && [figure $output setup_slack_fast_ns] eq ""} $output
