source [file join [file dirname [info script]] draw.tcl]
drc off
load servo_amp_source -silent

set mirror_y 6
set pair_rows {28 55.73}
set load_y 86.2
set n2_y [expr {$load_y - 10.32}]
set cap_y [expr {$n2_y - 37.725}]

# nmos mirror on IB: diode, tail and output sink
mos nmirror nfet 64 $mirror_y 5 10 9
gatebar nmirror 1 1 9
tie nmirror 0 1
strap nmirror {1 3 5 7 9} [ringx nmirror -1] [expr {$mirror_y - 2.4}] [ringx nmirror 1] [expr {$mirror_y - 1.2}]
via [ringx nmirror -1] [expr {$mirror_y - 1.8}] 1 2
via [ringx nmirror 1] [expr {$mirror_y - 1.8}] 1 2
strap nmirror {2 8} 38 [expr {$mirror_y - 0.6}] 101 [expr {$mirror_y + 0.6}]
strap nmirror {4 6} 58 [expr {$mirror_y + 1.2}] 131.5 [expr {$mirror_y + 2.4}]

# IB from the mirror gates to its power-down switch
set ib_y [expr {$mirror_y + 5.5}]
via [fx nmirror 1] [py nmirror 1] 1 2
rect metal2 [expr {[fx nmirror 1] - 0.15}] [py nmirror 1] [expr {[fx nmirror 1] + 0.15}] $ib_y
rect metal2 10.245 [expr {$ib_y - 0.5}] [expr {[fx nmirror 1] + 0.15}] [expr {$ib_y + 0.5}]
pin IB metal2 12 [expr {$ib_y - 0.5}] 14 [expr {$ib_y + 0.5}]

# input pair, ABBA over BAAB, in two rows within the latch-up reach of their rings
foreach y $pair_rows row {1 2} {
    matched pair$row nfet 64 $y 25 20 4
    if {$row == 2} {
        set strips {n1 {2} n2 {0 4}}
        set fingers {INN {2 3} INP {1 4}}
    } else {
        set strips {n1 {0 4} n2 {2}}
        set fingers {INN {1 4} INP {2 3}}
    }
    strap pair$row [dict get $strips n1] 22.5 [expr {$y - 11}] 105.5 [expr {$y - 5}]
    strap pair$row {1 3} 32.5 [expr {$y - 3}] 95.5 [expr {$y + 3}]
    strap pair$row [dict get $strips n2] 22.5 [expr {$y + 5}] 105.5 [expr {$y + 11}]
    foreach j [dict get $fingers INN] {
        via [fx pair$row $j] [py pair$row 1] 1 2
    }
    foreach j [dict get $fingers INP] {
        via [fx pair$row $j] [py pair$row -1] 1 2
    }
    set top [py pair$row 1]
    set bottom [py pair$row -1]
    rect metal2 4.5 [expr {$top - 0.23}] [expr {[fx pair$row 4] + 0.3}] [expr {$top + 0.23}]
    via 5 $top 2 3
    rect metal2 [expr {[fx pair$row 1] - 0.3}] [expr {$bottom - 0.23}] 129.8 [expr {$bottom + 0.23}]
    via 129.3 $bottom 2 3
}
pin INN metal3 4.5 [py pair1 1] 5.5 [py pair2 1]
pin INP metal3 128.8 [py pair1 -1] 129.8 [py pair2 -1]

# pair rings to each other and to the mirror's ring
foreach {lower upper} {nmirror pair1 pair1 pair2} {
    foreach x {25 101} {
        rect metal1 $x [ringy $lower 1] [expr {$x + 2}] [ringy $upper -1]
    }
}
pin GND metal1 25 [ringy nmirror 1] 27 [expr {[ringy nmirror 1] + 2}]

