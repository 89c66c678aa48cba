# Pin stimulus for the macro benches.
#
#   tclsh bench/stimulus.tcl SCHEDULE OUT
#
# writes OUT.spice (a 50 ps source behind 1 kohm on every logic input, and the
# run's times as .csparam, with the clock edge of every read as treadN and
# the windows of the first writes and of the reads that follow them) and OUT.expect (one line per read: strobe time in s,
# word, expected Q15..Q0). The generated files say that they are generated.

set period 10e-9
set edge 50e-12
set first_edge(macro) 10e-9
set first_edge(access) 10e-9
set first_edge(standby) 10e-9
set first_edge(column) 10e-9
set first_edge(model) 3e-9
# bench/wake.sp turns IBN on at 10 ns; its first edge comes the datasheet's
# wait after that
set first_edge(wake) [expr {10e-9 + 1.0e-6}]
set settle 1e-9
set strobe 9e-9

# operation lists: {op word data}, op is w, r, idle (CS low, clock running)
# or hold (CS low, clock stopped)
proc checkerboard {word pass} {
    set bits ""
    for {set bit 15} {$bit >= 0} {incr bit -1} {
        append bits [expr {($bit + $word + $pass) % 2}]
    }
    return $bits
}

proc schedule_macro {{first 0} {count 16}} {
    set ops {}
    set last [expr {$first + $count}]
    foreach pass {0 1} {
        for {set word $first} {$word < $last} {incr word} {
            lappend ops [list w $word [checkerboard $word $pass]]
        }
        for {set word $first} {$word < $last} {incr word} {
            lappend ops [list r $word [checkerboard $word $pass]] [list r $word [checkerboard $word $pass]]
        }
    }
    return $ops
}

# Reads of the far row. Every read from the second on changes Q: read 2 comes
# from the disabled state, reads 3 and 6 follow a read of the other data, and
# reads 4 and 5 follow a write of the opposite data into another word, which
# leaves the other bitline of every column to be restored. Words 14 and 15
# start as ones and zeros from .ic (initial_word), in place of two writes.
proc schedule_access {} {
    set one [string repeat 1 16]
    set zero [string repeat 0 16]
    return [list \
        [list r 14 $one] [list idle 0 $zero] \
        [list r 15 $zero] [list r 14 $one] \
        [list w 13 $one] [list r 15 $zero] \
        [list w 12 $zero] [list r 14 $one] [list r 15 $zero]]
}

# The model's transistor read: the history of the access bench's slowest read
# at ss (a write of zeros into word 12, then a read of word 14), then the read
# of word 15 that is timed.
proc schedule_model {} {
    set one [string repeat 1 16]
    set zero [string repeat 0 16]
    return [list [list w 12 $zero] [list r 14 $one] [list r 15 $zero]]
}

# One drawn column on its own: every read either follows a write of the
# opposite data into another word or changes the data read, and the cells of
# words 13 to 15 start from .ic in the deck with the supplies already up.
proc schedule_column {} {
    set one [string repeat 1 16]
    set zero [string repeat 0 16]
    return [list \
        [list w 15 $zero] [list r 15 $zero] [list w 14 $one] [list r 15 $zero] \
        [list r 14 $one] [list w 13 $zero] [list r 14 $one] [list r 15 $zero]]
}

# Return from standby on one drawn column: with the bias collapsed and IBN
# back on, a read of word 15, a write of zero into word 14 and of one into
# word 13, each the opposite of what it holds, and the reads that show whether
# the writes took. Words 13 to 15 start from .ic in the deck.
proc schedule_wake {} {
    set one [string repeat 1 16]
    set zero [string repeat 0 16]
    return [list [list r 15 $one] [list w 14 $zero] [list w 13 $one] [list r 14 $zero] [list r 13 $one]]
}

# Standby: CS low and the clock stopped, as the SoC leaves the macro, so the
# supply current is leakage alone (op hold: no clock edge in that period). The
# cells start from the checkerboard through .ic, because an operating point
# leaves a symmetric cell balanced between its states. A one is set at 1 V,
# since .ic takes no expression, and regenerates to VDD.
proc schedule_standby {} {
    set zero [string repeat 0 16]
    return [list [list hold 0 $zero] [list hold 0 $zero] [list hold 0 $zero]]
}

# Storage nodes of one cell. The benches that start from these .ic lines
# simulate the drawn column extracted, and its flat netlist names a cell's
# nodes xcellM_q and xcellM_qb.
proc cell_nodes {bit word} {
    set cell xmacro.xcol$bit.xcell$word
    return [list ${cell}_q ${cell}_qb]
}

# cell contents at the start of a run that begins from .ic
proc initial_word {name word} {
    if {$name in {access model} && $word == 15} { return [string repeat 0 16] }
    if {$name in {access model} && $word == 14} { return [string repeat 1 16] }
    return [checkerboard $word 0]
}

proc edges {levels} {
    # levels: list of {time level}, the pin moves with one edge at each time
    global edge
    set points [list 0 [lindex $levels 0 1]]
    set last [lindex $levels 0 1]
    foreach pair [lrange $levels 1 end] {
        lassign $pair time level
        if {$level ne $last} {
            lappend points [format %.9g $time] $last [format %.9g [expr {$time + $edge}]] $level
            set last $level
        }
    }
    return $points
}

proc pwl {points} {
    set text ""
    foreach {time level} $points {
        append text " $time " [expr {$level ? "{vdd}" : "0"}]
    }
    return "pwl($text )"
}

