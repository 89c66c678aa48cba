# Model bench: block runs at the corner, the timed model in Icarus, and the
# critical read on the transistors.

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
}
set root [pwd]
set folder $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
set stdcells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
source [file join $root bench model_blocks.tcl]

set file [open $::env(SIGNOFF_NETLIST)]
set netlist [read $file]
close $file
if {[catch {column_loads $netlist} loads]} { fail $loads }

# A deck from one of ours: the corner's header and cells in place of its own
# includes, the schematic column left out where the netlist brings the drawn
# one, and generated lines at its marker.
proc write_deck {template place {marker ""} {lines {}} {stimulus ""}} {
    global root netlist stdcells
    set file [open [file join $root bench $template]]
    set text [split [read $file] \n]
    close $file
    set drawn [regexp -nocase -line {^\.subckt column } $netlist]
    set deck [list [lindex $text 0] ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)" \
        ".include $stdcells"]
    foreach line [lrange $text 1 end] {
        if {[regexp {^\.param vdd=} $line] || [regexp {^\.include \.\./build/xschem/} $line]} continue
        if {$drawn && [regexp {^\.include \.\./spice/column\.spice} $line]} continue
        if {$stimulus ne "" && [regexp {^\.include \.\./build/bench/} $line]} {
            lappend deck ".include $stimulus"
            continue
        }
        lappend deck [string map [list ../spice/ $root/spice/] $line]
        if {$marker ne "" && $line eq $marker} { lappend deck {*}$lines }
    }
    file mkdir [file join $::env(SIGNOFF_DIR) $place]
    set file [open [file join $::env(SIGNOFF_DIR) $place [file rootname $template].sp] w]
    puts $file [join $deck \n]
    close $file
}

# Runs side by side, one ngspice thread each; each log is kept in its folder.
# A read that never crosses leaves its measure failed, as the access bench
# allows, and counts as a misread below.
proc run_decks {places {allowed {^(Error: measure\s+|\s*meas tran )(t_q|t_decision)\M}}} {
    global running log root
    set running 0
    foreach place $places {
        set log($place) ""
        cd [file join $::env(SIGNOFF_DIR) $place]
        set channel [open "|ngspice -b [glob *.sp] 2>@1" r]
        cd $root
        fconfigure $channel -blocking 0
        fileevent $channel readable [list collect $channel $place]
        incr running
    }
    while {$running > 0} { vwait running }
    foreach place $places {
        set file [open [file join $::env(SIGNOFF_DIR) $place run.log] w]
        puts -nonewline $file $log($place)
        close $file
        if {$log($place,status) ne "ok"} { fail "ngspice in $place: $log($place,status)" }
        foreach line [split $log($place) \n] {
            if {[regexp $allowed $line]} continue
            foreach pattern {{^Error} {simulation\(s\) aborted} {Timestep too small} {failed!} {Transient op started}
                    {IC on non-existent node}} {
                if {[regexp -nocase $pattern $line]} { fail "$place: $line (see $place/run.log)" }
            }
        }
    }
}
proc collect {channel place} {
    global running log
    append log($place) [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        if {[catch {close $channel} message]} { set log($place,status) $message } else { set log($place,status) ok }
        incr running -1
    }
}
proc value {place name} {
    global log
    if {[regexp -line "^$name\\s*=\\s*(\\S+)" $log($place) -> number] && [string is double -strict $number]} {
        return $number
    }
    fail "$place printed no $name"
}

# front block and the transistor read first, then the column on the front's
# waveforms
write_deck model_front.sp front "* model loads" [load_lines $loads]
file mkdir [file join $folder path]
if {[catch {exec tclsh [file join $root bench stimulus.tcl] model [file join $folder path stimulus]} message]} {
    fail "stimulus: $message"
}
write_deck access.sp path "" {} [file join $folder path stimulus.spice]
run_decks {front path}

set t_clk_wl [value front t_clk_wl_ns]
set t_clk_sae [value front t_clk_sae_ns]
set e_front [value front e_front_pj]
set t_transistor [value path t_access_ns]
set transistor_misreads [value path misreads]

if {[catch {replay_sources [file join $folder front front.txt] $vdd} sources]} { fail $sources }
write_deck model_column.sp column "* model sources" $sources
run_decks {column}
set e_column [value column e_column_pj]

# The model's access is CLK to SAE from the front, then SAE to the latch
# decision and on to Q from the column; its read energy is the front once and
# the column sixteen times. A column read that is wrong at the end of its
# cycle, or never crosses, takes the whole cycle, as in the access bench.
set column_misread [expr {[value column q_wrong] != 0}]
if {$column_misread} {
    set t_model_block 10.0
} else {
    set t_sae_decision [value column t_sae_decision_ns]
    set t_decision_q [value column t_decision_q_ns]
    set t_model_block [expr {$t_clk_sae + $t_sae_decision + $t_decision_q}]
}
set e_model [expr {$e_front + 16 * $e_column}]

# March C- on the model at these figures; the testbench reports the access it
# saw on Q.
set work [file join $folder icarus]
file mkdir $work
if {[catch {exec iverilog -g2012 -o [file join $work model.vvp] [file join $root model heath_clamp.sv] \
        [file join $root rtl march_bist.sv] [file join $root bench model_tb.sv] 2>@1} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n [file join $work model.vvp] +t_access_ns=$t_model_block +e_read_pj=$e_model \
        +vdd=$vdd 2>@1} output]} {
    fail "vvp: $output"
}
set file [open [file join $work run.log] w]
puts $file $output
close $file
foreach name {model_access_ns march_failures march_reads model_read_energy_pj} {
    if {![regexp -line "^$name = (\\S+)$" $output -> $name] || ![string is double -strict [set $name]]} {
        fail "the model's testbench printed no $name (see icarus/run.log)"
    }
}
if {$march_reads < 1} { fail "the model's testbench timed no read" }

set error [expr {100.0 * ($model_access_ns - $t_transistor) / $t_transistor}]
puts "t_clk_wl_ns = [format %.4g $t_clk_wl]"
puts "t_clk_sae_ns = [format %.4g $t_clk_sae]"
if {!$column_misread} {
    puts "t_sae_decision_ns = [format %.4g $t_sae_decision]"
    puts "t_decision_q_ns = [format %.4g $t_decision_q]"
}
puts "column_misread = $column_misread"
puts "e_front_pj = [format %.4g $e_front]"
puts "e_column_pj = [format %.4g $e_column]"
puts "read_energy_pj = [format %.4g $model_read_energy_pj]"
puts "access_ns = [format %.4g $model_access_ns]"
puts "transistor_access_ns = [format %.4g $t_transistor]"
puts "transistor_misreads = [expr {round($transistor_misreads)}]"
puts "march_failures = [expr {round($march_failures)}]"
puts "access_signed_error_pct = [format %.3g $error]"
puts "access_error_pct = [format %.3g [expr {abs($error)}]]"
