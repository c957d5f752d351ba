Output Vce peak on the first drawn core
=======================================

What we saw
-----------

* The first drawn output core, simulated after extraction in the compression testbench at fast_cold, 2.625 V and 85 C (`signoff sim signoff/hawtern.toml compression --corner fast_cold`), put the output lower device on the n side at 1.624 V through the OP1dB step. The same testbench on the schematic gave 1.488 V.
* The chain gain fell by 1.9 dB at that corner, so the 1-dB point moved about 1.4 dB later in drive and the step that the Vce figure reads moved with it. At equal drive the n side swung about 50 mV more than the p side.

Cause
-----

* The bp rail crossed the emitter stubs of Q2 on the next metal up and put 3.2 fF from bp to en. Scratch runs on edited copies of the extracted netlist showed this coupling and the emitter rails' 18 fF to ground as the two largest terms.
* The collector via stacks of the cascodes ran 0.25 um beside the cascode emitter strip over its whole length and put 9.3 fF from cp to xp.
* The Vce figure reads the peak through the first step past the 1-dB point, so a few tenths of a dB of gain move it by about 60 mV.

Fix
---

* Each base rail runs below its own device's emitter rail, 0.5 um wide, so no base wire crosses the other device's emitter. bp to en is now below 0.5 fF.
* The emitter rails sit close under the row and are 3.5 um wide, which brings ep to 13.6 fF and en to 4.3 fF.
* The collector stacks start 1.3 um above the emitter strip, which brings cp to xp down to 3.7 fF.

The same run then gave 1.550 V at fast_cold, 2.625 V and 85 C, with the 1-dB point 0.18 dB before the step boundary. This margin is small, so the row must be rerun after any change to the drawn core or to the output coils.
