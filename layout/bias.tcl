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

proc place {cell x y {orientation ""}} {
    global drawing
    if {!$drawing} return
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um {*}$orientation
}

load bias
proc rect {layer x1 y1 x2 y2} {
    global drawing
    if {!$drawing} return
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc tag {net layer x1 y1 x2 y2} {
    global drawing
    if {!$drawing} return
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $net c $layer
}

# n cuts of a contact type in a row along x, centred at x y
proc cuts {type x y {n 1}} {
    set half [expr {0.205 * $n - 0.105}]
    rect $type [expr {$x - $half}] [expr {$y - 0.1}] [expr {$x + $half}] [expr {$y + 0.1}]
}

proc cut {type x y} {
    cuts $type $x $y 1
}

# half the width of metal that holds n cuts in a row
proc half {n} {
    return [expr {0.205 * $n - 0.055}]
}

# NET TRACKS
# Every net has a Metal3 track. The ports run the whole width, each in its own row, and every
# other track spans only its own straps and drops, so that tracks which lie apart share a row.
# The floorplan is laid out twice: the first pass draws nothing and only finds each net's span.
# gnd, vcc and the vcas3 path are wider for their DC current.
set ports {iref enable code0 code1 vb1 vb2 vb3 vcas1 vcas2 vcas3 vcc gnd}
set nets {gnd vcc iref enable code0 code1 vb1 vb2 vb3 vcas1 vcas2 vcas3 reference refcol refbase refemit refsil
    followcol followpull casbias vsink casemit1 casemit2 casemit3 sinkemit1 sinkemit2 sinkemit3 pulltail pulltail1
    pulltail2 pulltail3 pullbias diode sensebase clampcol clamptop clampref clampdiode supplytap hold inemit
    leg0emit leg1emit leg2emit leg3emit legsum mirror disable sinksil1 sinksil2 sinksil3 vsil1 vsil2 vsil3}
set wide {gnd 3.0 vcc 3.0 casemit3 1.0 sinkemit3 1.0 sinksil3 1.0 vsil3 1.0 vcas3 1.0}
foreach net $nets {
    set half($net) [expr {[dict exists $wide $net] ? [dict get $wide $net] / 2 : 0.25}]
    set track($net) 0.0
}
set channel_top 0.0

# Metal2 strap from a contact at x y up to the track of net, with n cuts at each end.
proc strap {net x y {n 1} {via1 1} {width 0}} {
    global track reach
    set w [expr {$width > 0 ? $width / 2 : [half $n]}]
    if {$via1} {cuts via1 $x $y $n}
    rect metal2 [expr {$x - $w}] [expr {$y - 0.15}] [expr {$x + $w}] [expr {$track($net) + 0.15}]
    cuts via2 $x $track($net) $n
    lappend reach($net) [expr {$x - $w}] [expr {$x + $w}]
}

# DEVICE ROW
# Every device proc takes the left edge of the device and returns its right edge.
# HBT origin at its first emitter: collector strip above, base strip below, emitter on Metal2.
# The collector strap sits at the right end of the collector strip and the emitter strap at the
# left end of the emitter plate, so that both can hold two cuts on one emitter.
proc hbt {left nx c b e {ncol 1} {nemit 1}} {
    set x [expr {$left + 3.35}]
    place [make npn13G2 Nx=$nx] $x -2
    set last [expr {$x + ($nx - 1) * 1.85}]
    strap $c [expr {$last + 0.925 - [half $ncol]}] [expr {$nx == 1 ? -0.87 : -0.76}] $ncol
    rect metal1 [expr {$x - 1.85}] -3.26 [expr {$x - 0.9}] -3.02
    strap $b [expr {$x - 1.6}] -3.14
    strap $e [expr {$x - 0.925 + [half $nemit]}] -1.5 $nemit 0
    return [expr {$last + 3.35}]
}

# Resistor of n serial segments (even), flipped so that both ends face the tracks.
# Every extra pair of heads adds what 0.276 um of rppd or 1.337 um of rsil adds, so the
# segments are shortened by that much and the folded resistor keeps its drawn value.
proc res {left cell w l n a b} {
    set x [expr {$left + 0.2}]
    set end [expr {$cell eq "rsil" ? 0.2 : 0.28}]
    set pitch [expr {$w + 1.0}]
    place [make $cell w=${w}u,l=${l}u,NumberOfSegments=$n,SegmentSpacing=${pitch}u] $x 0 v
    strap $a [expr {$x + $w / 2.0}] $end
    strap $b [expr {$x + ($n - 1) * $pitch + $w / 2.0}] $end
    return [expr {$x + ($n - 1) * $pitch + $w + 0.2}]
}

# Upper end of a standing resistor whose body top is at y = 0: n cuts on the head, or on a pad
# above it where the head is too narrow for them.
proc head {net x cell w n} {
    set end [expr {$cell eq "rsil" ? 0.2 : 0.28}]
    set centre [expr {$x + $w / 2.0}]
    set h [half $n]
    if {2 * $h > $w} {
        rect metal1 [expr {$centre - $h}] [expr {$end - 0.13}] [expr {$centre + $h}] [expr {$end + 0.55}]
        strap $net $centre [expr {$end + 0.3}] $n
    } else {
        strap $net $centre $end $n
    }
    return [expr {max($x + $w, $centre + $h)}]
}

# Resistor in one piece: the far end is brought up beside the body on a Metal1 jog, which is as
# tall as the cuts need for their current.
proc res1 {left cell w l a b {n 1}} {
    set h [half $n]
    set x [expr {$left + 0.65 + 2 * $h}]
    set end [expr {$cell eq "rsil" ? 0.2 : 0.28}]
    place [make $cell w=${w}u,l=${l}u] $x -$l
    set right [head $a $x $cell $w $n]
    set bottom [expr {-$l - $end}]
    set jog [expr {$n == 1 ? 0.3 : 0.45 * $n}]
    set far [expr {$x - 0.35 - $h}]
    rect metal1 [expr {$far - $h}] [expr {$bottom + 0.13 - $jog}] [expr {$x + $w - 0.02}] [expr {$bottom + 0.13}]
    strap $b $far [expr {$bottom + 0.13 - $jog / 2}] $n
    return [expr {$right + 0.2}]
}

proc tap {x {length 1}} {
    place [make ptap1 w=1u,l=${length}u] $x -$length
    strap gnd [expr {$x + 0.5}] -0.5
    return [expr {$x + 1.0}]
}

# KIT MOS
# The PCells contact only sources and drains. Every gate runs up into a poly bar above the
# device, contacted beside it on the given side, and every source and drain strip is widened
# under one cut.
proc strip {x l k} {
    return [expr {$x + 0.15 + $k * ($l + 0.38)}]
}

proc gates {x l ng top g side {offset 0.6}} {
    set pitch [expr {$l + 0.38}]
    set bar [expr {$top + 0.5}]
    if {$side eq "right"} {
        set contact [expr {[strip $x $l $ng] + $offset}]
        set from [expr {$x + 0.34}]
        set to [expr {$contact + 0.15}]
    } else {
        set contact [expr {[strip $x $l 0] - $offset}]
        set from [expr {$contact - 0.15}]
        set to [expr {$x + 0.34 + ($ng - 1) * $pitch + $l}]
    }
    for {set k 0} {$k < $ng} {incr k} {
        set gate [expr {$x + 0.34 + $k * $pitch}]
        rect poly $gate [expr {$top + 0.1}] [expr {$gate + $l}] [expr {$bar + 0.15}]
    }
    rect poly $from [expr {$bar - 0.15}] $to [expr {$bar + 0.15}]
    rect pc [expr {$contact - 0.08}] [expr {$bar - 0.08}] [expr {$contact + 0.08}] [expr {$bar + 0.08}]
    rect metal1 [expr {$contact - 0.15}] [expr {$bar - 0.15}] [expr {$contact + 0.15}] [expr {$bar + 0.6}]
    strap $g $contact [expr {$bar + 0.4}]
    return $contact
}

# MOS whose every strip rises on its own strap; nets names the strips from the left.
proc mos {left cell w l ng g nets {top -2.0}} {
    set x [expr {$left + 0.5}]
    set finger [expr {double($w) / $ng}]
    place [make $cell w=${w}u,l=${l}u,ng=$ng] $x [expr {$top - $finger}]
    set width [expr {$l < 0.3 ? 0.26 : 0.3}]
    for {set k 0} {$k <= $ng} {incr k} {
        set centre [strip $x $l $k]
        rect metal1 [expr {$centre - 0.11}] [expr {$top - 0.45}] [expr {$centre + 0.11}] [expr {$top - 0.05}]
        strap [lindex $nets $k] $centre [expr {$top - 0.25}] 1 1 $width
    }
    return [expr {[gates $x $l $ng $top $g right] + 0.65}]
}

# Thick-oxide PMOS on its side with its top at y = top, strips along x. Drain strips and source
# strips alternate from the top, drains naming each drain strip in turn. The n-well tie lies under
# the device, its active 0.9 um under the device's and so just outside the thick oxide, and one
# well rectangle covers both. The device lies under other devices of the row, so every strip,
# the tie and the gate bar beyond the right end rise to their tracks on Metal4.
proc lying_pmos {left top w l ng gate source drains bulk} {
    set x [expr {$left + 1.9}]
    set finger [expr {double($w) / $ng}]
    set pitch [expr {$l + 0.38}]
    set active [expr {$ng * $pitch + 0.3}]
    place [make pmosHV w=${w}u,l=${l}u,ng=$ng] $x $top 90

    # well tie
    set tie [expr {$top - $active - 0.9}]
    place [make ntap1 w=1u,l=[expr {$finger + 1.4}]u] [expr {$x - 1.4}] $tie 90
    rect nwell [expr {$x - 1.64}] [expr {$tie - 1.24}] [expr {$x + $finger + 0.62}] [expr {$top + 0.62}]
    riser $bulk [expr {$x - 1.0}] [expr {$tie - 0.5}]

    # strips
    set middle [expr {$x + $finger / 2.0 - $ng / 2.0}]
    for {set k 0} {$k <= $ng} {incr k} {
        set y [expr {$top - 0.15 - $k * $pitch}]
        set at [expr {$middle + $k}]
        set net [expr {$k % 2 ? $source : [lindex $drains [expr {$k / 2}]]}]
        rect metal1 [expr {$at - 0.25}] [expr {$y - 0.15}] [expr {$at + 0.25}] [expr {$y + 0.15}]
        riser $net $at $y
    }

    # gates
    set bar [expr {$x + $finger + 0.5}]
    set first [expr {$top - 0.34 - $l / 2.0}]
    for {set k 0} {$k < $ng} {incr k} {
        set centre [expr {$first - $k * $pitch}]
        rect poly [expr {$x + $finger + 0.1}] [expr {$centre - $l / 2.0}] [expr {$bar + 0.15}] [expr {$centre + $l / 2.0}]
    }
    rect poly [expr {$bar - 0.15}] [expr {$first - ($ng - 1) * $pitch - $l / 2.0}] [expr {$bar + 0.15}] [expr {$first + $l / 2.0}]
    rect pc [expr {$bar - 0.08}] [expr {$first - 0.08}] [expr {$bar + 0.08}] [expr {$first + 0.08}]
    rect metal1 [expr {$bar - 0.15}] [expr {$first - 0.15}] [expr {$bar + 0.15}] [expr {$first + 0.6}]
    riser $gate $bar [expr {$first + 0.4}]
    return [expr {$bar + 0.55}]
}

# LEG SWITCHES
# Each thin-oxide switch stands under its leg resistor. Its drain strips run straight up to a
# Metal1 bar under the resistor's lower head, its source strips run down to a Metal1 bar that
# rises to gnd on the left, and its gate is contacted beside it.
proc extend {x l k y1 y2} {
    set centre [strip $x $l $k]
    rect metal1 [expr {$centre - 0.17}] $y1 [expr {$centre + 0.17}] $y2
}

# Leg resistor, rppd 1 um wide and standing, top end on its emitter net. Returns its x.
proc leg {x l net n} {
    place [make rppd w=1u,l=${l}u] $x -$l
    head $net $x rppd 1 $n
    return $x
}

# Drain bar under the lower head of a leg resistor of length l, from x1 to x2, labelled
proc drains {net l x1 x2 {height 0.5}} {
    rect metal1 $x1 [expr {-$l - 0.43 - $height}] $x2 [expr {-$l - 0.13}]
    tag $net metal1 $x1 [expr {-$l - 0.43 - $height}] $x2 [expr {-$l - 0.43}]
    return [expr {-$l - 0.43 - $height}]
}

# Source bar under a switch, rising to gnd on the left at x
proc sources {x bottom x2 n} {
    set h [half $n]
    rect metal1 [expr {$x - $h}] [expr {$bottom - 0.9}] [expr {$x2 + 0.17}] [expr {$bottom - 0.3}]
    strap gnd $x [expr {$bottom - 0.6}] $n
}

# One switch of ng thin-oxide fingers under a leg resistor of length l
proc switched {left l net n w ng g switch {ncut 1}} {
    set x [expr {$left + 1.2 + [half $ncut]}]
    set active [expr {$ng * 0.51 + 0.3}]
    set finger [expr {double($w) / $ng}]
    set rx [expr {$x + ($active - 1.0) / 2.0}]
    leg $rx $l $net $n
    set last [expr {$ng % 2 ? $ng : $ng - 1}]
    set bar [drains $switch $l [expr {min($rx + 0.02, [strip $x 0.13 1] - 0.17)}] [expr {max($rx + 0.98, [strip $x 0.13 $last] + 0.17)}] [expr {0.3 + 0.25 * $ncut}]]
    set top [expr {$bar - 0.8}]
    set bottom [expr {$top - $finger}]
    place [make nmos w=${w}u,l=0.13u,ng=$ng] $x $bottom
    for {set k 0} {$k <= $ng} {incr k} {
        if {$k % 2} {
            extend $x 0.13 $k $top $bar
        } else {
            extend $x 0.13 $k [expr {$bottom - 0.6}] $bottom
        }
    }
    set far [expr {$x - 0.5 - [half $ncut]}]
    sources $far $bottom [strip $x 0.13 [expr {$ng - ($ng % 2)}]] $ncut
    set contact [gates $x 0.13 $ng $top $g right]
    return [expr {max($contact + 0.35, $rx + 1.2)}]
}

# Two switches side by side under one leg resistor, in parallel
proc parallel {left l net w gleft gright} {
    set x [expr {$left + 2.2}]
    set other [expr {$x + 0.81 + 0.6}]
    set finger [expr {double($w)}]
    set rx [expr {($x + $other + 0.81) / 2.0 - 0.5}]
    leg $rx $l $net 1
    set bar [drains leg1switch $l [expr {[strip $x 0.13 1] - 0.17}] [expr {[strip $other 0.13 1] + 0.17}]]
    set top [expr {$bar - 0.8}]
    set bottom [expr {$top - $finger}]
    foreach device [list $x $other] {
        place [make nmos w=${w}u,l=0.13u,ng=1] $device $bottom
        extend $device 0.13 1 $top $bar
        extend $device 0.13 0 [expr {$bottom - 0.6}] $bottom
    }
    sources [expr {$x - 1.2}] $bottom [strip $other 0.13 0] 1
    gates $x 0.13 1 $top $gleft left 0.45
    set contact [gates $other 0.13 1 $top $gright right]
    return [expr {$contact + 0.35}]
}

# Two switches stacked under one leg resistor, in series through a Metal1 bar between them
proc series {left l net w ng gupper glower} {
    set x [expr {$left + 1.55}]
    set active [expr {$ng * 0.51 + 0.3}]
    set finger [expr {double($w) / $ng}]
    set rx [expr {$x + ($active - 1.0) / 2.0}]
    leg $rx $l $net 1
    set bar [drains leg3switch $l [expr {min($rx + 0.02, [strip $x 0.13 1] - 0.17)}] [expr {max($rx + 0.98, [strip $x 0.13 1] + 0.17)}]]
    set top [expr {$bar - 0.8}]
    set bottom [expr {$top - $finger}]
    place [make nmos w=${w}u,l=0.13u,ng=$ng] $x $bottom
    set lower [expr {$bottom - 1.9}]
    set base [expr {$lower - $finger}]
    place [make nmos w=${w}u,l=0.13u,ng=$ng] $x $base
    rect metal1 [expr {[strip $x 0.13 0] - 0.17}] [expr {$bottom - 0.9}] [expr {[strip $x 0.13 $ng] + 0.17}] [expr {$bottom - 0.3}]
    tag leg3series metal1 [expr {[strip $x 0.13 0] - 0.17}] [expr {$bottom - 0.9}] [expr {[strip $x 0.13 $ng] + 0.17}] [expr {$bottom - 0.3}]
    for {set k 0} {$k <= $ng} {incr k} {
        if {$k % 2} {
            extend $x 0.13 $k $top $bar
            extend $x 0.13 $k $lower [expr {$bottom - 0.6}]
        } else {
            extend $x 0.13 $k [expr {$bottom - 0.6}] $bottom
            extend $x 0.13 $k [expr {$base - 0.6}] $base
        }
    }
    sources [expr {$x - 0.8}] $base [strip $x 0.13 $ng] 1
    gates $x 0.13 $ng $top $gupper right 0.45
    set contact [gates $x 0.13 $ng $lower $glower right 1.05]
    return [expr {$contact + 0.35}]
}

# MIMS
# The MIMs lie over the device row with their top edges in one line under the tracks.
# Each plate reaches its track through a Metal4 strap: the bottom plate by a Metal5 tab,
# the top plate by a TopMetal1 tab onto a Metal5 island beside the bottom plate.
set cap_top -1.3
proc mim {x size top bottom} {
    global cap_top track drops reach
    set y $cap_top
    place [make cmim w=${size}u,l=${size}u] $x [expr {$y - $size}]
    rect metal5 [expr {$x + 1.0}] [expr {$y + 0.5}] [expr {$x + 3.0}] [expr {$y + 8.0}]
    set drop [expr {$x + 2.0}]
    lappend drops $drop
    lappend reach($bottom) $drop
    cut via4 $drop [expr {$y + 7.5}]
    rect metal4 [expr {$drop - 0.2}] [expr {min($track($bottom), $y + 7.5) - 0.2}] [expr {$drop + 0.2}] [expr {max($track($bottom), $y + 7.5) + 0.2}]
    cut via3 $drop $track($bottom)
    set right [expr {$x + $size}]
    rect metal5 [expr {$right - 4.0}] [expr {$y + 1.6}] [expr {$right - 1.5}] [expr {$y + 8.0}]
    rect metal6 [expr {$right - 4.0}] [expr {$y - 0.5}] [expr {$right - 1.5}] [expr {$y + 6.0}]
    set drop [expr {$right - 2.75}]
    lappend drops $drop
    lappend reach($top) $drop
    rect via5 [expr {$drop - 0.31}] [expr {$y + 4.38}] [expr {$drop + 0.31}] [expr {$y + 5.0}]
    cut via4 $drop [expr {$y + 7.5}]
    rect metal4 [expr {$drop - 0.2}] [expr {min($track($top), $y + 7.5) - 0.2}] [expr {$drop + 0.2}] [expr {max($track($top), $y + 7.5) + 0.2}]
    cut via3 $drop $track($top)
    return [expr {$right + 0.6}]
}

# LYING RESISTORS
# The silicide half of each vcas line and that of its sink copy are too long for the row, so
# they lie on their sides above the tracks, the sink copy just over the vcas half, and each
# end drops to its track on Metal4. The four long rhigh resistors lie beside them. No drop may
# pass within 1.6 um of a MIM strap or of another drop.

# Stack of n cuts from Metal1 at x y up to Metal4, which runs to the track of net
proc riser {net x y {n 1}} {
    global track reach risers
    lappend risers $x
    set h [expr {max(0.2, [half $n])}]
    foreach {via layer} {via1 metal2 via2 metal3} {
        cuts $via $x $y $n
        rect $layer [expr {$x - $h}] [expr {$y - 0.2}] [expr {$x + $h}] [expr {$y + 0.2}]
    }
    cuts via3 $x $y $n
    rect metal4 [expr {$x - $h}] [expr {min($y, $track($net)) - 0.2}] [expr {$x + $h}] [expr {max($y, $track($net)) + 0.2}]
    cuts via3 $x $track($net) $n
    lappend reach($net) [expr {$x - $h}] [expr {$x + $h}]
}

# Resistor on its side from x = left, body centred on y. Where its current needs more cuts than
# its head holds, a Metal1 pad reaches outward from each head to hold them.
proc lying {cell left y w l a b {n 1}} {
    set end [expr {$cell eq "rsil" ? 0.2 : 0.28}]
    place [make $cell w=${w}u,l=${l}u] $left [expr {$y + $w / 2.0}] 90
    set reach [expr {2 * [half $n] - 0.3}]
    set tall [expr {0.2 * $n + 0.05}]
    if {$n > 1} {
        rect metal1 [expr {$left - $end - 0.13 - $reach}] [expr {$y - $tall}] [expr {$left - $end + 0.13}] [expr {$y + $tall}]
        rect metal1 [expr {$left + $l + $end - 0.13}] [expr {$y - $tall}] [expr {$left + $l + $end + 0.13 + $reach}] [expr {$y + $tall}]
    }
    set outward [expr {$n > 1 ? $reach / 2.0 : 0}]
    riser $a [expr {$left - $end - $outward}] $y $n
    riser $b [expr {$left + $l + $end + $outward}] $y $n
    return [list [expr {$left - $end - 2 * $outward - 0.2}] [expr {$left + $l + $end + 2 * $outward + 0.2}]]
}

proc clear {ends} {
    global drops risers
    foreach end $ends {
        foreach drop [concat $drops $risers] {
            if {abs($end - $drop) < 1.6} {return 0}
        }
    }
    return 1
}

# Sink copy 3 um left of the vcas half, so its left drop passes outside the vcas half's end.
proc pair {left vcas sink index n} {
    global channel_top
    set lower [expr {$channel_top + 1.0}]
    set upper [expr {$lower + 1.6}]
    set out [expr {0.2 + ($n > 1 ? [half $n] - 0.15 : 0)}]
    while {![clear [list [expr {$left - 3.0 - $out}] [expr {$left - $out}] [expr {$left + $vcas + $out}] [expr {$left - 3.0 + $sink + $out}]]]} {
        set left [expr {$left + 0.5}]
    }
    lying rsil $left $lower 0.5 $vcas vsil$index vcas$index $n
    set ends [lying rsil [expr {$left - 3.0}] $upper 0.5 $sink sinksil$index gnd $n]
    return [lindex $ends 1]
}

# Pull resistor on one of the two levels. An upper drop passes the lower level, so no drop may
# come near another.
proc pull {left level l a b} {
    global channel_top
    set y [expr {$channel_top + 1.0 + 1.6 * $level}]
    while {![clear [list [expr {$left - 0.3}] [expr {$left + $l + 0.3}]]]} {
        set left [expr {$left + 0.5}]
    }
    return [lindex [lying rhigh $left $y 0.5 $l $a $b] 1]
}

# FLOORPLAN
# Returns the right edge of the cell.
proc floorplan {} {
    # reference and follower
    set x 0.0
    set x [expr {[tap $x] + 1.5}]
    set x [expr {[res1 $x rppd 2 6.19 refemit refsil 2] + 1.5}]
    set x [expr {[res1 $x rsil 0.5 5.57 refsil gnd 2] + 3.5}]
    set x [expr {[hbt $x 1 refcol refbase refemit 2 2] + 1.0}]
    set x [expr {[hbt $x 1 reference vcas3 refcol 2 2] + 1.0}]
    set x [expr {[hbt $x 8 followcol reference vb3 2 2] + 1.5}]
    set x [expr {[tap $x] + 1.5}]

    # base feeds and follower supply
    set x [expr {[res1 $x rppd 0.5 27.8 vb3 refbase] + 1.5}]
    set x [expr {[res $x rppd 1 19.07 2 vb3 gnd] + 1.5}]
    set x [expr {[res1 $x rppd 2 1.505 vb3 vb1] + 1.5}]
    set x [expr {[res1 $x rsil 1 4.04 vb3 vb2] + 1.5}]
    set x [expr {[res1 $x rppd 2 4.5 vcc followcol 2] + 3.5}]
    set x [expr {[hbt $x 1 followcol casbias followpull] + 1.0}]
    set x [expr {[hbt $x 10 followpull pullbias pulltail] + 1.5}]
    set x [expr {[res $x rppd 0.5 39.86 2 followpull gnd] + 1.5}]

    # cascode base lines
    # Each rppd half of a vcas line stands beside the rppd half of its sink copy, alike and in
    # one piece.
    set x [expr {[res1 $x rppd 2 3.84 vcc vsil1] + 1.5}]
    set x [expr {[res1 $x rppd 2 9.63 sinkemit1 sinksil1] + 1.5}]
    set x [expr {[res1 $x rppd 2 2.305 vcc vsil2 2] + 1.5}]
    set x [expr {[res1 $x rppd 2 4.59 sinkemit2 sinksil2 2] + 1.5}]
    set x [expr {[res1 $x rppd 2 1.2 vcc vsil3 3] + 1.5}]
    set x [expr {[res1 $x rppd 2 2.435 sinkemit3 sinksil3 3] + 3.5}]
    set x [expr {[hbt $x 1 vcas1 casbias casemit1] + 1.0}]
    set x [expr {[hbt $x 2 vcas2 casbias casemit2 2 2] + 1.0}]
    set x [expr {[hbt $x 3 vcas3 casbias casemit3 3 3] + 1.0}]
    set x [expr {[hbt $x 1 casemit1 vsink sinkemit1] + 1.0}]
    set x [expr {[hbt $x 2 casemit2 vsink sinkemit2 2 2] + 1.0}]
    set x [expr {[hbt $x 4 casemit3 vsink sinkemit3 3 3] + 1.0}]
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
    set x [expr {[res $x rppd 0.5 21.13 2 vb3 sensebase] + 1.5}]
    set x [expr {[res $x rppd 0.5 26.49 4 vcc clampref] + 1.5}]
    set x [expr {[res $x rppd 0.5 24.05 2 clampref clampdiode] + 3.5}]
    set x [expr {[hbt $x 1 diode diode gnd] + 1.0}]
    set x [expr {[hbt $x 5 pullbias sensebase gnd] + 1.0}]
    set x [expr {[hbt $x 1 sensebase sensebase gnd] + 1.0}]
    set x [expr {[hbt $x 1 clampcol clampref pullbias] + 1.0}]
    set x [expr {[hbt $x 1 vcc vcc clamptop] + 1.0}]
    set x [expr {[hbt $x 1 clamptop clamptop clampcol] + 1.0}]
    set x [expr {[hbt $x 1 clampdiode clampdiode gnd] + 1.5}]
    set x [expr {[tap $x] + 1.5}]

    # supply hold
    set x [expr {[res1 $x rhigh 0.5 40.4 vcc supplytap] + 1.5}]
    set x [expr {[res1 $x rhigh 0.5 33.1 supplytap gnd] + 1.5}]
    set x [expr {[res1 $x rhigh 0.5 18.4 vcc hold] + 1.5}]
    set shallow $x
    set x [expr {[mos $x nmosHV 10 0.5 2 supplytap {gnd hold gnd}] + 1.5}]
    set x [expr {[hbt $x 2 vb3 hold gnd] + 1.5}]
    set x [expr {[tap $x] + 1.5}]

    # reference input and code legs
    # The input HBT and the four legs stand side by side, and so do their emitter resistors further
    # on, each with its switch under it.
    set x [expr {[hbt $x 4 iref iref inemit 2 2] + 1.0}]
    set x [expr {[hbt $x 2 legsum iref leg0emit] + 1.0}]
    set x [expr {[hbt $x 1 legsum iref leg1emit] + 1.0}]
    set x [expr {[hbt $x 1 legsum iref leg2emit] + 1.0}]
    set x [expr {[hbt $x 1 legsum iref leg3emit] + 1.0}]
    set x [expr {[hbt $x 4 mirror casbias legsum 2 2] + 1.5}]

    # enable
    set x [expr {[tap $x] + 1.0}]
    set x [expr {[mos $x nmosHV 1 0.5 1 enable {gnd disable}] + 1.5}]
    set x [expr {[mos $x nmosHV 10 0.5 1 disable {gnd iref}] + 1.5}]
    set x [expr {[tap $x] + 1.5}]

    # reference mirror
    # MMIRROR and MREFERENCE share one PCell of 12 fingers, 100 um wide, which lies 3 um under
    # the deepest of the devices from MSUPPLYSENSE to here. Drain strips alternate between the
    # two, so that the fingers run A B B A A B B A A B B A and both centroids fall on the middle
    # finger line.
    set drains {mirror reference mirror reference mirror reference mirror}
    set end [lying_pmos [expr {$shallow + 2.0}] -16.5 1200 0.5 12 mirror vcc $drains vcc]
    set x [expr {max($x, $end + 3.0)}]

    # code leg switches
    set x [expr {[tap $x 36] + 0.5}]
    set x [expr {[switched $x 2.04 inemit 2 40 4 iref inswitch 2] + 0.5}]
    set x [expr {[switched $x 4.705 leg0emit 1 20 2 enable leg0switch] + 0.5}]
    set x [expr {[parallel $x 20.79 leg1emit 5 code0 code1] + 0.5}]
    set x [expr {[switched $x 15.25 leg2emit 1 7 1 code1 leg2switch] + 0.5}]
    set x [expr {[series $x 12.16 leg3emit 16 2 code0 code1] + 1.5}]
    set x [expr {[tap $x 36] + 1.5}]
    set x [expr {[res1 $x rhigh 0.5 20 legsum gnd] + 1.5}]
    set row_right $x

    # MIMs
    set x 0.0
    set x [expr {[mim $x 36.51 reference gnd] + 3.0}]
    set x [expr {[mim $x 44.72 vb1 gnd] + 3.0}]
    set x [expr {[mim $x 44.72 vb2 gnd] + 3.0}]
    set x [expr {[mim $x 44.72 vb3 gnd] + 3.0}]
    set x [expr {[mim $x 25.82 vcas1 gnd] + 3.0}]
    set x [expr {[mim $x 36.51 vcas2 gnd] + 3.0}]
    set x [expr {[mim $x 44.72 vcas3 gnd] + 3.0}]
    set x [expr {[mim $x 10 vcc disable] + 3.0}]
    set right [expr {max($x, $row_right)}]

    # lying resistors
    set x 5.0
    set x [expr {[pair $x 35.65 89.4 1 1] + 4.0}]
    set x [expr {[pair $x 21.4 42.6 2 2] + 4.0}]
    set x [expr {[pair $x 11.15 22.6 3 3] + 4.0}]
    set lower $x
    set upper [expr {$x + 38.0}]
    set lower [expr {[pull $lower 0 73.5 enable gnd] + 3.0}]
    set upper [expr {[pull $upper 1 73.5 code0 gnd] + 3.0}]
    set lower [expr {[pull $lower 0 73.5 code1 gnd] + 3.0}]
    set upper [expr {[pull $upper 1 73.5 vcc disable] + 3.0}]
    set right [expr {max($lower, $upper, $right)}]
    return $right
}

# SPANS
proc pass {} {
    global nets reach drops risers
    foreach net $nets {
        set reach($net) {}
    }
    set drops {}
    set risers {}
    return [floorplan]
}

set drawing 0
set right [pass]
foreach net $nets {
    if {$net in $ports} {
        set from($net) -2.0
        set to($net) $right
    } else {
        set from($net) [expr {[tcl::mathfunc::min {*}$reach($net)] - 1.5}]
        set to($net) [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.5}]
    }
}

