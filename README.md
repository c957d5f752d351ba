# Hawtern

Hawtern is a 60 GHz differential class-A power amplifier in IHP SG13G2. One copy sits in each antenna path of a phased-array transmitter, after the RF phase shifter, and drives a 100 ohm differential antenna feed. Its main figure is the output 1-dB compression point at 60 GHz.

Three cascode stages on npn13G2 are designed backwards from the output stage, each against its loadline. Every stage has inductive emitter degeneration sized for linearity: L_E is chosen so that I_E times omega L_E equals the largest linear input swing of that stage. The stages are stagger-tuned so that the chain stays flat from 57 to 64 GHz. An HBT current mirror, fed from a 0.5 mA reference current, biases all three stages through emitter-follower base feeds. A two-bit code sets every stage current to 100, 80, 63 or 50% for back-off, and enable turns the amplifier off for TDD.

```
   iref (0.5 mA, from 1 Mohm or more)      enable, code1, code0 (1.2 V CMOS, pulled down)
                   |                         |
     +-------------+-------------------------+------------------------+
     |  bias: reference input and code legs, reference loop,          |
     |        follower base feeds, cascode base feeds, off state      |
     +----vb1,vcas1-----------vb2,vcas2-------------vb3,vcas3---------+
            |                    |                      |
 inp,inn -HPF-> driver --Cc--> interstage --Cc--> output --Cs--+--> outp,outn
 100 ohm        cascode         cascode           cascode      Lsh   100 ohm
```

## Results

Every figure below is the worst case over the corners of one CI run (`.ci/run` on a clean clone at commit 22e0156, 2026-12-21), which ran `signoff run` on signoff/hawtern.toml, signoff/output_core.toml and signoff/bias.toml. output_core and bias ended in SIGNOFF PASS and hawtern in SIGNOFF OPEN, because three of its rows are listed misses (below). In that run the output core and the bias were simulated from their extracted layouts (capacitance only) and the driver and interstage cores from their schematics. signoff labels the chain rows "met on the schematic", and its run notes name driver_core and interstage_core as simulated from their SPICE netlists. The model rows come from the envelope model, whose tables that run made at each corner from the same netlists. Every testbench fed iref from 0.5 mA with 1 Mohm and 0.2 pF and held the code at 3 and enable high unless a row names another code, iref or coil end (`doc/coil.rst`).

| Figure | Limit | Worst | Corner | View | Run |
|---|---|---|---|---|---|
| Differential S21 at 60 GHz | at least 10 dB | 24.9 dB | slow_hot | extracted output core and bias | hawtern, sparams |
| S21 at 60 GHz, 10 mismatch samples | at least 10 dB | 29.8 dB | tt, sample 5 | extracted output core and bias | hawtern, sparams |
| S21 flatness, 57 to 64 GHz | at most 3 dB | 2.34 dB | fast_cold | extracted output core and bias | hawtern, sparams |
| Differential S11 at 60 GHz | at most -8 dB | -11.9 dB | fast_cold | extracted output core and bias | hawtern, sparams |
| Rollett k, 1 to 120 GHz, both modes | above 1 | 74.7 | fast_cold | extracted output core and bias | hawtern, sparams |
| Rollett k, 10 mismatch samples | above 1 | 128 | tt, sample 1 | extracted output core and bias | hawtern, sparams |
| \|Delta\|, 1 to 120 GHz, both modes | below 1 | 0.981 | fast_cold | extracted output core and bias | hawtern, sparams |
| Lowest cascode base input resistance | at least 0 ohm | 5.18 ohm | fast_cold | extracted output core and bias | hawtern, cascode_rin |
| OP1dB at 60 GHz | at least 5 dBm | 7.65 dBm | slow_hot | extracted output core and bias | hawtern, compression |
| OP1dB, 5 mismatch samples | at least 5 dBm | 9.65 dBm | tt, sample 2 | extracted output core and bias | hawtern, compression |
| Peak Vce of every HBT under OP1dB drive, 2.625 V | at most 1.6 V | 1.489 V | slow process, -20 C | extracted output core and bias | hawtern, compression |
| PAE at OP1dB (stretch) | at least 3% | 4.97 % | tt | extracted output core and bias | hawtern, compression |
| Supply power, vcc and iref | at most 220 mW | 198.2 mW | tt | extracted output core and bias | hawtern, power |
| Gain after power-up, -25 dBm tone | at least 10 dB | 30.0 dB | tt | extracted output core and bias | hawtern, function |
| Gain after power-up, every corner | at least 10 dB | 24.7 dB | slow_hot | extracted output core and bias | hawtern, function |
| OP1dB of the model less the transistors | at most 1 dB | 0.09 dB | slow_cold | model, tables from the extracted output core and bias | hawtern, model |
| OIP3 (stretch) | at least 13 dBm | 18.2 dBm | slow_hot | model | hawtern, model |
| Spectral regrowth, 2 Gb/s BPSK at 6 dB output back-off (stretch) | printed | -42.3 dBc | slow_hot | model | hawtern, model |
| OP1dB of the output stage alone | at least 5 dBm | 8.36 dBm | slow_hot | extracted output core | output_core, output_stage |
| Gain after power-up with iref 1 us late, both supply and temperature ends | at least 10 dB | 25.0 dB | slow process, 85 C, 2.375 V | extracted bias | bias, startup |
| Lowest phase margin of the bias reference loop over every crossing | at least 45 deg | 65.6 deg | fast_cold | extracted bias | bias, bias_loop |

