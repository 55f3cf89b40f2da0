drc off
set top bias
cellname create $top
load $top
box values 0 0 0 0
set span {}
source [file join [file dirname [info script]] common.tcl]

# an m1 point up to m4 and across to the channel vertical of its net
proc to_channel {prefix channel net x y} {
    stack $x $y 1 4
    set xc [dict get $channel $net]
    hwire metal4 $x $xc $y 0.6
    stack $xc $y 3 4
    dict lappend ::span $prefix/$net $y
}

# one net from a channel vertical to that of another group
proc link {net y} {
    global channel1 channel2
    set x1 [dict get $channel1 $net]
    set x2 [dict get $channel2 $net]
    stack $x1 $y 3 4
    stack $x2 $y 3 4
    hwire metal4 $x1 $x2 $y 0.6
    dict lappend ::span m/$net $y
    dict lappend ::span s/$net $y
}

set X {vss vss vss}
set PX {vdd vdd vdd}

# ng mirror, cascodes and the 1:8 pair
# every net has an m3 vertical in the channel left of the rows
set channel1 {}
set x 2.0
foreach net {vss vdd ib_ota1 ib_ota2 ib_comp vcm sense sr pg vcn ng o_ota1 n3 n5 \
        m4_1 m4_2 m4_3 m6_1 m6_2 m6_3 m10_1 m10_2 m10_3 m12_1 m12_2 m12_3 m14_1 m14_2 m14_3} {
    dict set channel1 $net $x
    set x [expr {$x + 1.2}]
}
set x0 38.0

# mirror stacks
# each unit is four fingers in series, one in each row from vss (level 3)
# up to its output (level 0). The order is mirrored about the centre except
# for one M4 and one M6 unit, which swap places in the two middle rows, so
# that every device has its centroid on the centre of the array.
set order {X M12 M10 M4 M6 M14 M10 M4 M6 M10 M14 M6 M4 M10 M12 X}
set sizes {}
set outputs {M4 n5 M6 n3 M10 o_ota1 M12 ib_ota2 M14 ib_comp}

proc level_row {level order} {
    global outputs sizes
    set units {}
    foreach device $order {
        if {$device eq "X"} {
            lappend units {vss vss vss}
            continue
        }
        set net [string tolower $device]
        set source [expr {$level == 3 ? "vss" : "${net}_[expr {$level + 1}]"}]
        set drain [expr {$level == 0 ? [dict get $outputs $device] : "${net}_$level"}]
        set size {}
        if {[dict exists $sizes $device]} {set size [dict get $sizes $device]}
        lappend units [list $source $drain ng {*}$size]
    }
    set below {vss}
    set above {}
    foreach {device output} $outputs {
        set net [string tolower $device]
        if {$level < 3} {lappend below ${net}_[expr {$level + 1}]}
        lappend above [expr {$level == 0 ? $output : "${net}_$level"}]
    }
    lappend above ng
    return [list sky130_fd_pr__nfet_01v8 2 20 23.8 $units $below $above]
}

set rows {}
foreach level {3 2 1 0} {
    lappend rows [level_row $level [expr {$level % 3 == 0 ? $order : [lreverse $order]}]]
}
set yarray [fingers m $x0 2.0 $rows $channel1]

# rb
# four 350 um sections of the bridge's n+ poly lying across the array,
# two dummies below and above them, chained at alternate ends
set rl 350.0
set rx [expr {$x0 + 190.0}]
set ry [expr {$yarray + 4.0}]
set rhead [expr {$rl / 2 + 1.5}]
for {set i 0} {$i < 8} {incr i} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_generic_po w 1 l $rl guard 0]
    load $top
    box values [format %.3fum $rx] [format %.3fum [expr {$ry + 2.0 * $i}]] [format %.3fum $rx] [format %.3fum [expr {$ry + 2.0 * $i}]]
    getcell $cell 90 child 0 0
    identify rb$i
    select clear
}
set ring_left [expr {$rx - $rl / 2 - 8.5}]
set ring_right [expr {$rx + $rl / 2 + 8.5}]
foreach i {0 1 6 7} {
    set y [expr {$ry + 2.0 * $i}]
    hwire metal1 [expr {$rx + $rhead}] $ring_right $y 0.4
    stack $ring_right $y 0 1
    hwire metal1 [expr {$rx - $rhead}] [dict get $channel1 vss] $y 0.4
    stack $ring_left $y 0 1
    stack [dict get $channel1 vss] $y 1 3
    dict lappend span m/vss $y
}
foreach {a b side} {2 3 1 3 4 -1 4 5 1} {
    vwire metal1 [expr {$rx + $side * $rhead}] [expr {$ry + 2.0 * $a}] [expr {$ry + 2.0 * $b}] 0.4
}
foreach i {2 5} net {sr vdd} {
    set y [expr {$ry + 2.0 * $i}]
    hwire metal1 [expr {$rx - $rhead}] [dict get $channel1 $net] $y 0.4
    stack [dict get $channel1 $net] $y 1 3
    dict lappend span m/$net $y
}
ptap_ring [expr {$ring_left - 0.4}] [expr {$ry - 4.0}] [expr {$ring_right + 0.4}] [expr {$ry + 18.0}] 0.8
set yupper [expr {$ry + 20.0}]

