# model/heath_clamp.sv in Icarus against known answers

set model_dir [file join $scratch model]
file mkdir $model_dir
set model_binary [file join $model_dir model_tb.vvp]
file delete -force $model_binary

# compile; a missing iverilog fails here and leaves no binary, so every
# run below fails as well
set iverilog [auto_execok iverilog]
check "iverilog is on the PATH" {$iverilog ne ""} "iverilog not found"
set compile_code 1
set compile_output ""
if {$iverilog ne ""} {
    set compile_code [catch {exec {*}$iverilog -g2012 -Wall -o $model_binary \
        [file join $root model heath_clamp.sv] [file join $cases model_tb.sv] 2>@1} compile_output]
}
check "model compiles without warnings" {$compile_code == 0 && $compile_output eq ""} $compile_output

# run one case, return {exit_code output}
proc model_run {binary args} {
    if {![file exists $binary] || [auto_execok vvp] eq ""} { return [list 1 "no simulation"] }
    set code [catch {exec vvp -n $binary {*}$args 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] 0]
        set code [expr {$status eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : 1}]
    }
    return [list $code $output]
}

proc model_energy {output} {
    if {[regexp -line {^heath_clamp: reads (\d+), writes (\d+), read energy (\S+) pJ$} $output -> reads writes energy]} {
        return [list $reads $writes $energy]
    }
    return {"" "" ""}
}

# basic: nine reads and four writes at two access times and two energies
lassign [model_run $model_binary +case=basic +t_access_ns=2.45 +e_read_pj=28.77 +vdd=1.2] code output
check "model starts with Q unknown" {$code == 0 && [figure $output q_initial] eq "xxxx"} "exit $code, $output"
check "model reads back a written word" {[figure $output q_first] eq "a5c3"} $output
check "model drives Q at the access time (2.45 ns)" {[figure $output access_ns] eq "2.450"} $output
check "model changes Q once in a read" {[figure $output q_events] == 1} $output
check "model holds Q over a write and an idle cycle" {[figure $output q_held] eq "a5c3"} $output
check "model reads a second and a rewritten word" \
    {[figure $output q_second] eq "5a3c" && [figure $output q_third] eq "ffff"} $output
check "model returns X before the bias has settled" \
    {[figure $output q_unsettled] eq "xxxx" && [regexp -line {^heath_clamp: bias settling IBN at 25\.000 ns} $output]} $output
check "model stores X for a write before the bias has settled" \
    {[figure $output q_early_write] eq "xxxx" && [regexp -line {^heath_clamp: bias settling IBN at 15\.000 ns, rose at 0\.000 ns, accesses from 1000\.000 ns, word 5 unknown$} $output]} $output
lassign [model_energy $output] reads writes energy
check "model counts reads and writes" {$reads == 9 && $writes == 4} $output
check "model read energy is nine reads of 28.77 pJ" {$energy ne "" && abs($energy - 258.93) < 0.001} $output

lassign [model_run $model_binary +case=basic +t_access_ns=3.89 +e_read_pj=13.5 +vdd=1.08] code output
check "model drives Q at the access time (3.89 ns)" {$code == 0 && [figure $output access_ns] eq "3.890"} "exit $code, $output"
check "model reads back at 1.08 V" {[figure $output q_first] eq "a5c3"} $output
lassign [model_energy $output] reads writes energy
check "model read energy is nine reads of 13.5 pJ" {$energy ne "" && abs($energy - 121.5) < 0.001} $output

# setup of A: 0.080 ns meets the 0.07 ns default, 0.040 ns does not
lassign [model_run $model_binary +case=setup_a +t_access_ns=2.45 +e_read_pj=28.77 +vdd=1.2] code output
check "model reads with A set up 0.080 ns ahead" {$code == 0 && [figure $output q_setup_met] eq "a5c3"} "exit $code, $output"
check "model returns X with A set up 0.040 ns ahead" {[figure $output q_setup_missed] eq "xxxx"} $output
check "model reports the setup of A" {[regexp -line {^heath_clamp: setup A at 1055\.000 ns} $output]} $output
check "model reports nothing else in the setup case" {[llength [regexp -all -line -inline {^heath_clamp: [a-z ]+ [A-Z]+ at} $output]] == 1} $output
check "model keeps the word after a bad read" {[figure $output q_after] eq "a5c3"} $output

# hold of D: 0.200 ns meets the 0.15 ns default, 0.100 ns spoils the word
lassign [model_run $model_binary +case=hold_d +t_access_ns=2.45 +e_read_pj=28.77 +vdd=1.2] code output
check "model stores D held 0.200 ns" {$code == 0 && [figure $output q_hold_met] eq "1234"} "exit $code, $output"
check "model stores X with D held 0.100 ns" {[figure $output q_hold_missed] eq "xxxx"} $output
check "model reports the hold of D" {[regexp -line {^heath_clamp: hold D at 1035\.100 ns} $output]} $output
check "model spoils only the written word" {[figure $output q_other] eq "5a3c"} $output

# VCLAMP 100 mV low fails, 30 mV high is inside the 50 mV window
lassign [model_run $model_binary +case=clamp +clamp_offset_v=-0.1 +t_access_ns=2.45 +e_read_pj=28.77 +vdd=1.08] code output
check "model returns X with VCLAMP 100 mV low" {$code == 0 && [figure $output q_clamp] eq "xxxx"} "exit $code, $output"
check "model reports VCLAMP" {[regexp -line {^heath_clamp: clamp level VCLAMP at 1025\.000 ns} $output]} $output
check "model reads again once VCLAMP is back" {[figure $output q_restored] eq "a5c3"} $output
lassign [model_run $model_binary +case=clamp +clamp_offset_v=0.03 +t_access_ns=2.45 +e_read_pj=28.77 +vdd=1.08] code output
check "model reads with VCLAMP 30 mV high" {$code == 0 && [figure $output q_clamp] eq "a5c3"} "exit $code, $output"

# missing and garbled figures stop the run
lassign [model_run $model_binary +case=basic +e_read_pj=28.77 +vdd=1.2] code output
check "model stops without t_access_ns" \
    {$code != 0 && [string match "*t_access_ns*" $output] && [figure $output q_first] eq ""} "exit $code, $output"
lassign [model_run $model_binary +case=basic +t_access_ns=fast +e_read_pj=28.77 +vdd=1.2] code output
check "model stops on a garbled t_access_ns" \
    {$code != 0 && [string match "*heath_clamp: t_access_ns*" $output] && [figure $output q_first] eq ""} "exit $code, $output"