The project holds rows of its own beside the specification's. All are met in the same run but three, which stand in `signoff/pending`:

- pdc_off, the off-state supply power at tt: 17.160 mW against 5 mW (`doc/failures/off-state-power.rst`);
- vce_enable and vce_enable_fast_hot, the Vce through enable's falling edge under drive at fast process: 1.619 V at 85 C against 1.6 V, and no figure at -20 C, whose run reached its time-out while the datasheet's runs shared the machine (1.631 V in the CI run at commit 3fc19cc) (`doc/failures/enable-edge-vce.rst`).

| Own row | Limit | Worst | Corner | Why |
|---|---|---|---|---|
| supply_loop_k, common-mode k with the supply feeds | above 1 | 74.7 | fast_cold | the three L_C share one supply feed |
| low_band_margin, lowest S21 from 57 to 64 GHz less the highest from 1 to 45 GHz | at least 3 dB | 6.28 dB | slow process, 85 C, 2.375 V | no gain hump below the band |
| vce_peak_mismatch, five samples at tt, slow and fast process, 2.625 V, both temperature ends | at most 1.6 V | 1.514 V | fast process, -20 C, sample 4 | the Vce row must hold over mismatch where each stage peaks |
| vce_peak_iref, iref 0.45 and 0.55 mA, 2.625 V, both temperature ends | at most 1.6 V | 1.535 V | fast process, -20 C, 0.55 mA | the reference may be 10% off |
| op1db_iref_low, iref 0.45 mA | at least 5 dBm | 7.64 dBm | slow_hot, 0.45 mA | the same |
| op1db_iref_high, iref 0.55 mA | at least 5 dBm | 6.99 dBm | slow_hot, 0.55 mA | a high reference leaves the output stage the least headroom at 2.375 V |
| vce_powerup, 100 ns supply ramp, iref on time, 1 us late and absent, enable low and enable late, 2.625 V, both temperature ends | at most 1.6 V | 1.548 V | fast_cold | no HBT breaks down during power-up |
| vce_powerup_mismatch, five samples at slow_cold and fast_cold | at most 1.6 V | 1.561 V | fast_cold, sample 3 | the same, over mismatch |
| vce_powerup_iref, iref 0.45 and 0.55 mA | at most 1.6 V | 1.548 V | fast_cold, 0.45 mA | the same, with the reference 10% off |
| model_op1db, the model's own OP1dB | at least 5 dBm | 9.91 dBm | tt | the output-current fault must move a figure of the model |
| rollett_k_high_q, coils at the high-Q end | above 1 | 84.4 | fast_cold | stability must not rest on the coils' loss below the band |
| low_band_margin_high_q | at least 3 dB | 5.62 dB | slow process, 85 C, 2.375 V | the low band must not rest on the coils' loss either |
| vce_peak_coil_rdc_zero, 2.625 V, both temperature ends | at most 1.6 V | 1.498 V | fast process, 85 C | coils without DC resistance raise every stage current |
| supply_power_coil_rdc_zero | at most 220 mW | 201.2 mW | tt | the same |
| op1db_coil_rdc_quarter | at least 5 dBm | 7.48 dBm | slow_hot | a quarter of the coils' 60 GHz loss at DC lowers every stage current |
| supply_power_iref_high, iref 0.55 mA | at most 220 mW | 216.2 mW | tt, 0.55 mA | a reference source 10% high must not break the power budget |
| iref_pin_v, the reference pin at idle | at most 1.8 V | 1.177 V | slow_cold | an integrator's source on a 2.375 V rail needs the room |
| stage_currents_code, codes 0 to 2 against their share of code 3 | at most 5% | 2.52 % | slow_cold, code 0 | the code moves only the stage currents |
| supply_power_code2 | at most 170 mW | 158.9 mW | tt, code 2 | back-off must save power |
| supply_power_code1 | at most 140 mW | 126.1 mW | tt, code 1 | the same |
| supply_power_code0 | at most 115 mW | 101.6 mW | tt, code 0 | the same |
| s21_60ghz_code, codes 0 to 2 | at least 10 dB | 23.2 dB | slow_hot, code 0 | every code must still amplify |
| rollett_k_code, codes 0 to 2 | above 1 | 81.8 | fast_cold, code 2 | every code must be stable |
| rollett_delta_code, codes 0 to 2 | below 1 | 0.980 | fast_cold, code 2 | the same |
| cascode_base_rin_code, codes 0 to 2 | at least 0 ohm | 5.18 ohm | fast_cold, code 2 | the same |
| op1db_code2 | at least 3 dBm | 7.08 dBm | slow_hot, code 2 | 2 dB of OP1dB for each step of the code |
| op1db_code1 | at least 1 dBm | 5.27 dBm | slow_hot, code 1 | the same |
| op1db_code0 | at least -1 dBm | 3.12 dBm | slow_hot, code 0 | the same |
| vce_peak_code, codes 0 to 2, 2.625 V, both temperature ends | at most 1.6 V | 1.523 V | fast process, 85 C, code 1 | the 1.6 V rule at every code |
| vce_peak_code0_iref_low, code 0 with iref 0.45 mA | at most 1.6 V | 1.438 V | fast process, 85 C, code 0, 0.45 mA | code 0 has the smallest tail drop |
| pae_backoff, PAE at 4 dBm out, code 1 | at least 1.8% | 1.97 % | tt, code 1 | back-off efficiency |
| vce_off, enable low and iref absent, 2.625 V, both temperature ends, settled | at most 1.6 V | 1.537 V | fast_cold | the off state must be defined and safe |
| turn_on_ns, every stage current within 5% after enable rises | at most 200 ns | 21.8 ns | slow_hot | TDD turnaround |
| off_s21, S21 at 60 GHz with enable low | at most -20 dB | -21.5 dB | fast_cold | an off element must not radiate |
| vce_enable_slow_cold, enable edges, slow process, -20 C, drive at the 1-dB point | at most 1.6 V | 1.569 V | slow process, -20 C | no HBT breaks down through enable's edges |
| vce_enable_slow_hot, the same at 85 C | at most 1.6 V | 1.529 V | slow process, 85 C | the same |
| vce_peak_stretch, 2.625 V, both temperature ends (printed) | at most 1.55 V | 1.489 V | slow process, -20 C | the margin left for the limiter |
| op1db_stretch (printed) | at least 7 dBm | 7.65 dBm | slow_hot | the same |

