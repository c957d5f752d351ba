Chain transients slowed by the extracted bias
=============================================

What we saw
-----------

Once the chain ran on the extracted output core and bias, one stepped-power transient of the compression testbench took 83 to 182 s of ngspice CPU time in the CI run of commit 4152ccc, against the plan's cap of 60 s and 46 s at tt on the schematics. Scratch runs of the compression testbench at tt with one drawn cell at a time put the output core alone at 41 s and the bias alone at 99 s.

Cause
-----

The bias is drawn as one row of devices under a Metal3 track per net, so nearly every pair of its nets is coupled (747 capacitors in the extraction). The run deck of that CI run at tt, rerun by ngspice outside signoff with `rusage all`, showed the same 29400 accepted and 12800 rejected time points with and without the coupling capacitors (the copy had each one moved to gnd), but 67.7 s of matrix factoring against 12.3 s. The default sparse solver fills in the dense block of bias nets at every factorisation.

Fix
---

The transient testbenches (compression, function, power and startup) set `.option klu`. The same run deck with KLU took 56.5 s against 128.8 s and gave the same figures to the last printed digit. `signoff sim signoff/hawtern.toml compression --corner tt --samples 0` then took 54, 61 and 43 s for its three runs, with OP1dB, Vce and the stage currents unchanged, and the function, power and startup testbenches gave the same figures as before.
