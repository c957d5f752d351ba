Output core ground plate tied to the tail resistor width
=========================================================

What we saw
-----------

* The planted output-current fault changes R_tail of the output core from 40 um x 0.55 um to the driver's 10 um x 0.61 um, in the schematic and in the layout script. With that patch, `signoff extract signoff/output_core.toml output_core` on a scratch clone of commit ee1f0eb failed LVS: the layout had one net more than the schematic, and the supply MIM's bottom plate was cut off from gnd.
* The fault would then have shown up as a failed LVS instead of a failed OP1dB row, which is not the slip it stands for.

Cause
-----

The layout script drew the Metal2 to Metal5 ground plate under the tail resistor from the resistor's own x extent. At 40 um it happened to reach the substrate taps and the supply MIM, but a narrower resistor left them floating.

Fix
---

The ground plate now spans the core, 5.47 to 45.43 um, whatever the resistor width. At the design width this is the same geometry as before, so DRC, LVS and the extraction are unchanged. With the patch applied the core passes LVS, and the fault fails op1db and model_op1db as intended (see the design review, R9 and R13).
