# load reads a stim_pixel.mag left here by an earlier run and paints over it, so delete it first
foreach old [glob -nocomplain *.mag] { file delete $old }

drc off
units microns
source [file join [file dirname [info script]] prims.tcl]
load stim_pixel
box values 0 0 0 0

set ends {}
set width 162.0

# pads of a device that go to channel a, the rest to channel b
proc split_hook {pads a b} {
    foreach pad $pads {
        if {[dict exists $a [lindex $pad 0]]} { hook $a [list $pad] } else { hook $b [list $pad] }
    }
}

# device row left to right from x: name type w l nf drain gate source bulk, one gap apart
proc devrow {table x y a b {gap 1.2}} {
    global terminals
    foreach {name type w l nf d g s bulk} $table {
        set half [halfwidth $l $nf]
        set x [expr {$x + $half}]
        set pads [mos X$name $type $w $l $nf $x $y [list $d $g $s $bulk]]
        dict set terminals $name $pads
        split_hook $pads $a $b
        set x [expr {$x + $half + $gap}]
    }
    return $x
}

# rows and channels, bottom up
# The low channel's rails carry the range set, the sink and the bridge's n side, the high
# channel's the bridge's p side, the shorting switch, the mirror's cascode and the OTA. The
# switching rails lie apart from the bias rails and VIN, with a supply rail or a quiet track
# between, since a rail couples about 28 fF to its neighbour across the tile. Where risers from
# both sides meet in a channel, the nets that only one side uses take its end.
set pitch 0.5
set yunit 3.2
set rpitch 2.7
set ylow 0.8
set yhigh [expr {$yunit + 5 * $rpitch + 2.7}]
set low [channel [expr {$yhigh + 0.8}] $pitch {TOPH TOPH/s TOPL TOPL/s VNS VCN VSS:2.0 N1 N2 RNG RNGB NCH NREF PK SRC SNK}]
set ya [expr {$ytop + 1.0}]
set ysink [expr {$ya + 10.4}]
set mid [channel [expr {$ysink + 22.4 + 11.2}] $pitch {DRAIN MOUT GATE SENSE WAKEB CH REF}]
set ymir [expr {$ytop + 12.0}]
set high [channel [expr {$ymir + 12.5}] $pitch {GATE SENSE WAKEB PCHB PREFB SHB WAKE A1 A2 VDDH:1.2 VCP VBP VBPS VIN}]
set highbase [expr {$ymir + 12.5}]
set yp [expr {$ytop + 6.8}]
set ota [channel [expr {$yp + 7.4}] $pitch {TAIL P1 P2 XA VBPX FL FR D1 MID VCPI GATE VNB VNC VSS:1.0 WAKEB}]
set yn [expr {$ytop + 6.6}]

