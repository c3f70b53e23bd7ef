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
        set inset [expr {$level == 5 ? 0.5 : 0.07}]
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

# ======================================================================== enable clamp
load enclamp
set rl [size en_r l]

place en_r  0  2
place en_q  6  6
place en_q  16 6
place tap   18 -1.1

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

gds write build/layout/enclamp.gds

# ======================================================================== bias
load bias
set rs [size bias_rsink l]
set rh [size bias_rhelp l]
set rr [size bias_rref l]
set rv [size bias_rline l]
set cl [size bias_cline w]

# reference Q2 stands up in the output row, mirror Q1, helper Q3, sink Q4
place bias_q     5  52
place bias_q     14 22
place bias_q     23 22
place bias_qsink 32 22
place bias_switch 6 2
place tap        24 6.5
place bias_rref  2  33 90
place bias_rsink 44 2
place bias_rcsc  48 27
place bias_rcas  52 27
place bias_rhelp 56 14
place bias_rout  60 2
place bias_rdrv  63 2
place bias_rline 66 2
place bias_cline 73 -4

# switch: gate strap below, sources down to bline, drains up to bint
set ng [size bias_switch ng]
rect  metal1 4.2  -3   4.8  1.3
rect  poly   4.0  0.6  5.0  1.45
rect  poly   4.0  0.8  {6.56 + 0.83 * ($ng - 1)} 1.25
rect  polycont 4.2 0.75 4.8 1.3
for {set k 0} {$k <= $ng} {incr k} {
    set x [expr {6.07 + 0.83 * $k}]
    if {$k % 2} {
        rect metal1 $x 12 {$x + 0.16} 13.8
    } else {
        rect metal1 $x -0.4 {$x + 0.16} 2
    }
    if {$k < $ng} {
        rect poly {$x + 0.27} 1.2 {$x + 0.72} 1.82
    }
}
pin   en_int metal1 4.5 -2.5

# bint
rect  metal1 4.025 13.0  27.8  13.8
rect  metal1 4.025 13.0  5.975 14.5
stack 1 3    4.025 13.0  5.975 14.5
rect  metal3 4.025 13.0  5.975 48.5
rect  metal1 4.025 47.0  5.975 50.98
stack 1 3    4.025 47.0  5.975 48.5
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

# refc
rect  metal2 9.0   21.215 13.075 22.77
rect  metal2 9.0   21.215 9.8  57.0
rect  metal1 4.075 53.02 5.925 57.0
stack 1 2    4.075 56.0  5.925 57.0
rect  metal2 4.075 56.0  9.8   57.0

# eref
rect  metal2 0.5   51.215 4.075 52.77
rect  metal2 0.5   32.02 1.3   52.77
rect  metal1 0.5   32.02 1.93  32.98
stack 1 2    0.5   32.02 1.3   32.98

# ecs
rect  metal2 38.475 21.215 45.9 22.77
rect  metal1 44.02 {2 + $rs + 0.07} 45.98 22.77
stack 1 2    44.1  21.215 45.9 22.77

# csc
rect  metal1 31.075 23.02 38.475 27.6
rect  metal1 31.075 26.0 49.98 26.87

# vcas
rect  metal1 48.02 {27 + [size bias_rcsc l] + 0.13} 49.98 30.6
rect  metal1 52.02 {27 + [size bias_rcas l] + 0.13} 53.98 30.6
rect  metal1 48.02 29.8  53.98 30.6
pin   vcas metal1 51 30.2

# vcc
rect  metal1 52.02 12.5  53.98 26.87
rect  metal1 56.02 12.5  56.98 13.87
rect  metal1 52.02 12.5  56.98 13.3
pin   vcc metal1 54 12.9

# hc
rect  metal1 22.075 23.02 23.925 29.6
stack 1 2    22.075 28.8 23.925 29.6
rect  metal2 22.075 28.8 56.98 29.6
rect  metal1 56.02 {14 + $rh + 0.13} 56.98 29.6
stack 1 2    56.02 28.8  56.98 29.6

# bline
rect  metal1 6.07  -0.4  32.5  0.4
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
stack 5 6    68.6  -1.2  71.2  1.2
rect  metal6 68.6  -1.2  74.5  1.2

# vb_out, vb_drv
rect  metal1 60.02 4.13  60.98 6.0
pin   vb_out metal1 60.5 5.5
rect  metal1 63.02 6.13  63.98 8.0
pin   vb_drv metal1 63.5 7.5

