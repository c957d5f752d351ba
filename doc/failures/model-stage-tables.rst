Model tables that missed the chain's compression
================================================

The envelope model cascades three stage tables, and model_agreement holds its OP1dB within 1 dB of the transistor chain at every corner. Each table comes from a stepped-power transient of one stage at the corner of the comparison, and the way a stage is driven and loaded in that run decides whether the tables add up to the chain. Four set-ups were run, each with `signoff sim signoff/hawtern.toml model` at the four corners, with the output core and the bias extracted from their layouts and the driver and interstage cores as schematics. The first three used earlier versions of the stage decks that were not committed, on the tree of commit ee1f0eb. The last is the model bench of this tree, and `make signoff` at commit 83895f8 gave the same figures.

.. list-table::
   :header-rows: 1

   * - Stage runs
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - Resistive sources of the previous stage's R_opt (93 and 46 ohm per side), next stage as a fixed load
     - 0.72 dB
     - not run
     - not run
     - not run
   * - Sources with the previous stage's output impedance, next stage as a fixed load
     - 0.09 dB
     - 1.11 dB
     - failed
     - 0.03 dB
   * - As above, with the interstage loaded by the output stage itself
     - 0.34 dB
     - 1.35 dB
     - failed
     - 0.10 dB
   * - As above, every stage on the chain's feeds and bias with the other stages idle (this tree)
     - 0.21 dB
     - 0.42 dB
     - 0.59 dB
     - 0.06 dB

What we saw
-----------

* The interstage's collector sees the output stage through the coupling MIM, and the interstage's output impedance is 58 - j342 ohm per side at 60 GHz (tt), not the 46 ohm of its R_opt. Driven from 46 ohm, the output stage held its port voltage too well and compressed too late, so the first model was 0.72 dB optimistic at tt.
* With the measured output impedances as sources the model met tt, but at slow_cold it was 1.11 dB optimistic. Splitting the chain's gain at its two inner ports (a scratch copy of the chain deck that also wrote the inner port voltages, run in ngspice outside signoff at slow_cold) showed the output stage 0.42 dB down at 0.347 V on its input in the chain, against 0.10 dB alone at the same voltage. Loading the interstage with the output stage itself did not close the gap.
* The slow_hot runs failed to find an operating point, because the port of the impedance deck and the node between the source capacitor and the 2 pF block had no DC path.

Cause
-----

The chain runs every stage from the 50 pH vcc feed and the 20 pH gnd feed of the top level, and a stage alone on an ideal supply does not see them. A scratch copy of the chain's stepped-power deck at slow_cold, run in ngspice outside signoff with the cells of commit ee1f0eb, gave 9.67 dBm without those two coils against 8.56 dBm with them. We did not separate the coils' DC drop (their Q = 15 resistance carries the whole supply current) from their coupling at the harmonics. At 2.375 V and -20 C the stages have the least headroom, so that corner shows it most.

Fix
---

* Every stage deck in `model/` holds the whole supply network, the bias and all three stages, as in the chain. The stage under test is driven and loaded as below, and the others idle with 50 ohm at their open RF ports, so the feeds carry the chain's DC current.
* The driver is driven from 50 ohm per side and loaded with the interstage's small-signal input impedance. The interstage is driven through the driver's output impedance and loaded with the output stage itself. The output stage is driven through the interstage's output impedance into 100 ohm. `model/impedances.sp` measures those impedances at the same corner.
* Each port behind a series capacitor has a 1 Mohm leak to ground.

The remaining error is largest at slow_hot (0.59 dB). Our guess is that the stages, all driven at once in the chain, also share the feeds' harmonic currents, which no run of one stage can show, but we have not checked it. The impedance run (`model/impedances.sp`) still puts each measurement on its own bias with an ideal supply, so its impedances miss the feed drop. The chain itself loses about 1.1 dB of OP1dB to the estimated feeds at slow_cold. A decoupled supply node at the top level may win some of it back, but it has not been tried.
