Output collector paths over the kit's current ratings
=====================================================

What we saw
-----------

Checked against the DC current ratings of the kit's technology LEF, the collector paths of the first drawn output core were over at five places on each side. Each input-pair half carries 10 mA at idle and each side 20 mA. The widths and cut counts below are read from the layout script.

.. list-table:: Collector paths of the core at commit 9361376
   :header-rows: 1

   * - Element
     - Drawn
     - Rated (mA)
     - Idle (mA)
   * - Metal1 collector strap of each half
     - 1 um
     - 1
     - 10
   * - Via1 at the top of each strap
     - 4 cuts
     - 1.6
     - 10
   * - Metal2 collector rail
     - 1 um
     - 2
     - 10
   * - Metal3 route to the cascode emitter
     - 1.5 um
     - 3
     - 20
   * - Via2 from the xp and xn rails to the route
     - 20 cuts
     - 8
     - 20

While redrawing them we found two more, estimated from the drawing. The collector strip inside each npn13G2 PCell (0.44 um of Metal1) carried about 4.4 mA along its length to the strap in its middle. The Metal3 strip over each cascode emitter (2.77 um, rated 5.5 mA) carried about 15 mA along the cascode from the route at its end.

Cause
-----

The collector wiring was kept narrow for the collector capacitance that had raised the lower device's Vce peak (see the design-failure note on the output Vce peak), and it was never checked against a current rating. What wider wiring would cost in capacitance and Vce margin had not been measured.

Fix
---

- Each half's collector strip lies inside Metal1 10.6 um wide with two Via1 rows of 25 cuts above the strip, under a Metal2 strap and a 5.2 um Metal2 column. The strip now carries its current across its width only.
- The xp bus is Metal2 and Metal3, 2.6 um each, and runs into a Metal2 and Metal3 band under the left cascode's emitter strip. The xn bus is 2.3 um of TopMetal1 from the Q2 pads over the Q1b column to a landing on a Metal3 band under the right cascode's emitter strip. The bands carry the emitter strips' current where the strips alone are under their rating.
- ``make ratings`` checks 63 cross-sections of the collector paths, the cascode collectors and the emitter rails against their idle currents, and ``make test`` runs it (see the output core layout note, Current ratings).

The redraw added 7.8 fF on xp and 7.2 fF on xn, of which 5.2 and 5.0 fF go to ground, 1.1 and 1.4 fF to ep and en, and under 0.4 fF to cp and cn (``signoff extract`` on the layouts of commits 9361376 and d31d3ba). The compression testbench gave the figures below (``signoff sim signoff/hawtern.toml compression`` at fast_cold and tt on the same two layouts, with the bias of commit 9361376 in both).

.. list-table:: Compression testbench before (commit 9361376) and after (commit d31d3ba)
   :header-rows: 1

   * - Point
     - vce_peak_v before
     - vce_peak_v after
     - op1db_dbm before
     - op1db_dbm after
     - HBT at the peak
   * - fast_cold
     - 1.5495
     - 1.5527
     - 10.425
     - 10.451
     - output lower device, n side
   * - fast_cold, 2.625 V, 85 C
     - 1.5705
     - 1.5719
     - 10.021
     - 10.055
     - output lower device, n side
   * - fast_cold, 2.625 V, 85 C, worst of five samples
     - 1.6037
     - 1.6073
     - 9.951
     - 9.985
     - output lower device, n side (sample 3)
   * - tt
     - 1.4378
     - 1.4377
     - 10.007
     - 10.043
     - driver cascode, n side
   * - tt, 2.625 V, -20 C
     - 1.5003
     - 1.5019
     - 10.339
     - 10.374
     - output lower device, n side
   * - tt, 2.625 V, 85 C
     - 1.4648
     - 1.4642
     - 9.743
     - 9.786
     - output lower device, n side

The small-signal gain rose by 0.07 dB at fast_cold and 0.09 dB at tt, so the 1-dB point came about 0.03 dB later, and the peak moved by -0.6 to +3.6 mV. The fast_cold samples at 85 C were over 1.6 V before the redraw as well, which is the bias's own margin and not the layout's. In these runs fast_cold and its point at 2.625 V and -20 C gave the same figures.
