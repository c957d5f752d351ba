Tail resistor contacts below the tail current
=============================================

What we saw
-----------

While sizing the contacts of the new supply feed resistor R11 for the stage's 40 mA, we checked R_tail, which carries the same current. Each R_tail contact had one row of 97 Via1 cuts. The kit's technology LEF rates a Via1 cut at 0.4 mA, so one row holds 38.8 mA, just under the tail current.

Cause
-----

The R_tail straps were sized for resistance (the tail-path estimate) and never checked against a current rating.

Fix
---

* Each contact of R_tail and R11 now has a second Via1 row, 194 cuts in all (77.6 mA). The Metal1 of the contact is widened outward from the PCell to hold it, under the same Metal2 to Metal5 plate.
* The via term of the tail path halved, so rwtail fell from 0.22 to 0.12 ohm. The output stage alone on the extracted core then drew 40.35 mA at tt instead of 40.00 mA (output_stage testbench), so R_tail went from 0.99 to 1.005 um, which brings it back to 40.01 mA.

The collector straps of the input pair and the xp and xn wiring were still beyond the kit's ratings at that point. They were redrawn within them later (see the design-failure note on the output collector ratings).
