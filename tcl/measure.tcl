package provide minstim::measure 1.0

namespace eval ::measure {
    namespace export read_raw vector linearity mismatch_pct charge average value_at intervals settling
}

# ngspice ascii raw files, one or more plots
proc ::measure::read_raw {path} {
    if {![file readable $path]} {
        error "raw file $path is missing or unreadable"
    }
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle

    set plots {}
    set index 0
    set count [llength $lines]
    while {$index < $count} {
        set line [lindex $lines $index]
        if {[string trim $line] eq ""} {
            incr index
            continue
        }
        if {![string match "Title:*" $line]} {
            error "$path line [expr {$index + 1}]: expected a plot title, found '$line'"
        }
        set header [dict create]
        incr index
        while {$index < $count} {
            set line [lindex $lines $index]
            incr index
            if {$line eq "Variables:"} {
                break
            }
            if {![regexp {^([^:]+):\s*(.*)$} $line -> key value]} {
                error "$path line $index: unparsed header line '$line'"
            }
            dict set header $key $value
        }
        foreach key {Plotname Flags {No. Variables} {No. Points}} {
            if {![dict exists $header $key]} {
                error "$path: plot header lacks '$key'"
            }
        }
        if {[dict get $header Flags] ne "real"} {
            error "$path: only real plots are read, not '[dict get $header Flags]'"
        }
        set variables [dict get $header {No. Variables}]
        set points [dict get $header {No. Points}]
        if {![string is integer -strict $variables] || ![string is integer -strict $points]} {
            error "$path: unparsed variable or point count"
        }

        set names {}
        for {set number 0} {$number < $variables} {incr number} {
            set fields [lindex $lines $index]
            incr index
            if {[llength $fields] < 3 || [lindex $fields 0] != $number} {
                error "$path line $index: unparsed variable line '$fields'"
            }
            lappend names [lindex $fields 1]
        }
        if {[lindex $lines $index] ne "Values:"} {
            error "$path line [expr {$index + 1}]: expected 'Values:'"
        }
        incr index

        array unset column
        for {set number 0} {$number < $variables} {incr number} {
            set column($number) {}
        }
        for {set point 0} {$point < $points} {incr point} {
            for {set number 0} {$number < $variables} {incr number} {
                while {$index < $count && [string trim [lindex $lines $index]] eq ""} {
                    incr index
                }
                if {$index >= $count} {
                    error "$path is truncated: plot '[dict get $header Plotname]' ends at point $point of $points"
                }
                set fields [lindex $lines $index]
                incr index
                if {$number == 0} {
                    if {[llength $fields] != 2 || [lindex $fields 0] != $point} {
                        error "$path line $index: expected point $point, found '$fields'"
                    }
                    set value [lindex $fields 1]
                } else {
                    if {[llength $fields] != 1} {
                        error "$path line $index: expected one value, found '$fields'"
                    }
                    set value [lindex $fields 0]
                }
                if {![string is double -strict $value]} {
                    error "$path line $index: '$value' is not a number"
                }
                lappend column($number) $value
            }
        }

        set vectors [dict create]
        set number 0
        foreach name $names {
            dict set vectors $name $column($number)
            incr number
        }
        lappend plots [dict create name [dict get $header Plotname] vectors $vectors]
    }
    if {[llength $plots] == 0} {
        error "$path holds no plot"
    }
    return $plots
}

# one vector by name, searched in every plot
proc ::measure::vector {plots name} {
    set found {}
    foreach plot $plots {
        set vectors [dict get $plot vectors]
        if {[dict exists $vectors $name]} {
            lappend found [dict get $vectors $name]
        }
    }
    if {[llength $found] != 1} {
        error "vector '$name' found in [llength $found] plots, expected one"
    }
    return [lindex $found 0]
}

# largest |dnl| and |inl| in lsb, against the line through zero and the last code
proc ::measure::linearity {currents} {
    set last [expr {[llength $currents] - 1}]
    if {$last < 2} {
        error "linearity needs at least three codes"
    }
    set full [lindex $currents end]
    if {$full == 0} {
        error "full-scale current is zero"
    }
    set lsb [expr {double($full) / $last}]
    set dnl 0.0
    set inl 0.0
    for {set code 0} {$code <= $last} {incr code} {
        set current [lindex $currents $code]
        set inl [expr {max($inl, abs(($current - $code * $lsb) / $lsb))}]
        if {$code > 0} {
            set step [expr {($current - [lindex $currents [expr {$code - 1}]]) / $lsb - 1.0}]
            set dnl [expr {max($dnl, abs($step))}]
        }
    }
    return [list $dnl $inl]
}

