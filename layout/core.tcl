drc off
set top core
cellname create $top
load $top
box values 0 0 0 0
set span {}
source [file join [file dirname [info script]] common.tcl]

# supply drops from the bus to a group's m3 channel, and its clocked input
# from the bottom edge; end picks the track ends that face the bus
proc bottom_drops {channel group clock end} {
    global span
    foreach net {vss vdd} y {-3.0 -7.0} hi {4 5} {
        set x [dict get $channel $net]
        vwire metal3 $x $y [tcl::mathfunc::$end {*}[dict get $span $group/$net]] 0.4
        stack $x $y 3 $hi
    }
    set x [dict get $channel $clock]
    vwire metal3 $x -1.0 [tcl::mathfunc::$end {*}[dict get $span $group/$clock]] 0.4
    pin $clock metal3 [expr {$x - 0.2}] -1.4 [expr {$x + 0.2}] -1.0
}

# bridge resistors
# twenty 470 um sections and a centre dummy in one row, each resistor's five
# sections with its first moment on the centre, and two dummies at each end
set rpitch 2.0
set rx0 20.0
set ry 350.0
set rhead 236.5
set order ACBDDBACCD-BBAADCACDB
for {set i 0} {$i < 25} {incr i} {
    place rb$i sky130_fd_pr__res_generic_po [expr {$rx0 + $i * $rpitch}] $ry w 1 l 470 guard 0
}

# chains of five in position order, links alternating top and bottom. The
# link nodes carry the schematic's section names, which the testbenches read.
set chains {
    A 0 2 {dp sp1 sp2 sp3 sp4 ap}
    B 1 1 {xp op1 op2 op3 op4 outp}
    C 2 2 {dn sn1 sn2 sn3 sn4 an}
    D 3 1 {xn on1 on2 on3 on4 outn}
}
set ends {}
set dummies {0 1 12 23 24}
foreach {group g side nodes} $chains {
    set slots {}
    for {set p 0} {$p < 21} {incr p} {
        if {[string index $order $p] eq $group} {lappend slots [expr {$p + 2}]}
    }
    for {set n 0} {$n < 4} {incr n} {
        set x1 [expr {$rx0 + [lindex $slots $n] * $rpitch}]
        set x2 [expr {$rx0 + [lindex $slots [expr {$n + 1}]] * $rpitch}]
        set up [expr {($n % 2 == 0) == ($side == 2)}]
        if {$up} {
            set head [expr {$ry + $rhead}]
            set yt [expr {$ry + 238.5 + $g}]
        } else {
            set head [expr {$ry - $rhead}]
            set yt [expr {$ry - 238.5 - $g}]
        }
        vwire metal1 $x1 $head $yt 0.4
        vwire metal1 $x2 $head $yt 0.4
        hwire metal2 $x1 $x2 $yt 0.5
        stack $x1 $yt 1 2
        stack $x2 $yt 1 2
        box values [format %.3fum [expr {($x1 + $x2) / 2}]] [format %.3fum $yt] [format %.3fum [expr {($x1 + $x2) / 2}]] [format %.3fum $yt]
        label xbridge_[lindex $nodes [expr {$n + 1}]] c metal2
    }
    set first [expr {$side == 2 ? -1 : 1}]
    dict set ends [lindex $nodes 0] [list [lindex $slots 0] $first]
    dict set ends [lindex $nodes end] [list [lindex $slots end] [expr {-$first}]]
}

# dummies tied to the ring at both heads
set ring_bot [expr {$ry - 243.5}]
set ring_top [expr {$ry + 243.5}]
foreach i $dummies {
    set x [expr {$rx0 + $i * $rpitch}]
    vwire metal1 $x [expr {$ry + $rhead}] [expr {$ring_top - 0.4}] 0.4
    vwire metal1 $x [expr {$ry - $rhead}] [expr {$ring_bot + 0.4}] 0.4
    stack $x [expr {$ring_top - 0.4}] 0 1
    stack $x [expr {$ring_bot + 0.4}] 0 1
}
set ring_left [expr {$rx0 - 4.0}]
ptap_ring $ring_left [expr {$ring_bot - 0.4}] [expr {$rx0 + 24 * $rpitch + 4.0}] [expr {$ring_top + 0.4}] 0.8

