source [file join [file dirname [info script]] draw.tcl]
drc off
load source_array -silent

# array of half units, two fingers w=9 l=4.5 around one drain strip, top row first; every bit
# is point-symmetric about the centre, where the replica (R) and bit 0 cross
set half_units {
    {3 4 2 4 3 4 1 4 4 1 4 3 4 2 4 3}
    {4 3 4 2 4 3 4 0 R 4 3 4 2 4 3 4}
    {4 3 4 2 4 3 4 R 0 4 3 4 2 4 3 4}
    {3 4 2 4 3 4 1 4 4 1 4 3 4 2 4 3}
}
set unit_w 9
set unit_l 4.5
set fingers [expr {2 * [llength [lindex $half_units 0]] + 4}]

# rows bottom to top: dummy row, then pairs of rows around a gate channel; rings of rows that
# touch overlap, since apart their wells would need 2 um
set row_y {0 11.82 28.04 39.86 56.08 67.9}
set active_rows {1 2 3 4}
set channel_nets {g0 g1 g2 g3 g4 VG}

# metal4 trunks over the array, by half unit (0 and 17 are the end dummies)
set vdd_trunks {1 3 5 7 10 12 14 16}
set outd_trunks {2 4 6 11 13 15}
set trunk_w 3

# cascodes w=500 as 80 short fingers each, so that the pair ends near the logic's bottom.
# The upper one has its own well on split, 2.5 um below the lower one's well on OUTD, because
# wells of different nets need 2 um.
set cascode_y -13.64
set upper_y -25.36
set cascode {6.25 1 80}

# logic: bit slices top to bottom, then the shared slice; rings start at these x
set logic_top 75
set pring_x -126.3
set nring_x -110.3
set collector_x {g0 -89.5 g1 -90.4 g2 -91.3 g3 -92.2 g4 -93.1 VG -94}
set vertical_x {idle -127.8 D0 -128.6 D1 -129.4 D2 -130.2 D3 -131 D4 -131.8}
set port_x -133.7

# reservoir capacitors right of the array, top plates on VG
set cap_x 106
set cap_y 42
set vdd_bus {75.5 79.5}

# ring of taps around bare devices, contact centreline on the rectangle; the contact rows
# stop short of the corners as the kit transistors' rings do
proc enclosure {type x0 y0 x1 y1} {
    set width [expr {double($x1 - $x0)}]
    set height [expr {double($y1 - $y0)}]
    if {$type eq "pfet"} {
        set kind {plus_diff_type mvnsd plus_contact_type mvnsc sub_type nwell guard_sub_surround 0.33}
    } else {
        set kind {plus_diff_type mvpsd plus_contact_type mvpsc sub_type psub}
    }
    set across [expr {int(100 * (1 - 1.2 / $width))}]
    set along [expr {int(100 * (1 - 1.2 / $height))}]
    set x [um [expr {($x0 + $x1) / 2.0}]]
    set y [um [expr {($y0 + $y1) / 2.0}]]
    box values $x $y $x $y
    sky130::guard_ring $width $height [dict merge $sky130::ruleset $kind \
        [list viagt $across viagb $across viagl $along viagr $along]]
}

# via stack from metal2 to metal5
proc stack5 {x y} {
    via $x $y 2 4 0.6 0.6
    box values [um [expr {$x - 0.59}]] [um [expr {$y - 0.59}]] [um [expr {$x + 0.59}]] [um [expr {$y + 0.59}]]
    sky130::via4_draw
}

# second-metal drop from a terminal at height from to height to
proc drop {x from to} {
    rect metal2 [expr {$x - 0.1}] $from [expr {$x + 0.1}] $to
}

