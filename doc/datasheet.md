# Hawtern datasheet

Hawtern is a 60 GHz differential class-A power amplifier in IHP SG13G2. It is placed once in each antenna path of a phased-array transmitter, after the RF phase shifter, and drives a 100 ohm differential antenna feed. Its main figure is the output 1-dB compression point (OP1dB) at 60 GHz. It needs one supply, a 0.5 mA reference current within 10% and ground. Two code inputs set its stage currents to one of four levels, and an enable input turns it off.

Three cascode stages on npn13G2 (driver, interstage and output) are designed backwards from the output stage, each against its own loadline. Every stage has inductive emitter degeneration sized for linearity, and the stages are stagger-tuned so that the gain stays flat from 57 to 64 GHz. An HBT current mirror biases all three stages from the reference current through emitter-follower base feeds. The coils are lumped models with a Q of 15 at 60 GHz, each with a DC resistance estimated from drawn metal, and sit outside the drawn cores. Every DC drop that the operating point needs is a kit resistor in a core, and a damping branch at the interstage and output collectors keeps the gain below the band down whatever the coils' loss there.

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
| iref | reference current, 0.5 mA into the chip, from 1 Mohm or more | 1.10 V (row iref_pin_v at tt, CI run at commit 22e0156, extracted bias) |
| enable | on when high, 1.2 V CMOS input (see bias modes) | set by the driver |
| code0, code1 | bias code, 1.2 V CMOS inputs (see bias modes) | set by the driver |
| vcc | supply, 2.375 to 2.625 V | 2.5 V, 78.0 mA |
| gnd | ground and substrate | 0 V |

The DC levels come from the operating_point testbench at tt (2.5 V, 27 C), read at the end of a 600 ns power-up transient with 50 ohm from each RF pin to gnd (`signoff sim build/datasheet/hawtern.toml operating_point --corner tt`, run by `make datasheet` at commit d2bb404 (JOBS=8), on the results of the CI run of `.ci/run` on a clean clone at commit 8948ab8, output core and bias extracted). The supply power there is 196.1 mW, vcc and iref together. The same run puts vb1 to vb3 at 1.283 to 1.289 V, vcas1 at 2.254 V and vcas2 and vcas3 at 2.191 and 2.187 V. The iref pin sits at 1.10 V at tt and at most 1.177 V, at slow_cold (row iref_pin_v, CI run at commit 22e0156, extracted bias), so a reference source needs that much compliance. These bias nodes are internal and have no pins.

The input is AC coupled inside the driver, so the phase shifter may sit at any DC level. The output is loadline matched, not conjugate matched. The L-match shows each output collector 25 ohm (R_opt) when loaded with 50 ohm per side, and the output return loss is therefore small (differential S22 of -1.4 to -2.0 dB from 57 to 64 GHz over the corners, see the plots). The reverse isolation is better than 70 dB at every frequency. Power reflected by the antenna feed is not absorbed by the amplifier.

## Instantiating it

The top level is the subcircuit `hawtern` in `spice/hawtern.spice`:

```
xpa inp inn outp outn iref enable code0 code1 vcc gnd hawtern
```

It needs the SPICE levels above the leaf cells and the four leaf cells themselves:

| File | Contents |
|---|---|
| `spice/coil.spice` | lumped coil, Q = 15 at 60 GHz, with a DC resistance of its own (`doc/coil.rst`) |
| `spice/driver.spice`, `spice/interstage.spice`, `spice/output.spice` | coils, damping coils, straps, feeds and wire loads around each core |
| `spice/hawtern.spice` | the top level with the supply and ground feed coils |
| `build/netlist/CELL.spice` | the four leaf cells netlisted from `xschem/` by `make netlists` |
| `build/extracted/CELL.spice` | output_core and bias extracted from their layouts by `signoff extract` |

The leaf cells use npn13G2, rppd, rsil and cap_cmim only, so a deck needs three of the kit's ngspice model libraries, each at its corner section: `cornerHBT.lib` (hbt_typ, hbt_wcs or hbt_bcs), `cornerRES.lib` (res_typ, res_wcs or res_bcs) and `cornerCAP.lib` (cap_typ, cap_wcs or cap_bcs), all under `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models`. The kit's `.spiceinit` must sit beside a hand-run deck. The testbenches in `benches/` show the usual source and load. Every transient with the extracted bias should use `.option klu`, which factors its dense coupling block several times faster.

The iref pin takes a current into the chip, 0.5 mA within 10%, from a source of 1 Mohm or more. Every testbench feeds it from a 0.5 mA source with 1 Mohm and 0.2 pF across it. The amplifier is safe with iref late or absent (see the absolute maximum ratings), and its stage currents follow iref.

