source [file join [file dirname [info script]] draw.tcl]
drc off
load sink_array -silent

# array: three rows of eleven two-finger units between dummy rows, point-symmetric about
# the replica (R); D is a dummy unit, 0 to 4 the bits
set unit_rows {
    {4 3 4 2 4 3 4 1 4 3 4}
    {3 4 2 4 0 R D 4 2 4 3}
    {4 3 4 1 4 3 4 2 4 3 4}
}
set array_x 70
set row_pitch 15
set unit_w 7.5
set unit_l 5

# left bus columns and the port edge
set bus_x {OUTD -3 VG -4 g0 -5 g1 -6 g2 -7 g3 -8 g4 -9}
set port_x -11

# logic: name type width strips gates, % is the bit; a width pair is {bits 0-2, bits 3-4}
set bit_groups {
    select_up    pfet 2     {select% VDD}                                   {deselect%}
    deselect_up  pfet 4     {deselect% deselect_mid% VDD pass_mid% pass%}   {IDLE D% deselect% ground%}
    ground_up    pfet 4     {VDD ground_mid% ground%}                       {select% pass_late%}
    inverter_up  pfet 2     {pass_b% VDD pass_late%}                        {pass% pass_b%}
    switch_up    pfet {4 8} {VG g%}                                         {pass_b%}
    switch_down  nfet {2 4} {VG g% GND}                                     {pass% ground%}
    select_down  nfet 1     {select% GND}                                   {deselect%}
    logic_down   nfet 1     {pass_late% GND deselect% GND pass% GND ground% GND pass_b%} \
                            {pass_b% D% IDLE deselect% ground% select% pass_late% pass%}
}
set idle_groups {
    idle_up      pfet 4     {VDD idle_1 idle_2 idle_3 idle_4 IDLE}          {D0 D1 D2 D3 D4}
    idle_down    nfet 1     {GND IDLE GND IDLE GND IDLE}                    {D0 D1 D2 D3 D4}
    idle_hold    nfet 1     {GND OUTD}                                      {IDLE}
}
set logic_ports {IDLE D0 D1 D2 D3 D4 VG VDD GND}

set gnd_track_y 68.8
set track_pitch 0.75

# logic group: kit transistor whose ring's channel side sits on row_y, terminals recorded
proc group {name type w strips gates x0 row_y side} {
    set nf [llength $gates]
    set pitch 0.79
    set ringx [expr {($nf * $pitch + 0.29) / 2 + 0.525}]
    set ringy [expr {$w / 2.0 + ($type eq "nfet" ? 0.965 : 1.01)}]
    set pad [expr {$w / 2.0 + ($type eq "nfet" ? 0.275 : 0.32)}]
    set x [expr {$x0 + $ringx}]
    set y [expr {$row_y - $side * $ringy}]
    mos $name $type $x $y $w 0.5 $nf
    set k 0
    foreach net $strips {
        terminal logic $net [expr {$x + ($k - $nf / 2.0) * $pitch}] $y
        incr k
    }
    set j 1
    foreach net $gates {
        terminal logic $net [expr {$x + ($j - 0.5 - $nf / 2.0) * $pitch}] [expr {$y + $side * $pad}]
        incr j
    }
    terminal logic [expr {$type eq "nfet" ? "GND" : "VDD"}] [expr {$x - $ringx}] $y
    return [expr {$x + $ringx}]
}

proc logic_row {row_y} {
    global bit_groups idle_groups
    set rows {}
    foreach {name type w strips gates} $idle_groups {
        lappend rows [list $name $type $w $strips $gates]
    }
    for {set bit 0} {$bit < 5} {incr bit} {
        set bit_rows {}
        foreach {name type w strips gates} $bit_groups {
            set w [lindex $w [expr {$bit >= 3 && [llength $w] > 1}]]
            lappend bit_rows [list $name$bit $type $w [string map [list % $bit] $strips] \
                [string map [list % $bit] $gates]]
        }
        if {$bit % 2 == 0} {
            set bit_rows [lreverse $bit_rows]
        }
        lappend rows {*}$bit_rows
    }
    set edge -0.3
    set last ""
    foreach row $rows {
        lassign $row name type w strips gates
        set gap [expr {$last eq "" ? 0.8 : ($last eq $type ? 0.8 : 2.5)}]
        set edge [group $name $type $w $strips $gates [expr {$edge + $gap}] $row_y -1]
        set last $type
    }
}

