Output core layout
==================

The output cascode core (output_core) is drawn in Magic by ``layout/output_core.tcl`` from kit PCells, each made by ``layout/pcell.py`` and read after ``gds readonly true``. ``make layout`` writes ``build/layout/output_core.gds``, and ``make png`` draws the picture below from it.

``make layout`` gives each cell's script its own TMPDIR under ``build/layout/CELL/tmp``, which the KLayout runs inherit, because the kit's PCell library writes its modules under fixed names in the temp folder. Two ``make layout`` runs started together, one in this tree and one in a clone of commit d9bb3b4, both wrote output_core and bias in about 4 minutes.

.. image:: output_core.png
   :width: 100%

Floorplan
---------

- The input pair sits on one row as four npn13G2 halves of Nx = 5, in the order Q1 Q2 Q2 Q1 (Q1a, Q2a, Q2b and Q1b from the left) on a 14.5 um pitch. Both devices have their emitter centroid at x = 25.45 um. The halves of Q1 are cell q1_half and those of Q2 are cell q2_half, so the centroid check can tell them apart.
- The inner halves (Q2) have short rails for en and bn that end before the outer halves, and the outer halves (Q1) have long rails for ep and bp further out. No rail crosses a stub of the other device on the same metal.
- The emitter rails are 3.5 um wide on Metal3, Metal4 and Metal5, close under the row, fed by 9.25 um wide Metal3 and Metal4 stubs. Each base rail (Metal2, 0.5 um) runs below its own device's emitter rail, so no base wire crosses the other device's emitter. The 500 ohm base feeds sit below the rails.
- Each half's collector leaves its strip through two Via1 rows above it and rises in a Metal2 column. The Q1 columns meet the xp bus (Metal2 and Metal3), which runs left into a band under the left cascode's emitter strip. The Q2 columns rise through Metal3 to Metal5 pads to the xn bus on TopMetal1, which passes over the Q1b column and lands on a band under the right cascode's emitter strip. Metal3 and Metal4 stay about 3 um above the emitter stubs, and the bands have no Metal4 or Metal5 near the collector stacks.
- The cascode collector stacks start 1.3 um above the cascode emitter strip to keep collector to emitter capacitance low (see the design-failure note on the output Vce peak).
- The cascode pair (Nx = 10) sits above the row as mirror images. Its bases leave sideways on Metal1 to the cascode-base feed between the two devices, where C3 (kp to kn) and above it C4 (km to dgnd) are placed.
- Each cascode collector goes straight up through a via stack to TopMetal1, which is also the top plate of its series MIM (C5, C6). op and on are the Metal5 bottom plates.
- R_tail is a 40 um wide rppd below the pair, strapped along both contacts on Metal2 to Metal5. Only gnd taps the substrate, through eight ptap1 under the gnd plate. dgnd is the Metal5 bottom plate of C4 and taps nothing.
- The 2 pF decoupling MIM (C7) sits at the lower right on the gnd plate, with its 5 ohm damping resistor R10 above it.
- The supply feed resistor R11 (rppd, 40 um by 0.53 um) stands on end at the right above C7, between the vcc plate on its right and the vl plate on its left. Both plates are Metal2 to Metal5, and each contact of R11 has two Via1 columns, because it carries the stage's 40 mA. The vl plate reaches down to R10 and also takes R13.
- The low-band damping resistors R12 and R13 (rppd, 3 um by 0.655 um) sit just outside the coupling MIMs, above the cascodes, so dampp and dampn lie next to cp and cn. Their vl ends meet on a TopMetal1 bus about 4 um wide that runs up the left side, across the top above C4 and down the right side to the vl plate. The bus passes no RF net, and against the extraction of the core before these resistors the totals on cp, cn, op, on and xn moved by 0.07 fF or less.

.. list-table:: Labels in the top cell
   :header-rows: 1

   * - Net
     - Metal
     - Place
   * - ep, en
     - Metal3
     - middle of each emitter rail
   * - tail, gnd
     - Metal2
     - middle of the R_tail straps
   * - bp, bn, xp, xn
     - Metal2
     - base rails and collector columns of the pair
   * - kbp, kbn
     - Metal1
     - cascode base leads
   * - cp, cn
     - TopMetal1
     - collector straps
   * - op, on, dgnd
     - Metal5
     - MIM bottom plates
   * - vb, vcas
     - Metal1
     - resistor leads
   * - vcc, vl
     - Metal2
     - middle of the R11 plates
   * - dampp, dampn
     - Metal1
     - pads below R12 and R13