Three more rows are printed and hold no limit. Through the 1-dB step the output devices reach 3.62 to 4.51 mA per emitter (row ic_emitter_peak), past the 3 mA to which the kit states its npn13G2 model, and the lowest Vce of any HBT is 0.26 to 0.45 V (row vce_min). Against the design currents the lower codes are off by up to 6.8% (row stage_currents_design_code, slow_cold code=2), because the reference mirror's PMOS has only about 0.2 V at 2.375 V and gives up about 7% at code 3 there. The datasheet states all three.

The same run gives stage currents at code 3 of 11.05 to 12.42, 22.06 to 24.80 and 36.74 to 41.57 mA (both sides together, design 12, 24 and 40 mA), within -8.1% and +3.9% of design, the low end at slow_cold. The datasheet's mode table gives the stage currents, supply power, gain, phase, OP1dB and PAE of every code.

| Drawn cell | Area (lvs figure) | DRC | LVS |
|---|---|---|---|
| output_core | 14738 um2 | 0 errors | match |
| bias | 45050 um2 | 0 errors | match |

Area is reported and never held to a limit. Both rows are from the same CI run.

| Planted fault | Declared against | Caught by |
|---|---|---|
| The output core takes the driver's R_tail, schematic and layout script (`tests/faults/output_tail_from_driver.patch`) | op1db, and model_op1db | both rows, in the same run (op1db -1.44 to 1.11 dBm at the four corners, model_op1db 1.54 dBm at tt) |
| The driver's trap MIMs C8 and C9 at the 36.5 um square of the decoupling MIM C7, which drops the input notch to about 7 GHz (`tests/faults/driver_trap_from_decoupling.patch`) | low_band_margin | the row at all sixteen of its corner, supply and temperature points, in the same run (-0.67 to 1.66 dB) |
| The output input pair drawn AABB (`tests/faults/output_pair_aabb.patch`) | the own centroid check | `make centroid` |
| The driver's cascode-base common-mode return without its damping resistors (`tests/faults/driver_cascode_base_undamped.patch`) | not declared | no row, kept as a listed miss in `signoff/pending` |

