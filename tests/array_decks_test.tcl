# bench/snm.sp and bench/wm.sp on behavioural cells with known answers

set ::env(PDK) ihp-sg13g2
file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $scratch

# Copy a deck into the scratch folder with its bitcell taken from tests/cases
# and the cell parameters added to the vdd line, run it, return {exit_code output}
proc run_array_deck {deck cell parameters} {
    global root cases scratch
    set file [open [file join $root bench $deck]]
    set text [read $file]
    close $file

    set lines {}
    set found 0
    foreach line [split $text \n] {
        set bare [string trimright $line]
        if {$bare eq ".include ../build/xschem/bitcell.spice"} {
            set line ".include [file join $cases $cell]"
            incr found
        } elseif {$bare eq ".param vdd=1.2"} {
            set line ".param vdd=1.2 $parameters"
            incr found
        }
        lappend lines $line
    }
    if {$found != 2} {
        return [list -1 "$deck lacks the bitcell include or the .param vdd=1.2 line"]
    }
    set file [open [file join $scratch $deck] w]
    puts -nonewline $file [join $lines \n]
    close $file

    # ngspice reads .spiceinit from the folder it starts in
    set here [pwd]
    cd $scratch
    set code [catch {exec ngspice -b $deck 2>@1} output options]
    cd $here
    if {$code} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    return [list $code $output]
}

proc lobe {output side} {
    if {[regexp "lobe with Q $side: (\\S+) mV" $output -> value]} { return $value }
    return ""
}

proc close_to {value want tolerance} {
    expr {[string is double -strict $value] && abs($value - $want) <= $tolerance}
}

# SNM: step inverters
# With switching points a and b the lobe holding Q low is min(a, vdd - b)
# and the lobe holding Q high is min(vdd - a, b).
lassign [run_array_deck snm.sp snm_ideal_cell.spice "qa_sw=0.45 qb_sw=0.70 gain=5000"] code output
set low [lobe $output low]
set high [lobe $output high]
set snm [figure $output read_snm_mv]
check "snm step lobe with Q low" {$code == 0 && [close_to $low 450 3]} "exit $code, $low mV, want 450"
check "snm step lobe with Q high" {$code == 0 && [close_to $high 700 3]} "exit $code, $high mV, want 700"
check "snm step takes the smaller lobe" {$code == 0 && [close_to $snm 450 3]} "exit $code, $snm mV, want 450"

lassign [run_array_deck snm.sp snm_ideal_cell.spice "qa_sw=0.70 qb_sw=0.45 gain=5000"] code output
set low [lobe $output low]
set high [lobe $output high]
set snm [figure $output read_snm_mv]
check "snm swapped step lobe with Q low" {$code == 0 && [close_to $low 700 3]} "exit $code, $low mV, want 700"
check "snm swapped step lobe with Q high" {$code == 0 && [close_to $high 450 3]} "exit $code, $high mV, want 450"
check "snm swapped step takes the smaller lobe" {$code == 0 && [close_to $snm 450 3]} "exit $code, $snm mV, want 450"

# SNM: smooth inverters
# The answers come from a direct search for the largest square between the
# two tanh curves.
lassign [run_array_deck snm.sp snm_ideal_cell.spice "qa_sw=0.55 qb_sw=0.65 gain=4"] code output
set low [lobe $output low]
set high [lobe $output high]
check "snm smooth lobe with Q low" {$code == 0 && [close_to $low 272.0 1]} "exit $code, $low mV, want 272.0"
check "snm smooth lobe with Q high" {$code == 0 && [close_to $high 372.1 1]} "exit $code, $high mV, want 372.1"

lassign [run_array_deck snm.sp snm_ideal_cell.spice "qa_sw=0.5 qb_sw=0.75 gain=2.5"] code output
set snm [figure $output read_snm_mv]
check "snm shallow inverters" {$code == 0 && [close_to $snm 91.6 1]} "exit $code, $snm mV, want 91.6"

# SNM: monostable cell, whose lost lobe must read negative
lassign [run_array_deck snm.sp snm_ideal_cell.spice "qa_sw=0.15 qb_sw=1.05 gain=2"] code output
set snm [figure $output read_snm_mv]
check "snm of a monostable cell is negative" {$code == 0 && [string is double -strict $snm] && $snm < 0} "exit $code, $snm mV"

# Write margin
# The side pulled to ground falls below its switching point sw at
# g0 * 1 kohm * wl = vdd / sw - 1, which is the earlier flip in every case
# here. The margin is vdd less the higher of the two word-line levels.
lassign [run_array_deck wm.sp wm_ideal_cell.spice "swa=0.5 swb=0.7 g0=2e-3"] code output
set margin [figure $output write_margin_mv]
check "wm asymmetric cell" {$code == 0 && [close_to $margin 500 2]} "exit $code, $margin mV, want 500"

lassign [run_array_deck wm.sp wm_ideal_cell.spice "swa=0.7 swb=0.5 g0=2e-3"] code output
set margin [figure $output write_margin_mv]
check "wm asymmetric cell swapped" {$code == 0 && [close_to $margin 500 2]} "exit $code, $margin mV, want 500"

lassign [run_array_deck wm.sp wm_ideal_cell.spice "swa=0.6 swb=0.6 g0=1.5e-3"] code output
set margin [figure $output write_margin_mv]
check "wm symmetric cell" {$code == 0 && [close_to $margin 533.3 2]} "exit $code, $margin mV, want 533.3"

# Cases that must fail
# Each one also looks for the deck's own message, because a missing model or
# include would exit 1 as well.
lassign [run_array_deck wm.sp wm_ideal_cell.spice "swa=0.5 swb=0.7 g0=0.9e-3"] code output
check "wm fails when the cell never flips" {$code == 1 && [string match "*never flipped*" $output]} "exit $code, $output"

lassign [run_array_deck snm.sp renamed_nodes_cell.spice ""] code output
check "snm fails without nodes q and qb" {$code == 1 && [string match "*is missing*" $output]} "exit $code, $output"

lassign [run_array_deck wm.sp renamed_nodes_cell.spice ""] code output
check "wm fails without nodes q and qb" {$code == 1 && [string match "*no storage nodes*" $output]} "exit $code, $output"
