Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through it by hand and reported nine faults (R1 to R9). A second reading of the plan and the specification added two cases (S1 and S2), which we checked by simulation once the first cut existed. Each row gives the failing case, the fix or the reason for none, the test or run that covers it, and its status in this tree. Figures come from the runs named in the last column, all on the schematics. None comes from an extracted layout or the model yet.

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
     - ``make r1`` (an .sp run of the output level with a port at the collectors) and the compression testbench. Fixed. ``make r1`` shows 27.7 ohm per side at 60 GHz at tt, within 10% of 28 ohm, and OP1dB is 10.6 dBm at tt and 8.0 dBm at slow_hot (signoff run).
   * - R2
     - Without an input DC block a port holds the driver bases near 0 V and the driver is off.
     - high
     - 300 fF DC-block MIMs inside driver_core (ports ip, in and dp, dn).
     - The power testbench at tt with all four 50 ohm ports attached prints every stage current. Fixed. The stages draw 12.1, 24.1 and 40.2 mA with the ports attached (signoff run, tt).
   * - R3
     - The OP1dB budget left out the driver input limit, the interstage losses and the slow corner, and fell to 4.5 dBm.
     - high
     - Each stage budgeted with its input and output limit. 0.30 V tail, vcas at vcc - 0.30 V, driver L_E of 50 pH, stage currents of 6, 12 and 20 mA per side held within 5%.
     - The compression testbench at every corner, with each stage current printed. Fixed. OP1dB is at least 8.0 dBm at every corner and the stage currents stay within -3.4% and +2.1% of design (signoff run).
   * - R4
     - A diode-connected reference with a beta helper sits at two Vbe, 1.71 to 1.77 V at -20 C.
     - high
     - The reference HBT is cascoded from vcas3, and the follower has a 500 ohm collector resistor.
     - The compression testbench at 2.625 V and both temperature ends, with vce_peak_v taken over every HBT, bias included. Fixed. Every bias HBT stays below 1.3 V at DC. The highest Vce of any HBT under OP1dB drive is 1.587 V, on an RF device (signoff run, slow process, 2.625 V, 85 C).
   * - R5
     - With iref absent or late the lower HBTs sat with open bases at up to 2 V.
     - high
     - Every vb and follower base has a DC path to gnd. A detector pulls every vcas down to about 1.8 V while iref is missing.
     - The power testbench at 2.625 V, -20 C and 85 C with iref on time, 1 us late and absent (vce_powerup_v). Partly fixed and listed in signoff/pending. No RF base floats and every vcas falls to about 1.8 V without iref, but with iref 1 us late the RF HBTs reach 1.66 V and the follower of the bias, off, sees 2.47 V (power testbench, signoff sim at tt).
   * - R6
     - A fourfold beta spread in the base feeds moved the stage currents by 9 to 17%.
     - medium
     - An 18 kohm base resistor in the reference branch, scaled by the emitter ratio, plus trim resistors from vb3 to vb1 and vb2.
     - The compression testbench prints each stage current at every corner. Fixed. The stage currents stay within -3.4% and +2.1% of design at every corner (signoff run).
   * - R7
     - The supply budget contradicted itself and left out iref.
     - medium
     - Stage currents of 6, 12 and 20 mA per side and a bias of at most 8 mA with iref, 210 mW planned.
     - The power testbench at tt counts vcc and iref (pdc_mw). Fixed. Supply power is 196 mW at tt with iref counted (signoff run).
   * - R8
     - Two CPU minutes for each transient did not close the 30 minute CI target.
     - medium
     - One CPU minute for a chain stepped transient, 30 s for a stage transient, three minutes for a model run.
     - Every testbench prints cpu_s. Fixed. One stepped-power transient took at most 52 s of ngspice CPU time in the latest signoff run, against the 60 s cap.
   * - R9
     - The planted output-mirror fault was aimed at a row that cannot catch it.
     - medium
     - Declare it against op1db and against the project's own model_op1db row.
     - Not built yet. The model and the planted faults stand in signoff/pending.
   * - S1
     - All three L_C return to one vcc with no inductance or decoupling in the plan, so a common-mode loop through the supply can oscillate while every testbench on an ideal vcc passes.
     - high
     - 50 pH vcc feed and 20 pH gnd feed in hawtern, a 30 pH feed to each stage, and a 2 pF MIM with 5 ohm of damping at each L_C return.
     - The case held: a scratch .sp run of the chain with the feeds and no decoupling gave a common-mode k of -20 at 21 GHz. Fixed, and the sparams and cascode_rin testbenches run with the feeds in place. The project's own row supply_loop_k holds the common-mode k above 1 at every corner. The lowest k of either mode is 28.7, at fast_cold (signoff run).
   * - S2
     - flatness_db was not defined, and a search inside 57 to 64 GHz alone passes a response that peaks below the band.
     - medium
     - flatness_db is the highest differential S21 over the whole 1 to 120 GHz sweep less the lowest from 57 to 64 GHz.
     - measure/sparams.py, tested with a peak below the band (4.2 dB, where a band-only search gives 2.7 dB). Fixed.
