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
