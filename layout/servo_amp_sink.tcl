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

# hold logic and both cascode gate drivers, a lower row under a channel and a pmos row over
# it. The capacitors sit beside the nulling resistor, and their plates reach the tracks on
# fourth metal across the lower row.
set lower_edge 113.2
set track_pitch 0.75

# channel tracks, lowest first
set hold_tracks {
    {IB ready_b}
    GND
    {PD HOLD}
    INP
    start
    {upper_low dummy_low ready}
    VDD
    loop_off
    release
    start_b
    VCU
    VCD
    {connect_b dummy_b}
    pbias
    {late_mid upper_mid dummy_high}
}
set first_track [expr {$lower_edge + 1.1}]
set upper_edge [expr {$first_track + ([llength $hold_tracks] - 1) * $track_pitch + 1.1}]
track_heights hold $hold_tracks $first_track $track_pitch {}

# pmos row over the channel, where the two gate drivers share one limit device
set x 180.8
foreach {name w l strips gates} {
    upper_p      4   0.5  {VCU upper_mid}      {connect_b}
    limits       4   1    {upper_mid VDD upper_mid VDD dummy_high VDD dummy_high} {pbias - - - - -}
    dummy_p      4   0.5  {VCD dummy_high}     {dummy_b}
    late_inv_p   1   4    {loop_off VDD}       {release}
    late_p       2   0.5  {release late_mid}   {start_b}
    late_limit   5   10   {late_mid VDD late_mid} {pbias -}
} {
    set x [expr {[device_group hold $name pfet $w $l $strips $gates $x $upper_edge -1] + 0.8}]
}
set right_x $x
gatebar limits -1 1 6
gatebar late_limit -1 1 2

# lower row, each device from its left ring at x, where none of its stubs meets one from the
# pmos row
foreach {name type w l x strips gates} {
    upper_n      nfet 4   0.5  182.20  {VCU upper_low}     {connect_b}
    sinks        nfet 1   2    185.13  {upper_low GND dummy_low} {IB IB}
    dummy_n      nfet 4   0.5  191.85  {VCD dummy_low}     {dummy_b}
    pd_drivers   nfet 1   0.5  195.36  {VCU GND VCD}       {PD PD}
    late_n       nfet 2   0.5  199.29  {release GND}       {start_b}
    late_inv_n   nfet 4   0.5  203.18  {loop_off GND}      {release}
    start_inv_n  nfet 1   0.5  206.11  {start_b GND}       {start}
    start_n      nfet 1   0.5  209.04  {GND start GND}     {HOLD ready_b}
    ready_inv_n  nfet 1   0.5  212.76  {ready_b GND}       {ready}
    ready_n      nfet 4   0.5  215.69  {ready GND}         {INP}
    ready_p      pfet 1   4    220.32  {ready VDD}         {INP}
    ready_inv_p  pfet 2   0.5  226.75  {ready_b VDD}       {ready}
    start_p      pfet 4   0.5  229.68  {VDD - start}       {HOLD ready_b}
    start_inv_p  pfet 2   0.5  233.40  {start_b VDD}       {start}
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

# the dummy gate's capacitor hangs under the upper one with their ground strips joined, and
# its top plate rises on their left
lassign [lrange $capacitors 3 4] dummy_x dummy_y
set dummy_y [expr {$dummy_y - 16.4}]
set dummy_strap [expr {$dummy_x - 9.9}]
reach hold VCD $dummy_strap

# nets that the settle channel shares, each crossing the pmos row on fourth metal at x
set crossings {connect_b 181.5 VCU 186 GND 189 dummy_b 194.5 start_b 200 start 230}
foreach {net x} $crossings {
    reach hold $net $x
}

foreach {net x} [list IB 155.71 pbias 176.29 VDD 177.2 GND 178 INP 178.8 PD 179.6 \
        loop_off $right_x HOLD [expr {$right_x - 1}] VCU [expr {$right_x - 1}] \
        VCD [expr {$right_x - 1}]] {
    reach hold $net $x
}
lay_tracks hold
stubs hold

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
set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 14 l 14]
getcell $cell child 0 0 parent [um $dummy_x] [um $dummy_y]
identify dummy_c
rect metal4 [expr {$dummy_x + 7.43}] [expr {$dummy_y + 7}] [expr {$dummy_x + 7.91}] [expr {$dummy_y + 9.5}]
rect metal4 [expr {$dummy_strap - 0.3}] [expr {$dummy_y - 0.3}] [expr {$dummy_x - 7.3}] [expr {$dummy_y + 0.3}]
rect metal4 [expr {$dummy_strap - 0.3}] [expr {$dummy_y - 0.3}] [expr {$dummy_strap + 0.3}] $track(hold,VCD)
via $dummy_strap $track(hold,VCD) 3 4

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
foreach net {HOLD VCU VCD} {
    set y $track(hold,$net)
    pin $net metal3 [expr {$right_x - 1.5}] [expr {$y - 0.2}] [expr {$right_x - 0.65}] [expr {$y + 0.2}]
}