# cascode centred at x y: sources and ring on the upper band, drains on the lower band, both
# up to metal4, gate on the bottom contacts under a metal2 bar
proc cascode {name x y} {
    global cascode
    lassign $cascode w l nf
    mos $name pfet $x $y $w $l $nf
    set sources {}
    set drains {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2} {lappend drains $k} else {lappend sources $k}
    }
    set band [expr {$w / 2.0 - 0.45}]

    # keep the via rows on the 10 nm grid: the kit's via procedures drop a via that rounds
    # below its minimum and print only a message
    set middle [expr {round(50 * ($band + 0.35)) / 100.0}]
    strap $name $sources [ringx $name -1] [expr {$y + 0.35}] [ringx $name 1] [expr {$y + $band}]
    strap $name $drains [sx $name 1] [expr {$y - $band}] [sx $name [expr {$nf - 1}]] [expr {$y - 0.35}]
    foreach side {-1 1} {
        via [ringx $name $side] [expr {$y + $middle}] 1 2
    }
    set span [expr {[sx $name [expr {$nf - 1}]] - [sx $name 1]}]
    via $x [expr {$y + $middle}] 2 4 $span [expr {$band - 1}]
    via $x [expr {$y - $middle}] 2 4 $span [expr {$band - 1}]
    gatebar $name -1 1 $nf
    for {set j 1} {$j <= $nf} {incr j} {
        via [fx $name $j] [py $name -1] 1 2
    }
    rect metal2 [expr {[fx $name 1] - 0.3}] [expr {[py $name -1] - 0.18}] \
        [expr {[fx $name $nf] + 0.3}] [expr {[py $name -1] + 0.18}]
    return $middle
}

# logic slice: bare devices in one ring per type, pfets left, nfets right, ring bottoms at y;
# devices are {w strips gates}, an empty strip being a series node. Every terminal drops on
# metal2 to its net's metal3 track below, or to the ring for the rail. Returns the lowest track.
proc slice {name y pdevices ndevices tracks} {
    global pring_x nring_x track
    set i 0
    foreach net $tracks {
        set track($name,$net) [expr {$y - 1.0 - 0.8 * $i}]
        incr i
    }
    foreach type {pfet nfet} devices [list $pdevices $ndevices] x0 [list $pring_x $nring_x] \
            rail {VDD GND} reach {1.01 0.965} {
        set half 0
        foreach device $devices {
            set half [expr {max($half, [lindex $device 0] / 2.0 + $reach)}]
        }
        set centre [expr {$y + $half}]
        set cursor [expr {$x0 + 0.525}]
        set n 0
        foreach device $devices {
            lassign $device w strips gates
            set nf [llength $gates]
            set width [expr {$nf * 0.79 + 0.29}]
            set device_name ${name}_$type$n
            mos $device_name $type [expr {$cursor + $width / 2}] $centre $w 0.5 $nf guard 0
            set terminals {}
            set k 0
            foreach net $strips {
                if {$net ne ""} {
                    lappend terminals $net [sx $device_name $k] $centre
                }
                incr k
            }
            set j 1
            foreach net $gates {
                lappend terminals $net [fx $device_name $j] [py $device_name -1]
                incr j
            }
            foreach {net x ty} $terminals {
                via $x $ty 1 2
                if {$net eq $rail} {
                    via $x $y 1 2
                    drop $x $y $ty
                } else {
                    via $x $track($name,$net) 2 3
                    drop $x $track($name,$net) $ty
                }
            }
            set cursor [expr {$cursor + $width + 0.8}]
            incr n
        }
        enclosure $type $x0 $y [expr {$cursor - 0.8 + 0.525}] [expr {$y + 2 * $half}]
    }
    return $track($name,[lindex $tracks end])
}

# array rows
set n_rows [llength $row_y]
for {set r 0} {$r < $n_rows} {incr r} {
    mos row$r pfet 0 [lindex $row_y $r] $unit_w $unit_l $fingers
}

# dummy rows: strips and gates to the outer ring side
foreach r [list 0 [expr {$n_rows - 1}]] side {-1 1} {
    set edge [expr {[lindex $row_y $r] + $side * ($unit_w / 2.0 - 0.3)}]
    rect metal1 [expr {[sx row$r 0] - 0.115}] $edge [expr {[sx row$r $fingers] + 0.115}] \
        [expr {[ringy row$r $side] + $side * 0.115}]
}

