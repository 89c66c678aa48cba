# bench/bist.tcl: figures from the Icarus logs, and one real run

proc write_log {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

set bist [file join $root bench bist.tcl]
set long [file join $scratch bist_long.log]
set short [file join $scratch bist_short.log]

# Two runs: the first with two failed checks, one model violation and the
# model's closing count, the second one word short with three unknown bits
write_log $long "bist_tb: 100 ns: read of word 3 returned ffff, expected 0000
heath_clamp: hold D at 15.300 ns, changed 0.050 ns after the edge, needs 0.125 ns, word 3 unknown
failures = 2
march_ops = 160
unknown_outputs = 0
heath_clamp: reads 160, writes 160, read energy 4800.000 pJ
"
write_log $short "failures = 0
march_ops = 156
unknown_outputs = 3
"

foreach order [list [list $long $short] [list $short $long]] {
    lassign [tool $bist --figures {*}$order] code output
    set label [file tail [lindex $order 0]]
    check "bist adds failures and model violations, $label first" {$code == 0 && [figure $output failures] == 3} $output
    check "bist keeps the shorter pass, $label first" {[figure $output march_ops] == 156} $output
    check "bist keeps the most unknown bits, $label first" {[figure $output unknown_outputs] == 3} $output
}

# Missing, garbled and repeated figures fail
set broken [file join $scratch bist_broken.log]
write_log $broken "failures = 0\nunknown_outputs = 0\n"
lassign [tool $bist --figures $long $broken] code output
check "bist fails on a missing figure" {$code != 0 && [figure $output failures] eq ""} $output
write_log $broken "failures = 0\nmarch_ops = 1.6e2\nunknown_outputs = 0\n"
lassign [tool $bist --figures $broken] code output
check "bist fails on a garbled figure" {$code != 0 && [figure $output march_ops] eq ""} $output
write_log $broken "failures = 0\nmarch_ops = 160\nunknown_outputs = 0\nfailures = 0\n"
lassign [tool $bist --figures $broken] code output
check "bist fails on a repeated figure" {$code != 0} $output
lassign [tool $bist --figures [file join $scratch no_such.log]] code output
check "bist fails on a missing log" {$code != 0 && [figure $output failures] eq ""} $output

# The controller on the model: a clean pass of 160 operations
lassign [tool $bist [file join $scratch bist_run]] code output
check "bist runs the controller on the model" {$code == 0 && [figure $output failures] == 0} $output
check "bist counts one whole March C- pass" {[figure $output march_ops] == 160} $output