The Vce rows keep 65 mV or more under 1.6 V over mismatch and over the reference's 10% (1.514 V and 1.535 V at worst), and OP1dB keeps 2.7 dB over 5 dBm at slow_hot, 2.0 dB with iref 10% high. Thin margins: supply power with iref 10% high keeps 3.8 mW, off S21 at fast_cold is -21.5 dB against -20 dB, the off state's worst Vce is 1.537 V, and enable's falling edge at slow process reaches 1.569 V. The crossed-corner runs in `doc/crossings.rst` were made before the bias modes and have not been rerun.

In that run the CI's three configurations took 2175, 183 and 495 s of wall time and the whole run 55 minutes on 8 cores, while the datasheet's overdrive and mode runs shared the machine three at a time, so these times run high, and one enable edge run (fast process, -20 C) reached its time-out and gave no figure. The run before it, at commit 3fc19cc with no other load, took 42 minutes (hawtern 1493 s, output_core 134 s, bias 409 s), past the plan's 30 minutes, which stands in `signoff/pending`. The enable edge runs under drive take 8 to 11 minutes each on the extracted bias, and the extraction lists every MOS finger, so the startup runs of the bias take 2 to 3 times their schematic time.

## Blocks

| Block | Leaf cell (xschem) | Level above (SPICE) | Bias per side |
|---|---|---|---|
| Driver cascode with the high-pass input match | `xschem/driver_core.sch` | `spice/driver.spice` | 6 mA, Nx = 3 |
| Interstage cascode | `xschem/interstage_core.sch` | `spice/interstage.spice` | 12 mA, Nx = 6 |
| Output cascode with the step-down L-match to 25 ohm, drawn | `xschem/output_core.sch`, `layout/output_core.tcl` | `spice/output.spice` | 20 mA, two Nx = 5 halves |
| Bias from iref, drawn | `xschem/bias.sch`, `layout/bias.tcl` | in `spice/hawtern.spice` | |
| Lumped coil, Q = 15 at 60 GHz, with its own DC resistance | | `spice/coil.spice` | |
| Whole amplifier | | `spice/hawtern.spice` | |

The coils sit in the SPICE level above each leaf cell, so a drawn core is exactly its leaf cell. Each coil has a DC resistance estimated from drawn metal and the rest of its 60 GHz loss in rungs that vanish at DC, so every DC drop that the operating point needs is a kit resistor in a core: a feed resistor R11 from each stage's supply to its L_C centre tap (3.0, 5.1 and 5.2 ohm), which holds the cascodes at their Vce, and a tail resistor that takes 0.35 V (`doc/coil.rst`, `doc/failures/operating-point-retrim.rst`). The levels above carry a 15 pH strap from each dgnd to gnd, a 30 pH feed to each stage, and 50 pH in vcc and 20 pH in gnd at the top. The undrawn driver and interstage cores carry an estimated 5 fF of wire load at every RF pin. The drawn output core has none, because its extraction carries its own capacitance. Its drawn tail path (0.19, 0.11 and 0.12 ohm in ep, en and tail) is carried as resistors in `spice/output.spice`, since the extraction has no resistance (see `doc/layout.rst`).