# array row: 26 fingers, two per unit; strips even on ground, odd on the unit's drain
proc array_row {name y units} {
    global array_x unit_w unit_l
    mos $name nfet $array_x $y $unit_w $unit_l 26
    set ground {}
    set drain {}
    for {set u 0} {$u < 13} {incr u} {
        lappend ground [expr {2 * $u}]
        set code [lindex $units $u]
        set left [expr {2 * $u + 1}]
        gatebar $name 1 $left [expr {$left + 1}]
        if {$code eq "D"} {
            lappend ground $left
            set half [expr {($unit_l - 0.04) / 2}]
            rect metal1 [expr {[fx $name $left] - $half}] [py $name 1] \
                [expr {[fx $name [expr {$left + 1}]] + $half}] [expr {[ringy $name 1] + 0.115}]
        } else {
            if {$code ne "R"} {
                lappend drain $left
            }
            terminal $name [expr {$code eq "R" ? "VG" : "g$code"}] [fx $name $left] [py $name 1]
        }
    }
    lappend ground 26
    strap $name $ground [ringx $name -1] [expr {$y - 3.5}] [ringx $name 1] [expr {$y - 1}]
    foreach side {-1 1} {
        via [ringx $name $side] [expr {$y - 2.25}] 1 2 0 2.3
    }
    if {[llength $drain]} {
        strap $name $drain [expr {[sx $name [lindex $drain 0]] - 0.5}] [expr {$y + 1}] \
            [expr {[sx $name [lindex $drain end]] + 0.5}] [expr {$y + 3.5}]
    }
}

# array rows, bottom dummy row at y 0
set dummy_units [lrepeat 13 D]
array_row dummy_bottom 0 $dummy_units
set row_names {}
foreach units [lreverse $unit_rows] r {2 1 0} {
    set name row$r
    array_row $name [expr {(3 - $r) * $row_pitch}] [list D {*}$units D]
    lappend row_names $name
}
array_row dummy_top [expr {4 * $row_pitch}] $dummy_units

# gate tracks above each unit row, lowest first, joined at the bus columns
set row_tracks {
    row0 {g4 g3 g2 g1}
    row1 {g4 g3 g2 g0 VG}
    row2 {g4 g3 g2 g1}
}
foreach name $row_names {
    foreach {net x} $bus_x {
        reach $name $net $x
    }
    track_heights $name [dict get $row_tracks $name] [expr {[ringy $name 1] + 1.1}] $track_pitch {}
    lay_tracks $name
    stubs $name
}

# ground and drain trunks on fourth metal; the two centre drain columns carry the sense lines
set replica_x [sx row1 13]
set sense_x [sx row1 11]
set ground_trunks {}
for {set k 0} {$k <= 26} {incr k 2} {
    lappend ground_trunks [sx row1 $k]
}
set drain_trunks {}
foreach u {1 2 3 4 7 8 9 10 11} {
    lappend drain_trunks [sx row1 [expr {2 * $u + 1}]]
}
set collector_y -7.6
foreach x $ground_trunks {
    foreach y {0 1 2 3 4} {
        via $x [expr {$y * $row_pitch - 2.25}] 2 4 1.2 2.1
    }
    rect metal4 [expr {$x - 0.75}] -3.5 [expr {$x + 0.75}] $gnd_track_y
}
foreach x $drain_trunks {
    foreach y {1 2 3} {
        via $x [expr {$y * $row_pitch + 2.25}] 2 4 1.2 2.1
    }
    rect metal4 [expr {$x - 0.75}] [expr {$collector_y - 1.5}] [expr {$x + 0.75}] [expr {3 * $row_pitch + 3.5}]
    via $x $collector_y 3 4 1.2 3.2
}

# drain collector under the array, second and third metal; a narrow one would leave the outer
# units' drains about 0.2 mV below the sensed centre
set right [expr {[lindex $drain_trunks end] + 1}]
rect metal3 [dict get $bus_x OUTD] [expr {$collector_y - 2}] $right [expr {$collector_y + 2}]
rect metal2 [lindex $ground_trunks 0] [expr {$collector_y - 2}] $right [expr {$collector_y + 2}]
for {set x [expr {[lindex $ground_trunks 0] + 1}]} {$x < $right - 1} {set x [expr {$x + 4}]} {
    via [expr {$x + 1}] $collector_y 2 3 2.4 3.4
}
set bus_points(OUTD) [list $collector_y]

# sense lines from the centre: replica drain between the straps, array drain on its strap
via $replica_x [expr {2 * $row_pitch}] 1 4
via $sense_x [expr {2 * $row_pitch + 2.25}] 2 4
set sense_bottom(REPD) [expr {2 * $row_pitch}]
set sense_bottom(OUTD) [expr {2 * $row_pitch + 2.25}]

