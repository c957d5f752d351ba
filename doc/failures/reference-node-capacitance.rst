A larger reference capacitor and a fast supply ramp
===================================================

What we saw
-----------

While we tried to slow the reference node through enable's edges (see the note on Vce through enable's falling edge), CIREF grew from 2 pF to a 60 um MIM, about 5.4 pF. The enable rows barely moved, but the CI run of `.ci/run` on a clean clone at commit 3fc19cc failed main_function at slow_cold with -11.3 dB. That testbench ramps vcc in 1 ns and reads the gain from 24 to 25 ns. The mirror charges the reference node with 0.5 mA, so 5.4 pF takes about 22 ns to reach the 2.2 V that the node needs at slow process and -20 C, and the stages had not come up.

Fix
---

CIREF is 2 pF again. The function testbench then gives 24.8 to 32.8 dB over the four corners (`signoff sim` on the schematic bias at commit 22e0156).
