# Hawtern

Hawtern is a 60 GHz differential class-A power amplifier in IHP SG13G2. One copy sits in each antenna path of a phased-array transmitter, after the RF phase shifter, and drives a 100 ohm differential antenna feed. Its main figure is the output 1-dB compression point at 60 GHz.

Three cascode stages on npn13G2 are designed backwards from the output stage, each against its loadline. Every stage has inductive emitter degeneration sized for linearity: L_E is chosen so that I_E times omega L_E equals the largest linear input swing of that stage. The stages are stagger-tuned so that the chain stays flat from 57 to 64 GHz. An HBT current mirror, fed from a 0.5 mA reference current, biases all three stages through emitter-follower base feeds.

```
                 iref (0.5 mA reference current)
                   |
     +-------------+----------------------------------------------+
     |  bias: reference loop, follower base feeds, cascode base feeds |
     +----vb1,vcas1-----------vb2,vcas2-------------vb3,vcas3-------+
            |                    |                      |
 inp,inn -Cdc-> driver --Cc--> interstage --Cc--> output --Cs--+--> outp,outn
 100 ohm        cascode         cascode           cascode      Lsh   100 ohm
```

## Results

Every figure below is the worst case over the corners of `signoff run signoff/hawtern.toml`, the run that `make test` makes, on the schematics of this tree (2026-12-19). No figure comes from an extracted layout or from the model yet.

| Figure | Limit | Worst | Corner | View | Run |
|---|---|---|---|---|---|
| Differential S21 at 60 GHz | at least 10 dB | 25.5 dB | slow_hot | schematic | signoff run, sparams |
| S21 at 60 GHz, 10 mismatch samples | at least 10 dB | 30.9 dB | tt | schematic | signoff run, sparams |
| S21 flatness, 57 to 64 GHz | at most 3 dB | 1.63 dB | fast_cold | schematic | signoff run, sparams |
| Differential S11 at 60 GHz | at most -8 dB | -9.2 dB | fast_cold | schematic | signoff run, sparams |
| Rollett k, 1 to 120 GHz, both modes | above 1 | 28.7 | fast_cold | schematic | signoff run, sparams |
| Rollett k, 10 mismatch samples | above 1 | 38.5 | tt | schematic | signoff run, sparams |
| \|Delta\|, 1 to 120 GHz, both modes | below 1 | 0.81 | fast_cold | schematic | signoff run, sparams |
| Common-mode k with the supply feeds (project row supply_loop_k) | above 1 | 28.7 | fast_cold | schematic | signoff run, sparams |
| Lowest cascode base input resistance | at least 0 ohm | 4.7 ohm | fast_cold | schematic | signoff run, cascode_rin |
| OP1dB at 60 GHz | at least 5 dBm | 8.0 dBm | slow_hot | schematic | signoff run, compression |
| OP1dB, 5 mismatch samples | at least 5 dBm | 10.2 dBm | tt | schematic | signoff run, compression |
| Peak Vce of every HBT under OP1dB drive | at most 1.6 V | 1.587 V | slow process, 2.625 V, 85 C | schematic | signoff run, compression |
| PAE at OP1dB (stretch) | at least 3% | 5.7% | tt | schematic | signoff run, compression |
| Supply power, vcc and iref | at most 220 mW | 196 mW | tt | schematic | signoff run, power |
| Gain after power-up, -25 dBm tone | at least 10 dB | 31.2 dB | tt | schematic | signoff run, function |
| Gain after power-up, every corner | at least 10 dB | 25.3 dB | slow_hot | schematic | signoff run, function |
| OP1dB of the model less the transistors | at most 1 dB | not built | | model | |
| OIP3 (stretch) | at least 13 dBm | not built | | model | |
| Spectral regrowth (stretch) | printed | not built | | model | |

The same run gives stage currents of 11.6 to 12.2, 23.2 to 24.3 and 38.7 to 40.8 mA (both sides together, design 12, 24 and 40 mA) and at most 52 s of ngspice CPU time for one stepped-power transient. The output L-match shows the collectors 27.7 ohm per side at 60 GHz (`make r1`, tt).

Three margins are thin. The chain has a second gain hump near 20 GHz that stays within 1 dB of the in-band gain (31.3 dB at 21 GHz at tt in the same run), and at slow_hot it sets the flatness peak. One of the five mismatch samples of the compression testbench peaks at 1.613 V on the output cascode at tt and 2.5 V, although the Vce row itself (2.625 V, no mismatch) is met. During power-up with iref 1 us late the RF HBTs reach 1.66 V, and the follower in the bias, off with its base returned to gnd, sees 2.47 V. All three stand in `signoff/pending`, with every part not built yet.

