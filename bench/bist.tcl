# March C- controller bench on the heath-clamp model in Icarus, at a long and a short access
#
#   tclsh bench/bist.tcl [RUN_FOLDER]        (default $SIGNOFF_DIR)
#   tclsh bench/bist.tcl --figures LOG...    (only reads the logs of earlier runs)

set root [file dirname [file dirname [file normalize [info script]]]]

# Model parameters of the runs. These are test values: the access times are
# the slowest corner's 3.9 ns from the access runs and a short 1.5 ns, beyond
# the fastest corner, and the read energy and supply only have to be legal.
set accesses {3.9 1.5}
set read_energy_pj 30
set vdd 1.2

proc fail {message} {
    puts stderr "bist: $message"
    exit 1
}

# {failures operations unknown} of one run's log. A line of the model's own
# checks counts as one more failure, though not its closing count of reads and
# writes. A figure missing, repeated or not a whole number stops the script.
proc read_log {path} {
    if {![file readable $path]} { fail "no log $path" }
    set file [open $path]
    set text [read $file]
    close $file
    set values {}
    foreach name {failures march_ops unknown_outputs} {
        set found [regexp -all -inline -line "^$name = (.*)\$" $text]
        if {[llength $found] != 2} { fail "$path gives $name [expr {[llength $found] / 2}] times" }
        set value [string trim [lindex $found 1]]
        if {![string is digit -strict $value]} { fail "$path gives $name as '$value'" }
        lappend values [scan $value %d]
    }
    lassign $values failures operations unknown
    foreach line [regexp -all -inline -line {^heath_clamp: .*$} $text] {
        if {![regexp {^heath_clamp: reads [0-9]+, writes [0-9]+, read energy } $line]} { incr failures }
    }
    return [list $failures $operations $unknown]
}

# Failures add up over the runs; the pass with the fewest operations and the
# run with the most unknown bits count.
proc print_figures {logs} {
    set failures 0
    set operations ""
    set unknown 0
    foreach log $logs {
        lassign [read_log $log] run_failures run_operations run_unknown
        set file [open $log]
        set messages [regexp -all -inline -line {^(?:bist_tb|heath_clamp): .*$} [read $file]]
        close $file
        foreach message [lrange $messages 0 19] { puts "  $message" }
        puts "bist: [file tail $log]: $run_failures failed, $run_operations operations, $run_unknown unknown bits"
        incr failures $run_failures
        if {$operations eq "" || $run_operations < $operations} { set operations $run_operations }
        set unknown [expr {max($unknown, $run_unknown)}]
    }
    puts "failures = $failures"
    puts "march_ops = $operations"
    puts "unknown_outputs = $unknown"
}

# Logs only
if {[lindex $argv 0] eq "--figures"} {
    if {[llength $argv] < 2} { fail "usage: tclsh bench/bist.tcl --figures LOG..." }
    print_figures [lrange $argv 1 end]
    exit 0
}

# Run folder and tools
if {[llength $argv] == 1} {
    set run [file normalize [lindex $argv 0]]
} elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)]} {
    set run [file normalize $env(SIGNOFF_DIR)]
} else {
    fail "usage: tclsh bench/bist.tcl RUN_FOLDER, or set SIGNOFF_DIR"
}
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not installed" }
}
file mkdir $run

# Compile
set sources {}
foreach source {rtl/march_bist.sv model/heath_clamp.sv bench/bist_tb.sv} {
    set path [file join $root $source]
    if {![file readable $path]} { fail "missing $source" }
    lappend sources $path
}
set image [file join $run bist_tb.vvp]
if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
    fail "iverilog failed: $message"
}

# Simulate
set logs {}
foreach access $accesses {
    set log [file join $run bist_${access}ns.log]
    set code [catch {exec vvp -n $image +t_access_ns=$access +e_read_pj=$read_energy_pj +vdd=$vdd > $log 2>@1}]
    if {$code} { fail "vvp failed at an access of $access ns (see $log)" }
    lappend logs $log
}
print_figures $logs
