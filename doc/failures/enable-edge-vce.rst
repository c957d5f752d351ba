Vce through enable's falling edge under drive
==============================================

What we saw
-----------

When enable falls, the input shunt takes the reference current, the reference loop lowers vb3, and the stage currents fall to the bleed over some 50 ns. The vcas lines stay at their on levels until the detector sees the stages' current fall, and then the pulls take them down to the off level. With the carrier still on at the 1-dB point, the output lower device passes through the state of a lower code driven a few dB past that code's own 1-dB point, because its tail drop falls with its current while the drive does not. The enable testbench's edge runs at 2.625 V, on the schematic bias, gave these peaks (hand-run copies at tt, and `signoff sim` at slow_cold and fast_cold at commit b8492db):

1. The detector on the reference node and half the mirror switched off by enable directly: 1.74 V on the driver cascode through the driven falling edge at tt and -20 C, and 1.64 V on the clamp transistor through the rising edge at 85 C. The reference node falls at once when the mirror stops, so the pulls came while the driver still carried most of its current.
2. All of the mirror switched by the input shunt alone, with and without a 2.7 times larger CIREF: 1.57 to 1.60 V through the driven edge, but 1.63 to 1.64 V on the driver cascode through the edge without carrier, because the slower fall let the pulls act at a higher current.
3. The detector on vb3, so that the pulls follow the stage currents, a second diode over the clamp and the larger CIREF: 1.56 and 1.53 V at slow process (-20 and 85 C), 1.60 V at tt and -20 C, but 1.62 V on the output lower device at fast process at both temperature ends, about 10 ns after enable falls. This is what is built, with CIREF back at 2 pF (see the note on a larger reference capacitor). The CI runs of `.ci/run` on clean clones give 1.57 and 1.53 V at slow process (commit 22e0156), 1.63 V at fast process and -20 C (commit 3fc19cc) and 1.62 V at fast process and 85 C (commit 22e0156).

A weaker enable inverter, meant to slow the shunt, could not pull its node down against the 200 kohm pull-up and left the amplifier off, so it was dropped.

Fix
---

None yet. The pulls must not act at code 0, so they can't follow the current any closer than the threshold between code 0 and the off state. The two rows at fast process stand in signoff/pending with these figures. The swing limiter, which lowers the driver and interstage currents before the output stage's, is the natural place to sequence the falling edge as well.
