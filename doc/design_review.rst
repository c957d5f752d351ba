Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through it by hand and reported nine faults (R1 to R9). A second reading of the plan and the specification added two cases (S1 and S2), which we checked by simulation once the first cut existed. The first cut was then read against the specification, with a few scratch runs at corner crossings, and a second review of the revised plan found seven more faults (R10 to R16). With every configuration signed off, the design was read again against the conditions that it will meet in an array, with scratch runs of the coil and reference cases and of load mismatch, and a reader of the revised plan found R17 to R30. The honest operating point was then read by one more reviewer, with scratch runs on the extracted cells of commit 9361376, who found R31 to R37.

Each row gives the failing case, the fix or the reason for none, the test or run that covers it, and its status in this tree. Unless a row says otherwise, the figures of R1 to R16 come from ``make signoff`` on commit 83895f8, before the operating point was rebuilt, those of R17 to R30 from ``make signoff`` on commit 5c05996, and those of R31 to R37 from the CI run of ``.ci/run`` on a clean clone at commit 8948ab8, and the new figures of R19 and R24 to R28 from the CI run of ``.ci/run`` on a clean clone at commit 22e0156. Both runs had the output core and the bias extracted from their layouts and the driver and interstage cores as schematics. The model rows come from the envelope model, with its tables made in the same run.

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
     - ``make r1`` (an .sp run of the output level with a port at the collectors) and the compression testbench. Fixed. With the low-band damping of R30 ``make r1`` shows 23.2 ohm per side (commit 76e24be, tt, schematic). The match was later stepped down further to R_opt = 25 ohm for R11, and ``make r1`` shows 25.3 ohm per side at 60 GHz at tt (schematic). OP1dB is 10.1 dBm at tt and 7.33 dBm at slow_hot.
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
     - The reference HBT is cascoded from vcas3, and the follower has a collector resistor (RFOLLOW, rppd 2 um by 7 um, about 0.94 kohm).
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
     - The power testbench at 2.625 V, -20 C and 85 C with iref on time, 1 us late and absent. Partly fixed, reopened by R19. vce_powerup_v was 1.564 V at worst (fast_cold), and 1.599 V at the crossing of slow HBTs with fast passives (``doc/crossings.rst``, ``doc/failures/bias-powerup.rst``). The held level at -20 C (1.75 to 1.78 V) lies outside the 1.43 to 1.69 V window set here, and the off state was read 1.4 us after power-up, not settled.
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
   * - R17
     - The coils kept their 60 GHz loss resistance at DC, which set the tails and the collector levels (193 mV across each output L_C, 137 mV in the shared feeds). With a quarter of it at DC the peak Vce reached 1.635 V, and with 3% of it 1.749 V.
     - high
     - A coil model with its own DC resistance from drawn metal and the rest of the loss in rungs that vanish at DC (``doc/coil.rst``). Each core has a feed resistor R11 to the L_C centre tap, and the tails were lengthened to 0.35 V. vcas3 sits 50 mV lower through a larger sink current, which keeps the drawn output lower device under 1.6 V at the fast resistor corner (``doc/failures/operating-point-retrim.rst``).
     - Every row on the new coil, and the own rows vce_peak_coil_rdc_zero, supply_power_coil_rdc_zero and op1db_coil_rdc_quarter. Fixed. The peak Vce is 1.571 V (1.579 V with no coil DC resistance) at fast process, 2.625 V and 85 C, supply power 195.5 mW at tt (198.3 mW with no coil DC resistance), and OP1dB 6.30 dBm at slow_hot with a quarter of the loss at DC. The stage currents stay within -3.4% and +1.4% of design at the four corners.
   * - R18
     - Every testbench lost a fifth of iref into 20 kohm, and with a true 0.5 mA the stages ran 27% high at 249 mW.
     - high
     - iref from 0.5 mA with 1 Mohm and 0.2 pF in every testbench. The reference re-centred on it: RREF 0.84 kohm with 96 ohm of silicide, the reference base resistor 14.4 kohm, CIREF 2 pF (``doc/failures/reference-powerup.rst``).
     - Every row, and the own row supply_power_iref_high. Fixed. Supply power is 195.5 mW at tt and 216.1 mW with iref 10% high. The iref pin sits at 2.09 to 2.23 V (row iref_pin, printed), which the modes must bring under 1.8 V (R24).
   * - R19
     - The off state was read 1.4 us after power-up, while each cascode emitter still floats between two off HBTs.
     - high
     - A defined off state with a bleed through every stack, judged at DC and settled.
     - The own row vce_off (the off testbench, operating point and 10 us after it, enable low and iref absent). Fixed. The mirror legs' 20 uA bleed runs every stage at about 1% of its current, and every HBT stays at or under 1.537 V at 2.625 V and both temperature ends (fast_cold, 2.625 V and -20 C).
   * - R20
     - The bias reference loop had no stability check.
     - medium
     - The bias_loop testbench: the loop broken at the follower's emitter in a copy of the extracted bias, with Tian's two injections, in the whole amplifier.
     - The locked row bias_loop_pm. Fixed. The phase margin is 51.4 degrees at worst (fast_cold) and 64.8 degrees at best. On the schematic it was 66 to 78 degrees, so the extraction costs about 15 degrees.
   * - R21
     - Into a 2:1 load the output cascode reached 1.70 to 1.84 V.
     - high
     - The swing limiter.
     - Open. It comes with the limiter, and stands in signoff/pending (swing_limiter).
   * - R22
     - The second circuit fault was a listed miss.
     - medium
     - The driver's trap MIMs at the size of its 2 pF decoupling MIM, which drops the input notch to about 7 GHz, declared against low_band_margin. The undamped cascode-base return stays a listed miss.
     - The [[fault]] entry driver_trap_from_decoupling. Fixed. With the patch low_band_margin reads -0.80 to 1.61 dB at all sixteen of its points.
   * - R23
     - R4 named a 500 ohm follower resistor, and R12 was marked fixed.
     - low
     - Both rows corrected.
     - This table. Fixed.
   * - R24
     - The iref pin is one Vbe over vb3 and can't sit low enough for an integrator's source.
     - high
     - A low-voltage reference input with the modes.
     - The own row iref_pin_v, at or under 1.8 V at every corner. Fixed. iref enters a diode-connected HBT over its emitter resistor, and the pin sits at 1.083 to 1.177 V.
   * - R25
     - Switching the reference resistor for the code would undo the beta cancellation.
     - medium
     - Switched mirror legs with thin-oxide switches in their emitters.
     - The own row stage_currents_code, every stage current within 5% of its code's share of the code-3 current at the same corner. Fixed. The worst is 2.52% (slow_cold code 0). Against the design currents the worst is 6.8% (slow_cold, code 2), because the reference mirror's PMOS has only about 0.2 V at 2.375 V and gives up about 7% at code 3 there.
   * - R26
     - A defined off state with a 1% bleed can't stay within 2 mW.
     - medium
     - An off-state limit of 5 mW at tt, with the vcas lines pulled down or cut off.
     - The own row pdc_off. Missed. The off state as built keeps the vcas sinks and pulls and draws 17.2 mW at tt. Three attempts that cut the vcas resistors from vcc met 5 mW but broke 1.6 V in power-up or through enable's edges, so the row stands in signoff/pending (``doc/failures/off-state-power.rst``).
   * - R27
     - The limiter would watch one HBT, and cutting current lifts the others.
     - high
     - vcas sinks that neither the code nor the limiter moves, and the limiter claimed for load mismatch only.
     - Open. It comes with the code and the limiter, and stands in signoff/pending.
   * - R28
     - The planned transient rows for the modes don't fit in CI.
     - high
     - Turn-on and off S21 without the carrier, 30 ns of carrier after enable falls, the limiter's sweep as a make target, a CPU cap for every new bench.
     - Every testbench prints its CPU time. Turn-on took 12.2 to 21.8 ns and off S21 is -21.5 dB at worst. The enable edges under drive run at slow_cold and fast_cold at their own input 1-dB points, and the two rows at fast process are missed at 1.62 to 1.63 V (``doc/failures/enable-edge-vce.rst``). In the CI run at commit 3fc19cc the three configurations took 1493, 134 and 409 s of wall time, and the whole run 42 minutes on 8 cores, past the 30 minutes of the plan, which stands in signoff/pending.
   * - R29
     - The 1-dB knee lies outside the HBT model's stated range.
     - medium
     - None in the circuit. The compression testbench prints the highest collector current per emitter and the lowest Vce of any HBT through the 1-dB step.
     - Printed rows ic_emitter_peak and vce_min, and the datasheet. Stated. The output devices reach 3.40 to 4.45 mA per emitter, past the stated 3 mA at every corner. The lowest Vce is 0.32 to 0.50 V. It falls under the stated 0.4 V at slow process on the bias's vcas1 sink, whose DC level sits there, and at fast process, 2.625 V and 85 C on the reference cascode.
   * - R30
     - Stability and the low band rested on the coils' loss below the band. With high-Q coils low_band_margin fell to -4.6 dB at slow_hot.
     - high
     - A bracket of the coil's loss shape, and damping branches of their own: a coil of the L_C value with a kit resistor (R12 and R13, 100 and 80 ohm) in parallel with each interstage and output L_C, and the input notch moved from 37 to 40 GHz (``doc/failures/low-band-high-q.rst``).
     - The own rows rollett_k_high_q, rollett_delta_high_q, cascode_base_rin_high_q, s21_flatness_high_q and low_band_margin_high_q at every corner. Fixed. At the high-Q end low_band_margin is 5.26 dB at worst, flatness 2.12 dB, the lowest k 119 and \|Delta\| at most 0.982. With skin-effect loss the margin is 5.91 dB and the flatness 2.33 dB.
   * - R31
     - The Vce row over mismatch skipped fast process, where the peak had moved. Its own five seeds at fast_cold, 2.625 V and 85 C reached 1.604 V on the output lower device.
     - high
     - The row runs at fast_cold as well, with its reason corrected, and the cascode bases were set from the supply (R32), which moved the nominal peak down.
     - vce_peak_mismatch at tt, slow_cold and fast_cold, 2.625 V and both temperature ends. Fixed. The 30 samples reach 1.544 V at worst (fast process, 85 C, output lower device). The nominal vce_peak is 1.509 V (fast process, 85 C) against 1.571 V before.
   * - R32
     - Every vcas drop and tail drop was iref times a resistor, so a reference 4% low broke 1.6 V at fast process, and the compression testbench took no iref.
     - high
     - Each vcas drop is a ratio of like resistors times a supply tap at 0.54 vcc less a Vbe, so iref moves only the stage currents and their tail drops. Every chain testbench that judges Vce or power takes iref_dc. The IP is specified for iref 0.5 mA within 10%.
     - The own rows vce_peak_iref (0.45 and 0.55 mA, slow and fast process, 2.625 V, both temperature ends) and op1db_iref_low (0.45 mA, every corner), and the datasheet's iref table. Fixed. vce_peak_iref is 1.537 V at worst (fast process, -20 C, 0.45 mA). op1db_iref_low is 7.70 dBm at slow_hot, the own row op1db_iref_high 6.11 dBm (``doc/failures/reference-high-headroom.rst``), and OP1dB at 0.5 mA is 7.53 dBm there against 6.33 dBm before.
   * - R33
     - Power-up overstressed the driver cascode under mismatch (1.632 V) and the reference cascode with iref 0.55 mA (1.609 V), whose collector, the iref pin, was up while vcas3 still rose with the supply.
     - high
     - The supply-referred cascode bases, pulls with their own emitter resistors so that mismatch barely moves the pulled vcas levels, and a supply hold (a thick-oxide NMOS on a 0.45 vcc tap and QHOLD) that keeps vb3 and the pin low until vcc passes 1.79 to 2.26 V (``doc/failures/reference-pin-hold.rst``, ``doc/failures/vcas-pull-mismatch.rst``).
     - The own rows vce_powerup_mismatch (five samples at fast_cold, and at slow_cold since, 1.540 V at worst there) and vce_powerup_iref (0.45 and 0.55 mA, every corner). Fixed. They give 1.531 and 1.539 V at worst, and vce_powerup 1.537 V. At the crossed corners vce_powerup is 1.539 V at worst (``make crossings`` at commit ee78e78).
   * - R34
     - Five elements of the output core's collector paths were over the kit's DC current ratings, up to ten times.
     - medium
     - Every element of each collector path redrawn within its rating, on wide Metal1 with two Via1 rows, Metal2 columns, a Metal2 and Metal3 xp bus and a TopMetal1 xn bus (``doc/failures/output-collector-rating.rst``). The redraw added about 7 fF on xp and xn.
     - ``make ratings``, which compares 63 drawn cross-sections and cut counts with the ratings, and the extracted rows. Fixed. Every element is within its rating, the thinnest by 4 to 6%. The output core passes DRC and LVS at 14738 um2, and output_stage_op1db is 8.28 dBm at slow_hot.
   * - R35
     - Two layout builds on one machine broke each other through the PCell library's fixed file names in the temp folder.
     - low
     - Every layout step runs with its own TMPDIR under build/layout.
     - Two ``make layout`` runs at once in two checkouts both wrote output_core and bias with no error (layout notes). Fixed.
   * - R36
     - The loop's phase margin was read at its first crossing only.
     - low
     - The row takes the lowest margin over every unity-gain crossing.
     - bias_loop_pm, on the bias redrawn with the new cascode-base devices. Fixed. The lowest margin is 50.91 deg at fast_cold, with one crossing at every corner.
   * - R37
     - A limiter that lowers every stage current alike can't hold 1.6 V into a 2:1 load.
     - high
     - The limiter lowers the driver and interstage currents much further than the output stage's.
     - Open. It comes with the limiter, and stands in signoff/pending (swing_limiter).
   * - R38
     - The datasheet claimed power-up safety for any supply ramp, AM-PM within 3 degrees, and an old iref pin level.
     - low
     - The ratings and rows name the 100 ns ramp; both claims corrected.
     - Documents only. Fixed.
