drc off
set top integrator2
cellname create $top
load $top
box values 0 0 0 0
set span {}
source [file join [file dirname [info script]] common.tcl]

# transistors
# reset inverter and switches at the bottom, the OTA above. Every net has
# an m3 vertical in the channel on the left, except reset and reset_b,
# which have their own channel right of the switches, and cms, which stands
# right of the rows next to its resistors. The loop nodes come first, next
# to C2, and no p net runs beside its n twin.
set och {}
set j 0
foreach net {vgn cp vss cn vgp outp vdd outn tail drvp ib drvn cmc cmd cmtail} {
    dict set och $net [expr {2.0 + 1.5 * $j}]
    incr j
}
set x0 28.0
dict set och reset [expr {$x0 + 20.0}]
dict set och reset_b [expr {$x0 + 21.2}]
dict set och cms [expr {$x0 + 84.0}]
set X {vss vss vss}
set PX {vdd vdd vdd}
set rows [list \
    [list sky130_fd_pr__nfet_01v8 1 0.15 4.0 [list $X {vss reset_b reset 0.5} $X] {vss} {reset reset_b}] \
    [list sky130_fd_pr__pfet_01v8 2 0.15 4.0 [list $PX {vdd reset_b reset 1} $PX] {vdd} {reset reset_b vss}] \
    [list sky130_fd_pr__nfet_01v8 1 0.15 4.0 [list $X {cp vgn reset} {cn vgp reset} $X] {vgn cp cn vgp} {reset vss}] \
    [list sky130_fd_pr__pfet_01v8 2 0.15 4.0 [list $PX {cp vgn reset_b} {cn vgp reset_b} $PX] {vgn cp cn vgp} {reset_b vdd}]]

# first-stage loads with the cmfb mirror, each split in two and centred
set A {vss drvp cmc}
set B {vss drvn cmc}
set C {vss cmc cmc}
set D {vss cmd cmd}
lappend rows [list sky130_fd_pr__nfet_01v8 1 4 7.8 [list $X $C $A $B $D $D $B $A $C $X] {drvp vss drvn} {cmc cmd}]
lappend rows [list sky130_fd_pr__nfet_01v8 6 1 4.8 [list $X {vss outp drvp} {vss outn drvn} $X] {outp vss outn} {drvp drvn}]

# input pair in its own well on tail, split in two ABBA
set T {tail tail tail}
lappend rows [list sky130_fd_pr__pfet_01v8_lvt 5 1 4.8 [list $T {tail drvp vgp} {tail drvn vgn} {tail drvn vgn} {tail drvp vgp} $T] \
    {drvp tail drvn} {vgp vgn} tail]

# cmfb pair in its own well on cmtail, the reference between the two halves
set Q {cmtail cmtail cmtail}
set R {cmtail cmc cms}
lappend rows [list sky130_fd_pr__pfet_01v8_lvt 2 1 4.8 [list $Q $R {cmtail cmd vgp} {cmtail cmd vgn} $R $Q] \
    {cmtail cmc cmd} {vgp cms vgn} cmtail]

# current sources, the outputs in the middle
set units [list $PX]
foreach c {C I T P N P N N P T I C} {
    lappend units [dict get {C {vdd cmtail ib} I {vdd ib ib} T {vdd tail ib} P {vdd outp ib} N {vdd outn ib}} $c]
}
lappend units $PX
lappend rows [list sky130_fd_pr__pfet_01v8_lvt 4 2 5.8 $units {outp vdd outn tail cmtail} {ib}]
set rtop [fingers o $x0 2.0 $rows $och]

# integrating capacitors
# C2n under C2p left of the channel, between two dummy strips, every plate
# on its own short wire to the channel. Interleaved units would run each
# side's tracks over the other's plates, and the loop cannot take that
# capacitance on the virtual grounds.
set cx -28.0
foreach name {c2n c2p} y {32.0 80.0} plate {vgp vgn} bottom {cn cp} {
    place $name sky130_fd_pr__cap_mim_m3_1 $cx $y w 44.7 l 44.7
    set yt [expr {$y + 12.0}]
    stack [expr {$cx + 19.0}] $yt 4 5
    hwire metal5 [expr {$cx + 19.0}] [dict get $och $plate] $yt 1.6
    stack [dict get $och $plate] $yt 3 5
    dict lappend span o/$plate $yt
    set yb [expr {$y - 12.0}]
    hwire metal4 [expr {$cx + 22.9}] [dict get $och $bottom] $yb 1.0
    stack [dict get $och $bottom] $yb 3 4
    dict lappend span o/$bottom $yb
}
foreach name {c2d0 c2d1} y {3.35 108.65} {
    place $name sky130_fd_pr__cap_mim_m3_1 $cx $y w 44.7 l 6
    rect metal4 [expr {$cx + 21.0}] [expr {$y - 1.0}] [expr {$cx + 23.2}] [expr {$y + 1.0}]
    hwire metal4 [expr {$cx + 22.9}] [dict get $och vss] $y 1.0
    stack [dict get $och vss] $y 3 4
    dict lappend span o/vss $y
}