DRC (the kit's KLayout deck) and LVS (netgen) pass with ``signoff run signoff/output_core.toml``, which reports an area of 14738 um2 (output_core.area_um2) on the layout of commit d31d3ba. The redrawn collector paths lie inside the core's old outline, so the area is that of the core before them. The core was 14169 um2 before the supply feed and the damping resistors were added.

Every length is drawn on the kit's 5 nm grid, within 0.3% of the schematic (R11 0.53 um for 0.529 um, R12 and R13 0.655 um for 0.654 um). R_tail is drawn at its schematic length of 1.005 um. LVS allows 1%.

Current ratings
---------------

The kit's technology LEF rates DC current at 1 mA per um of Metal1, 2 mA per um of Metal2 to Metal5, 15 mA per um of TopMetal1, 0.4 mA per Via1 to Via4 cut and 1.4 mA per TopVia1 cut. These are ratings for the average DC current, so every element is held to its idle current: 10 mA in each input-pair half, 20 mA in each side's xp or xn path and cascode, and 40 mA in R_tail and R11. Near the 1-dB point a half carries about twice its idle current at the signal peaks.

R11 and R_tail each carry the stage's 40 mA. Each of their contacts has two Via1 rows of 97 cuts (77.6 mA) under a Metal2 to Metal5 plate as wide as the resistor, and the Metal1 of the contact is widened outward from the PCell to hold the second row.

The collector paths are drawn as follows (the design-failure note on the output collector ratings describes the earlier drawing).

- Each half's collector strip (the PCell's 0.44 um of Metal1) lies inside Metal1 10.6 um wide, which holds two Via1 rows of 25 cuts above the strip. The rows stay off the strip, because Metal2 over it would lie 0.37 um from the emitter strip. A Metal2 strap over the rows feeds a Metal2 column 5.2 um wide in the middle of the half.
- The xp bus carries Q1b's 10 mA on Metal2 and Metal3, 2.6 um each, to the Q1a column. From there a Metal2 and Metal3 band 17 um long under the left cascode's emitter strip spreads the side's 20 mA along the strip.
- Each Q2 column rises through a Metal3 to Metal5 pad (44 cuts a level, 10 TopVia1 cuts) to the xn bus, 2.3 um of TopMetal1. The bus passes over the Q1b column and rises 2.0 um wide to a landing of 16 TopVia1 cuts on a Metal3 to Metal5 pad, which joins a Metal3 band under the right cascode's emitter strip.
- The cascode's emitter strip (2.77 um of Metal3 over the PCell's 1.55 um of Metal2) draws its current evenly from 45 Via2 columns, so where a band ends the strip carries only the share of the columns beyond it.

``make ratings`` runs ``layout/ratings.py`` on ``build/layout/output_core.gds``. It holds a table of 63 path cross-sections, each with its idle current, the layers that carry it and a cut line across the path (or a box around its cuts). It sums the drawn width that crosses each cut line, or counts the cuts in each box, and fails when an element is under its rating, or when the file, the cell, a layer or the metal at a cut is missing. Via levels in series are separate elements, each rated for the whole current. The drawn core passes every element.

