# drawing primitives shared by the layout scripts: rectangles, vias, devices with their straps,
# taps, MIM plates and fixed tracks

proc grid {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc cut {layer x y {h 0.1}} { rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }

proc place {cell name x y {orient ""}} {
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [grid $x] [grid $y]
    } else {
        getcell $cell $orient child 0 0 parent [grid $x] [grid $y]
    }
    identify $name
}

proc moscell {type w l nf guard} {
    magic::gencell_makecell sg13g2::sg13_hv_$type w $w l $l nf $nf guard $guard \
        conn_gates [expr {$nf > 1}] viasrc 70 viadrn 70 viagate 100 viagl [expr {$guard ? 100 : 0}]
}

# Pads are {net x y} points with a via3 on a metal3 strap, where a metal4 riser starts.

# guarded device, w of one finger; nets: drain gate source bulk; returns its pads
proc mos {name type w l nf x y nets} {
    lassign $nets nd ng ns nb
    place [moscell $type $w $l $nf 1] $name $x $y
    set p [expr {$l + 0.38}]
    set half [expr {$nf * $p / 2.0}]
    set ring [expr {$half + 0.51}]
    set span [expr {2 * $ring}]
    set xg [expr {$x - $ring + $span / 4}]
    set xd [expr {$x - $ring + $span / 2}]
    set xs [expr {$x - $ring + 3 * $span / 4}]
    set xb [expr {$x - $ring}]
    set yd [expr {$y + $w / 5.0}]
    set ys [expr {$y - $w / 5.0}]
    set narrow [expr {$w < 2.0 && $nf == 1}]
    if {$narrow} {
        # too narrow for two straps: one row, each strap kept to its own side
        set off [expr {max($half - 0.6, 0.48)}]
        set yd $y
        set ys $y
        set xd [expr {$x - $off}]
        set xs [expr {$x + $off}]
        set xg $x
    }
    set pads {}

    # drain and source straps
    foreach net [list $nd $ns] yy [list $yd $ys] xr [list $xd $xs] parity {0 1} {
        set lo [expr {min($x - $half, $xr) - 0.25}]
        set hi [expr {max($x + $half, $xr) + 0.25}]
        if {$narrow} {
            set xc [expr {$x - $half + $parity * $p}]
            set lo [expr {min($xc, $xr) - 0.15}]
            set hi [expr {max($xc, $xr) + 0.15}]
            # metal3 minimum area on short gates
            if {$hi - $lo < 0.5} {
                if {$xr < $x} { set hi [expr {$lo + 0.5}] } else { set lo [expr {$hi - 0.5}] }
            }
            rect metal2 [expr {$xc - 0.1}] [expr {$y - 0.42}] [expr {$xc + 0.1}] [expr {$y + 0.42}]
        }
        rect metal3 $lo [expr {$yy - 0.15}] $hi [expr {$yy + 0.15}]
        for {set k 0} {$k <= $nf} {incr k} {
            if {$k % 2 == $parity} { cut via2 [expr {$x - $half + $k * $p}] $yy }
        }
        cut via3 $xr $yy
        lappend pads [list $net $xr $yy]
    }

    # gate, top row
    set yg [expr {$y + $w / 2.0 + 0.22}]
    if {$nf == 1} {
        # single-finger pads of short gates are under the metal2 minimum area
        set pw [expr {max($l - 0.22, 0.2)}]
        set ph [expr {max(0.575, 0.16 / $pw)}]
        foreach sy {1 -1} {
            rect metal2 [expr {$x - $pw / 2.0}] [expr {$y + $sy * ($w / 2.0 + 0.075)}] \
                [expr {$x + $pw / 2.0}] [expr {$y + $sy * ($w / 2.0 + 0.075 + $ph)}]
        }
    }
    set best 0
    for {set k 0} {$k < $nf} {incr k} {
        set fx [expr {$x - $half + ($k + 0.5) * $p}]
        if {$k == 0 || abs($fx - $xg) < abs($best - $xg)} { set best $fx }
    }
    cut via2 $best $yg
    set lo [expr {min($best, $xg) - 0.15}]
    set hi [expr {max($best, $xg) + 0.15}]
    if {$hi - $lo < 0.6} { set hi [expr {$lo + 0.6}] }
    rect metal3 $lo [expr {$yg - 0.15}] $hi [expr {$yg + 0.15}]
    cut via3 $xg $yg
    lappend pads [list $ng $xg $yg]

    # bulk, ring side
    set yb [expr {$y - $w / 2.0 - 0.2}]
    cut via2 $xb $yb
    cut via3 $xb $yb
    rect metal3 [expr {$xb - 0.1}] [expr {$yb - 0.4}] [expr {$xb + 0.1}] [expr {$yb + 0.4}]
    lappend pads [list $nb $xb $yb]
    return $pads
}

