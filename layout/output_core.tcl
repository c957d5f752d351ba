set root [file dirname [file dirname [file normalize [info script]]]]
set build $root/build/layout/output_core
file mkdir $build

proc device {cell params name} {
    global root build
    if {[catch {exec -ignorestderr klayout -zz -r $root/layout/pcell.py -rd cell=$cell -rd params=$params -rd name=$name -rd out=$build/$name.gds} message]} {
        puts stderr "output_core: $message"
        exit 1
    }
    gds read $build/$name.gds
}

proc place {cell x y {orientation 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orientation child 0 0 parent ${x}um ${y}um
}

proc rect {layers x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    foreach layer $layers {paint $layer}
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# A plate on several metals, tied by via arrays set in from its edge
proc plate {metals vias x1 y1 x2 y2 {inset 0.15}} {
    rect $metals $x1 $y1 $x2 $y2
    rect $vias [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}

# KIT DEVICES
# Lengths are rounded to the 5 nm grid, within 0.3% of the schematic.
# Tail resistor R_tail, trimmed against the drawn tail path (see the layout note)
set tail_w 40
set tail_l 1.005

gds readonly true
device npn13G2 Nx=5 q1_half
device npn13G2 Nx=5 q2_half
device npn13G2 Nx=10 cascode
device rppd w=1u,l=1.66u,b=0 base_feed
device rppd w=${tail_w}u,l=${tail_l}u,b=0 tail_resistor
device rsil w=4u,l=2.72u cascode_base
device rppd w=2u,l=0.5u,b=0 vcas_feed
device rppd w=4u,l=0.65u,b=0 common_damping
device cmim w=25.8u,l=25.8u base_mim
device cmim w=8.51u,l=8.51u coupling_mim
device rsil w=5u,l=2.29u supply_damping
device cmim w=36.5u,l=36.5u supply_mim
device rppd w=40u,l=0.53u,b=0 supply_feed
device rppd w=3u,l=0.655u,b=0 low_band_damping
device ptap1 w=1u,l=1u substrate_tap

load output_core -silent

# INPUT PAIR, ABBA
# Each half has its first emitter at its origin and its emitters on a 9.25 um Metal2 strip.
set halves {q1_half 0 q2_half 14.5 q2_half 29 q1_half 43.5}
foreach {cell x} $halves {
    place $cell $x 0
    if {$cell eq "q1_half"} {
        set emitter_bottom -13; set base_rail -16.5; set column_top 8
    } else {
        set emitter_bottom -7; set base_rail -8.5; set column_top 5.6
    }
    plate {m3 m4} via3 [expr {$x - 0.925}] $emitter_bottom [expr {$x + 8.325}] 0.77
    rect via2 [expr {$x - 0.8}] -0.68 [expr {$x + 8.2}] 0.66
    rect m1 [expr {$x + 3.45}] $base_rail [expr {$x + 3.95}] -1.02
    rect via1 [expr {$x + 3.5}] [expr {$base_rail + 0.05}] [expr {$x + 3.9}] [expr {$base_rail + 0.45}]

    # Collector strap and column
    # The Via1 rows sit above the collector strip, because Metal2 over the strip would lie 0.37 um
    # from the emitter strip. The Metal1 between them is wider than the strip to carry the 10 mA.
    rect m1 [expr {$x - 1.6}] 1.02 [expr {$x + 9}] 2.8
    rect via1 [expr {$x - 1.5}] 2.05 [expr {$x + 8.9}] 2.75
    rect m2 [expr {$x - 1.6}] 2.05 [expr {$x + 9}] 3.45
    rect m2 [expr {$x + 1.1}] 3.45 [expr {$x + 6.3}] $column_top
}

# Rails of the inner halves are short, so they never cross the outer halves' stubs.
# Each base rail runs below its own emitter rail, because a base rail across the other device's
# emitter stubs couples bp to en. Emitter capacitance raises the lower devices' Vce swing, so the
# emitter rails sit close under the row.
plate {m3 m4 m5} {via3 via4} -0.925 -13 51.825 -9.5
plate {m3 m4 m5} {via3 via4} 13.575 -7 37.325 -3.5
rect m2 -0.925 -16.5 51.825 -16
rect m2 13.575 -8.5 37.325 -8

# COLLECTOR PATHS
# Every element is within the kit's DC current rating at idle (see the layout note). Metal3 and
# Metal4 stay about 3 um above the emitter stubs to keep collector to emitter capacitance low.
# xp: the Q1 columns meet a Metal2 and Metal3 bus that runs into the cascode emitter band.
plate {m2 m3} via2 6.5 8 49.8 10.6

# xn: each Q2 column rises through a pad to a TopMetal1 bus, which passes over the Q1b column
# and lands on the cascode emitter band.
foreach x {14.5 29} {
    rect {m3 m4 m5} [expr {$x + 1.1}] 3.7 [expr {$x + 6.3}] 5.6
    rect {via2 via3 via4} [expr {$x + 1.2}] 3.8 [expr {$x + 6.2}] 5.5
    rect via5 [expr {$x + 1.7}] 3.9 [expr {$x + 5.7}] 5.4
}
rect m6 15.2 3.5 54 5.8
rect m6 52 3.5 54 8.9
rect m6 52 6.4 59.2 8.9
rect via5 52.35 6.8 58.85 8.5

# BASE FEEDS
place base_feed 22 -20
place base_feed 27.5 -20
rect m1 22.25 -18.21 22.75 -16
rect via1 22.3 -16.45 22.7 -16.05
rect m1 27.75 -18.21 28.25 -8
rect via1 27.8 -8.45 28.2 -8.05
rect m1 22.02 -21.2 28.48 -20.13

# TAIL RESISTOR AND GROUND
set tail_x [expr {25.45 - $tail_w / 2.0}]
set tail_x2 [expr {$tail_x + $tail_w}]
set tail_strip [expr {-38 + $tail_l + 0.13}]
place tail_resistor $tail_x -38

# Each contact gets two Via1 rows, because one row of 97 cuts is rated just under the 40 mA tail current.
rect m1 [expr {$tail_x + 0.02}] $tail_strip [expr {$tail_x2 - 0.02}] [expr {$tail_strip + 0.85}]
rect via1 [expr {$tail_x + 0.13}] [expr {$tail_strip + 0.05}] [expr {$tail_x2 - 0.13}] [expr {$tail_strip + 0.25}]
rect via1 [expr {$tail_x + 0.13}] [expr {$tail_strip + 0.6}] [expr {$tail_x2 - 0.13}] [expr {$tail_strip + 0.8}]
plate {m2 m3 m4 m5} {via2 via3 via4} [expr {$tail_x + 0.02}] $tail_strip [expr {$tail_x2 - 0.02}] -32.5 0.3
rect m1 [expr {$tail_x + 0.02}] -38.98 [expr {$tail_x2 - 0.02}] -38.13
rect via1 [expr {$tail_x + 0.13}] -38.38 [expr {$tail_x2 - 0.13}] -38.18
rect via1 [expr {$tail_x + 0.13}] -38.93 [expr {$tail_x2 - 0.13}] -38.73

# The ground plate spans the core whatever the resistor width, because the taps and the supply MIM land on it.
plate {m2 m3 m4 m5} {via2 via3 via4} 5.47 -44 45.43 -38.13 0.3
for {set x 7} {$x <= 42} {incr x 5} {
    place substrate_tap $x -43.2
    rect via1 [expr {$x + 0.15}] -43.05 [expr {$x + 0.85}] -42.35
}

# CASCODE PAIR
place cascode -14 14
place cascode 48.25 14

# Cascode emitters on Metal3
# Each Metal3 strip spreads its 20 mA along the cascode, helped by a Metal2 and Metal3 band below
# it where the strip alone is under its rating. The band has no Metal4 or Metal5, which would
# couple to the collector stack above.
rect via2 -14.8 13.3 3.45 14.68
rect m3 -14.925 12 3.5 14.77
rect m3 -10.5 8 6.5 12
plate m2 via2 -10.5 8 6.5 11.4
rect via2 47.45 13.3 65.7 14.68
rect m3 47.4 12 65.825 14.77
rect m3 52 6.6 60.7 12
plate {m3 m4 m5} {via3 via4} 52 6.6 59.2 8.7

# Collectors up to TopMetal1
# The stack starts 1.3 um above the emitter strip, because a stack beside it put 9 fF from
# collector to cascode emitter and raised the lower device's Vce peak.
foreach x {-14 48.25} {
    set x1 [expr {$x - 0.925}]
    set x2 [expr {$x + 17.575}]
    rect m1 $x1 15.02 $x2 17
    rect {m2 m3 m4 m5 m6} $x1 16.1 $x2 18.6
    rect via1 [expr {$x1 + 0.125}] 16.2 [expr {$x2 - 0.125}] 16.9
    rect {via2 via3 via4} [expr {$x1 + 0.125}] 16.25 [expr {$x2 - 0.125}] 18.45
    rect via5 [expr {$x1 + 0.525}] 16.5 [expr {$x2 - 0.525}] 18.1
}

# CASCODE BASE FEED
place cascode_base 8 13.5
place cascode_base 38.9 13.5
place common_damping 8 19.9
place common_damping 38.9 19.9
place vcas_feed 12.8 16.8
place vcas_feed 36.1 16.8
rect m1 3 11.6 12 12.98
rect m1 8.02 11.6 11.98 13.43
rect m1 38.9 11.6 47.9 12.98
rect m1 38.92 11.6 42.88 13.43
rect m1 8.02 16.29 11.98 19.77
rect m1 38.92 16.29 42.88 19.77
rect m1 11.98 16.37 12.82 16.67
rect m1 38.08 16.37 38.92 16.67
rect m1 12.82 17.43 38.08 18.3
rect m1 8.02 20.68 11 52.5
rect m1 39.9 20.68 42.88 52.5

# Base MIM C3 between kp and kn, common-mode MIM C4 from km to dgnd
place base_mim 12.55 21
place base_mim 12.55 51
rect {m2 m3 m4 m5} 8.1 17 11.9 19.1
rect {via1 via2 via3 via4} 8.3 17.2 11.7 18.9
rect m6 7.9 16.8 14 22.5
rect via5 8.4 17.3 11.6 18.8
rect {m2 m3 m4 m5} 39 17 42.8 19.1
rect {via1 via2 via3 via4} 39.2 17.2 42.6 18.9
rect m5 38.5 17 42.8 22
rect m6 7.9 50.2 14 52.8
rect m6 36.9 50.2 43 52.8
foreach {x1 x2} {8.1 11 40 42.8} {
    rect {m2 m3 m4 m5} $x1 50.5 $x2 52.5
    rect {via1 via2 via3 via4} [expr {$x1 + 0.2}] 50.7 [expr {$x2 - 0.2}] 52.3
    rect via5 [expr {$x1 + 0.3}] 50.8 [expr {$x2 - 0.3}] 52.2
}
rect m5 11.95 77 38.95 80

# OUTPUT COUPLING MIMS
place coupling_mim -9.7 20
place coupling_mim 52.2 20
rect m6 -9.28 16.1 -1.72 21
rect m6 52.62 16.1 60.18 21
rect m5 -10.3 28.5 -0.7 31.5
rect m5 51.6 28.5 61.2 31.5

# SUPPLY DECOUPLING
place supply_mim 58 -40
place supply_damping 70 1

# The vd stack is wider than R10, because its vias add to R10's 5 ohm.
rect m1 68 -2.5 77 0.93
rect {m2 m3 m4 m5} 68 -2.5 77 0.45
rect {via1 via2 via3 via4} 68.2 -2.3 76.8 0.25
rect m6 68 -4 77 0.45
rect via5 68.4 -2.1 76.6 0.05
plate {m2 m3 m4 m5} {via2 via3 via4} 45 -46 95.1 -40.4 0.3

# SUPPLY FEED
# R11 stands on end beside the vl plate, which also takes R10 and R13. Both of its contacts
# get two Via1 columns and a plate on Metal2 to Metal5 for the 40 mA stage current.
rect m1 70.02 3.36 74.98 8
rect via1 70.3 3.6 74.7 7.8
plate {m2 m3 m4 m5} {via2 via3 via4} 70.1 3.36 76.87 46 0.3
place supply_feed 77 46 90
rect m1 75.9 6.02 76.87 45.98
rect via1 76.62 6.15 76.82 45.85
rect via1 76.0 6.15 76.2 45.85
rect m1 77.66 6.02 78.6 45.98
rect via1 77.71 6.15 77.91 45.85
rect via1 78.35 6.15 78.55 45.85
plate {m2 m3 m4 m5} {via2 via3 via4} 77.66 6 81.5 46 0.3

# LOW-BAND DAMPING
# R12 and R13 sit outside the coupling MIMs, with dampp and dampn on Metal1 pads below them.
# Their vl ends meet on a TopMetal1 bus around the top of the core, clear of every RF net.
place low_band_damping -14.6 23
place low_band_damping 62.5 23
rect m1 -14.58 21.6 -11.62 22.87
rect m1 62.52 21.6 65.48 22.87

# vl bus
rect m6 70.1 3.3 74.9 82.6
rect via5 70.5 3.8 74.5 45.6
rect m6 -19.5 78.2 74.9 82.6
rect m6 -19.5 23.3 -15.5 82.6
rect m1 -19.3 23.785 -11.62 27.6
plate {m2 m3 m4 m5} {via1 via2 via3 via4} -19.3 23.8 -14.2 27.6 0.2
rect via5 -19.1 24 -15.9 27.4
rect m1 62.52 23.785 75.6 27.6
plate {m2 m3 m4 m5} {via2 via3 via4} 65.1 23.8 76.87 27.6 0.2
rect via1 65.3 24 75.4 27.4

# PORTS AND PROBED NETS
pin bp m2 40 -16.25
pin bn m2 25.45 -8.25
pin ep m3 25.45 -11.25
pin en m3 25.45 -5.25
pin tail m2 25.45 -34
pin cp m6 -5.5 18.5
pin cn m6 56.4 18.5
pin op m5 -5.5 30
pin on m5 56.4 30
pin vb m1 25.25 -20.7
pin vcas m1 25.45 17.85
pin dgnd m5 25.45 78.5
pin vcc m2 79.6 26
pin gnd m2 25.45 -41
pin vl m2 73.5 26
pin dampp m1 -13.1 22.2
pin dampn m1 64 22.2
pin xp m2 47.2 6
pin xn m2 32.7 3
pin kbp m1 6 12.2
pin kbn m1 44.9 12.2

gds write $build/../output_core.gds
quit -noprompt
