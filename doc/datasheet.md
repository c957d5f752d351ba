# Hawtern datasheet

Hawtern is a 60 GHz differential class-A power amplifier in IHP SG13G2. It is placed once in each antenna path of a phased-array transmitter, after the RF phase shifter, and drives a 100 ohm differential antenna feed. Its main figure is the output 1-dB compression point (OP1dB) at 60 GHz. The amplifier has no trim, no logic and no control pins. It needs one supply, a 0.5 mA reference current and ground.

Three cascode stages on npn13G2 (driver, interstage and output) are designed backwards from the output stage, each against its own loadline. Every stage has inductive emitter degeneration sized for linearity, and the stages are stagger-tuned so that the gain stays flat from 57 to 64 GHz. An HBT current mirror biases all three stages from the reference current through emitter-follower base feeds. The coils are lumped models with a Q of 15 at 60 GHz and sit outside the drawn cores.

```
                 iref (0.5 mA into the chip)
                   |
     +-------------+----------------------------------------------+
     |  bias: reference loop, follower base feeds, cascode base feeds |
     +----vb1,vcas1-----------vb2,vcas2-------------vb3,vcas3-------+
            |                    |                      |
 inp,inn -HPF-> driver --Cc--> interstage --Cc--> output --Cs--+--> outp,outn
 100 ohm        cascode         cascode           cascode      Lsh   100 ohm
                6 mA/side       12 mA/side        20 mA/side
```

## Ports

| Port | Function | DC level at tt |
|---|---|---|
| inp, inn | RF input, 100 ohm differential | 0 V, set by the source (72 fF series MIMs inside the driver) |
| outp, outn | RF output, 100 ohm differential | 0 V, held by the 130 pH L-match shunt coils to gnd |
| iref | reference current, 0.5 mA into the chip | 2.05 V |
| vcc | supply, 2.375 to 2.625 V | 2.5 V, 78.0 mA |
| gnd | ground and substrate | 0 V |

The DC levels come from the operating_point testbench at tt (2.5 V, 27 C), read at the end of a 600 ns power-up transient with 50 ohm from each RF pin to gnd (`signoff sim build/datasheet/hawtern.toml operating_point --corner tt`, run by `make datasheet` at commit c8bb19f (JOBS=8), on the results of `make signoff` at commit 83895f8, output core and bias extracted). The supply power there is 195.9 mW, vcc and iref together. The same run puts vb1 to vb3 at 1.238 to 1.244 V and vcas1 to vcas3 at 2.146 V. These bias nodes are internal and have no pins.

The input is AC coupled inside the driver, so the phase shifter may sit at any DC level. The output is loadline matched, not conjugate matched. The L-match shows each output collector 25 ohm (R_opt) when loaded with 50 ohm per side, and the output return loss is therefore small (differential S22 of -1.4 to -2.0 dB from 57 to 64 GHz over the corners, see the plots). The reverse isolation is better than 70 dB at every frequency. Power reflected by the antenna feed is not absorbed by the amplifier.

## Instantiating it

The top level is the subcircuit `hawtern` in `spice/hawtern.spice`:

```
xpa inp inn outp outn iref vcc gnd hawtern
```

It needs the SPICE levels above the leaf cells and the four leaf cells themselves:

| File | Contents |
|---|---|
| `spice/coil.spice` | lumped coil, L in series with omega_0 L / 15 |
| `spice/driver.spice`, `spice/interstage.spice`, `spice/output.spice` | coils, straps, feeds and wire loads around each core |
| `spice/hawtern.spice` | the top level with the supply and ground feed coils |
| `build/netlist/CELL.spice` | the four leaf cells netlisted from `xschem/` by `make netlists` |
| `build/extracted/CELL.spice` | output_core and bias extracted from their layouts by `signoff extract` |

