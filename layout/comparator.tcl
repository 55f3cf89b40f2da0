drc off
set top comparator
cellname create $top
load $top
box values 0 0 0 0
set span {}
source [file join [file dirname [info script]] common.tcl]

# the latch's nets on the right of its axis, for those of the left
set partner {latm latp latp latm xm xp xp xm a2p a2m a2m a2p latmb latpb latpb latmb outn outp outp outn}

proc right_net {net} {
    if {[dict exists $::partner $net]} {return [dict get $::partner $net]}
    return $net
}

# a row of the latch: units {left right source drain gate ?width?} from the
# axis outward, nets as on the left, each drawn again as its mirror image
# right of the axis with the partner nets. A shared tap column sits on the
# axis. A track runs from its net's vertical to the farthest finger on it,
# across the axis for a shared net, and on each side alone for a pair.
proc latch_row {y device w l pitch units below above} {
    global axis vertical lspan
    set w [expr {double($w)}]
    set l [expr {double($l)}]
    set bulk [expr {[string match *pfet* $device] ? "vdd" : "vss"}]
    lassign [row_tracks $y $w $below $above] yc tracks
    set a [expr {$l / 2 + 1.9}]
    tapcol $device $axis $yc $w [dict get $tracks $bulk]
    set reach {}
    set k 0
    foreach u $units {
        lassign $u left right s d g wu
        if {$wu eq ""} {set wu $w}
        set offset [expr {$a + $k * $pitch}]
        foreach net [list $s $d $g] at [list [expr {$offset + $l / 2 + 1.0}] [expr {$offset - $l / 2 - 1.0}] $offset] {
            dict lappend reach $net $at
        }
        set ys [dict get $tracks $s]
        set yd [dict get $tracks $d]
        set yg [dict get $tracks $g]
        set yb [dict get $tracks $bulk]
        unit $left $device [expr {$axis - $offset}] $yc $wu $l $ys $yd $yg $yb 1
        unit $right $device [expr {$axis + $offset}] $yc $wu $l $ys $yd $yg $yb -1
        incr k
    }
    if {$bulk eq "vdd"} {
        set edge [expr {2 * $a + ($k - 1) * $pitch + 0.65}]
        rect nwell [expr {$axis - $edge}] [expr {$yc - $w / 2 - 0.8}] [expr {$axis + $edge}] [expr {$yc + $w / 2 + 0.8}]
    }
    dict for {net yt} $tracks {
        set x [dict get $vertical $net]
        set offsets [list [expr {$axis - $x}]]
        if {[dict exists $reach $net]} {lappend offsets {*}[dict get $reach $net]}
        set near [tcl::mathfunc::min {*}$offsets]
        set far [tcl::mathfunc::max {*}$offsets]
        if {[right_net $net] eq $net} {
            hwire metal2 [expr {$axis - $far}] [expr {$axis + $far}] $yt 0.4
        } else {
            hwire metal2 [expr {$axis - $far}] [expr {$axis - $near}] $yt 0.4
            hwire metal2 [expr {$axis + $near}] [expr {$axis + $far}] $yt 0.4
        }
        stack $x $yt 2 3
        if {$x != $axis} {stack [expr {2 * $axis - $x}] $yt 2 3}
        dict lappend lspan $net $yt
    }
    return [expr {$yc + $w / 2 + 1.5 + [llength $above] + 1.0}]
}

# verticals
# supplies at the edges, each latch net near the fingers that it joins and
# its partner at the mirror place, eval and tail3 on the axis
set axis 28.2
set vertical {}
foreach net {vss vdd latm latp xm a2p latmb outn eval tail3} offset {26.0 27.2 1.5 2.5 7.5 6.0 11.0 15.0 0.0 0.0} {
    dict set vertical $net [expr {$axis - $offset}]
}

proc right_x {net} {
    return [expr {2 * $::axis - [dict get $::vertical [right_net $net]]}]
}