if {$argc != 2 && $argc != 4} {
    puts stderr "usage: tclsh bench/stimulus.tcl macro|access|model|standby|column|wake OUT ?FIRST_WORD WORDS?"
    exit 2
}
lassign $argv name out first count
if {[info procs schedule_$name] eq ""} {
    puts stderr "stimulus: no schedule named $name"
    exit 2
}
if {$argc == 4} {
    if {$name ne "macro" || ![string is integer -strict $first] || ![string is integer -strict $count]
            || $first < 0 || $count < 1 || $first + $count > 16} {
        puts stderr "stimulus: a word range takes the macro schedule and words within 0 to 15"
        exit 2
    }
    set ops [schedule_macro $first $count]
} else {
    set ops [schedule_$name]
}
set start $first_edge($name)

# pin levels for each cycle, applied just after the previous rising edge
set pins {CS WE A0 A1 A2 A3}
for {set bit 0} {$bit < 16} {incr bit} { lappend pins D$bit }
foreach pin $pins { set track($pin) {} }
set clock [list [list 0 0]]
set expect {}
set reads {}
set cycle 0
set first_writes 0
set first_reads 0
set pass_reads 0
foreach op $ops {
    lassign $op kind word data
    set edge_time [expr {$start + $cycle * $period}]
    set change [expr {$cycle == 0 ? 0 : $edge_time - $period + $settle}]
    set level(CS) [expr {$kind in {r w}}]
    set level(WE) [expr {$kind eq "w"}]
    for {set bit 0} {$bit < 4} {incr bit} { set level(A$bit) [expr {($word >> $bit) & 1}] }
    for {set bit 0} {$bit < 16} {incr bit} { set level(D$bit) [string index $data [expr {15 - $bit}]] }
    if {$kind ne "w"} {
        # data pins hold their last write while no write is asked
        for {set bit 0} {$bit < 16} {incr bit} {
            set level(D$bit) [expr {$cycle == 0 ? 0 : [lindex $track(D$bit) end 1]}]
        }
    }
    foreach pin $pins { lappend track($pin) [list $change $level($pin)] }
    if {$kind ne "hold"} {
        lappend clock [list $edge_time 1] [list [expr {$edge_time + $period / 2}] 0]
    }
    if {$kind eq "w" && ![llength $reads]} {
        set write_to [expr {$edge_time + $period}]
        incr first_writes
    }
    if {$kind eq "r" && (![llength $reads] || $pass_reads)} {
        if {![llength $reads]} { set read_from $edge_time }
        set read_to [expr {$edge_time + $period}]
        incr first_reads
        set pass_reads [expr {$cycle + 1 < [llength $ops] && [lindex $ops [expr {$cycle + 1}] 0] eq "r"}]
    }
    if {$kind eq "r"} {
        lappend reads $edge_time
        lappend expect [format "%.6e %d %s" [expr {$edge_time + $strobe}] $word $data]
    }
    incr cycle
}
set stop [expr {$start + $cycle * $period}]

set file [open $out.spice w]
puts $file "* Generated by bench/stimulus.tcl $name; do not edit."
puts $file ".csparam tstart=$start"
puts $file ".param t_first_edge=$start"
puts $file ".csparam tstop=$stop"
puts $file ".csparam tperiod=$period"
puts $file ".csparam nreads=[llength $reads]"
if {$first_writes && $first_reads} {
    puts $file ".csparam write_to=$write_to"
    puts $file ".csparam write_count=$first_writes"
    puts $file ".csparam read_from=$read_from"
    puts $file ".csparam read_to=$read_to"
    puts $file ".csparam read_count=$first_reads"
}
set count 0
foreach time $reads {
    puts $file ".csparam tread[incr count]=$time"
}

# the bit that Q15 must hold at the end of each read
set count 0
foreach line $expect {
    puts $file ".csparam qexpect[incr count]=[string index [lindex $line 2] 0]"
}
puts $file "VCLK CLK_SRC 0 [pwl [edges $clock]]"
puts $file "RCLK CLK_SRC CLK 1k"
foreach pin $pins {
    puts $file "V$pin ${pin}_SRC 0 [pwl [edges $track($pin)]]"
    puts $file "R$pin ${pin}_SRC $pin 1k"
}
if {$name in {standby access model}} {
    for {set word 0} {$word < 16} {incr word} {
        set bits [initial_word $name $word]
        for {set bit 0} {$bit < 16} {incr bit} {
            set value [string index $bits [expr {15 - $bit}]]
            lassign [cell_nodes $bit $word] q qb
            puts $file ".ic v($q)=[expr {$value ? 1.0 : 0}] v($qb)=[expr {$value ? 0 : 1.0}]"
        }
    }
}

# Every cell of the macro starts with the complement of its first write, so the
# first pass flips every bit. Only q is held: the operating point pays for each
# held node with a search through the whole matrix on every iteration.
if {$name eq "macro"} {
    for {set word 0} {$word < 16} {incr word} {
        set bits [checkerboard $word 1]
        for {set bit 0} {$bit < 16} {incr bit} {
            set value [string index $bits [expr {15 - $bit}]]
            set q [lindex [cell_nodes $bit $word] 0]
            puts $file ".ic v($q)=[expr {$value ? 1.0 : 0}]"
        }
    }
}
close $file

set file [open $out.expect w]
puts $file "# Generated by bench/stimulus.tcl $name: strobe time (s), word, Q15..Q0"
puts $file [join $expect \n]
close $file
