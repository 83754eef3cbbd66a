source [file join [file dirname [info script]] draw.tcl]
drc off
load servo_amp_sink -silent

set mirror_y 123.2
set pair_rows {42 69.82 97.64}
set switch_y 114

# pmos mirror on pbias: bias diode, tail and output source
mos pmirror pfet 64 $mirror_y 10 10 9
gatebar pmirror 1 1 9
tie pmirror 0 1
strap pmirror {1 3 5 7 9} [ringx pmirror -1] [expr {$mirror_y - 4.5}] [ringx pmirror 1] [expr {$mirror_y - 2}]
via [ringx pmirror -1] [expr {$mirror_y - 3.25}] 1 2
via [ringx pmirror 1] [expr {$mirror_y - 3.25}] 1 2
strap pmirror {2 8} 38 [expr {$mirror_y - 1.25}] 101 [expr {$mirror_y + 1.25}]
strap pmirror {4 6} 58 [expr {$mirror_y + 1.5}] 146 [expr {$mirror_y + 4}]

# input pair, ABBAABBA over BAABBAAB over ABBAABBA. Three rows keep every diffusion within
# the 15 um latch-up reach of a ring, and the rows' wells overlap, since apart they would
# need 2 um.
foreach y $pair_rows row {1 2 3} {
    matched pair$row pfet 64 $y 25 12 8
    if {$row == 2} {
        set strips {n1 {2 6} n2 {0 4 8}}
        set fingers {INN {2 3 6 7} INP {1 4 5 8}}
    } else {
        set strips {n1 {0 4 8} n2 {2 6}}
        set fingers {INN {1 4 5 8} INP {2 3 6 7}}
    }
    strap pair$row [dict get $strips n1] 14.5 [expr {$y - 11}] 113.5 [expr {$y - 5}]
    strap pair$row {1 3 5 7} 27 [expr {$y - 3}] 101 [expr {$y + 3}]
    strap pair$row [dict get $strips n2] 14.5 [expr {$y + 5}] 113.5 [expr {$y + 11}]
    foreach j [dict get $fingers INN] {
        via [fx pair$row $j] [py pair$row 1] 1 2
    }
    foreach j [dict get $fingers INP] {
        via [fx pair$row $j] [py pair$row -1] 1 2
    }
    set top [py pair$row 1]
    set bottom [py pair$row -1]
    rect metal2 -1 [expr {$top - 0.23}] [expr {[fx pair$row 8] + 0.3}] [expr {$top + 0.23}]
    via -0.5 $top 2 3
    rect metal2 [expr {[fx pair$row 1] - 0.3}] [expr {$bottom - 0.23}] 129.8 [expr {$bottom + 0.23}]
    via 129.3 $bottom 2 3
}
pin INN metal3 -1 [py pair1 1] 0 [py pair3 1]
pin INP metal3 128.8 [py pair1 -1] 129.8 [py pair3 -1]

# pair rings to each other and to the mirror's ring
foreach {lower upper} {pair1 pair2 pair2 pair3 pair3 pmirror} {
    foreach x {25 101} {
        rect metal1 $x [ringy $lower 1] [expr {$x + 2}] [ringy $upper -1]
    }
}

# tail, n1 and n2 trunks through the pair rows
foreach x {40 88} {
    rect metal3 [expr {$x - 0.5}] [expr {[lindex $pair_rows 0] - 1}] [expr {$x + 0.5}] [expr {$mirror_y + 1}]
    via $x $mirror_y 2 3 0.6 0.6
    foreach y $pair_rows {
        via $x $y 2 3 0.6 0.6
    }
}
foreach {x low offset} {44 16 -8 84 16 -8 54 10 8 74 10 8} {
    rect metal3 [expr {$x - 0.5}] [expr {$low - 1}] [expr {$x + 0.5}] [expr {[lindex $pair_rows 2] + $offset + 1}]
    via $x $low 2 3 0.6 0.6
    foreach y $pair_rows {
        via $x [expr {$y + $offset}] 2 3 0.6 0.6
    }
}

# load mirror, ABBA
matched load nfet 64 12 20 20 4
gatebar load 1 1 4
tie load 0 1
tie load 4 1
strap load {1 3} [ringx load -1] 2.5 135.25 6.5
via [ringx load -1] 4.5 1 2
via [ringx load 1] 4.5 1 2
strap load {2} 40 8 129.8 12
strap load {0 4} 23 14 105 18

