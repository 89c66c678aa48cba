# Macro bench as four whole-macro decks of four words each, run side by side.
#
# Started by signoff from the project root with SIGNOFF_DIR, SIGNOFF_HEADER,
# SIGNOFF_NETLIST and SIGNOFF_VDD set. Each part is bench/macro.sp with the
# corner's header and cells in place of its own includes and a stimulus for its
# four words, and starts from its own operating point. The bits of the parts
# add up, and the figures of one read are averaged over them.

proc fail {message} {
    puts stderr "macro: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
}
set root [pwd]
set folder $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
set stdcells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set parts 4

# Only the read energy at tt needs the deck's tight reltol. The other corners
# count bits, so they run at 5e-4, which took 14 % less CPU on a part deck at
# tt and read its energy 1.9 % high. ngspice's default of 1e-3 stopped with
# 'timestep too small' on CLK at ss, sf and fs.
set reltol [expr {$::env(SIGNOFF_CORNER) eq "tt" ? "3e-4" : "5e-4"}]

set file [open [file join $root bench macro.sp]]
set template [split [read $file] \n]
close $file

# Where the netlist brings the drawn column, its extracted form replaces the
# schematic one that the deck includes.
set file [open $::env(SIGNOFF_NETLIST)]
set drawn_column [regexp -nocase -line {^\.subckt column } [read $file]]
close $file

# part decks
for {set part 0} {$part < $parts} {incr part} {
    set place [file join $folder part$part]
    file mkdir $place
    if {[catch {exec tclsh [file join $root bench stimulus.tcl] macro [file join $place stimulus] \
            [expr {4 * $part}] 4} message]} {
        fail "stimulus of part $part: $message"
    }
    set deck [list "[lindex $template 0], words [expr {4 * $part}] to [expr {4 * $part + 3}]" \
        ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)" ".include $stdcells"]
    foreach line [lrange $template 1 end] {
        if {[regexp {^\.param vdd=} $line] || [regexp {^\.include \.\./build/xschem/} $line]} continue
        if {$drawn_column && [regexp {^\.include \.\./spice/column\.spice} $line]} continue
        set line [string map [list ../spice/ $root/spice/ ../build/bench/macro.spice [file join $place stimulus.spice] \
            reltol=3e-4 reltol=$reltol] $line]
        lappend deck $line
    }
    if {[lsearch -regexp $deck "reltol=$reltol "] < 0} { fail "bench/macro.sp sets no reltol=3e-4 to replace" }
    set file [open [file join $place macro.sp] w]
    puts $file [join $deck \n]
    close $file
}

# run the parts side by side, one ngspice thread each
set running 0
proc collect {channel part} {
    global running log
    append log($part) [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        if {[catch {close $channel} message]} { set log($part,status) $message } else { set log($part,status) ok }
        incr running -1
    }
}
for {set part 0} {$part < $parts} {incr part} {
    set log($part) ""
    cd [file join $folder part$part]
    set channel [open "|ngspice -b macro.sp 2>@1" r]
    cd $root
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $channel $part]
    incr running
}
while {$running > 0} { vwait running }

# figures of each part
proc value {text name} {
    if {[regexp -line "^$name\\s*=\\s*(\\S+)" $text -> number] && [string is double -strict $number]} { return $number }
    return ""
}
set bits 0
set energy {}
set vclamp_min {}
set charge {}
set vbn {}
for {set part 0} {$part < $parts} {incr part} {
    set text $log($part)
    set file [open [file join $folder part$part run.log] w]
    puts -nonewline $file $text
    close $file
    if {$log($part,status) ne "ok"} { fail "ngspice of part $part: $log($part,status)" }
    # A cell whose .ic names no node, or an operating point that falls back to
    # a transient one, leaves cells between their states, so that run is void.
    foreach pattern {{^Error} {simulation\(s\) aborted} {Timestep too small} {failed!} {Transient op started}
            {IC on non-existent node}} {
        if {[regexp -line -nocase $pattern $text line]} { fail "part $part: $line (see part$part/run.log)" }
    }
    foreach {list name} {energy read_energy_pj vclamp_min vclamp_min_v charge vclamp_charge_per_write_pc vbn vbn_at_first_read_v} {
        set number [value $text $name]
        if {$number eq ""} { fail "part $part printed no $name" }
        lappend $list $number
    }
    if {[catch {exec tclsh [file join $root bench bits.tcl] [file join $folder part$part stimulus.expect] \
            [file join $folder part$part macro_q.txt] $vdd} counted]} {
        fail "bits of part $part: $counted"
    }
    set number [value $counted bits_correct]
    if {$number eq ""} { fail "part $part: no bit count" }
    foreach line [split $counted \n] {
        if {[string match "miss:*" $line]} { puts "part $part $line" }
    }
    incr bits $number
}

proc mean {values} { expr {[tcl::mathop::+ {*}$values] / [llength $values]} }
puts "bits_correct = $bits"
puts "read_energy_pj = [format %.4g [mean $energy]]"
puts "vclamp_min_v = [format %.4g [tcl::mathfunc::min {*}$vclamp_min]]"
puts "vclamp_charge_per_write_pc = [format %.4g [mean $charge]]"
puts "vbn_at_first_read_v = [format %.4g [tcl::mathfunc::min {*}$vbn]]"