# tail, n1 and n2 trunks through the pair rows
foreach x {40 88} {
    rect metal3 [expr {$x - 0.5}] [expr {$mirror_y - 1}] [expr {$x + 0.5}] [expr {[lindex $pair_rows 1] + 1}]
    via $x $mirror_y 2 3 0.6 0.6
    foreach y $pair_rows {
        via $x $y 2 3 0.6 0.6
    }
}
foreach {x high offset} [list 44 [expr {$load_y - 4}] -8 84 [expr {$load_y - 4}] -8 \
        54 [expr {$load_y + 2}] 8 74 [expr {$load_y + 2}] 8] {
    rect metal3 [expr {$x - 0.5}] [expr {[lindex $pair_rows 0] + $offset - 1}] [expr {$x + 0.5}] [expr {$high + 1}]
    via $x $high 2 3 0.6 0.6
    foreach y $pair_rows {
        via $x [expr {$y + $offset}] 2 3 0.6 0.6
    }
}

# load mirror, ABBAABBAABBAABBA, gates from below
matched load pfet 64 $load_y 20 6 16
gatebar load -1 1 16
foreach k {0 4 8 12 16} {
    tie load $k -1
}
strap load {0 4 8 12 16} 13.2 [expr {$load_y - 6}] 114.8 [expr {$load_y - 2}]
strap load {2 6 10 14} 25.8 $load_y 129.8 [expr {$load_y + 4}]
strap load {1 3 5 7 9 11 13 15} 2 [expr {$load_y + 5.5}] 135.25 [expr {$load_y + 9.5}]
via [ringx load -1] [expr {$load_y + 7.5}] 1 2
via [ringx load 1] [expr {$load_y + 7.5}] 1 2
pin VDD metal2 2 [expr {$load_y + 5.5}] 4 [expr {$load_y + 9.5}]

# second stage
mos stage2 pfet 183.94 $load_y 20 6 16
gatebar stage2 -1 1 16
strap stage2 {0 2 4 6 8 10 12 14 16} 133.2 [expr {$load_y + 4}] [ringx stage2 1] [expr {$load_y + 9.5}]
via [ringx stage2 -1] [expr {$load_y + 6.75}] 1 2
via [ringx stage2 1] [expr {$load_y + 6.75}] 1 2
strap stage2 {1 3 5 7 9 11 13 15} 130.5 [expr {$load_y - 8}] 228.5 [expr {$load_y + 2}]
foreach j {1 2 3 4 5} {
    via [fx stage2 $j] [py stage2 -1] 1 2
}

# n2 from the load to the stage2 gates and the nulling resistor
rect metal2 128.8 [expr {$n2_y - 0.25}] 129.8 [expr {$load_y + 4}]
rect metal2 128.8 [expr {$n2_y - 0.25}] 254.65 [expr {$n2_y + 0.25}]

# output trunk from the sink transistors of the mirror row up to stage2
rect metal3 130.5 [expr {$mirror_y + 1}] 131.5 [expr {$load_y - 2}]
via 131 [expr {$mirror_y + 1.8}] 2 3 0.6 0.6
via 131 [expr {$load_y - 3}] 2 3 0.6 0.6
pin OUT metal3 130.5 40 131.5 41

# miller capacitors, top plates on OUT through their spines, bottom plates on zero
set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 30 nx 2 ny 2]
getcell $cell child 0 0 parent [um 169] [um $cap_y]
identify comp
set out_y [expr {$cap_y + 33.5}]
rect metal4 130.5 [expr {$out_y - 0.75}] 252.53 [expr {$out_y + 0.75}]
rect metal4 151.48 [expr {$cap_y + 31.4}] 152 $out_y
rect metal4 184.54 [expr {$cap_y + 31.4}] 185.06 $out_y
via 131 $out_y 3 4 0.6 0.6
set zero_y [expr {$cap_y - 33.25}]
rect metal4 167.6 [expr {$zero_y - 0.75}] 207.5 [expr {$zero_y + 0.75}]
rect metal4 167.88 $zero_y 168.4 [expr {$cap_y - 31}]
rect metal4 200.94 $zero_y 201.46 [expr {$cap_y - 31}]

# nulling resistor, zero at the bottom, n2 at the top
set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 w 1 l 60 wmax 1]
getcell $cell child 0 0 parent [um 207] [um $cap_y]
identify rz
via 207 [expr {$cap_y - 31}] 1 4
rect metal4 206.6 $zero_y 207.4 [expr {$cap_y - 30.8}]
via 207 [expr {$cap_y + 31}] 1 2
rect metal2 206.7 [expr {$cap_y + 30.8}] 207.3 $n2_y

