Common-mode loop through the supply feed
========================================

What we saw
-----------

With an estimated 50 pH feed in vcc and 30 pH to each stage, and no decoupling at the L_C returns, a scratch .sp run of the whole chain at tt (ideal bias) gave a common-mode k of -20 at 21 GHz and a common-mode |Delta| of 1.28. The differential two-port was not affected.

Cause
-----

All three stages return their L_C to one supply. The common-mode collector current of the output stage moves that supply through the feed inductance, and the earlier stages' L_C carry the disturbance back to the bases in phase. With vcc at an ideal source this loop does not exist, so a testbench without feed inductance cannot show it.

Fix
---

Each stage core holds a 2 pF MIM in series with 5 ohm of silicide resistor from its local supply node to gnd, and each stage is fed through its own 30 pH coil. The level above keeps the 50 pH vcc feed and adds 20 pH in gnd. The same run with the decoupling restored gave a common-mode k above 50, and every stability testbench now runs with the feeds in place.