# outer half width of a guarded device
proc halfwidth {l nf} { expr {$nf * ($l + 0.38) / 2.0 + 0.51} }

# tap strip from x1 to x2 at y, kind n, p (thick oxide) or x (substrate); returns its pad at xr
proc tap {net kind x1 x2 y xr} {
    set diff [dict get {n hvnsubdiff p hvpsubdiff x psubdiff} $kind]
    set cont [dict get {n hvnsc p hvpsc x psc} $kind]
    rect $diff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $cont [expr {$x1 + 0.15}] [expr {$y - 0.15}] [expr {$x2 - 0.15}] [expr {$y + 0.15}]
    rect metal1 [expr {min($x2 - 0.3, $xr - 0.25)}] [expr {$y - 0.15}] [expr {max($xr + 0.25, $x1 + 0.3)}] [expr {$y + 0.15}]
    rect metal2 [expr {$xr - 0.15}] [expr {$y - 0.3}] [expr {$xr + 0.15}] [expr {$y + 0.3}]
    rect metal3 [expr {$xr - 0.15}] [expr {$y - 0.3}] [expr {$xr + 0.15}] [expr {$y + 0.3}]
    cut via1 $xr $y
    cut via2 $xr $y
    cut via3 $xr $y
    return [list [list $net $xr $y]]
}

# Fixed tracks: a channel is a dict of net -> metal3 track y. Risers and trunks are metal4.

# metal4 riser from each pad to its net's track in the channel
proc hook {channel pads} {
    global ends
    foreach pad $pads {
        lassign $pad net x y
        if {![dict exists $channel $net]} { error "no track for $net at $x $y" }
        set yt [dict get $channel $net]
        rect metal4 [expr {$x - 0.1}] [expr {min($y, $yt) - 0.15}] [expr {$x + 0.1}] [expr {max($y, $yt) + 0.15}]
        cut via3 $x $yt
        dict lappend ends "$net@$yt" $x
    }
}

# metal4 trunk at x joining a net's tracks in two channels
proc trunk {net x a b {w 0.2}} {
    global ends
    set ya [dict get $a $net]
    set yb [dict get $b $net]
    rect metal4 [expr {$x - $w / 2}] [expr {min($ya, $yb) - 0.15}] [expr {$x + $w / 2}] [expr {max($ya, $yb) + 0.15}]
    foreach yt [list $ya $yb] {
        cut via3 $x $yt
        dict lappend ends "$net@$yt" $x
    }
}

# draws each track of a channel, other than its rails, between its outermost risers
proc tracks {channel} {
    global ends widths rails
    dict for {net yt} $channel {
        if {"$net@$yt" in $rails || ![dict exists $ends "$net@$yt"]} continue
        set hw [expr {[dict get $widths "$net@$yt"] / 2.0}]
        set xs [dict get $ends "$net@$yt"]
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$yt - $hw}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$yt + $hw}]
    }
}