# bridge capacitors
# C1 to C4 as four units each in a Latin square, so each has its centroid in
# the middle, inside a ring of dummies with both plates on vss
set cpy 20.0
set cy0 480.0
set channel {xp 78.0 xn 81.0 vss 84.0 ap 87.0 an 90.0}
cap_array cb 15.15 22.0 $cpy 104.0 $cy0 {{A B C D} {C D A B} {B A D C} {D C B A}} \
    {A {ap xp} B {xp vss} C {an xn} D {xn vss} X {vss vss}} \
    {ap -6.4 xp -3.2 vss 0.0 xn 3.2 an 6.4} $channel

# bridge resistor ends
set rows {dp 100.0 dn 98.0 outp 100.0 outn 98.0 xp 597.0 xn 599.0 ap 601.0 an 603.0}
set reach {dp 10.0 dn 13.0 outp 104.0 outn 105.2}
dict for {net end} $ends {
    lassign $end i dir
    set x [expr {$rx0 + $i * $rpitch}]
    set y [dict get $rows $net]
    vwire metal1 $x [expr {$ry + $dir * $rhead}] $y 0.4
    stack $x $y 1 2
    if {[dict exists $reach $net]} {
        hwire metal2 $x [dict get $reach $net] $y 0.4
    } else {
        set xc [dict get $channel $net]
        hwire metal2 $x $xc $y 0.4
        stack $xc $y 2 4
        vwire metal4 $xc $y [expr {$cy0 + $cpy - 7.0}] 1.4
    }
}

# integrating capacitors
# sixteen 27.4 um units a side, the two sides alternating in pairs along each
# row and swapped from row to row
set ciy0 430.0
set cipy 30.0
set cichannel {vgn 242.0 zp 239.0 vss 236.0 vgp 233.0 zn 230.0}
cap_array ci 27.4 31.0 $cipy 260.0 $ciy0 {{P N N P P N N P} {N P P N N P P N} {P N N P P N N P} {N P P N N P P N}} \
    {P {vgn zp} N {vgp zn} X {vss vss}} \
    {zp -8.0 vgn -4.0 vss 0.0 vgp 4.0 zn 8.0} $cichannel

# zero-cancelling resistors between two dummies
set zx 206.0
set zy 320.0
set zhead 86.5
for {set i 0} {$i < 4} {incr i} {
    place rz$i sky130_fd_pr__res_generic_po [expr {$zx + 4.0 * $i}] $zy w 2 l 170 guard 0
}
foreach x [list $zx [expr {$zx + 12.0}]] {
    foreach side {1 -1} {
        vwire metal1 $x [expr {$zy + $side * $zhead}] [expr {$zy + $side * 91.6}] 0.6
        stack $x [expr {$zy + $side * 91.6}] 0 1
    }
}
ptap_ring [expr {$zx - 4.0}] [expr {$zy - 92.4}] [expr {$zx + 16.0}] [expr {$zy + 92.4}] 0.8
foreach i {1 2} net {zp zn} y {416.0 414.0} {
    set x [expr {$zx + 4.0 * $i}]
    vwire metal1 $x [expr {$zy + $zhead}] $y 0.6
    stack $x $y 1 2
    hwire metal2 $x [dict get $cichannel $net] $y 0.4
    stack [dict get $cichannel $net] $y 2 4
    vwire metal4 [dict get $cichannel $net] $y [expr {$ciy0 + 2 * $cipy}] 1.4
}
foreach i {1 2} net {fbp fbn} y {222.0 217.0} {
    set x [expr {$zx + 4.0 * $i}]
    vwire metal1 $x [expr {$zy - $zhead}] $y 0.6
    stack $x $y 1 2
    hwire metal2 $x 226.0 $y 0.4
    pin $net metal2 225.6 [expr {$y - 0.2}] 226.0 [expr {$y + 0.2}]
}

