#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build logic]
file mkdir $build

proc fail {message} {
    puts stderr "run_logic: $message"
    exit 1
}

proc run_step {label log args} {
    set status [catch {exec {*}$args 2>@1} output]
    set handle [open $log w]
    puts $handle $output
    close $handle
    if {$status} {
        puts stderr $output
        fail "$label failed, log in $log"
    }
    return $output
}

# a bench that stops early prints no result line, so a missing line fails
proc bench_result {output name log} {
    if {![regexp -line "^RESULT $name (\[0-9\]+)\$" $output -> value]} {
        fail "no $name result in $log"
    }
    return $value
}

set rtl [file join $root rtl minstim_ctrl.sv]
set tb [file join $root tb]

set benches {
    failures {minstim_ctrl_tb {channel_model.sv minstim_ctrl_tb.sv}}
    reset_unknowns {minstim_ctrl_reset_tb {minstim_ctrl_reset_tb.sv}}
}

set results {}
foreach {figure bench} $benches {
    lassign $bench top sources
    set image [file join $build $top.vvp]
    set log [file join $build $top.log]
    file delete -force $image
    set files [list $rtl]
    foreach source $sources {
        lappend files [file join $tb $source]
    }
    run_step "compile of $top" [file join $build $top.compile.log] \
        iverilog -g2012 -Wall -Wno-timescale -s $top -o $image {*}$files
    set output [run_step "run of $top" $log vvp -n $image]
    lappend results $figure [bench_result $output $figure $log]
}

foreach {figure value} $results {
    puts "$figure = $value"
}
