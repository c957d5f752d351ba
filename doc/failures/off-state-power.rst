Off-state power
===============

What we saw
-----------

With enable low or iref absent the bias keeps the vcas sinks running from their supply tap and pulls the vcas lines down, so that the cascode emitters stay near the middle of the supply while the stages carry only the bleed of the mirror legs. The sinks alone draw about 1.8 mA, because the vcas resistors are small enough to hold the cascode bases against beta, and the pulls draw several more. The CI run of `.ci/run` on a clean clone at commit 22e0156 gives 17.2 mW at tt against the limit of 5 mW, with every HBT at or under 1.54 V settled (row vce_off, fast_cold).

Lowering the vcas lines costs the same current whatever pulls them, because it flows through the vcas resistors (5.9 mS together). A cheap off state must therefore cut those resistors from vcc and hold the lines from a small current. We tried that three times. Each attempt met the off-state rows and failed a transition. All figures come from hand-run copies of the power testbench on the schematic bias at tt, 2.625 V and -20 C, with the output core extracted.

1. A 600 um thick-oxide PMOS between vcc and the top of the vcas resistors, opened by an NMOS that sensed the iref pin, with 2.9 kohm beside it and the sinks switched off. The off testbench gave 1.65 mW and 1.478 V. In a supply ramp with enable low the lower devices reached 2.02 V, because the pin carried current before the input shunt engaged. With the sense gated by enable, a bootstrap on the off node and a diode beside the resistor, the cascodes still reached 1.58 V at the end of the ramp, where the lines lagged the supply. Enable's falling edge took the lower devices to 1.89 V, because the stage currents fell to the bleed before the lines left their on level.
2. The same switch, opened by a replica of the stage current on vb3 through a pair of thick-oxide inverters, so that the lines moved with the current. Enable's falling edge still gave 1.91 V, because the lines glided to their off level over about 60 ns on the small holding current while the stages were already at the bleed.
3. Two zones: a pull that lowers the lines as the replica current falls, with the PMOS opened only once the input current had been gone for about 150 ns. The replica carried a few microamperes at the bleed level, close to the pull's own reference, and enable's falling edge gave 1.80 V.

Fix
---

None yet. The off state as built keeps the sinks and pulls, so every Vce row holds, and the off-state power stays a listed miss at 17.2 mW. A switched vcas supply needs a hold that tracks the stage current closely enough to move the lines as fast as the current collapses, and that is the next step for the off state.
