Vce margin against OP1dB
========================

npn13G2 is held to 1.6 V of collector-emitter voltage under OP1dB drive at 2.625 V and both temperature ends. The first cut met that row by 13 mV at slow process and 85 C, and one of five mismatch samples reached 1.613 V at tt and 2.5 V. The project's own row vce_peak_mismatch now holds five fixed-seed samples at tt and at slow process, both at 2.625 V and both temperature ends. We aim every sample at 1.595 V or less, because the 24-cycle steps of the compression testbench read the peak up to 5 mV low.

Three levers move the peak, and each is paid for in OP1dB:

* Swing. A lower R_opt of the output L-match lowers the output collector swing at the same current.
* Tail. A lower stage current lowers the swing of that stage, but every stage current must stay within 5% of design.
* Supply split. A smaller vcas drop moves DC voltage from the cascode to the lower device of a stack.

Only the swing lever lies in the RF stages. The tail and the split belong to the bias, so we measured them once and did not change them.

Runs
----

Every figure below is from the compression testbench on the schematics at slow process (the slow_cold corner), 2.625 V and 85 C, the worst case of the row, unless a column says otherwise. Rows marked scratch were made on a copy of the tree with one value changed, and are not kept.

.. list-table::
   :header-rows: 1

   * - Design
     - OP1dB
     - Peak Vce
     - HBT that peaks
     - Five samples
     - Run
   * - First cut, R_opt 28 ohm
     - 9.74 dBm
     - 1.587 V
     - output cascode
     - 1.553 to 1.619 V
     - signoff sim, first cut
   * - First-cut networks, R_opt 25 ohm
     - 9.38 dBm
     - 1.574 V
     - interstage cascode
     - 1.552 to 1.608 V
     - signoff sim, scratch
   * - New networks, R_opt 28 ohm
     - 9.66 dBm
     - 1.557 V
     - output cascode
     - not run
     - scratch copy of the compression deck, run by ngspice outside signoff
   * - New networks, R_opt 25 ohm (this tree)
     - 9.38 dBm
     - 1.549 V
     - driver cascode
     - 1.505 to 1.563 V
     - signoff sim
   * - This tree, driver R_tail 10% higher
     - 9.37 dBm
     - 1.535 V
     - driver cascode
     - not run
     - signoff sim, scratch
   * - This tree, vcas1 drop 20% lower
     - 9.38 dBm
     - 1.478 V
     - output cascode
     - not run
     - signoff sim, scratch

With the first-cut networks, lowering R_opt from 28 to 25 ohm cost 0.36 dB and took 13 mV off the peak, because the interstage cascode then became the highest HBT. With the new low-band networks (see the note on the gain hump below the band) the output cascode already starts 30 mV lower, and the same step leaves the driver cascode highest, 38 mV under the first cut. At slow_hot (2.375 V, 85 C), the corner that sets the OP1dB margin, R_opt 25 ohm gives 7.53 dBm against 8.0 dBm for the first cut and 7.85 dBm for the new networks at 28 ohm (the last from that scratch deck).

The driver tail step lowers the driver current by 5.5% (11.68 to 11.04 mA), which breaks the 5% rule, and gains only 14 mV. The vcas1 step takes at least 71 mV off the driver cascode for no OP1dB, and the output cascode then peaks at 1.478 V. That is the cheapest lever left, but it raises the Vce of the lower driver device and must be checked against the power-up row (vce_powerup) before it is taken.

Result
------

The tree keeps R_opt at 25 ohm (110 fF series MIMs, 130 pH shunt coils, ``make r1`` shows 25.3 ohm at tt). Every mismatch sample of vce_peak_mismatch stays at or under 1.563 V, 32 mV inside the 1.595 V aim:

.. list-table::
   :header-rows: 1

   * - Corner, 2.625 V
     - Nominal
     - Five samples
     - HBT that peaks
   * - slow process, 85 C
     - 1.549 V
     - 1.505 to 1.563 V
     - driver cascode
   * - slow process, -20 C
     - 1.480 V
     - 1.472 to 1.489 V
     - driver cascode
   * - tt, 85 C
     - 1.453 V
     - 1.433 to 1.500 V
     - output lower device
   * - tt, -20 C
     - 1.459 V
     - 1.442 to 1.469 V
     - output lower device

These come from ``signoff sim signoff/hawtern.toml compression --corner slow_cold --samples 5 --at vdd=2.625 --at temp=85`` and its three siblings (tt, and -20 C), on the schematics. OP1dB without mismatch is 10.32, 8.72, 7.53 and 10.72 dBm at tt, slow_cold, slow_hot and fast_cold (``signoff sim signoff/hawtern.toml compression --corner tt,slow_cold,slow_hot,fast_cold --samples 0``).

The same row on the drawn output core and bias (CI run of ``make test`` on commit ef937b8, the two drawn cells extracted) gives 1.442 to 1.566 V over all twenty samples, the highest at slow process and 85 C. The nominal Vce row there is 1.551 V on the driver cascode.

Supply-referred cascode bases
-----------------------------

The supply split was first set by iref. Each vcas drop was a sink current mirrored from vb3 times a resistor, so it followed the reference and the sheet corner, and the lower devices took both (design review R31 and R32). The split is now a ratio of like resistors times a supply tap less a Vbe, and only the tail drops follow iref. The drops were then re-centred on the peaks: vcas1 sits about 10 mV and vcas3 about 55 mV higher than the first cut of the new bases, which moved Vce from the driver and output cascodes to their lower devices and gave the output lower device room at 2.375 V with iref high (``doc/failures/reference-high-headroom.rst``).

The CI run of ``.ci/run`` on a clean clone at commit 8948ab8 (output core and bias extracted) gives, at 2.625 V and both temperature ends:

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Where
     - HBT that peaks
   * - vce_peak
     - 1.509 V
     - fast process, 85 C
     - output lower device
   * - vce_peak, slow process
     - 1.492 V
     - slow process, -20 C
     - driver cascode
   * - vce_peak_mismatch, 30 samples
     - 1.544 V
     - fast process, 85 C
     - output lower device
   * - vce_peak_iref, iref 0.45 mA
     - 1.537 V
     - fast process, -20 C
     - output lower device

The HBT that peaks is the one that ``measure compression`` names in the post log of each run. OP1dB at slow_hot rose from 6.33 to 7.53 dBm at the same time, so both ends gained.