.. list-table:: Drawn capacity against idle current (``make ratings`` on the layout of commit d31d3ba)
   :header-rows: 1

   * - Element
     - Drawn
     - Rated (mA)
     - Idle (mA)
   * - Metal1 over each collector strip
     - 10.6 um
     - 10.6
     - 10
   * - Via1 of each half
     - 50 cuts
     - 20.0
     - 10
   * - Metal2 strap beside each column
     - 1.4 um
     - 2.8
     - 2.4 (12 of the 50 Via1 cuts)
   * - Metal2 column of each half
     - 5.2 um
     - 10.4
     - 10
   * - Via2, Via3 and Via4 of each Q2 pad
     - 44 cuts a level
     - 17.6
     - 10
   * - TopVia1 of each Q2 pad
     - 10 cuts
     - 14.0
     - 10
   * - xn bus, TopMetal1
     - 2.3 um
     - 34.5
     - 20
   * - xn rise to the landing, TopMetal1
     - 2.0 um
     - 30.0
     - 20
   * - xn landing, TopVia1
     - 16 cuts
     - 22.4
     - 20
   * - xn landing, Via4 and Via3
     - 56 cuts a level
     - 22.4
     - 20
   * - Via2 from the Q1b column to the xp bus
     - 55 cuts
     - 22.0
     - 10
   * - xp bus, Metal2 and Metal3
     - 2.6 um each
     - 10.4
     - 10
   * - xp band at the Q1a column, Metal2 and Metal3
     - 4.96 and 6.77 um
     - 23.5
     - 20
   * - Cascode emitter Via2
     - 135 cuts
     - 54.0
     - 20
   * - Left emitter strip past its band, Metal2 and Metal3
     - 1.55 and 2.77 um
     - 8.7
     - 4.9 (11 of 45 columns)
   * - Right emitter strip left of the landing
     - 1.55 and 2.77 um
     - 8.7
     - 5.3 (12 of 45 columns)
   * - Right band past the landing, Metal2 and Metal3
     - 1.55 and 8.17 um
     - 19.4
     - 7.1 (16 of 45 columns)
   * - Cascode collector Via1 (cp, cn)
     - 90 cuts
     - 36.0
     - 20
   * - Cascode collector Via2 to Via4
     - 190 cuts a level
     - 76.0
     - 20
   * - Cascode collector TopVia1
     - 42 cuts
     - 58.8
     - 20
   * - ep and en rails, Metal3 to Metal5
     - 3.5 um each
     - 21.0
     - 10
   * - Emitter stub of each half, Metal3 and Metal4
     - 9.25 um each
     - 37.0
     - 10
   * - Emitter Via2 of each half
     - 66 cuts
     - 26.4
     - 10

The Metal1 above each collector strip, the columns and the xp bus keep 4 to 6% margin. The current rises through that Metal1 from the collector contacts, which span 9.05 um of the strip, to the Via1 rows. The metal inside the kit's PCells is not checked.

Collector path capacitance
--------------------------

The collector paths added about 7 fF on each of xp and xn, most of it to ground, and left cp and cn where they were. We compared ``signoff extract signoff/output_core.toml output_core`` on the layouts of commits 9361376 and d31d3ba.

.. list-table:: Extracted capacitance, before and after the redraw (fF)
   :header-rows: 1

   * - Net
     - Before
     - After
     - Change
     - Largest changes
   * - xp
     - 18.54
     - 26.30
     - +7.76
     - gnd +5.21, ep +1.12, kbp +0.42, xn +0.33, kbn +0.27, cp +0.18
   * - xn
     - 15.84
     - 23.03
     - +7.19
     - gnd +5.00, en +1.42, cn +0.36, xp +0.33, ep +0.17
   * - cp
     - 13.93
     - 13.91
     - -0.02
     - xp +0.18, gnd -0.19
   * - cn
     - 13.90
     - 13.85
     - -0.05
     - xn +0.36, gnd -0.44
   * - ep
     - 21.24
     - 21.89
     - +0.65
     - xp +1.12, xn +0.17, gnd -0.63
   * - en
     - 11.24
     - 11.90
     - +0.67
     - xn +1.42, gnd -0.73

xp and xn are the cascode emitters, which have a low impedance, so their capacitance to ground costs little gain. In the compression testbench at fast_cold and tt the redraw moved the Vce peak by -0.6 to +3.6 mV and OP1dB by +0.03 to +0.04 dB (see the design-failure note on the output collector ratings). The earlier rise of the output lower device's Vce peak came from cp to xp coupling, from bp to en coupling and from the emitter rails' capacitance to ground (see the design-failure note on the output Vce peak). Trial layouts showed the trade.