# input common-mode resistors
# each 2000 um as twenty 100 um segments in series, the two interleaved ABBA
set vx0 110.0
set vy 355.0
set vends [hires rv $vx0 $vy 100 [string repeat ABBA 10]]
foreach group {A B} net {vgp vgn} y {294.0 296.0} {
    lassign [dict get $vends $group] x1 y1 x2 y2
    vwire metal1 $x1 $y1 292.0 0.3
    stack $x1 292.0 1 2
    vwire metal1 $x2 $y2 $y 0.3
    stack $x2 $y 1 2
    set xc [dict get $cichannel $net]
    hwire metal2 $x2 $xc $y 0.4
    stack $xc $y 2 4
    vwire metal4 $xc $y [expr {$ciy0 + 2 * $cipy}] 1.4
}
hwire metal2 [expr {$vx0 + 6.0}] [expr {$vx0 - 4.0}] 292.0 0.4
pin vcm metal2 [expr {$vx0 - 4.4}] 291.8 [expr {$vx0 - 4.0}] 292.2

# supply buses under the cell, vss on m4 and vdd on m5
set xmax 560.0
hwire metal4 0.0 $xmax -3.0 2.0
hwire metal5 0.0 $xmax -7.0 2.0

# bridge drivers
# the output stages are split into the schematic's fingers
set dch {dp 10.0 dn 13.0 drive 16.0 drive_b 17.2 drive_d 18.4 vdd 19.6 vss 20.8}
set X {vss vss vss}
set PX {vdd vdd vdd}
fingers md 24.0 2.0 [list \
    [list sky130_fd_pr__nfet_01v8 5 0.15 4.0 [list $X {vss drive_b drive 0.5} {vss drive_d drive_b 0.5} \
        {vss dp drive_b} {vss dn drive_d} $X] {vss dp dn drive_b drive_d} {drive drive_b drive_d}] \
    [list sky130_fd_pr__pfet_01v8 6 0.15 4.0 [list $PX {vdd drive_b drive 1} {vdd drive_d drive_b 1} \
        {vdd dp drive_b} {vdd dp drive_b} {vdd dn drive_d} {vdd dn drive_d} $PX] {vdd dp dn drive_b drive_d} {drive drive_b drive_d}]] $dch
foreach net {dp dn} {
    set y [dict get $rows $net]
    vwire metal3 [dict get $dch $net] [tcl::mathfunc::min {*}[dict get $span md/$net]] $y 0.4
    stack [dict get $dch $net] $y 2 3
}
vwire metal3 [dict get $dch drive] -1.0 [tcl::mathfunc::min {*}[dict get $span md/drive]] 0.4
vwire metal3 [dict get $dch vss] -3.0 [tcl::mathfunc::min {*}[dict get $span md/vss]] 0.4
stack [dict get $dch vss] -3.0 3 4
vwire metal3 [dict get $dch vdd] -7.0 [tcl::mathfunc::min {*}[dict get $span md/vdd]] 0.4
stack [dict get $dch vdd] -7.0 3 5

# demodulator
# drivers in the two lower rows and switches above. Gate tracks run to the
# channel on the right and signal tracks to the left, so no clocked line
# crosses a signal, and a vss track lies between each row's gate tracks and
# the signal tracks of the row above.
set mch {inp 104.0 inn 105.2 outp 106.4 outn 107.6 vss 108.8 vdd 110.0 \
    dem 196.0 dem_i 197.2 dem_d 198.4 dem_b 199.6 dem_m 200.8}