The leaf cells use npn13G2, rppd, rsil and cap_cmim only, so a deck needs three of the kit's ngspice model libraries, each at its corner section: `cornerHBT.lib` (hbt_typ, hbt_wcs or hbt_bcs), `cornerRES.lib` (res_typ, res_wcs or res_bcs) and `cornerCAP.lib` (cap_typ, cap_wcs or cap_bcs), all under `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models`. The kit's `.spiceinit` must sit beside a hand-run deck. The testbenches in `benches/` show the usual source and load. Every transient with the extracted bias should use `.option klu`, which factors its dense coupling block several times faster.

The iref pin takes a current into the chip. Every testbench feeds it from a 0.5 mA source with 20 kohm and 0.2 pF across it. The amplifier is safe with iref late or absent (see the absolute maximum ratings), and its stage currents follow iref.

## Absolute maximum ratings

| Parameter | Rating | Basis |
|---|---|---|
| Supply vcc | 2.625 V | every HBT is held at or under 1.6 V at this supply, under OP1dB drive and during power-up, and no higher supply was simulated |
| Ambient temperature | -20 to 85 C | the simulated range |
| RF input power, differential, available from 100 ohm | -20.8 dBm | the drive at which the first HBT reaches 1.6 V, table below |
| iref | 0.5 mA, with vcc, 1 us late or absent | the power testbench with iref on time, 1 us late and absent (row vce_powerup) |

npn13G2 is held to a peak collector-emitter voltage of 1.6 V. At OP1dB drive every HBT stays under that limit at 2.625 V and both temperature ends (row vce_peak), but past OP1dB the output swing keeps rising and the peaks climb fast. The overdrive testbench continues the compression testbench's 1 dB steps of 24 carrier cycles from -32 dBm up to 0 dBm of input, at 2.625 V and both temperature ends, and records the highest Vce of every HBT in each step. The absolute maximum input power is the drive at which the highest of them first reaches 1.6 V, interpolated between steps. The corners slow_cold and slow_hot share one process, so the slow rows below come from slow_cold at 2.625 V.

<!-- BEGIN GENERATED overdrive -->
| Process | Temperature | Supply | Absolute maximum input power | Past IP1dB | Output power there | First HBT at 1.6 V |
|---|---|---|---|---|---|---|
| typical | -20 C | 2.625 V | -17.8 dBm | 2.7 dB | 11.4 dBm | output lower device, n side |
| typical | 85 C | 2.625 V | -15.5 dBm | 2.7 dB | 11.0 dBm | output lower device, n side |
| slow | -20 C | 2.625 V | -14.7 dBm | 3.3 dB | 11.3 dBm | driver cascode, n side |
| slow | 85 C | 2.625 V | -13.6 dBm | 1.9 dB | 10.2 dBm | driver cascode, n side |
| fast | -20 C | 2.625 V | -20.8 dBm | 1.6 dB | 11.2 dBm | output lower device, n side |
| fast | 85 C | 2.625 V | -19.1 dBm | 1.3 dB | 10.7 dBm | output lower device, n side |

Lowest: -20.8 dBm at fast, -20 C, 2.625 V.
<!-- END GENERATED overdrive -->

The table is generated by `doc/datasheet.py` from `signoff sim build/datasheet/hawtern.toml overdrive --corner tt,slow_cold,fast_cold --at vdd=2.625 --at temp=-20,85 --samples 0`, run by `make datasheet` at commit c8bb19f (JOBS=8), on the results of `make signoff` at commit 83895f8, with the output core and the bias extracted from their layouts and the driver and interstage cores as schematics. The six runs took 116 to 210 s of ngspice CPU time each.

- The margin past the 1-dB point is small: 1.3 to 3.3 dB of input, and the output is then only 0.7 to 1.1 dB above OP1dB. A transmitter that drives Hawtern into saturation must limit its drive at the phase shifter.
- At typical and fast process the output stage's lower device reaches 1.6 V first. At slow process the driver cascode comes first, as it does for the vce_peak row at OP1dB drive.
- The rating is the lowest figure, at fast process and -20 C, where the gain is highest. The supply was held at 2.625 V, its upper limit, and lower supplies were not run.
- The steps are 1 dB and 24 carrier cycles long, as in the compression testbench. Against 96-cycle steps these read the peak up to 5 mV low. The peak rises by 36 to 62 mV per dB near 1.6 V, so the rating may be up to 0.15 dB optimistic.

