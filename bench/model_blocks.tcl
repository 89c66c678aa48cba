# Column pin loads and waveform replay for the model bench's block runs.

# pins that the control block and the decoder drive into every column
set model_pins {SE SE_N PRE_N PRE SAE WDE WL12 WL14 WL15 DL}

proc si_value {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {[string is double -strict $text]} { return $text }
    if {[regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnumk])$} $text -> number suffix]
            && [string is double -strict $number]} {
        return [expr {$number * [dict get $scale [string tolower $suffix]]}]
    }
    error "not a number: $text"
}

# Gate area on each pin (as um of width at 0.13 um length, NMOS and PMOS
# apart) and the wiring capacitance that touches it, from the column's
# subcircuit in a flat netlist. Coupling capacitors count as if to ground.
proc column_loads {netlist} {
    global model_pins
    set lines {}
    foreach line [split $netlist \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set found 0
    foreach pin $model_pins { dict set loads $pin {wn 0.0 wp 0.0 cap 0.0} }
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt" && [string tolower [lindex $words 1]] eq "column"} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} continue
        if {$head eq ".ends"} break
        if {[string match c* $head]} {
            if {[llength $words] < 4} { error "unreadable capacitor: $line" }
            set value [si_value [lindex $words 3]]
            foreach node [lrange $words 1 2] {
                if {[dict exists $loads $node]} { dict set loads $node cap [expr {[dict get $loads $node cap] + $value}] }
            }
            continue
        }
        set model [lsearch -inline -regexp $words {^sg13_lv_[np]mos$}]
        if {$model eq ""} continue
        set gate [lindex $words 2]
        if {![dict exists $loads $gate]} continue
        set width ""
        set length ""
        foreach word $words {
            regexp -nocase {^w=(\S+)$} $word -> width
            regexp -nocase {^l=(\S+)$} $word -> length
        }
        if {$width eq "" || $length eq ""} { error "device without w or l: $line" }
        set area [expr {[si_value $width] * 1e6 * [si_value $length] * 1e6 / 0.13}]
        set key [expr {$model eq "sg13_lv_nmos" ? "wn" : "wp"}]
        dict set loads $gate $key [expr {[dict get $loads $gate $key] + $area}]
    }
    if {!$found} { error "the netlist holds no subcircuit column" }
    foreach pin $model_pins {
        if {[dict get $loads $pin wn] + [dict get $loads $pin wp] <= 0} { error "no gate of the column hangs on $pin" }
    }
    return $loads
}

# Load devices for the front run: sixteen columns on each enable and word
# line, and one column on each latched data line.
proc load_lines {loads} {
    set lines {}
    foreach pin [dict keys $loads] {
        if {$pin eq "DL"} {
            set nets {}
            for {set bit 0} {$bit < 16} {incr bit} { lappend nets DL$bit }
            set copies 1
        } else {
            set nets [list $pin]
            set copies 16
        }
        dict with loads $pin {
            foreach net $nets {
                if {$wn > 0} {
                    lappend lines [format "XLN_%s 0 %s 0 0 sg13_lv_nmos w=%.4gu l=0.13u ng=1" $net $net [expr {$copies * $wn}]]
                }
                if {$wp > 0} {
                    lappend lines [format "XLP_%s VDD %s VDD VDD sg13_lv_pmos w=%.4gu l=0.13u ng=1" $net $net [expr {$copies * $wp}]]
                }
                lappend lines [format "CL_%s %s 0 %.4g" $net $net [expr {$copies * $cap}]]
            }
        }
    }
    return $lines
}

# PWL sources for the column run from the front run's waveforms (wrdata with
# one time column and vector names). A point is kept where a straight line
# from the last kept point would miss it by more than 1 mV.
proc replay_sources {path vdd} {
    set nets {clk CLK_FRONT se SE se_n SE_N pre_n PRE_N pre PRE sae SAE wde WDE wl12 WL12 wl14 WL14 wl15 WL15 dl15 DL}
    if {![file readable $path]} { error "no waveforms in $path" }
    set file [open $path]
    set rows [split [string trim [read $file]] \n]
    close $file
    set header [regexp -all -inline {\S+} [lindex $rows 0]]
    set columns {}
    foreach {vector net} $nets {
        set index [lsearch -exact $header "v($vector)"]
        if {$index < 0} { error "$path has no v($vector)" }
        dict set columns $net $index
    }
    set times {}
    foreach net [dict keys $columns] { set wave($net) {} }
    foreach row [lrange $rows 1 end] {
        set words [regexp -all -inline {\S+} $row]
        if {[llength $words] != [llength $header]} { error "garbled line in $path: $row" }
        foreach word $words {
            if {![string is double -strict $word]} { error "garbled line in $path: $row" }
        }
        lappend times [lindex $words 0]
        dict for {net index} $columns { lappend wave($net) [lindex $words $index] }
    }
    if {[llength $times] < 3} { error "too few points in $path" }
    set lines {}
    dict for {net index} $columns {
        if {$net eq "CLK_FRONT"} continue
        set values $wave($net)
        set last 0
        set points [list [lindex $times 0] [lindex $values 0]]
        set count [llength $times]
        for {set i 1} {$i < $count - 1} {incr i} {
            set t0 [lindex $times $last]
            set v0 [lindex $values $last]
            set t1 [lindex $times [expr {$i + 1}]]
            set v1 [lindex $values [expr {$i + 1}]]
            set t [lindex $times $i]
            set line [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
            if {abs([lindex $values $i] - $line) > 1e-3} {
                lappend points $t [lindex $values $i]
                set last $i
            }
        }
        lappend points [lindex $times end] [lindex $values end]
        lappend lines "VR_$net $net 0 pwl("
        foreach {t v} $points {
            if {[string length [lindex $lines end]] > 200} { lappend lines "+" }
            lset lines end "[lindex $lines end] [format {%.6g %.5g} $t $v]"
        }
        lset lines end "[lindex $lines end] )"
    }
    return $lines
}