# second stage
mos stage2 nfet 176.5 12 20 20 4
gatebar stage2 1 1 4
strap stage2 {0 2 4} 133.5 2.5 [ringx stage2 1] 8
via [ringx stage2 -1] 5.25 1 2
via [ringx stage2 1] 5.25 1 2
strap stage2 {1 3} 130.5 10 198 20
foreach j {1 2 3 4} {
    via [fx stage2 $j] [py stage2 1] 1 2
}

# n2 from the load to the stage2 gates and the nulling resistor
rect metal2 128.8 8 129.8 22.525
rect metal2 128.8 22.025 237.65 22.525

# output and ground trunks
rect metal3 130.5 10 131.5 [expr {$mirror_y + 4}]
via 131 15 2 3 0.6 0.6
via 131 [expr {$mirror_y + 2.75}] 2 3 0.6 0.6
pin OUT metal3 130.5 60 131.5 61
rect metal3 133.5 2.5 134.5 106
via 134 5.25 2 3 0.6 0.6
via 134 105.5 2 3 0.6 0.6

# miller capacitors, top plates on OUT through their spines, bottom plates on zero
set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 30 nx 2 ny 2]
getcell $cell child 0 0 parent [um 169] [um 60]
identify comp
rect metal4 130.5 26 235.35 27.5
rect metal4 151.48 27 152 28.6
rect metal4 184.54 27 185.06 28.6
via 131 26.75 3 4 0.6 0.6
rect metal4 167.6 92.5 207.5 94
rect metal4 167.88 91 168.4 93
rect metal4 200.94 91 201.46 93

# nulling resistor, zero at the top, n2 at the bottom
set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 w 1 l 60 wmax 1]
getcell $cell child 0 0 parent [um 207] [um 60]
identify rz
via 207 91 1 4
rect metal4 206.6 90.8 207.4 94
via 207 29 1 2
rect metal2 206.7 22.025 207.3 29.2

# pbias from the mirror gates to the nmos bias and its power-down switch
set pbias_y [expr {$mirror_y + 7.5}]
via [fx pmirror 9] [py pmirror 1] 1 2
rect metal2 [expr {[fx pmirror 9] - 0.15}] [py pmirror 1] [expr {[fx pmirror 9] + 0.15}] $pbias_y
rect metal2 [expr {[fx pmirror 9] - 0.15}] [expr {$pbias_y - 0.5}] 176.5 [expr {$pbias_y + 0.5}]

# nmos bias
mos nbias nfet 166 $switch_y 5 10 2
gatebar nbias 1 1 2
tie nbias 0 1
foreach {k low high} [list 0 $switch_y [expr {$switch_y + 8}] 1 [expr {$switch_y - 9}] $switch_y 2 $switch_y $pbias_y] {
    via [sx nbias $k] $switch_y 1 2
    rect metal2 [expr {[sx nbias $k] - 0.15}] $low [expr {[sx nbias $k] + 0.15}] $high
}
via 170 [ringy nbias -1] 1 2
rect metal2 169.85 [expr {$switch_y - 9}] 170.15 [ringy nbias -1]

# power-down switches, rings to the ground line below
set out_y [expr {$mirror_y + 2}]
foreach {name x w l drain} [list pd_out 145 2 0.5 $out_y pd_bias 150 1 0.5 [expr {$switch_y + 8}]] {
    small $name nfet $x $switch_y $w $l
    rect metal2 [expr {[sx $name 1] - 0.15}] $switch_y [expr {[sx $name 1] + 0.15}] $drain
    via [ringx $name 1] [expr {$switch_y - 0.5}] 1 2
    rect metal2 [expr {[ringx $name 1] - 0.15}] [expr {$switch_y - 9}] [expr {[ringx $name 1] + 0.15}] [expr {$switch_y - 0.5}]
    rect metal2 [expr {$x - 0.15}] [expr {$switch_y - 5.5}] [expr {$x + 0.15}] [py $name -1]
}
rect metal2 [sx pd_bias 1] [expr {$switch_y + 7}] [sx nbias 0] [expr {$switch_y + 8}]
pin IB metal2 152 [expr {$switch_y + 7}] 154 [expr {$switch_y + 8}]
rect metal2 133.5 [expr {$switch_y - 9}] 171 [expr {$switch_y - 8}]
pin GND metal2 135 [expr {$switch_y - 9}] 137 [expr {$switch_y - 8}]
via 145 [expr {$switch_y - 5.2}] 2 3
via 150 [expr {$switch_y - 5.2}] 2 3
pin PD metal3 144.8 [expr {$switch_y - 5.4}] 150.2 [expr {$switch_y - 5}]