# power-down switch on IB, beside the mirror's ground ring
small pd_bias nfet 10 $mirror_y 1 0.5
rect metal2 [expr {[sx pd_bias 1] - 0.15}] $mirror_y [expr {[sx pd_bias 1] + 0.15}] $ib_y
via [ringx pd_bias 1] [expr {$mirror_y - 0.5}] 1 2
via [ringx nmirror -1] [expr {$mirror_y - 0.5}] 1 2
rect metal2 [ringx pd_bias 1] [expr {$mirror_y - 0.63}] [ringx nmirror -1] [expr {$mirror_y - 0.37}]
pin PD metal2 9.85 [expr {$mirror_y - 4}] 10.15 [py pd_bias -1]

# hold level and the second-stage diode switch, beside stage2 and on its supply
mos hold_level pfet 242.85 $load_y 10 1 10
gatebar hold_level 1 1 10
tie hold_level 1 1
strap hold_level {0 2 4 6 8 10} 234.6 [expr {$load_y + 2}] 251 [expr {$load_y + 4.8}]
via [ringx hold_level -1] [expr {$load_y + 3.4}] 1 2
via [ringx hold_level 1] [expr {$load_y + 3.4}] 1 2
mos hold pfet 252.23 $load_y 4 0.5 2
via [ringx hold -1] [expr {$load_y + 2.1}] 1 2
strap hold_level {1 3 5 7 9} [expr {[sx hold_level 1] - 0.3}] [expr {$load_y - 4.2}] [expr {[sx hold 0] + 0.3}] [expr {$load_y - 0.9}]
via [sx hold 0] [expr {$load_y - 1.3}] 1 2
via [sx hold 1] $load_y 1 4
rect metal4 [expr {[sx hold 1] - 0.3}] $out_y [expr {[sx hold 1] + 0.3}] $load_y
via [sx hold 2] $load_y 1 2
rect metal2 [sx hold 2] [expr {$load_y - 0.15}] 254.65 [expr {$load_y + 0.15}]
rect metal2 254.35 [expr {$n2_y - 0.25}] 254.65 [expr {$load_y + 0.15}]
gatebar hold 1 1 2
set loop_x [fx hold 2]
via $loop_x [py hold 1] 1 2
set loop_y [expr {$load_y + 5.3}]
rect metal2 [expr {$loop_x - 0.07}] [py hold 1] [expr {$loop_x + 0.07}] $loop_y

# hold logic, settle detector, pmos bias and the two cascode gate drivers, a lower row under
# a channel and a pmos row over it. The three capacitors sit over the short end of the pmos
# row, and their plates reach the tracks on fourth metal.
set lower_edge 26
set track_pitch 0.75

# channel tracks, lowest first
set hold_tracks {
    GND
    IB
    settle_tail
    settled_low
    upper_mid
    dummy_low
    late_mid
    INN
    INP
    pbias
    settle_out
    settle_diode
    settled_b
    settled
    connect_b
    connect
    upper_on
    handover_b
    dummy_b
    dummy
    VCU
    VCD
    start
    release_b
    loop_on
    start_b
    RUN
    EN
    ready
    unready
    PDB
    upper_high
    dummy_high
    VDD
}
set first_track [expr {$lower_edge + 1.1}]
set upper_edge [expr {$first_track + ([llength $hold_tracks] - 1) * $track_pitch + 1.1}]
track_heights hold $hold_tracks $first_track $track_pitch {}