# active rows: source band below, drain band above, gates on the side of their channel
set x_replica {}
foreach r $active_rows {
    set y [lindex $row_y $r]
    set row [lindex $half_units end-[expr {$r - 1}]]
    set side [expr {$r % 2 ? 1 : -1}]
    set offset [expr {-1.2 * $side}]
    set line0 [expr {$r % 2 ? [ringy row$r 1] + 0.6 : [ringy row[expr {$r - 1}] 1] + 0.6}]
    set vdd_strips [list 1 [expr {$fingers - 1}]]
    set drain_strips {}
    for {set k 0} {$k <= $fingers} {incr k 2} {
        lappend vdd_strips $k
    }
    set replica ""
    for {set a 1} {$a <= [llength $row]} {incr a} {
        set symbol [lindex $row [expr {$a - 1}]]
        set net [expr {$symbol eq "R" ? "VG" : "g$symbol"}]
        set line_y [expr {$line0 + 0.8 * [lsearch $channel_nets $net]}]
        foreach j [list [expr {2 * $a + 1}] [expr {2 * $a + 2}]] {
            set x [expr {[fx row$r $j] + $offset}]
            via $x [py row$r $side] 1 2
            via $x $line_y 2 3
            drop $x $line_y [py row$r $side]
        }
        if {$symbol eq "R"} {
            set replica [expr {2 * $a + 1}]
        } else {
            lappend drain_strips [expr {2 * $a + 1}]
        }
    }
    strap row$r $vdd_strips [ringx row$r -1] [expr {$y - 4}] [ringx row$r 1] [expr {$y - 0.35}]
    via [ringx row$r -1] [expr {$y - 2.175}] 1 2
    via [ringx row$r 1] [expr {$y - 2.175}] 1 2

    # end dummies: gates up into the source band
    foreach j [list 1 2 [expr {$fingers - 1}] $fingers] {
        set x [expr {[fx row$r $j] + 1.2}]
        via $x [py row$r -1] 1 2
        drop $x [py row$r -1] [expr {$y - 3.5}]
    }

    # drain band, cut around the replica's drain strip
    if {$replica eq ""} {
        strap row$r $drain_strips [sx row$r 3] [expr {$y + 0.35}] [sx row$r [expr {$fingers - 3}]] [expr {$y + 4}]
    } else {
        set xr [sx row$r $replica]
        set left {}
        set right {}
        foreach k $drain_strips {
            if {$k < $replica} {lappend left $k} else {lappend right $k}
        }
        strap row$r $left [sx row$r 3] [expr {$y + 0.35}] [expr {$xr - 2.6}] [expr {$y + 4}]
        strap row$r $right [expr {$xr + 2.6}] [expr {$y + 0.35}] [sx row$r [expr {$fingers - 3}]] [expr {$y + 4}]
        strap row$r [list $replica] [expr {$xr - 0.8}] [expr {$y + 0.35}] [expr {$xr + 0.8}] [expr {$y + 4}]
        stack5 $xr [expr {$y + 2.175}]
        lappend x_replica $xr [expr {$y + 2.175}]
    }
}

# gate lines in the two channels, out to their collectors left of the array
foreach r {1 3} {
    set line0 [expr {[ringy row$r 1] + 0.6}]
    set i 0
    foreach net $channel_nets {
        set line_y [expr {$line0 + 0.8 * $i}]
        set x0 [expr {[dict get $collector_x $net] - 0.2}]
        set x1 [expr {$net eq "VG" && $r == 1 ? 88.8 : [ringx row$r 1] - 1}]
        rect metal3 $x0 [expr {$line_y - 0.18}] $x1 [expr {$line_y + 0.18}]
        via [dict get $collector_x $net] $line_y 2 3
        set channel_y($net,$r) $line_y
        incr i
    }
}

