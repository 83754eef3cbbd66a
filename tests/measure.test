package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# synthetic pulse of 124 nC
test pulse-charge {620 uA for 200 us with 1 us edges carries 124 nC} -body {
    set plots [measure::read_raw [file join $cases pulse.raw.txt]]
    set charge [measure::charge [measure::vector $plots time] [measure::vector $plots i(velec)] 0 3e-4]
    near $charge 124e-9 1e-9
} -result 1

test pulse-window {half the plateau carries 62 nC} -body {
    set plots [measure::read_raw [file join $cases pulse.raw.txt]]
    set charge [measure::charge [measure::vector $plots time] [measure::vector $plots i(velec)] 11e-6 111e-6]
    near $charge 62e-9 1e-9
} -result 1

test pulse-edge {the rising edge alone carries 0.31 nC} -body {
    set plots [measure::read_raw [file join $cases pulse.raw.txt]]
    set charge [measure::charge [measure::vector $plots time] [measure::vector $plots i(velec)] 10e-6 11e-6]
    near $charge 0.31e-9 1e-9
} -result 1

test pulse-average {averaged over the 300 us record the pulse is 413.3 uA} -body {
    set plots [measure::read_raw [file join $cases pulse.raw.txt]]
    set times [measure::vector $plots time]
    set average [measure::average $times [measure::vector $plots i(velec)] 0 3e-4]
    near $average [expr {124e-9 / 3e-4}] 1e-9
} -result 1

test pulse-outside {a window beyond the record fails} -body {
    set plots [measure::read_raw [file join $cases pulse.raw.txt]]
    measure::charge [measure::vector $plots time] [measure::vector $plots i(velec)] 0 4e-4
} -returnCodes error -match glob -result {*outside the record*}

# raw files that must fail
test raw-truncated {a truncated raw file fails} -body {
    measure::read_raw [file join $cases truncated.raw.txt]
} -returnCodes error -match glob -result {*truncated*}

test raw-missing {a missing raw file fails} -body {
    measure::read_raw [file join $cases no_such_file.raw.txt]
} -returnCodes error -match glob -result {*missing*}

test raw-garbled {a garbled value fails} -body {
    measure::read_raw [file join $cases garbled.raw.txt]
} -returnCodes error -match glob -result {*not a number*}

test raw-no-vector {an absent vector fails} -body {
    set plots [measure::read_raw [file join $cases pulse.raw.txt]]
    measure::vector $plots i(vnone)
} -returnCodes error -match glob -result {*found in 0 plots*}

# mismatch, both orders
test mismatch-source-high {source above sink is positive} -body {
    near [measure::mismatch_pct 630e-6 610e-6] 3.225806 1e-6
} -result 1

test mismatch-sink-high {sink above source is negative} -body {
    near [measure::mismatch_pct 610e-6 630e-6] -3.225806 1e-6
} -result 1

# linearity
test linearity-known {code 2 half an lsb high gives 0.5 lsb dnl and inl} -body {
    set plots [measure::read_raw [file join $cases codes.raw.txt]]
    lassign [measure::linearity [measure::vector $plots i(isnk)]] dnl inl
    list [near $dnl 0.5 1e-9] [near $inl 0.5 1e-9]
} -result {1 1}

test linearity-ideal {an ideal sweep has no error} -body {
    lassign [measure::linearity {0 2e-5 4e-5 6e-5 8e-5}] dnl inl
    list [expr {$dnl < 1e-9}] [expr {$inl < 1e-9}]
} -result {1 1}

test linearity-doubled-step {a missing code gives a dnl of -1} -body {
    lassign [measure::linearity {0 2e-5 2e-5 6e-5}] dnl inl
    near $dnl 1.0 1e-9
} -result 1

test linearity-low {errors that are largest below the line count by magnitude} -body {
    lassign [measure::linearity {0 2e-5 3e-5 5.5e-5 8e-5}] dnl inl
    list [near $dnl 0.5 1e-9] [near $inl 0.5 1e-9]
} -result {1 1}

test linearity-high {the same errors above the line give the same figures} -body {
    lassign [measure::linearity {0 2e-5 5e-5 6.5e-5 8e-5}] dnl inl
    list [near $dnl 0.5 1e-9] [near $inl 0.5 1e-9]
} -result {1 1}

test linearity-sink {a sweep of negative currents gives the same figures} -body {
    lassign [measure::linearity {0 -2e-5 -3e-5 -5.5e-5 -8e-5}] dnl inl
    list [near $dnl 0.5 1e-9] [near $inl 0.5 1e-9]
} -result {1 1}

# records
test value-at-edge {the pulse is 310 uA half way up its rising edge} -body {
    set plots [measure::read_raw [file join $cases pulse.raw.txt]]
    near [measure::value_at [measure::vector $plots time] [measure::vector $plots i(velec)] 10.5e-6] 310e-6 1e-9
} -result 1

test value-at-quarter {the pulse is 155 uA a quarter of the way up its rising edge} -body {
    set plots [measure::read_raw [file join $cases pulse.raw.txt]]
    near [measure::value_at [measure::vector $plots time] [measure::vector $plots i(velec)] 10.25e-6] 155e-6 1e-9
} -result 1

test value-at-outside {a time beyond the record fails} -body {
    measure::value_at {0 1 2} {0 1 2} 3
} -returnCodes error -match glob -result {*outside the record*}

test intervals-pulse {the pulse is above half height from 10.5 us to 210.5 us} -body {
    set plots [measure::read_raw [file join $cases pulse.raw.txt]]
    set found [measure::intervals [measure::vector $plots time] [measure::vector $plots i(velec)] 310e-6]
    lassign [lindex $found 0] start stop
    list [llength $found] [near $start 10.5e-6 1e-9] [near $stop 210.5e-6 1e-9]
} -result {1 1 1}

