set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

set plots [measure::read_raw [file join $::env(SIGNOFF_DIR) wakeup.raw]]
set times [measure::vector $plots time]
set current [measure::vector $plots i(velec)]

# power-down is released at 50 us (sink) and 150 us (source); the final value is taken 45 us later
foreach release {50e-6 150e-6} {
    set wake [measure::settling $times $current $release [expr {$release + 45e-6}] 0.02]
    puts "t_wake_us = [expr {$wake * 1e6}]"
}