## Operating conditions

| Parameter | Range |
|---|---|
| Supply vcc | 2.375 to 2.625 V |
| Ambient temperature | -20 to 85 C |
| Reference current iref | 0.5 mA |
| Source and load | 100 ohm differential, on chip |
| Carrier | 57 to 64 GHz |

## Electrical characteristics

Every row of the specification and the project's own rows are listed with the least value, the value at tt and the greatest value over the corners (tt, slow_cold, slow_hot and fast_cold, plus each row's own supply and temperature ends and mismatch samples). The view names the netlists behind each figure:

- L: the drawn block from its extracted layout, in its own configuration (output_core or bias), with the rest of its testbench as schematics.
- S+L: the whole amplifier with the output core and the bias extracted from their layouts and the driver and interstage cores as schematics.
- S: schematics only.
- M: the complex-envelope model.

The block between the markers is generated by `doc/datasheet.py` from the `values.csv` of each configuration's signoff run, named in the Run column.

<!-- BEGIN GENERATED characteristics -->
| Row | Figure | Min | Typical (tt) | Max | Unit | Limit | View | Run |
|---|---|---|---|---|---|---|---|---|
| s21_60ghz | differential S21 at 60 GHz | 24.69 | 30.79 | 33.87 | dB | at least 10 | S+L | make signoff at commit 83895f8 |
| s21_60ghz_mismatch | differential S21 at 60 GHz, fixed-seed mismatch at typical | 30.38 |  | 31.19 | dB | at least 10 | S+L | make signoff at commit 83895f8 |
| s21_flatness | peak differential S21 less its lowest value from 57 to 64 GHz | 0.5433 | 0.5433 | 1.94 | dB | at most 3 | S+L | make signoff at commit 83895f8 |
| s11_60ghz | differential S11 at 60 GHz | -24.93 | -22.31 | -15.62 | dB | at most -8 | S+L | make signoff at commit 83895f8 |
| rollett_k | lowest Rollett k from 1 to 120 GHz, differential and common mode | 72.17 | 111.7 | 111.7 |  | at least 1 | S+L | make signoff at commit 83895f8 |
| rollett_k_mismatch | lowest Rollett k from 1 to 120 GHz, fixed-seed mismatch at typical | 90.21 |  | 124.6 |  | at least 1 | S+L | make signoff at commit 83895f8 |
| rollett_delta | highest \|Delta\| from 1 to 120 GHz, differential and common mode | 0.87 | 0.8706 | 0.8713 |  | at most 1 | S+L | make signoff at commit 83895f8 |
| cascode_base_rin | lowest real part of the impedance into any cascode base, 1 to 120 GHz, differential and common mode | 5.156 | 6.524 | 7.705 | ohm | at least 0 | S+L | make signoff at commit 83895f8 |
| op1db | differential output 1-dB compression at 60 GHz, stepped-power transient | 7.335 | 10.11 | 10.48 | dBm | at least 5 | S+L | make signoff at commit 83895f8 |
| op1db_mismatch | output 1-dB compression at 60 GHz, fixed-seed mismatch at typical | 9.889 |  | 10.23 | dBm | at least 5 | S+L | make signoff at commit 83895f8 |
| vce_peak | peak collector-emitter voltage of every HBT under OP1dB drive, at 2.625 V and both temperature ends | 1.455 |  | 1.551 | V | at most 1.6 | S+L | make signoff at commit 83895f8 |
| pae_op1db | power-added efficiency at OP1dB | 5.183 | 5.183 | 5.183 | % | at least 3 (stretch) | S+L | make signoff at commit 83895f8 |
| supply_power | supply power at idle, from a power-up transient | 195.7 | 195.7 | 195.7 | mW | at most 220 | S+L | make signoff at commit 83895f8 |
| main_function_typical | 60 GHz gain of the whole circuit in a transient after power-up | 30.54 | 30.54 | 30.54 | dB | at least 10 | S+L | make signoff at commit 83895f8 |
| main_function | 60 GHz gain of the whole circuit in a transient after power-up | 24.39 | 30.54 | 33.65 | dB | at least 10 | S+L | make signoff at commit 83895f8 |
| model_agreement | OP1dB of the complex-envelope model less that of the transistors, magnitude | 0.05624 | 0.2135 | 0.5874 | dB | at most 1 | M | make signoff at commit 83895f8 |
| model_oip3 | output third-order intercept, from the model | 16.57 | 18.81 | 20.79 | dBm | at least 13 (stretch) | M | make signoff at commit 83895f8 |
| model_regrowth | spectral regrowth of a 2 Gb/s BPSK PRBS envelope, from the model | -40.31 | -39.02 | -38.6 | dBc | printed (stretch) | M | make signoff at commit 83895f8 |
| supply_loop_k | lowest common-mode Rollett k from 1 to 120 GHz, with the vcc and gnd feed coils in place | 72.17 | 111.7 | 111.7 |  | at least 1 | S+L | make signoff at commit 83895f8 |
| low_band_margin | lowest differential S21 from 57 to 64 GHz less the highest from 1 to 45 GHz | 3.991 |  | 8.3 | dB | at least 3 | S+L | make signoff at commit 83895f8 |
| vce_peak_mismatch | peak collector-emitter voltage of every HBT under OP1dB drive, five fixed-seed mismatch samples | 1.442 |  | 1.566 | V | at most 1.6 | S+L | make signoff at commit 83895f8 |
| vce_powerup | largest Vce of every HBT during a supply ramp with iref on time, 1 us late and absent, at 2.625 V, -20 C and 85 C | 1.548 | 1.556 | 1.564 | V | at most 1.6 | S+L | make signoff at commit 83895f8 |
| model_op1db | OP1dB of the complex-envelope model | 10.33 | 10.33 | 10.33 | dBm | at least 5 | M | make signoff at commit 83895f8 |
| output_stage_op1db | differential output 1-dB compression of the output stage alone at 60 GHz, stepped-power transient, on the extracted output core | 8.991 | 10.53 | 10.87 | dBm | at least 5 | L | make signoff at commit 83895f8 |
| bias_startup | 60 GHz gain of the whole amplifier after a supply ramp with iref 1 us late, at both supply and temperature ends, on the extracted bias | 24.85 |  | 34.56 | dB | at least 10 | L | make signoff at commit 83895f8 |
<!-- END GENERATED characteristics -->

