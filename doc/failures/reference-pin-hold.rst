Reference pin ahead of its cascode
==================================

What we saw
-----------

The design review found 1.609 V on the reference cascode QREFCAS with iref 0.55 mA (R33). On the new cascode bases the same case gave 1.537 V at tt and 1.573 V at fast_cold, 2.625 V and -20 C, with iref arriving on time. At the peak, 49 ns into the ramp, vcc was 1.3 V and the iref pin already 2.0 V. The figures come from the power testbench and from hand-run copies of its deck, on the scratch configuration with a hand-edited bias netlist, on a working tree between commits 9361376 and cafada9 that was not kept.

Cause
-----

The reference loop regulates the pin to two Vbe and the reference drop above ground as soon as iref flows, whatever vcc is. The cascode's base can never be above vcc, so while vcc is low the pin sits up to a volt above the cascode's emitter. A larger CIREF only delays this, and about 15 pF would be needed to hold the pin down for the whole ramp.

Two fixes failed first:

* A Vbe multiplier from the pin to the cascode's emitter (about 1.4 V) held the cascode, but it pulled the reference collector up with the pin while QREF was still off, and QREF reached 1.70 V.
* A supply detector built from an HBT inverter held vb3 low as planned, but its HBT sat deep in saturation once vcc was up (57 uA with about 13 mV across it). Every compression run stopped at the first time point after the operating point with "Timestep too small" on that device, also with its self-heating off and with gear integration.

Fix
---

QHOLD (Nx = 2) holds vb3, and with it the pin, low while a supply tap at 0.45 vcc is under the threshold of a thick-oxide NMOS, MSUPPLYSENSE. The hold is released once vcc passes 1.79 V (fast process, 85 C) to 2.26 V (slow process, -20 C), when the vcas lines are close enough to vcc that the pin cannot run ahead (hand-run copies of the power testbench's deck on the extracted cells of commit 8948ab8). The NMOS has no saturation of its own, and in normal operation it holds the hold node near 0.1 V, where QHOLD is off. With iref on time the highest Vce of any bias HBT during power-up fell to 1.35 V at every corner and iref of 0.45 to 0.55 mA (same scratch runs), and the compression testbench converged again at every corner.

The release at slow process and -20 C lies 115 mV under the lowest supply. At 2.375 V the NMOS holds the hold node at 23 mV, so QHOLD is off at every corner, but the threshold margin is thin. A tap at 0.5 vcc instead of 0.45 would have released the hold earlier, but the power testbench then stopped with "Timestep too small" on QHOLD at slow_cold, 85 C, with iref on time (scratch run on the schematic bias, working tree after commit a71fdb8, not kept), so the tap stays at 0.45 vcc until the reference input is rebuilt for the bias modes.