# preamplifiers
# pairs and loads ABBA between dummies, the tail mirror's diode between its
# two outputs, signal channel on the left and bias channel on the right
set x0 [expr {$axis - 17.55}]
set pch [dict create vss [dict get $vertical vss] vdd [dict get $vertical vdd] a2p [dict get $vertical a2p] a2m [right_x a2m]]
foreach net {inp inn a1m a1p} offset {19.05 20.25 21.45 22.65} {
    dict set pch $net [expr {$axis - $offset}]
}
foreach net {ib tail1 tail2} offset {19.5 20.7 21.9} {
    dict set pch $net [expr {$axis + $offset}]
}
set X {vss vss vss}
set PX {vdd vdd vdd}
set A {tail1 a1m inp}
set B {tail1 a1p inn}
set C {tail2 a2m a1p}
set D {tail2 a2p a1m}
set E {vss a1m a1m}
set F {vss a1p a1p}
set G {vss a2m a2m}
set H {vss a2p a2p}
set ytop [fingers pa $x0 2.0 [list \
    [list sky130_fd_pr__pfet_01v8_lvt 4 1 4.8 [list $PX $A $B $B $A $PX] {vdd tail1 a1m a1p} {inp inn}] \
    [list sky130_fd_pr__pfet_01v8_lvt 4 1 4.8 [list $PX $C $D $D $C $PX] {vdd tail2 a2m a2p} {a1p a1m}] \
    [list sky130_fd_pr__pfet_01v8 2 2 5.8 [list $PX {vdd tail1 ib} {vdd ib ib} {vdd tail2 ib} $PX] {vdd tail1 tail2} {ib}] \
    [list sky130_fd_pr__nfet_01v8 0.5 2 5.8 [list $X $E $F $F $E $X] {vss} {a1m a1p}] \
    [list sky130_fd_pr__nfet_01v8 0.5 2 5.8 [list $X $G $H $H $G $X] {vss} {a2m a2p}]] $pch]

# latch
set lspan {}
set yn [latch_row [expr {$ytop + 1.0}] sky130_fd_pr__nfet_01v8_lvt 2 0.5 4.4 \
    {{xm13 xm14 tail3 xm a2p} {xdl1 xdr1 vss vss vss}} {xm tail3 vss} {a2p}]
set yp [latch_row $yn sky130_fd_pr__nfet_01v8 1 0.15 4.0 \
    {{xm12a xm12b vss tail3 eval} {xm15 xm16 xm latm latp} {xm28 xm24 vss latmb latm 0.5} {xm30 xm26 vss outn latmb 0.5} \
     {xdl2 xdr2 vss vss vss}} {vss tail3 xm latm latmb outn} {eval latp}]
set y [latch_row $yp sky130_fd_pr__pfet_01v8 1 0.15 4.0 \
    {{xm17 xm18 vdd latm latp} {xm19 xm20 vdd latm eval} {xm21 xm22 vdd xm eval 0.5} {xm27 xm23 vdd latmb latm} \
     {xm29 xm25 vdd outn latmb} {xdl3 xdr3 vdd vdd vdd}} {vdd latm xm latmb outn} {latp eval}]

# latch verticals
dict for {net ys} $lspan {
    if {$net in {vss vdd}} continue
    set x [dict get $vertical $net]
    vwire metal3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.4
    if {$x != $axis} {vwire metal3 [expr {2 * $axis - $x}] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.4}
}

# cross-coupling jumpers between the rows
foreach net {latm latp} dy {1.0 2.2} {
    set yj [expr {$yp - 1.0 + $dy}]
    set x1 [dict get $vertical $net]
    set x2 [right_x $net]
    stack $x1 $yj 3 4
    stack $x2 $yj 3 4
    hwire metal4 $x1 $x2 $yj 0.4
}

# preamplifier outputs to the latch
foreach x [list [dict get $vertical a2p] [right_x a2m]] net {a2p a2m} {
    vwire metal3 $x [tcl::mathfunc::max {*}[dict get $span pa/$net]] [dict get $lspan a2p] 0.4
}

# supply buses under the cell
set x1 [dict get $vertical vdd]
set x2 [right_x vdd]
hwire metal4 $x1 $x2 -3.0 2.0
hwire metal5 $x1 $x2 -7.0 2.0
foreach net {vss vdd} yb {-3.0 -7.0} hi {4 5} {
    foreach x [list [dict get $vertical $net] [right_x $net]] {
        vwire metal3 $x $yb [tcl::mathfunc::max {*}[dict get $lspan $net]] 0.4
        stack $x $yb 3 $hi
    }
}

# ports, inputs at the bottom and eval at the top
foreach net {inp inn ib} {
    set x [dict get $pch $net]
    vwire metal3 $x -1.0 [tcl::mathfunc::min {*}[dict get $span pa/$net]] 0.4
    pin $net metal3 [expr {$x - 0.2}] -1.4 [expr {$x + 0.2}] -1.0
}
set ypin [expr {$y + 0.5}]
foreach net {eval outn outp} x [list $axis [dict get $vertical outn] [right_x outp]] {
    set from [expr {$net eq "outp" ? "outn" : $net}]
    vwire metal3 $x [tcl::mathfunc::max {*}[dict get $lspan $from]] $ypin 0.4
    pin $net metal3 [expr {$x - 0.2}] $ypin [expr {$x + 0.2}] [expr {$ypin + 0.4}]
}
pin vss metal4 0.0 -4.0 1.0 -2.0
pin vdd metal5 0.0 -8.0 1.6 -6.0

select top cell
gds write comparator.gds
quit -noprompt
