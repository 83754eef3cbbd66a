set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

set plots [measure::read_raw [file join $::env(SIGNOFF_DIR) wakeup.raw]]
set times [measure::vector $plots time]
set load [measure::vector $plots i(vload)]

# sink current is negative into the load, source current positive
set waits {}
foreach {side release sign} {sink 30e-6 -1 source 126e-6 1} {
    set current {}
    foreach value $load {
        lappend current [expr {$sign * $value}]
    }

    # the settled current is averaged from 30 us to 45 us after release
    set settled [measure::average $times $current [expr {$release + 30e-6}] [expr {$release + 45e-6}]]
    if {$settled < 310e-6} {
        error "$side current settles at [expr {$settled * 1e6}] uA, under half of full scale"
    }
    set wait [measure::settling $times $current $release [expr {$release + 30e-6}] 0.02 $settled]
    lappend waits $wait

    set peak 0.0
    foreach time $times value $current {
        if {$time > $release && $time < $release + 30e-6} {
            set peak [expr {max($peak, abs($value))}]
        }
    }
    puts "wake_settled_${side}_ua = [expr {$settled * 1e6}]"
    puts "wake_peak_${side}_ua = [expr {$peak * 1e6}]"
    puts "t_wake_${side}_us = [expr {$wait * 1e6}]"
}
puts "t_wake_us = [expr {max([lindex $waits 0], [lindex $waits 1]) * 1e6}]"