# cascodes and the 1:8 pair, M1 in the middle of M2's eight units
set units [list $X]
foreach c {9 3 5 9 5 3 9 3 5 9} {
    lappend units [dict get {3 {n5 pg vcn} 5 {n3 ng vcn} 9 {o_ota1 sense vcn}} $c]
}
lappend units $X
set pair [list $PX]
foreach c {2 2 2 2 1 2 2 2 2} {
    lappend pair [dict get {1 {vdd pg pg} 2 {sr ng pg}} $c]
}
lappend pair $PX
fingers m $x0 $yupper [list \
    [list sky130_fd_pr__nfet_01v8 2 4 7.8 $units {vss n5 n3 o_ota1} {pg ng sense vcn}] \
    [list sky130_fd_pr__pfet_01v8_lvt 20 4.2 8.0 $pair {vdd sr ng} {pg}]] $channel1

# sense resistor r3 right of the pair
set r3x [expr {$x0 + 104.0}]
set r3y [expr {$yupper + 2.5 + 29.4}]
set ends [hires r3s $r3x $r3y 50 A]
lassign [dict get $ends A] x1 y1 x2 y2
set ysense [expr {$yupper + 1.0}]
vwire metal1 $x1 $y1 $ysense 0.3
to_channel m $channel1 sense $x1 $ysense
set yib [expr {$r3y + 29.4 + 1.5}]
vwire metal1 $x2 $y2 $yib 0.3
to_channel m $channel1 ib_ota1 $x2 $yib

# start-up, vcn and the vcm replica
# a group of its own right of r3, away from the matched rows, with its
# own channel on its left
set channel2 {}
set x [expr {$r3x + 15.0}]
foreach net {vss vdd vcm pg ng vcn su rg rt vcs m17_1 m17_2 m17_3 m19_1 m19_2 m19_3} {
    dict set channel2 $net $x
    set x [expr {$x + 1.2}]
}
set x0s [expr {$x + 1.6}]
set rows [list \
    [list sky130_fd_pr__nfet_01v8 2 20 23.8 [list $X {vss m17_3 ng} {vss m19_3 ng} {vss vcs vcn 0.5} $X] \
        {vss} {m17_3 m19_3 vcs vcn ng}] \
    [list sky130_fd_pr__nfet_01v8 2 20 23.8 [list $X {m17_3 m17_2 ng} {m19_3 m19_2 ng} {vcs vcn vcn 0.5} $X] \
        {vss m17_3 m19_3 vcs} {m17_2 m19_2 vcn ng}] \
    [list sky130_fd_pr__nfet_01v8 2 20 23.8 [list $X {m17_2 m17_1 ng} {m19_2 m19_1 ng} $X] \
        {vss m17_2 m19_2} {m17_1 m19_1 ng}] \
    [list sky130_fd_pr__nfet_01v8 2 20 23.8 [list $X {m17_1 vcm ng} {m19_1 su ng} $X] \
        {vss m17_1 m19_1} {vcm su ng}] \
    [list sky130_fd_pr__nfet_01v8 4 0.5 4.4 [list $X {vss pg su} $X] {vss} {pg su}] \
    [list sky130_fd_pr__pfet_01v8 0.5 20 23.8 [list $PX {vdd su ng} $PX] {vdd su} {ng}] \
    [list sky130_fd_pr__pfet_01v8_lvt 7.5 4.2 8.0 [list $PX {vdd vcn pg} {vdd rg pg 1.25} {vdd rt rg 1.875 4} {rt vcm vcm 5} $PX] \
        {vdd vcn rt} {pg rg vcm}]]
fingers s $x0s [expr {$yupper + 2.0}] $rows $channel2

# r2, 32 segments of 75 um right of the group, its ends on m4 lanes under it
set r2x [expr {$x0s + 130.0}]
set r2y [expr {$yupper + 6.0 + 41.9}]
set ends [hires r2s $r2x $r2y 75 [string repeat A 32]]
lassign [dict get $ends A] x1 y1 x2 y2
foreach x [list $x1 $x2] y [list $y1 $y2] net {rg vcm} lane {2.5 4.0} {
    vwire metal1 $x $y [expr {$yupper + $lane}] 0.3
    to_channel s $channel2 $net $x [expr {$yupper + $lane}]
}

# resistor rings to vss
stack [expr {$r2x - 3.6}] [expr {$r2y - 30.0}] 0 1
to_channel s $channel2 vss [expr {$r2x - 3.6}] [expr {$r2y - 30.0}]
stack [expr {$r3x + 11.6}] [expr {$r3y - 20.0}] 0 1
to_channel s $channel2 vss [expr {$r3x + 11.6}] [expr {$r3y - 20.0}]

# the two groups joined above the pair, so that the group's supplies and
# vcm cross no matched row
set y [expr {$yupper + 43.5}]
foreach net {pg ng vcn vss vdd vcm} {
    link $net $y
    set y [expr {$y + 1.5}]
}

# supply buses under the cell, vss on m4 and vdd on m5
bottom_edge m $channel1 0.0 [expr {$x0 + 384.0}] {ib_ota1 ib_ota2 ib_comp vcm}
channel_verticals m $channel1
channel_verticals s $channel2

# sense is labelled so that the extracted netlist keeps the name the
# testbenches probe
box values [format %.3fum [dict get $channel1 sense]] [format %.3fum [expr {$ysense + 2.0}]] \
    [format %.3fum [dict get $channel1 sense]] [format %.3fum [expr {$ysense + 2.0}]]
label sense c metal3


select top cell
gds write bias.gds
quit -noprompt
