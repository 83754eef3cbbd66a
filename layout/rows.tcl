# columns of a device's terminals from its left ring at x0, as device_group places them
proc columns {type w l strips gates x0 edge side body} {
    set nf [llength $gates]
    set pitch [expr {$l + 0.29}]
    set ringx [expr {($nf * $pitch + 0.29) / 2 + 0.525}]
    set ringy [expr {$w / 2.0 + ($type eq "nfet" ? 0.965 : 1.01)}]
    set pad [expr {$w / 2.0 + ($type eq "nfet" ? 0.275 : 0.32)}]
    set x [expr {$x0 + $ringx}]
    set y [expr {$edge - $side * $ringy}]
    set found [list [list $body $x0 $y]]
    set k 0
    foreach net $strips {
        if {$net ne "-"} {
            lappend found [list $net [expr {$x + ($k - $nf / 2.0) * $pitch}] $y]
        }
        incr k
    }
    set j 1
    foreach net $gates {
        if {$net ne "-"} {
            lappend found [list $net [expr {$x + ($j - 0.5 - $nf / 2.0) * $pitch}] [expr {$y + $side * $pad}]]
        }
        incr j
    }
    return [list $found [expr {$x + $ringx}]]
}

# true while no stub of the given terminals shares a column with one of another net
proc clear {channel found} {
    global terminals track
    foreach a $found {
        lassign $a net x y
        set ty $track($channel,$net)
        foreach b $terminals($channel) {
            lassign $b other bx by
            set by_track $track($channel,$other)
            if {$other ne $net && abs($x - $bx) < 0.45 &&
                    max(min($y, $ty), min($by, $by_track)) < min(max($y, $ty), max($by, $by_track)) + 0.4} {
                return 0
            }
        }
    }
    return 1
}

# device_group with its ring on any net, moved right until its stubs are clear
proc place {channel name type w l strips gates x0 edge side {body ""}} {
    if {$body eq ""} {
        set body [expr {$type eq "nfet" ? "GND" : "VDD"}]
    }
    global terminals
    if {![info exists terminals($channel)]} {
        set terminals($channel) {}
    }
    while {1} {
        lassign [columns $type $w $l $strips $gates $x0 $edge $side $body] found right
        if {[clear $channel $found]} {
            break
        }
        set x0 [expr {$x0 + 0.05}]
    }
    set nf [llength $gates]
    set ringx [expr {($nf * ($l + 0.29) + 0.29) / 2 + 0.525}]
    set ringy [expr {$w / 2.0 + ($type eq "nfet" ? 0.965 : 1.01)}]
    mos $name $type [expr {$x0 + $ringx}] [expr {$edge - $side * $ringy}] $w $l $nf
    foreach t $found {
        terminal $channel {*}$t
    }
    return $right
}