The mismatch rows hold the fixed-seed samples at typical (and for vce_peak_mismatch also at slow process), so their typical column is empty. Rows with their own supply and temperature ends (vce_peak, low_band_margin, bias_startup) have no plain tt figure either.

## Typical performance

Every plot below comes from `make datasheet` at commit c8bb19f (JOBS=8), on the results of `make signoff` at commit 83895f8. The sparams and compression testbenches of signoff/hawtern.toml ran at tt, slow_cold, slow_hot and fast_cold (`signoff sim -j 8 signoff/hawtern.toml sparams --corner tt,slow_cold,slow_hot,fast_cold --samples 0`, and the same for compression), with the output core and the bias extracted from their layouts and the driver and interstage cores as schematics.

### Small signal

![Differential S21](datasheet/s21.png)

Differential S21 from 1 to 120 GHz. The shaded band is 57 to 64 GHz. The gain is 30.8 dB at 60 GHz at tt and 24.7 dB at slow_hot. The hump near 20 GHz stays at least 3.99 dB under the lowest in-band gain (row low_band_margin, at slow process, 85 C and 2.375 V), and the notch of the input match near 35 GHz separates it from the band.

![Differential S11 and S22](datasheet/s11_s22.png)

Differential S11 and S22. The dashed line is the specification's -8 dB for S11 at 60 GHz.

![Rollett k and Delta](datasheet/stability.png)

Rollett k and |Delta| of the differential (DM) and common-mode (CM) two-ports, with the supply and ground feed coils in place. The lowest k is 72 at fast_cold and the highest |Delta| 0.871.