# range units: dummy, U1, U3, U4, U2, dummy
# Every leg returns on the right, where U1, U2 and U4 meet at one star on the VSS rail apart
# from the sink's riser. The tops are sensed at their heads by wires of their own (nets ending
# in /s). Each force head has a via array; the dummies' heads go to the tap strips in metal1.
set rl 154.5
set res [magic::gencell_makecell sg13g2::rppd w 2 l $rl bar 0 guard 0]
set xc [expr {$width / 2.0}]
set xl [expr {$xc - $rl / 2.0 - 0.25}]
set xr [expr {$xc + $rl / 2.0 + 0.25}]
foreach yt [list $ylow $yhigh] {
    hook $low [tap VSS x [expr {$xl - 0.3}] [expr {$xr + 0.3}] $yt [expr {$xr + 1.3}]]
    rect metal1 [expr {$xl - 0.3}] [expr {$yt - 0.15}] [expr {$xr + 0.3}] [expr {$yt + 0.15}]
}
# heads: left net, right net, the sensed side; lanes: each net's riser, out from its head
set heads {
    {VSS  VSS  {}}
    {TOPH VSS  left}
    {MIDL TOPL right}
    {MIDL VSS  {}}
    {TOPH VSS  left}
    {VSS  VSS  {}}
}
set lanes {left {TOPH 2.1 TOPL 1.3} right {VSS 1.3 TOPL 2.5}}
set senses {left 2.9 right 3.3}
set midl {}
set k 0
foreach h $heads {
    lassign $h left right sensed
    set yb [expr {$yunit + $rpitch * $k}]
    place $res RU$k $xc $yb 90
    if {$left eq "VSS" && $right eq "VSS"} {
        set yt [expr {$k == 0 ? $ylow : $yhigh}]
        foreach xh [list $xl $xr] {
            rect metal1 [expr {$xh - 0.15}] [expr {min($yb, $yt)}] [expr {$xh + 0.15}] [expr {max($yb, $yt)}]
        }
        incr k
        continue
    }
    foreach xh [list $xl $xr] net [list $left $right] side {left right} {
        set s [expr {$side eq "left" ? -1 : 1}]
        # a sensed head keeps its top end for the sense cut
        set top [expr {$side eq $sensed ? 0.35 : 0.88}]
        rect via2 [expr {$xh - 0.12}] [expr {$yb - 0.88}] [expr {$xh + 0.12}] [expr {$yb + $top}]
        set yf [expr {$yb - 0.265}]

        # the head's metal widened outwards for more cuts, where the leg's current leaves it
        set xo [expr {$xh + $s * 1.2}]
        rect metal1 [expr {min($xh, $xo)}] [expr {$yb - 0.93}] [expr {max($xh, $xo)}] [expr {$yb + 0.93}]
        rect metal2 [expr {min($xh, $xo)}] [expr {$yb - 0.93}] [expr {max($xh, $xo)}] [expr {$yb + 0.93}]
        set xa [expr {$xh + $s * 0.35}]
        rect via1 [expr {min($xa, $xo - $s * 0.05)}] [expr {$yb - 0.88}] [expr {max($xa, $xo - $s * 0.05)}] [expr {$yb + 0.88}]
        rect via2 [expr {min($xa, $xo - $s * 0.05)}] [expr {$yb - 0.88}] [expr {max($xa, $xo - $s * 0.05)}] [expr {$yb + $top}]
        if {$net eq "MIDL"} {
            rect metal3 [expr {$xh - 1.2}] [expr {$yb - 0.9}] [expr {$xh + 0.2}] [expr {$yb + $top + 0.02}]
            lappend midl $yf
            continue
        }
        set xs [expr {$xh + $s * [dict get $lanes $side $net]}]
        rect metal3 [expr {min($xh, $xs) - 0.4}] [expr {$yb - 0.9}] [expr {max($xh, $xs) + 0.4}] [expr {$yb + $top + 0.02}]
        rect via3 [expr {$xs - 0.35}] [expr {$yb - 0.85}] [expr {$xs + 0.35}] [expr {$yb + $top - 0.03}]
        rect metal4 [expr {$xs - 0.4}] [expr {$yb - 0.9}] [expr {$xs + 0.4}] [expr {$yb + $top + 0.02}]
        hook $low [list [list $net $xs $yf]]
        if {$side eq $sensed} {
            set xt [expr {$xh + $s * [dict get $senses $side]}]
            cut via2 $xh [expr {$yb + 0.75}]
            rect metal3 [expr {min($xh, $xt) - 0.15}] [expr {$yb + 0.62}] [expr {max($xh, $xt) + 0.15}] [expr {$yb + 0.88}]
            cut via3 $xt [expr {$yb + 0.75}]
            hook $low [list [list $net/s $xt [expr {$yb + 0.75}]]]
        }
    }
    incr k
}

# the star: one wide riser from the legs' returns to the VSS rail, where the tile's VSS pin is
set xstar [expr {$xr + 1.3}]
set yv [dict get $low VSS]
rect metal4 [expr {$xstar - 0.5}] [expr {$ylow - 0.3}] [expr {$xstar + 0.5}] [expr {$yv + 1.0}]
rect metal4 [expr {$xstar - 0.5}] [expr {$yv - 1.0}] [expr {$xstar + 1.5}] [expr {$yv + 1.0}]
rect via3 [expr {$xstar - 0.4}] [expr {$yv - 0.85}] [expr {$xstar + 1.4}] [expr {$yv + 0.85}]

# U3 and U4 joined at their heads
if {[llength $midl] > 1} {
    rect metal3 [expr {$xl - 0.8}] [tcl::mathfunc::min {*}$midl] [expr {$xl - 0.4}] [tcl::mathfunc::max {*}$midl]
}

# range set, parking, sink cascodes and the bridge's n side, beside the sink
set row_a {
    MSS1  nmos 2    0.5  1  SENSE RNG   TOPH/s VSS
    MSF1  nmos 5    0.5  2  SRC   RNG   TOPH   VSS
    MSET  nmos 25   1    4  DRAIN GATE  SRC    VSS
    MSF0  nmos 5    0.5  2  SRC   RNGB  TOPL   VSS
    MSS0  nmos 2    0.5  1  SENSE RNGB  TOPL/s VSS
    MPKS  nmos 1    0.45 1  DRAIN WAKEB PK     VSS
    MPK   nmos 1    4    1  PK    VNS   VSS    VSS
    MN1C  nmos 10   0.5  2  MOUT  VCN   N1     VSS
    MN2C  nmos 10   0.5  2  SNK   VCN   N2     VSS
    MNCH  nmos 4.5  0.45 2  CH    NCH   SNK    VSS
    MNREF nmos 4.5  0.45 2  REF   NREF  SNK    VSS
}
devrow $row_a [expr {$xl - 0.5}] [expr {$ya + 13.6}] $mid $low 0.6