# power-down switch on pbias, next to the mirror's VDD ring
set y [expr {$mirror_y - 3.5}]
small pd_pbias pfet 116 $y 1 0.5
via [ringx pmirror 1] $y 1 2
rect metal2 [ringx pmirror 1] [expr {$y - 0.13}] [sx pd_pbias 0] [expr {$y + 0.13}]
via [sx pd_pbias 1] $y 2 3
rect metal3 [expr {[sx pd_pbias 1] - 0.25}] $y [expr {[sx pd_pbias 1] + 0.25}] $pbias_y
via [sx pd_pbias 1] $pbias_y 2 3
pin PDB metal2 115.85 [expr {$y - 4}] 116.15 [py pd_pbias -1]
pin VDD metal1 25 [ringy pair3 1] 27 [expr {[ringy pair3 1] + 2}]

# hold level and the second-stage diode switch, beside stage2 and on its ground
mos hold_level nfet 225.67 12 10 1 10
gatebar hold_level 1 1 10
tie hold_level 1 1
strap hold_level {0 2 4 6 8 10} 217.5 7.25 235.2 10.25
via [ringx hold_level -1] 8.75 1 2
via [ringx hold_level 1] 8.75 1 2
mos hold nfet 235.05 12 2 0.5 2
via 235.05 [ringy hold -1] 1 2
strap hold_level {1 3 5 7 9} [expr {[sx hold_level 1] - 0.3}] 11.75 [expr {[sx hold 0] + 0.3}] 15
via [sx hold 0] 12 1 2
via [sx hold 1] 12 1 4
rect metal4 [expr {[sx hold 1] - 0.3}] 12 [expr {[sx hold 1] + 0.3}] 26.75
via [sx hold 2] 12 1 2
rect metal2 [sx hold 2] 11.85 237.65 12.15
rect metal2 237.35 11.85 237.65 22.525
gatebar hold 1 1 2
set loop_x [fx hold 2]
via $loop_x [py hold 1] 1 2
rect metal2 [expr {$loop_x - 0.07}] [py hold 1] [expr {$loop_x + 0.07}] 19.5
via $loop_x 19.5 2 3

# hold logic and upper cascode gate driver, a lower row under a channel and a pmos row over
# it. The two capacitors sit beside the nulling resistor, and their plates reach the tracks on
# fourth metal across the lower row.
set lower_edge 113.2
set track_pitch 0.75

# channel tracks, lowest first
set hold_tracks {
    IB
    GND
    {pbias start}
    INP
    {PD HOLD}
    loop_off
    release
    start_b
    {late_mid ready_b}
    VCU
    upper_mid
    {upper_low ready}
    VDD
}
set first_track [expr {$lower_edge + 1.1}]
set upper_edge [expr {$first_track + ([llength $hold_tracks] - 1) * $track_pitch + 1.1}]
track_heights hold $hold_tracks $first_track $track_pitch {}

# pmos row over the channel
set x 180.8
foreach {name w l strips gates} {
    late_inv_p   1   4    {loop_off VDD}       {release}
    late_p       2   0.5  {release late_mid}   {start_b}
    upper_p      4   0.5  {VCU upper_mid}      {start_b}
    limit        10  10   {late_mid - - - upper_mid -} {pbias - - - -}
} {
    set x [expr {[device_group hold $name pfet $w $l $strips $gates $x $upper_edge -1] + 0.8}]
}
set right_x $x

# lower row, each device from its left ring at x, where none of its stubs meets one from the
# pmos row
foreach {name type w l x strips gates} {
    upper_sink   nfet 10  10   182.2   {- upper_low -}     {IB -}
    upper_n      nfet 4   0.5  204.92  {VCU upper_low}     {start_b}
    pd_upper     nfet 1   0.5  207.85  {VCU GND}           {PD}
    late_n       nfet 2   0.5  210.78  {release GND}       {start_b}
    late_inv_n   nfet 4   0.5  213.71  {loop_off GND}      {release}
    start_inv_n  nfet 1   0.5  216.64  {start_b GND}       {start}
    start_n      nfet 1   0.5  219.57  {GND start GND}     {HOLD ready_b}
    ready_inv_n  nfet 1   0.5  223.29  {ready_b GND}       {ready}
    ready_n      nfet 4   0.5  226.22  {ready GND}         {INP}
    ready_p      pfet 1   4    230.85  {ready VDD}         {INP}
    ready_inv_p  pfet 2   0.5  237.28  {ready_b VDD}       {ready}
    start_p      pfet 4   0.5  240.21  {VDD - start}       {HOLD ready_b}
    start_inv_p  pfet 2   0.5  243.93  {start_b VDD}       {start}
} {
    set right [device_group hold $name $type $w $l $strips $gates $x $lower_edge 1]
}
set right_x [expr {max($right_x, $right)}]

