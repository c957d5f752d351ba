Response centred below the band
===============================

What we saw
-----------

The first tuning, made at tt only, had its S21 peak at 52 GHz. A full signoff run with an ideal stand-in bias then missed two rows. Flatness at slow_hot was 3.64 dB and S11 at fast_cold was -7.88 dB. A slow corner lowers every resonance by a few GHz, so a response already sitting low falls off the top of the band.

Fix
---

We retuned L_B, L_C and the coupling MIMs of all three stages against tt, slow_hot, slow_cold and fast_cold together. The S21 peak now lies near 63 GHz at tt and between 59 and 67 GHz at the corners. The output L-match (107 fF and 150 pH) was held fixed so that the collectors keep R_opt.
