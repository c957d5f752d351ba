Pulled vcas levels under mismatch
=================================

What we saw
-----------

With the new cascode bases in place, the five fixed-seed mismatch samples of the power testbench at fast_cold gave 1.52 to 1.59 V, the highest on the driver cascode with iref absent at -20 C (sample 4, 1.588 V). The detector held vcas1 at 1.70 V in that sample against 1.79 V in the nominal run. The figures come from ``signoff sim`` of the power testbench on the scratch configuration described in the note on the pulled vcas level, schematic bias, on a working tree that was not kept.

Cause
-----

The three vcas pulls and the follower pull shared one emitter resistor (RTAIL), so their currents split in the ratio of their emitter areas. The kit draws one 10% area deviation for each HBT instance, so each pull current, and with it each pulled vcas drop of about 0.6 V, moved by up to a tenth.

Fix
---

Each vcas pull has its own emitter resistor (RPULLTAIL1 to RPULLTAIL3, rppd 4 um wide), which takes about 0.3 V, so an area deviation moves its current by a few tenths of a percent instead of 10%. RTAIL now serves the follower pull alone. The resistors were then sized to put the pulled levels near 1.81 to 1.85 V at -20 C and 1.71 to 1.75 V at 85 C, where the off cascodes and lower devices share the stress. The same scratch runs then gave 1.512 to 1.532 V over the five samples and 1.523 V in the nominal run at fast_cold (commit 2beb237, schematic bias). The CI run of ``.ci/run`` on a clean clone at commit 8948ab8 gives 1.514 to 1.531 V over the five samples on the extracted bias, after vcas3 and its pull were retrimmed (``doc/failures/reference-high-headroom.rst``).