# trunks: vdd up to the bus over the array, outd down to the cascode
foreach a $vdd_trunks {
    set x [sx row1 [expr {2 * $a + 1}]]
    foreach r $active_rows {
        via $x [expr {[lindex $row_y $r] - 2.175}] 2 4 $trunk_w $trunk_w
    }
    rect metal4 [expr {$x - $trunk_w / 2.0}] [expr {[lindex $row_y 1] - 4}] \
        [expr {$x + $trunk_w / 2.0}] [lindex $vdd_bus 1]
}
set outd_bus [list [expr {$cascode_y + 0.5}] [expr {$cascode_y + [lindex $cascode 0] / 2.0 - 0.45}]]
foreach a $outd_trunks {
    set x [sx row1 [expr {2 * $a + 1}]]
    foreach r $active_rows {
        via $x [expr {[lindex $row_y $r] + 2.175}] 2 4 $trunk_w $trunk_w
    }
    rect metal4 [expr {$x - $trunk_w / 2.0}] [lindex $outd_bus 0] \
        [expr {$x + $trunk_w / 2.0}] [expr {[lindex $row_y end-1] + 4}]
}
set outd_edge [expr {[sx row1 [expr {2 * [lindex $outd_trunks 0] + 1}]] - $trunk_w / 2.0}]
rect metal4 $outd_edge [lindex $outd_bus 0] [expr {-$outd_edge}] [lindex $outd_bus 1]

# replica drains and the outd sense point, both at the centre, out on metal5
lassign $x_replica x2 y2 x3 y3
rect metal5 [expr {$x2 - 0.8}] [expr {$y2 - 0.8}] [expr {$x3 + 0.8}] [expr {$y2 + 0.8}]
set edge [expr {[lindex $vdd_bus 1] + 1}]
rect metal5 [expr {$x3 - 0.8}] [expr {$y2 - 0.8}] [expr {$x3 + 0.8}] $edge
set x_sense [sx row3 [expr {2 * [lsearch [lindex $half_units 1] 0] + 3}]]
stack5 $x_sense $y3
rect metal5 [expr {$x_sense - 0.8}] [expr {$y3 - 0.8}] [expr {$x_sense + 0.8}] $edge
pin REPD metal5 [expr {$x3 - 0.8}] [expr {$edge - 1.6}] [expr {$x3 + 0.8}] $edge
pin OUTD metal5 [expr {$x_sense - 0.8}] [expr {$edge - 1.6}] [expr {$x_sense + 0.8}] $edge

# vdd bus
rect metal4 [expr {$pring_x - 1}] [lindex $vdd_bus 0] [expr {$cap_x + 15.93}] [lindex $vdd_bus 1]
pin VDD metal4 -30 [lindex $vdd_bus 0] -26 [lindex $vdd_bus 1]

# cascode pair, joined through split on metal4, with VC taken down left of the upper one
set middle [cascode cascode 0 $cascode_y]
cascode cascode_upper 0 $upper_y
rect metal4 -5 [expr {$upper_y + $middle}] 5 [expr {$cascode_y - $middle}]
set elec_y [expr {[ringy cascode_upper -1] - 2}]
rect metal4 -5 $elec_y 5 [expr {$upper_y - $middle}]
pin ELEC metal4 -5 $elec_y 5 [expr {$elec_y + 1}]
set vc_x [expr {[ringx cascode -1] - 2.5}]
rect metal2 [expr {$vc_x - 0.5}] [expr {[py cascode -1] - 0.18}] [expr {[fx cascode 1] - 0.3}] \
    [expr {[py cascode -1] + 0.18}]
rect metal2 [expr {$vc_x - 0.5}] $elec_y [expr {$vc_x + 0.5}] [expr {[py cascode -1] + 0.18}]
pin VC metal2 [expr {$vc_x - 0.5}] $elec_y [expr {$vc_x + 0.5}] [expr {$elec_y + 1}]
rect metal2 -20.5 $elec_y -19.5 [py cascode_upper -1]
pin VCU metal2 -20.5 $elec_y -19.5 [expr {$elec_y + 1}]

# dummy upper cascode right of the upper one, sharing its ring and well on split. The source
# straps meet on the shared ring and metal4 joins the source bands. The drains go down to the
# GND pin as the upper one's go to ELEC, since the dummy's current leaves the cell there.
set dummy_x [expr {2 * [ringx cascode_upper 1]}]
cascode cascode_dummy $dummy_x $upper_y
set band [expr {[lindex $cascode 0] / 2.0 - 0.45}]
rect metal4 [expr {[sx cascode_upper 79] - 0.5}] [expr {$upper_y + 0.35}] \
    [expr {[sx cascode_dummy 1] + 0.5}] [expr {$upper_y + $band}]
