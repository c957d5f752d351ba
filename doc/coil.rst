Coil model
==========

Every coil of the amplifier is the lumped subcircuit ``coil`` in ``spice/coil.spice``. The specification fixes its Q at 15 at 60 GHz and nothing else, so the model keeps exactly that and gives the coil a DC resistance and a loss against frequency of its own. It has three parts in series:

* a DC resistance R_dc;
* the main inductance, which tops the coil up to exactly L at 60 GHz;
* four loss rungs, each a resistor in parallel with an inductor, with corners at 3.75, 15, 60 and 240 GHz. A rung is a short at DC, so the rest of the 60 GHz loss, omega_0 L / 15 less R_dc, sits in them.

With each rung's inductance in proportion to 1/sqrt(f) of its corner, the resistance grows about as sqrt(f), like skin effect. The coil's DC drop is therefore its R_dc alone, and every DC drop that the operating point needs is a kit resistor in a core.

DC resistance
-------------

R_dc defaults to an estimate from drawn metal. The coil is taken as a one-turn loop of TopMetal2, 10 um wide and 3 um thick at 11 mohm/sq (the kit's typical sheet resistance in Magic's extraction rules). The loop radius r follows from L = mu0 r (ln(8 r / a) - 2), with a the strip's geometric mean distance, 0.2235 times the sum of width and thickness, and the model solves it with three Newton steps. R_dc is then the sheet resistance times the loop's squares. A one-turn loop is the longest metal for a given L, so the estimate errs high. Vias and underpasses are left out.

Brackets
--------

Two deck parameters bracket the model, and own rows of signoff/hawtern.toml hold the figures that each end moves:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Ends
   * - coil_rdc
     - -1, the drawn-metal estimate
     - 0 and 0.25, as fractions of omega_0 L / 15 (zero is floored at 1 mohm, because 1 uohm stalled the power testbench)
   * - coil_shape
     - 0, skin-effect loss
     - 1, the high-Q end, where the 60 GHz rung takes all but a hundredth of the other rungs' share

Figures
-------

``make coil`` on the coil model of commit 76e24be (unchanged in value since commit 6eabf45) runs ``benches/coil.sp`` in ngspice alone (no kit models) and prints R_dc and Q at 20, 60 and 120 GHz for six inductances at both ends of both brackets. A selection:

.. list-table::
   :header-rows: 1

   * - L
     - R_dc, estimate
     - Share of omega_0 L / 15
     - Q at 20, 60, 120 GHz, skin effect
     - Q at 20, 60, 120 GHz, high-Q end
   * - 15 pH (strap)
     - 65 mohm
     - 17%
     - 8.9, 15.0, 21.4
     - 15.3, 15.0, 19.4
   * - 30 pH (L_E, feed)
     - 99 mohm
     - 13%
     - 9.2, 15.0, 21.1
     - 17.0, 15.0, 19.1
   * - 130 pH (output shunt)
     - 268 mohm
     - 8.2%
     - 9.6, 15.0, 20.7
     - 19.5, 15.0, 18.7
   * - 740 pH (output L_C)
     - 1.02 ohm
     - 5.5%
     - 9.9, 15.0, 20.6
     - 21.2, 15.0, 18.4

With R_dc at zero the skin-effect coil has Q of 10.5, 15.0 and 20.2 and the high-Q coil 25.8, 15.0 and 18.0. With a quarter of omega_0 L / 15 at DC the figures are 8.3, 15.0 and 22.0 and 12.9, 15.0 and 20.1. Q at 60 GHz is 15.00 in every case. The small coils fall short of 20 at 20 GHz at the high-Q end, because their estimated R_dc is a larger share of their loss.

The old model, L in series with omega_0 L / 15, had Q = 15 f / 60 GHz (5 at 20 GHz) and kept its whole 60 GHz loss at DC. That dropped 190 mV across each output L_C and damped the chain's resonances near 20 GHz, so the design rested on both (see the design review, R17 and R30).
