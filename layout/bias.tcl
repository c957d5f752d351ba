set build build/layout/bias
gds readonly true
gds rescale false
snap internal

# KIT DEVICES
# Each size is made once by layout/pcell.py, so devices of one size share a cell.
proc make {cell params} {
    global build
    set name [string map {= "" , _ . p} "${cell}_$params"]
    if {[cellname list exists $name] == 0} {
        exec klayout -zz -r layout/pcell.py -rd cell=$cell -rd params=$params -rd name=$name -rd out=$build/$name.gds
        gds read $build/$name.gds
        load bias
    }
    return $name
}

load bias
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# one cut of a contact type, centred at x y
proc cut {type x y} {
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# NET TRACKS
# gnd and vcc are wide, every other net has a 0.5 um Metal3 track at 1 um pitch.
# The nets of the lying silicide resistors come last, so their risers cross few tracks.
set nets {gnd vcc iref vb1 vb2 vb3 refcol refbase refemit refsil followcol followpull casbias vsink
    casemit1 casemit2 casemit3 sinkemit1 sinkemit2 sinkemit3 pulltail pulltail1 pulltail2 pulltail3 pullbias diode sensetop sensebase
    clampcol clampref clampdiode supplytap hold sinksil1 sinksil2 sinksil3 vsil1 vsil2 vsil3 vcas1 vcas2 vcas3}
set y 4.0
foreach net $nets {
    set width [expr {$net in {gnd vcc} ? 1.5 : 0.5}]
    set track($net) [expr {$y + $width / 2}]
    set half($net) [expr {$width / 2}]
    set y [expr {$y + $width + 0.5}]
}
set channel_top $y

# Metal2 strap from a contact at x y up to the track of net, with a via at each end.
proc strap {net x y {via1 1}} {
    global track
    if {$via1} {cut via1 $x $y}
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$track($net) + 0.15}]
    cut via2 $x $track($net)
}

# DEVICE ROW
# Every device proc takes the left edge of the device and returns its right edge.
# HBT origin at its first emitter: collector strip above, base strip below, emitter on Metal2.
proc hbt {left nx c b e} {
    set x [expr {$left + 3.35}]
    set cell [make npn13G2 Nx=$nx]
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um -2um
    set last [expr {$x + ($nx - 1) * 1.85}]
    strap $c [expr {$last + 0.6}] [expr {$nx == 1 ? -0.87 : -0.76}]
    rect metal1 [expr {$x - 1.85}] -3.26 [expr {$x - 0.9}] -3.02
    strap $b [expr {$x - 1.6}] -3.14
    strap $e $x -1.5 0
    return [expr {$last + 3.35}]
}

# Resistor of n serial segments (even), flipped so that both ends face the tracks.
# Every extra pair of heads adds what 0.276 um of rppd or 1.337 um of rsil adds, so the
# segments are shortened by that much and the folded resistor keeps its drawn value.
proc res {left cell w l n a b} {
    set x [expr {$left + 0.2}]
    set end [expr {$cell eq "rsil" ? 0.2 : 0.28}]
    set pitch [expr {$w + 1.0}]
    set name [make $cell w=${w}u,l=${l}u,NumberOfSegments=$n,SegmentSpacing=${pitch}u]
    box 0 0 0 0
    getcell $name child 0 0 parent ${x}um 0um v
    strap $a [expr {$x + $w / 2.0}] $end
    strap $b [expr {$x + ($n - 1) * $pitch + $w / 2.0}] $end
    return [expr {$x + ($n - 1) * $pitch + $w + 0.2}]
}

# Resistor in one piece: the far end is brought up beside the body.
proc res1 {left cell w l a b} {
    set x [expr {$left + 1.2}]
    set end [expr {$cell eq "rsil" ? 0.2 : 0.28}]
    set name [make $cell w=${w}u,l=${l}u]
    box 0 0 0 0
    getcell $name child 0 0 parent ${x}um -${l}um
    strap $a [expr {$x + $w / 2.0}] $end
    set bottom [expr {-$l - $end}]
    rect metal1 [expr {$x - 1.0}] [expr {$bottom - 0.15}] [expr {$x + 0.1}] [expr {$bottom + 0.15}]
    strap $b [expr {$x - 0.8}] $bottom
    return [expr {$x + $w + 0.2}]
}

