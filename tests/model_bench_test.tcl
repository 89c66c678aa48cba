# Column loads and waveform replay of the model bench (bench/model_blocks.tcl)

source [file join $root bench model_blocks.tcl]

proc netlist_with {lines} {
    global model_pins
    set text ".subckt column BL BLB WL0 [join $model_pins] VDD VSS\n"
    foreach pin $model_pins {
        if {$pin ni {SE SAE}} { append text "Xg_$pin a $pin b VSS sg13_lv_nmos w=0.1u l=0.13u\n" }
    }
    append text [join $lines \n]\n.ends\n
    return $text
}

# known gate areas and wiring on SE and SAE
set text [netlist_with {
    "X1 a SE b VSS sg13_lv_nmos ad=1f w=1u l=0.13u ng=1"
    "X2 a SE b VSS sg13_lv_nmos w=0.5u"
    "+ l=0.26u"
    "X3 a SE b VDD sg13_lv_pmos w=2u l=0.13u"
    "X4 SE a b VSS sg13_lv_nmos w=9u l=0.13u"
    "X5 a SAE b VDD sg13_lv_pmos w=3u l=0.39u"
    "Cw1 SE x 2f"
    "Cw2 y SE 3e-15"
    "Cw3 SAE SE 1f"
}]
set code [catch {column_loads $text} loads]
check "model loads read a netlist" {$code == 0} $loads
if {!$code} {
    set se [dict get $loads SE]
    set sae [dict get $loads SAE]
    check "model loads add NMOS gate area at 0.13 um" {abs([dict get $se wn] - 2.0) < 1e-9} $se
    check "model loads keep PMOS apart" {abs([dict get $se wp] - 2.0) < 1e-9} $se
    check "model loads count a drain as no gate" {[dict get $se wn] < 3} $se
    check "model loads add the wiring on a pin" {abs([dict get $se cap] - 6e-15) < 1e-20} $se
    check "model loads scale a long gate" {abs([dict get $sae wp] - 9.0) < 1e-9 && [dict get $sae wn] == 0} $sae
    set lines [load_lines $loads]
    check "model loads put sixteen columns on an enable" \
        {[lsearch -regexp $lines {^XLN_SE 0 SE 0 0 sg13_lv_nmos w=32u }] >= 0} [join $lines \n]
    check "model loads put one column on each data line" \
        {[lsearch -regexp $lines {^XLN_DL15 0 DL15 0 0 sg13_lv_nmos w=0.1u }] >= 0} [join $lines \n]
}

set code [catch {column_loads [string map {"Xg_WDE a WDE" "Xg_WDE a X"} \
    [netlist_with {"X1 a SE b VSS sg13_lv_nmos w=1u l=0.13u" "X5 a SAE b VDD sg13_lv_pmos w=3u l=0.39u"}]]} message]
check "model loads fail on a pin with no gate" {$code == 1 && [string match "*WDE*" $message]} $message
set code [catch {column_loads "* nothing here\n"} message]
check "model loads fail without the column" {$code == 1} $message
set code [catch {column_loads [netlist_with {"X9 a SE b VSS sg13_lv_nmos w=1q l=0.13u"}]} message]
check "model loads fail on a garbled width" {$code == 1} $message

# replay: a ramp on SE, flat lines elsewhere
proc write_front {path rows} {
    set file [open $path w]
    puts $file "time v(clk) v(se) v(se_n) v(pre_n) v(pre) v(sae) v(wde) v(wl12) v(wl14) v(wl15) v(dl15)"
    foreach row $rows { puts $file $row }
    close $file
}
set rows {}
for {set i 0} {$i <= 100} {incr i} {
    set t [expr {$i * 1e-11}]
    set se [expr {$i < 40 ? 0.0 : ($i < 60 ? ($i - 40) * 0.06 : 1.2)}]
    lappend rows [format "%g 0 %g 1.2 0 1.2 0 0 0 0 0 0" $t $se]
}
set path [file join $scratch model_front.txt]
write_front $path $rows
set code [catch {replay_sources $path 1.2} lines]
set se_text [join [lsearch -all -inline -regexp $lines {^(VR_SE |\+)}]]
check "model replay reads a waveform" {$code == 0} $lines
check "model replay keeps the corners of a ramp" \
    {[string match "*4e-10 0 *" $se_text] && [string match "*6e-10 1.2 *" $se_text]} $se_text
check "model replay drops points on a straight line" {![string match "*5e-10 0.6*" $se_text]} $se_text
check "model replay drives DL from DL15" {[lsearch -regexp $lines {^VR_DL DL 0 pwl}] >= 0} [join $lines \n]

write_front $path [lreplace $rows 50 50 "5e-10 0 0.6 1.2 0 garbled 0 0 0 0 0 0"]
set code [catch {replay_sources $path 1.2} message]
check "model replay fails on a garbled line" {$code == 1} $message
set code [catch {replay_sources [file join $scratch no_such_front.txt] 1.2} message]
check "model replay fails on a missing file" {$code == 1} $message