set N9 {inp outp dem_d}
set N11 {inn outn dem_d}
set N13 {inp outn dem_b}
set N15 {inn outp dem_b}
set P10 {inp outp dem_b}
set P12 {inn outn dem_b}
set P14 {inp outn dem_d}
set P16 {inn outp dem_d}
set nsw [list $X]
foreach k {9 11 13 15 15 13 11 9 9 11 13 15 15 13 11 9} {lappend nsw [set N$k]}
lappend nsw $X
set psw1 [list $PX]
set psw2 [list $PX]
foreach k {10 12 14 16 16 14 12 10 10 12 14 16 16 14 12 10} {lappend psw1 [set P$k]}
foreach k {16 14 12 10 10 12 14 16 16 14 12 10 10 12 14 16} {lappend psw2 [set P$k]}
lappend psw1 $PX
lappend psw2 $PX
fingers mm 112.0 2.0 [list \
    [list sky130_fd_pr__nfet_01v8 4 0.15 4.0 [list $X {vss dem_i dem 2} {vss dem_d dem_i} {vss dem_d dem_i} \
        {vss dem_b dem_m} {vss dem_b dem_m} {dem_m dem vdd 1.5} $X] {vss dem_d dem_b} {dem dem_i dem_m vdd}] \
    [list sky130_fd_pr__pfet_01v8 8 0.18 4.0 [list $PX {vdd dem_i dem 4} {vdd dem_d dem_i} {vdd dem_d dem_i} \
        {vdd dem_b dem_m} {vdd dem_b dem_m} {dem dem_m vss 3} $PX] {vdd dem_d dem_b} {dem dem_i dem_m vss}] \
    [list sky130_fd_pr__nfet_01v8_lvt 8 0.15 4.0 $nsw {vss inp inn outp outn} {dem_d dem_b vss}] \
    [list sky130_fd_pr__pfet_01v8_lvt 8 0.35 4.2 $psw1 {vdd inp inn outp outn} {dem_b dem_d vss}] \
    [list sky130_fd_pr__pfet_01v8_lvt 8 0.35 4.2 $psw2 {vdd inp inn outp outn} {dem_b dem_d vss}]] $mch

# demodulator to the bridge, the integrating capacitors and the supplies
foreach net {inp inn} y {100.0 98.0} {
    set x [dict get $mch $net]
    vwire metal3 $x [tcl::mathfunc::min {*}[dict get $span mm/$net]] $y 0.4
    stack $x $y 2 3
}
foreach net {outp outn} y {104.0 102.0} to {vgp vgn} {
    set x [dict get $mch $net]
    vwire metal3 $x [tcl::mathfunc::min {*}[dict get $span mm/$net]] $y 0.4
    stack $x $y 3 4
    set xc [dict get $cichannel $to]
    hwire metal4 $x $xc $y 1.0
    vwire metal4 $xc $y 300.0 1.4
}
bottom_drops $mch mm dem max