The cascode bases do not follow iref. Each vcas line is a resistor from vcc carrying the current of a sink whose base sits on a tap at 0.54 vcc, and the sink's emitter resistor is a scaled copy of the vcas resistor, so each drop below vcc is a resistor ratio times the tap voltage less a Vbe. The drop is 0.25 to 0.35 V at 2.5 V, it rises by about 0.6 mV/K, and it takes about a quarter of the supply's spread. iref therefore moves only the stage currents and their tail drops. We set the bases this way because drops made from iref moved the output lower device by 7.4 mV for each 1% of iref at fast process, and at both ends of the sheet corner with it.

The table gives, at iref nominal and 10% low and high, the supply power, the stage currents (both sides together) and the pin level at tt, the lowest OP1dB over the four corners, and the highest Vce of any HBT under OP1dB drive at 2.625 V and both temperature ends (row vce_peak at every corner, and vce_peak_iref at slow and fast process, where the peaks with iref off nominal are highest).

<!-- BEGIN GENERATED reference -->
| iref | Supply power, tt | Driver | Interstage | Output | iref pin | Lowest OP1dB | Highest Vce, 2.625 V |
|---|---|---|---|---|---|---|---|
| 0.45 mA | 179.7 mW | 10.87 mA | 21.69 mA | 36.14 mA | 1.068 V | 7.64 dBm (slow_hot) | 1.524 V (fast, 85 C) |
| 0.5 mA | 198.2 mW | 12.02 mA | 23.96 mA | 39.92 mA | 1.101 V | 7.65 dBm (slow_hot) | 1.489 V (slow, -20 C) |
| 0.55 mA | 216.2 mW | 13.14 mA | 26.19 mA | 43.61 mA | 1.134 V | 6.99 dBm (slow_hot) | 1.535 V (fast, -20 C) |
<!-- END GENERATED reference -->

The table is generated by `doc/datasheet.py` from the power testbench at tt (`signoff sim signoff/hawtern.toml power --corner tt --at iref_dc=0.45m,0.5m,0.55m --samples 0`) and the compression testbench at the four corners (`signoff sim build/datasheet/hawtern.toml reference --corner tt,slow_cold,slow_hot,fast_cold --at iref_dc=0.45m,0.5m,0.55m --samples 0`, the compression deck under its own name), both run by `make datasheet`, and from the rows vce_peak and vce_peak_iref of `make signoff`, all with the output core and the bias extracted from their layouts.

## Bias modes

The code inputs select how many mirror legs of the reference input are on, and every stage current follows the mirror. Codes 3, 2, 1 and 0 set every stage current to 100, 80, 63 and 50% of its design value. At codes 0 to 2 each stage current stays within 5% of its share of the code-3 current at the same corner (row stage_currents_code). Code 3 is the full-power mode. Every row of the characteristics table runs at code 3 with enable high unless its figure names another code or enable low.

| Pin | Function | Input |
|---|---|---|
| code0, code1 | bias code, code0 the low bit | 1.2 V CMOS, pull-down of about 200 kohm |
| enable | on when high, off when low | 1.2 V CMOS, pull-down of about 200 kohm |
| iref | reference current, 0.5 mA within 10% | from a source of 1 Mohm or more, pin near 1.1 V |

Each pull-down is an rhigh resistor of 0.5 um by 73.5 um to gnd. An open input therefore reads as low, which means code 0 on the code inputs and off on enable. The iref pin is the collector and base of the diode-connected input device, and it sits near 1.1 V whatever the code. Row iref_pin_v of the characteristics table gives its level at every corner.

With enable low the reference input is shunted and the stages are off. The turn-on time from enable rising, the differential S21 at 60 GHz with enable low, the supply power with enable low and the largest Vce of any HBT in the off state are rows turn_on_ns, off_s21, pdc_off and vce_off of the characteristics table.

The table gives, for each code, the stage currents (both sides together) and the supply power (vcc and iref together) at idle, the differential gain and insertion phase at 60 GHz, OP1dB, the power-added efficiency at OP1dB and at 4 dBm of output, and the absolute maximum input power. Every figure is at tt except the second OP1dB, which is at slow_hot, where OP1dB and gain are lowest. The insertion phase is the angle of the differential S21, from -180 to 180 degrees, and is given so that a phase-calibrated array can account for its change between codes. The absolute maximum input power of a code is the lowest drive at which the first HBT reaches 1.6 V, over typical, slow and fast process at 2.625 V, -20 C and 85 C, as in the absolute maximum ratings below. The table names the process and temperature where it is lowest.

