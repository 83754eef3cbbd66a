set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

set plots [measure::read_raw [file join $::env(SIGNOFF_DIR) readout.raw]]
set times [measure::vector $plots time]
set output [measure::vector $plots v(vro)]
set common [measure::vector $plots v(vcm)]
set electrode [measure::vector $plots v(elec)]
set connect [measure::vector $plots v(conn)]

# four reads, each connected for 20 us with the strobe at 10 us
set reads [measure::intervals $times $connect [expr {$::env(SIGNOFF_VDIG) / 2.0}]]
if {[llength $reads] != 4} {
    error "expected 4 connect phases, found [llength $reads]"
}

foreach read $reads {
    set edge [lindex $read 0]
    set strobe [expr {$edge + 10e-6}]

    # the comparators see VRO against VCM in the last 0.5 us before the strobe
    set final [measure::average $times $output [expr {$strobe - 0.5e-6}] $strobe]
    set reference [measure::average $times $common [expr {$strobe - 0.5e-6}] $strobe]
    set input [measure::average $times $electrode [expr {$strobe - 0.5e-6}] $strobe]
    if {abs($input) < 10e-3} {
        error "electrode at [expr {$input * 1e3}] mV during the read at [expr {$edge * 1e6}] us"
    }
    puts "gain = [expr {($final - $reference) / $input}]"

    # settled once VRO stays within 1% of its step from the connect edge
    set band [expr {0.01 * abs($final - [measure::value_at $times $output $edge])}]
    set last $edge
    foreach time $times value $output {
        if {$time > $edge && $time <= $strobe && abs($value - $final) > $band} {
            set last $time
        }
    }
    puts "settling_us = [expr {($last - $edge) * 1e6}]"
}