# source minus sink over their mean, in percent
proc ::measure::mismatch_pct {source sink} {
    set mean [expr {(double($source) + $sink) / 2.0}]
    if {$mean == 0} {
        error "mismatch of two zero currents"
    }
    return [expr {100.0 * ($source - $sink) / $mean}]
}

# trapezoidal integral of a current over [start, stop]
proc ::measure::charge {times currents start stop} {
    if {[llength $times] != [llength $currents]} {
        error "time and current vectors differ in length"
    }
    if {$start >= $stop} {
        error "empty interval $start to $stop"
    }
    if {[lindex $times 0] > $start || [lindex $times end] < $stop} {
        error "interval $start to $stop lies outside the record [lindex $times 0] to [lindex $times end]"
    }
    set total 0.0
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set left [lindex $times [expr {$index - 1}]]
        set right [lindex $times $index]
        if {$right <= $start || $left >= $stop} {
            continue
        }
        set left_value [lindex $currents [expr {$index - 1}]]
        set right_value [lindex $currents $index]
        set from [expr {max($left, $start)}]
        set to [expr {min($right, $stop)}]
        set slope [expr {($right - $left) > 0 ? ($right_value - $left_value) / ($right - $left) : 0.0}]
        set from_value [expr {$left_value + $slope * ($from - $left)}]
        set to_value [expr {$left_value + $slope * ($to - $left)}]
        set total [expr {$total + 0.5 * ($from_value + $to_value) * ($to - $from)}]
    }
    return $total
}

proc ::measure::average {times currents start stop} {
    return [expr {[charge $times $currents $start $stop] / ($stop - $start)}]
}

# linear interpolation of a record at one time
proc ::measure::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the record [lindex $times 0] to [lindex $times end]"
    }
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set right [lindex $times $index]
        if {$right >= $time} {
            set left [lindex $times [expr {$index - 1}]]
            set left_value [lindex $values [expr {$index - 1}]]
            if {$right == $left} {
                return [lindex $values $index]
            }
            set right_value [lindex $values $index]
            return [expr {$left_value + ($right_value - $left_value) * ($time - $left) / ($right - $left)}]
        }
    }
    return [lindex $values 0]
}

# intervals where a record lies above a threshold, with crossings interpolated
proc ::measure::intervals {times values threshold} {
    set result {}
    set inside [expr {[lindex $values 0] > $threshold}]
    set start [lindex $times 0]
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set value [lindex $values $index]
        set now [expr {$value > $threshold}]
        if {$now != $inside} {
            set left [lindex $times [expr {$index - 1}]]
            set right [lindex $times $index]
            set left_value [lindex $values [expr {$index - 1}]]
            set crossing [expr {$left + ($right - $left) * ($threshold - $left_value) / ($value - $left_value)}]
            if {$now} {
                set start $crossing
            } else {
                lappend result [list $start $crossing]
            }
            set inside $now
        }
    }
    if {$inside} {
        lappend result [list $start [lindex $times end]]
    }
    return $result
}

# time from start until a record stays within a band of fraction around its value at final, or
# around target where one is given
proc ::measure::settling {times values start final fraction {target ""}} {
    if {$start >= $final} {
        error "settling window $start to $final is empty"
    }
    if {$target eq ""} {
        set target [value_at $times $values $final]
    }
    set band [expr {abs($target) * $fraction}]
    if {$band == 0} {
        error "settling to a zero final value"
    }
    set last $start
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set time [lindex $times $index]
        if {$time <= $start} {
            continue
        }
        if {$time > $final} {
            break
        }
        set previous [lindex $times [expr {$index - 1}]]
        set error_now [expr {abs([lindex $values $index] - $target)}]
        set error_before [expr {abs([lindex $values [expr {$index - 1}]] - $target)}]
        if {$error_before > $band && $error_now <= $band} {
            set from [expr {max($previous, $start)}]
            set last [expr {$from + ($time - $from) * ($error_before - $band) / ($error_before - $error_now)}]
        } elseif {$error_now > $band} {
            set last $time
        }
    }
    return [expr {$last - $start}]
}