# first OTA
# nmos loads at the bottom up to the cmfb pair, every net on an m3 vertical
# in the channel on the left
set och {}
set j 0
foreach net {vss vdd ib tail vbc cmtail outn outp inp inn xn xp vbn cma cmb cms cmr fbp fbn} {
    dict set och $net [expr {248.0 + 1.2 * $j}]
    incr j
}
set A {vss xn vbn}
set B {vss xp vbn}
set C {vss xn cmb}
set D {vss xp cmb}
set V {vss vbn vbn}
set E {vss cma cma}
set F {vss cmb cmb}
set rowsets {}
foreach pat {ABBAABBA CDDCCDDC BAABBAAB ABBAABBA DCCDDCCD EABVXBAF} {
    set units [list $X]
    foreach c [split $pat ""] {lappend units [set $c]}
    lappend units $X
    lappend rowsets [list sky130_fd_pr__nfet_01v8 4 20 23.8 $units {vss xn xp} {vbn cmb cma}]
}
set units [list $X]
foreach c [split PQQPPQQPQPPQQPPQ ""] {
    lappend units [expr {$c eq "P" ? {xn outn vbc} : {xp outp vbc}}]
}
lappend units $X
lappend rowsets [list sky130_fd_pr__nfet_01v8_lvt 5 1 4.8 $units {vss xn xp} {vbc outn outp}]
set A {tail outn inp}
set B {tail outp inn}
foreach pat {ABBAABBAABBA BAABBAABBAAB} {
    set units [list $PX]
    foreach c [split $pat ""] {lappend units [set $c]}
    lappend units $PX
    lappend rowsets [list sky130_fd_pr__pfet_01v8_lvt 20 4.2 8.0 $units {vdd tail outn outp} {inp inn}]
}
set T {vdd tail ib}
set I {vdd ib ib}
set V {vdd vbc ib}
set C {vdd cmtail ib}
foreach pat {TTTTTTTTTT TTTTICTTTT TTTTVITTTT TTTTTTTTTT} {
    set units [list $PX]
    foreach c [split $pat ""] {lappend units [set $c]}
    lappend units $PX
    lappend rowsets [list sky130_fd_pr__pfet_01v8_lvt 10 5 8.8 $units {vdd tail vbc cmtail} {ib}]
}
lappend rowsets [list sky130_fd_pr__pfet_01v8_lvt 4 2 5.8 [list $PX {cmtail cma cms} {cmtail cmb cmr} \
    {cmtail cmb cmr} {cmtail cma cms} $PX] {vdd cmtail cma cmb} {cms cmr}]
set otop [fingers mo 272.0 2.0 $rowsets $och]

# cmfb resistors, R1 R2 R4 R5 interleaved around R3 and R6 beside them
set yr [expr {$otop + 73.0}]
set rends [hires ro 272.0 $yr 100 "[string repeat ABCDDCBA 5]E[string repeat ABCDDCBA 5]"]
set rnets {A {cms fbp} B {cms fbn} C {vss cms} D {cmr vdd} E {vbn vbc} F {vss cmr}}
dict set rends F [dict get [hires r6 454.0 $yr 94.1 [string repeat F 10]] F]
set k 0
dict for {letter end} $rends {
    lassign $end x1 y1 x2 y2
    foreach x [list $x1 $x2] yh [list $y1 $y2] net [dict get $rnets $letter] {
        set yt [expr {$yh > $yr ? $yr + 60.0 : $yr - 60.0 - $k}]
        incr k
        vwire metal1 $x $yh $yt 0.3
        stack $x $yt 1 2
        set xc [dict get $och $net]
        hwire metal2 $xc $x $yt 0.4
        stack $xc $yt 2 3
        dict lappend span mo/$net $yt
    }
}

# cmfb capacitors beside the resistors
cap_array cm 10 14.0 13.0 510.0 [expr {$yr - 20.0}] {{A B B A} {B A A B}} {A {cms fbp} B {cms fbn} X {vss vss}} \
    {vss -4.8 cms -1.6 fbp 1.6 fbn 4.8} {cms 488.0 fbp 491.0 fbn 494.0 vss 497.0}
foreach net {cms fbp fbn vss} y {-36.0 -34.0 -32.0 -30.0} {
    set y [expr {$yr + $y}]
    set x [dict get {cms 488.0 fbp 491.0 fbn 494.0 vss 497.0} $net]
    vwire metal4 $x $y [expr {$yr - 2.0}] 1.4
    stack $x $y 2 4
    hwire metal2 [dict get $och $net] $x $y 0.4
    stack [dict get $och $net] $y 2 3
    dict lappend span mo/$net $y
}