# Thick-oxide nMOS of two fingers. The PCell contacts only source and drain, so both gates run up
# into a poly bar with its contact beside the device, and both sources join on a Metal1 bar below.
proc nmos {left w l d g s} {
    set x [expr {$left + 1.2}]
    set top -2.0
    set bottom [expr {$top - $w / 2.0}]
    set pitch [expr {$l + 0.38}]
    set cell [make nmosHV w=${w}u,l=${l}u,ng=2]
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${bottom}um

    # gate bar and contact
    set contact [expr {$x + 2 * $pitch + 0.7}]
    for {set gate 0} {$gate < 2} {incr gate} {
        set gate_left [expr {$x + 0.34 + $gate * $pitch}]
        rect poly $gate_left [expr {$top + 0.1}] [expr {$gate_left + $l}] [expr {$top + 0.85}]
    }
    rect poly [expr {$x + 0.34}] [expr {$top + 0.45}] [expr {$contact + 0.22}] [expr {$top + 0.85}]
    rect pc [expr {$contact - 0.08}] [expr {$top + 0.57}] [expr {$contact + 0.08}] [expr {$top + 0.73}]
    rect metal1 [expr {$contact - 0.15}] [expr {$top + 0.45}] [expr {$contact + 0.15}] [expr {$top + 1.35}]
    strap $g $contact [expr {$top + 1.1}]

    # drain
    set drain [expr {$x + 0.15 + $pitch}]
    rect metal1 [expr {$drain - 0.15}] [expr {$top - 1.25}] [expr {$drain + 0.15}] [expr {$top - 0.75}]
    strap $d $drain [expr {$top - 1.0}]

    # sources
    foreach source [list [expr {$x + 0.15}] [expr {$x + 0.15 + 2 * $pitch}]] {
        rect metal1 [expr {$source - 0.08}] [expr {$bottom - 0.6}] [expr {$source + 0.08}] [expr {$bottom + 0.1}]
    }
    rect metal1 [expr {$x - 1.0}] [expr {$bottom - 0.6}] [expr {$x + 0.23 + 2 * $pitch}] [expr {$bottom - 0.3}]
    strap $s [expr {$x - 0.8}] [expr {$bottom - 0.45}]
    return [expr {$contact + 0.4}]
}

proc tap {x} {
    set cell [make ptap1 w=1u,l=1u]
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um -1um
    strap gnd [expr {$x + 0.5}] -0.5
    return [expr {$x + 1.0}]
}

# reference and follower
set x 0.0
set x [expr {[tap $x] + 1.5}]
set x [expr {[res1 $x rppd 2 6.19 refemit refsil] + 1.5}]
set x [expr {[res1 $x rsil 0.5 5.57 refsil gnd] + 3.5}]
set x [expr {[hbt $x 1 refcol refbase refemit] + 1.0}]
set x [expr {[hbt $x 1 iref vcas3 refcol] + 1.0}]
set x [expr {[hbt $x 2 followcol iref vb3] + 1.5}]
set x [expr {[tap $x] + 1.5}]

# base feeds and follower supply
set x [expr {[res1 $x rppd 0.5 27.8 vb3 refbase] + 1.5}]
set x [expr {[res $x rppd 1 19.07 2 vb3 gnd] + 1.5}]
set x [expr {[res1 $x rppd 2 1.5 vb3 vb1] + 1.5}]
set x [expr {[res1 $x rsil 1 4.04 vb3 vb2] + 1.5}]
set x [expr {[res1 $x rppd 2 4.5 vcc followcol] + 3.5}]
set x [expr {[hbt $x 1 followcol casbias followpull] + 1.0}]
set x [expr {[hbt $x 10 followpull pullbias pulltail] + 1.5}]
set x [expr {[res $x rppd 0.5 39.86 2 followpull gnd] + 1.5}]

