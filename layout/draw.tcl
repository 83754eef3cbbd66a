# lengths in um

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# via stack from metal $from up to metal $to, centred at x y
proc via {x y from to {w 0} {h 0}} {
    set least {1 0.26 2 0.28 3 0.32}
    if {$from < 3 && $to > 3} {
        rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    for {set level $from} {$level < $to} {incr level} {
        set cw [expr {max($w, [dict get $least $level])}]
        set ch [expr {max($h, [dict get $least $level])}]
        box values [um [expr {$x - $cw / 2}]] [um [expr {$y - $ch / 2}]] \
            [um [expr {$x + $cw / 2}]] [um [expr {$y + $ch / 2}]]
        sky130::via${level}_draw
    }
}

# kit transistor centred at x y; the guard ring carries first metal on every side, but
# 0.6 um short of the corners, where full via rows collide
proc mos {name type x y w l nf args} {
    global device
    set w [expr {double($w)}]
    set l [expr {double($l)}]
    set pitch [expr {$l + 0.29}]
    set guard [expr {[dict exists $args set_x_to_guard] ? [dict get $args set_x_to_guard] : 0.525}]
    set ringx [expr {($nf * $pitch + 0.29) / 2 + $guard}]
    set ringy [expr {$w / 2 + ($type eq "nfet" ? 0.965 : 1.01)}]
    set across [expr {int(100 * (1 - 0.6 / $ringx))}]
    set along [expr {int(100 * (1 - 0.6 / $ringy))}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}_g5v0d10v5 w $w l $l nf $nf \
        viagl $along viagr $along viagt $across viagb $across {*}$args]
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    set device($name) [dict create type $type x $x y $y w $w l $l nf $nf pitch $pitch \
        ringx $ringx ringy $ringy pad [expr {$w / 2 + ($type eq "nfet" ? 0.275 : 0.32)}]]
}

proc param {name key} {
    global device
    return [dict get $device($name) $key]
}

# source/drain strip k (0 to nf), finger j (1 to nf), gate contact row, guard ring side
proc sx {name k} {
    return [expr {[param $name x] + ($k - [param $name nf] / 2.0) * [param $name pitch]}]
}

proc fx {name j} {
    return [expr {[sx $name $j] - [param $name pitch] / 2}]
}

proc py {name side} {
    return [expr {[param $name y] + $side * [param $name pad]}]
}

proc ringx {name side} {
    return [expr {[param $name x] + $side * [param $name ringx]}]
}

proc ringy {name side} {
    return [expr {[param $name y] + $side * [param $name ringy]}]
}

# first metal joining the gate contacts of fingers j0 to j1 on one side (1 top, -1 bottom)
proc gatebar {name side j0 j1} {
    set half [expr {([param $name l] - 0.04) / 2}]
    set y [py $name $side]
    rect metal1 [expr {[fx $name $j0] - $half}] [expr {$y - 0.115}] \
        [expr {[fx $name $j1] + $half}] [expr {$y + 0.115}]
}

# strip k joined to the gate contacts beside it
proc tie {name k side} {
    set x [sx $name $k]
    set edge [expr {[param $name y] + $side * ([param $name w] / 2 - 0.3)}]
    rect metal1 [expr {$x - 0.2}] $edge [expr {$x + 0.2}] [expr {[py $name $side] + $side * 0.115}]
}

# a dummy wholly on the guard ring's net: both strips, the gate and the ring
proc dummy {name side} {
    set edge [expr {[param $name y] + $side * ([param $name w] / 2 - 0.3)}]
    rect metal1 [expr {[sx $name 0] - 0.115}] $edge [expr {[sx $name 1] + 0.115}] \
        [expr {[ringy $name $side] + $side * 0.115}]
}

# device with a dummy finger at each end inside its guard ring
proc matched {name type x y w l nf} {
    set gap 0.6
    set diffusion [expr {$l + 0.58}]
    set half [expr {($nf * ($l + 0.29) + 0.29) / 2}]
    mos $name $type $x $y $w $l $nf set_x_to_guard [expr {$gap + $diffusion + 0.525}]
    foreach side {-1 1} suffix {left right} {
        mos ${name}_$suffix $type [expr {$x + $side * ($half + $gap + $diffusion / 2)}] $y $w $l 1 guard 0
        dummy ${name}_$suffix 1
    }
}

# second metal bus from x0 to x1 between y0 and y1, with vias down to the listed strips
proc strap {name strips x0 y0 x1 y1} {
    set height [expr {abs($y1 - $y0) - 0.1}]
    foreach k $strips {
        via [sx $name $k] [expr {($y0 + $y1) / 2}] 1 2 0 $height
    }
    rect metal2 $x0 $y0 $x1 $y1
}

# small switch: source joined to its ring through the left strip, vias on the drain and
# the bottom gate contact
proc small {name type x y w {l 0.5}} {
    mos $name $type $x $y $w $l 1
    via [sx $name 0] $y 1 2
    via [ringx $name -1] $y 1 2
    rect metal2 [ringx $name -1] [expr {$y - 0.13}] [sx $name 0] [expr {$y + 0.13}]
    via [sx $name 1] $y 1 2
    via $x [py $name -1] 1 2
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    label $name c $layer
    port make
}