# pmos row over the channel
set x 211.4
set row_top {}
foreach {name w l strips gates} {
    pd_out        4   0.5  {- VDD}                {PDB}
    upper_source  2   2    {VDD upper_high}       {pbias}
    bias_p        10  10   {pbias VDD}            {-}
    pd_pbias      1   0.5  {pbias VDD}            {PDB}
    upper_p       8   0.5  {upper_high VCU}       {connect}
    pd_upper      1   0.5  {VCU VDD}              {PDB}
    pd_dummy      1   0.5  {VCD VDD}              {PDB}
    dummy_p       8   0.5  {VCD dummy_high}       {dummy}
    dummy_source  2   2    {dummy_high VDD}       {pbias}
    late_p        2   0.5  {release_b VDD}        {start}
    late_inv_p    4   0.5  {loop_on VDD}          {release_b}
    start_inv_p   2   0.5  {start VDD}            {start_b}
    start_p       2   0.5  {VDD start_b VDD}      {RUN ready}
    ready_inv_p   2   0.5  {ready VDD}            {unready}
    ready_p       8   0.5  {unready VDD}          {INP}
    settle_load   20  2    {settle_diode VDD settle_out VDD settle_diode} {settle_diode settle_diode settle_diode settle_diode}
    settled_p     4   0.5  {settled_b - VDD}      {settle_out settled}
    settled_reset 2   0.5  {settled_b VDD}        {start}
    settled_inv_p 2   0.5  {settled VDD}          {settled_b}
    connect_p     2   0.5  {VDD connect_b VDD}    {EN settled}
    connect_inv_p 2   0.5  {connect VDD}          {connect_b}
    upper_on_p    1   4    {upper_on VDD}         {VCU}
    handover_p    2   0.5  {VDD handover_b VDD}   {connect upper_on}
    dummy_req_p   2   0.5  {VDD dummy_b VDD}      {start handover_b}
    dummy_inv_p   2   0.5  {dummy VDD}            {dummy_b}
} {
    set right [device_group hold $name pfet $w $l $strips $gates $x $upper_edge -1]
    lappend row_top [list $name [expr {$x - 0.5}] [expr {$right + 0.5}] [expr {$w + 2.5}]]
    set x [expr {$right + 0.8}]
}
set right_x $x

# lower row, each device from its left ring at x, where none of its stubs meets one from the
# pmos row. The settle pair stands side by side in one orientation, drains on the left.
foreach {name type w l x strips gates} {
    upper_n        nfet 4   0.5  211.8   {VCU upper_mid}              {connect}
    limits         nfet 6   1    214.73  {upper_mid GND dummy_low}    {IB -}
    dummy_n        nfet 4   0.5  219.45  {dummy_low VCD}              {dummy}
    late_n         nfet 2   0.5  222.38  {release_b late_mid}         {start}
    late_inv_n     nfet 1   4    225.31  {loop_on GND}                {release_b}
    start_inv_n    nfet 1   0.5  231.74  {start GND}                  {start_b}
    start_n        nfet 2   0.5  235.31  {start_b - GND}              {RUN ready}
    ready_inv_n    nfet 1   0.5  239.03  {ready GND}                  {unready}
    ready_n        nfet 1   4    241.96  {unready GND}                {INP}
    bias_limits    nfet 5   10   248.39  {pbias GND late_mid}         {IB -}
    settle_limits  nfet 2   10   271.11  {settle_tail GND settled_low} {IB -}
    settle_outd    nfet 16  4    293.83  {settle_out settle_tail}     {INN}
    settle_repd    nfet 24  4    300.26  {settle_diode settle_tail}   {INP}
    settled_switch nfet 1   0.5  307.69  {settled_b settled_low}      {start}
    settled_inv_n  nfet 1   0.5  310.62  {settled GND}                {settled_b}
    connect_n      nfet 2   0.5  313.55  {connect_b - GND}            {EN settled}
    connect_inv_n  nfet 1   0.5  317.27  {connect GND}                {connect_b}
    upper_on_n     nfet 4   0.5  320.20   {upper_on GND}               {VCU}
    handover_n     nfet 2   0.5  323.13  {handover_b - GND}           {connect upper_on}
    dummy_req_n    nfet 2   0.5  326.85  {dummy_b - GND}              {start handover_b}
    dummy_inv_n    nfet 1   0.5  330.57  {dummy GND}                  {dummy_b}
} {
    set right [device_group hold $name $type $w $l $strips $gates $x $lower_edge 1]
}
set right_x [expr {max($right_x, $right)}]

