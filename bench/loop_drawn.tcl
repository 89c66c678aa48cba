# Clamp-loop gain of the column as signoff gives it (drawn and extracted, or
# schematic with --schematic), the loop broken at each amplifier gate.
#
# Started by signoff from the project root with SIGNOFF_DIR, SIGNOFF_HEADER and
# SIGNOFF_NETLIST set. The netlist's column is copied as column_loop with the
# gates of the amplifier input devices moved from BL and BLB to two new ports,
# BLS and BLBS: in the extracted netlist these are the NMOS devices whose gate
# is a bitline (no other device has its gate there), in the schematic one the
# sense stage's BLS and BLBS pins. bench/loop_drawn.sp then runs with the read
# cell storing 0 and storing 1, one ngspice thread each, one after the other,
# and the worse of the four sides is the figure.

proc fail {message} {
    puts stderr "loop_drawn: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
}
set root [pwd]
set folder $::env(SIGNOFF_DIR)

set file [open $::env(SIGNOFF_NETLIST)]
set lines [split [read $file] \n]
close $file

# the column, with its amplifier gates brought out
set out {}
set inside 0
set found 0
set drawn 1
set moved(BL) 0
set moved(BLB) 0
foreach line $lines {
    if {[regexp -nocase {^\.subckt\s+column\s} $line]} {
        if {$found} { fail "the netlist holds two column subcircuits" }
        set inside 1
        set found 1
        lappend out "[string map {{.subckt column } {.subckt column_loop }} $line] BLS BLBS"
        continue
    }
    if {$inside && [regexp -nocase {^\.ends} $line]} { set inside 0 }
    if {$inside && [string match "+*" $line]} { fail "continued line in the column: $line" }
    if {$inside && [regexp -nocase {^XSENSE\s} $line]} {
        # schematic column: the sense stage's BLS and BLBS pins
        set drawn 0
        set words [regexp -all -inline {\S+} $line]
        if {[lrange $words 1 4] ne {BL BLB BL BLB}} { fail "unexpected sense stage pins: $line" }
        set line [join [lreplace $words 3 4 BLS BLBS] " "]
        incr moved(BL)
        incr moved(BLB)
    } elseif {$inside && [regexp -nocase {^X\S*\s+\S+\s+(BLB?)\s+\S+\s+\S+\s+sg13_lv_nmos\s} $line -> gate]} {
        # extracted column: drain, gate, source, bulk
        set words [regexp -all -inline {\S+} $line]
        set line [join [lreplace $words 2 2 [expr {$gate eq "BL" ? "BLS" : "BLBS"}]] " "]
        incr moved($gate)
    }
    lappend out $line
}
if {!$found} { fail "the netlist holds no column subcircuit" }
if {$moved(BL) == 0 || $moved(BL) != $moved(BLB)} {
    fail "amplifier gates moved: $moved(BL) on BL, $moved(BLB) on BLB"
}
puts "column: [expr {$drawn ? "extracted" : "schematic"}], $moved(BL) gate(s) moved on each side"
set file [open [file join $folder column_loop.spice] w]
puts $file [join $out \n]
close $file

set file [open [file join $root bench loop_drawn.sp]]
set template [split [read $file] \n]
close $file

proc value {text name} {
    if {[regexp -line "^$name\\s*=\\s*(\\S+)" $text -> number] && [string is double -strict $number]} { return $number }
    return ""
}

# the read cell storing 0 (QB held at VDD) and storing 1 (Q held at VDD)
set separator [expr {$drawn ? "_" : "."}]
set margins {}
foreach stored {0 1} node {qb q} {
    set deck [list "[lindex $template 0], cell storing $stored" ".include $::env(SIGNOFF_HEADER)" \
        ".include [file join $folder column_loop.spice]"]
    foreach line [lrange $template 1 end] {
        if {[regexp {^\.param vdd=} $line]} continue
        lappend deck [string map [list ../spice/ $root/spice/ @HOLD@ xcol.xcell15$separator$node] $line]
    }
    set place [file join $folder cell$stored]
    file mkdir $place
    set file [open [file join $place loop.sp] w]
    puts $file [join $deck \n]
    close $file
    cd $place
    set status [catch {exec ngspice -b loop.sp 2>@1} text]
    cd $root
    set file [open [file join $place run.log] w]
    puts -nonewline $file $text
    close $file
    if {$status} { fail "ngspice with the cell storing $stored: see cell$stored/run.log" }
    foreach pattern {{^Error} {simulation\(s\) aborted} {failed!} {no such vector}} {
        if {[regexp -line -nocase $pattern $text line]} { fail "cell storing $stored: $line (see cell$stored/run.log)" }
    }
    foreach side {bl blb} {
        foreach what {pm_${side}_deg f_unity_${side}_mhz} {
            set name [subst $what]
            set number [value $text $name]
            if {$number eq ""} { fail "cell storing $stored printed no $name" }
            puts "cell${stored}_$name = $number"
        }
        lappend margins [value $text pm_${side}_deg]
    }
}
puts "phase_margin_deg = [tcl::mathfunc::min {*}$margins]"
