Power-up stress in the bias and the RF stacks
=============================================

What we saw
-----------

The power testbench (``signoff sim signoff/hawtern.toml power --corner tt --samples 0``, schematic) printed vce_powerup_v = 2.468 V. The beta-helper follower in the bias sat at 2.47 V with iref absent or 1 us late at -20 C, and the lower RF HBTs reached 1.663 V at 85 C with iref late.

A copy of that run's deck with a time series of the output stage (tt, 2.625 V, 85 C, iref 1 us late) showed where the RF peak came from. The detector released the vcas lines when the output stage drew 7 mA of its 40 mA, and vcas3 jumped to 2.48 V, 0.26 V above its final value, while the stage current was still rising. Before iref arrived, vcas3 sat at 1.95 V and the lower devices already held 1.57 to 1.61 V.

Cause
-----

* The follower carries no current without iref, so its collector resistor drops nothing and its emitter (vb3) is returned to gnd.
* The vcas drop is a mirrored copy of the reference current. At a fraction of iref the drop is the same fraction of its final value, while the cascode Vbe and the tail drop that protect the lower device are smaller still, so the lower device sees more than at full current.
* With the lower device off, the cascode emitter floats between two off HBTs and charges only through leakage. Its Vbe lags the steady value, so the off stack needs more room on the cascode side than the steady Vbe suggests.

The planned repair, a cascode on the follower from vcas3, does not fit. At slow process, 2.375 V and -20 C the same copy of the deck gave iref = 2.18 V, vb3 = 1.32 V and vcas3 = 2.01 V, so a cascode emitter one Vbe under vcas3 would sit about 0.2 V below vb3 and the follower would saturate and load the reference.

A first try that delayed the release with a capacitor on sensebase kept the lower devices at 1.37 V, but the RF cascodes then reached 1.9 V, because the stage currents rose while every vcas was still held low.

Fix
---

* The follower collector node has its own pull stack from the detector (QFOLLOWCAS from casbias over QFOLLOWPULL on pulltail, with a bleed resistor that keeps the cascode on). Without iref the follower collector is pulled to about 1.3 V. In normal operation it sits 0.1 to 0.2 V under vcc, so the follower keeps its headroom at slow_cold.
* RTAIL went from 1.703 to 0.8 um, so the detector holds every vcas at 1.66 to 1.69 V at 85 C and 1.75 to 1.78 V at -20 C (2.625 V, tt). Near 1.55 V the floating cascode emitter drove the RF cascodes to 1.68 V at -20 C, so the level sits at the top of the steady window, where the lower devices still keep 1.40 V or less.
* QSENSE went from Nx = 10 to Nx = 5, so the pull is released only once the stages draw current and fades while the mirrored drop builds up.

The same power testbench now gives vce_powerup_v = 1.546 V at tt, 1.570 V at slow_cold and slow_hot, and 1.546 V at fast_cold, with every HBT of the bias in the list (schematic). At tt the supply power went from 196.1 to 195.9 mW, the stage currents moved by less than 0.1%, and the gain after power-up is 31.3 dB (function testbench).

On the drawn bias (extracted, cores as schematics) the same testbench gives 1.555 V at tt, 1.551 V at slow_cold and slow_hot, and 1.561 V at fast_cold.