- Metal2 over the collector strip (the Via1 rows on the strip) added 2.6 fF from xp to ep, against 1.1 fF with the rows above the strip (``signoff extract`` of the trial).
- With Metal4 and Metal5 in the bands under the cascode emitters, cp to xp rose by 0.44 fF instead of 0.18 fF, and a Metal2 to Metal5 xp bus 1.4 um wide put about 2 fF more on xp to ground than the Metal2 and Metal3 bus (a scratch Magic extraction of the trials, which leaves out part of the substrate capacitance).

Drawn tail-path resistance
--------------------------

The output current flows through about 8.5 ohm of tail path, most of it R_tail (8.3 ohm at tt), so each ohm of drawn metal and vias in ep, en, tail and gnd moves it by about 12%. The extraction gives capacitance only, so we estimate that resistance from the drawn geometry and carry it as three resistors in ``spice/output.spice`` (rwep, rwen and rwtail, in series with the coils). The sheet and via resistances are the kit's typical values from its Magic extraction rules: 88 mohm per square on Metal2 to Metal5, 18 mohm per square on TopMetal1, 9 ohm per Via1 to Via4 cut and 2.2 ohm per TopVia1 cut. The Via1 cuts inside the npn13G2 PCell are left out, because its emitter pin is on Metal2.

.. list-table:: Estimate at typical sheet and via resistance
   :header-rows: 1

   * - Path
     - Drawn
     - Resistance
   * - ep, per Q1 half
     - 66 Via2 cuts, 1.2 squares of Metal3 and Metal4, 6.2 squares of Metal3 to Metal5
     - 0.136 + 0.054 + 0.182 = 0.37 ohm
   * - ep, both halves (rwep)
     -
     - 0.19 ohm
   * - en, per Q2 half
     - 66 Via2 cuts, 0.6 squares of Metal3 and Metal4, 2.1 squares of Metal3 to Metal5
     - 0.136 + 0.025 + 0.061 = 0.22 ohm
   * - en, both halves (rwen)
     -
     - 0.11 ohm
   * - tail and gnd (rwtail)
     - 194 Via1 cuts in two rows on each R_tail contact, spreading in the Metal2 to Metal5 straps
     - 2 x 0.046 + 0.03 = 0.12 ohm

The ep rail is longer than the en rail, so the sides differ by 0.08 ohm, about 1% of current. The second Via1 row on each R_tail contact (see Current ratings) halved the via term, so rwtail fell from 0.22 to 0.12 ohm. The output stage alone at tt then drew 40.35 mA against 40.00 mA with 0.22 ohm (the output_stage testbench on the extracted core), so R_tail went from 0.99 to 1.005 um, which brings it back to 40.01 mA. The kit's high-end extraction values (20 ohm a cut) would roughly double the estimate, and the resistors do not follow the corners.

The supply side carries no estimate. The contacts of R11 add about 0.1 ohm to its 5.2 ohm, which costs 4 mV of headroom at 40 mA and does not set the current. The vias and TopMetal1 on the vl side add about 1.4 ohm to R12, 0.1 ohm to R13 and 0.6 ohm to R10.

.. list-table:: Output stage alone on the extracted core (output_stage testbench, ``signoff run signoff/output_core.toml``)
   :header-rows: 1

   * - Corner
     - i_output_ma
     - From 40 mA
     - OP1dB (dBm)
   * - tt
     - 40.35
     - +0.9%
     - 10.15
   * - slow_cold
     - 39.78
     - -0.5%
     - 9.15
   * - slow_hot
     - 39.10
     - -2.3%
     - 7.87
   * - fast_cold
     - 40.96
     - +2.4%
     - 10.60

The testbench's post step stopped in that run, because ``measure compression`` requires ``ic_`` columns that the output_stage testbench does not write, so the row itself gave no value. The figures above were read from the run's records by the same measure, on scratch copies with constant ``ic_`` columns added. The testbench has written its own ``ic_`` columns since, and the row gives its value.

Centroid check
--------------

signoff does not check matching, so ``make centroid`` runs ``layout/centroid.py`` on ``build/layout/output_core.gds``. It takes the area centroid of the emitter windows (EmWind) of every q1_half and every q2_half placed in output_core, and fails unless the two coincide within 0.1 um. It also fails when the file, the cell or either device is missing. The drawn core gives 0.000 um. The planted fault ``tests/faults/output_pair_aabb.patch`` places the halves AABB, which moves the centroids 29 um apart, and ``signoff run signoff/output_core.toml --only faults`` shows it caught.