The driver input is a high-pass match. A 72 fF series MIM feeds each base through a 42 pH L_B, and a 203 pH shunt coil at dp and dn returns to a 78 fF MIM, which puts a notch at 40 GHz. The interstage and output collectors each have a damping branch in parallel with L_C, a coil of the L_C value in series with a kit resistor (R12 and R13, 100 and 80 ohm) to the centre tap, which loads the collector tanks near 19 GHz and barely at 60 GHz. Together they keep the low band at least 3 dB under the band with coils whose loss below 60 GHz runs from skin effect to a high-Q end (`doc/failures/low-band-high-q.rst`).

| Port | Meaning |
|---|---|
| inp, inn | RF input, 100 ohm differential, AC coupled inside the driver |
| outp, outn | RF output, 100 ohm differential, DC at ground through the L-match coils |
| iref | 0.5 mA reference current into the chip, from a source of 1 Mohm or more; the pin sits near 1.1 V |
| enable | 1.2 V CMOS, high for on; a pull-down of about 200 kohm holds a floating input off |
| code1, code0 | 1.2 V CMOS bias code, 3 to 0 for 100, 80, 63 and 50% of every stage current; pull-downs of about 200 kohm give code 0 when floating |
| vcc | 2.375 to 2.625 V |
| gnd | ground |

## Bias

The iref current sets one reference HBT through a cascode and a 0.84 kohm emitter resistor, of which 96 ohm is silicide so that the stage currents hold up at 85 C. A beta-helper follower drives vb3 from the reference collector, and vb1 and vb2 hang off vb3 through small resistors that make up for their smaller base-current drops. Each stage follows through the ratio of the reference emitter resistor to its own tail resistor, so every tail takes 0.35 V. A 14.4 kohm base resistor in the reference path matches the RF base feeds, so the beta spread cancels. The reference, its cascode and the follower form a loop, compensated by the 2 pF CIREF at the reference node, and the bias_loop testbench shows its phase margin on the extracted bias.

The reference current enters a diode-connected input HBT (Nx = 4) over a 0.3 V emitter resistor, so the pin sits near 1.1 V. Four mirror legs share its base. One carries half the current and is switched by enable, and the others carry 13, 17 and 20% and are switched by the code through thin-oxide NMOS in their emitters (code0 or code1, code1 alone, code0 and code1 in series), which see under 0.5 V. Each leg's resistor and switch scale with its current, so the code's ratios rest on resistor ratios. A cascode on the legs' common collector feeds a 600 um thick-oxide PMOS mirror on vcc, whose output drives the reference node, the former iref pin. The reference resistor and the base resistor that cancels beta stay as they were, so the code moves every stage current and its tail drop and nothing else (R25). The reference node sits one follower Vbe over vb3, so the PMOS output has only about 0.2 V at 2.375 V and slow process. The follower is Nx = 8 to keep that Vbe low.

Enable low turns on a thick-oxide NMOS across the input pin. It is driven by an NMOS inverter with a 200 kohm pull-up and a MIM to vcc, so that it also holds the input during a supply ramp. The legs' common node has a 55 kohm bleed to gnd, and the mirror passes its 20 uA on to the reference node. With enable low or iref absent every stage therefore runs on about 1% of its current and no node is left between two off HBTs (R19). The detector described below then pulls the vcas lines down, as it does without iref. The off state holds every HBT under 1.6 V at its operating point and after a transient from it, but it draws 17.2 mW at tt against 5 mW (CI run at commit 22e0156), which stays a listed miss (`doc/failures/off-state-power.rst`).

Each vcas is a resistor from vcc, half rppd and half silicide, carrying the current of a sink whose base sits on vsink, a tap at 0.54 vcc of the same rppd string that gives the sink cascodes their base at 0.72 vcc. The sink's emitter resistor is a copy of its vcas resistor, scaled by one factor in both its rppd and its silicide part. Each vcas drop is therefore that ratio times the tap voltage less a Vbe, and it follows neither iref nor either sheet corner. iref moves only the stage currents and their tail drops. The operating_point testbench at tt (`signoff sim build/datasheet/hawtern.toml operating_point --corner tt --at vdd=2.375,2.625 --at temp=-20,27,85` at commit a71fdb8, bias extracted) puts the drops at 0.25, 0.31 and 0.31 V at 2.5 V and 27 C. They rise by 0.58 to 0.72 mV/K through the sink's Vbe, which keeps the cascode emitters near their level from -20 to 85 C, and they take 20 to 26% of the supply's spread, so the lower devices take the rest. We chose this over fixed drops from iref because those made the output lower device gain 7.4 mV of Vce for each 1% that iref fell at fast process (design review R31 and R32).