rect metal4 [expr {$dummy_x - 5}] $elec_y [expr {$dummy_x + 5}] [expr {$upper_y - $middle}]
pin GND metal4 [expr {$dummy_x - 5}] $elec_y [expr {$dummy_x + 5}] [expr {$elec_y + 1}]

# VCD from the dummy's gate bar along third metal to its pin beside VCU
set vcd_x [fx cascode_dummy 1]
set vcd_y [expr {$elec_y + 1}]
rect metal2 [expr {$vcd_x - 0.3}] [expr {$vcd_y - 0.3}] [expr {$vcd_x + 0.3}] [py cascode_dummy -1]
via $vcd_x $vcd_y 2 3
rect metal3 -23 [expr {$vcd_y - 0.25}] $vcd_x [expr {$vcd_y + 0.25}]
via -23 $vcd_y 2 3
rect metal2 -23.5 $elec_y -22.5 [expr {$vcd_y + 0.3}]
pin VCD metal2 -23.5 $elec_y -22.5 [expr {$elec_y + 1}]

# reservoir, VG from the lower channel's line round the bottom of the column
set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 30 nx 1 ny 2]
getcell $cell child 0 0 parent [um $cap_x] [um $cap_y]
identify reservoir
set strap_y [expr {$cap_y - 33.85}]
rect metal4 [expr {$cap_x - 0.99}] $strap_y [expr {$cap_x - 0.47}] [expr {$cap_y - 31.6}]
rect metal4 88 [expr {$strap_y - 0.75}] [expr {$cap_x - 0.47}] [expr {$strap_y + 0.75}]
via 88.5 $channel_y(VG,1) 2 3
drop 88.5 $strap_y $channel_y(VG,1)
via 88.5 $strap_y 2 4
rect metal4 [expr {$cap_x + 15.41}] [expr {$cap_y + 31.6}] [expr {$cap_x + 15.93}] [lindex $vdd_bus 1]

# logic: % is the bit, widths switch_p and switch_n per bit
set bit_p {
    {2 {pass% VDD pass_b% VDD supply_b% VDD late_b%} {pass_b% select% supply_b% deselect% late_b% pass%}}
    {2 {select% VDD} {deselect%}}
    {4 {VDD "" deselect%} {D% idle}}
    {switch_p {VG g% VDD} {pass_b% supply_b%}}
}
set bit_n {
    {1 {pass% GND deselect% GND late_b%} {pass_b% D% idle pass%}}
    {1 {select% GND} {deselect%}}
    {2 {pass_b% "" GND "" supply_b%} {select% supply_b% late_b% deselect%}}
    {switch_n {VG g%} {pass%}}
}
set bit_tracks {VG g% D% idle deselect% select% pass_b% pass% late_b% supply_b%}
set switch_widths {0 {4 2} 1 {4 2} 2 {4 2} 3 {8 4} 4 {8 4}}
set shared_p {
    {4 {VDD "" "" "" "" idle} {D0 D1 D2 D3 D4}}
    {2 {ACTIVE VDD} {idle}}
    {1 {OUTD VDD} {ACTIVE}}
}
set shared_n {
    {1 {idle GND idle GND idle GND ACTIVE} {D0 D1 D2 D3 D4 idle}}
}
set shared_tracks {ACTIVE idle D0 D1 D2 D3 D4 OUTD}

set slices {}
foreach bit {0 1 2 3 4} {
    lassign [dict get $switch_widths $bit] wp wn
    set map [list % $bit switch_p $wp switch_n $wn]
    lappend slices bit$bit [string map $map $bit_p] [string map $map $bit_n] [string map $map $bit_tracks]
}
lappend slices shared $shared_p $shared_n $shared_tracks