# channel from a base y and a pitch, nets listed bottom up; NET:W makes a track W wide.
# Returns the channel; its top is in the global ytop, each track's width in widths.
set widths {}
set rails {}
proc channel {y0 pitch nets} {
    global ytop widths
    set channel {}
    set y $y0
    foreach entry $nets {
        lassign [split $entry :] net w
        if {$w eq ""} { set w 0.24 }
        set y [expr {$y + $w / 2.0}]
        dict set channel $net $y
        dict set widths "$net@$y" $w
        set y [expr {$y + $w / 2.0 + $pitch - 0.24}]
    }
    set ytop [expr {$y - $pitch + 0.24}]
    return $channel
}

# metal3 track from x1 to x2 at its channel width, which tracks then leaves alone
proc rail {channel net x1 x2} {
    global widths rails
    set yt [dict get $channel $net]
    set w [dict get $widths "$net@$yt"]
    rect metal3 $x1 [expr {$yt - $w / 2.0}] $x2 [expr {$yt + $w / 2.0}]
    lappend rails "$net@$yt"
}

# Common-centroid rows of nf=1 fingers: pairs around shared drains after the pattern's letters,
# a dummy at each end with its gate on the outer source. Straps are metal3 across each row; a
# tap strip follows each row listed in taps. nets: source drainA drainB gateA gateB bulk.
# Returns the pads, one a strap, in a column right of the row.
proc fingers {name type w l x0 y0 pitch patterns nets taps} {
    lassign $nets ns na nb ga gb nbulk
    set p [expr {$l + 0.38}]
    set cell [moscell $type $w $l 1 0]
    set kind [expr {$type eq "pmos" ? "n" : "p"}]
    set n [string length [lindex $patterns 0]]
    set xend [expr {$x0 + (2 * $n + 2) * $p}]
    set yg [expr {$w / 2.0 + 0.22}]
    set pads {}
    set r 0
    foreach pattern $patterns {
        set slot [expr {$xend + 1.2}]
        set y [expr {$y0 + $r * $pitch}]
        for {set i 0} {$i < 2 * $n + 2} {incr i} {
            place $cell ${name}_${r}_$i [expr {$x0 + ($i + 0.5) * $p}] $y [expr {$i % 2 ? "h" : ""}]
        }

        # dummy gates to their outer source columns
        foreach i [list 0 [expr {2 * $n + 1}]] col [list 0 [expr {2 * $n + 2}]] {
            set xc [expr {$x0 + $col * $p}]
            set xf [expr {$x0 + ($i + 0.5) * $p}]
            rect metal2 [expr {$xc - 0.1}] [expr {$y + 0.3 * $w}] [expr {$xc + 0.1}] [expr {$y + $yg + 0.145}]
            rect metal2 $xc [expr {$y + $yg - 0.145}] $xf [expr {$y + $yg + 0.145}]
        }

        # source, drain and gate straps
        set ya $y
        set yb [expr {$y + 0.25 * $w}]
        set yss [expr {$y - 0.25 * $w}]
        set straps [list $ns $yss $na $ya $nb $yb]
        if {$ga eq $gb} {
            lappend straps $ga [expr {$y + $yg}]
        } else {
            lappend straps $ga [expr {$y + $yg}] $gb [expr {$y - $yg}]
        }
        # the source strap is wide, so that fingers along the row see one source level
        set hs [expr {max(0.25, min(1.5, 0.125 * $w - 0.4))}]
        foreach {net yy} $straps {
            set hw [expr {$net eq $ga || $net eq $gb ? 0.15 : ($yy == $yss ? $hs : 0.25)}]
            rect metal3 [expr {$x0 - 0.25}] [expr {$yy - $hw}] [expr {$slot + 0.25}] [expr {$yy + $hw}]
            cut via3 $slot $yy
            lappend pads [list $net $slot $yy]
            set slot [expr {$slot + 0.5}]
        }
        for {set c 0} {$c <= 2 * $n + 2} {incr c} {
            set xc [expr {$x0 + $c * $p}]
            if {$c % 2 || $c == 0 || $c == 2 * $n + 2} {
                # a column of cuts down the wide source strap, so that no finger's source
                # sits behind one via's resistance
                rect via2 [expr {$xc - 0.12}] [expr {$yss - $hs + 0.1}] [expr {$xc + 0.12}] [expr {$yss + $hs - 0.1}]
            } else {
                set dev [string index $pattern [expr {$c / 2 - 1}]]
                cut via2 $xc [expr {$dev eq "A" ? $ya : $yb}]
            }
        }
        for {set i 1} {$i <= 2 * $n} {incr i} {
            set xf [expr {$x0 + ($i + 0.5) * $p}]
            set dev [string index $pattern [expr {($i - 1) / 2}]]
            if {$dev eq "A" || $ga eq $gb} {
                cut via2 $xf [expr {$y + $yg}]
            } else {
                cut via2 $xf [expr {$y - $yg}]
            }
        }

        if {$r in $taps} {
            lappend pads {*}[tap $nbulk $kind [expr {$x0 - 0.6}] [expr {$xend + 0.6}] [expr {$y + $pitch / 2.0}] $slot]
        }
        incr r
    }
    if {$type eq "pmos"} {
        rect nwell [expr {$x0 - 1.6}] [expr {$y0 - $w / 2.0 - 1.2}] [expr {$xend + 1.6}] \
            [expr {$y0 + ($r - 1) * $pitch + $w / 2.0 + 2.2}]
    }
    return $pads
}