While vcc ramps, a supply tap at 0.45 vcc stays under the threshold of a thick-oxide NMOS, whose drain lets RHOLD turn on QHOLD. QHOLD holds vb3, and with it the reference node, low until vcc passes 1.79 V (fast process, 85 C) to 2.26 V (slow process, -20 C), so the reference node cannot run ahead of the reference cascode while the cascode's base is still rising with vcc (R33). Once vcc is up the NMOS holds the hold node near 20 mV and QHOLD off. The release at slow process and -20 C lies only 115 mV under the lowest supply, which is thin. These levels come from hand-run copies of the power testbench's deck on the extracted cells of commit 8948ab8.

While iref is missing or enable is low a detector pulls every vcas down, through the vcas resistors, each pull with its own emitter resistor so that an area mismatch barely moves its level. It also pulls the follower collector down to about 1.3 V through its own cascoded pull stack, so no bias or RF HBT sees more than 1.6 V during a supply ramp of 100 ns or slower. Faster ramps take the driver and interstage cascodes over 1.6 V (the datasheet, absolute maximum ratings). Every vb and follower base has a resistive path to gnd. The detector senses vb3 through a resistor into a diode, so it releases only once the stages draw about a third of their code-3 current, above the bleed and below code 0, and it engages again as the stage currents fall through enable's falling edge. `doc/failures/bias-powerup.rst` explains why the follower is not cascoded from vcas3, and `doc/failures/vcas-pull-temperature.rst` and `doc/failures/vcas-pull-mismatch.rst` why the pulled levels are set this way.

## Layout

The output core and the bias are drawn in Magic, each by one short script in `layout/` that makes every kit device with `layout/pcell.py` (one KLayout PCell a call), reads it after `gds readonly true`, places it and draws every wire. Only gnd taps the substrate. Every port and every inner net that a testbench probes is labelled on metal in the top cell.

The output input pair is four Nx = 5 halves in ABBA order on one row, so both devices share one emitter centroid. `make centroid` checks that the centroids coincide within 0.1 um (0.000 um as drawn), because signoff does not check matching. The cascode pair sits above the row, the cascode-base MIMs between the cascode bases, and the collectors rise to TopMetal1 into the series MIMs. The supply feed resistor R11 stands beside the decoupling MIM between the vcc and vl plates, and the low-band damping resistors sit outside the series MIMs, joined to vl by a TopMetal1 bus around the core. R11 and R_tail carry the stage's 40 mA, so each of their contacts has two Via1 rows. Every element of the collector paths, the cascode collectors and the emitter rails is within the kit's DC current ratings at its idle current, which `make ratings` checks. `doc/layout.rst` has the floorplan, the labels, the current ratings, the tail-path estimate and the picture.

The bias is one row of devices under a Metal3 track per net, with the MIMs above. Its precision resistors are drawn in one piece, because folding added head resistance that LVS does not see (`doc/failures/bias-folded-resistors.rst`). The silicide halves of the vcas lines and of their sink copies are too long for the row, so each pair lies on its side above the tracks, and every rppd half stands in the row beside its partner (layout notes, Bias layout).

## Using it

