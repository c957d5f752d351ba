Output core layout
==================

The output cascode core (output_core) is drawn in Magic by ``layout/output_core.tcl`` from kit PCells, each made by ``layout/pcell.py`` and read after ``gds readonly true``. ``make layout`` writes ``build/layout/output_core.gds``, and ``make png`` draws the picture below from it.

.. image:: output_core.png
   :width: 100%

Floorplan
---------

- The input pair sits on one row as four npn13G2 halves of Nx = 5, in the order Q1 Q2 Q2 Q1 on a 14.5 um pitch. Both devices have their emitter centroid at x = 25.45 um. The halves of Q1 are cell q1_half and those of Q2 are cell q2_half, so the centroid check can tell them apart.
- The inner halves (Q2) have short rails for en, bn and xn that end before the outer halves, and the outer halves (Q1) have long rails for ep, bp and xp further out. No rail crosses a stub of the other device on the same metal.
- The emitter rails are 3.5 um wide on Metal3, Metal4 and Metal5, close under the row, fed by 9.25 um wide Metal3 and Metal4 stubs. Each base rail (Metal2, 0.5 um) runs below its own device's emitter rail, so no base wire crosses the other device's emitter. The 500 ohm base feeds sit below the rails.
- The collectors run on Metal2 rails up to the cascode emitters on Metal3. The cascode collector stacks start 1.3 um above the cascode emitter strip to keep collector to emitter capacitance low (see the design-failure note on the output Vce peak).
- The cascode pair (Nx = 10) sits above the row as mirror images. Its bases leave sideways on Metal1 to the cascode-base feed between the two devices, where C3 (kp to kn) and above it C4 (km to dgnd) are placed.
- Each cascode collector goes straight up through a via stack to TopMetal1, which is also the top plate of its series MIM (C5, C6). op and on are the Metal5 bottom plates.
- R_tail is a 40 um wide rppd below the pair, strapped along both contacts on Metal2 to Metal5. Only gnd taps the substrate, through eight ptap1 under the gnd plate. dgnd is the Metal5 bottom plate of C4 and taps nothing.
- The supply damping resistor and the 2 pF decoupling MIM sit at the right.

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
     - base and collector rails of the pair
   * - kbp, kbn
     - Metal1
     - cascode base leads
   * - cp, cn
     - TopMetal1
     - collector straps
   * - op, on, dgnd
     - Metal5
     - MIM bottom plates
   * - vb, vcas, vcc
     - Metal1
     - resistor leads

DRC (the kit's KLayout deck) and LVS (netgen) pass with ``signoff run signoff/output_core.toml --only drc,lvs``, which reports an area of 14169 um2 (output_core.area_um2).

Drawn tail-path resistance
--------------------------

The output current flows through about 7.5 ohm of tail path per side, so each ohm of drawn metal and vias in ep, en, tail and gnd moves it by about 12%. The extraction gives capacitance only, so we estimate that resistance from the drawn geometry and carry it as three resistors in ``spice/output.spice`` (rwep, rwen and rwtail, in series with the coils). The sheet and via resistances are the kit's typical values from its Magic extraction rules: 88 mohm per square on Metal2 to Metal5 and 9 ohm per Via1 to Via4 cut. The Via1 cuts inside the npn13G2 PCell are left out, because its emitter pin is on Metal2.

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
     - 97 Via1 cuts on each R_tail contact, spreading in the Metal2 to Metal5 straps
     - 2 x 0.093 + 0.03 = 0.22 ohm

The ep rail is longer than the en rail, so the sides differ by 0.08 ohm, about 1% of current. R_tail was retrimmed from l = 0.59 um (5.58 ohm) to l = 0.55 um (5.33 ohm) to take up the drawn path. The Via1 rows on the R_tail contacts are most of the estimate. The kit's high-end extraction values (20 ohm a cut) would roughly double it, and the resistors do not follow the corners.

.. list-table:: Output stage with the extracted core and the three resistors (CI run of make test, commit ef937b8, bias also extracted)
   :header-rows: 1

   * - Corner
     - i_output_ma
     - From 40 mA
     - Chain OP1dB (dBm)
     - Vce peak at 2.625 V, 85 C (V)
   * - tt
     - 40.11
     - +0.3%
     - 10.11
     - 1.455
   * - slow_cold
     - 39.81
     - -0.5%
     - 8.56
     - 1.551
   * - slow_hot
     - 38.63
     - -3.4%
     - 7.33
     - 1.551
   * - fast_cold
     - 40.53
     - +1.3%
     - 10.48
     - 1.550

The Vce column is the highest HBT of the chain, which is the driver cascode at slow process and the output lower device at tt and fast process. Before the layout the schematic gave 40.15 mA at tt (signoff sim, schematic with 5 fF wire loads). In the same CI run the output stage alone (output_stage testbench, signoff/output_core.toml) gives an OP1dB of 10.53 dBm at tt and 8.99 dBm at slow_hot, its worst corner.

Centroid check
--------------

signoff does not check matching, so ``make centroid`` runs ``layout/centroid.py`` on ``build/layout/output_core.gds``. It takes the area centroid of the emitter windows (EmWind) of every q1_half and every q2_half placed in output_core, and fails unless the two coincide within 0.1 um. It also fails when the file, the cell or either device is missing. The drawn core gives 0.000 um. The planted fault ``tests/faults/output_pair_aabb.patch`` places the halves AABB, which moves the centroids 29 um apart, and ``signoff run signoff/output_core.toml --only faults`` shows it caught.
