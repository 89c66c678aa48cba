# Runs every tests/*_test.tcl, which share the procedures below.
#
#   tclsh tests/run.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join [pwd] build tests]
file mkdir $scratch
set passed 0
set failed 0

proc check {name condition detail} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
        puts "pass: $name"
    } else {
        incr failed
        puts "FAIL: $name ($detail)"
    }
}

# run a script, return {exit_code output}
proc tool {args} {
    set code [catch {exec tclsh {*}$args 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] 0]
        set code [expr {$status eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : 1}]
    }
    return [list $code $output]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} { return $value }
    return ""
}

foreach test [lsort [glob -directory [file join $root tests] *_test.tcl]] {
    puts "== [file tail $test]"
    source $test
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