The project needs ngspice 45, xschem, Magic, netgen, Icarus Verilog 13, KLayout with its Python module (`$PYTHON_EXE`), the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy (pytest and scikit-rf for the tests, which `.ci/run` installs, and matplotlib for the datasheet, which `make datasheet` installs) and `signoff`, the project's sign-off command. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | netlists and draws the cells, then runs every testbench at the typical corner, printing every figure |
| `make test` | netlists, draws, runs the model's self-checking testbench, the pytest suite, the centroid check and the current-rating check, then `signoff run` on every configuration in signoff/, printing each one's wall time |
| `make model` | builds the envelope model in Icarus and runs its self-checking testbench against the tables in `tests/cases/model/` |
| `python3 model/bench.py` | the model bench, run by signoff with the corner's models and cells in its environment |
| `make layout` | draws output_core and bias into `build/layout/` |
| `make centroid` | fails unless the two input devices of the drawn output core share one emitter centroid within 0.1 um |
| `make ratings` | fails unless every listed cross-section of the drawn output core's current paths meets the kit's DC current rating at its idle current |
| `make png` | redraws `doc/output_core.png` from the drawn output core |
| `make coil` | the coil model's DC resistance and Q at 20, 60 and 120 GHz at both ends of its brackets (`doc/coil.rst`) |
| `make r1` | the output level with a port at its collectors, which must show 25 ohm per side within 10% at 60 GHz |
| `make crossings` | every block's testbenches once at the crossed corners of `benches/crossings.toml`, outside CI (`doc/crossings.rst`) |
| `make datasheet` | installs numpy and matplotlib with pip, runs the sparams and compression testbenches at every corner, the overdrive and operating-point testbenches of `benches/datasheet.toml`, the power testbench at tt and the compression testbench at every corner with iref 10% low and high, then writes the plots in `doc/datasheet/` and the generated tables of `doc/datasheet.md` from the results of `make signoff` (JOBS, RUN, MODEL=0 and TRIAL=1 are described in the Makefile) |
| `make trade` | the output stage alone at five currents with R_opt scaled to hold its current-limited power, printing OP1dB, peak Vce and supply power (`doc/datasheet.md`) |

`.ci/run` checks the tools, installs the Python packages, prints `signoff/pending` and runs `make test`.

| Configuration | Kind | Cells | Rows |
|---|---|---|---|
| `signoff/hawtern.toml` | models | the four leaf cells, output_core and bias from their layouts | every row of the specification and the project's own rows |
| `signoff/output_core.toml` | analog | output_core | output_stage_op1db, DRC, LVS, and the planted AABB fault |
| `signoff/bias.toml` | analog | bias | bias_startup, bias_loop_pm, DRC, LVS |

## Testbenches

| Testbench | Analysis | Figures |
|---|---|---|
| `benches/sparams.sp` | .sp with four 50 ohm ports, 1 to 120 GHz | s21_db, s21_phase_deg, flatness_db, s11_db, k_min, delta_max, k_cm_min, low_band_margin_db |
| `benches/cascode_rin.sp` | .ac into every cascode base, differential and common mode | rin_min_ohm |
| `benches/compression.sp` | steps of 12 carrier cycles at 60 GHz, one at -32 dBm, then 1 dB steps from -23 to -14 dBm at code 3 and 1 dB lower for each code below, trapezoidal integration | op1db_dbm, vce_peak_v, pae_pct, pae_backoff_pct, ic_emitter_peak_ma, vce_min_v, stage currents |
| `benches/power.sp` | 100 ns supply ramp, then iref on time, 1 us late and absent with enable high, enable low, and enable rising 1 us after vcc | pdc_mw, vce_powerup_v, stage currents |
| `benches/off.sp` | operating point with enable low and with iref absent at 2.625 V and both temperature ends, each confirmed by 10 us of transient from it | pdc_off_mw, vce_off_v, vce_off_drift_v |
| `benches/function.sp` | power-up, then a -25 dBm tone at 60 GHz | gain_db |
| `benches/idle.sp` | supply ramp with iref, averaged from 500 to 600 ns | stage currents, pdc_mw, iref_pin_v, stage_current_error_pct |
| `benches/enable.sp` | at each corner, S21 at 60 GHz with enable low and high and the turn-on from the settled off state; at 2.625 V, enable rising, enable falling until the bias settles, and 30 ns of carrier at the row's input 1-dB point after enable falls | turn_on_ns, off_s21_db, on_s21_db, vce_enable_v |
| `benches/output_stage.sp` | the output level alone through 470 fF kit MIMs, bias cell as schematic, 1 dB steps from -14 dBm | op1db_dbm |
| `benches/startup.sp` | supply ramp with iref 1 us late, then a -25 dBm tone at 60 GHz | gain_db |
| `benches/bias_loop.py` | the reference loop broken at the follower's emitter in a copy of the extracted bias, Tian's two .ac injections from 1 kHz to 100 GHz (`benches/bias_loop.sp`) | phase_margin_min_deg (the lowest over every unity-gain crossing), phase_margin_deg, unity_mhz, loop_gain_db |
| `benches/overdrive.sp` | 1 dB steps of 12 carrier cycles from -32 to 0 dBm, datasheet only | pin_max_dbm, past_ip1db_db |
| `benches/operating_point.sp` | port and bias DC levels after power-up, datasheet only | vcc_ma, iref_v and the bias levels |