# channel verticals over their whole reach
dict for {key ys} $span {
    if {[string match mo/* $key]} {
        vwire metal3 [dict get $och [string range $key 3 end]] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.4
    }
}

# OTA inputs from the integrating capacitors' verticals, feedback from rz
foreach net {inp inn} from {vgp vgn} y {200.0 195.0} {
    set x [dict get $cichannel $from]
    stack $x $y 4 5
    hwire metal5 $x [dict get $och $net] $y 1.6
    stack [dict get $och $net] $y 3 5
    vwire metal3 [dict get $och $net] $y [tcl::mathfunc::max {*}[dict get $span mo/$net]] 0.4
}
foreach net {fbp fbn} y {222.0 217.0} {
    stack 226.0 $y 2 5
    hwire metal5 226.0 [dict get $och $net] $y 1.6
    stack [dict get $och $net] $y 3 5
    vwire metal3 [dict get $och $net] $y [tcl::mathfunc::min {*}[dict get $span mo/$net]] 0.4
}
foreach net {vss vdd} y {-3.0 -7.0} hi {4 5} {
    set x [dict get $och $net]
    vwire metal3 $x $y [tcl::mathfunc::min {*}[dict get $span mo/$net]] 0.4
    stack $x $y 3 $hi
}
set x [dict get $och ib]
set y [tcl::mathfunc::min {*}[dict get $span mo/ib]]
pin ib_ota1 metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$y + 0.8}]

# reset switches between the demodulator and the OTA
set rch {outp 206.0 outn 207.2 vgp 208.4 vgn 209.6 vss 210.8 vdd 212.0 reset 237.0 reset_b 238.2}
fingers ms 214.0 2.0 [list \
    [list sky130_fd_pr__nfet_01v8 1 0.15 4.0 [list $X {vss reset_b reset 0.5} $X] {vss} {reset reset_b vss}] \
    [list sky130_fd_pr__pfet_01v8 2 0.15 4.0 [list $PX {vdd reset_b reset 1} $PX] {vdd} {reset reset_b}] \
    [list sky130_fd_pr__nfet_01v8_lvt 4 0.15 4.0 [list $X {outp outn reset} {vgp vgn reset} $X] \
        {vss outp outn vgp vgn} {reset vss}] \
    [list sky130_fd_pr__pfet_01v8_lvt 8 0.35 4.2 [list $PX {outp outn reset_b} {vgp vgn reset_b} $PX] \
        {vdd outp outn vgp vgn} {reset_b}]] $rch
foreach net {vgp vgn} y {104.0 102.0} {
    set x [dict get $rch $net]
    vwire metal3 $x [tcl::mathfunc::min {*}[dict get $span ms/$net]] $y 0.4
    stack $x $y 3 4
}
foreach net {outp outn} y {45.0 47.0} {
    set x [dict get $rch $net]
    vwire metal3 $x [tcl::mathfunc::min {*}[dict get $span ms/$net]] $y 0.4
    stack $x $y 3 4
    set xo [dict get $och $net]
    hwire metal4 $x $xo $y 1.0
    stack $xo $y 3 4
    vwire metal3 $xo $y [tcl::mathfunc::min {*}[dict get $span mo/$net]] 0.4
    pin $net metal3 [expr {$xo - 0.2}] [expr {$y + 1.0}] [expr {$xo + 0.2}] [expr {$y + 1.8}]
}
bottom_drops $rch ms reset min

# vss spine from the bus to the resistor ring and the capacitor arrays
set xv 4.0
vwire metal4 $xv -3.0 606.0 1.4
stack [expr {$ring_left + 0.4}] $ry 0 2
hwire metal2 [expr {$ring_left + 0.4}] $xv $ry 0.4
stack $xv $ry 2 4
hwire metal4 $xv [dict get $cichannel vss] 606.0 1.4
vwire metal4 [dict get $channel vss] 606.0 [expr {$cy0 - 7.0}] 1.4
vwire metal4 [dict get $cichannel vss] 606.0 [expr {$ciy0 + 5 * $cipy}] 1.4

pin drive metal3 [expr {[dict get $dch drive] - 0.2}] -1.4 [expr {[dict get $dch drive] + 0.2}] -1.0
pin vss metal4 0.0 -4.0 1.0 -2.0
pin vdd metal5 0.0 -8.0 1.6 -6.0

select top cell
gds write core.gds
quit -noprompt
