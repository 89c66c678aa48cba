# Counts the bits that a macro run read correctly.
#
#   tclsh bench/bits.tcl EXPECT WAVES VDD
#
# EXPECT is written by bench/stimulus.tcl. WAVES is ngspice's wrdata output with
# one time column and Q0..Q15 after it (wr_singlescale, wr_vecnames). A Q above
# 0.8 VDD reads as 1, below 0.2 VDD as 0, and in between as wrong.

proc fail {message} {
    puts stderr "bits: $message"
    exit 1
}

proc read_expect {path} {
    if {[catch {open $path} file]} { fail "cannot read $path" }
    set reads {}
    while {[gets $file line] >= 0} {
        if {[string match "#*" $line] || [string trim $line] eq ""} continue
        if {[llength $line] != 3} { fail "$path: not a read: $line" }
        lassign $line time word bits
        if {![string is double -strict $time] || ![regexp {^[01]{16}$} $bits]} { fail "$path: not a read: $line" }
        lappend reads [list $time $word $bits]
    }
    close $file
    if {![llength $reads]} { fail "$path holds no read" }
    return $reads
}

proc read_waves {path} {
    if {[catch {open $path} file]} { fail "cannot read $path" }
    gets $file header
    set names [lrange $header 1 end]
    for {set bit 0} {$bit < 16} {incr bit} {
        set column [lsearch -exact -nocase $names "v(q$bit)"]
        if {$column < 0} { fail "$path has no column v(q$bit)" }
        set place($bit) [expr {$column + 1}]
    }
    set rows {}
    while {[gets $file line] >= 0} {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != [llength $header]} { fail "$path: short row: $line" }
        foreach value $line {
            if {![string is double -strict $value]} { fail "$path: not a number: $value" }
        }
        lappend rows $line
    }
    close $file
    if {[llength $rows] < 2} { fail "$path holds no waveform" }
    set columns {}
    for {set bit 0} {$bit < 16} {incr bit} { lappend columns $place($bit) }
    return [list $rows $columns]
}

# linear interpolation of every Q at one time
proc sample {rows columns time} {
    set low 0
    set high [expr {[llength $rows] - 1}]
    if {$time < [lindex $rows 0 0] || $time > [lindex $rows end 0]} { fail "strobe $time lies outside the run" }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] <= $time} { set low $middle } else { set high $middle }
    }
    set before [lindex $rows $low]
    set after [lindex $rows $high]
    set span [expr {[lindex $after 0] - [lindex $before 0]}]
    set share [expr {$span > 0 ? ($time - [lindex $before 0]) / $span : 0.0}]
    set values {}
    foreach column $columns {
        set a [lindex $before $column]
        lappend values [expr {$a + $share * ([lindex $after $column] - $a)}]
    }
    return $values
}

if {$argc != 3} { fail "usage: tclsh bench/bits.tcl EXPECT WAVES VDD" }
lassign $argv expect_path waves_path vdd
if {![string is double -strict $vdd] || $vdd <= 0} { fail "VDD must be a positive number, not $vdd" }

set reads [read_expect $expect_path]
lassign [read_waves $waves_path] rows columns
set correct 0
set undecided 0
set wrong {}
foreach read $reads {
    lassign $read time word bits
    set values [sample $rows $columns $time]
    for {set bit 0} {$bit < 16} {incr bit} {
        set want [string index $bits [expr {15 - $bit}]]
        set value [lindex $values $bit]
        if {$value > 0.8 * $vdd} {
            set got 1
        } elseif {$value < 0.2 * $vdd} {
            set got 0
        } else {
            set got x
            incr undecided
        }
        if {$got eq $want} {
            incr correct
        } elseif {[llength $wrong] < 8} {
            lappend wrong "word $word bit $bit at [format %.4g $time] s read $got"
        }
    }
}
foreach line $wrong { puts "miss: $line" }
puts "bits_read = [expr {16 * [llength $reads]}]"
puts "bits_undecided = $undecided"
puts "bits_correct = $correct"