# sink, common centroid; a substrate tap strip above each row keeps every part of its 20 um
# fingers within 20 um of a tie
set sink [fingers MSNK nmos 20 10 [expr {$xr - 104.75}] $ysink 22.4 {ABBA BAAB} {VSS N1 N2 MOUT MOUT VSS} {0 1}]
split_hook $sink $mid $low

# mirror cascodes, the bridge's p side and the shorting switch, beside the mirror
set row_b {
    MP1C  pmos 10   0.5  2  DRAIN VCP   A1   VDDH
    MP2C  pmos 10   0.5  2  MOUT  VCP   A2   VDDH
    MPCH  pmos 4.5  0.4  2  CH    PCHB  VDDH VDDH
    MSCH  pmos 4.5  0.4  2  CH    SHB   VDDH VDDH
    MSREF pmos 4.5  0.4  2  REF   SHB   VDDH VDDH
    MPREF pmos 4.5  0.4  2  REF   PREFB VDDH VDDH
}
devrow $row_b 122.0 $ymir $mid $high

# mirror, common centroid in one row
set mirror [fingers MMIR pmos 20 6 2.5 $ymir 22.4 {ABBAABBA} {VDDH A1 A2 DRAIN DRAIN VDDH} {0}]
split_hook $mirror $mid $high

# VDDH fed at both ends of the mirror's source strap
set yss [expr {$ymir - 5.0}]
rect metal3 1.7 [expr {$yss - 1.5}] 2.6 [expr {$yss + 1.5}]
rect via3 1.9 [expr {$yss - 1.3}] 2.3 [expr {$yss + 1.3}]
hook $high [list [list VDDH 2.0 $yss]]
rect metal4 1.7 [expr {$yss - 1.4}] 2.3 [dict get $high VDDH]

# the mirror's tap strip is above it; this one below keeps every finger within 20 um of a tie
set xm [expr {2.5 + 18 * 6.38}]
hook $high [tap VDDH n 1.9 [expr {$xm + 0.6}] [expr {$ymir - 11.2}] [expr {$xm + 1.2}]]
rect nwell 0.9 [expr {$ymir - 12.2}] [expr {$xm + 1.6}] [expr {$ymir - 10.4}]

# OTA, p side: input pair, then its mirror, output stage and bias
set pair [fingers MPAIR pmos 10 3 3.0 $yp 12.4 {ABBA} {TAIL FL FR SENSE VIN VDDH} {0}]
split_hook $pair $high $ota
set ota_p {
    MP1   pmos 10  6   1  P1   D1    VDDH VDDH
    MP2   pmos 10  6   1  P2   D1    VDDH VDDH
    MPC1  pmos 10  2   2  D1   VCPI  P1   VDDH
    MPC2  pmos 10  2   2  MID  VCPI  P2   VDDH
    MO    pmos 10  2   1  GATE MID   VDDH VDDH
    MSM   pmos 1   0.4 1  MID  WAKE  VDDH VDDH
    MSA   pmos 1   0.4 1  VBPX WAKEB VBP  VDDH
    MSS   pmos 1   0.4 1  VBPX WAKE  VBPS VDDH
    MT1   pmos 5   2   1  TAIL VBPX  VDDH VDDH
    MT2   pmos 5   2   1  TAIL VBPX  VDDH VDDH
    MB1   pmos 2.5 2   1  VNB  VBPX  VDDH VDDH
    MB2   pmos 2.5 2   1  VNC  VBPX  VDDH VDDH
    MPBA  pmos 2   6   1  XA   VCPI  VDDH VDDH
    MPBB  pmos 5   1   1  VCPI VCPI  XA   VDDH
}
set xota [devrow $ota_p 41.5 $yp $high $ota 0.8]