# the capacitors follow over the short pmos devices after ready_p, and outside nets enter at
# the channel's ends
set x [lindex [lsearch -inline -index 0 $row_top ready_p] 2]
set placed {}
foreach {name w top_net bottom_net} {upper_c 14 VCU VDD dummy_c 14 VCD VDD late_c 8 release_b GND} {
    set half [expr {$w / 2.0 + 0.93}]
    set x [expr {$x + 1.5 + $half}]
    set height 0
    foreach item $row_top {
        lassign $item unit left right top
        if {$right > $x - $half && $left < $x + $half} {
            set height [expr {max($height, $top)}]
        }
    }
    lappend placed $name $w $top_net $bottom_net $x $height
    reach hold $top_net [expr {$x - 0.73}]
    reach hold $bottom_net [expr {$x + $w / 2.0 + 0.67}]
    set x [expr {$x + $half}]
}
set right_x [expr {max($right_x, $x) + 1.5}]
foreach {net x} [list INP 209 VDD 209.4 GND 209.8 IB 210.6 INN 211.2 loop_on $right_x] {
    reach hold $net $x
}
foreach net {RUN EN PDB VCU VCD} {
    reach hold $net [expr {$right_x - 1}]
}
lay_tracks hold
stubs hold

# gates joined on the channel side, bias_p as a diode
foreach name {limits bias_limits settle_limits} {
    gatebar $name 1 1 2
}
gatebar bias_p -1 1 1
tie bias_p 0 -1

# capacitors, top plate and bottom plate down to their tracks, clear of the output strap
foreach {name w top_net bottom_net x height} $placed {
    set y [expr {$upper_edge + $height + 0.5 + $w / 2.0 + 0.2}]
    if {$x - $w / 2.0 - 0.93 < 253 && $y + $w / 2.0 > $out_y - 1.2} {
        error "$name would meet the output strap"
    }
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $w]
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    set edge [expr {$y - $w / 2.0}]
    set top [expr {$x - 0.73}]
    set bottom [expr {$x + $w / 2.0 + 0.67}]
    rect metal4 [expr {$top - 0.3}] [expr {$edge + 0.5}] [expr {$top + 0.3}] $track(hold,$top_net)
    via $top $track(hold,$top_net) 3 4
    rect metal4 [expr {$bottom - 0.24}] [expr {$edge + 0.5}] [expr {$bottom + 0.24}] $track(hold,$bottom_net)
    via $bottom $track(hold,$bottom_net) 3 4
}

# the output switch reaches the output strap on fourth metal
set x [sx pd_out 0]
via $x [param pd_out y] 1 4
rect metal4 [expr {$x - 0.3}] [param pd_out y] [expr {$x + 0.3}] $out_y

# outside nets, with bias, ground and both inputs along the bottom edge, the supply from the
# stage2 ring and the hold-pair gate down the right edge
rect metal2 7.35 [expr {$ib_y - 0.5}] 10.245 [expr {$ib_y + 0.5}]
rect metal2 7.35 -1.15 7.65 [expr {$ib_y - 0.5}]
rect metal2 7.35 -1.15 210.75 -0.85
column hold IB 210.6 -1
via 20 [ringy nmirror -1] 1 2
rect metal2 19.85 0.35 20.15 [ringy nmirror -1]
rect metal2 19.85 0.35 209.95 0.65
column hold GND 209.8 0.5
rect metal3 128.8 1.8 129.8 [py pair1 -1]
via 129.3 2 2 3
rect metal2 129.3 1.85 209.15 2.15
column hold INP 209 2
rect metal3 4.5 -0.45 5.5 [py pair1 1]
rect metal3 4.5 -0.45 211.45 -0.05
via 211.2 -0.25 2 3
column hold INN 211.2 -0.25
via 209.4 [ringy stage2 -1] 1 2
column hold VDD 209.4 [ringy stage2 -1]
rect metal2 [expr {$loop_x - 0.07}] [expr {$loop_y - 0.15}] [expr {$right_x + 0.15}] [expr {$loop_y + 0.15}]
column hold loop_on $right_x $loop_y
check_stubs hold
foreach net {RUN EN PDB VCU VCD} {
    set y $track(hold,$net)
    pin $net metal3 [expr {$right_x - 1.5}] [expr {$y - 0.2}] [expr {$right_x - 0.65}] [expr {$y + 0.2}]
}

finish servo_amp_source