# the capacitors follow, tops just under the lower row, and outside nets enter at the
# channel's ends
set x 209.6
set capacitors {}
foreach {name w net} {upper_c 14 VCU late_c 19 release} {
    set half [expr {$w / 2.0 + 0.93}]
    set x [expr {$x + 2 + $half}]
    lappend capacitors $name $w $net $x [expr {106 - $w / 2.0}]
    reach hold $net [expr {$x - 0.73}]
    reach hold GND [expr {$x + $w / 2.0 + 0.67}]
    set x [expr {$x + $half}]
}
set right_x [expr {max($right_x, $x) + 0.9}]
foreach {net x} [list IB 155.71 pbias 176.29 VDD 177.2 GND 178 INP 178.8 PD 179.6 \
        loop_off $right_x HOLD [expr {$right_x - 1}] VCU [expr {$right_x - 1}]] {
    reach hold $net $x
}
lay_tracks hold
stubs hold

# straps inside the long devices, so that each of their nets needs one terminal
set y [param upper_sink y]
gatebar upper_sink 1 1 2
strap upper_sink {0 2} [ringx upper_sink -1] [expr {$y - 4.5}] [ringx upper_sink 1] [expr {$y - 3}]
via [ringx upper_sink -1] [expr {$y - 3.75}] 1 2
via [ringx upper_sink 1] [expr {$y - 3.75}] 1 2
set y [param limit y]
gatebar limit -1 1 5
strap limit {1 3 5} [ringx limit -1] [expr {$y + 1}] [ringx limit 1] [expr {$y + 2.5}]
via [ringx limit -1] [expr {$y + 1.75}] 1 2
via [ringx limit 1] [expr {$y + 1.75}] 1 2
strap limit {2 4} [expr {[sx limit 2] - 0.5}] [expr {$y + 3}] [expr {[sx limit 4] + 0.5}] [expr {$y + 4.5}]

# capacitors, top plate and bottom plate up to their tracks
foreach {name w net x y} $capacitors {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $w]
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    set edge [expr {$y + $w / 2.0}]
    set top [expr {$x - 0.73}]
    set bottom [expr {$x + $w / 2.0 + 0.67}]
    rect metal4 [expr {$top - 0.3}] [expr {$edge - 0.5}] [expr {$top + 0.3}] $track(hold,$net)
    via $top $track(hold,$net) 3 4
    rect metal4 [expr {$bottom - 0.24}] [expr {$edge - 0.5}] [expr {$bottom + 0.24}] $track(hold,GND)
    via $bottom $track(hold,GND) 3 4
}

# outside nets: bias lines, rails, the input, power-down, the hold-pair gate and the ports
via 155.71 $track(hold,IB) 2 3
via 176.29 $track(hold,pbias) 2 3
via 100 [ringy pmirror 1] 1 2
rect metal2 99.85 [ringy pmirror 1] 100.15 133.15
rect metal2 99.85 132.85 177.35 133.15
column hold VDD 177.2 133
rect metal2 171 105 178.15 106
column hold GND 178 105.5
rect metal3 128.8 [py pair3 -1] 129.8 99.7
via 129.3 99.5 2 3
rect metal2 129.3 99.35 178.95 99.65
column hold INP 178.8 99.5
rect metal3 150.2 108.6 179.85 109
via 179.6 108.8 2 3
column hold PD 179.6 108.8
rect metal3 $loop_x 19.3 [expr {$right_x + 0.2}] 19.7
via $right_x 19.5 2 3
column hold loop_off $right_x 19.5
check_stubs hold
foreach net {HOLD VCU} {
    set y $track(hold,$net)
    pin $net metal3 [expr {$right_x - 1.5}] [expr {$y - 0.2}] [expr {$right_x - 0.65}] [expr {$y + 0.2}]
}

finish servo_amp_sink
