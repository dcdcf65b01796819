# load reads a stim_strip.mag left here by an earlier run, so delete it first
file delete -force stim_strip.mag

drc off
units microns
source stim_pixel_pins.tcl
load stim_pixel
load stim_strip
box values 0 0 0 0

# four tiles abutted along the row
set width 162.0
for {set k 0} {$k < 4} {incr k} {
    box values 0 0 0 0
    getcell stim_pixel child 0 0 parent [expr {$k * $width}] 0
    identify x[expr {$k + 1}]
}

# ports: the rails once across the strip, VSS at the first tile's star, each tile's VIN, CH and REF
set index 1
foreach net {VDDH VSS VBP VCP VCN VBPS VNS RNG RNGB PCHB PREFB NCH NREF SHB WAKE WAKEB} {
    lassign $place($net) x1 y1 x2 y2 layer
    if {$net ne "VSS"} {
        set x1 0
        set x2 [expr {4 * $width}]
    }
    box values $x1 $y1 $x2 $y2
    label $net c $layer
    port make $index
    incr index
}
for {set k 0} {$k < 4} {incr k} {
    foreach net {VIN CH REF} {
        lassign $place($net) x1 y1 x2 y2 layer
        set dx [expr {$k * $width}]
        box values [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2
        label $net[expr {$k + 1}] c $layer
        port make $index
        incr index
    }
}

select top cell
writeall force
gds write stim_strip_magic.gds
quit -noprompt
