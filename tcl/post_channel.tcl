set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

# a raw file named on the command line replaces the bench's own, for the tests
if {$argc > 0} {
    set raw [lindex $argv 0]
} else {
    set raw [file join $::env(SIGNOFF_DIR) channel.raw]
}
set plots [measure::read_raw $raw]
set times [measure::vector $plots time]
set top [measure::vector $plots v(cap_top)]
set return [measure::vector $plots v(ret)]
set load [measure::vector $plots i(vload)]
set vdig $::env(SIGNOFF_VDIG)

set capacitor {}
foreach high $top low $return {
    lappend capacitor [expr {$high - $low}]
}

# a driver delivers to the electrode while its enable is high; its code lines lead and trail the
# enable by half a clock cycle
foreach side {snk src} {
    set pulses($side) [measure::intervals $times [measure::vector $plots v(${side}_en)] [expr {$vdig / 2.0}]]
}

# phases last 200 us, balance pulses 10 us
set cathodic {}
foreach interval $pulses(snk) {
    lassign $interval start stop
    if {$stop - $start > 100e-6} {
        set cathodic $interval
        break
    }
}
if {$cathodic eq ""} {
    error "no cathodic phase found"
}
set anodic {}
foreach interval $pulses(src) {
    lassign $interval start stop
    if {$start > [lindex $cathodic 1] && $stop - $start > 100e-6} {
        set anodic $interval
        break
    }
}
if {$anodic eq ""} {
    error "no anodic phase found"
}
set anodic_end [lindex $anodic 1]

# finish pulses run back to back, so an interval is split into clock cycles. The last
# pulse of an interval also takes the next cycle, so the decaying current is counted.
set cycle 10e-6
set balance {}
foreach side {snk src} {
    foreach interval $pulses($side) {
        lassign $interval start stop
        if {$start <= $anodic_end} {
            continue
        }
        set count [expr {max(1, round(($stop - $start) / $cycle))}]
        for {set index 0} {$index < $count} {incr index} {
            set from [expr {$start + $index * $cycle}]
            set to [expr {$index == $count - 1 ? $stop + $cycle : $from + $cycle}]
            lappend balance [list $from [expr {abs([measure::charge $times $load $from $to])}]]
        }
    }
}

set cathodic_charge [expr {-[measure::charge $times $load {*}$cathodic]}]
set anodic_charge [measure::charge $times $load {*}$anodic]
set imbalance [expr {abs([measure::value_at $times $capacitor $anodic_end])}]
set residual [measure::value_at $times $capacitor [expr {$anodic_end + 1e-3}]]

puts "cathodic_nc = [expr {$cathodic_charge * 1e9}]"
puts "anodic_nc = [expr {$anodic_charge * 1e9}]"
puts "balance_pulses = [llength $balance]"
puts "imbalance_mv = [expr {$imbalance * 1e3}]"
puts "residual_mv = [expr {$residual * 1e3}]"
foreach pulse [lsort -real -index 0 $balance] {
    puts "balance_nc = [expr {[lindex $pulse 1] * 1e9}]"
}