# settle detector, settled flag, connect gate and hand-over logic in one row over a second
# channel, which lies on the pmos row and clears the rail lines over the mirror
set settle_first [expr {max($upper_edge + 2 * [param late_limit ringy], 133.15) + 1.1}]
set settle_tracks {
    {INN INP}
    VDD
    {settle_tail pbias dummy_b}
    {settle_out start_b handover}
    settle_diode
    GND
    EN
    {settled VCU}
    {settled_b settled_src upper_on_b}
    connect_b
    handover_b
    start
}
set settle_edge [expr {[track_heights settle $settle_tracks $settle_first $track_pitch {}] + 1.1}]

# detector pair in one diffusion, the common drain's side (INN) on the left, with a dummy at
# each end
set y [expr {$settle_edge + 4 / 2.0 + 1.01}]
matched settle pfet 27.155 $y 4 4 10
gatebar settle -1 1 4
gatebar settle -1 5 10
foreach k {0 1 2 3 4 5 6 7 8 9 10} net {settle_tail settle_out settle_tail settle_out settle_tail settle_diode settle_tail settle_diode settle_tail settle_diode settle_tail} {
    terminal settle $net [sx settle $k] $y
}
terminal settle INN [fx settle 2] [py settle -1]
terminal settle INP [fx settle 7] [py settle -1]
terminal settle VDD [ringx settle -1] $y

device_group settle settle_tail pfet 4 10 {settle_tail VDD} {pbias} [expr {[ringx settle 1] + 0.8}] $settle_edge -1

# mirror load, the diode's finger on the left
device_group settle settle_load nfet 10 10 {settle_diode GND settle_out} {settle_diode settle_diode} \
    [expr {[ringx settle_tail 1] + 2.5}] $settle_edge -1

# flag, connect gate and hand-over logic over the hold section, in signal order
# the row starts clear of the crossings of the settle channel's shared tracks
set x 162.43
set previous nfet
foreach {name type w l strips gates} {
    settled_n       nfet 2 0.5  {settled - GND}      {settle_out settled_b}
    settled_reset   nfet 1 0.5  {settled GND}        {start_b}
    settled_inv_n   nfet 1 0.5  {settled_b GND}      {settled}
    connect_n       nfet 2 0.5  {connect_b - GND}    {EN settled}
    connect_p       pfet 2 0.5  {VDD connect_b VDD}  {EN settled}
    settled_inv_p   pfet 2 0.5  {settled_b VDD}      {settled}
    settled_switch  pfet 2 0.5  {settled settled_src} {start_b}
    settled_source  pfet 4 10   {settled_src VDD}    {pbias}
    upper_on_p      pfet 4 0.5  {upper_on_b VDD}     {VCU}
    handover_p      pfet 4 0.5  {VDD - handover}     {connect_b upper_on_b}
    handover_inv_p  pfet 2 0.5  {handover_b VDD}     {handover}
    dummy_req_p     pfet 2 0.5  {VDD dummy_b VDD}    {start handover_b}
    dummy_req_n     nfet 2 0.5  {dummy_b - GND}      {start handover_b}
    handover_inv_n  nfet 1 0.5  {handover_b GND}     {handover}
    handover_n      nfet 1 0.5  {GND handover GND}   {connect_b upper_on_b}
    upper_on_n      nfet 1 4    {upper_on_b GND}     {VCU}
} {
    if {$type ne $previous} {
        set x [expr {$x + 1.7}]
        set previous $type
    }
    set x [expr {[device_group settle $name $type $w $l $strips $gates $x $settle_edge -1] + 0.8}]
}

# inputs enter at the lowest track on third metal, the bias and the rail from the mirror's
# gate bar and ring, and the enable at the edge
set pbias_x [fx settle_tail 1]
set vdd_x [ringx settle_tail -1]
reach settle INN -0.5
reach settle INP 129.3
reach settle pbias $pbias_x
reach settle VDD $vdd_x
reach settle EN [expr {$right_x - 1}]
foreach {net x} $crossings {
    reach settle $net $x
}
lay_tracks settle
stubs settle
rect metal3 -1 [py pair3 1] 0 $track(settle,INN)
rect metal3 128.8 99.7 129.8 $track(settle,INP)
via $pbias_x [py pmirror 1] 1 2
column settle pbias $pbias_x [py pmirror 1]
via $vdd_x [ringy pmirror 1] 1 2
column settle VDD $vdd_x [ringy pmirror 1]
foreach {net x} $crossings {
    via $x $track(hold,$net) 3 4
    via $x $track(settle,$net) 3 4
    rect metal4 [expr {$x - 0.3}] $track(hold,$net) [expr {$x + 0.3}] $track(settle,$net)
}
check_stubs settle
set y $track(settle,EN)
pin EN metal3 [expr {$right_x - 1.5}] [expr {$y - 0.2}] [expr {$right_x - 0.65}] [expr {$y + 0.2}]

finish servo_amp_sink
