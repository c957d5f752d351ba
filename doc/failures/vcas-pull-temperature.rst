Pulled vcas level flat over temperature
=======================================

What we saw
-----------

The first cut of the supply-referred cascode bases made every vcas resistor and its sink copy plain rppd. In normal operation it behaved as planned, but with iref 1 us late or absent the power testbench gave vce_powerup_v of 1.62 to 1.63 V at tt and fast_cold (2.625 V, the cascodes of the interstage and output stages at -20 C). The detector held vcas1, vcas2 and vcas3 at 1.84, 1.69 and 1.67 V at 85 C and at the same levels within 5 mV at -20 C.

These figures come from ``signoff sim`` of the power testbench on a scratch configuration whose bias was a hand-edited copy of the schematic netlist (output core extracted, other cores as schematics), on the working tree between commits 9361376 and cafada9, which was not kept.

Cause
-----

The pulled level is vcc less the vcas resistor times the sink and pull currents. The old vcas resistors were half silicide, whose resistance rises by about a third from -20 to 85 C, so the pulled level fell by about 90 mV from cold to hot. That slope is what keeps both devices of an off stack under 1.6 V, because the off cascode drops a larger Vbe at -20 C. Plain rppd removed it.

Fix
---

Each vcas resistor is again half rppd and half silicide, and each sink emitter resistor is a copy of it scaled by one factor in both parts (RSINK and RSINKSIL). The drop in normal operation is their ratio times the tap voltage less a Vbe, so it follows neither the silicide's temperature nor either sheet corner, while the pulled level regains its slope. The same scratch runs then held vcas between 1.71 and 1.85 V at -20 C and between 1.58 and 1.73 V at 85 C, depending on the pull sizes tried, and the pull sizes were set from there (see the note on pulled levels under mismatch).