# cascodes as one device: OUTD, split, ELEC, split, OUTD, ...; VC gates from the top, VCU from below
set cascode_y -24
mos cascode nfet $array_x $cascode_y 20 1 20
set outd {}
set split {}
set elec {}
for {set k 0} {$k <= 20} {incr k} {
    switch -- [expr {$k % 4}] {
        0 {lappend outd $k}
        2 {lappend elec $k}
        default {lappend split $k}
    }
}
strap cascode $elec [sx cascode 0] [expr {$cascode_y - 9.6}] [sx cascode 20] [expr {$cascode_y - 3.2}]
strap cascode $split [sx cascode 0] [expr {$cascode_y - 2.5}] [sx cascode 20] [expr {$cascode_y + 2.5}]
strap cascode $outd [sx cascode 0] [expr {$cascode_y + 3.2}] [sx cascode 20] [expr {$cascode_y + 9.6}]
for {set j 1} {$j <= 20} {incr j} {
    if {($j - 1) % 4 == 0 || $j % 4 == 0} {
        via [fx cascode $j] [py cascode 1] 1 2
    } else {
        via [fx cascode $j] [py cascode -1] 1 2
    }
}
set gate_left [expr {[ringx cascode -1] - 1.5}]
foreach side {1 -1} {
    set y [py cascode $side]
    rect metal2 $gate_left [expr {$y - 0.23}] [expr {[fx cascode 20] + 0.3}] [expr {$y + 0.23}]
    via [expr {$gate_left + 0.3}] $y 2 3
}
set vc_y [py cascode 1]
rect metal3 $port_x [expr {$vc_y - 0.25}] [expr {$gate_left + 0.6}] [expr {$vc_y + 0.25}]
pin VC metal3 $port_x [expr {$vc_y - 0.25}] [expr {$port_x + 1}] [expr {$vc_y + 0.25}]
set vcu_y [py cascode -1]
rect metal3 $port_x [expr {$vcu_y - 0.25}] [expr {$gate_left + 0.6}] [expr {$vcu_y + 0.25}]
pin VCU metal3 $port_x [expr {$vcu_y - 0.25}] [expr {$port_x + 1}] [expr {$vcu_y + 0.25}]

# cascode drain and source onto fourth metal
set elec_y [expr {[ringy cascode -1] - 2.5}]
foreach k $outd {
    set x [sx cascode $k]
    via $x [expr {$cascode_y + 6.4}] 2 4 0.8 5.8
    rect metal4 [expr {$x - 0.5}] [expr {$cascode_y + 6.4}] [expr {$x + 0.5}] $collector_y
    via $x $collector_y 3 4 0.8 3.2
}
foreach k $elec {
    set x [sx cascode $k]
    via $x [expr {$cascode_y - 6.4}] 2 4 0.8 5.8
    rect metal4 [expr {$x - 0.5}] [expr {$cascode_y - 6.4}] [expr {$x + 0.5}] $elec_y
}
pin ELEC metal4 [sx cascode 0] [expr {$elec_y - 1.5}] [sx cascode 20] [expr {$elec_y + 0.5}]

# dummy upper cascode left of the cascodes, split on the even strips and VDD on the odd ones, with
# its split strap running on into theirs
set dummy_x 46.3
mos cascode_dummy nfet $dummy_x $cascode_y 20 1 10
set dummy_split {}
set dummy_vdd {}
for {set k 0} {$k <= 10} {incr k} {
    if {$k % 2} {lappend dummy_vdd $k} else {lappend dummy_split $k}
}
strap cascode_dummy $dummy_vdd [sx cascode_dummy 0] [expr {$cascode_y - 9.6}] \
    [sx cascode_dummy 10] [expr {$cascode_y - 3.2}]
strap cascode_dummy $dummy_split [sx cascode_dummy 0] [expr {$cascode_y - 2.5}] \
    [sx cascode 0] [expr {$cascode_y + 2.5}]
for {set j 1} {$j <= 10} {incr j} {
    via [fx cascode_dummy $j] $vcu_y 1 2
}
set vcd_x [expr {[ringx cascode_dummy -1] - 1.2}]
set vcd_y [expr {$vcu_y - 1.8}]
rect metal2 [expr {$vcd_x - 0.3}] [expr {$vcu_y - 0.23}] [expr {[fx cascode_dummy 10] + 0.3}] \
    [expr {$vcu_y + 0.23}]
rect metal2 [expr {$vcd_x - 0.3}] [expr {$vcd_y - 0.3}] [expr {$vcd_x + 0.3}] $vcu_y
via $vcd_x $vcd_y 2 3
rect metal3 $port_x [expr {$vcd_y - 0.25}] $vcd_x [expr {$vcd_y + 0.25}]
pin VCD metal3 $port_x [expr {$vcd_y - 0.25}] [expr {$port_x + 1}] [expr {$vcd_y + 0.25}]

