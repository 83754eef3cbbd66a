source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] rows.tcl]
drc off
load latch_comp -silent

set lower_edge 0
set track_pitch 0.75

# channel tracks, lowest first
set tracks {
    GND
    IB
    PD
    mirror
    stage1
    stage2
    sense
    decision_b
    decision
    STROBE
    strobe_b
    strobe_buf
    slow_b
    delayed
    delayed_b
    set_m_b
    master
    master_b
    reset_m_b
    set_s_b
    slave
    slave_b
    reset_s_b
    OUT
    PDB
    INP
    INN
    tail
    bias_p
    VDD
}
set first_track [expr {$lower_edge + 1.1}]
set upper_edge [expr {$first_track + ([llength $tracks] - 1) * $track_pitch + 1.1}]
track_heights latch $tracks $first_track $track_pitch {}

# pmos row over the channel: bias, preamplifier, then the logic in the order of the nmos row
set x 2
set tallest 0
foreach {name w l strips gates body} {
    pref       10  2    {bias_p VDD}                {bias_p}      VDD
    prefoff    1   1    {bias_p VDD}                {PDB}         VDD
    tail       20  2    {tail VDD}                  {bias_p}      VDD
    pair       10  2    {mirror tail stage1 tail mirror tail stage1 tail mirror} {INP INN INN INP INP INN INN INP} tail
    source     10  2    {stage2 VDD}                {bias_p}      VDD
    decp       1   4    {sense VDD}                 {stage2}      VDD
    buf1p      2   0.5  {decision_b VDD}            {sense}       VDD
    buf2p      2   0.5  {decision VDD}              {decision_b}  VDD
    strbp      2   0.5  {strobe_b VDD}              {STROBE}      VDD
    strbufp    2   0.5  {strobe_buf VDD}            {strobe_b}    VDD
    slowp      1   20   {slow_b VDD}                {STROBE}      VDD
    delp       2   0.5  {delayed VDD}               {slow_b}      VDD
    delbp      2   0.5  {delayed_b VDD}             {delayed}     VDD
    setmp      2   0.5  {VDD set_m_b VDD}           {decision delayed_b} VDD
    masterp    2   0.5  {VDD master VDD}            {set_m_b master_b}   VDD
    masterbp   2   0.5  {VDD master_b VDD}          {master reset_m_b}   VDD
    resetmp    2   0.5  {VDD reset_m_b VDD}         {delayed_b decision_b} VDD
    setsp      2   0.5  {VDD set_s_b VDD}           {master strobe_buf}  VDD
    slavep     2   0.5  {VDD slave VDD}             {slave_b set_s_b}    VDD
    slavebp    2   0.5  {slave_b VDD slave_b VDD}   {reset_s_b slave PDB} VDD
    resetsp    2   0.5  {VDD reset_s_b VDD}         {strobe_buf master_b} VDD
    norp       4   0.5  {VDD - OUT}                 {slave_b PD}         VDD
} {
    # the pair's well is on its own net, so it keeps the well spacing from its neighbours
    if {$name eq "pair" || $name eq "source"} {
        set x [expr {$x + 3}]
    }
    set right [place latch $name pfet $w $l $strips $gates $x $upper_edge -1 $body]
    set tallest [expr {max($tallest, $w)}]
    set x [expr {$right + 0.8}]
}
set right_x $x

# nmos row under the channel, the latch halves mirrored about their centre
set x 2
foreach {name w l strips gates} {
    ib         10  8    {IB GND}                    {IB}
    iboff      1   1    {IB GND}                    {PD}
    ref        4   8    {bias_p GND}                {IB}
    load       4   8    {mirror GND stage1 GND mirror} {mirror mirror mirror mirror}
    gain       4   4    {stage2 GND}                {stage1}
    stage2off  1   1    {stage2 GND}                {PD}
    decn       1   4    {sense GND}                 {stage2}
    buf1n      1   0.5  {decision_b GND}            {sense}
    buf2n      1   0.5  {decision GND}              {decision_b}
    strbn      1   0.5  {strobe_b GND}              {STROBE}
    strbufn    1   0.5  {strobe_buf GND}            {strobe_b}
    slown      0.42 20  {slow_b GND}                {STROBE}
    deln       1   0.5  {delayed GND}               {slow_b}
    delbn      1   0.5  {delayed_b GND}             {delayed}
    setmn      2   0.5  {GND - set_m_b}             {decision delayed_b}
    mastern    2   0.5  {GND - master}              {master_b set_m_b}
    masterbn   2   0.5  {master_b - GND}            {reset_m_b master}
    resetmn    2   0.5  {reset_m_b - GND}           {delayed_b decision_b}
    setsn      2   0.5  {GND - set_s_b}             {master strobe_buf}
    slaven     2   0.5  {GND - slave}               {slave_b set_s_b}
    slavebn    3   0.5  {slave_b - - GND}           {reset_s_b slave PDB}
    resetsn    2   0.5  {reset_s_b - GND}           {strobe_buf master_b}
    norn       1   0.5  {OUT GND OUT}               {slave_b PD}
} {
    set right [place latch $name nfet $w $l $strips $gates $x $lower_edge 1]
    set x [expr {$right + 0.8}]
}
set right_x [expr {max($right_x, $x)}]

# delay capacitor over the pmos row, plates down to their tracks on fourth metal
set cap_x [expr {$right_x - 8}]
set cap_y [expr {$upper_edge + $tallest + 3.5 + 5}]
set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 10 l 10]
getcell $cell child 0 0 parent [um $cap_x] [um $cap_y]
identify cdelay
set edge [expr {$cap_y - 5}]
foreach {net x half} [list slow_b [expr {$cap_x - 0.73}] 0.3 GND [expr {$cap_x + 5.67}] 0.24] {
    rect metal4 [expr {$x - $half}] [expr {$edge + 0.5}] [expr {$x + $half}] $track(latch,$net)
    via $x $track(latch,$net) 3 4
    reach latch $net $x
}

# every port leaves at the right end of its track
foreach net {INP INN STROBE OUT PD PDB IB VDD GND} {
    reach latch $net $right_x
}
lay_tracks latch
stubs latch
check_stubs latch
foreach net {INP INN STROBE OUT PD PDB IB VDD GND} {
    set y $track(latch,$net)
    pin $net metal3 [expr {$right_x - 1}] [expr {$y - 0.2}] [expr {$right_x + 0.35}] [expr {$y + 0.2}]
}

finish latch_comp
