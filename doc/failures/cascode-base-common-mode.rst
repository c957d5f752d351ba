Common-mode instability at the cascode bases
============================================

What we saw
-----------

The first output stage followed the plan: one decoupling MIM per cascode base, each returned to dgnd, with the 15 pH strap from dgnd to gnd. A scratch .sp deck of that stage alone at tt (50 ohm per side on both ports, ideal bias, not kept in the project) gave a differential k above 1.7 but a common-mode k of -0.51 at 90 GHz. The interstage (-0.28 at 110 GHz) and the driver (0.22 at 120 GHz) behaved the same way. Setting the strap to 1 fH in the same run raised the common-mode k to 1.24, so the strap was the cause.

Cause
-----

In common mode both cascode bases send their decoupling current through the one strap, so each base sees twice its inductance. An inductive cascode base gives the cascode a negative input resistance, which is the mechanism that made the reference design oscillate (Transmitter Front-End ICs for 60-GHz Radio, section 5.3.2). The shared tail resistor also left a common-mode gain of about 8 dB at 60 GHz.

Fix
---

* A 1 pF MIM between the two cascode bases grounds them for the differential mode with no strap in the path.
* Each base reaches a shared 1 pF MIM to dgnd through 60 ohm, so the common mode sees a damped, resistive base.
* A 60 pH tail coil between the emitter coils and R_tail degenerates the common mode only.

With all three the same stage run gave a common-mode k of 1.2 or more, and the whole amplifier shows k above 1 in both modes in the sparams testbench at every corner.

Planted fault
-------------

The slip that made the first cut unstable is kept as ``tests/faults/driver_cascode_base_undamped.patch``. It draws the driver's common-mode return without R8 and R9, each cascode base returned to dgnd by its own 1 pF MIM. We applied it to a copy of this tree and ran ``signoff sim signoff/hawtern.toml cascode_rin sparams --samples 0`` at all four corners (schematic). The same edit was also made to interstage_core in a second copy, and the 73 pH strap of the reference design was put in place of the driver's 15 pH strap in a third.

.. list-table::
   :header-rows: 1

   * - Variant
     - rin_min_ohm
     - Driver or interstage common-mode rin, fast_cold
     - k_min
   * - This tree
     - 5.12 ohm
     - 40.3 ohm (driver)
     - 93.7
   * - Driver without R8 and R9
     - 5.12 ohm
     - 6.2 ohm (driver)
     - 137
   * - Interstage without R8 and R9
     - 5.12 ohm
     - 6.2 ohm (interstage)
     - 115
   * - 73 pH driver strap
     - 5.12 ohm
     - 41.5 ohm (driver)
     - 61.8
   * - Driver without R8 and R9, with the 73 pH strap
     - 5.12 ohm
     - 9.0 ohm (driver)
     - 49.8
   * - Series base resistors R4 and R5 of the driver and interstage cut to about 0.1 ohm (40 um by 0.5 um rsil)
     - 0.35 ohm at tt, 0.30 ohm at fast_cold
     - not run
     - not run
   * - Driver and interstage both without R8 and R9
     - 5.16 ohm
     - not run
     - 129
   * - Supply damping resistor R10 of the driver and interstage cut to about 0.06 ohm
     - 5.16 ohm
     - not run
     - 45.7 (slow_cold)

Without the damping resistors the common-mode resistance at the cascode base falls from about 40 to 6 ohm, but it stays positive at every corner. No row fails in any variant (the lowest figure stays the output stage's differential 5.12 ohm), so the patch is not declared as a [[fault]] and stands as a listed miss. The last three rows come from further patched copies of this tree (cascode_rin alone at tt and fast_cold for the first, cascode_rin and sparams at the four corners for the other two). The first of them shows that even with the series base resistors nearly gone the lowest resistance falls only to about 0.3 ohm and stays positive, so no single damping slip at the cascode bases of this tree drives a row past its limit. The 73 pH strap, which made the reference design oscillate, no longer trips any row either. The first cut, with the damped return, measured rin_min 5.8 ohm and k 31 with that strap at tt.