Every testbench drives the amplifier from 50 ohm per side, loads it with 100 ohm differential, and feeds iref from a 0.5 mA source with 1 Mohm and 0.2 pF across it. The deck parameters coil_rdc and coil_shape set the coil brackets, iref_dc sets the reference current in the compression, power, idle and overdrive testbenches, and code (0 to 3, default 3) sets the mode inputs through `spice/controls.spice`. The measurements in `measure/` (mixed-mode Rollett k, flatness, low-band margin, OP1dB by a DFT over whole carrier cycles, turn-on time, CPU time) are called by the testbenches' post step. Flatness is the highest differential S21 over the whole sweep less the lowest from 57 to 64 GHz, so a response that peaks outside the band is caught.

## Model

The envelope model in `model/` is a cascade of three memoryless stages in real-number SystemVerilog for Icarus (`model/README.md`). Each stage applies its small-signal gain and its AM-AM and AM-PM tables to the complex envelope, with linear interpolation between table rows. The model bench (`python3 model/bench.py`, the command bench `model` in signoff/hawtern.toml) builds the tables at the bench's own corner from the drawn output core and bias and the driver and interstage schematics, then runs the chain's own stepped-power transient and the model.

| Step | Run | Result |
|---|---|---|
| Port impedances | `model/impedances.sp`, .ac at 60 GHz | driver and interstage output impedances, interstage and output-stage input impedances |
| Driver table | `model/driver_stage.sp`, 13 steps from -32 dBm, 50 ohm per side, loaded with the interstage's small-signal input | driver.table |
| Interstage table | `model/interstage_stage.sp`, 13 steps, driven through the driver's output impedance, loaded with the output stage | interstage.table |
| Output-stage table | `model/output_stage.sp`, 14 steps, driven through the interstage's output impedance, 100 ohm load | output.table |
| Transistor chain | `benches/compression.sp` | the transistors' OP1dB |
| Model | `model/hawtern_tb.sv` in Icarus: a 0.1 dB sweep, two tones 100 MHz apart, and 2 Gb/s BPSK | op1db_dbm, op1db_error_db, oip3_dbm, regrowth_dbc |

Every stage run holds the whole supply network, the bias and all three stages, with the stages that are not driven idling into 50 ohm. A stage alone on an ideal supply missed the chain's compression by up to 1.35 dB at slow_cold, because the chain's feeds are shared (`doc/failures/model-stage-tables.rst`). Each step after the first lasts 8 carrier cycles and is read over its last 4.

The two tones each sit 10 dB below the model's OP1dB on its small-signal gain, and OIP3 is taken from the worse third-order product. The BPSK envelope is PRBS7 with raised-cosine pulses of roll-off 0.25, at an average output 6 dB below the model's OP1dB on its small-signal gain. Regrowth is the worse adjacent channel (1.25 to 3.75 GHz from the carrier) against the main channel (within 1.25 GHz), and the stimulus alone gives -77.3 dBc. Both measurements are in `measure/spectrum.py`.

## Documents

- `doc/datasheet.md` is the datasheet for a system designer, with its plots in `doc/datasheet/`.
- `doc/design_review.rst` holds the reviews of the plan, of the first cut and of the signed-off design, and what covers each finding.
- `doc/coil.rst` describes the coil model and its brackets.
- `doc/layout.rst` describes the drawn output core and the tail-path estimate.
- `doc/vce_margin.rst` records the trade between swing, tail and supply split against the 1.6 V limit.
- `doc/crossings.rst` records the crossed-corner runs.
- `doc/failures/` holds a short note on each design failure met so far, with its cause and fix.

## Licence

Hawtern is released under the Apache License 2.0 (`LICENSE`), the licence of the IHP SG13G2 PDK that it is built on.