# lanes above the rows and the OTA capacitors
# one m2 lane a net joins the channel, the resistor ends and the capacitor
# channels, in an order that keeps each p net away from its n twin
set fy 8.0
set cy 57.0
set ctop [expr {$cy + 2 * 18.0 + 7.7}]
set lane {}
set j 0
foreach net {outp drvp zn cms fbp outn drvn zp fbn inp inn vgn cp vss cn vgp} {
    dict set lane $net [expr {max($rtop, $ctop) + 3.0 + 1.5 * $j}]
    incr j
}
set reach {}
foreach net {outp outn drvp drvn cms vgn cp vss cn vgp} {
    set y [dict get $lane $net]
    stack [dict get $och $net] $y 2 3
    dict lappend span o/$net $y
    dict lappend reach $net [dict get $och $net]
}

# an end of a resistor chain down to its lane
proc drop {net x y} {
    global lane reach
    vwire metal1 $x $y [dict get $lane $net] 0.3
    stack $x [dict get $lane $net] 1 2
    dict lappend reach $net $x
}

# a capacitor channel vertical, from a y on it up or down to its lane
proc riser {net x y} {
    global lane reach
    vwire metal4 $x $y [dict get $lane $net] 1.4
    stack $x [dict get $lane $net] 2 4
    dict lappend reach $net $x
}

# OTA capacitors right of the rows, each pair in a ring of dummies, Cc
# above the cmfb bypass
set cch {}
set j 0
foreach net {zp outp zn outn cms fbp fbn vss} {
    dict set cch $net [expr {$x0 + 87.0 + 3.0 * $j}]
    incr j
}
set xc [expr {[dict get $cch vss] + 12.0}]

# miller and common-mode capacitors
cap_array cf 13 17.0 16.0 $xc $fy {{A B}} {A {cms fbp} B {cms fbn} X {vss vss}} \
    {vss -4.8 cms -1.6 fbp 1.6 fbn 4.8} $cch
cap_array cc 15 19.0 18.0 $xc $cy {{A B}} {A {zp outp} B {zn outn} X {vss vss}} \
    {zp -6.4 outp -3.2 vss 0.0 outn 3.2 zn 6.4} $cch
riser vss [dict get $cch vss] -3.0
foreach {net offset} {cms -1.6 fbp 1.6 fbn 4.8} {
    riser $net [dict get $cch $net] [expr {$fy + 16.0 + $offset}]
}
foreach {net offset} {zp -6.4 outp -3.2 outn 3.2 zn 6.4} {
    riser $net [dict get $cch $net] [expr {$cy + 18.0 + $offset}]
}

# resistors
# the rings share one bottom edge above the lanes, and reach vss through
# the corner of each
set ring_bottom [expr {[dict get $lane vgp] + 1.5}]
proc ring_tap {x} {
    global ring_bottom lane reach
    stack $x [expr {$ring_bottom + 0.4}] 0 1
    vwire metal1 $x [expr {$ring_bottom + 0.4}] [dict get $lane vss] 0.3
    stack $x [dict get $lane vss] 1 2
    dict lappend reach vss $x
}

# input resistors R2 and feedforward resistors Rff, ten 100 um segments
# each, all four interleaved ABCDDCBA, the loop nodes at the left end
set xi [expr {$x0 + 4.0}]
set ends [hires ri $xi [expr {$ring_bottom + 57.4}] 100 [string repeat ABCDDCBA 5]]
ring_tap [expr {$xi - 3.6}]
foreach group {A B C D} first {vgp vgn cp cn} last {inp inn fbp fbn} {
    lassign [dict get $ends $group] x1 y1 x2 y2
    drop $first $x1 $y1
    drop $last $x2 $y2
}

# zero resistors R1 and R2, four 75 um segments each
set xz [expr {$xi + 102.0}]
set ends [hires rz $xz [expr {$ring_bottom + 42.9}] 75 ABBAABBA]
ring_tap [expr {$xz - 3.6}]
foreach group {A B} first {drvp drvn} last {zp zn} {
    lassign [dict get $ends $group] x1 y1 x2 y2
    drop $first $x1 $y1
    drop $last $x2 $y2
}

# cmfb sense resistors R3 and R4, twenty 100 um segments each, ABBA
set xs [expr {$xz + 34.0}]
set ends [hires rs $xs [expr {$ring_bottom + 55.4}] 100 [string repeat ABBA 10]]
ring_tap [expr {$xs - 3.6}]
foreach group {A B} first {fbp fbn} {
    lassign [dict get $ends $group] x1 y1 x2 y2
    drop $first $x1 $y1
    drop cms $x2 $y2
}

# the lanes over their whole reach, the input and feedforward ports at
# their east ends
dict for {net points} $reach {
    set x1 [tcl::mathfunc::min {*}$points]
    set x2 [tcl::mathfunc::max {*}$points]
    set y [dict get $lane $net]
    if {$net in {inp inn fbp fbn}} {
        set x2 [expr {$x2 + 2.0}]
        pin $net metal2 [expr {$x2 - 0.4}] [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    }
    hwire metal2 $x1 $x2 $y 0.4
}
foreach net {vgp vgn cp cn} {
    box values [format %.3fum [dict get $och $net]] [format %.3fum [dict get $lane $net]] \
        [format %.3fum [dict get $och $net]] [format %.3fum [dict get $lane $net]]
    label $net c metal2
}

# supply buses under the cell, vss on m4 and vdd on m5
set xleft [expr {$cx - 24.0}]
set xright [expr {$xs + 94.0}]
bottom_edge o $och $xleft $xright {outp outn ib reset}
channel_verticals o $och

select top cell
gds write integrator2.gds
quit -noprompt
