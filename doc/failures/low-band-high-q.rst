Low band with high-Q coils
==========================

What we saw
-----------

With coils of Q 15 at 60 GHz and less loss below it, the gain near 19 GHz rose above the band. At the high-Q end of the coil model low_band_margin_db was -0.5 dB at tt, -4.6 dB at slow_hot and -1.2 dB at fast_cold, and with skin-effect loss 0.8 dB at slow_hot (sparams testbench, scratch copies run in ngspice outside signoff on working trees between commits 3cd598a and 826c27c, schematic cells, not kept).

Cause
-----

A stage-by-stage .ac run at slow_hot located the peak in two collector tanks. Near 19 GHz each L_C resonates with the capacitive branch of the next match (the output's series MIM and shunt coil, the interstage's coupling MIM and the output input), and the tanks' only damping there was coil loss. The output stage's own gain from base to collector was 29.8 dB at 19 GHz against 5.2 dB at 60 GHz, and the interstage's 17.1 dB against 1.6 dB.

Fix
---

* Each collector of the interstage and output stages has a damping branch in parallel with L_C: a coil of the L_C value in series with a kit resistor (R12 and R13, 100 and 80 ohm) to the centre tap. The branch is mostly resistive near 19 GHz and mostly inductive at 60 GHz, so it loads the low tank and costs about 2.5% of the output power in the band. The two parallel coils together stand for the old L_C at 60 GHz, so L_C went from 373 to 700 pH and from 384 to 740 pH.
* The input notch moved from 37 to 40 GHz (C8 and C9 from 92 to 78 fF), because with less coil loss the band edge near 45 GHz set the margin at slow_hot.
* The output damping alone gave 1.9 dB at slow_hot, and the interstage damping alone did not help, so both stay.

The lowest low_band_margin_db is now 5.1 dB at the high-Q end and 5.8 dB with skin-effect loss (slow process, 85 C, 2.375 V), the highest flatness 2.42 dB (fast_cold), S21 at 60 GHz 30.9 dB at tt against 31.7 dB without damping, and OP1dB at tt 9.87 dBm (same scratch decks). The signed-off figures of the same design are in the README, from ``make signoff`` at commit 5c05996. The output collectors show 23.1 ohm per side at 60 GHz (``make r1``), inside the 10% window around R_opt.