# dummy drains onto fourth metal, which runs left to the VDD trunk
set vdd_x -1.5
foreach k $dummy_vdd {
    via [sx cascode_dummy $k] [expr {$cascode_y - 6.4}] 2 4 0.8 5.8
}
rect metal4 [expr {$vdd_x - 1}] [expr {$cascode_y - 9.3}] [expr {[sx cascode_dummy 9] + 0.5}] \
    [expr {$cascode_y - 3.5}]

# cascode rings to the dummy row's ring
set x [expr {[ringx cascode -1] + 1.5}]
rect metal1 $x [ringy cascode 1] [expr {$x + 1}] [ringy dummy_bottom -1]
rect metal1 [ringx cascode_dummy 1] [expr {$cascode_y - 0.5}] [ringx cascode -1] [expr {$cascode_y + 0.5}]

# reservoir capacitors right of the array, top plates on VG, bottom plates on ground
set cap_x 159
set cap_y 30
set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 30 nx 1 ny 2]
getcell $cell child 0 0 parent [um $cap_x] [um $cap_y]
identify reservoir
# top plates join only on their 0.52-um spine, so the VG strap lands on its end
set cap_vg_x [expr {$cap_x - 0.73}]
rect metal3 [expr {$cap_x - 15.9}] [expr {$cap_y + 30.9}] [expr {$cap_x - 4}] $gnd_track_y

# logic channel, top track first, and the logic row above it. Nets that share a track keep
# 1.5 um apart along it.
set logic_tracks {
    VDD
    IDLE
    {D0 select1 pass_late2 select3 pass_late4}
    {D1 pass_b2 deselect3 pass_b4}
    {D2 ground3 deselect4}
    {D3 pass4}
    D4
    VG
    g4
    {g3 ground4}
    {g2 pass3 select4}
    {g1 deselect2 pass_late3}
    {g0 deselect1 pass2 pass_b3}
    {OUTD pass_late0 ground1 ground2}
    {pass_b0 pass1 select2}
    {deselect0 pass_late1}
    {pass0 pass_b1}
    ground0
    select0
    GND
}
set top [track_heights logic [lreverse $logic_tracks] $gnd_track_y $track_pitch {GND 6 VDD 1}]
set logic_y [expr {$top + 1.2}]
logic_row $logic_y
foreach {net x} $bus_x {
    reach logic $net $x
}
foreach net $logic_ports {
    reach logic $net $port_x
}
foreach x $ground_trunks {
    reach logic GND $x
}
reach logic GND [expr {$cap_x - 10}]
reach logic VG $cap_vg_x
lay_tracks logic
stubs logic
foreach net $logic_ports {
    set y $track(logic,$net)
    pin $net metal3 $port_x [expr {$y - 0.2}] [expr {$port_x + 1}] [expr {$y + 0.2}]
}

# capacitor top plates up to the VG track
rect metal4 [expr {$cap_vg_x - 0.26}] [expr {$cap_y + 31}] [expr {$cap_vg_x + 0.26}] $track(logic,VG)
via $cap_vg_x $track(logic,VG) 3 4

# VDD trunk from the dummy cascode up the left side of the array
rect metal4 [expr {$vdd_x - 1}] [expr {$cascode_y - 9.3}] [expr {$vdd_x + 1}] \
    [expr {$track(logic,VDD) + 0.5}]
via $vdd_x $track(logic,VDD) 3 4 1.6 0.6

# ground trunks land on the ground track; the array's current runs along it, and at 1.5 um
# the middle of the array would sit 0.1 mV off the mean of its units
foreach x $ground_trunks {
    via $x $gnd_track_y 3 4 1.2 3.2
}

# bus columns
set top_edge [expr {$logic_y + 12}]
foreach {net x} $bus_x {
    set ys {}
    foreach key [array names track *,$net] {
        lappend ys $track($key)
    }
    if {[info exists bus_points($net)]} {
        lappend ys {*}$bus_points($net)
    }
    rect metal2 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.2}] [tcl::mathfunc::max {*}$ys]
    foreach y $ys {
        via $x $y 2 3
    }
}

# sense lines to the top edge
foreach {net x} [list REPD $replica_x OUTD $sense_x] {
    rect metal4 [expr {$x - 0.3}] $sense_bottom($net) [expr {$x + 0.3}] $top_edge
    pin $net metal4 [expr {$x - 0.3}] [expr {$top_edge - 1}] [expr {$x + 0.3}] $top_edge
}

finish sink_array
