Breakdown margin of the output stage
====================================

What we saw
-----------

* With vcas at vcc - 0.16 V, a scratch stepped-power run of the chain at 2.625 V and 27 C (ideal bias) put the output lower device at 1.61 V through the OP1dB step.
* With vcas at vcc - 0.30 V and the first bias cell, the compression testbench at tt, 2.625 V and -20 C put the output cascode at 1.617 V. The bias cell made the vcc - vcas drop from an rppd resistor and silicide-degenerated sinks, so the drop grew to 0.32 V when cold, just where Vbe is highest.
* The testbench then used 2 dB steps, so the step in which the gain first fell by 1 dB could lie almost 2 dB beyond the 1-dB point and overstate the swing under OP1dB drive.

Cause
-----

The cascode holds its emitter at vcas - Vbe. The lower device takes the supply spread, and the cascode takes any rise of Vbe when cold plus any rise of the vcas drop. The coil model also drops about 0.2 V across the output L_C at DC.

Fix
---

* Half of each vcas resistor is silicide (3100 ppm/K) and the sinks are degenerated with rppd, so the drop rises with temperature. A DC operating point of the whole amplifier at typical process gives 0.22 V at -20 C and 0.30 V at 85 C (both at 2.625 V) and 0.26 V at 27 C and 2.5 V. The output cascode then sits near 0.95 V at DC at both temperature ends.
* The compression testbench steps by 1 dB.

The compression testbench then gave 1.577 V at tt and 1.569 V at fast_cold (both 2.625 V, -20 C) and 1.587 V at slow_hot process (2.625 V, 85 C), all from `signoff sim` runs of the compression testbench.