# write the GDS into $LAYOUT_DIR (default build/layout) and print the size
proc finish {cell} {
    global env
    set folder [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
    select top cell
    set width [expr {[box width] * 0.005}]
    set height [expr {[box height] * 0.005}]
    puts [format "%s: %.2f x %.2f um, area %.0f um2" $cell $width $height [expr {$width * $height}]]
    file mkdir $folder
    gds write [file join $folder $cell.gds]
    quit -noprompt
}

# channel routing: every terminal drops a second-metal stub to its net's third-metal track.
# A channel's terminals must all lie on one side of it, each in its own column, since stubs
# of different nets are never checked against each other.
proc terminal {channel net x y} {
    global terminals
    lappend terminals($channel) [list $net $x $y]
}

# an x that the net's track must also span, with no stub (bus column, port edge)
proc reach {channel net x} {
    global reaches
    lappend reaches($channel,$net) $x
}

# track heights from y0, step apart (a negative step goes down), for a list of tracks that each
# list their nets; wide nets get their own widths and, past 3 um, the wider spacing. Returns the
# height of the last track.
proc track_heights {channel tracks y0 step widths} {
    global track track_width
    set y $y0
    set sign [expr {$step < 0 ? -1 : 1}]
    set previous ""
    foreach slot $tracks {
        set width 0.4
        foreach net $slot {
            if {[dict exists $widths $net]} {
                set width [expr {double([dict get $widths $net])}]
            }
        }
        if {$previous ne ""} {
            set wide [expr {max($previous, $width) > 3 ? 0.1 : 0}]
            set y [expr {$y + $sign * (abs($step) - 0.4 + $wide + ($previous + $width) / 2)}]
        }
        foreach net $slot {
            if {[info exists track($channel,$net)]} {
                error "channel $channel: $net is listed on two tracks"
            }
            set track($channel,$net) $y
            set track_width($channel,$net) $width
        }
        set previous $width
    }
    return $y
}

# third metal of every track, from the net's first terminal or reach to its last
proc lay_tracks {channel} {
    global terminals reaches track track_width
    foreach key [array names track $channel,*] {
        set net [lindex [split $key ,] 1]
        set xs {}
        foreach t $terminals($channel) {
            lassign $t name x
            if {$name eq $net} {
                lappend xs $x
            }
        }
        if {[llength $xs] && [info exists reaches($key)]} {
            lappend xs {*}$reaches($key)
        }
        if {[llength $xs] < 2} {
            error "channel $channel: the track of $net joins nothing"
        }
        set y $track($key)
        set width $track_width($key)
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.35}] [expr {$y - $width / 2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.35}] [expr {$y + $width / 2}]
    }
}

# nets with a single terminal, such as the node inside a series stack, get no track
proc stubs {channel} {
    global terminals track
    foreach t $terminals($channel) {
        lassign $t net x y
        if {![info exists track($channel,$net)]} {
            continue
        }
        set ty $track($channel,$net)
        via $x $y 1 2
        rect metal2 [expr {$x - 0.07}] $y [expr {$x + 0.07}] $ty
        via $x $ty 2 3
    }
}

# kit transistor from its left ring at x0, the ring's channel side on edge (side 1 puts the
# channel above, -1 below). Every strip and gate named in strips and gates ("-" for none) and
# the ring on the body's net become terminals.
proc device_group {channel name type w l strips gates x0 edge side} {
    set nf [llength $gates]
    set w [expr {double($w)}]
    set l [expr {double($l)}]
    set pitch [expr {$l + 0.29}]
    set ringx [expr {($nf * $pitch + 0.29) / 2 + 0.525}]
    set ringy [expr {$w / 2 + ($type eq "nfet" ? 0.965 : 1.01)}]
    set pad [expr {$w / 2 + ($type eq "nfet" ? 0.275 : 0.32)}]
    set x [expr {$x0 + $ringx}]
    set y [expr {$edge - $side * $ringy}]
    mos $name $type $x $y $w $l $nf
    set k 0
    foreach net $strips {
        if {$net ne "-"} {
            terminal $channel $net [expr {$x + ($k - $nf / 2.0) * $pitch}] $y
        }
        incr k
    }
    set j 1
    foreach net $gates {
        if {$net ne "-"} {
            terminal $channel $net [expr {$x + ($j - 0.5 - $nf / 2.0) * $pitch}] [expr {$y + $side * $pad}]
        }
        incr j
    }
    terminal $channel [expr {$type eq "nfet" ? "GND" : "VDD"}] $x0 $y
    return [expr {$x + $ringx}]
}

# second-metal column from y to the net's track, for a net that enters the channel from
# outside. The track must reach x, so call reach before lay_tracks.
proc column {channel net x y {width 0.3}} {
    global track columns
    set ty $track($channel,$net)
    rect metal2 [expr {$x - $width / 2}] $y [expr {$x + $width / 2}] $ty
    via $x $ty 2 3
    lappend columns($channel) [list $net $x $y]
}

# a channel with terminals on both sides is safe only while no two stubs of different nets
# share a column over a common stretch, so the build stops where they do
proc check_stubs {channel} {
    global terminals columns track
    set runs {}
    set all $terminals($channel)
    if {[info exists columns($channel)]} {
        lappend all {*}$columns($channel)
    }
    foreach t $all {
        lassign $t net x y
        if {[info exists track($channel,$net)]} {
            set ty $track($channel,$net)
            lappend runs [list $net $x [expr {min($y, $ty)}] [expr {max($y, $ty)}]]
        }
    }
    foreach a $runs {
        lassign $a net_a x_a low_a high_a
        foreach b $runs {
            lassign $b net_b x_b low_b high_b
            if {$net_a ne $net_b && abs($x_a - $x_b) < 0.39 && max($low_a, $low_b) < min($high_a, $high_b) + 0.4} {
                error [format "channel %s: stubs of %s and %s meet at x %.3f" $channel $net_a $net_b $x_a]
            }
        }
    }
}