# vss
rect  metal1 24.08 6.53  24.92 7.47
stack 1 3    24.08 6.53  24.92 7.47
rect  metal3 24.08 0.9   24.92 7.47
rect  metal1 44.02 0.9   45.98 1.93
stack 1 3    44.02 0.9   45.98 1.93
rect  metal3 24.08 0.9   66.48 1.93
rect  metal1 66.02 {2 + $rv + 0.13} 66.48 23.0
stack 1 3    66.02 22.0  66.48 23.0
rect  metal3 66.02 0.9   66.48 23.0
rect  metal3 66.02 22.0  75.0  23.0
stack 3 5    73.5  22.0  75.0  23.0
rect  metal1 {2 + $rr + 0.07} 32.02 {2 + $rr + 1.5} 32.98
stack 1 5    {2 + $rr + 0.3} 31.9 {2 + $rr + 1.5} 33.1
rect  metal5 {73 + $cl} 31.9 {2 + $rr + 1.5} 33.1
pin   vss metal3 50 1.4

gds write build/layout/bias.gds

# ======================================================================== driver
load driver
set rb [size drv_rb l]
set re [size drv_re l]
set rc [size drv_rc l]
set cw [size drv_cb w]
set ch [size drv_cb l]

# amplifier Q1 above the input clamp Q2
place drv_q     4  20
place drv_clamp 4  10
place drv_rb   -3  20 90
place drv_re    22.5 {20.4 - $re}
place drv_rc    8  27
place drv_cb   {-8 - $cw} {30 - $ch}
place drv_cb   {-8 - $cw} {29.3 - 2 * $ch}
place tap       28.5 4.5

# in: Q1 base, Q2 collector, base feed
rect  metal1 3.025 11.02 17.925 18.98
rect  metal1 {-3 + $rb + 0.13} 11.5 3.1 18.5
pin   in metal1 10 15

# vb: base feed to both capacitors' top plates
rect  metal1 -6.5  6.0   -3.13 19.98
stack 1 5    -6.5  6.0   -3.5  9.0
stack 5 6    -6.5  6.0   -3.5  9.0
rect  metal6 -9.5  6.0   -3.5  9.0
rect  metal6 {-8 - $cw / 2 - 5} {28 - $ch} {-8 - $cw / 2 + 5} {31.4 - $ch}
pin   vb metal1 -4.5 15

# int, vcc
rect  metal1 3.075 21.02 17.875 26.87
pin   int metal1 15 24
rect  metal1 8.02  {27 + $rc + 0.13} 9.98 {27 + $rc + 1.5}
pin   vcc metal1 9 {27 + $rc + 1.2}

# e: emitter to its ballast
rect  metal2 17.875 19.215 24.5 20.77
rect  metal1 22.52 19.3  24.48 20.73
stack 1 2    22.6  19.3  24.4  20.7

# vss
rect  metal1 22.52 13.5  24.48 {20.4 - $re - 0.07}
rect  metal1 22.52 13.5  27.0  14.43
stack 1 2    25.5  13.5  27.0  14.43
rect  metal2 21.575 9.215 27.0 10.77
rect  metal1 3.025 4.5   21.625 8.98
rect  metal1 3.025 4.5   29.42 5.5
stack 1 2    25.5  4.5   27.0  5.5
rect  metal2 25.5  -8.0  27.0  14.43
stack 2 5    25.5  -8.0  27.0  -5.0
rect  metal5 -8    -8.0  27.0  -5.0
pin   vss metal2 26.25 0

gds write build/layout/driver.gds

# ======================================================================== output stage
load output
set cb    [size out_cb w]
set cs    [size out_cs w]
set rsl   [size out_rs l]
set pitch [expr {$cb + 5}]
set edge  [expr {3 * $pitch + $cb + 3.7}]
set cin   [size out_cin w]
set ccas  [size out_ccas w]
set cvcc  [size out_cvcc w]
set cout  [size out_cout w]

