Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through it by hand and reported nine faults (R1 to R9). A second reading of the plan and the specification added two cases (S1 and S2), which we checked by simulation once the first cut existed. The first cut was then read against the specification, with a few scratch runs at corner crossings, and a second review of the revised plan found seven more faults (R10 to R16).

Each row gives the failing case, the fix or the reason for none, the test or run that covers it, and its status in this tree. Unless a row says otherwise, its figures come from ``make signoff`` on commit 83895f8, with the output core and the bias extracted from their layouts and the driver and interstage cores as schematics. The model rows come from the envelope model, with its tables made in the same run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - R1
     - A shunt L_C at the collector with a series MIM towards 50 ohm can only step the load up, to 50 ohm or more, so 20 mA needs about 1.0 V of swing.
     - high
     - Step-down L-match: 107 fF series MIM on the collector side, 150 pH shunt coil at outp and outn. L_C only resonates the collector.
     - ``make r1`` (an .sp run of the output level with a port at the collectors) and the compression testbench. Fixed. The match was later stepped down further to R_opt = 25 ohm for R11, and ``make r1`` shows 25.3 ohm per side at 60 GHz at tt (schematic). OP1dB is 10.1 dBm at tt and 7.33 dBm at slow_hot.
   * - R2
     - Without an input DC block a port holds the driver bases near 0 V and the driver is off.
     - high
     - 300 fF DC-block MIMs inside driver_core (ports ip, in and dp, dn).
     - The power testbench at tt with all four 50 ohm ports attached prints every stage current. Fixed. The stages draw 12.06, 24.07 and 40.07 mA with the ports attached (tt). The input DC block is now the series arm of the high-pass input match (R10).
   * - R3
     - The OP1dB budget left out the driver input limit, the interstage losses and the slow corner, and fell to 4.5 dBm.
     - high
     - Each stage budgeted with its input and output limit. 0.30 V tail, vcas at vcc - 0.30 V, driver L_E of 50 pH, stage currents of 6, 12 and 20 mA per side held within 5%.
     - The compression testbench at every corner, with each stage current printed. Fixed. OP1dB is at least 7.33 dBm at every corner and the stage currents stay within -3.4% and +2.1% of design. At the crossings of HBT and passive corners the currents move by about 10% (``doc/crossings.rst``), which stands in signoff/pending.
   * - R4
     - A diode-connected reference with a beta helper sits at two Vbe, 1.71 to 1.77 V at -20 C.
     - high
     - The reference HBT is cascoded from vcas3, and the follower has a 500 ohm collector resistor.
     - The compression testbench at 2.625 V and both temperature ends, with vce_peak_v taken over every HBT, bias included. Fixed. The highest Vce of any HBT under OP1dB drive is 1.551 V, on the driver cascode at slow process and 85 C. The first cut showed every bias HBT below 1.3 V at DC (signoff run of the first cut).
   * - R5
     - With iref absent or late the lower HBTs sat with open bases at up to 2 V.
     - high
     - Every vb and follower base has a DC path to gnd. A detector pulls every vcas down while iref is missing (see R12 for the level).
     - The power testbench at 2.625 V, -20 C and 85 C with iref on time, 1 us late and absent (vce_powerup_v). Fixed together with R12. No RF base floats.
   * - R6
     - A fourfold beta spread in the base feeds moved the stage currents by 9 to 17%.
     - medium
     - An 18 kohm base resistor in the reference branch, scaled by the emitter ratio, plus trim resistors from vb3 to vb1 and vb2.
     - The compression testbench prints each stage current at every corner. Fixed. The stage currents stay within -3.4% and +2.1% of design at every corner.
   * - R7
     - The supply budget contradicted itself and left out iref.
     - medium
     - Stage currents of 6, 12 and 20 mA per side and a bias of at most 8 mA with iref, 210 mW planned.
     - The power testbench at tt counts vcc and iref (pdc_mw). Fixed. Supply power is 195.7 mW at tt with iref counted.
   * - R8
     - Two CPU minutes for each transient did not close the 30 minute CI target.
     - medium
     - One CPU minute for a chain stepped transient, 30 s for a stage transient, three minutes for a model run.
     - Every testbench prints cpu_s. Met for the model and not met for the chain, which stands in signoff/pending. In ``make signoff`` at commit 83895f8 the model's stage transients took 8.8 to 22.9 s and a whole model run 93 to 158 s, and one stepped-power transient of the chain took 56 to 116 s, with 35 of 37 over 60 s. The CI run of commit ef937b8 had given 30 to 72 s for the same chain runs with the extracted bias and the KLU solver. The output stage transient took 32 to 43 s. The hawtern configuration took 729 s of wall time on 8 cores.
   * - R9
     - The planted output-mirror fault was aimed at a row that cannot catch it.
     - medium
     - Declare it against op1db and against the project's own model_op1db row.
     - The [[fault]] entries output_tail_from_driver and output_tail_from_driver_model in signoff/hawtern.toml. Fixed. On a patched clone of commit 21db87a at tt (signoff sim of compression and model) op1db fell from 10.11 to 2.17 dBm and model_op1db from 10.33 to 2.27 dBm, while model_agreement still read 0.10 dB, as the review expected.
   * - S1
     - All three L_C return to one vcc with no inductance or decoupling in the plan, so a common-mode loop through the supply can oscillate while every testbench on an ideal vcc passes.
     - high
     - 50 pH vcc feed and 20 pH gnd feed in hawtern, a 30 pH feed to each stage, and a 2 pF MIM with 5 ohm of damping at each L_C return.
     - The case held: a scratch .sp run of the chain with the feeds and no decoupling gave a common-mode k of -20 at 21 GHz. Fixed, and the sparams and cascode_rin testbenches run with the feeds in place. The project's own row supply_loop_k holds the common-mode k above 1 at every corner. The lowest k of either mode is 72.2, at fast_cold.
   * - S2
     - flatness_db was not defined, and a search inside 57 to 64 GHz alone passes a response that peaks below the band.
     - medium
     - flatness_db is the highest differential S21 over the whole 1 to 120 GHz sweep less the lowest from 57 to 64 GHz.
     - measure/sparams.py, tested with a peak below the band (4.2 dB, where a band-only search gives 2.7 dB). Fixed.
   * - R10
     - Two series resonances near 20 GHz (the input DC block with the driver L_B, the interstage coupling MIM with the output L_B) put a second gain peak within 1 dB of the band, and at fast process, 85 C and 2.375 V it set the flatness peak.
     - high
     - A high-pass input match (72 fF series MIM, 203 pH shunt coil to a 92 fF MIM, a notch at 37 GHz), a 470 fF interstage coupling MIM with an 80 pH output L_B, and retuned L_B and L_C. Own row low_band_margin.
     - The sparams testbench and low_band_margin at every corner and at 2.375 and 2.625 V, -20 and 85 C. Fixed. The margin is 3.99 dB at worst (slow process, 85 C, 2.375 V), against -1.7 dB for the first cut (``doc/failures/low-band-hump.rst``).
   * - R11
     - The Vce row held by 13 mV, and one of five mismatch samples reached 1.613 V.
     - high
     - The input pair is one instance of Nx = 5 with m = 2 per device, which keeps one mismatch draw. R_opt lowered from 28 to 25 ohm, paid for with about 0.4 dB of OP1dB. Own row vce_peak_mismatch at tt and slow process, 2.625 V, both temperature ends.
     - The compression testbench and vce_peak_mismatch. Fixed. The highest sample is 1.566 V at slow process and 85 C, 29 mV inside the 1.595 V aim that allows for the short steps. OP1dB is 7.33 dBm at slow_hot (``doc/vce_margin.rst``).
   * - R12
     - With iref late the follower of the bias saw 2.47 V and the RF HBTs 1.66 V.
     - high
     - The follower collector gets its own cascoded pull stack from the detector, which pulls it to about 1.3 V without iref. The detector holds every vcas at 1.66 to 1.78 V and releases only once the stages draw current. A cascode from vcas3 was not used, because it would saturate the follower at slow_cold. Own row vce_powerup.
     - The power testbench at 2.625 V, -20 C and 85 C with iref on time, 1 us late and absent. Fixed. vce_powerup_v is 1.564 V at worst (fast_cold). At the crossing of slow HBTs with fast passives it is 1.599 V (``doc/crossings.rst``), which stands in signoff/pending (``doc/failures/bias-powerup.rst``).
   * - R13
     - The planted circuit faults could miss or crash.
     - medium
     - A fault in a drawn cell patches its layout script too. The damping slip is planted in an undrawn stage and declared only against a row that a run shows failing. Probed inner nets are labelled in the layouts.
     - Built. The output core takes the driver's R_tail in its schematic and its layout script, rebuilt by ``make netlists layout``, which leaves 15.2 mA of the 40 mA (tt). The layout script's ground plate no longer follows the resistor width, so the patched core still passes LVS. The AABB layout fault is caught by ``make centroid`` in signoff/output_core.toml. The undamped cascode-base return of the driver trips no row (rin_min stays 5.12 ohm and k rises to 137 at the four corners, scratch signoff sim runs), so it is kept as a listed miss in signoff/pending and not declared. The 73 pH strap of the reference design trips no row either (``doc/failures/cascode-base-common-mode.rst``).
   * - R14
     - A supply-power row on the drawn bias could not see the drawing, and an output-stage testbench with a DC-coupled source turns the stage off.
     - medium
     - The bias is held to its start-up (bias_startup), the output stage alone to its OP1dB through 470 fF kit MIMs (output_stage_op1db), each in its own configuration of kind analog.
     - signoff/bias.toml and signoff/output_core.toml, both SIGNOFF PASS with DRC and LVS passing. bias_startup is 24.9 dB at worst, output_stage_op1db 8.99 dBm at worst.
   * - R15
     - The drawn tail path of the output stage has resistance that the extraction does not see.
     - medium
     - The resistance of ep, en, tail and gnd is estimated from the drawn geometry (0.19, 0.11 and 0.22 ohm) and carried as resistors in the output level, and R_tail is retrimmed from 5.58 to 5.33 ohm.
     - The compression testbench prints every stage current. Fixed. The output stage draws 38.63 to 40.53 mA at the four corners (design 40 mA) (``doc/layout.rst``).
   * - R16
     - Overdrive past OP1dB breaks the 1.6 V rule quickly.
     - medium
     - None in the circuit. The datasheet states an absolute maximum input power.
     - The overdrive testbench of ``make datasheet`` (outside CI) continues the compression steps to 0 dBm at 2.625 V and both temperature ends. Stated. The first HBT reaches 1.6 V at -20.8 dBm of input at fast process and -20 C, 1.6 dB past the input 1-dB point, and the datasheet gives that as the absolute maximum input power (``make datasheet`` at commit c8bb19f, output core and bias extracted).
