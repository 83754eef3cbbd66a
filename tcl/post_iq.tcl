set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

set plots [measure::read_raw [file join $::env(SIGNOFF_DIR) iq.raw]]
set times [measure::vector $plots time]
set total {}
foreach supply [measure::vector $plots i(vsense_vdd)] digital [measure::vector $plots i(vsense_vdig)] bias [measure::vector $plots i(vsense_ibias)] {
    lappend total [expr {$supply + $digital + $bias}]
}

# four whole 10 us cycles in each state
puts "active_ua = [expr {[measure::average $times $total 70e-6 110e-6] * 1e6}]"
puts "pd_ua = [expr {[measure::average $times $total 160e-6 200e-6] * 1e6}]"