<!-- BEGIN GENERATED modes -->
| Code | Driver | Interstage | Output | Supply power | Gain | Insertion phase | OP1dB, tt | OP1dB, slow_hot | PAE at OP1dB | PAE at 4 dBm | Absolute maximum input power | Run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 3 | 12.02 mA | 23.96 mA | 39.92 mA | 198.2 mW | 30.13 dB | -14.4 deg | 9.98 dBm | 7.65 dBm | 4.97 % | 1.26 % | -19.0 dBm (fast, -20 C) | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| 2 | 9.57 mA | 19.10 mA | 31.83 mA | 158.9 mW | 29.70 dB | -11.1 deg | 8.48 dBm | 7.08 dBm | 4.35 % | 1.57 % | -20.5 dBm (fast, -20 C) | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| 1 | 7.53 mA | 15.04 mA | 25.08 mA | 126.1 mW | 29.01 dB | -8.7 deg | 6.44 dBm | 5.27 dBm | 3.41 % | 1.97 % | -21.1 dBm (fast, -20 C) | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| 0 | 5.97 mA | 11.92 mA | 19.88 mA | 101.6 mW | 28.13 dB | -7.0 deg | 4.36 dBm | 3.12 dBm | 2.61 % | 2.41 % | -20.5 dBm (fast, -20 C) | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
<!-- END GENERATED modes -->

The table is generated by `doc/datasheet.py` from four testbenches that run existing decks under their own names, all run by `make datasheet` with `--samples 0` and named in the Run column:

- modes_idle (the idle deck) and modes_sparams (the sparams deck), `--corner tt,slow_hot --at code=0,1,2,3`, of which the table takes tt.
- modes (the compression deck), `--corner tt,slow_hot --at code=0,1,2,3`.
- modes_overdrive (the overdrive deck), `--corner tt,slow_cold,fast_cold --at vdd=2.625 --at temp=-20,85 --at code=0,1,2,3`.

## Absolute maximum ratings

| Parameter | Rating | Basis |
|---|---|---|
| Supply vcc | 2.625 V | every HBT is held at or under 1.6 V at this supply, under OP1dB drive and during power-up with a supply ramp of 100 ns or slower (the power testbench), but not through enable's falling edge under drive at fast process (rows vce_enable and vce_enable_fast_hot, listed misses); faster ramps of 10 to 40 ns take the driver and interstage cascodes over 1.6 V (scratch runs with no RF on the circuit of commit 22e0156); no higher supply was simulated |
| Ambient temperature | -20 to 85 C | the simulated range |
| RF input power, differential, available from 100 ohm | -19.2 dBm | the drive at which the first HBT reaches 1.6 V, table below |
| iref | 0.5 mA, with vcc, 1 us late or absent | the power testbench with iref on time, 1 us late and absent (row vce_powerup) |

npn13G2 is held to a peak collector-emitter voltage of 1.6 V. At OP1dB drive every HBT stays under that limit at 2.625 V and both temperature ends (row vce_peak), but past OP1dB the output swing keeps rising and the peaks climb fast. The overdrive testbench runs 1 dB steps of 12 carrier cycles from -32 dBm up to 0 dBm of input, at 2.625 V and both temperature ends, and records the highest Vce of every HBT in each step. The absolute maximum input power is the drive at which the highest of them first reaches 1.6 V, interpolated between steps. The corners slow_cold and slow_hot share one process, so the slow rows below come from slow_cold at 2.625 V.

<!-- BEGIN GENERATED overdrive -->
| Process | Temperature | Supply | Absolute maximum input power | Past IP1dB | Output power there | First HBT at 1.6 V |
|---|---|---|---|---|---|---|
| typical | -20 C | 2.625 V | -16.7 dBm | 3.3 dB | 11.5 dBm | output lower device, n side |
| typical | 85 C | 2.625 V | -14.2 dBm | 3.6 dB | 11.3 dBm | output lower device, n side |
| slow | -20 C | 2.625 V | -14.0 dBm | 4.0 dB | 11.1 dBm | driver cascode, p side |
| slow | 85 C | 2.625 V | -11.8 dBm | 3.9 dB | 10.4 dBm | driver cascode, n side |
| fast | -20 C | 2.625 V | -19.0 dBm | 2.3 dB | 11.7 dBm | output lower device, n side |
| fast | 85 C | 2.625 V | -16.9 dBm | 2.4 dB | 11.6 dBm | output lower device, n side |

Lowest: -19.0 dBm at fast, -20 C, 2.625 V.
<!-- END GENERATED overdrive -->

The table is generated by `doc/datasheet.py` from `signoff sim build/datasheet/hawtern.toml overdrive --corner tt,slow_cold,fast_cold --at vdd=2.625 --at temp=-20,85 --samples 0`, run by `make datasheet` at commit d2bb404 (JOBS=8), on the results of the CI run of `.ci/run` on a clean clone at commit 8948ab8, with the output core and the bias extracted from their layouts and the driver and interstage cores as schematics. The six runs took 174 to 278 s of ngspice CPU time each.