# cascode base lines
# Each rppd half of a vcas line stands beside the rppd half of its sink copy, alike and in one piece.
set x [expr {[res1 $x rppd 2 3.84 vcc vsil1] + 1.5}]
set x [expr {[res1 $x rppd 2 9.63 sinkemit1 sinksil1] + 1.5}]
set x [expr {[res1 $x rppd 2 2.305 vcc vsil2] + 1.5}]
set x [expr {[res1 $x rppd 2 4.59 sinkemit2 sinksil2] + 1.5}]
set x [expr {[res1 $x rppd 2 1.2 vcc vsil3] + 1.5}]
set x [expr {[res1 $x rppd 2 2.435 sinkemit3 sinksil3] + 3.5}]
set x [expr {[hbt $x 1 vcas1 casbias casemit1] + 1.0}]
set x [expr {[hbt $x 2 vcas2 casbias casemit2] + 1.0}]
set x [expr {[hbt $x 3 vcas3 casbias casemit3] + 1.0}]
set x [expr {[hbt $x 1 casemit1 vsink sinkemit1] + 1.0}]
set x [expr {[hbt $x 2 casemit2 vsink sinkemit2] + 1.0}]
set x [expr {[hbt $x 4 casemit3 vsink sinkemit3] + 1.0}]
set x [expr {[hbt $x 4 casemit1 pullbias pulltail1] + 1.0}]
set x [expr {[hbt $x 6 casemit2 pullbias pulltail2] + 1.0}]
set x [expr {[hbt $x 9 casemit3 pullbias pulltail3] + 1.5}]
set x [expr {[tap $x] + 1.5}]

# cascode base divider, one string of alike resistors
set x [expr {[res1 $x rppd 0.5 13.35 vcc casbias] + 1.5}]
set x [expr {[res1 $x rppd 0.5 8.78 casbias vsink] + 1.5}]
set x [expr {[res1 $x rppd 0.5 25.98 vsink gnd] + 1.5}]

# detector and clamp
set x [expr {[res $x rppd 0.5 22.2 2 vcc pullbias] + 1.5}]
set x [expr {[res1 $x rppd 0.5 17.63 pullbias diode] + 1.5}]
set x [expr {[res1 $x rppd 4 2.26 pulltail gnd] + 1.5}]
set x [expr {[res1 $x rppd 4 11.1 pulltail1 gnd] + 1.5}]
set x [expr {[res1 $x rppd 4 7.4 pulltail2 gnd] + 1.5}]
set x [expr {[res1 $x rppd 4 4.34 pulltail3 gnd] + 1.5}]
set x [expr {[res $x rppd 0.5 21.13 2 sensetop sensebase] + 1.5}]
set x [expr {[res $x rppd 0.5 26.49 4 vcc clampref] + 1.5}]
set x [expr {[res $x rppd 0.5 24.05 2 clampref clampdiode] + 3.5}]
set x [expr {[hbt $x 1 diode diode gnd] + 1.0}]
set x [expr {[hbt $x 5 pullbias sensebase gnd] + 1.0}]
set x [expr {[hbt $x 1 iref iref sensetop] + 1.0}]
set x [expr {[hbt $x 1 sensebase sensebase gnd] + 1.0}]
set x [expr {[hbt $x 1 clampcol clampref pullbias] + 1.0}]
set x [expr {[hbt $x 1 vcc vcc clampcol] + 1.0}]
set x [expr {[hbt $x 1 clampdiode clampdiode gnd] + 1.5}]
set x [expr {[tap $x] + 1.5}]

# supply hold
set x [expr {[res1 $x rhigh 0.5 40.4 vcc supplytap] + 1.5}]
set x [expr {[res1 $x rhigh 0.5 33.1 supplytap gnd] + 1.5}]
set x [expr {[res1 $x rhigh 0.5 18.4 vcc hold] + 1.5}]
set x [expr {[nmos $x 10 0.5 hold supplytap gnd] + 1.5}]
set x [expr {[hbt $x 2 vb3 hold gnd] + 1.5}]
set x [expr {[tap $x] + 1.5}]
set row_right $x