# ROWS
# gnd and vcc lie nearest the devices, then the other ports in the schematic's order, then the
# other tracks packed from the left: each row takes the leftmost track that starts at least
# 0.5 um past its last one.
set rows {}
foreach net {gnd vcc iref enable code0 code1 vb1 vb2 vb3 vcas1 vcas2 vcas3} {
    lappend rows [list $net]
}
set left {}
foreach net $nets {
    if {$net ni $ports} {
        lappend left [list $net $from($net)]
    }
}
set left [lmap item [lsort -real -index 1 $left] {lindex $item 0}]
while {[llength $left] > 0} {
    set row {}
    set end -1e9
    set rest {}
    foreach net $left {
        if {$from($net) >= $end + 0.5} {
            lappend row $net
            set end $to($net)
        } else {
            lappend rest $net
        }
    }
    lappend rows $row
    set left $rest
}

set y 4.0
foreach row $rows {
    set width [expr {2 * [tcl::mathfunc::max {*}[lmap net $row {set half($net)}]]}]
    foreach net $row {
        set track($net) [expr {$y + $width / 2}]
    }
    set y [expr {$y + $width + 0.5}]
}
set channel_top $y

# DRAWING
set drawing 1
pass
foreach net $nets {
    rect metal3 $from($net) [expr {$track($net) - $half($net)}] $to($net) [expr {$track($net) + $half($net)}]
    tag $net metal3 $from($net) [expr {$track($net) - 0.25}] [expr {$from($net) + 1.0}] [expr {$track($net) + 0.25}]
    if {$net in $ports} {
        port make [expr {[lsearch $ports $net] + 1}]
    }
}

gds write build/layout/bias.gds
quit -noprompt