test intervals-quarter {the pulse is above a quarter of its height from 10.25 us to 210.75 us} -body {
    set plots [measure::read_raw [file join $cases pulse.raw.txt]]
    set found [measure::intervals [measure::vector $plots time] [measure::vector $plots i(velec)] 155e-6]
    lassign [lindex $found 0] start stop
    list [llength $found] [near $start 10.25e-6 1e-9] [near $stop 210.75e-6 1e-9]
} -result {1 1 1}

test intervals-two {two pulses give two intervals, in order} -body {
    measure::intervals {0 1 2 3 4 5 6} {0 1 0 0 1 1 0} 0.5
} -result {{0.5 1.5} {3.5 5.5}}

test intervals-open {a record that ends high closes its last interval at the end} -body {
    measure::intervals {0 1 2} {0 1 1} 0.5
} -result {{0.5 2}}

# settling
proc exponential {tau step count} {
    set times {}
    set values {}
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        lappend times $time
        lappend values [expr {$time < 1e-6 ? 0.0 : 620e-6 * (1.0 - exp(-($time - 1e-6) / $tau))}]
    }
    return [list $times $values]
}

test settling-exponential {a 1 us time constant settles to 2% in 3.91 us} -body {
    lassign [exponential 1e-6 1e-9 40000] times values
    near [measure::settling $times $values 1e-6 40e-6 0.02] 3.912e-6 1e-3
} -result 1

test settling-slower {a 2 us time constant takes twice as long} -body {
    lassign [exponential 2e-6 1e-9 60000] times values
    near [measure::settling $times $values 1e-6 60e-6 0.02] 7.824e-6 1e-3
} -result 1

test settling-overshoot {a late excursion outside the band sets the time} -body {
    near [measure::settling {0 1 2 3 4 5 6} {0 1.0 1.0 1.1 1.0 1.0 1.0} 0 6 0.02] 3.8 1e-9
} -result 1

test settling-target {a given target replaces the value at the end of the window} -body {
    near [measure::settling {0 1 2 3 4 5 6} {0 1.0 1.0 1.1 1.0 1.0 1.05} 0 6 0.02 1.05] 5.58 1e-9
} -result 1

test settling-empty {an empty window fails} -body {
    measure::settling {0 1 2} {0 1 1} 2 1 0.02
} -returnCodes error -match glob -result {*empty*}

# channel figures from a synthetic record of codes 18 and 28: a source pulse of the
# balancing pass after reset, which must not count, then four sink balance pulses and a
# back-to-back pair. Each pulse has a 1 mA peak and a 0.5 us tail after its enable falls.
proc channel_figures {raw} {
    global root
    set ::env(SIGNOFF_VDIG) 1.8
    try {
        set output [exec tclsh [file join $root tcl post_channel.tcl] $raw]
    } finally {
        unset ::env(SIGNOFF_VDIG)
    }
    set figures [dict create]
    foreach line [split [string trim $output] "\n"] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "unparsed figure line '$line'"
        }
        dict lappend figures $name $value
    }
    return $figures
}

test channel-figures {charges, imbalance and residual of the synthetic record} -body {
    set figures [channel_figures [file join $cases channel.raw.txt]]
    set result {}
    foreach {name expected} {cathodic_nc 71.82 anodic_nc 111.72 imbalance_mv 79.8 residual_mv 28.2} {
        set values [dict get $figures $name]
        lappend result [llength $values] [near [lindex $values 0] $expected 1e-9]
    }
    set result
} -result {1 1 1 1 1 1 1 1}

test channel-balance {six balance pulses, their peaks and tails counted, the pair split} -body {
    set figures [channel_figures [file join $cases channel.raw.txt]]
    set result [dict get $figures balance_pulses]
    foreach value [dict get $figures balance_nc] expected {4.36 4.36 4.36 4.36 4.26 4.10} {
        lappend result [near $value $expected 1e-9]
    }
    set result
} -result {6 1 1 1 1 1 1}

# the same record with every code line held high throughout: the pulses come from the enables
# alone, because the codes lead and trail them by half a clock cycle
test channel-enables {code lines held high change no figure} -body {
    set source [open [file join $cases channel.raw.txt]]
    set lines [split [read $source] "\n"]
    close $source
    set codes {}
    set count 0
    foreach line $lines {
        if {[regexp {^\t(\d+)\tv\((snk|src)\d\)\t} $line -> index]} {
            lappend codes $index
        }
        regexp {^No\. Variables: (\d+)} $line -> count
    }
    set record [makeFile {} channel_codes_high.raw.txt]
    set target [open $record w]
    set values 0
    set variable 0
    foreach line $lines {
        if {$line eq "Values:"} {
            set values 1
        } elseif {$values && $line ne ""} {
            if {[lsearch -exact $codes $variable] >= 0} {
                regsub {\S+$} $line 1.800000000000000e+00 line
            }
            set variable [expr {($variable + 1) % $count}]
        }
        puts $target $line
    }
    close $target
    set original [channel_figures [file join $cases channel.raw.txt]]
    set figures [channel_figures $record]
    expr {[llength $codes] == 10 && $figures eq $original}
} -result 1

test channel-truncated {a truncated channel record fails} -body {
    channel_figures [file join $cases truncated.raw.txt]
} -returnCodes error -match glob -result {*truncated*}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
puts "[expr {$::tcltest::numTests(Passed)}] passed, $::tcltest::numTests(Failed) failed"
cleanupTests
exit $failed