Bias layout
===========

The bias (bias) is drawn in Magic by ``layout/bias.tcl`` in the same way as the output core, from kit PCells made one at a time by ``layout/pcell.py``, its MOS devices included (nmos, nmosHV and pmosHV). Its devices stand in one row under the Metal3 tracks, and the eight MIMs lie over the left part of the row on Metal5 and TopMetal1. The reference mirror lies on its side under the right part of the row. The silicide halves of the vcas lines and of their sink copies, and the four long rhigh resistors, lie on their sides above the tracks.

Floorplan
---------

The row runs from left to right in the groups below, most of them closed by a ptap1 on gnd. Only gnd taps the substrate, and the mirror's n-well is tied to vcc.

- Reference and follower: RREF, RREFSIL, QREF, QREFCAS and QFOLLOW (Nx = 8).
- Base feeds and follower supply: RREFBASE, RPULLDOWN, RSTAGE1, RSTAGE2, RFOLLOW, QFOLLOWCAS, QFOLLOWPULL (Nx = 10) and RFOLLOWBLEED.
- Cascode base lines: the rppd halves RVCAS1, RSINK1, RVCAS2, RSINK2, RVCAS3 and RSINK3 in pairs, then QVCAS1 to QVCAS3, QSINK1 to QSINK3 (Nx = 1, 2, 4) and QPULL1 to QPULL3 (Nx = 4, 6, 9).
- Cascode base divider: RCASTOP, RSINKTOP and RSINKBOTTOM side by side as one string.
- Detector and clamp: RPULLTOP, RPULLBOTTOM, the pull emitter resistors RTAIL and RPULLTAIL1 to RPULLTAIL3, RSENSETOP, RCLAMPTOP, RCLAMPBOTTOM and their seven HBTs, among them the clamp's two stacked diodes QCLAMPTOP and QCLAMPTOP2.
- Supply hold: RTAPTOP and RTAPBOTTOM side by side, RHOLD, MSUPPLYSENSE and QHOLD.
- Reference input: QIN, QLEG0 to QLEG3 and QLEGCAS side by side.
- Enable: MINVERT and MSHUNT between two ptap1.
- Code legs: RIN and RLEG0 to RLEG3 standing side by side, each with its switch under it, between two ptap1 36 um long, so that every switch lies within 20 um of a tie (LU.b). MLEG1A and MLEG1B stand side by side under RLEG1, and MLEG3A stands over MLEG3B under RLEG3. RLEGBLEED closes the row.

MMIRROR and MREFERENCE are one pmosHV of 12 fingers, 100 um by 0.5 um each. Standing, it would make the cell about 55 um deeper, so it lies on its side under the devices from MSUPPLYSENSE to MSHUNT, its n-well 3.4 um under MSHUNT, the deepest of them. An ntap1 lies under it along its whole length, its active 0.9 um under the device's and so just outside the thick oxide (TGO.b), with one n-well over both, so every p+ active lies within 20 um of the tie (LU.a). Every source and drain strip, the tie and the gate bar beyond the right end rise to their tracks on stacks of one cut at each level and Metal4 above, which passes over the devices of the row. The strips rise near the middle of the device.

The MIMs are CIREF, CVB1 to CVB3, CVCAS1 to CVCAS3 and CDISABLE (10 um, vcc on its top plate) from left to right, each with its top edge on one line under the tracks. The lying resistors are RVCASSIL1 to RVCASSIL3 and RSINKSIL1 to RSINKSIL3 in pairs, and RENABLEDOWN, RCODE0DOWN, RCODE1DOWN and RDISABLE (rhigh, 0.5 um wide, 73.5 um long) on the same two levels to their right. Each end drops to its track on Metal4, and the script keeps every drop at least 1.6 um from every MIM strap and from every other drop, because a drop from the upper level passes the lower one.