## Blocks

| Block | Leaf cell (xschem) | Level above (SPICE) | Bias per side |
|---|---|---|---|
| Driver cascode with the input DC block | `xschem/driver_core.sch` | `spice/driver.spice` | 6 mA, Nx = 3 |
| Interstage cascode | `xschem/interstage_core.sch` | `spice/interstage.spice` | 12 mA, Nx = 6 |
| Output cascode with the step-down L-match | `xschem/output_core.sch` | `spice/output.spice` | 20 mA, Nx = 10 |
| Bias from iref | `xschem/bias.sch` | in `spice/hawtern.spice` | |
| Lumped coil, Q = 15 at 60 GHz | | `spice/coil.spice` | |
| Whole amplifier | | `spice/hawtern.spice` | |

The coils sit in the SPICE level above each leaf cell, so a drawn core is exactly its leaf cell. The levels above carry an estimated 5 fF of wire load at every RF core pin, a 15 pH strap from each dgnd to gnd, a 30 pH feed to each stage, and 50 pH in vcc and 20 pH in gnd at the top.

| Port | Meaning |
|---|---|
| inp, inn | RF input, 100 ohm differential, AC coupled inside the driver |
| outp, outn | RF output, 100 ohm differential, DC at ground through the L-match coils |
| iref | 0.5 mA reference current into the chip |
| vcc | 2.375 to 2.625 V |
| gnd | ground |

## Bias

The iref current sets one reference HBT through a cascode and a 1.08 kohm emitter resistor. A beta-helper follower drives vb3 from the reference collector, and vb1 and vb2 hang off vb3 through small resistors that make up for their smaller base-current drops. Each stage follows through the ratio of the reference emitter resistor to its own tail resistor and coils. The reference runs at about a fifth of the RF current density, and its lower self-heating offsets most of that density step in Vbe. An 18 kohm base resistor in the reference path matches the RF base feeds, so the beta spread cancels.

Each vcas is a resistor from vcc carrying a current mirrored from vb3. Half of that resistor is silicide, so the drop rises with temperature and the output cascode keeps about 0.95 V at DC from -20 to 85 C. Without iref a detector pulls every vcas down to about 1.8 V, and every vb and follower base has a resistive path to gnd.

## Using it

The project needs ngspice 45, xschem, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy (pytest and scikit-rf for the tests) and `signoff`, the project's sign-off command. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | netlists the schematics and runs the whole amplifier's testbenches at the typical corner, printing every figure |
| `make test` | netlists, runs the pytest suite, then `signoff run signoff/hawtern.toml` over every corner |
| `make r1` | the output level with a port at its collectors, which must show 28 ohm per side within 10% at 60 GHz |

`.ci/run` installs the Python packages and runs `make test`.

## Testbenches

| Testbench | Analysis | Figures |
|---|---|---|
| `benches/sparams.sp` | .sp with four 50 ohm ports, 1 to 120 GHz | s21_db, flatness_db, s11_db, k_min, delta_max |
| `benches/cascode_rin.sp` | .ac into every cascode base, differential and common mode | rin_min_ohm |
| `benches/compression.sp` | 2 dB steps of 40 carrier cycles at 60 GHz from -40 dBm | op1db_dbm, vce_peak_v, pae_pct, stage currents |
| `benches/power.sp` | supply ramp, then iref on time, 1 us late and absent | pdc_mw, vce_powerup_v |
| `benches/function.sp` | power-up, then a -25 dBm tone at 60 GHz | gain_db |

Every testbench drives the amplifier from 50 ohm per side, loads it with 100 ohm differential, and feeds iref from a 0.5 mA source with 20 kohm and 0.2 pF across it. The measurements in `measure/` (mixed-mode Rollett k, flatness, OP1dB by a DFT over whole carrier cycles, CPU time) are called by the testbenches' post step. Flatness is the highest differential S21 over the whole sweep less the lowest from 57 to 64 GHz, so a response that peaks outside the band is caught.

## Documents

- `doc/design_review.rst` holds the review of the plan and what covers each finding.
- `doc/failures/` holds a short note on each design failure met so far, with its cause and fix.