# MIMS
# The MIMs lie over the device row with their top edges in one line under the tracks.
# Each plate reaches its track through a Metal4 strap: the bottom plate by a Metal5 tab,
# the top plate by a TopMetal1 tab onto a Metal5 island beside the bottom plate.
set cap_top -1.3
set drops {}
proc mim {x size top bottom} {
    global cap_top track drops
    set cell [make cmim w=${size}u,l=${size}u]
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um [expr {$cap_top - $size}]um
    set y $cap_top
    rect metal5 [expr {$x + 1.0}] [expr {$y + 0.5}] [expr {$x + 3.0}] [expr {$y + 8.0}]
    set drop [expr {$x + 2.0}]
    lappend drops $drop
    cut via4 $drop [expr {$y + 7.5}]
    rect metal4 [expr {$drop - 0.2}] [expr {min($track($bottom), $y + 7.5) - 0.2}] [expr {$drop + 0.2}] [expr {max($track($bottom), $y + 7.5) + 0.2}]
    cut via3 $drop $track($bottom)
    set right [expr {$x + $size}]
    rect metal5 [expr {$right - 4.0}] [expr {$y + 1.6}] [expr {$right - 1.5}] [expr {$y + 8.0}]
    rect metal6 [expr {$right - 4.0}] [expr {$y - 0.5}] [expr {$right - 1.5}] [expr {$y + 6.0}]
    set drop [expr {$right - 2.75}]
    lappend drops $drop
    rect via5 [expr {$drop - 0.31}] [expr {$y + 4.38}] [expr {$drop + 0.31}] [expr {$y + 5.0}]
    cut via4 $drop [expr {$y + 7.5}]
    rect metal4 [expr {$drop - 0.2}] [expr {min($track($top), $y + 7.5) - 0.2}] [expr {$drop + 0.2}] [expr {max($track($top), $y + 7.5) + 0.2}]
    cut via3 $drop $track($top)
    return [expr {$right + 0.6}]
}

set x 0.0
set x [expr {[mim $x 36.51 iref gnd] + 3.0}]
set x [expr {[mim $x 44.72 vb1 gnd] + 3.0}]
set x [expr {[mim $x 44.72 vb2 gnd] + 3.0}]
set x [expr {[mim $x 44.72 vb3 gnd] + 3.0}]
set x [expr {[mim $x 25.82 vcas1 gnd] + 3.0}]
set x [expr {[mim $x 36.51 vcas2 gnd] + 3.0}]
set x [expr {[mim $x 44.72 vcas3 gnd] + 3.0}]
set right [expr {max($x, $row_right)}]

# SILICIDE PAIRS
# The silicide half of each vcas line and that of its sink copy are too long for the row, so
# they lie on their sides above the tracks, the sink copy just over the vcas half, and each
# end drops to its track on Metal4. No drop may pass within 1 um of a MIM strap.
proc riser {net x y} {
    global track
    foreach {via layer} {via1 metal2 via2 metal3} {
        cut $via $x $y
        rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    cut via3 $x $y
    rect metal4 [expr {$x - 0.2}] [expr {$track($net) - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cut via3 $x $track($net)
}

proc lying {left y w l a b} {
    set name [make rsil w=${w}u,l=${l}u]
    box 0 0 0 0
    getcell $name child 0 0 parent ${left}um [expr {$y + $w / 2.0}]um 90
    riser $a [expr {$left - 0.2}] $y
    riser $b [expr {$left + $l + 0.2}] $y
}

proc clear {ends} {
    global drops
    foreach end $ends {
        foreach drop $drops {
            if {abs($end - $drop) < 1.0} {return 0}
        }
    }
    return 1
}

# Sink copy 2 um left of the vcas half, so its left drop passes outside the vcas half's end.
proc pair {left vcas sink n} {
    global channel_top
    set lower [expr {$channel_top + 1.0}]
    set upper [expr {$lower + 1.6}]
    while {![clear [list [expr {$left - 2.2}] [expr {$left - 0.2}] [expr {$left + $vcas + 0.2}] [expr {$left - 1.8 + $sink}]]]} {
        set left [expr {$left + 0.5}]
    }
    lying $left $lower 0.5 $vcas vsil$n vcas$n
    lying [expr {$left - 2.0}] $upper 0.5 $sink sinksil$n gnd
    return [expr {$left - 1.4 + $sink}]
}

set x 4.0
set x [expr {[pair $x 35.65 89.4 1] + 4.0}]
set x [expr {[pair $x 21.4 42.6 2] + 4.0}]
set x [expr {[pair $x 11.15 22.6 3] + 4.0}]
set right [expr {max($x, $right)}]

# TRACKS AND LABELS
# Ports first, in the schematic's order, then every inner net that a testbench probes.
set ports {iref vb1 vb2 vb3 vcas1 vcas2 vcas3 vcc gnd}
foreach net $nets {
    rect metal3 -2.0 [expr {$track($net) - $half($net)}] $right [expr {$track($net) + $half($net)}]
}
foreach net $nets {
    box -2.0um [expr {$track($net) - 0.25}]um -1.0um [expr {$track($net) + 0.25}]um
    label $net c metal3
    if {$net in $ports} {
        port make [expr {[lsearch $ports $net] + 1}]
    }
}

gds write build/layout/bias.gds
quit -noprompt