The MOS PCells contact only sources and drains. Every gate of a standing device runs up into a poly bar above it, contacted beside it, and every source and drain strip rises on its own Metal2 strap. The leg switches are wired in place instead. Their drain strips run straight up on Metal1 to a bar under the lower head of their resistor, their source strips run down to a Metal1 bar that rises to gnd beside the column, and the local nets (inswitch, leg0switch to leg3switch and leg3series) are labelled on those bars.

Tracks
------

Every net has a labelled Metal3 track, so a testbench reaches every inner net of the extracted bias. The 12 ports run the whole width, each in its own row, with gnd and vcc nearest the devices. Every other track spans only its own straps and drops, and the script packs these tracks from the left into shared rows, 0.5 um apart within a row. For this it lays the floorplan out twice: the first pass draws nothing and only records where each net is reached. The 42 inner tracks fill 11 rows, so the track band is 30.5 um tall, against 61.5 um with a row for each net (the layout of commit d2dce6c).

Matched devices
---------------

.. list-table:: Matched devices
   :header-rows: 1

   * - Devices
     - Drawn
     - Placement
   * - QIN and QLEG0 to QLEG3
     - npn13G2, Nx = 4, 2, 1, 1 and 1
     - side by side in one row
   * - RIN and RLEG0 to RLEG3
     - rppd, 1 um wide, 2.04, 4.705, 20.79, 15.25 and 12.16 um
     - standing side by side, tops in one line, each switch under its resistor
   * - MMIRROR and MREFERENCE
     - one pmosHV, 12 fingers of 100 um by 0.5 um
     - drain strips alternate, so the fingers run A B B A A B B A A B B A and both devices have their centroid at the middle of the device
   * - RVCAS1 and RSINK1, RVCAS2 and RSINK2, RVCAS3 and RSINK3
     - rppd, 2 um wide, 3.84 and 9.63 um, 2.305 and 4.59 um, 1.2 and 2.435 um
     - standing side by side in the row
   * - RVCASSIL1 and RSINKSIL1, RVCASSIL2 and RSINKSIL2, RVCASSIL3 and RSINKSIL3
     - rsil, 0.5 um wide, 35.65 and 89.4 um, 21.4 and 42.6 um, 11.15 and 22.6 um
     - lying above the tracks, the sink copy 1.6 um above the vcas half
   * - RCASTOP, RSINKTOP and RSINKBOTTOM
     - rppd, 0.5 um wide, 13.35, 8.78 and 25.98 um
     - standing side by side in the row
   * - RTAPTOP and RTAPBOTTOM
     - rhigh, 0.5 um wide, 40.4 and 33.1 um
     - standing side by side in the row

Each vcas drop is set by the ratio of RVCASn and RVCASSILn to RSINKn and RSINKSILn, so each half stands or lies beside its partner, alike in width and orientation. No resistor of these pairs is folded. The row is about 46 um deep, set by the 44.72 um MIMs, and RSINKSIL1 is 89.4 um long. Each extra pair of heads adds what 1.337 um of rsil adds, and shortening the segments by that much would leave the summed length 1.5% short, past the 1% that LVS allows (see the design-failure note on folded resistors in the drawn bias). Without that correction the ratio of the pair would move by about 2%. The three silicide pairs therefore lie above the tracks, each resistor in one piece.

Every length lies on the kit's 5 nm grid and equals the schematic, except RLEG0 (4.705 um for 4.706 um), RSTAGE1 (1.505 um for 1.504 um) and RVCAS3 (1.2 um for 1.202 um), all within 0.2%.

Current ratings
---------------

The kit's DC ratings (1 mA per um of Metal1, 2 mA per um of Metal2 to Metal5, 0.4 mA per Via1 to Via3 cut) hold on every path of the bias at its current at each of the four corners. A strap or a riser of several cuts holds them in one row across it, with the same count at each via level. The currents below were read at the end of a 600 ns power-up transient of the whole amplifier with the schematic bias, from a copy of the operating_point testbench that saves device currents, run with ``signoff sim --schematic`` at each corner on the schematic of commit 0ef96b5.