# ---------------------------------------------------------------- four cells
# Each cell lies under its own top-base bypass capacitor: the ballast's
# ground end drops straight into the bottom plate, and the top base rises
# just past the plate's right edge to reach the top plate.
for {set k 0} {$k < 4} {incr k} {
    set x0 [expr {$pitch * $k}]
    place out_cb  $x0 0
    place out_q   {$x0 + 20.5} 14
    place out_q   {$x0 + 20.5} 21
    place out_re  {$x0 + 41.7} 10.6
    place out_rb  {$x0 + 41.7} 20.8
    place out_rs  {$x0 + 15}   33
    place out_cs  {$x0 + 18.4} 47
    place tap     {$x0 + 41.7} 7.9

    # m: bottom collector to top emitter
    stack 1 2    {$x0 + 19.7}   15.02  {$x0 + 37.95}  15.46
    rect  metal2 {$x0 + 19.575} 15.02  {$x0 + 38.075} 21.77

    # e: emitter to ballast, ballast into the bottom plate
    rect  metal2 {$x0 + 38.075} 13.215 {$x0 + 43.68}  14.77
    rect  metal1 {$x0 + 41.72}  14.17  {$x0 + 43.68}  14.77
    stack 1 2    {$x0 + 41.8}   14.17  {$x0 + 43.6}   14.77
    rect  metal1 {$x0 + 41.72}  8.5    {$x0 + 43.68}  10.53
    stack 1 5    {$x0 + 41.72}  8.5    {$x0 + 43.68}  10.2

    # vb
    rect  metal1 {$x0 + 19.525} 6.0    {$x0 + 38.125} 12.98

    # bt: top base to its resistor and to the top plate
    rect  metal1 {$x0 + 37.9}   19.3   {$x0 + 38.4}   19.98
    stack 1 3    {$x0 + 38.3}   18.0   {$x0 + $cb + 3.7} 19.98
    rect  metal1 {$x0 + 41.72}  19.3   {$x0 + 43.68}  20.73
    stack 1 5    {$x0 + $cb + 1.1} 18.0 {$x0 + $cb + 3.7} 21.1
    stack 5 6    {$x0 + $cb + 1.1} 18.0 {$x0 + $cb + 3.7} 21.1
    rect  metal6 {$x0 + $cb - 1.5} 18.0 {$x0 + $cb + 3.7} 21.1

    # vcas: base resistor to the bus
    rect  metal1 {$x0 + 41.72}  23.2   {$x0 + 43.68}  24.63
    stack 1 2    {$x0 + 41.8}   23.2   {$x0 + 43.6}   24.0

    # coll
    rect  metal1 {$x0 + 19.575} 22.02  {$x0 + 38.075} 27.0
    stack 1 3    {$x0 + 19.575} 25.5   {$x0 + 38.075} 27.0

    # sn: snubber resistor up to its capacitor
    rect  metal1 {$x0 + 15.02}  26.0   {$x0 + 15.98}  32.93
    rect  metal1 {$x0 + 15.02}  26.0   {$x0 + 19.7}   27.0
    stack 1 3    {$x0 + 15.02}  28.0   {$x0 + 15.98}  29.5
    rect  metal1 {$x0 + 15.02}  {33 + $rsl + 0.07} {$x0 + 15.98} 47.5
    stack 1 5    {$x0 + 14.2}   46.2   {$x0 + 16.8}   48.8
    stack 5 6    {$x0 + 14.2}   46.2   {$x0 + 16.8}   48.8
    rect  metal6 {$x0 + 14.2}   46.2   {$x0 + 19.9}   48.8

    # vss: snubber capacitor and the next cell's bypass plate
    rect  metal5 {$x0 + 18.4}   44.5   {$x0 + 18.4 + $cs} 47.0
    if {$k < 3} {
        rect metal5 {$x0 + $cb}  30     {$x0 + $pitch} 40
    }
}

# ---------------------------------------------------------------- buses
rect  metal1 -8     6.0    {3 * $pitch + 38.125} 7.5
rect  metal2 -2     23.2   {$edge + 20.3} 24.0
rect  metal3 0      25.5   {$edge}       29.5
pin   vb   metal1 10  6.75
pin   vcas metal2 10  23.6
pin   coll metal3 10  27.5
pin   vss  metal5 {$cb + 2.5} 35

# ---------------------------------------------------------------- input coupling
place out_cin {-2 - $cin} 0
stack 1 5    -8      6.0   -4     7.5
stack 1 5    {-6.5 - $cin} 12 {-3.9 - $cin} 14.6
stack 5 6    {-6.5 - $cin} 12 {-3.9 - $cin} 14.6
rect  metal6 {-6.5 - $cin} 12 {-1 - $cin}   14.6
pin   int  metal1 {-5.2 - $cin} 13.3