set top $logic_top
set ports {D0 D1 D2 D3 D4 ACTIVE}
foreach {name pdevices ndevices tracks} $slices {
    set half 0
    foreach entry [concat $pdevices $ndevices] {
        set half [expr {max($half, [lindex $entry 0] / 2.0 + 1.01)}]
    }
    set y [expr {$top - 2 * $half}]

    # VG and g cross the collectors on the first two tracks, so they keep clear of the
    # channels' gate lines, which cross them too
    foreach r {1 3} {
        set low [expr {$channel_y(g0,$r) - 0.7}]
        set high [expr {$channel_y(VG,$r) + 0.7}]
        if {$y - 1.8 < $high && $y - 1.0 > $low} {
            set y [expr {$low + 0.99}]
        }
    }
    set bottom [slice $name $y $pdevices $ndevices $tracks]
    foreach net $tracks {
        set y $track($name,$net)
        lappend track_y($net) $y
        set x0 [expr {$pring_x - 0.5}]
        if {[dict exists $vertical_x $net]} {
            set x0 [expr {[dict get $vertical_x $net] - 0.2}]
            via [dict get $vertical_x $net] $y 2 3
        }
        if {$net in $ports && ($net eq "ACTIVE") == ($name eq "shared")} {
            set x0 $port_x
            pin $net metal3 $port_x [expr {$y - 0.18}] [expr {$port_x + 1}] [expr {$y + 0.18}]
        }
        set x1 [expr {$nring_x + 14}]
        if {[dict exists $collector_x $net]} {
            set x1 [expr {[dict get $collector_x $net] + 0.2}]
            via [dict get $collector_x $net] $y 2 3
        }
        if {$net eq "OUTD"} {
            set x1 [expr {$outd_edge + 1.5}]
            set outd_y $y
        }
        rect metal3 $x0 [expr {$y - 0.18}] $x1 [expr {$y + 0.18}]
    }
    set top [expr {$bottom - 1.2}]
}
set logic_bottom [expr {$top + 0.7}]

# verticals between slices and collectors to the array's gate lines
foreach {net x} $vertical_x {
    rect metal2 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$track_y($net)] \
        [expr {$x + 0.2}] [tcl::mathfunc::max {*}$track_y($net)]
}
foreach {net x} $collector_x {
    set ys [concat $track_y($net) $channel_y($net,1) $channel_y($net,3)]
    rect metal2 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.2}] [tcl::mathfunc::max {*}$ys]
}
pin VG metal2 [expr {[dict get $collector_x VG] - 0.2}] [expr {$channel_y(VG,3) - 1}] \
    [expr {[dict get $collector_x VG] + 0.2}] $channel_y(VG,3)

# idle hold switch's drain to the outd trunk
rect metal4 [expr {$outd_edge}] [expr {$outd_y - 0.5}] [expr {$outd_edge + $trunk_w}] [lindex $outd_bus 0]
via [expr {$outd_edge + 1.5}] $outd_y 3 4

# rails of the logic rings
rect metal1 [expr {$pring_x - 0.2}] $logic_bottom [expr {$pring_x + 0.2}] [expr {[lindex $vdd_bus 0] + 2}]
via $pring_x [expr {[lindex $vdd_bus 0] + 2}] 1 4 0.6 0.6
rect metal1 [expr {$nring_x - 0.2}] $logic_bottom [expr {$nring_x + 0.2}] $logic_top

# ground rail down to fifth metal, which runs over the upper cascode to the dummy's drain band
set gnd_y [expr {$logic_bottom - 1.2}]
rect metal1 [expr {$nring_x - 0.2}] [expr {$gnd_y - 0.4}] [expr {$nring_x + 0.2}] $logic_bottom
via $nring_x $gnd_y 1 4 0.6 0.6
set drain_y [expr {$upper_y - $middle}]
set gnd_x [expr {[sx cascode_dummy 1] + 1}]
foreach {x y} [list $nring_x $gnd_y $gnd_x $drain_y] {
    box values [um [expr {$x - 0.59}]] [um [expr {$y - 0.59}]] [um [expr {$x + 0.59}]] [um [expr {$y + 0.59}]]
    sky130::via4_draw
}
rect metal5 [expr {$nring_x - 0.8}] [expr {$drain_y - 0.8}] [expr {$nring_x + 0.8}] [expr {$gnd_y + 0.8}]
rect metal5 [expr {$nring_x - 0.8}] [expr {$drain_y - 0.8}] [expr {$gnd_x + 0.8}] [expr {$drain_y + 0.8}]

finish source_array
