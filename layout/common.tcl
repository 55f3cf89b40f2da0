# drawing procedures shared by the block scripts; each script sets top to its
# own cell's name before it places a device
set fingers_drawn 0

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# vias from metal lo to metal hi (0 is li) with their pads
proc stack {x y lo hi} {
    set cut {mcon via1 via2 via3 via4}
    set metal {locali metal1 metal2 metal3 metal4 metal5}
    for {set k $lo} {$k < $hi} {incr k} {
        if {$k == 4} {set pl 0.7; set pu 0.8} else {set pl 0.3; set pu 0.3}
        if {$k == 3 && $hi > 4} {set pu 0.7}
        rect [lindex $metal $k] [expr {$x - $pl}] [expr {$y - $pl}] [expr {$x + $pl}] [expr {$y + $pl}]
        rect [lindex $metal [expr {$k + 1}]] [expr {$x - $pu}] [expr {$y - $pu}] [expr {$x + $pu}] [expr {$y + $pu}]
    }
    for {set k $lo} {$k < $hi} {incr k} {
        set c [expr {$k == 4 ? 0.6 : 0.2}]
        rect [lindex $cut $k] [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
    }
}

# a kit device centred on x y
proc place {name device x y args} {
    set cell [magic::gencell_makecell sky130::$device {*}$args]
    load $::top
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell child 0 0
    identify $name
    select clear
}

# one finger with a tap column on its left. Source and drain leave through li
# to m1 verticals and the gate through the pad that faces its track, each
# ending in a via on the m2 track of its net. dir -1 draws its mirror image,
# with the tap column and the source on the right.
proc unit {name device x y w l ys yd yg yb {dir 1}} {
    set w [expr {double($w)}]
    set l [expr {double($l)}]
    place $name $device $x $y w $w l $l nf 1 guard 0
    set a [expr {$l / 2 + 0.145}]
    set h [expr {max(0.3, $w - 0.6) / 2}]
    foreach sign [list [expr {-$dir}] $dir] ye [list $ys $yd] {
        set xe [expr {$x + $sign * ($l / 2 + 1.0)}]
        set xi [expr {$x + $sign * $a}]
        rect locali [expr {min($xe + 0.2 * $sign, $xi - 0.085 * $sign)}] [expr {$y - $h}] [expr {max($xe + 0.2 * $sign, $xi - 0.085 * $sign)}] [expr {$y + $h}]
        rect metal1 [expr {$xe - 0.2}] [expr {$y - $h}] [expr {$xe + 0.2}] [expr {$y + $h}]
        rect mcon [expr {$xe - 0.1}] [expr {$y - $h + 0.05}] [expr {$xe + 0.1}] [expr {$y + $h - 0.05}]
        vwire metal1 $xe $y $ye 0.4
        stack $xe $ye 1 2
    }
    set gw [expr {max($l, 0.29) / 2}]
    set top [expr {$y + $w / 2 + 0.22}]
    set bot [expr {$y - $w / 2 - 0.22}]
    rect metal1 [expr {$x - $gw}] $top [expr {$x + $gw}] [expr {$top + 0.4}]
    rect metal1 [expr {$x - $gw}] [expr {$bot - 0.4}] [expr {$x + $gw}] $bot
    vwire metal1 $x [expr {$yg > $y ? $top + 0.2 : $bot - 0.2}] $yg 0.4
    stack $x $yg 1 2
    tapcol $device [expr {$x - $dir * ($l / 2 + 1.9)}] $y $w $yb
}

proc tapcol {device x y w yb} {
    set w [expr {double($w)}]
    if {[string match *pfet* $device]} {
        set diff nsubdiff; set cont nsc
    } else {
        set diff psubdiff; set cont psc
    }
    set t [expr {max(0.5, $w / 2)}]
    rect $diff [expr {$x - 0.25}] [expr {$y - $t}] [expr {$x + 0.25}] [expr {$y + $t}]
    rect locali [expr {$x - 0.2}] [expr {$y - $t}] [expr {$x + 0.2}] [expr {$y + $t}]
    rect $cont [expr {$x - 0.085}] [expr {$y - $t + 0.1}] [expr {$x + 0.085}] [expr {$y + $t - 0.1}]
    rect metal1 [expr {$x - 0.2}] [expr {$y - $t}] [expr {$x + 0.2}] [expr {$y + $t}]
    rect mcon [expr {$x - 0.085}] [expr {$y - $t + 0.1}] [expr {$x + 0.085}] [expr {$y + $t - 0.1}]
    vwire metal1 $x $y $yb 0.4
    stack $x $yb 1 2
}

# a row's centre and its tracks, the nets below it counted down from the
# row and those above it counted up
proc row_tracks {y w below above} {
    set yc [expr {$y + [llength $below] - 1 + 1.5 + $w / 2}]
    set tracks {}
    set n 0
    foreach net $below {
        dict set tracks $net [expr {$yc - $w / 2 - 1.5 - $n}]
        incr n
    }
    set n 0
    foreach net $above {
        dict set tracks $net [expr {$yc + $w / 2 + 1.5 + $n}]
        incr n
    }
    return [list $yc $tracks]
}

# rows of fingers stacked up from y0, each {device w l pitch units below
# above ?bulk?} with units as {source drain gate ?width? ?length?}; the bulk
# is the supply of the device's kind unless the row names it. A gate net must
# be in the list above the row. Every track ends on the m3 vertical of its
# net, at the x that the channel gives.
proc fingers {prefix x0 y0 rows channel} {
    set y $y0
    foreach spec $rows {
        lassign $spec device w l pitch units below above bulk
        set w [expr {double($w)}]
        set l [expr {double($l)}]
        set pmos [string match *pfet* $device]
        if {$bulk eq ""} {set bulk [expr {$pmos ? "vdd" : "vss"}]}
        lassign [row_tracks $y $w $below $above] yc tracks
        set k 0
        foreach u $units {
            lassign $u s d g wu lu
            if {$wu eq ""} {set wu $w}
            if {$lu eq ""} {set lu $l}
            set x [expr {$x0 + $l / 2 + 2.2 + $k * $pitch}]
            unit $prefix[incr ::fingers_drawn] $device $x $yc $wu $lu [dict get $tracks $s] [dict get $tracks $d] [dict get $tracks $g] [dict get $tracks $bulk]
            incr k
        }
        set xend [expr {$x0 + $l / 2 + 2.2 + $k * $pitch - $l / 2 - 1.9}]
        tapcol $device $xend $yc $w [dict get $tracks $bulk]
        if {$pmos} {
            rect nwell [expr {$x0 - 0.2}] [expr {$yc - $w / 2 - 0.8}] [expr {$xend + 0.6}] [expr {$yc + $w / 2 + 0.8}]
        }
        dict for {net yt} $tracks {
            set xc [dict get $channel $net]
            hwire metal2 [expr {min($xc, $x0)}] [expr {max($xc, $xend + 0.2)}] $yt 0.4
            stack $xc $yt 2 3
            dict lappend ::span $prefix/$net $yt
        }
        set y [expr {$yc + $w / 2 + 1.5 + [llength $above] + 1.0}]
    }
    channel_verticals $prefix $channel
    return $y
}

# m3 verticals over the whole reach of a group's tracks
proc channel_verticals {prefix channel} {
    foreach key [dict keys $::span $prefix/*] {
        set ys [dict get $::span $key]
        vwire metal3 [dict get $channel [lindex [split $key /] 1]] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.4
    }
}

# vss on m4 and vdd on m5 along the bottom edge from x1 to x2 with their
# pins at x1, their drops from a group's channel, and the group's ports on m3
# at the edge
proc bottom_edge {prefix channel x1 x2 ports} {
    hwire metal4 $x1 $x2 -3.0 2.0
    hwire metal5 $x1 $x2 -7.0 2.0
    foreach net {vss vdd} y {-3.0 -7.0} hi {4 5} {
        stack [dict get $channel $net] $y 3 $hi
        dict lappend ::span $prefix/$net $y
    }
    foreach net $ports {
        set x [dict get $channel $net]
        dict lappend ::span $prefix/$net -1.0
        pin $net metal3 [expr {$x - 0.2}] -1.4 [expr {$x + 0.2}] -1.0
    }
    pin vss metal4 $x1 -4.0 [expr {$x1 + 1.0}] -2.0
    pin vdd metal5 $x1 -8.0 [expr {$x1 + 1.6}] -6.0
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# substrate tap ring in li, strips of width w
proc ptap_ring {x1 y1 x2 y2 w} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $w}] $x1 [expr {$y2 - $w}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + $w}] $y2 [expr {$x2 - $w}] $y1 $x2 $y2] {
        rect psubdiff $a $b $c $d
        rect locali [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
        rect psc [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}]
    }
}

# high-resistance poly segments at a 2 um pitch, one for each letter of
# order, with two dummies at each end. The segments of a letter are chained
# through m2 links that alternate top and bottom, and the end heads of every
# chain are returned.
proc hires {prefix x0 y l order} {
    set slots "--${order}--"
    set head [expr {$l / 2.0 + 1.0}]
    set letters [lsort -unique [split [string map {- ""} $order] ""]]
    set ring [expr {$l / 2.0 + 3.0 + [llength $letters]}]
    for {set i 0} {$i < [string length $slots]} {incr i} {
        set x [expr {$x0 + 2.0 * $i}]
        place $prefix$i sky130_fd_pr__res_high_po_0p35 $x $y w 0.35 l $l guard 0
        if {[string index $slots $i] eq "-"} {
            foreach side {1 -1} {
                vwire metal1 $x [expr {$y + $side * $head}] [expr {$y + $side * ($ring - 0.4)}] 0.3
                stack $x [expr {$y + $side * ($ring - 0.4)}] 0 1
            }
        }
    }
    set ends {}
    foreach letter $letters {
        set g [lsearch $letters $letter]
        set xs {}
        for {set i 0} {$i < [string length $slots]} {incr i} {
            if {[string index $slots $i] eq $letter} {lappend xs [expr {$x0 + 2.0 * $i}]}
        }
        for {set n 0} {$n < [llength $xs] - 1} {incr n} {
            set side [expr {$n % 2 == 0 ? 1 : -1}]
            set yt [expr {$y + $side * ($l / 2.0 + 2.5 + $g)}]
            foreach x [lrange $xs $n [expr {$n + 1}]] {
                vwire metal1 $x [expr {$y + $side * $head}] $yt 0.3
                stack $x $yt 1 2
            }
            hwire metal2 [lindex $xs $n] [lindex $xs [expr {$n + 1}]] $yt 0.5
        }
        set last [expr {[llength $xs] % 2 == 0 ? -1 : 1}]
        dict set ends $letter [list [lindex $xs 0] [expr {$y - $head}] [lindex $xs end] [expr {$y + $last * $head}]]
    }
    ptap_ring [expr {$x0 - 4.0}] [expr {$y - $ring - 0.4}] [expr {$x0 + 2.0 * [string length $slots] + 2.0}] [expr {$y + $ring + 0.4}] 0.8
    return $ends
}

# mim units, a core of kinds inside one ring of dummies. Each plate goes up
# to an m5 track of its net across the row, and the tracks meet m4 verticals
# in a channel on the left.
proc cap_array {prefix size px py x0 y0 core plates offsets channel} {
    set size [expr {double($size)}]
    set rows [expr {[llength $core] + 2}]
    set cols [expr {[llength [lindex $core 0]] + 2}]
    set xl [tcl::mathfunc::min {*}[dict values $channel]]
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$y0 + $r * $py}]
        set nets {vss}
        for {set c 0} {$c < $cols} {incr c} {
            set x [expr {$x0 + $c * $px}]
            if {$r == 0 || $r == $rows - 1 || $c == 0 || $c == $cols - 1} {
                set kind X
            } else {
                set kind [lindex $core [expr {$r - 1}] [expr {$c - 1}]]
            }
            place ${prefix}${r}_$c sky130_fd_pr__cap_mim_m3_1 $x $y w $size l $size
            lassign [dict get $plates $kind] top bottom
            lappend nets $top $bottom
            set yt [expr {$y + [dict get $offsets $top]}]
            rect metal4 [expr {$x - $size / 2 - 1.95}] [expr {$yt - 0.7}] [expr {$x - $size / 2}] [expr {$yt + 0.7}]
            stack [expr {$x - $size / 2 - 1.3}] $yt 4 5
            set yb [expr {$y + [dict get $offsets $bottom]}]
            rect metal4 [expr {$x + $size / 2 - 0.35}] [expr {$yb - 0.8}] [expr {$x + $size / 2 + 0.91}] [expr {$yb + 0.8}]
            rect via4 [expr {$x + $size / 2 - 0.32}] [expr {$yb - 0.6}] [expr {$x + $size / 2 + 0.88}] [expr {$yb + 0.6}]
        }
        foreach net [lsort -unique $nets] {
            set yt [expr {$y + [dict get $offsets $net]}]
            set xc [dict get $channel $net]
            hwire metal5 [expr {$xl - 0.8}] [expr {$x0 + ($cols - 1) * $px + $size / 2 + 1.0}] $yt 1.6
            stack $xc $yt 4 5
            dict lappend span $net $yt
        }
    }
    dict for {net ys} $span {
        vwire metal4 [dict get $channel $net] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 1.4
    }
}