# ---------------------------------------------------------------- output coupling, collector decoupling
place out_cout {$edge + 1.8} -10
place out_cvcc {$edge + 2.3} {-8 + $cout}
rect  metal3 {$edge - 2.2} 25.5  {$edge + 0.4} {-5.6 + $cout}
stack 3 5    {$edge - 2.2} 25.5  {$edge + 0.4} 28.5
stack 5 6    {$edge - 2.2} 25.5  {$edge + 0.4} 28.5
rect  metal6 {$edge - 2.2} 25.5  {$edge + 3.3} 28.5
stack 3 5    {$edge - 2.2} {-8.2 + $cout} {$edge + 0.4} {-5.6 + $cout}
stack 5 6    {$edge - 2.2} {-8.2 + $cout} {$edge + 0.4} {-5.6 + $cout}
rect  metal6 {$edge - 2.2} {-8.2 + $cout} {$edge + 4.3} {-5.6 + $cout}
rect  metal5 {$edge + 39} -10.6 {$edge + 41} -10.0
pin   out  metal5 {$edge + 40} -10.3
rect  metal5 {$edge + 9} {-7.6 + $cout} {$edge + 11} {-7.0 + $cout}
pin   vcc  metal5 {$edge + 10} {-7.3 + $cout}

# ---------------------------------------------------------------- cascode bypass
place out_ccas {$edge + 23.8} {-7.8 + $cout}
rect  metal2 {$edge + 19.1} 23.2  {$edge + 20.3} {-2.4 + $cout}
stack 2 5    {$edge + 19.1} {-5.0 + $cout} {$edge + 21.7} {-2.4 + $cout}
stack 5 6    {$edge + 19.1} {-5.0 + $cout} {$edge + 21.7} {-2.4 + $cout}
rect  metal6 {$edge + 19.1} {-5.0 + $cout} {$edge + 25.3} {-2.4 + $cout}
stack 4 5    {$edge + 23.8} {-1 + $cout} {$edge + 26.8} {2 + $cout}
rect  metal4 {3 * $pitch + 40} {-1 + $cout} {$edge + 26.8} {2 + $cout}
rect  metal4 {3 * $pitch + 40} 40   {3 * $pitch + 43} {2 + $cout}
stack 4 5    {3 * $pitch + 40} 40   {3 * $pitch + 43} 43

gds write build/layout/output.gds

# ======================================================================== supply
load supply
set cf [size sup_cf w]
set cd [size sup_cd w]
set pf [expr {$cf + 2}]
set pd [expr {$cd + 2}]
set xd [expr {$cf + 3}]

# filter capacitors in a column, decoupling array beside it
for {set j 0} {$j < 4} {incr j} {
    place sup_cf 0 {$pf * $j}
    if {$j < 3} {
        rect metal5 10 {$pf * $j + $cf} 20 {$pf * ($j + 1)}
        rect metal6 30 {$pf * $j + $cf - 1} 40 {$pf * ($j + 1) + 1}
    }
}
for {set i 0} {$i < 4} {incr i} {
    for {set j 0} {$j < 3} {incr j} {
        set x [expr {$xd + $pd * $i}]
        set y [expr {$pd * $j}]
        place sup_cd $x $y
        if {$i < 3} {
            rect metal5 {$x + $cd}     {$y + 10}      {$x + $pd}     {$y + 20}
            rect metal6 {$x + $cd - 1} {$y + 40}      {$x + $pd + 1} {$y + 50}
        }
        if {$j < 2} {
            rect metal5 {$x + 10}      {$y + $cd}     {$x + 20}      {$y + $pd}
            rect metal6 {$x + 40}      {$y + $cd - 1} {$x + 50}      {$y + $pd + 1}
        }
    }
}
rect  metal5 {$cf} 10 {$xd} 20
pin   vss metal5 {$cf + 1.5} 15

# feed resistors below the array, vcc on Metal3 under them
place sup_rf 20  -8
place sup_rd 100 -8
foreach {x w} [list 20 [size sup_rf w] 100 [size sup_rd w]] {
    rect  metal1 {$x + 0.02} -9.5 {$x + $w - 0.02} -8.07
    stack 1 3    {$x + 0.02} -9.5 {$x + $w - 0.02} -8.07
    rect  metal1 {$x + 0.02} {-8 + [size sup_rd l] + 0.07} {$x + $w - 0.02} -1.2
    stack 1 5    {$x + 0.02} -3.8 {$x + $w - 0.02} -1.2
    stack 5 6    {$x + 0.02} -3.8 {$x + $w - 0.02} -1.2
    rect  metal6 {$x + 0.02} -3.8 {$x + $w - 0.02} 3
}
rect  metal3 15  -9.5  125  -8.07
pin   vcc  metal3 50 -8.8
pin   vccf metal4 22 -2.5

# substrate tie
place tap    28  -7
stack 1 5    28  -7    29   -6
rect  metal5 28  -7    29   0

gds write build/layout/supply.gds