# OTA, n side: fold sinks around their cascodes, then the bias and output sinks
set ota_n {
    MN1A  nmos 10 8    2  FL   VNB   VSS VSS
    MN2A  nmos 10 8    2  FR   VNB   VSS VSS
    MNC1  nmos 10 2    4  D1   VNC   FL  VSS
    MNC2  nmos 10 2    4  MID  VNC   FR  VSS
    MN2B  nmos 10 8    2  FR   VNB   VSS VSS
    MN1B  nmos 10 8    2  FL   VNB   VSS VSS
    MNB   nmos 10 8    1  VNB  VNB   VSS VSS
    MNB2  nmos 10 8    1  VCPI VNB   VSS VSS
    MNCB  nmos 1  8    1  VNC  VNC   VSS VSS
    MOL   nmos 10 8    2  GATE VNB   VSS VSS
    MSO   nmos 1  0.45 1  GATE WAKEB VSS VSS
}
devrow $ota_n 3.0 $yn $ota $ota 1.0

# trunks between channels, in the gaps the rows leave
trunk GATE 53.4 $mid $high
trunk SENSE 54.0 $mid $high
trunk WAKEB 54.6 $mid $high
trunk VSS 1.0 $low $ota 0.6
trunk GATE [expr {$xota + 0.5}] $high $ota
trunk WAKEB [expr {$xota + 1.5}] $high $ota

# compensation capacitor over the OTA, four units of comp um a side, clear of the high
# channel's rails; its plates tied onto the n row's FR riser at MN2A and GATE riser at MOL
set comp 25
set hcomp [expr {($comp + 1.8) / 2.0 - 0.3}]
proc padx {name net} {
    global terminals
    foreach pad [dict get $terminals $name] {
        if {[lindex $pad 0] eq $net} { return [lindex $pad 1] }
    }
    error "$name has no pad on $net"
}
set xfr [padx MN2A FR]
set xgate [padx MOL GATE]
set ycomp [expr {$yn + 1.5 - 3.2 - $hcomp}]
lassign [mim XCC $comp 4 1 90.0 $ycomp top [expr {$xfr - 0.8}] [expr {$xgate + 0.8}]] y5 y6
tie $xfr $y5 bottom
tie $xgate $y6 top

# decoupling, VBP and VCP against VDDH, VCN against VSS, dropped where no riser crosses
lassign [mim XCBP 30 1 1 19.0 [expr {$highbase - 1.5 - 15.6}] top] y5 y6
drop VBP 10.0 $y5 $high bottom
drop VDDH 28.0 $y6 $high top
lassign [mim XCCP 30 1 1 145.0 [expr {$ycomp - $hcomp - 5.8 - 15.6}] top] y5 y6
drop VCP 150.0 $y5 $high bottom
drop VDDH 158.0 $y6 $high top
lassign [mim XCCN 26 2 1 88.0 [expr {$ya + 0.5 + 13.6}] bottom] y5 y6
drop VCN 70.0 $y5 $low bottom
drop VSS 100.0 $y6 $low top

# rails and pins
set pins {VDDH VSS VIN VBP VCP VCN VBPS VNS RNG RNGB PCHB PREFB NCH NREF SHB WAKE WAKEB CH REF}
foreach net {VSS RNG RNGB VNS VCN NCH NREF} {
    rail $low $net 0 $width
}
foreach net {VDDH PCHB PREFB SHB VCP VBP VBPS WAKE WAKEB} {
    rail $high $net 0 $width
}
# VIN's pin at the tile's left
dict lappend ends "VIN@[dict get $high VIN]" 1.5
foreach channel [list $low $mid $high $ota] {
    tracks $channel
}

# ports, in subcircuit order: a rail is its pin; VIN, CH and REF are pins at their tracks' left
# ends, and VSS is the star's landing on its rail, the ground that VIN is referred to. Their
# places go to a file for the strip's labels.
set places [open stim_pixel_pins.tcl w]
set index 1
foreach net $pins {
    set layer metal3
    if {[dict exists $low $net]} {
        set yt [dict get $low $net]
    } elseif {$net in {CH REF}} {
        set yt [dict get $mid $net]
    } else {
        set yt [dict get $high $net]
    }
    set w [expr {$net eq "VDDH" ? 0.6 : 0.12}]
    if {$net in {VIN CH REF}} {
        set x1 [expr {[tcl::mathfunc::min {*}[dict get $ends "$net@$yt"]] - 0.2}]
        set x2 [expr {$x1 + 0.6}]
    } elseif {$net eq "VSS"} {
        set layer metal4
        set w 0.9
        set x1 [expr {$xstar - 0.4}]
        set x2 [expr {$xstar + 1.4}]
    } else {
        set x1 0
        set x2 $width
    }
    box values [grid $x1] [grid [expr {$yt - $w}]] [grid $x2] [grid [expr {$yt + $w}]]
    label $net c $layer
    port make $index
    puts $places "set place($net) {[box values] $layer}"
    incr index
}
close $places
select top cell
writeall force
gds write stim_pixel_magic.gds
lef write stim_pixel.lef -hide
quit -noprompt