# MIM array of nx x ny units of u x u centred at x y, both plates barred at one end (side top
# or bottom): the bottom plate (metal5) next to the array, the top plate (metal6) beyond it.
# The bars reach at least from x1 to x2. Returns the two bars' y, bottom plate first.
proc mim {name u nx ny x y side {x1 ""} {x2 ""}} {
    place [magic::gencell_makecell sg13g2::cap_cmim w $u l $u nx $nx ny $ny] $name $x $y
    set pitch [expr {$u + 1.8}]
    set hx [expr {$nx * $pitch / 2.0 - 0.3}]
    set hy [expr {$ny * $pitch / 2.0 - 0.3}]
    set s [expr {$side eq "top" ? 1 : -1}]
    set yedge [expr {$y + $s * $hy}]
    set y5 [expr {$yedge + $s * 1.3}]
    set y6 [expr {$yedge + $s * 3.2}]
    for {set i 0} {$i < $nx} {incr i} {
        set xt [expr {$x - $hx - 0.3 + ($i + 0.5) * $pitch}]
        rect metal5 [expr {$xt - 0.5}] $yedge [expr {$xt + 0.5}] $y5
        # the top plate's tab reaches into the plate, which ends short of the array's edge
        rect metal6 [expr {$xt - 0.82}] [expr {$yedge - $s * 2.0}] [expr {$xt + 0.82}] $y6
    }
    if {$x1 eq ""} { set x1 [expr {$x - $hx}] }
    if {$x2 eq ""} { set x2 [expr {$x + $hx}] }
    set x1 [expr {min($x1, $x - $hx)}]
    set x2 [expr {max($x2, $x + $hx)}]
    rect metal5 $x1 [expr {$y5 - 0.6}] $x2 [expr {$y5 + 0.6}]
    rect metal6 $x1 [expr {$y6 - 0.9}] $x2 [expr {$y6 + 0.9}]
    return [list $y5 $y6]
}

# metal4 drop from a MIM bar at x, y to a track, tied to the bar as tie does
proc drop {net x y channel plate {w 0.6}} {
    global ends
    set yt [dict get $channel $net]
    tie $x $y $plate
    rect metal4 [expr {$x - $w / 2}] [expr {min($y, $yt) - 0.3}] [expr {$x + $w / 2}] [expr {max($y, $yt) + 0.3}]
    cut via3 $x $yt
    dict lappend ends "$net@$yt" $x
}

# via4 (and TopVia1) from a MIM bar onto a metal4 riser or trunk of the same net at x, y
proc tie {x y plate} {
    if {$plate eq "top"} {
        rect metal5 [expr {$x - 0.7}] [expr {$y - 0.7}] [expr {$x + 0.7}] [expr {$y + 0.7}]
        cut via5 $x $y 0.31
    }
    cut via4 $x $y
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
}
