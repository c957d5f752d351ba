Reference cascode at power-up with a high-impedance iref
========================================================

What we saw
-----------

With iref from a 0.5 mA source and 1 Mohm, the power testbench at tt gave vce_powerup_v = 1.602 V (``signoff sim signoff/hawtern.toml power --corner tt --schematic --samples 0`` on the working tree that became commit 826c27c, before CIREF grew, schematic cells). The device was the reference cascode QREFCAS, 41 ns into the supply ramp at 2.625 V and -20 C, with iref arriving on time.

Cause
-----

Early in the ramp vcc is near 1 V and the follower cannot conduct, so the source charges the iref node through its 1.2 pF alone, at about 0.16 V/ns. The node reached 1.79 V while vcas3, and with it the cascode's emitter, was still held near 1 V. The 20 kohm of the old testbenches had taken most of the source current at that point, which hid the case.

Fix
---

CIREF went from 1 to 2 pF, which halves the slope at the iref node. The same testbench then gave 1.551 V at tt and at most 1.574 V at fast_cold (schematic, commit 826c27c). ``make signoff`` at commit 5c05996, with the output core and bias extracted, gives 1.589 V at worst (fast_cold). The larger capacitor also lowers the reference loop's unity-gain frequency, which the bias_loop testbench shows as phase margin.
