OP1dB with the reference 10% high
=================================

What we saw
-----------

The datasheet's compression runs with iref 0.55 mA (``make datasheet`` on the cells of commit 1165484, output core and bias extracted) gave OP1dB of 5.35 dBm at slow_hot and 6.99 dBm at slow_cold, against 7.17 and 8.57 dBm at 0.5 mA and 7.55 and 8.88 dBm at 0.45 mA. No row held OP1dB with the reference high. In the slow_hot run the gain was already 0.2 dB down at -23 dBm, and the lowest Vce through the 1-dB step was 0.34 V, on the bias follower.

Cause
-----

* At 2.375 V and slow process the output stage is limited by voltage, not by current. A reference 10% high raises every stage current and tail drop by 10%, so the output lower device has 35 mV less under it and meets its knee earlier, while the larger current buys no swing.
* Under drive the RF base currents grow, and the follower's collector resistor RFOLLOW (0.94 kohm) dropped enough to saturate the follower. Scratch runs with a shorter RFOLLOW took the follower out of saturation but left OP1dB where it was, so the follower was a symptom and not the cause.

Fix
---

* vcas3 sits 40 mV higher (RVCAS3 and RVCASSIL3 shortened by 11%, RPULLTAIL3 by the same share so that its pulled level stays), which gives the output lower device that much more room at every supply and moves Vce from the output cascode to it at 2.625 V.
* RFOLLOW went from 7 to 4.5 um and the follower pull's emitter resistor RTAIL from 3.55 to 2.26 um, so the follower stays out of saturation and the pull still drops about 1.3 V across RFOLLOW without iref.
* An own row, op1db_iref_high, holds OP1dB at 5 dBm with iref 0.55 mA at every corner.

In scratch runs on the schematic bias with the extracted output core, OP1dB with iref 0.55 mA rose to 6.10 dBm at slow_hot (7.61 dBm at slow_cold), OP1dB at 0.5 mA to 7.53 dBm, and the lowest Vce to 0.43 V. The highest Vce over the mismatch samples rose from 1.500 to 1.533 V, and with iref 10% off it went from 1.543 to 1.537 V. The CI run of ``.ci/run`` on a clean clone at commit 8948ab8, with the bias extracted, gives 6.11 dBm for op1db_iref_high, 7.53 dBm for OP1dB at slow_hot, and 1.544 and 1.537 V for the mismatch and iref Vce rows.
