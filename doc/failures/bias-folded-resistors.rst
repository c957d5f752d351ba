Folded resistors in the drawn bias
==================================

What we saw
-----------

The first drawn bias passed DRC and LVS, but the power testbench on its extraction (``signoff sim signoff/hawtern.toml power --corner tt --samples 0 -j 2``, bias extracted, cores as schematics) gave stage currents of 12.39, 24.77 and 41.31 mA, 3.3% above the schematic, a supply power of 201.2 mW and vce_powerup_v = 1.642 V.

Cause
-----

Every resistor was drawn as serial segments of the PCell so that all ends faced the tracks. The kit model adds a head resistance at both ends of each segment, which equals 0.276 um of rppd or 1.337 um of rsil (an operating point of one and two segments at tt). The reference resistor RREF (2 um wide, 7.87 um) gained 3.3%, and the stage currents follow the ratio of RREF to the stage tail resistors. LVS did not catch it, because it merges the segments and compares their summed length.

Fix
---

* Every precision resistor (RREF, RREFSIL, RSINK1 to RSINK3, RVCAS1 to RVCAS3, RVCASSIL1 to RVCASSIL3, RSTAGE1, RSTAGE2, RFOLLOW, RTAIL) and the short divider resistors are drawn in one piece, with the far end brought up beside the body.
* A folded resistor has each segment shortened by the head length of the extra heads, which keeps its value and stays within the 1% that LVS allows on the summed length. Where that correction would pass 1%, fewer segments are used.

The same command then gave 12.062, 24.073 and 40.113 mA, 195.8 mW and vce_powerup_v = 1.555 V, against 12.064, 24.078, 40.122 mA and 195.9 mW on the schematic.
