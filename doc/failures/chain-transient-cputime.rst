Chain transient over its CPU cap
================================

What we saw
-----------

The plan caps one stepped-power transient of the chain at 60 s of ngspice CPU time. In ``make signoff`` at commit 5c05996 the compression runs took 46 to 97 s. On this machine the same testbench took 109 to 150 s, and 127 s for the run at tt alone (``signoff sim signoff/hawtern.toml compression --corner tt --samples 0`` at commit 9361376, extracted output core and bias), so the new rows of the margin work could not fit in CI.

Cause
-----

The testbench ran 22 steps of 24 carrier cycles from -32 dBm, and every step cost about 6 s, most of it in the steps past the 1-dB point. Only the first step (small-signal gain and stage currents) and the few steps around the knee carry figures. A step also kept integrating to 0.3 ps on average with gear, and gear read the peaks high.

We compared the integration methods on copies of the run folder, run by ngspice outside signoff, with a reference run at a quarter of the time step (0.25 ps) and a tenth of reltol (1e-5):

.. list-table::
   :header-rows: 1

   * - Run
     - OP1dB
     - Highest Vce
     - CPU
   * - tt, gear, as in the testbench
     - 10.00 dBm
     - 1.438 V, driver cascode
     - 62.9 s
   * - tt, trapezoidal
     - 9.94 dBm
     - 1.405 V
     - 38.6 s
   * - tt, reference, trapezoidal and gear
     - 9.94 and 9.93 dBm
     - 1.404 V
     - 94 and 143 s
   * - fast_cold, 2.625 V, -20 C, trapezoidal
     - 10.59 dBm
     - 1.474 V, output cascode
     - 86 s
   * - fast_cold, 2.625 V, -20 C, reference, trapezoidal and gear
     - 10.65 and 10.64 dBm
     - 1.476 V
     - 161 and 202 s

The tt rows used ten steps from -22 dBm on the extracted cells of commit 9361376, and the fast_cold rows 14 steps of 24 cycles from -24 dBm on the schematic bias of the new cascode bases.

Fix
---

* The compression testbench integrates with the trapezoidal rule, which agrees with the reference runs within 3 mV and 0.06 dB, where gear read the tt peak 33 mV high.
* After one step at -32 dBm the drive jumps to -23 dBm, a dB under the earliest 1-dB point (fast_cold, iref 0.45 mA, -21.9 dBm), and rises in 1 dB steps to -14 dBm, past the latest (-15.7 dBm at slow process, 2.625 V and 85 C).
* Each step lasts 12 carrier cycles and is read over its last 8. At fast_cold, 2.625 V and -20 C, steps of 12, 16 and 24 cycles gave the same OP1dB within 0.01 dB and peaks within 5 mV (1.469, 1.474 and 1.474 V on the output cascode), and the 12-cycle run took 30.6 s.

The overdrive testbench and the model's stage testbenches use the same integration. The CPU time of every chain run is printed by the testbench, and the figures of the last run stand in the README.