# ======================================================================== core
load core
getcell output  child 0 0 parent 0um 0um
getcell bias    child 0 0 parent 3um -38um
getcell enclamp child 0 0 parent -20um -50um
getcell driver  child 0 0 parent -58um -11um
getcell supply  child 0 0 parent -130um 117um

# inner nets and ports are labelled on a small patch of their own metal
proc tag {name layer x y} {
    lassign [coords [list $x $y]] x y
    rect $layer [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    pin  $name $layer $x $y
}

# ---------------------------------------------------------------- signal path
# int: driver collector straight into the interstage capacitor
rect  metal1 -40.2  12     -33.9  14.6

# vb_out, vb_drv, vcas from the bias
stack 1 2    63.02  -33.3  63.98  -32.2
rect  metal2 63.02  -33.3  63.98  7.5
stack 1 2    63.02  6.0    63.98  7.5
stack 1 4    66.02  -31.3  66.98  -30.2
rect  metal4 -64.5  -31.3  66.98  -30.2
rect  metal4 -64.5  -31.3  -61.5  -2
rect  metal1 51.02  -7.4   56.98  -6.5
stack 1 2    51.5   -8.1   52.5   -6.5
rect  metal2 51.5   -8.1   52.5   24

# en_int: clamp to the switch gate
rect  metal2 -10.1  -41.4  -9     -39.5
rect  metal2 -10.1  -40.5  8.0    -39.5
rect  metal1 7.0    -40.6  8.0    -39.4
stack 1 2    7.0    -40.5  8.0    -39.5

# ---------------------------------------------------------------- supplies
# vcc: supply feed resistors, collector decoupling, enable clamp
rect  metal3 -115   107.5  210    108.93
rect  metal3 206    78     210    108.93
stack 3 5    206    78     210    82
rect  metal3 -20    -40.2  -18    108.93
rect  metal3 -20    -40.2  -13.1  -39.2
stack 1 3    -14.9  -40.2  -13.1  -39.2

# vccf: filter output to the driver load and the bias
rect  metal4 -109.98 17.93 -106.02 115.8
rect  metal4 -109.98 17.93 -48.02 19.3
stack 1 4    -49.98 17.93  -48.02 19.3
rect  metal4 -50    -26    -48    19.3
rect  metal4 -50    -26    59     -24.5
stack 1 4    55.02  -25.5  58     -24.7

# ---------------------------------------------------------------- ground star
# Driver, output cells, bias and supply each return on their own trunk and
# meet only on the vss pad.
rect  metal5 -90    95     -80    105
rect  metal5 -90    19     -82    95
rect  metal5 20     45     26     103
rect  metal5 -80    97     26     103
stack 3 4    27.5   -37.1  29.5   -36.07
rect  metal4 -45    -37.1  29.5   -36.07
stack 3 4    -45    -37.1  -43    -36.07
rect  metal3 -45    -37.1  -43    96.5
rect  metal3 -88    95     -43    96.5
stack 3 5    -88    95     -82    96.5
stack 1 4    -4.5   -51.2  -1.5   -49
rect  metal4 -4.5   -51.2  -1.5   -36.07
rect  metal5 -90    105    -82    117

# ---------------------------------------------------------------- labels
tag   vcc  metal3 -100   108.2
tag   vss  metal5 -85    100
tag   en   metal1 -19.5  -19.3
tag   iref metal2 21.4   -14
tag   in   metal1 -50    4
tag   coll metal3 100    27.5
tag   out  metal5 238.7  -10.3
tag   int    metal1 -45   13
tag   vb_out metal1 80    6.75
tag   vcas   metal2 100   23.6
tag   vb_drv metal1 -62.5 5
tag   en_int metal2 -2    -40
tag   vccf   metal4 -108  60
tag   xdriver_e metal2 -37 9.0
for {set k 0} {$k < 4} {incr k} {
    set x0 [expr {$pitch * $k}]
    set n  [expr {$k + 1}]
    tag xoutput_m$n  metal2 {$x0 + 29} 18.5
    tag xoutput_e$n  metal2 {$x0 + 40} 14.0
    tag xoutput_bt$n metal2 {$x0 + 40} 19.0
}
tag   xbias_refc metal2 12.4 -5
tag   xbias_eref metal2 3.9  5
tag   xbias_hc   metal2 40   -8.8
tag   xbias_bint metal1 20   -24.6
tag   xbias_csc  metal1 45   -11.5
tag   xbias_ecs  metal2 44   -16

gds write build/layout/core.gds

puts "core.tcl: wrote build/layout/core.gds"
quit -noprompt