.. list-table:: Paths above 0.4 mA
   :header-rows: 1

   * - Path
     - Current at tt (mA)
     - Highest (mA)
     - Drawn
   * - RVCAS3, RVCASSIL3, QVCAS3, QSINK3, RSINK3 and RSINKSIL3
     - 0.75 to 0.84
     - 1.00 (fast_cold)
     - three cuts at each strap and riser, Metal1 jogs and pads at least 1.3 um tall, Metal4 drops 1.12 um wide, tracks 1 um of Metal3
   * - RVCAS2, RVCASSIL2, QVCAS2, QSINK2, RSINK2 and RSINKSIL2
     - 0.41 to 0.47
     - 0.56 (fast_cold)
     - two cuts at each strap and riser
   * - RFOLLOW and QFOLLOW
     - 0.32 to 0.35
     - 0.55 (slow_hot)
     - two cuts at each strap
   * - QIN, RIN and MIN
     - 0.50
     - 0.50
     - two cuts at each strap, a Metal1 drain bar 0.8 um tall, drain extensions 0.34 um wide (0.25 mA each), a source bar 0.6 um tall
   * - QREF, QREFCAS, RREF and RREFSIL
     - 0.47
     - 0.49 (fast_cold)
     - two cuts at each strap, a Metal1 pad over the narrow RREFSIL head
   * - QLEGCAS and MMIRROR, MREFERENCE
     - 0.48 and 0.47
     - 0.49 (fast_cold)
     - two cuts at each QLEGCAS strap, one riser for each PMOS strip, which carries at most 0.17 mA (0.09 mA on each side of its riser)
   * - vcc and gnd
     - about 3 and 3.5
     -
     - tracks 3 um of Metal3

Every other path stays under 0.4 mA, so one cut holds it. The clamp's diodes QCLAMPTOP and QCLAMPTOP2 carry at most 0.05 mA (slow_hot), and RSENSETOP carries 0.03 mA from vb3. The metal inside the kit's PCells is not checked, nor does any script count the bias's cuts as ``make ratings`` does for the output core.

Results
-------

``signoff run signoff/bias.toml`` after ``make netlists layout`` at commit 0ef96b5, with CIREF then 60 um square, ends in SIGNOFF PASS. With CIREF back at 36.51 um, the CI run of ``.ci/run`` on a clean clone at commit 22e0156 ends in SIGNOFF PASS for bias at 45050 um2 and 1928 fF of wiring capacitance, extracted layout, with bias_loop_pm 65.6 deg at worst (fast_cold) and bias_startup 24.96 dB at worst (slow process, 85 C, 2.375 V). The figures below are from commit 0ef96b5. DRC (the kit's KLayout deck) finds no violation, and LVS matches every device and the 12 ports. The cell is 45050 um2 (bias.area_um2, 534 by 84 um), as it was for the older schematic at commit 219c5e9. It was 71977 um2 with a track row for each net and the mirror in the row (``signoff run signoff/bias.toml --only drc,lvs`` at commit d2dce6c) and 39437 um2 before the reference input, the code legs and enable (CI run at commit 8948ab8). The extraction holds 1937 fF of wiring capacitance (bias.wiring_fF), against 1929 fF at commit 219c5e9.

The extracted netlist holds 118 devices against the schematic's 93, because it lists every MOS finger (12 in the mirror, 2 in MSUPPLYSENSE, 13 in the thin-oxide switches) and every segment of a folded resistor (14 for 6 resistors) as its own device.

.. list-table:: Rows on the extracted bias (same run)
   :header-rows: 1

   * - Row
     - Worst
     - Where
     - Range
     - Limit
   * - bias_startup
     - 24.96 dB
     - slow process, 85 C, 2.375 V
     - 24.96 to 33.72 dB over 16 points
     - at least 10 dB
   * - bias_loop_pm
     - 78.65 deg
     - fast_cold
     - 82.45 (tt), 93.98 (slow_cold), 88.92 (slow_hot) deg
     - at least 45 deg

The lowest phase margin was 67.03 deg with the older schematic (the run at commit 219c5e9).

Each startup run took 155 to 187 s of ngspice CPU time on the extracted bias in that run. At tt, 85 C and 2.375 V it took 168 s, against 109 s with the schematic bias (``signoff sim signoff/bias.toml startup --corner tt --schematic --at temp=85 --at vdd=2.375`` at commit 0ef96b5), and both gave 28.77 dB.
