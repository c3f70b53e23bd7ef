# ------------------------------------------------------------------------
# core.tcl  amplifier core: devices placed and wired by hand
# ------------------------------------------------------------------------
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/.../ihp-sg13g2.magicrc layout/core.tcl
# Coordinates are in um, each block in its own frame.

# ======================================================================== setup
source build/layout/devices.tcl
drc off
gds readonly true
gds rescale false
set read {}
foreach role [lsort [array names device]] {
    set cell [dict get $device($role) cell]
    if {$cell ni $read} {
        gds read build/layout/$cell.gds
        lappend read $cell
    }
}

# ======================================================================== helpers
# every coordinate argument may be an expression in the caller's variables
proc coords {values} {
    lmap value $values {format %.3f [uplevel 2 [list expr $value]]}
}

proc rect {layer x1 y1 x2 y2} {
    lassign [coords [list $x1 $y1 $x2 $y2]] x1 y1 x2 y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# metals low..high over the area, cuts inset so that each metal encloses them
proc stack {low high x1 y1 x2 y2} {
    lassign [coords [list $x1 $y1 $x2 $y2]] x1 y1 x2 y2
    for {set level $low} {$level <= $high} {incr level} {
        box ${x1}um ${y1}um ${x2}um ${y2}um
        paint metal$level
    }
    for {set level $low} {$level < $high} {incr level} {
        set inset [expr {$level == 6 ? 1.0 : $level == 5 ? 0.5 : 0.07}]
        box [expr {$x1 + $inset}]um [expr {$y1 + $inset}]um [expr {$x2 - $inset}]um [expr {$y2 - $inset}]um
        paint via$level
    }
}

proc place {role x y {orient 0}} {
    global device
    lassign [coords [list $x $y]] x y
    box ${x}um ${y}um ${x}um ${y}um
    getcell [dict get $device($role) cell] $orient child 0 0 parent ${x}um ${y}um
}

proc pin {name layer x y} {
    lassign [coords [list $x $y]] x y
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

proc size {role key} {
    global device
    dict get $device($role) $key
}

# npn13G2 strips, from the first emitter's centre (emitter pitch 1.85)
#   collector  Metal1  y  1.02  .. 1.46
#   emitter    Metal2  y -0.785 .. 0.77
#   base       Metal1  y -1.26  .. -1.02

# ======================================================================== floorplan
# Each block's origin in the core. The bias reference device stands at the
# height of the output cells' bottom transistors, which sit just above
# their bypass capacitors: out_yB is that height in the output block.
set at(output)  {0 16}
set at(bias)    {3 -38}
set at(enclamp) {-20 -50}
set at(driver)  {-58 -11}
set at(supply)  {-56 -122.5}
set at(clamp)   {212 -133}
set out_yB      [expr {[size out_cb w] + 1.87}]

# ======================================================================== enable clamp
load enclamp
set rl [size en_r l]

place en_r  0  2
place en_q  6  6
place en_q  16 6
place tap   18 -5.5

# en
rect  metal1 0.02 {2 + $rl + 0.07} 0.98 {2 + $rl + 1.2}
pin   en metal1 0.5 {2 + $rl + 0.9}

# en_int
rect  metal1 0.02  0     0.98  1.93
rect  metal1 0.02  0     11    1
rect  metal1 5.025 0     6.975 4.98
rect  metal2 6.925 5.215 11    6.77
rect  metal2 9.9   0     11    8.6
stack 1 2    9.9   0     11    1
rect  metal1 15.075 7.02 16.925 8.6
stack 1 2    15.075 7.6  16.925 8.6
rect  metal2 9.9   7.6   16.925 8.6
pin   en_int metal2 10.45 4

# vcc
rect  metal1 5.075 7.02  6.925 11
pin   vcc metal1 6 10.5

# vss
rect  metal1 15.025 -1.2 16.975 4.98
rect  metal2 16.925 5.215 21   6.77
rect  metal2 20    -1.2  21    6.77
stack 1 2    20    -1.2  21    1
rect  metal1 15.025 -1.2 21    1
pin   vss metal1 19.5 0

# substrate tie, up to Metal5 for the vss_out strap of the core
stack 1 5    18    -5.5  19    -4.5

gds write build/layout/enclamp.gds

# ======================================================================== bias
load bias
set rs [size bias_rsink l]
set rsw [size bias_rsink w]
set rh [size bias_rhelp l]
set rr [size bias_rref l]
set rv [size bias_rline l]
set cl [size bias_cline w]
set rcsc [size bias_rcsc l]
set rcsw [size bias_rcsc w]
set rcas [size bias_rcas l]
set rcaw [size bias_rcas w]

# The reference Q2 stands beside the first output cell at the height of
# the cells' bottom transistors. Mirror Q1, helper Q3, sink Q4 below.
set yr [expr {[lindex $at(output) 1] + $out_yB - [lindex $at(bias) 1]}]
place bias_q     5  $yr
place bias_q     14 22
place bias_q     23 22
place bias_qsink 32 22
place tap        24 6.5
place bias_rref  2  41 90
place bias_rsink 44 {21.2 - $rs}
place bias_rcsc  46 27
place bias_rcas  53 27
place bias_rhelp 61.5 14
place bias_rout  60 2
place bias_rdrv  63 2
place bias_rline 66 2
place bias_cline 73 -4

# switch: four upright fingers of 50 um left of the block, with its
# substrate tie on the right, whose Metal5 strap drops below the vb_drv
# route into the core's vss_out strap. The gate bar along their lower ends is
# contacted at its left end, where en_int arrives on Metal2 below; the
# sources run down into bline and the drains up into bint.
set ng [size bias_switch ng]
set fs [expr {[size bias_switch w] / $ng}]
set xs -8
set ys 2
place bias_switch $xs $ys
rect  poly     -9.3 {$ys - 1} {$xs + 0.34 + 0.83 * ($ng - 1) + 0.45} {$ys - 0.18}
rect  polycont -9.2 {$ys - 0.9} -8.72 {$ys - 0.28}
rect  metal1   -9.3 -2.5 -8.6 {$ys - 0.2}
stack 1 2      -9.3 -2.5 -8.3 -1.5
pin   en_int metal1 -8.95 -1
for {set k 0} {$k <= $ng} {incr k} {
    set x [expr {$xs + 0.07 + 0.83 * $k}]
    if {$k % 2} {
        rect metal1 $x {$ys + $fs} {$x + 0.16} {$ys + $fs + 1.8}
    } else {
        rect metal1 $x -0.4 {$x + 0.16} $ys
    }
}
rect  metal1 {$xs + 0.9} {$ys + $fs + 1} {$xs + 0.07 + 0.83 * ($ng - 1) + 0.16} {$ys + $fs + 1.8}
stack 1 3    {$xs + 0.9} {$ys + $fs + 1} {$xs + 2.5} {$ys + $fs + 1.8}
rect  metal3 {$xs + 0.9} {$ys + $fs + 1} 5.975 {$ys + $fs + 1.8}
place bias_swtap {$xs + 0.83 * $ng + 1.3} $ys
stack 1 5    {$xs + 0.83 * $ng + 1.38} {$ys + 0.3} {$xs + 0.83 * $ng + 2.22} {$ys + 1.9}
rect  metal5 {$xs + 0.83 * $ng + 1.38} -16.5 {$xs + 0.83 * $ng + 2.22} {$ys + 1.9}

# bint: switch drains to the helper's emitter, and up on Metal3 to the
# reference's base, crossing the output's vb bus on Metal1
rect  metal1 4.025 13.0  27.8  13.8
rect  metal1 4.025 13.0  5.975 14.5
stack 1 3    4.025 13.0  5.975 14.5
rect  metal3 4.025 13.0  5.975 {$yr - 3.8}
stack 1 3    4.025 {$yr - 5.8} 5.975 {$yr - 3.8}
rect  metal1 4.025 {$yr - 5.8} 5.975 {$yr - 1.02}
rect  metal2 23.925 21.215 27.8 22.77
rect  metal2 27.0  13.0  27.8  22.77
stack 1 2    27.0  13.0  27.8  13.8

# iref
rect  metal1 13.025 16.5 14.975 20.98
rect  metal1 22.025 16.5 23.975 20.98
rect  metal1 13.025 16.5 23.975 17.3
rect  metal1 13.075 23.02 14.925 27.6
stack 1 2    13.075 26.6 14.925 27.6
rect  metal2 13.075 26.6 18.8  27.6
rect  metal2 18.0  16.5  18.8  27.6
stack 1 2    18.0  16.5  18.8  17.3
pin   iref metal2 18.4 24

# refc: mirror emitter up to the reference's collector
rect  metal2 9.0   21.215 13.075 22.77
rect  metal2 9.0   21.215 9.8  {$yr + 5}
rect  metal1 4.075 {$yr + 1.01} 5.925 {$yr + 5}
stack 1 2    4.075 {$yr + 4} 5.925 {$yr + 5}
rect  metal2 4.075 {$yr + 4} 9.8   {$yr + 5}

# eref: the reference's emitter down to its resistor
rect  metal2 0.5   {$yr - 0.785} 4.075 {$yr + 0.77}
rect  metal2 0.5   40.02 1.3   {$yr + 0.77}
rect  metal1 0.5   40.02 1.93  40.98
stack 1 2    0.5   40.02 1.3   40.98

# ecs: the sink's emitter on a Metal2 plate over its base feed, into its
# resistor through a via array
rect  metal2 31.075 19.5 {44 + $rsw} 22.77
rect  metal1 44    {21.2 + 0.07} {44 + $rsw} 22.77
stack 1 2    44    {21.2 + 0.07} {44 + $rsw} 22.77

# csc: the sink's collector to its resistor, as wide as the current needs
rect  metal1 31.075 23.02 38.475 27.0
rect  metal1 31.075 23.02 {46 + $rcsw} 26.87

# vcas: both resistors' top heads on one plate
rect  metal1 46    {27 + $rcsc + 0.13} {53 + $rcaw} 36.5
rect  metal1 53    {27 + $rcas + 0.13} {53 + $rcaw} 36.5
stack 1 4    55    33    59    35.5
pin   vcas metal1 51 34.5

# vccf: the vcas resistor and the helper's resistor, fed on Metal4
rect  metal1 53    12.5  {53 + $rcaw} 26.87
rect  metal1 53    12.5  62.5  13.87
stack 1 4    53    12.5  59    16
pin   vcc metal1 56 14

# hc
rect  metal1 22.075 23.02 23.925 29.6
stack 1 2    22.075 28.8 23.925 29.6
rect  metal2 22.075 28.8 62.48 29.6
rect  metal1 61.52 {14 + $rh + 0.13} 62.48 29.6
stack 1 2    61.52 28.8  62.48 29.6

# bline, into the bottom plate of its capacitor
rect  metal1 -7.93 -0.4  32.5  0.4
rect  metal1 31.025 16.5 38.525 20.98
rect  metal1 31.025 -0.4 32.5  20.98
stack 1 2    31.025 -0.4 32.5  0.4
rect  metal2 31.025 -0.4 71.2  0.4
foreach x {60 63} {
    rect  metal1 {$x + 0.02} -0.4 {$x + 0.98} 1.87
    stack 1 2    {$x + 0.02} -0.4 {$x + 0.98} 0.4
}
rect  metal1 66.02 -0.4  66.48 1.87
stack 1 2    66.02 -0.4  66.48 0.4
stack 2 5    68.6  -1.2  71.2  1.2
rect  metal5 68.6  -1.2  74.0  1.2

# vb_out up to Metal4 above the vb_drv route, vb_drv
rect  metal1 60.02 4.13  60.98 10.5
stack 1 4    60.02 9.0   60.98 10.5
pin   vb_out metal1 60.5 5.5
rect  metal1 63.02 6.13  63.98 8.0
pin   vb_drv metal1 63.5 7.5

# vss: the sink's resistor is the largest return; it rises onto the ground
# trunk on TopMetal1, and the small returns join it on Metal3. The bias
# line capacitor's top plate takes the pull-down's and the reference's returns.
rect  metal3 44    0.9   66.48 1.93
rect  metal1 44    -17   {44 + $rsw} {21.2 - $rs - 0.07}
stack 1 5    44    -17   {44 + $rsw} {21.2 - $rs - 0.4}
stack 5 6    44    -17   {44 + $rsw} {21.2 - $rs - 0.4}
rect  metal3 44    -17   {44 + $rsw} 1.93
rect  metal1 66.02 {2 + $rv + 0.13} 66.48 23.0
stack 1 3    66.02 22.0  66.48 23.0
rect  metal3 66.02 0.9   66.48 23.0
rect  metal3 66.02 22.0  70.5  23.0
stack 3 6    67.5  21.5  70.5  24.5
rect  metal6 67.5  21.5  74.5  24.5
rect  metal1 {2 + $rr + 0.07} 40.02 {2 + $rr + 1.5} 40.98
stack 1 5    {2 + $rr + 0.3} 39.9 {2 + $rr + 1.5} 41.1
rect  metal5 {76 + $cl} 38  {2 + $rr + 1.5} 41.1
stack 5 6    {76 + $cl} 38  {79.5 + $cl} 41.1
rect  metal6 {70 + $cl} 35  {79.5 + $cl} 41.1
pin   vss metal3 50 1.4

# substrate tie beside the switch, up to Metal5 for the vss_out strap of the core
stack 1 5    24.08 6.53  24.92 7.47

# ---------------------------------------------------------------- bias-line clamp
# Inverter (nMOS at xn, pMOS at xp) and the clamp nMOS at xc, between the
# switch and the sink, within 20 um of the substrate tie beside the switch. Both nMOS
# return to that tie (vss_out), their body, so that they add no junction
# between the two grounds.
set xn 10
set xp 16
set yi 4
set xc 27
set yc 2.5
place bias_invn $xn $yi
place bias_invp $xp $yi
place bias_ntap {$xp + 2.6} $yi
rect  nwell  {$xp - 0.62} {$yi - 0.62} {$xp + 3.84} {$yi + 2.62}
place bias_clamp $xc $yc

# en_int: from the switch's gate feed on Metal2 up into the inverter's gates
rect  poly     {$xn + 0.34} {$yi - 0.9} {$xp + 0.74} {$yi - 0.18}
rect  polycont {$xn + 2.5} {$yi - 0.8} {$xp - 1} {$yi - 0.28}
rect  metal1   {$xn + 2.4} 1.0 {$xp - 0.9} {$yi - 0.2}
stack 1 2      {$xn + 2.4} 1.0 {$xn + 3.4} 2.0
rect  metal2   {$xn + 2.4} -2.5 {$xn + 3.4} 2.0
rect  metal2   -9.3 -2.5 {$xn + 3.4} -1.5

# sources: the inverter's nMOS across on Metal3 and the clamp's on Metal1
# into the tie; the pMOS and its well tie up into the vccf route on Metal4
rect  metal1 {$xn + 0.07} {$yi + 1} {$xn + 0.23} 7.47
stack 1 3    {$xn - 0.5} 6.53 {$xn + 0.4} 7.47
rect  metal3 {$xn - 0.5} 6.53 24.92 7.47
rect  metal1 24.5 6.6 {$xc + 0.23} 7.4
rect  metal1 {$xc + 0.07} $yc {$xc + 0.23} 7.4
rect  metal1 {$xp + 0.07} {$yi + 2} {$xp + 0.23} 12.5
rect  metal1 {$xp + 2.68} {$yi + 1.9} {$xp + 3.52} 12.5
rect  metal1 {$xp + 0.07} 11.7 {$xp + 3.52} 12.5
stack 1 2    {$xp + 0.07} 11.7 {$xp + 3.52} 12.5
rect  metal2 {$xp + 0.07} 11.7 {$xp + 3.52} 15.0
stack 2 4    {$xp + 0.07} 14.0 {$xp + 3.52} 15.0

# off: inverter drains on Metal2 across to the clamp's gate contact
rect  metal1 {$xn + 0.9}  {$yi + 1} {$xn + 1.06} 8.6
rect  metal1 {$xp + 0.85} {$yi + 2} {$xp + 1.01} 8.6
stack 1 2    {$xn + 0.7}  8.0 {$xn + 1.26} 8.6
stack 1 2    {$xp + 0.65} 8.0 {$xp + 1.21} 8.6
rect  metal2 {$xn + 0.7}  8.0 {$xc + 3} 8.6
rect  metal2 {$xc + 2.3} {$yc - 0.88} {$xc + 3} 8.6
rect  poly     {$xc + 0.34} {$yc - 0.9} {$xc + 3} {$yc - 0.18}
rect  polycont {$xc + 2.42} {$yc - 0.8} {$xc + 2.9} {$yc - 0.28}
stack 1 2    {$xc + 2.3} {$yc - 0.88} {$xc + 3} {$yc - 0.2}

# clamp drain down into bline
rect  metal1 {$xc + 0.9} -0.4 {$xc + 1.06} $yc

gds write build/layout/bias.gds
# ======================================================================== driver
load driver
set rb  [size drv_rb l]
set re  [size drv_re l]
set rew [size drv_re w]
set rdc [size drv_rdc l]
set rdw [size drv_rdc w]
set rc  [size drv_rc l]
set rcw [size drv_rc w]
set cw  [size drv_cb w]
set ch  [size drv_cb l]

# amplifier Q1 above the input clamp Q2, its emitter resistors beside them:
# the degeneration resistor over the DC resistor, with e2 between them. The
# base-shunt capacitors and e2's bypass capacitor stand in a column on the
# left. Their top plates are the driver's ground, so that vb and e2, not
# vss, face the substrate.
place drv_q     4  20
place drv_clamp 4  10
place drv_rb   -3  20 90
place drv_re    25 17.63
place drv_rdc   25 {14.43 - $rdc}
place drv_rc    5.5 27
place drv_cb   {-8 - $cw} {30 - $ch}
place drv_cb   {-8 - $cw} {29.3 - 2 * $ch}
place drv_ce   {-8 - $cw} 33
place tap       36.2 -11.6

# in: Q1 base, Q2 collector, base feed
rect  metal1 3.025 11.02 17.925 18.98
rect  metal1 {-3 + $rb + 0.13} 11.5 3.1 18.5
pin   in metal1 10 15

# vb: base feed to both capacitors' bottom plates, which abut
rect  metal1 -6.5  6.0   -3.13 19.98
stack 1 5    -6.5  6.0   -3.5  9.0
rect  metal5 -8.0  6.0   -3.5  9.0
pin   vb metal1 -4.5 15

# int: collector plate into the load resistor; vcc (vccf) on Metal4 above it
rect  metal1 3.075 21.02 17.875 26.87
pin   int metal1 15 24
rect  metal1 5.5   {27 + $rc + 0.13} {5.5 + $rcw} 41
stack 1 4    5.5   37.5  {5.5 + $rcw} 41
pin   vcc metal4 10.5 39

# e: the emitter bar widens into a Metal2 plate over the base feed, which
# reaches the degeneration resistor's head through a via array
rect  metal2 3.075 11.02 {25 + $rew} 20.77
rect  metal1 25    18.56 {25 + $rew} 21.0
stack 1 2    25    18.56 {25 + $rew} 21.0

# e2: one Metal1 plate on both resistors' heads, out to the right and up to
# TopMetal1, which runs below the int strap and over Q1, then drops to the
# bottom plate of e2's bypass capacitor
rect  metal1 25    14.5  {30 + $rew} 17.5
stack 1 6    {26 + $rew} 14.5 {30 + $rew} 17.5
rect  metal6 -2    13    {30 + $rew} 18
rect  metal6 -2    13    3     30.5
stack 5 6    -2    26    3     30.5
rect  metal5 -2    26    3     33.5

# vss: the DC resistor's ground head rises to TopMetal1 and runs into the
# top plate of the base-shunt capacitor; the three top plates are joined
rect  metal1 25    -10   {25 + $rdw} {14.43 - $rdc - 0.07}
stack 1 6    25    -10   {25 + $rdw} {14.43 - $rdc - 0.33}
rect  metal6 -10   -10   {25 + $rdw} -5
rect  metal6 {-8 - $cw / 2 - 5} {28 - $ch} {-8 - $cw / 2 + 5} {31.4 - $ch}
rect  metal6 {-8 - $cw / 2 - 5} 29    {-8 - $cw / 2 + 5} 34
# the clamp's emitter and base on a Metal2 spine
rect  metal2 21.575 9.215 38.0 10.77
rect  metal1 3.025 4.5   21.625 8.98
stack 1 2    18.0  4.5   21.6  6.0
rect  metal2 18.0  4.5   38.0  6.0
rect  metal2 36.5  -10   38.0  10.77
rect  metal2 {25 + $rdw} -10 38.0 -5
pin   vss metal2 37.25 0

# substrate tie below the spine, up to Metal5 for the vss_out strap of the core
stack 1 5    36.2  -11.6 37.2  -10.6

gds write build/layout/driver.gds
# ======================================================================== output stage
load output
set L     [size out_re l]
set W     [size out_re w]
set cb    [size out_cb w]
set cs    [size out_cs w]
set rsl   [size out_rs l]
set pitch [expr {$cb + 5}]
set cin   [size out_cin w]
set ccas  [size out_ccas w]
set csn   [size out_csn w]
set rsn   [size out_rsn l]
set cout  [size out_cout w]
set cfv   [size out_cfbase w]

# Heights in the cell, from the bypass capacitor's lower edge at y = 0:
#   yB, yT  bottom and top transistor (first emitter's centre)
#   yv      top of the ballast, bottom of the vcas bus and the vb bus above
#   yg      the ballast's ground end
#   yc0     bottom of the collector bus on TopMetal1 (10 um wide)
#   ysn     bottom of the snubber resistor
set X0    15
set yB    $out_yB
set yv    [expr {$yB - 6.27}]
set yg    [expr {$yv - $L}]
set yT    [expr {$yB + 7}]
set yc0   [expr {$yT + 2.5}]
set yc1   [expr {$yc0 + 10}]
set ysn   [expr {$cb + 4.4}]
set xend  [expr {$X0 + 3 * $pitch}]

# ---------------------------------------------------------------- four cells
# The current of each cell runs in a straight column: the collector bus,
# the top transistor, the bottom transistor, the ballast, and from the
# ballast's ground end up through a via stack into the vss_out plane right
# above it. Every level change is a via array as wide as the path. The
# bypass capacitor lies over the ballast, and its bottom plate is part of
# the plane; the top base reaches its top plate at the capacitor's upper
# left corner. Each cell's substrate tie rises into the plane.
for {set k 0} {$k < 4} {incr k} {
    set x0 [expr {$X0 + $pitch * $k}]
    set xq [expr {$x0 + 5.5}]
    set xb [expr {$x0 + 13.8 - $W / 2}]
    place out_cb  $x0 0
    place out_re  $xb $yg
    place out_q   $xq $yB
    place out_q   $xq $yT
    place out_rb  {$x0 + 27.5} {$yT - 5.07}
    place out_cs  {$x0 + 30} {$cb + 1}
    place out_rs  {$x0 + 40} $ysn
    place tap     {$x0 + 42} 20
    stack 1 5     {$x0 + 42} 20 {$x0 + 43} 21

    # e: ballast's ground end up into the plane
    rect  metal1 $xb {$yg - 6} {$xb + $W} {$yg - 0.07}
    stack 1 5    $xb {$yg - 6} {$xb + $W} {$yg - 0.33}

    # e: emitter bar, Metal2 plate, via array into the ballast's head
    rect  metal1 $xb {$yv + 0.07} {$xb + $W} {$yv + 3.0}
    stack 1 2    $xb {$yv + 0.07} {$xb + $W} {$yv + 3.0}
    rect  metal2 {$x0 + 4.575} {$yv + 0.07} {$x0 + 23.075} {$yB + 0.77}

    # vb: base strip down to a plate, the plate over to the vb bus
    rect  metal1 {$x0 + 4.525} {$yv + 3.25} {$x0 + 26.8} {$yB - 1.02}
    stack 1 3    {$x0 + 23.8} {$yv + 3.25} {$x0 + 26.8} {$yB - 1.02}

    # m: bottom collector to top emitter
    rect  metal1 {$x0 + 4.575} {$yB + 1.02} {$x0 + 23.075} {$yB + 4.6}
    stack 1 2    {$x0 + 4.575} {$yB + 1.02} {$x0 + 23.075} {$yB + 4.6}
    rect  metal2 {$x0 + 4.575} {$yB + 1.02} {$x0 + 23.075} {$yT + 0.77}

    # bt: top base to the bypass capacitor's top plate, and to its resistor
    rect  metal1 {$x0 + 0.4}  {$yT - 1.5} {$x0 + 4.6}  {$yT - 1.02}
    stack 1 5    {$x0 + 0.4}  {$yT - 3.3} {$x0 + 3.6}  {$yT + 0.2}
    stack 5 6    {$x0 + 0.4}  {$yT - 3.3} {$x0 + 3.6}  {$yT + 0.2}
    rect  metal6 {$x0 + 0.4}  {$cb - 1}   {$x0 + 3.6}  {$yT + 0.2}
    rect  metal1 {$x0 + 23.1} {$yT - 1.5} {$x0 + 29.5} {$yT - 1.02}

    # vcas: base resistor down to the vcas bus on Metal4
    rect  metal1 {$x0 + 27.5} {$yv + 0.5} {$x0 + 29.5} {$yT - 5.14}
    stack 1 4    {$x0 + 27.5} {$yv + 0.5} {$x0 + 29.5} {$yv + 2.5}

    # coll: top collector up through Metal2..Metal4 plates onto the bus
    # (Metal2 starts 0.85 um above the m plate: the column is wider than
    # 10 um, which asks 0.6 um of space)
    rect  metal1 {$x0 + 4.575} {$yT + 1.02} {$x0 + 23.075} {$yT + 4.5}
    stack 1 4    {$x0 + 4.575} {$yT + 1.62} {$x0 + 23.075} {$yT + 4.5}
    stack 2 6    {$x0 + 4.575} $yc0 {$x0 + 23.075} $yc1
    foreach layer {metal2 metal3 metal4} {
        rect $layer {$x0 + 4.575} {$yT + 1.62} {$x0 + 23.075} $yc1
    }

    # sn: snubber resistor from the bus down to its capacitor's top plate;
    # the capacitor's bottom plate sits on the bypass capacitor's
    stack 1 6    {$x0 + 39.6} {$cb + 1.8}  {$x0 + 41.4} {$ysn - 0.07}
    rect  metal6 {$x0 + 35}   {$cb + 1.8}  {$x0 + 41.4} {$ysn - 0.07}
    stack 1 6    {$x0 + 39.6} {$ysn + $rsl + 0.07} {$x0 + 41.4} $yc1
}

# ---------------------------------------------------------------- buses
# The vss_out plane is the four bypass capacitors' bottom plates joined on
# Metal5, with the ballasts' ground ends under it. It is the cells' emitter
# return and carries their current to the pin at its middle.
rect  metal3 -8            {$yv + 3.25} {$xend + 26.8} {$yB - 1.02}
rect  metal4 {$X0 + 27.5}  {$yv + 0.5}  {$xend + 29.5} {$yv + 2.5}
rect  metal6 1             $yc0         {$xend + 72}   $yc1
rect  metal5 {$X0 - 0.6}   -0.6         {$xend + 45.6} {$cb + 0.6}
pin   vb      metal3 10  {$yv + 4.25}
pin   vcas    metal4 50  {$yv + 1.5}
pin   coll    metal6 {$X0 + 1.5 * $pitch + 22.5} {$yc0 + 5}
pin   vss_out metal5 {$X0 + 1.5 * $pitch + 22.5} 20

# ---------------------------------------------------------------- input coupling
# top plate int, bottom plate vb, reached from the vb bus
place out_cin {-2 - $cin} 14
stack 3 5    -8 {$yv + 1} -3 {$yB - 1.02}
pin   int  metal6 {-2 - $cin / 2} 29

# ---------------------------------------------------------------- shunt feedback
# fb stays within a few um: the capacitor to vb stands on the input coupling
# capacitor, whose bottom plate it shares, and its top plate reaches out on
# TopMetal1 to an fb island on Metal5 that is the small capacitor's bottom
# plate. The small capacitor's top plate and the resistor's coll end sit on
# the end of the collector bus.
place out_cfbase {-2 - $cfv} {15 + $cin}
place out_cfb    1 {$yc0 + 3}
rect  metal5 0.4 {$yc0 + 2.4} 6.0 {$yc1 + 14}
stack 5 6    0.4 {$yc1 + 2.6} 5.0 {$yc1 + 13.6}
rect  metal6 -3  {$yc1 + 2.1} 5.0 {$yc1 + 14}
place out_rfb    8 {$yc1 + 1.13}
rect  metal1 8.02 {$yc0 + 6} 8.98 {$yc1 + 0.93}
stack 1 6    7.5  {$yc0 + 6} 9.5  {$yc1 - 0.47}
rect  metal1 8.02 {$yc1 + 6.8} 8.98 {$yc1 + 11.1}
stack 1 5    7.5  {$yc1 + 8.1} 9.5  {$yc1 + 11.1}
rect  metal5 5.0  {$yc1 + 8.1} 9.5  {$yc1 + 11.1}

# ---------------------------------------------------------------- output coupling and snubber
# The collector bus runs into the DC block's top plate. The snubber hangs
# below the fourth cell: its resistor rises from the capacitor's top plate
# into the DC block's bottom plate (out), and the capacitor's bottom plate
# joins the vss_out plane above it.
place out_cout {$xend + 52} -5
pin   out  metal5 {$xend + 52 + $cout / 2} -5.3

set xs [expr {$xend + 25}]
set ys -27
place out_csn {$xs} {$ys}
rect  metal5 {$xs} {$ys + $csn} {$xs + $csn} 0

set xr [expr {$xend + 46.5}]
set yr [expr {-6.8 - $rsn}]
place out_rsn {$xr} {$yr}
rect  metal1 {$xr} {$yr + $rsn + 0.07} {$xr + 4} -4.5
stack 1 5    {$xr} {$yr + $rsn + 0.33} {$xr + 4} -4.5
rect  metal5 {$xr} -6.5 {$xend + 52.5} -4.5
rect  metal1 {$xr} {$yr - 3.5} {$xr + 4} {$yr - 0.07}
stack 1 6    {$xr} {$yr - 3.5} {$xr + 4} {$yr - 0.33}
rect  metal6 {$xs + $csn - 3} {$yr - 3.5} {$xr + 4} {$yr - 0.33}

# ---------------------------------------------------------------- cascode bypass
# under the third and fourth cells, its bottom plate part of the plane; its
# top plate is reached from the vcas line of the bias
place out_ccas 133 -46
stack 3 6    126 -24.6 129.5 -19
rect  metal6 126 -24.6 134  -19

gds write build/layout/output.gds
# ======================================================================== supply
load supply
set cf  [size sup_cf w]
set pf  [expr {$cf + 2}]
set rfw [size sup_rf w]
set rfl [size sup_rf l]
set xr  4
set yr  162.5

# filter capacitors in a row under the bias: their bottom plates (vss_out)
# are one Metal5 plate, their top plates (vccf) are joined on TopMetal1
for {set j 0} {$j < 4} {incr j} {
    place sup_cf {$pf * $j} 0
    if {$j < 3} {
        rect metal6 {$pf * $j + $cf - 1} 20 {$pf * ($j + 1) + 1} 44
    }
}
rect  metal5 -0.6 -0.6 {3 * $pf + $cf + 0.6} {$cf + 0.6}
pin   vss_out metal5 10 -0.3
pin   vccf    metal6 {$pf + $cf / 2} 32

# feed resistor above the driver's load, at xr yr in this frame. It carries
# the driver's and the bias's current, so its heads are wide and each joins
# its metal through a via array: vcc on Metal3 above, where the pin feeds
# it, and vccf on Metal4 below, which runs on to both loads.
place sup_rf $xr $yr
rect  metal1 $xr {$yr + $rfl + 0.07} {$xr + $rfw} {$yr + $rfl + 5.5}
stack 1 3    $xr {$yr + $rfl + 0.33} {$xr + $rfw} {$yr + $rfl + 5.5}
rect  metal3 $xr {$yr + $rfl + 0.33} {$xr + $rfw} {$yr + 59}
pin   vcc     metal3 {$xr + 7} {$yr + 30}
rect  metal1 $xr {$yr - 7} {$xr + $rfw} {$yr - 0.07}
stack 1 4    $xr {$yr - 7} {$xr + $rfw} {$yr - 0.33}
rect  metal4 {$xr - 0.5} {$yr - 13.5} {$xr + $rfw} {$yr - 0.33}
pin   vccf    metal4 {$xr + 7} {$yr - 3}

# substrate tie under the first filter capacitor, up into the joined
# bottom plates (vss_out)
place tap    30   30
stack 1 5    30   30   31   31

gds write build/layout/supply.gds
# ======================================================================== supply clamp
load clamp
set ng  [size clamp_m ng]
set fw  [expr {[size clamp_m w] / $ng}]
set c1  [size clamp_c w]

# Timer capacitor in the corner beside the filter row. A Metal5 plate of
# the full 75 um square under it (vss_out) is the block's ground and is
# joined to the row's plate in the core; its top plate (rc) rises on
# TopMetal1 from its upper corner to the inverter and the timer resistor.
place clamp_c 0 0
rect  metal5 -0.6 -0.6 75.6 75.6
set ct [expr {min($c1, 70)}]
rect  metal6 {$ct - 3} {$ct - 3} $ct 72
rect  metal6 {$ct - 3} 70 75.6 72

# ---------------------------------------------------------------- main device
# Eight fingers of 200 um upright at the block's right edge, with the
# substrate tie along their left side. Every source and drain strip is
# widened to the whole gap between its gates and carries Via1 and Metal2
# over its length. Metal3 bars across the strips alternate source and
# drain and end in the source spine (left, vss_out) and the drain spine
# (right, vcc), so that no strip carries the discharge further than half a
# bar pitch.
set xm  114
set ym  4
set xmr [expr {$xm + 0.83 * $ng + 0.3}]
place clamp_m $xm $ym
for {set k 0} {$k <= $ng} {incr k} {
    set c [expr {$xm + 0.15 + 0.83 * $k}]
    rect metal1 {$c - 0.19} $ym {$c + 0.19} {$ym + $fw}
    rect metal2 {$c - 0.19} {$ym + 0.1} {$c + 0.19} {$ym + $fw - 0.1}
    box [expr {$c - 0.12}]um [expr {$ym + 0.2}]um [expr {$c + 0.12}]um [expr {$ym + $fw - 0.2}]um
    paint via1
}
set nbar [expr {2 * int($fw / 6.4)}]
set bp   [expr {$fw / $nbar}]
for {set j 0} {$j < $nbar} {incr j} {
    set yb [expr {$ym + 0.3 + $bp * $j}]
    set yt [expr {$yb + $bp - 0.65}]
    if {$j % 2} {
        rect metal3 {$xm - 0.5} $yb {$xmr + 7.7} $yt
    } else {
        rect metal3 {$xm - 8} $yb {$xmr + 0.1} $yt
    }
    for {set k [expr {$j % 2}]} {$k <= $ng} {incr k 2} {
        set c [expr {$xm + 0.15 + 0.83 * $k}]
        box [expr {$c - 0.12}]um [expr {$yb + 0.25}]um [expr {$c + 0.12}]um [expr {$yt - 0.25}]um
        paint via2
    }
}

# spines: source up to TopMetal1 and down on Metal5 into the capacitor's
# bottom plate, drain up to TopMetal1 and the vcc feed on TopMetal2
rect  metal3 {$xm - 8} -0.5 {$xm - 1} {$ym + $fw}
stack 3 6    {$xm - 8} $ym {$xm - 1} {$ym + $fw}
stack 3 5    {$xm - 8} -0.5 {$xm - 1} $ym
rect  metal5 74 -0.5 {$xm - 1} 1.5
rect  metal3 {$xmr + 0.8} $ym {$xmr + 7.8} {$ym + $fw}
stack 3 6    {$xmr + 0.8} $ym {$xmr + 7.8} {$ym + $fw}

# substrate tie under the source spine
place clamp_tap {$xm - 3} $ym
stack 1 3    {$xm - 2.92} {$ym + 0.5} {$xm - 2.08} {$ym + $fw - 0.5}

# gates joined by poly bars along both ends, contacted over their length;
# the upper gate bus is fed from the inverter
foreach {yp yc y1 y2} [list \
        [expr {$ym + $fw + 0.18}] [expr {$ym + $fw + 0.3}] [expr {$ym + $fw + 0.25}] [expr {$ym + $fw + 0.85}] \
        [expr {$ym - 0.9}]        [expr {$ym - 0.8}]        [expr {$ym - 0.85}]        [expr {$ym - 0.25}]] {
    rect  poly     {$xm + 0.34} $yp {$xm + 0.83 * $ng - 0.04} [expr {$yp + 0.72}]
    rect  polycont {$xm + 0.5}  $yc {$xmr - 0.75} [expr {$yc + 0.48}]
    rect  metal1   {$xm + 0.3}  $y1 {$xmr - 0.55} $y2
}
rect  metal1 {$xm + 0.3} {$ym + $fw + 0.25} {$xmr - 0.55} {$ym + $fw + 3}
rect  metal2 99 {$ym + $fw + 1.8} {$xmr - 0.55} {$ym + $fw + 3}
stack 1 2    {$xm + 0.3} {$ym + $fw + 1.8} {$xmr - 0.55} {$ym + $fw + 3}
rect  metal2 99 122.25 100.2 {$ym + $fw + 3}

# ---------------------------------------------------------------- inverter
# nMOS at xn, pMOS at xp; their gates are joined by a poly bar along the
# lower ends (rc), their drains by the gate bus along the upper ends
set xn 60
set xp 66
set yi 84
place clamp_n $xn $yi
place clamp_p $xp $yi
place clamp_ntap 70 {$yi + 8}
place clamp_ptap 57.5 {$yi + 8}
rect  metal1 57.58 78 58.42 {$yi + 9}
rect  nwell  {$xp - 0.62} {$yi - 0.62} 71.24 {$yi + 38 + 0.62}

rect  poly   {$xn + 0.34} {$yi - 0.9} {$xp + 1.52} {$yi - 0.18}
rect  polycont 62.5 {$yi - 0.8} 65 {$yi - 0.28}
rect  metal1 62.4 80 65.1 {$yi - 0.2}
stack 1 6    62.4 80 65.1 83.3

# drains up into the gate bus, which runs on Metal2 past the timer to the
# main device's upper end
rect  metal1 {$xn + 0.9}  {$yi + 38} {$xn + 1.06} {$yi + 38.85}
rect  metal1 {$xp + 0.85} {$yi + 38} {$xp + 1.01} {$yi + 38.85}
rect  metal1 {$xn + 0.5}  {$yi + 38.25} 70.5 {$yi + 38.85}
stack 1 2    69.5 {$yi + 38.25} 70.5 {$yi + 38.85}
rect  metal2 69.5 {$yi + 38.25} 100.2 {$yi + 39.25}

# nMOS source down into the capacitor's bottom plate (vss_out)
rect  metal1 {$xn + 0.07} 78 {$xn + 0.23} $yi
rect  metal1 57 76.2 {$xn + 0.23} 79
stack 1 4    57 76.2 {$xn + 0.23} 79
rect  metal5 57 74 {$xn + 0.23} 79
box   57.07um 76.27um 60.16um 78.93um
paint via4

# pMOS sources and the well tie (vcc), up on Metal2 into the vcc plate
rect  metal1 {$xp + 0.07} 79 {$xp + 0.23} $yi
rect  metal1 {$xp + 1.63} 79 {$xp + 1.79} $yi
rect  metal1 {$xp + 0.07} 79 {$xp + 1.79} 80.6
rect  metal1 {$xp + 1.63} {$yi + 20} 70.92 {$yi + 21}
stack 1 2    {$xp + 0.07} 79 {$xp + 1.79} 80.6
rect  metal2 {$xp + 0.07} 79 {$xp + 1.79} 90
stack 2 6    {$xp - 0.5} 87 {$xp + 2.3} 90

# ---------------------------------------------------------------- timer
# resistor folded upright beside the inverter, both ends at its foot: rc
# on the left into the capacitor's plate, vcc on the right into the
# diodes' column
set xr 76
set yr 80
place clamp_r $xr $yr
rect  metal1 70 76.5 {$xr + 0.6} 79.3
rect  metal1 {$xr - 0.1} 78.5 {$xr + 0.6} {$yr - 0.13}
stack 1 6    70 76.5 74.6 79.3
rect  metal6 60 70 75.6 84.5
rect  metal1 {$xr + 3.3} 76.5 83 79.3
rect  metal1 {$xr + 3.3} 78.5 {$xr + 4} {$yr - 0.13}
stack 1 6    {$xr + 3.3} 76.5 83 79.3

# ---------------------------------------------------------------- diodes
# six npn13G2 collector-base diodes: collector strip up into the vcc
# column on TopMetal1, base (from below) and emitter bar (through Metal3)
# into vss_out, which runs on Metal5 into the capacitor's bottom plate
set xq 84
for {set i 0} {$i < 6} {incr i} {
    set yq [expr {6 + 9 * $i}]
    place clamp_q $xq $yq
    rect  metal1 {$xq - 0.975} {$yq - 3} {$xq + 17.625} {$yq - 1.02}
    rect  metal3 {$xq - 0.925} {$yq - 3} 107 {$yq + 0.77}
    box   [expr {$xq - 0.85}]um [expr {$yq - 0.7}]um [expr {$xq + 17.5}]um [expr {$yq + 0.7}]um
    paint via2
    stack 1 3    {$xq - 0.975} {$yq - 3} {$xq + 17.625} {$yq - 1.5}
    stack 3 5    {$xq - 0.925} {$yq - 3} {$xq + 6} {$yq - 1.5}
    rect  metal5 74 {$yq - 3} {$xq + 6} {$yq - 1.5}
    rect  metal1 {$xq - 0.925} {$yq + 1.02} {$xq + 17.575} {$yq + 4.4}
    stack 1 6    {$xq - 0.925} {$yq + 2} {$xq + 17.575} {$yq + 4.4}
}
place clamp_qtap 106 2
stack 1 3    106.08 2.5 106.92 55.5

# ---------------------------------------------------------------- vcc
# TopMetal1 band over the drain spine, the inverter and the timer, and down
# over the diodes' column, each arm under 30 um wide so that it needs no
# slits
rect  metal6 48 86.2 104 110
rect  metal6 79.3 2 104 90

pin   vcc     metal6 95 110
pin   vss_out metal5 30 30
pin   rc      metal6 68 78
pin   gate    metal2 85 {$yi + 38.75}

gds write build/layout/clamp.gds
# ======================================================================== core
load core
foreach block {output bias enclamp driver supply clamp} {
    lassign $at($block) x y
    getcell $block child 0 0 parent ${x}um ${y}um
}
set oy [lindex $at(output) 1]

# inner nets and ports are labelled on a small patch of their own metal
proc tag {name layer x y} {
    lassign [coords [list $x $y]] x y
    rect $layer [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    pin  $name $layer $x $y
}

# ---------------------------------------------------------------- signal path
# int: driver collector straight up into the interstage capacitor's top plate
rect  metal1 -40.2  10.5   -33.9  15.5
stack 1 6    -36.5  10.5   -33.9  15.5
rect  metal6 -36.5  10.5   -29.5  31

# vb_out: from the bias up on Metal4, across the vb_drv route, then on
# Metal2 into the output cells' vb bus between the first two cells
rect  metal4 63.02  -29    63.98  34.5
stack 2 4    63.02  32.5   63.98  34.5
rect  metal2 63.02  32.5   63.98  {$oy + $yB - 1.02}
stack 2 3    63.02  {$oy + $yv + 3.25} 63.98 {$oy + $yB - 1.02}

# vcas: up on Metal4 to the cells' base resistors, and on Metal3 to the
# cascode bypass below the vss_out plane
rect  metal4 60.5   -5     62     {$oy + $yv + 2.5}
rect  metal3 58     -5     129.5  -3

# vb_drv: below the driver's ground via stack
stack 1 4    66.02  -31.3  66.98  -30.2
rect  metal4 66.02  -33    66.98  -30.2
rect  metal4 -64.5  -33    66.98  -32
rect  metal4 -64.5  -33    -61.5  -2

# en_int: clamp to the switch gate
rect  metal2 -10.1  -41.4  -9     -39.5
rect  metal2 -10.1  -40.5  8.0    -39.5

# ---------------------------------------------------------------- supplies
# vcc: from the pin down to the enable clamp; it carries DC only from the
# pin into the vccf resistor
rect  metal3 -52    95     -18    99
rect  metal3 -20    -40.2  -18    99
rect  metal3 -20    -40.2  -13.1  -39.2
stack 1 3    -14.9  -40.2  -13.1  -39.2

# vccf: from the feed resistor past the driver's load down to the bias, and
# on TopMetal1 straight down into the filter row's top plates
rect  metal4 -42.5  -26    -39.5  30
rect  metal4 -42.5  -26    62     -23
stack 4 6    56     -26    61     -23
rect  metal6 56     -62    61     -23

# ---------------------------------------------------------------- grounds
# vss: the driver returns through its capacitors' joined top plates, the
# bias with the enable clamp on its own TopMetal1 trunk, and the two meet
# only on the vss pad. vss runs on TopMetal1 wherever it is wide.
rect  metal6 -67.5  -55.5  -54    -46.5
rect  metal6 -64    -56    -54    -46
rect  metal6 -64    -56    51     -48.5
stack 1 6    -4.5   -51.2  -1.5   -49

# vss_out: the filter row joins the cascode bypass's bottom plate, and so
# the output cells' plane. The substrate is vss_out: the ties of the
# driver, the enable clamp and the bias drop on Metal5 straps into the
# filter row, under the vss trunk.
rect  metal5 150    -58.5  176    -30
rect  metal5 -21.8  -58.5  -20.3  -21.6
rect  metal5 -2     -58.5  0.54   -54.5
rect  metal5 27.08  -58.5  28.58  -30.53

# supply clamp: vcc from the enable clamp's feed on TopMetal2 into the
# clamp's plate; the clamp's capacitor plate (vss_out) joins the filter row
rect  metal3 -20    -46.5  -14    -40.2
stack 3 7    -20    -46.5  -14    -40.5
rect  metal7 -20    -47.5  340.7  -42.5
stack 6 7    260    -47.5  270    -42.5
stack 6 7    333.8  -47.5  340.7  -42.5
rect  metal5 206    -122.5 212.5  -70

# ---------------------------------------------------------------- labels
tag   vcc     metal6 302    -30
tag   vss     metal6 -59    -51
tag   vss_out metal5 112.5  {$oy + 20}
tag   en      metal1 -19.5  -19.3
tag   iref    metal2 21.4   -14
tag   in      metal1 -50    4
tag   coll    metal6 112.5  {$oy + $yc0 + 5}
tag   out     metal5 {$xend + 52 + $cout / 2} {$oy - 5.3}
tag   int     metal1 -45    13
tag   vb_out  metal3 50     {$oy + $yv + 4.25}
tag   vcas    metal4 50     {$oy + $yv + 1.5}
tag   vb_drv  metal1 -62.5  5
tag   en_int  metal2 -2     -40
tag   vccf    metal4 -41    0
tag   xdriver_e metal2 -37  4
tag   xoutput_fb metal5 3   {$oy + $yc1 + 5}
for {set k 0} {$k < 4} {incr k} {
    set x0 [expr {$X0 + $pitch * $k}]
    set n  [expr {$k + 1}]
    tag xoutput_m$n  metal2 {$x0 + 14} {$oy + $yB + 4}
    tag xoutput_e$n  metal2 {$x0 + 14} {$oy + $yv + 1.5}
    tag xoutput_bt$n metal1 {$x0 + 2}  {$oy + $yT - 1.3}
}
tag   xbias_refc metal2 12.4 -5
tag   xbias_eref metal2 3.9  5
tag   xbias_hc   metal2 40   -8.8
tag   xbias_bint metal1 20   -24.6
tag   xbias_csc  metal1 45   -11.5
tag   xbias_ecs  metal2 44   -16
tag   xclamp_rc   metal6 280 -60
tag   xclamp_gate metal2 297 -10.4

gds write build/layout/core.gds

puts "core.tcl: wrote build/layout/core.gds"
quit -noprompt