### Large signal

![Output power, gain and PAE](datasheet/compression.png)

Output power, gain and power-added efficiency against available input power at 60 GHz. PAE counts the supply and the reference input. OP1dB is 10.1 dBm at tt and 7.3 dBm at slow_hot.

![AM-PM](datasheet/am_pm.png)

Output phase at 60 GHz against input power, relative to the first step (-32 dBm). Up to the 1-dB point the phase stays within 5 degrees at every corner.

![Peak Vce in overdrive](datasheet/vce_overdrive.png)

Highest Vce of any HBT in each step of the overdrive testbench, at 2.625 V, -20 C (dashed) and 85 C (solid). The dots mark the absolute maximum input power.

### Spectral regrowth

The spectral regrowth of a 2 Gb/s BPSK PRBS envelope comes from the complex-envelope model at tt, in the model testbench of `make signoff` at commit 83895f8. The envelope is PRBS7 with raised-cosine pulses of roll-off 0.25, at an average output 6 dB below the model's OP1dB on its small-signal gain. `doc/datasheet.py` draws the Welch spectra of its input and output envelopes, relative to the peak of each.

![Spectral regrowth](datasheet/regrowth.png)

The truncated pulses leave the stimulus 77 dB down in the adjacent channels. The model spreads the output to -39.0 dBc at tt (adjacent channel from 1.25 to 3.75 GHz off the carrier against the main channel within 1.25 GHz), and to -38.6 dBc at slow_cold, the worst corner. The model's OIP3, from two tones 100 MHz apart each 10 dB below its OP1dB, runs from 16.6 dBm (slow_hot) to 20.8 dBm (fast_cold). The model holds no memory, so these figures leave out the bias network's response to the envelope.

## Swing against current

npn13G2 breaks down near 1.6 V, so the supply, the cascode base voltage and the loadline share the voltage between the two devices of each cascode. For a given output power the output stage can run a large swing on a small current or a small swing on a large current. The large swing costs breakdown margin and the large current costs supply power.

`make trade` sweeps that choice on the output stage alone, with the schematic output core and bias (the output_stage testbench of the output_core configuration, run with `--schematic`). The output current is set by R_tail in a scratch copy of the output core's netlist, from 0.8 to 1.25 times the design current. R_opt is scaled as 1/I^2, so that the stage's current-limited output power I^2 R_opt / 2 stays about constant, and the series MIM and the shunt coil of the L-match are recomputed for each R_opt. The devices and L_C are unchanged. Each point runs at three corners:

- OP1dB and gain at slow_hot (2.375 V, 85 C), the corner with the least OP1dB margin.
- Peak Vce at slow process, 2.625 V and 85 C, where the chain's vce_peak row is tightest. The figure is the highest Vce of any output-stage HBT in each step, interpolated at the input 1-dB point, because the figure of the row (the highest sample through the step past the 1-dB point) moves by up to 60 mV with the step grid.
- Supply power at tt, where the specification holds it. It counts the output stage and the whole bias block at the first step.

| Current scale | R_tail | Output current, tt | R_opt per side | Series MIM | Shunt coil | Gain, slow_hot | OP1dB, slow_hot | OP1dB, tt | Peak Vce, slow, 2.625 V, 85 C | Supply power, tt |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.80 | 7.92 ohm | 32.2 mA | 39.1 ohm | 9.36 um | 246 pH | 8.8 dB | 9.61 dBm | 10.64 dBm | 1.543 V | 85.2 mW |
| 0.90 | 6.48 ohm | 36.2 mA | 30.9 ohm | 8.63 um | 165 pH | 7.9 dB | 9.34 dBm | 10.67 dBm | 1.512 V | 95.3 mW |
| 1.00 (design) | 5.32 ohm | 40.2 mA | 25.0 ohm | 8.51 um | 130 pH | 7.1 dB | 8.92 dBm | 10.60 dBm | 1.494 V | 105.4 mW |
| 1.10 | 4.38 ohm | 44.2 mA | 20.7 ohm | 8.58 um | 109 pH | 6.3 dB | 8.32 dBm | 10.50 dBm | 1.480 V | 115.5 mW |
| 1.25 | 3.25 ohm | 50.3 mA | 16.0 ohm | 8.81 um | 89 pH | 5.2 dB | 7.05 dBm | 10.16 dBm | 1.461 V | 130.7 mW |

