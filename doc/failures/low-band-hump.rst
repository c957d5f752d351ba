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

Planted fault
-------------

The trap MIMs, like the 2 pF decoupling MIM C7, run from a driver_core node to gnd, and a copy of C7 that keeps its 36.5 um square is an easy slip. ``tests/faults/driver_trap_from_decoupling.patch`` makes that slip in C8 and C9. With the 203 pH coils the trap arm then notches at about 7 GHz (39.6 GHz with the 7.17 um MIMs, in an .ac run of the arm alone at typical), and from there up it acts as a plain shunt coil. The high-pass edge of the input match moves down, and at tt S21 at 45 GHz rises from 19.5 to 29.3 dB.

We applied the patch with ``git apply`` to a fresh copy of commit e993540, built it with ``make netlists layout``, and ran ``signoff sim signoff/hawtern.toml BENCH --corner tt,slow_cold,slow_hot,fast_cold --schematic --samples 0 -j 2`` for sparams, cascode_rin and power there and in this tree. The drawn cells were simulated from their schematics in both, because the drawn output core does not yet carry the new vl, dampp and dampn ports. low_band_margin runs at every corner with both supply ends and both temperature ends. slow_cold and slow_hot share their process, so they give the same sixteen values.

.. list-table:: low_band_margin_db, without and with the patch (at least 3 dB)
   :header-rows: 1

   * - Process
     - 2.375 V, -20 C
     - 2.625 V, -20 C
     - 2.375 V, 85 C
     - 2.625 V, 85 C
   * - tt
     - 10.88 / 1.66
     - 10.87 / 1.70
     - 10.49 / 0.94
     - 10.55 / 1.04
   * - slow_cold, slow_hot
     - 7.77 / 0.39
     - 8.05 / 0.56
     - 5.78 / -0.94
     - 6.57 / -0.46
   * - fast_cold
     - 9.13 / 1.49
     - 9.11 / 1.45
     - 9.46 / 1.65
     - 9.45 / 1.60

Every one of the sixteen points falls below the bar, by 1.3 dB at the closest and 3.9 dB at slow process, 85 C and 2.375 V. With coil_shape set to 1 in ``spice/coil.spice`` of both copies (the high-Q end of the coil bracket) the row reads 5.13 to 9.91 dB without the patch and -1.38 to 1.36 dB with it.

The other short rows at the four corners, without and with the patch:

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - s21_60ghz (dB)
     - 30.89 / 31.22
     - 29.22 / 29.33
     - 24.80 / 24.90
     - 33.97 / 34.82
   * - s21_flatness (dB)
     - 0.76 / 0.53
     - 1.02 / 1.41
     - 1.85 / 2.39
     - 2.41 / 0.71
   * - s11_60ghz (dB)
     - -18.23 / -9.88
     - -22.42 / -9.68
     - -30.23 / -10.89
     - -11.88 / -9.77
   * - rollett_k and supply_loop_k
     - 129.9 / 111.7
     - 106.4 / 90.9
     - 123.6 / 105.4
     - 114.6 / 112.7
   * - rollett_delta
     - 0.980 / 0.988
     - 0.979 / 0.988
     - 0.979 / 0.988
     - 0.980 / 0.988
   * - cascode_base_rin (ohm)
     - 6.43 / 6.43
     - 5.99 / 5.99
     - 7.74 / 7.74
     - 5.10 / 5.10
   * - supply_power (mW)
     - 194.9 / 194.9
     - 183.1 / 183.1
     - 181.5 / 181.5
     - 206.1 / 206.1
   * - vce_powerup (V)
     - 1.551 / 1.539
     - 1.533 / 1.550
     - 1.533 / 1.550
     - 1.574 / 1.540

No specification row fails. The rise below the band stays under the in-band peak, so flatness holds, and S11 loses 2 to 19 dB because the shunt arm at 60 GHz goes from 43 to 75 ohm of reactance, but it keeps 1.7 dB to its bar. The MIMs carry no DC, so the stage currents and supply power do not move. They do hang on vb1 through R1, R2 and the coils, and in the power testbench this lowers the bias devices' peak with iref on time (1.574 to 1.522 V at fast_cold) and raises that of an RF HBT with iref late (1.522 to 1.550 V at slow process, -20 C). The fault is therefore declared against low_band_margin, the row that the notch exists to hold.

The entry was exercised with ``signoff run signoff/hawtern.toml --only faults -j 2`` on a copy of commit 8fffea4. In this tree the drawn output core has no labels for vl, dampp and dampn, so every row fails to extract with or without the patch, and the copy's configuration therefore simulated the output core and the bias from their schematics and left out the two output-tail entries. The clean copy met all 20 rows, and the patched one failed low_band_margin at all sixteen points (-0.94 dB at worst), so the fault was caught.
