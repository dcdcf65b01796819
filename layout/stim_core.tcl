# load reads a stim_core.mag left here by an earlier run and paints over it, so delete it first
foreach old [glob -nocomplain *.mag] { file delete $old }

drc off
units microns
load stim_core
box values 0 0 0 0

# device rows, each with a channel of metal3 tracks above; metal4 spine at the right edge

set ports {VDDH VSS VIN INN SENSE VBP VCP VCN RNG RNGB PCHB PREFB NCH NREF CH REF WAKE WAKEB VBPS VNS}
set risers {}
set tracks {}
set xmax 0

proc grid {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc cut {layer x y {h 0.1}} { rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }

proc rise {net x y} {
    global risers xmax
    lappend risers [list $net $x $y]
    set xmax [expr {max($xmax, $x)}]
}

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

# guarded device, straps and risers
# nets: drain gate source bulk
proc mos {name type w l nf x y flip nets} {
    lassign $nets nd ng ns nb
    place [moscell $type $w $l $nf 1] $name $x $y [expr {$flip ? "h" : ""}]
    set p [expr {$l + 0.38}]
    set half [expr {$nf * $p / 2.0}]
    set ring [expr {$half + 0.51}]
    set s [expr {$flip ? -1 : 1}]
    set span [expr {2 * $ring}]
    set xg [expr {$x + $s * (-$ring + $span / 4)}]
    set xd [expr {$x + $s * (-$ring + $span / 2)}]
    set xs [expr {$x + $s * (-$ring + 3 * $span / 4)}]
    set xb [expr {$x - $s * $ring}]
    set yd [expr {$y + $w / 5.0}]
    set ys [expr {$y - $w / 5.0}]
    set narrow [expr {$w < 2.0 && $nf == 1}]
    if {$narrow} {
        # too narrow for two straps: one row, each strap kept to its own side
        set off [expr {max($half - 0.6, 0.48)}]
        set yd $y
        set ys $y
        set xd [expr {$x - $s * $off}]
        set xs [expr {$x + $s * $off}]
        set xg $x
    }

    # drain and source straps
    foreach net [list $nd $ns] yy [list $yd $ys] xr [list $xd $xs] parity {0 1} {
        set lo [expr {min($x - $half, $xr) - 0.25}]
        set hi [expr {max($x + $half, $xr) + 0.25}]
        if {$narrow} {
            set xc [expr {$x + $s * (-$half + $parity * $p)}]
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
            if {$k % 2 == $parity} { cut via2 [expr {$x + $s * (-$half + $k * $p)}] $yy }
        }
        cut via3 $xr $yy
        rise $net $xr $yy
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
        set fx [expr {$x + $s * (-$half + ($k + 0.5) * $p)}]
        if {$k == 0 || abs($fx - $xg) < abs($best - $xg)} { set best $fx }
    }
    cut via2 $best $yg
    set lo [expr {min($best, $xg) - 0.15}]
    set hi [expr {max($best, $xg) + 0.15}]
    if {$hi - $lo < 0.6} {
        if {$s > 0} { set hi [expr {$lo + 0.6}] } else { set lo [expr {$hi - 0.6}] }
    }
    rect metal3 $lo [expr {$yg - 0.15}] $hi [expr {$yg + 0.15}]
    cut via3 $xg $yg
    rise $ng $xg $yg

    # bulk, ring side
    set yb [expr {$y - $w / 2.0 - 0.2}]
    cut via2 $xb $yb
    cut via3 $xb $yb
    rect metal3 [expr {$xb - 0.1}] [expr {$yb - 0.4}] [expr {$xb + 0.1}] [expr {$yb + 0.4}]
    rise $nb $xb $yb
}

# tap strip, riser at xr
proc tap {net kind x1 x2 y xr} {
    if {$kind eq "n"} {
        rect hvnsubdiff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
        rect hvnsc [expr {$x1 + 0.15}] [expr {$y - 0.15}] [expr {$x2 - 0.15}] [expr {$y + 0.15}]
    } elseif {$kind eq "p"} {
        rect hvpsubdiff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
        rect hvpsc [expr {$x1 + 0.15}] [expr {$y - 0.15}] [expr {$x2 - 0.15}] [expr {$y + 0.15}]
    } else {
        rect psubdiff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
        rect psc [expr {$x1 + 0.15}] [expr {$y - 0.15}] [expr {$x2 - 0.15}] [expr {$y + 0.15}]
    }
    rect metal1 [expr {$x2 - 0.3}] [expr {$y - 0.15}] [expr {$xr + 0.25}] [expr {$y + 0.15}]
    rect metal2 [expr {$xr - 0.15}] [expr {$y - 0.3}] [expr {$xr + 0.15}] [expr {$y + 0.3}]
    rect metal3 [expr {$xr - 0.15}] [expr {$y - 0.3}] [expr {$xr + 0.15}] [expr {$y + 0.3}]
    cut via1 $xr $y
    cut via2 $xr $y
    cut via3 $xr $y
    rise $net $xr $y
}

# common-centroid rows of nf=1 fingers, pairs around shared drains, end dummies
# nets: source drainA drainB gateA gateB bulk; taps: rows with a strip above
proc ccarray {name type w l x0 y0 pitch patterns nets taps} {
    lassign $nets ns na nb ga gb nbulk
    set p [expr {$l + 0.38}]
    set cell [moscell $type $w $l 1 0]
    set kind [expr {$type eq "pmos" ? "n" : "p"}]
    set n [string length [lindex $patterns 0]]
    set xend [expr {$x0 + (2 * $n + 2) * $p}]
    set slot [expr {$xend + 1.2}]
    set yg [expr {$w / 2.0 + 0.22}]
    set r 0
    foreach pattern $patterns {
        set y [expr {$y0 + $r * $pitch}]
        for {set i 0} {$i < 2 * $n + 2} {incr i} {
            place $cell ${name}_${r}_$i [expr {$x0 + ($i + 0.5) * $p}] $y [expr {$i % 2 ? "h" : ""}]
        }

        # dummy gates tied to their outer source columns
        foreach i [list 0 [expr {2 * $n + 1}]] col [list 0 [expr {2 * $n + 2}]] {
            set xc [expr {$x0 + $col * $p}]
            set xf [expr {$x0 + ($i + 0.5) * $p}]
            rect metal2 [expr {$xc - 0.1}] [expr {$y + 0.3 * $w}] [expr {$xc + 0.1}] [expr {$y + $yg + 0.145}]
            rect metal2 $xc [expr {$y + $yg - 0.145}] $xf [expr {$y + $yg + 0.145}]
        }

        # source and drain straps
        set ya [expr {$y}]
        set yb [expr {$y + 0.25 * $w}]
        set yss [expr {$y - 0.25 * $w}]
        set straps [list $ns $yss $na $ya $nb $yb]
        if {$ga eq $gb} {
            lappend straps $ga [expr {$y + $yg}]
        } else {
            lappend straps $ga [expr {$y + $yg}] $gb [expr {$y - $yg}]
        }
        foreach {net yy} $straps {
            set hw [expr {$net eq $ga || $net eq $gb ? 0.15 : 0.25}]
            rect metal3 [expr {$x0 - 0.25}] [expr {$yy - $hw}] [expr {$slot + 0.25}] [expr {$yy + $hw}]
            cut via3 $slot $yy
            rise $net $slot $yy
            set slot [expr {$slot + 0.5}]
        }
        for {set c 0} {$c <= 2 * $n + 2} {incr c} {
            set xc [expr {$x0 + $c * $p}]
            if {$c % 2 || $c == 0 || $c == 2 * $n + 2} {
                cut via2 $xc $yss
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
            tap $nbulk $kind [expr {$x0 - 0.6}] [expr {$xend + 0.6}] [expr {$y + $pitch / 2.0}] $slot
            set slot [expr {$slot + 0.5}]
        }
        incr r
    }
    if {$type eq "pmos"} {
        rect nwell [expr {$x0 - 1.6}] [expr {$y0 - $w / 2.0 - 1.2}] [expr {$xend + 1.6}] \
            [expr {$y0 + ($r - 1) * $pitch + $w / 2.0 + 2.2}]
    }
    return $slot
}

# channel above ytop for the pending risers, returns its top
proc channel {ytop {first {}}} {
    global risers tracks
    set y [expr {$ytop + 1.0}]
    set order {}
    foreach net $first {
        dict set order $net $y
        set y [expr {$y + 0.9}]
    }
    foreach r $risers {
        set net [lindex $r 0]
        if {![dict exists $order $net]} {
            dict set order $net $y
            set y [expr {$y + 0.9}]
        }
    }
    set row {}
    foreach r $risers {
        lassign $r net x yy
        set yt [dict get $order $net]
        rect metal4 [expr {$x - 0.1}] [expr {$yy - 0.15}] [expr {$x + 0.1}] [expr {$yt + 0.15}]
        cut via3 $x $yt
        dict lappend row $net $x
    }
    dict for {net xs} $row {
        lappend tracks [list $net [dict get $order $net] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set risers {}
    return [expr {$y + 0.5}]
}

# bridge, REF half mirrored
# next to the spine, each output's track between its own gate tracks, so CH and REF see
# equal wiring
set y 4.0
set xc 150.0
mos MNCH nmos 4.5 0.45 2 [expr {$xc - 8.0}] $y 0 {CH NCH SNK VSS}
mos MPCH pmos 4.5 0.4 2 [expr {$xc - 2.5}] $y 0 {CH PCHB VDDH VDDH}
mos MPREF pmos 4.5 0.4 2 [expr {$xc + 2.5}] $y 1 {REF PREFB VDDH VDDH}
mos MNREF nmos 4.5 0.45 2 [expr {$xc + 8.0}] $y 1 {REF NREF SNK VSS}
channel [expr {$y + 4.5}] {VSS NCH CH PCHB VDDH PREFB REF NREF SNK}

# sink, common centroid, beside the bridge and its channel
set y 7.5
set slot [ccarray MSNK nmos 10 10 2.0 $y 12.4 {ABBA BAAB ABBA BAAB} {VSS N1 N2 MOUT MOUT VSS} {0 2}]
set yc [expr {$y + 1.5 * 12.4}]
mos MN1C nmos 10 0.5 2 [expr {$slot + 6.0}] $yc 0 {MOUT VCN N1 VSS}
mos MN2C nmos 10 0.5 2 [expr {$slot + 15.0}] $yc 1 {SNK VCN N2 VSS}
set top [channel [expr {$y + 3 * 12.4 + 6.5}]]

# mirror, common centroid
set y [expr {$top + 8.0}]
set slot [ccarray MMIR pmos 10 6 2.0 $y 12.4 {ABBAABBA BAABBAAB} {VDDH A1 A2 DRAIN DRAIN VDDH} {0}]
set yc [expr {$y + 6.2}]
mos MP1C pmos 10 0.5 2 [expr {$slot + 9.0}] $yc 0 {DRAIN VCP A1 VDDH}
mos MP2C pmos 10 0.5 2 [expr {$slot + 22.0}] $yc 1 {MOUT VCP A2 VDDH}
set top [channel [expr {$y + 12.4 + 7.0}]]

# range set
# the sense switches reach the leg tops by wires of their own (nets ending in /s)
set y [expr {$top + 15.0}]
set xc 40.0
mos MSS1 nmos 2 0.5 1 [expr {$xc - 16.0}] $y 0 {SENSE RNG TOPH/s VSS}
mos MSF1 nmos 5 0.5 2 [expr {$xc - 10.0}] $y 0 {SRC RNG TOPH VSS}
mos MSET nmos 25 1 4 $xc $y 0 {DRAIN GATE SRC VSS}
mos MSF0 nmos 5 0.5 2 [expr {$xc + 10.0}] $y 1 {SRC RNGB TOPL VSS}
mos MSS0 nmos 2 0.5 1 [expr {$xc + 16.0}] $y 1 {SENSE RNGB TOPL/s VSS}
mos MPKS nmos 1 0.45 1 [expr {$xc + 22.0}] $y 0 {DRAIN WAKEB PK VSS}
mos MPK nmos 1 4 1 [expr {$xc + 28.0}] $y 0 {PK VNS VSS VSS}
set top [channel [expr {$y + 14.0}]]

# range units: dummy, U1, U3, U4, U2, dummy
# heads: left, sense, right; a sense via shares its head with the force via, not its wire
set rl 154.5
set rw 2
set rpitch 3.5
set res [magic::gencell_makecell sg13g2::rppd w $rw l $rl bar 0 guard 0]
set x0 [expr {$rl / 2.0 + 8.0}]
set y0 [expr {$top + 4.0}]
set xl [expr {$x0 - $rl / 2.0 - 0.24}]
set xr [expr {$x0 + $rl / 2.0 + 0.24}]
set heads {
    {VSS {} VSS}
    {TOPH TOPH/s VSS}
    {TOPL TOPL/s MIDL}
    {VSS {} MIDL}
    {TOPH {} VSS}
    {VSS {} VSS}
}
tap VSS x [expr {$xl - 0.3}] [expr {$xr + 0.3}] [expr {$y0 - $rpitch}] [expr {$xr + 5.0}]
set k 0
foreach h $heads {
    lassign $h left sense right
    set yb [expr {$y0 + $k * $rpitch}]
    place $res RU$k $x0 $yb 90

    set xs [expr {$xl - 1.2 - 0.5 * $k}]
    set yf [expr {$sense eq "" ? $yb : $yb - 0.45}]
    cut via2 $xl $yf
    rect metal3 [expr {$xs - 0.15}] [expr {$yf - 0.15}] [expr {$xl + 0.15}] [expr {$yf + 0.15}]
    cut via3 $xs $yf
    rise $left $xs $yf
    if {$sense ne ""} {
        set xs [expr {$xl + 1.5 + 0.5 * $k}]
        cut via2 $xl [expr {$yb + 0.45}]
        rect metal3 [expr {$xl - 0.15}] [expr {$yb + 0.3}] [expr {$xs + 0.15}] [expr {$yb + 0.6}]
        cut via3 $xs [expr {$yb + 0.45}]
        rise $sense $xs [expr {$yb + 0.45}]
    }

    set xs [expr {$xr + 1.2 + 0.5 * $k}]
    cut via2 $xr $yb
    rect metal3 [expr {$xr - 0.15}] [expr {$yb - 0.15}] [expr {$xs + 0.15}] [expr {$yb + 0.15}]
    cut via3 $xs $yb
    rise $right $xs $yb
    incr k
}
tap VSS x [expr {$xl - 0.3}] [expr {$xr + 0.3}] [expr {$y0 + 6 * $rpitch}] [expr {$xr + 5.5}]
set top [channel [expr {$y0 + 6 * $rpitch + 0.5}]]

# stim_ota
# ota sizes: name type w(one finger) l nf drain gate source bulk (schematic w = w x nf)
set ota_n {
    MN1A  nmos 10 8    2  FL   VNB   VSS VSS
    MN1B  nmos 10 8    2  FL   VNB   VSS VSS
    MNC1  nmos 10 2    4  D1   VNC   FL  VSS
    MNB   nmos 10 8    1  VNB  VNB   VSS VSS
    MNCB  nmos 1  8    1  VNC  VNC   VSS VSS
    MNB2  nmos 10 8    1  VCPI VNB   VSS VSS
    MOL   nmos 10 8    2  GATE VNB   VSS VSS
    MSO   nmos 1  0.45 1  GATE WAKEB VSS VSS
    MNC2  nmos 10 2    4  MID  VNC   FR  VSS
    MN2B  nmos 10 8    2  FR   VNB   VSS VSS
    MN2A  nmos 10 8    2  FR   VNB   VSS VSS
}
set ota_p {
    MSA   pmos 1   0.4 1  VBPX WAKEB VBP  VDDH
    MSS   pmos 1   0.4 1  VBPX WAKE  VBPS VDDH
    MB1   pmos 2.5 2   1  VNB  VBPX  VDDH VDDH
    MB2   pmos 2.5 2   1  VNC  VBPX  VDDH VDDH
    MT1   pmos 5   2   1  TAIL VBPX  VDDH VDDH
    MT2   pmos 5   2   1  TAIL VBPX  VDDH VDDH
    MP1   pmos 10  6   1  P1   D1    VDDH VDDH
    MPC1  pmos 10  2   2  D1   VCPI  P1   VDDH
    MPC2  pmos 10  2   2  MID  VCPI  P2   VDDH
    MP2   pmos 10  6   1  P2   D1    VDDH VDDH
    MO    pmos 10  2   1  GATE MID   VDDH VDDH
    MSM   pmos 1   0.4 1  MID  WAKE  VDDH VDDH
    MPBA  pmos 2   6   1  XA   VCPI  VDDH VDDH
    MPBB  pmos 5   1   1  VCPI VCPI  XA   VDDH
}
# input pair: nf=1 fingers of w x l, pairs in the pattern (A on INN, B on VIN), 4 a side
set ota_pair {w 10 l 3 pattern ABBA}
# compensation: 2 x 2 cap_cmim units of w x w, top plates on GATE, bottom plates on FR
set ota_cap {w 25}

proc devrow {table x y} {
    foreach {name type w l nf d g s b} $table {
        set half [expr {$nf * ($l + 0.38) / 2.0 + 0.51}]
        set x [expr {$x + $half}]
        mos X$name $type $w $l $nf $x $y 0 [list $d $g $s $b]
        set x [expr {$x + $half + 1.2}]
    }
    return $x
}

set y [expr {$top + 8.0}]
devrow $ota_n 2.0 $y
set top [channel [expr {$y + 7.0}]]

set y [expr {$top + 8.0}]
set slot [ccarray MPAIR pmos [dict get $ota_pair w] [dict get $ota_pair l] 2.0 $y 12.4 \
    [list [dict get $ota_pair pattern]] {TAIL FL FR INN VIN VDDH} {0}]
set xend [devrow $ota_p [expr {$slot + 1.0}] $y]
set top [channel [expr {$y + 7.5}]]

# compensation capacitor, beside the pMOS row; the channel's tracks pass under it
set cu [dict get $ota_cap w]
set cx [expr {$xend + $cu + 2.0}]
set cy [expr {$y - 4.5 + $cu + 3.0}]
set ux [expr {($cu + 1.8) / 2.0}]
place [magic::gencell_makecell sg13g2::cap_cmim w $cu l $cu nx 2 ny 2] XCC $cx $cy
set capfr [expr {$cy - $cu - 2.9}]
set capgate [expr {$cy + $cu + 3.4}]

# plate tabs lengthened to the bars, which keep clear of the plates' spacing rules
foreach sx {-1 1} {
    rect metal5 [expr {$cx + $sx * $ux - 0.5}] [expr {$cy - $cu - 2.3}] [expr {$cx + $sx * $ux + 0.5}] [expr {$cy - $cu - 1.7}]
    rect metal6 [expr {$cx + $sx * $ux - 0.82}] [expr {$cy + $cu + 1.6}] [expr {$cx + $sx * $ux + 0.82}] [expr {$cy + $cu + 2.8}]
}

# spine
set count {}
foreach t $tracks { dict incr count [lindex $t 0] }
set spine {}
set xs [expr {$xmax + 3.0}]
set order {VDDH VSS VIN INN SENSE VBP VCP VCN RNG RNGB WAKE WAKEB VBPS VNS NCH PCHB CH REF PREFB NREF}
set lowpins {NCH PCHB CH REF PREFB NREF}
foreach net [concat $order [dict keys $count]] {
    if {[dict exists $spine $net]} continue
    if {$net in $ports || [dict get $count $net] > 1} {
        dict set spine $net $xs
        set xs [expr {$xs + 1.0}]
    }
}
foreach t $tracks {
    lassign $t net yt x1 x2
    if {[dict exists $spine $net]} {
        set xsp [dict get $spine $net]
        set x2 $xsp
        cut via3 $xsp $yt
        dict lappend ys $net $yt
    }
    rect metal3 [expr {$x1 - 0.2}] [expr {$yt - 0.2}] [expr {$x2 + 0.2}] [expr {$yt + 0.2}]
}

# capacitor plates to their columns
set xv [dict get $spine FR]
rect metal5 [expr {$cx - $ux - 0.8}] [expr {$capfr - 0.7}] [expr {$xv + 0.4}] [expr {$capfr + 0.7}]
cut via4 $xv $capfr 0.2
dict lappend ys FR $capfr
set xgt [dict get $spine GATE]
rect metal6 [expr {$cx - $ux - 1.1}] [expr {$capgate - 0.9}] [expr {$xgt + 0.9}] [expr {$capgate + 0.9}]
rect metal5 [expr {$xgt - 0.7}] [expr {$capgate - 0.7}] [expr {$xgt + 0.7}] [expr {$capgate + 0.7}]
cut via5 $xgt $capgate 0.31
cut via4 $xgt $capgate 0.2
dict lappend ys GATE $capgate

set ypin [expr {max($cy + $cu + 6.0, $top + 1.0)}]
set ybot 1.0
dict for {net xsp} $spine {
    set yy [dict get $ys $net]
    set lo [tcl::mathfunc::min {*}$yy]
    set hi [tcl::mathfunc::max {*}$yy]
    if {$net in $lowpins} {
        set lo $ybot
    } elseif {$net in $ports} {
        set hi $ypin
    }
    rect metal4 [expr {$xsp - 0.2}] [expr {$lo - 0.3}] [expr {$xsp + 0.2}] [expr {$hi + 0.3}]
}

# ports, in subcircuit order
set index 1
foreach net $ports {
    set xsp [dict get $spine $net]
    set yl [expr {$net in $lowpins ? $ybot + 1.0 : $ypin - 1.0}]
    box values [grid [expr {$xsp - 0.2}]] [grid [expr {$yl - 0.3}]] [grid [expr {$xsp + 0.2}]] [grid [expr {$yl + 1.0}]]
    label $net c metal4
    port make $index
    incr index
}

select top cell
writeall force
gds write stim_core_magic.gds
quit -noprompt
