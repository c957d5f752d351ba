Gain hump below the band
========================

What we saw
-----------

The first cut had a second gain peak near 20 GHz. At tt S21 was 31.2 dB at 22 GHz against 31.6 dB at 61 GHz, and the response stayed within about 3 dB of the in-band gain from 22 to 75 GHz. With fast process, 85 C and 2.375 V the peak of the whole sweep sat at 22 GHz, so the flatness row was set by the hump and not by the band. Held to the new figure low_band_margin_db (lowest S21 from 57 to 64 GHz less the highest from 1 to 45 GHz), the first cut reached only -1.7 dB at that crossing and -0.2 dB at tt (``signoff sim signoff/hawtern.toml sparams`` on the first cut with this measurement added, schematic).

Cause
-----

Three series resonances sat near 20 GHz, where every stage has about three times its in-band current gain:

* the 300 fF input DC block with the 210 pH driver L_B and the driver input capacitance;
* the 308 fF interstage coupling MIM with the 208 pH output L_B and the output input capacitance;
* the output L_C (384 pH) against the series arm of the output L-match, which gives the output collector a high impedance near 22 GHz.

The last one belongs to the step-down L-match itself, so it must be suppressed ahead of the output stage.

Fix
---

* The input DC block became the series arm of a high-pass input match: 72 fF (C1, C2) with a 203 pH shunt coil at dp and dn. The shunt coil returns to a 92 fF MIM to gnd inside driver_core (C8, C9, new ports tp and tn), so each base keeps its DC path through R1 and R2 alone. With the MIM the shunt arm notches 37 GHz, and the driver L_B falls to 42 pH.
* The interstage coupling MIM rose to 470 fF and the output L_B fell to 80 pH, which moves the output input resonance into the band. The interstage L_C became 373 pH.
* The driver coupling MIM fell to 38.5 fF, with the driver L_C at 187 pH and the interstage L_B at 42 pH, to keep the chain's gain at slow_hot.

We chose the values with scratch .sp runs at slow_hot, fast process at 85 C and 2.375 V, fast_cold and tt together, with the collector swings of each stage watched so that no stage compresses much earlier than before. A notch at the output base was tried as well and dropped, since the input notch alone held the margin and the second one cost gain.

Results
-------

Schematic, ``signoff sim signoff/hawtern.toml sparams`` at every corner, the mismatch samples at tt, and the row's sixteen supply and temperature ends, with the output L-match at R_opt = 25 ohm:

.. list-table::
   :header-rows: 1

   * - Figure
     - First cut
     - Now
     - Worst case now
   * - low_band_margin_db
     - -1.7 dB
     - 3.9 dB
     - slow process, 85 C, 2.375 V
   * - S21 at 60 GHz
     - 25.5 dB
     - 25.2 dB
     - slow_hot
   * - Flatness
     - 1.63 dB
     - 1.97 dB
     - slow_hot
   * - S11 at 60 GHz
     - -9.2 dB
     - -15.6 dB
     - fast_cold
   * - Rollett k, both modes
     - 28.7
     - 93.7
     - fast_cold
   * - \|Delta\|
     - 0.81
     - 0.87
     - fast_cold, 1 GHz
   * - cascode_rin
     - 4.7 ohm
     - 5.1 ohm
     - fast_cold, 2.375 V, -20 C

The worst margin is now at slow process and 85 C, where every resonance falls by a few GHz and the in-band minimum sits at 64 GHz. Fast process, which set the hump before, now keeps 7.9 dB, and at tt S21 at 22 GHz has fallen from 31.2 to 20.7 dB. The supply currents are unchanged, since no DC path moved (11.7, 23.3 and 38.8 mA at slow process, 85 C and 2.625 V in the compression testbench).
