Operating point on kit resistors
================================

What we saw
-----------

With the new coil model and iref from 1 Mohm, the signed-off cells ran far off their design currents. An operating point of the whole amplifier at tt gave 16.3, 34.7 and 60.7 mA in the driver, interstage and output stages (design 12, 24 and 40 mA) and 286 mW, against 195.7 mW in the signed-off run. The iref pin sat at 2.17 V.

The first retrim brought the currents back but lost OP1dB at slow_hot: 5.46 dBm against 7.33 dBm before. The second lost Vce margin at fast process: the output lower device reached 1.594 V at 2.625 V and 85 C.

Unless a paragraph names a signoff run, the figures in this note come from scratch copies of the operating-point and compression decks run in ngspice outside signoff, on working trees between commits 3cd598a (new coil and 1 Mohm source, old cells) and 826c27c (the retrimmed cells), with every cell as a schematic. Those working trees were not kept.

Cause
-----

* The old coil kept its whole 60 GHz loss resistance at DC. It dropped 193 mV across each output L_C, 75 mV of the output tail, and 137 mV in the shared vcc and gnd feeds, so the tails and the collector levels were set by coil resistance. The 20 kohm across the reference source also took a fifth of iref.
* The first retrim restored the signed-off Vce of every device. To put back the old 90 mV of shared vcc drop under the cascode emitters, it lengthened both halves of each vcas resistor by a third. The vcas sink current rises by about half from 27 to 85 C at slow process, so the added drop grew to 127 mV there, and the output lower device fell from 0.68 to 0.61 V at DC.
* The second retrim left the vcas resistors alone and gave the freed 85 mV to the lower devices. That restored slow_hot (7.68 dBm), but the lower devices of the output stage then peaked at 1.573 V at fast_cold and 1.594 V at fast process, 2.625 V and 85 C.

Fix
---

* Each core has a feed resistor R11 from its supply to the L_C centre tap (3.0, 5.1 and 5.2 ohm for the driver, interstage and output), which holds every cascode at its signed-off Vce.
* Each tail R3 was lengthened for the coil resistance it lost and for another 48 mV, so the tail takes 0.35 V instead of 0.30 V. That drop is a stage current times a resistor, so it moves little with temperature, and the lower devices give back about 45 mV at every corner.
* The reference resistor was re-centred on 0.5 mA and 0.35 V (RREF 0.84 kohm with 96 ohm of it silicide, whose rising resistance offsets the stages' falling current at 85 C), the reference base resistor shortened in proportion to the larger reference current, and each vcas sink resistor lengthened by the same 48 mV so that the vcas drops stay where they were.

With these the stage currents stay within -3.4% and +1.0% of design at the four corners, the lowest OP1dB is 7.19 dBm at slow_hot, and the highest Vce under OP1dB drive is 1.556 V at fast process, 2.625 V and 85 C (same scratch decks, schematic, with the low-band damping in place).

The drawn output core then failed the vce_peak row. ``make signoff`` at commit 595b476 gave 1.615 V on the output lower device at fast process, 2.625 V and 85 C (1.624 V with the coils' DC resistance at zero), against 1.556 V on the schematic. Every voltage of the stack is iref times a resistor, so the tail drop and the vcas drop both shrink by about 10% at the fast resistor corner, and the 0.69 V they now hold together moves the lower device by about 70 mV from slow to fast process, where the old 0.47 V moved it by 47 mV. We tried two ways to give the output lower device 40 mV back, each in a scratch compression deck with the extracted output core:

* every tail 40 mV higher, which cost 0.6 dB of OP1dB at slow_hot and 1% of stage current;
* vcas3 alone 40 mV lower, which cost 0.7 dB at slow_hot and took the peak from 1.615 to 1.582 V.

We kept the second, at 50 mV, first as a longer RVCAS3 (1.389 to 2.045 um of rppd). That failed vce_powerup: with iref 1 us late the detector's pull current also runs through RVCAS3, so vcas3 was held at 1.59 V instead of about 1.77 V at -20 C, the output cascode emitter floated near 1.0 V, and the output cascode reached 1.72 V at tt and 1.74 V at fast_cold (power testbench, extracted cells). The shift now comes from the sink instead: RSINK3 went from 1.506 to 1.15 um, so the sink current rises by a quarter and the pull level does not move. The scratch compression decks with the extracted output core give 1.570 V at fast process, 2.625 V and 85 C (1.579 V with no coil DC resistance), and 6.33 dBm at slow_hot (6.30 dBm with a quarter of the loss at DC). The power testbench gives vce_powerup_v = 1.589 V at worst (fast_cold), and the extra sink current costs 0.3 mW.