The simulations are from `make trade JOBS=2` at commit 750ec9c, and the table and plot from `python3 doc/trade.py --measure-only --png doc/datasheet/trade.png` on those runs at commit 2670978, which reads the Vce at the 1-dB point. The series MIM is the side of a square cap_cmim, and R_tail is the kit's rppd of 40 um width with its length scaled. The R_tail values come from a stage current of V / (R_tail + 5.05 ohm), fitted to a first sweep at tt, and every point lands within 0.5% of its target current.

![Swing against current](datasheet/trade.png)

What the sweep shows:

- At tt the current-limited power holds, and OP1dB stays within 0.5 dB over the sweep.
- At slow_hot the gain of the stage falls with R_opt, from 8.8 to 5.2 dB, and OP1dB falls with it, by 2.6 dB from the lowest to the highest current.
- Each 10% of output current costs about 10 mW at tt and takes 15 to 30 mV off the peak Vce.
- The output stage alone compresses later than in the chain, so its Vce is not the chain's vce_peak figure. The chain's peak at OP1dB drive is 1.551 V at slow process, 2.625 V and 85 C, on the driver cascode.

The design sits at 40 mA (20 mA per side) and R_opt of 25 ohm per side. The stage currents of 6, 12 and 20 mA per side were chosen for a supply budget of 210 mW, and the amplifier draws 195.9 mW at tt. A 10% higher output current would add about 10 mW, and the crossed corners of HBT and passives already reach 214.9 mW against the 220 mW limit at typical. R_opt was lowered from the planned 28 ohm to 25 ohm to hold the 1.6 V row under mismatch. That cost 0.36 dB of OP1dB, and OP1dB at slow_hot keeps 2.3 dB of margin over the specification's 5 dBm. A move to 0.9 times the current would gain 0.4 dB of OP1dB at slow_hot and save 10 mW, for about 18 mV more Vce on the output stage.

## Area

<!-- BEGIN GENERATED area -->
| Drawn cell | Area | DRC | LVS | Run |
|---|---|---|---|---|
| output_core | 14169 um2 | pass, no violation | pass, 19 devices and 14 ports match | make signoff at commit 83895f8 |
| bias | 26706 um2 | pass, no violation | pass, 53 devices and 9 ports match | make signoff at commit 83895f8 |
<!-- END GENERATED area -->

The table is generated by `doc/datasheet.py` from the report of each block's own signoff run in `make signoff` at commit 83895f8.

The driver and interstage cores are not drawn, so the amplifier has no total area yet. Area is reported and never held to a limit.

![Drawn output core](output_core.png)

The drawn output core (`make png` from `build/layout/output_core.gds`). The input pair sits on one row as four Nx = 5 halves in ABBA order, with the cascode pair above it and the series MIMs of the L-match at the top.

## Where the figures come from

| Figure | View |
|---|---|
| S-parameters, stability, OP1dB, PAE, Vce, supply power, gain after power-up | whole amplifier: output core and bias extracted from their layouts (capacitance only), driver and interstage cores as schematics with estimated wire loads |
| Output stage OP1dB | output core extracted, bias as schematic |
| Gain after start-up with iref late | bias extracted, cores as schematics |
| Absolute maximum input power, port DC levels | whole amplifier as for the S-parameters |
| Swing against current | output stage alone, output core and bias as schematics |
| Model OP1dB, OIP3 and spectral regrowth | the complex-envelope model, with its tables from stage transients at the same corner, output core and bias extracted, driver and interstage cores as schematics |
| Area | drawn layouts |

The extraction gives capacitance only. The resistance of the drawn tail path of the output core is estimated from the geometry and carried as resistors in the output level.
