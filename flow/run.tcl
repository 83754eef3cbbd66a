#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build flow]
set threads 1

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {[info exists env(FLOW_HOME)] && $env(FLOW_HOME) ne ""} {
    set flow_home $env(FLOW_HOME)
} else {
    set flow_home /opt/orfs/flow
}
if {![file exists [file join $flow_home Makefile]]} {
    fail "no OpenROAD flow in $flow_home"
}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}

# the flow's make does not notice a changed SDC or config, so every run starts empty
file delete -force $work
file mkdir $work
set log [file join $work flow.log]

# the flow runs from its work folder, because some steps write to the current folder
cd $work
set status [catch {
    exec make --file=[file join $flow_home Makefile] \
        FLOW_HOME=$flow_home \
        DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work \
        NUM_CORES=$threads \
        finish >& $log
}]
if {$status} {
    set handle [open $log]
    set lines [split [read $handle] \n]
    close $handle
    puts stderr [join [lrange $lines end-40 end] \n]
    fail "the flow failed, log in $log"
}

set reports [file join $work reports sky130hd minstim_ctrl base]
set logs [file join $work logs sky130hd minstim_ctrl base]

proc read_text {path} {
    if {![file isfile $path]} {
        fail "missing report $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# a key can be written more than once (antenna checks), and the last value stands
proc metric {text key path} {
    set values [regexp -all -inline "\"$key\": (\[-+0-9.eE\]+)" $text]
    if {$values eq "" || ![string is double -strict [lindex $values end]]} {
        fail "no $key in $path"
    }
    return [lindex $values end]
}

# routing: the last detailed-route DRC report, and nets left with antenna violations
set drc_path [file join $reports 5_route_drc.rpt]
set drc_count [regexp -all -line {^\s*violation type:} [read_text $drc_path]]
set route_path [file join $logs 5_2_route.json]
set route_json [read_text $route_path]
set antenna_nets [metric $route_json detailedroute__antenna__violating__nets $route_path]
set drc_metric [metric $route_json detailedroute__route__drc_errors $route_path]
if {$drc_metric != $drc_count} {
    fail "$drc_path lists $drc_count violations, $route_path says $drc_metric"
}

# worst slack over both corners, from the final report on extracted parasitics
set report_path [file join $logs 6_report.json]
set report_json [read_text $report_path]
set setup_slack [metric $report_json finish__timing__setup__ws $report_path]
set hold_slack [metric $report_json finish__timing__hold__ws $report_path]
set cell_count [metric $report_json finish__design__instance__count__stdcell $report_path]
set core_area [metric $report_json finish__design__core__area $report_path]

# OpenSTA gives an untimed design a slack of about 1e30
foreach slack [list $setup_slack $hold_slack] {
    if {abs($slack) > 1e6} {
        fail "no constrained path in $report_path"
    }
}

# the text report must agree with the metric
set finish_path [file join $reports 6_finish.rpt]
if {![regexp -line {^worst slack max (\S+)$} [read_text $finish_path] -> reported_setup]
        || ![string is double -strict $reported_setup]
        || abs($reported_setup - $setup_slack) > 0.01} {
    fail "no worst setup slack matching $setup_slack in $finish_path"
}

puts "route_violations = [expr {$drc_count + $antenna_nets}]"
puts "setup_slack_ns = $setup_slack"
puts "hold_slack_ns = $hold_slack"
puts "cell_count = $cell_count"
puts "core_area_um2 = $core_area"
