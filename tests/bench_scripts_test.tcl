# bench/bits.tcl and bench/stimulus.tcl against known answers

# Waves for the two reads of tests/cases/bits_expect.txt: word 3 on Q until
# 5 ns, then word 4 with bit 2 stuck high and bit 9 at half supply.
proc write_waves {path vdd {swap 0}} {
    set file [open $path w]
    set header time
    for {set bit 0} {$bit < 16} {incr bit} { lappend header "v(q$bit)" }
    puts $file $header
    for {set step 0} {$step <= 8} {incr step} {
        set word 0101010101010101
        if {$step >= 5} { set word 1010101010101010 }
        set row [format %.6e [expr {$step * 1e-9}]]
        for {set bit 0} {$bit < 16} {incr bit} {
            set source [expr {$swap ? 15 - $bit : $bit}]
            set level [expr {[string index $word [expr {15 - $source}]] ? $vdd : 0.0}]
            if {$step >= 5 && $source == 2} { set level $vdd }
            if {$step >= 5 && $source == 9} { set level [expr {$vdd / 2}] }
            lappend row [format %.6e $level]
        }
        puts $file $row
    }
    close $file
}

set bits [file join $root bench bits.tcl]
set expect [file join $cases bits_expect.txt]
set waves [file join $scratch bits_waves.txt]

# bits: known answer, 32 bits with one wrong and one undecided
write_waves $waves 1.2
lassign [tool $bits $expect $waves 1.2] code output
check "bits counts a known pattern" {$code == 0 && [figure $output bits_correct] == 30} "exit $code, $output"
check "bits reports the undecided bit" {[figure $output bits_undecided] == 1} $output
check "bits counts every bit it read" {[figure $output bits_read] == 32} $output

# bits: a swapped bit order must not pass as the same count; only the stuck
# bit lands on a place where its level happens to be right
write_waves $waves 1.2 1
lassign [tool $bits $expect $waves 1.2] code output
check "bits sees a swapped bit order" {$code == 0 && [figure $output bits_correct] == 1} $output

# bits: the thresholds follow VDD, so at twice the supply every 1.2 V level is
# undecided and only the 15 true zeros count
write_waves $waves 1.2
lassign [tool $bits $expect $waves 2.4] code output
check "bits thresholds follow VDD" {$code == 0 && [figure $output bits_correct] == 15} $output

# bits: missing and garbled inputs fail
lassign [tool $bits $expect [file join $scratch no_such_file.txt] 1.2] code output
check "bits fails on a missing waveform" {$code != 0 && [figure $output bits_correct] eq ""} $output
set garbled [file join $scratch garbled.txt]
set file [open $garbled w]
puts $file "time v(q0) v(q1)"
puts $file "0 1.2 nonsense"
close $file
lassign [tool $bits $expect $garbled 1.2] code output
check "bits fails on a garbled waveform" {$code != 0 && [figure $output bits_correct] eq ""} $output
set file [open $garbled w]
puts $file "2.0e-9 3 01010101"
close $file
write_waves $waves 1.2
lassign [tool $bits $garbled $waves 1.2] code output
check "bits fails on a garbled expectation" {$code != 0} $output
lassign [tool $bits [file join $cases bits_late_strobe.txt] $waves 1.2] code output
check "bits fails on a strobe after the run" {$code != 0} $output

# stimulus: the macro schedule
set stimulus [file join $root bench stimulus.tcl]
set out [file join $scratch macro]
lassign [tool $stimulus macro $out] code output
check "stimulus writes the macro schedule" {$code == 0} $output
set file [open $out.expect]
set lines [split [string trim [read $file]] \n]
close $file
set reads [lrange $lines 1 end]
check "macro reads every word twice in each pass" {[llength $reads] == 64} [llength $reads]
check "first read is word 0 holding AAAA" {[lindex $reads 0 1] == 0 && [lindex $reads 0 2] eq "1010101010101010"} [lindex $reads 0]
check "second pass reads the complement" {[lindex $reads 32 2] eq "0101010101010101" && [lindex $reads 33 1] == 0} [lindex $reads 32]
set file [open $out.spice]
set text [read $file]
close $file
regexp -line {^VCLK CLK_SRC 0 pwl\((.*)\)$} $text -> points
set times {}
foreach {time level} $points { lappend times $time }
set rising 0
foreach {time level} $points { if {$level eq "vdd"} { incr rising } }
check "clock has 96 high periods" {$rising / 2 == 96} $rising
set increasing 1
for {set index 1} {$index < [llength $times]} {incr index} {
    if {[lindex $times $index] <= [lindex $times [expr {$index - 1}]]} { set increasing 0 }
}
check "clock times increase" $increasing [lrange $times 0 8]
lassign [tool $stimulus unknown $out] code output
check "stimulus refuses an unknown schedule" {$code != 0} $output