- The margin past the 1-dB point is small: 2.0 to 3.9 dB of input. A transmitter that drives Hawtern into saturation must limit its drive at the phase shifter.
- At typical and fast process the output stage's lower device reaches 1.6 V first. At slow process the driver cascode comes first, as it does for the vce_peak row at OP1dB drive.
- The rating is the lowest figure, at fast process and -20 C, where the gain is highest. The supply was held at 2.625 V, its upper limit, and lower supplies were not run.
- The steps are 1 dB and 12 carrier cycles long, integrated with the trapezoidal rule, as in the compression testbench. Against 24-cycle steps these read the peak up to 5 mV low (see the design-failure note on the chain transient's CPU time), and near 1.6 V the peak rises by tens of millivolts per dB, so the rating may be up to about 0.15 dB optimistic.

## Operating conditions

| Parameter | Range |
|---|---|
| Supply vcc | 2.375 to 2.625 V |
| Ambient temperature | -20 to 85 C |
| Reference current iref | 0.5 mA within 10% (0.45 to 0.55 mA), from 1 Mohm or more |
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
| s21_60ghz | differential S21 at 60 GHz | 24.91 | 30.13 | 32.96 | dB | at least 10 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| s21_60ghz_mismatch | differential S21 at 60 GHz, fixed-seed mismatch at typical | 29.8 |  | 30.28 | dB | at least 10 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| s21_flatness | peak differential S21 less its lowest value from 57 to 64 GHz | 0.748 | 0.748 | 2.338 | dB | at most 3 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| s11_60ghz | differential S11 at 60 GHz | -33.42 | -18.16 | -11.89 | dB | at most -8 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| rollett_k | lowest Rollett k from 1 to 120 GHz, differential and common mode | 74.75 | 140.6 | 162.5 |  | at least 1 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| rollett_k_mismatch | lowest Rollett k from 1 to 120 GHz, fixed-seed mismatch at typical | 128.3 |  | 163.4 |  | at least 1 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| rollett_delta | highest \|Delta\| from 1 to 120 GHz, differential and common mode | 0.9788 | 0.9796 | 0.9805 |  | at most 1 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| cascode_base_rin | lowest real part of the impedance into any cascode base, 1 to 120 GHz, differential and common mode | 5.177 | 6.5 | 7.619 | ohm | at least 0 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| op1db | differential output 1-dB compression at 60 GHz, stepped-power transient | 7.65 | 9.984 | 10.75 | dBm | at least 5 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| op1db_mismatch | output 1-dB compression at 60 GHz, fixed-seed mismatch at typical | 9.647 |  | 9.989 | dBm | at least 5 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| vce_peak | peak collector-emitter voltage of every HBT under OP1dB drive, at 2.625 V and both temperature ends | 1.45 |  | 1.489 | V | at most 1.6 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| pae_op1db | power-added efficiency at OP1dB | 4.971 | 4.971 | 4.971 | % | at least 3 (stretch) | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| supply_power | supply power at idle, from a power-up transient | 198.2 | 198.2 | 198.2 | mW | at most 220 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| main_function_typical | 60 GHz gain of the whole circuit in a transient after power-up | 30.02 | 30.02 | 30.02 | dB | at least 10 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| main_function | 60 GHz gain of the whole circuit in a transient after power-up | 24.72 | 30.02 | 32.84 | dB | at least 10 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| model_agreement | OP1dB of the complex-envelope model less that of the transistors, magnitude | 0.02754 | 0.07733 | 0.09052 | dB | at most 1 | M | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| model_oip3 | output third-order intercept, from the model | 18.22 | 21.78 | 23.63 | dBm | at least 13 (stretch) | M | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| model_regrowth | spectral regrowth of a 2 Gb/s BPSK PRBS envelope, from the model | -44.9 | -44.14 | -42.34 | dBc | printed (stretch) | M | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| turn_on_ns | time from enable rising through half its swing until every stage current stays within 5% of its final value, from the settled off state | 12.22 | 16.22 | 21.79 | ns | at most 200 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| off_s21 | differential S21 at 60 GHz with enable low | -62.19 | -42.65 | -21.51 | dB | at most -20 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| vce_enable | largest Vce of every HBT through enable rising, through enable falling, and through 30 ns of carrier at the input 1-dB point after enable falls, fast process, 2.625 V, -20 C | | | | V | at most 1.6 | | not in this trial run |
| vce_enable_fast_hot | the same at fast process, 2.625 V, 85 C | 1.619 |  | 1.619 | V | at most 1.6 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| vce_enable_slow_cold | the same at slow process, 2.625 V, -20 C | 1.569 |  | 1.569 | V | at most 1.6 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| vce_enable_slow_hot | the same at slow process, 2.625 V, 85 C | 1.529 |  | 1.529 | V | at most 1.6 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| supply_loop_k | lowest common-mode Rollett k from 1 to 120 GHz, with the vcc and gnd feed coils in place | 74.75 | 140.6 | 162.5 |  | at least 1 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| low_band_margin | lowest differential S21 from 57 to 64 GHz less the highest from 1 to 45 GHz | 6.276 |  | 10.9 | dB | at least 3 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| vce_peak_mismatch | peak collector-emitter voltage of every HBT under OP1dB drive, five fixed-seed mismatch samples | 1.424 |  | 1.514 | V | at most 1.6 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| vce_peak_stretch | peak collector-emitter voltage of every HBT under OP1dB drive at 2.625 V and both temperature ends, against 1.55 V | 1.45 |  | 1.489 | V | at most 1.55 (stretch) | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| op1db_stretch | output 1-dB compression at 60 GHz against 7 dBm | 7.65 | 9.984 | 10.75 | dBm | at least 7 (stretch) | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| ic_emitter_peak | highest collector current per emitter of any HBT through the OP1dB step | 3.619 | 4.173 | 4.51 | mA | printed | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| vce_min | lowest collector-emitter voltage of any HBT through the OP1dB step | 0.2592 | 0.4362 | 0.4545 | V | printed | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| rollett_k_high_q | lowest Rollett k from 1 to 120 GHz, differential and common mode, coils at the high-Q end | 84.36 |  | 168.6 |  | at least 1 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| rollett_delta_high_q | highest \|Delta\| from 1 to 120 GHz, differential and common mode, coils at the high-Q end | 0.9804 |  | 0.9821 |  | at most 1 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| cascode_base_rin_high_q | lowest real part of the impedance into any cascode base, 1 to 120 GHz, coils at the high-Q end | 5.177 |  | 7.628 | ohm | at least 0 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| s21_flatness_high_q | peak differential S21 less its lowest value from 57 to 64 GHz, coils at the high-Q end | 0.6307 |  | 2.129 | dB | at most 3 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| low_band_margin_high_q | lowest differential S21 from 57 to 64 GHz less the highest from 1 to 45 GHz, coils at the high-Q end | 5.624 |  | 9.744 | dB | at least 3 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| vce_peak_coil_rdc_zero | peak collector-emitter voltage of every HBT under OP1dB drive at 2.625 V and both temperature ends, coils with no DC resistance | 1.488 |  | 1.498 | V | at most 1.6 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| supply_power_coil_rdc_zero | supply power at idle, coils with no DC resistance | 201.2 |  | 201.2 | mW | at most 220 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| op1db_coil_rdc_quarter | OP1dB at 60 GHz, coils with a quarter of their 60 GHz loss resistance at DC | 7.478 |  | 8.785 | dBm | at least 5 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| supply_power_iref_high | supply power at idle with iref 10% high, 0.55 mA | 216.2 |  | 216.2 | mW | at most 220 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| vce_peak_iref | peak collector-emitter voltage of every HBT under OP1dB drive at 2.625 V and both temperature ends, iref 0.45 and 0.55 mA | 1.443 |  | 1.535 | V | at most 1.6 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| op1db_iref_high | output 1-dB compression at 60 GHz with iref 10% high, 0.55 mA | 6.99 |  | 11.25 | dBm | at least 5 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| op1db_iref_low | output 1-dB compression at 60 GHz with iref 10% low, 0.45 mA | 7.636 |  | 10.08 | dBm | at least 5 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| iref_pin_v | iref pin level at idle, 0.5 mA from 1 Mohm | 1.083 | 1.101 | 1.177 | V | at most 1.8 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| vce_powerup | largest Vce of every HBT during a 100 ns supply ramp with iref on time, 1 us late and absent, enable low and enable late, at 2.625 V, -20 C and 85 C | 1.411 | 1.481 | 1.548 | V | at most 1.6 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| vce_powerup_mismatch | largest Vce of every HBT during a 100 ns supply ramp with iref on time, 1 us late and absent, enable low and enable late, five fixed-seed mismatch samples | 1.404 |  | 1.561 | V | at most 1.6 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| vce_powerup_iref | largest Vce of every HBT during a 100 ns supply ramp with iref on time, 1 us late and absent, enable low and enable late, iref 0.45 and 0.55 mA | 1.41 |  | 1.548 | V | at most 1.6 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| vce_off | largest Vce of every HBT in the off state (enable low, and iref absent) at 2.625 V, -20 C and 85 C, operating point and 10 us after it | 1.5 | 1.525 | 1.537 | V | at most 1.6 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| pdc_off | supply power with enable low, vcc and iref together | 17.16 | 17.16 | 17.16 | mW | at most 5 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| stage_currents_code | largest deviation of a stage current at idle from the code's share (50, 63 and 80% at codes 0, 1 and 2) of that stage's current at code 3, same corner | 0.4383 |  | 2.517 | % | at most 5 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| stage_currents_design_code | largest deviation of a stage current at idle from the code's share of its design value (12, 24 and 40 mA), printed | 0.5291 |  | 6.835 | % | printed (stretch) | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| supply_power_code2 | supply power at idle at code 2, vcc and iref together | 158.9 |  | 158.9 | mW | at most 170 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| supply_power_code1 | supply power at idle at code 1, vcc and iref together | 126.1 |  | 126.1 | mW | at most 140 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| supply_power_code0 | supply power at idle at code 0, vcc and iref together | 101.6 |  | 101.6 | mW | at most 115 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| s21_60ghz_code | differential S21 at 60 GHz at codes 0, 1 and 2 | 23.2 |  | 24.9 | dB | at least 10 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| rollett_k_code | lowest Rollett k from 1 to 120 GHz, differential and common mode, at codes 0, 1 and 2 | 81.84 |  | 104.3 |  | at least 1 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| rollett_delta_code | highest \|Delta\| from 1 to 120 GHz, differential and common mode, at codes 0, 1 and 2 | 0.9804 |  | 0.9804 |  | at most 1 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| cascode_base_rin_code | lowest real part of the impedance into any cascode base, 1 to 120 GHz, differential and common mode, at codes 0, 1 and 2 | 5.183 |  | 5.193 | ohm | at least 0 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| op1db_code2 | output 1-dB compression at 60 GHz at code 2 | 7.079 |  | 9.077 | dBm | at least 3 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| op1db_code1 | output 1-dB compression at 60 GHz at code 1 | 5.267 |  | 7.088 | dBm | at least 1 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| op1db_code0 | output 1-dB compression at 60 GHz at code 0 | 3.121 |  | 5.082 | dBm | at least -1 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| vce_peak_code | peak collector-emitter voltage of every HBT under OP1dB drive at 2.625 V and both temperature ends, at codes 0, 1 and 2 | 1.406 |  | 1.523 | V | at most 1.6 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| vce_peak_code0_iref_low | peak collector-emitter voltage of every HBT under OP1dB drive at 2.625 V and both temperature ends, code 0 with iref 0.45 mA | 1.389 |  | 1.438 | V | at most 1.6 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| pae_backoff | power-added efficiency at 4 dBm of output at code 1 | 1.969 |  | 1.969 | % | at least 1.8 | S+L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| model_op1db | OP1dB of the complex-envelope model | 9.907 | 9.907 | 9.907 | dBm | at least 5 | M | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| output_stage_op1db | differential output 1-dB compression of the output stage alone at 60 GHz, stepped-power transient, on the extracted output core | 8.363 | 10.18 | 10.99 | dBm | at least 5 | L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| bias_startup | 60 GHz gain of the whole amplifier after a supply ramp with iref 1 us late, at both supply and temperature ends, on the extracted bias | 24.96 |  | 33.72 | dB | at least 10 | L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| bias_loop_pm | lowest phase margin over every unity-gain crossing of the reference loop's loop gain, whole amplifier with the extracted bias | 65.59 | 71.3 | 84.7 | deg | at least 45 | L | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |

The kit states its npn13G2 model valid for a collector current under 3 mA per emitter and a Vce from 0.4 to 2.0 V. The highest collector current per emitter of any HBT through the OP1dB step (row ic_emitter_peak) leaves that range at tt (4.173 mA), slow_cold (3.842 mA), slow_hot (3.619 mA) and fast_cold (4.51 mA). The lowest Vce of any HBT through the OP1dB step (row vce_min) leaves that range at slow_cold (0.2592 V).
<!-- END GENERATED characteristics -->

The mismatch rows hold the fixed-seed samples at typical (and for vce_peak_mismatch also at slow and fast process, for vce_powerup_mismatch at slow and fast process), so their typical column is empty. Rows with their own supply and temperature ends (vce_peak, low_band_margin, bias_startup) have no plain tt figure either.

## Typical performance

Every plot below comes from `make datasheet` at commit d2bb404 (JOBS=8), on the results of the CI run of `.ci/run` on a clean clone at commit 8948ab8. The sparams and compression testbenches of signoff/hawtern.toml ran at tt, slow_cold, slow_hot and fast_cold (`signoff sim -j 8 signoff/hawtern.toml sparams --corner tt,slow_cold,slow_hot,fast_cold --samples 0`, and the same for compression), with the output core and the bias extracted from their layouts and the driver and interstage cores as schematics.

### Small signal

![Differential S21](datasheet/s21.png)

Differential S21 from 1 to 120 GHz. The shaded band is 57 to 64 GHz. The gain is 30.1 dB at 60 GHz at tt and 24.8 dB at slow_hot. The damped hump near 20 GHz stays at least 6.17 dB under the lowest in-band gain (row low_band_margin, at slow process, 85 C and 2.375 V), and 5.52 dB with coils at the high-Q end of their bracket. The notch of the input match near 38 GHz separates it from the band.

![Differential S11 and S22](datasheet/s11_s22.png)

Differential S11 and S22. The dashed line is the specification's -8 dB for S11 at 60 GHz.

![Rollett k and Delta](datasheet/stability.png)

Rollett k and |Delta| of the differential (DM) and common-mode (CM) two-ports, with the supply and ground feed coils in place. The lowest k is 74.5 at fast_cold and the highest |Delta| 0.981, at 1 GHz, where both ports reflect nearly all of their power through the input and output coils.

### Large signal

![Output power, gain and PAE](datasheet/compression.png)

Output power, gain and power-added efficiency against available input power at 60 GHz. PAE counts the supply and the reference input. OP1dB is 10.0 dBm at tt and 7.5 dBm at slow_hot. The testbench takes one small-signal step at -32 dBm and then 1 dB steps from -23 dBm, so each curve is a straight line between those two steps.

![AM-PM](datasheet/am_pm.png)

Output phase at 60 GHz against input power, relative to the first step (-32 dBm). The phase is not held within 3 degrees up to the 1-dB point. At slow_hot it has moved by about 3 degrees at that point on this plot, and by more than 3 degrees in scratch runs of the compression testbench's stimulus at that corner on the circuit of commit 22e0156. No testbench computes AM-PM, so no bound is given.

![Peak Vce in overdrive](datasheet/vce_overdrive.png)

Highest Vce of any HBT in each step of the overdrive testbench, at 2.625 V, -20 C (dashed) and 85 C (solid). The dots mark the absolute maximum input power.

### Spectral regrowth

The spectral regrowth of a 2 Gb/s BPSK PRBS envelope comes from the complex-envelope model at tt, in the model testbench of the CI run of `.ci/run` on a clean clone at commit 8948ab8. The envelope is PRBS7 with raised-cosine pulses of roll-off 0.25, at an average output 6 dB below the model's OP1dB on its small-signal gain. `doc/datasheet.py` draws the Welch spectra of its input and output envelopes, relative to the peak of each.

![Spectral regrowth](datasheet/regrowth.png)

The truncated pulses leave the stimulus 77 dB down in the adjacent channels. The model spreads the output to -44.1 dBc at tt (adjacent channel from 1.25 to 3.75 GHz off the carrier against the main channel within 1.25 GHz), and to -42.5 dBc at slow_hot, the worst corner. The model's OIP3, from two tones 100 MHz apart each 10 dB below its OP1dB, runs from 18.4 dBm (slow_hot) to 23.5 dBm (fast_cold). The model holds no memory, so these figures leave out the bias network's response to the envelope.

## Swing against current

npn13G2 breaks down near 1.6 V, so the supply, the cascode base voltage and the loadline share the voltage between the two devices of each cascode. For a given output power the output stage can run a large swing on a small current or a small swing on a large current. The large swing costs breakdown margin and the large current costs supply power.

`make trade` sweeps that choice on the output stage alone, with the schematic output core and bias (the output_stage testbench of the output_core configuration, run with `--schematic`). The output current is set by R_tail in a scratch copy of the output core's netlist, from 0.8 to 1.25 times the design current. R_opt is scaled as 1/I^2, so that the stage's current-limited output power I^2 R_opt / 2 stays about constant, and the series MIM and the shunt coil of the L-match are recomputed for each R_opt. The devices and L_C are unchanged. Each point runs at three corners:

- OP1dB and gain at slow_hot (2.375 V, 85 C), the corner with the least OP1dB margin.
- Peak Vce at slow process, 2.625 V and 85 C, where the chain's vce_peak row is tightest. The figure is the highest Vce of any output-stage HBT in each step, interpolated at the input 1-dB point, because the figure of the row (the highest sample through the step past the 1-dB point) moves by up to 60 mV with the step grid.
- Supply power at tt, where the specification holds it. It counts the output stage and the whole bias block at the first step.

| Current scale | R_tail | Output current, tt | R_opt per side | Series MIM | Shunt coil | Gain, slow_hot | OP1dB, slow_hot | OP1dB, tt | Peak Vce, slow, 2.625 V, 85 C | Supply power, tt |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.80 | 11.18 ohm | 31.9 mA | 39.1 ohm | 9.36 um | 246 pH | 8.3 dB | 8.53 dBm | 10.23 dBm | 1.563 V | 85.0 mW |
| 0.90 | 9.57 ohm | 35.9 mA | 30.9 ohm | 8.63 um | 165 pH | 7.5 dB | 7.85 dBm | 10.26 dBm | 1.534 V | 95.0 mW |
| 1.00 (design) | 8.28 ohm | 39.9 mA | 25.0 ohm | 8.51 um | 130 pH | 6.7 dB | 6.88 dBm | 10.19 dBm | 1.506 V | 105.1 mW |
| 1.10 | 7.23 ohm | 43.9 mA | 20.7 ohm | 8.58 um | 109 pH | 5.8 dB | 5.89 dBm | 10.06 dBm | 1.487 V | 115.2 mW |
| 1.25 | 5.97 ohm | 49.9 mA | 16.0 ohm | 8.81 um | 89 pH | 4.6 dB | 3.77 dBm | 9.72 dBm | 1.449 V | 130.3 mW |

The table and plot are from `make trade JOBS=8` on the cells of commit 5c05996 with the trade script of commit f3f57df, which brought its tail length and current fit to the rebuilt operating point. The series MIM is the side of a square cap_cmim, and R_tail is the kit's rppd of 40 um width with its length scaled. The R_tail values come from a stage current of V / (R_tail + 3.3 ohm), and every point lands within 0.3% of its target current. At 1.25 times the current the stage alone misses 5 dBm at slow_hot, which the sweep reports as a result.

![Swing against current](datasheet/trade.png)

What the sweep shows:

- At tt the current-limited power holds, and OP1dB stays within 0.55 dB over the sweep.
- At slow_hot the gain of the stage falls with R_opt, from 8.3 to 4.6 dB, and OP1dB falls with it, by 4.8 dB from the lowest to the highest current.
- Each 10% of output current costs about 10 mW at tt and takes 20 to 30 mV off the peak Vce.
- The output stage alone compresses later than in the chain, so its Vce is not the chain's vce_peak figure. In the CI run at commit 8948ab8 the chain's peak at OP1dB drive is 1.483 V at slow process, 2.625 V and 85 C, on the driver cascode, and 1.509 V at fast process on the output lower device. The sweep itself ran on the bias of commit 5c05996, whose cascode bases still followed iref.

The design sits at 40 mA (20 mA per side) and R_opt of 25 ohm per side. The stage currents of 6, 12 and 20 mA per side were chosen for a supply budget of 210 mW, and the amplifier draws 196.1 mW at tt and 216.5 mW with iref 10% high (CI run at commit 8948ab8). A 10% higher output current would add about 10 mW, which the 220 mW limit at typical no longer allows with a reference 10% high. R_opt was lowered from the planned 28 ohm to 25 ohm to hold the 1.6 V row under mismatch. In the chain OP1dB at slow_hot keeps 2.5 dB of margin over the specification's 5 dBm, and 1.1 dB with iref 10% high. A move to 0.9 times the current would gain about 1 dB of OP1dB at slow_hot and save 10 mW, for about 28 mV more Vce on the output stage, which would take half of the 56 mV that the output lower device keeps over mismatch at fast process, margin that the bias modes will need.

## Area

<!-- BEGIN GENERATED area -->
| Drawn cell | Area | DRC | LVS | Run |
|---|---|---|---|---|
| output_core | 14738 um2 | pass, no violation | pass, 22 devices and 17 ports match | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
| bias | 45050 um2 | pass, no violation | pass, 93 devices and 12 ports match | the CI run of .ci/run on a clean clone at commit 22e0156 and the datasheet's own overdrive and mode runs at that commit |
<!-- END GENERATED area -->

The table is generated by `doc/datasheet.py` from the report of each block's own signoff run in the CI run of `.ci/run` on a clean clone at commit 8948ab8.

The driver and interstage cores are not drawn, so the amplifier has no total area yet. Area is reported and never held to a limit.

![Drawn output core](output_core.png)

The drawn output core (`make png` from `build/layout/output_core.gds`). The input pair sits on one row as four Nx = 5 halves in ABBA order, with the cascode pair above it and the series MIMs of the L-match at the top.

## Where the figures come from

| Figure | View |
|---|---|
| S-parameters, stability, OP1dB, PAE, Vce, supply power, gain after power-up | whole amplifier: output core and bias extracted from their layouts (capacitance only), driver and interstage cores as schematics with estimated wire loads |
| Output stage OP1dB | output core extracted, bias as schematic |
| Gain after start-up with iref late, phase margin of the bias loop | bias extracted, cores as schematics |
| Absolute maximum input power, port DC levels, supply power and stage currents against iref, mode table | whole amplifier as for the S-parameters |
| Swing against current | output stage alone, output core and bias as schematics |
| Model OP1dB, OIP3 and spectral regrowth | the complex-envelope model, with its tables from stage transients at the same corner, output core and bias extracted, driver and interstage cores as schematics |
| Area | drawn layouts |

The extraction gives capacitance only. The resistance of the drawn tail path of the output core is estimated from the geometry and carried as resistors in the output level.
