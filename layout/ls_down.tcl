source [file join [file dirname [info script]] draw.tcl]
drc off
load ls_down -silent

set down_y 0
set up_y 5.5

# inverter, pfet on its own VDIG well above the nfet
small mdown nfet 0 $down_y 1
small mup pfet 0 $up_y 2

# IN from the nfet's top gate contact to the pfet's bottom one
via 0 [py mdown 1] 1 2
rect metal2 -0.15 [py mdown 1] 0.15 [py mup -1]
pin IN metal2 -2.5 [expr {($down_y + $up_y) / 2 - 0.15}] 0.15 [expr {($down_y + $up_y) / 2 + 0.15}]

# OUT joins the drains on third metal
set out_x [sx mdown 1]
via $out_x $down_y 2 3
via $out_x $up_y 2 3
pin OUT metal3 [expr {$out_x - 0.2}] $down_y [expr {$out_x + 0.2}] $up_y

# rails on the rings; VDD has nothing to reach
pin GND metal1 -1 [expr {[ringy mdown -1] - 0.17}] 1 [expr {[ringy mdown -1] + 0.17}]
pin VDIG metal1 -1 [expr {[ringy mup 1] - 0.17}] 1 [expr {[ringy mup 1] + 0.17}]
pin VDD metal2 2 [expr {$up_y + 1.5}] 3 [expr {$up_y + 2}]

finish ls_down
