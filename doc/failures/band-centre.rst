Response centred below the band
===============================

What we saw
-----------

The first tuning, made at tt only, had its S21 peak at 52 GHz. A full signoff run with an ideal stand-in bias then missed two rows. Flatness at slow_hot was 3.64 dB and S11 at fast_cold was -7.88 dB. A slow corner lowers every resonance by a few GHz, so a response already sitting low falls off the top of the band.

Fix
---

We retuned L_B, L_C and the coupling MIMs of all three stages against tt, slow_hot, slow_cold and fast_cold together. In the latest signoff run the S21 peak lies at 64 GHz at tt, 61 GHz at slow_cold and 68 GHz at fast_cold, and flatness is at most 1.63 dB.

The chain still has a second gain hump near 20 GHz, where the interstage networks resonate low. It stays within 1 dB of the in-band gain at every corner (31.3 dB at 21 GHz against 31.6 dB at 61 GHz at tt), and at slow_hot it is the highest point of the sweep, 0.95 dB above the lowest in-band point. The flatness row still passes there, but the hump has no margin of its own and should be pulled down when the stages are polished. The output L-match (107 fF and 150 pH) was held fixed so that the collectors keep R_opt.
