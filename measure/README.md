# Measurement scripts

The testbenches write their raw results with ngspice `wrdata` (with `set wr_singlescale` and `set wr_vecnames`) into the run directory, and a post step turns them into figures:

```
python3 -m measure sparams RUN_DIR
python3 -m measure compression RUN_DIR [--f0 60e9] [--cycles 20]
python3 -m measure twotone FILE
python3 -m measure regrowth FILE [--main-edge 1.25e9] [--adjacent-edge 3.75e9]
python3 -m measure loopgain RUN_DIR
python3 -m measure turnon RUN_DIR
```

The command must run with the repository root on the Python path. Each figure is printed on its own line as `name = number`. Any problem with the data (a missing file or column, an unreadable or NaN field, too few points or cycles, a sweep that misses the band) is reported on stderr with a non-zero exit, and no figure is printed. Column names are matched without regard to case, and a name that appears twice in the header is read as the real and imaginary parts of a complex vector.

## S-parameters

`RUN_DIR/sparams.dat` holds `frequency` and all sixteen complex `S_i_j` of the four-port, in any column and row order. Ports 1 to 4 are inp, inn, outp and outn, each 50 ohm. We convert to a differential two-port (Sdd) and a common-mode two-port (Scc).

| Figure | Meaning |
| --- | --- |
| `s21_db` | \|Sdd21\| at 60 GHz, interpolated linearly on the complex value |
| `s21_phase_deg` | Angle of Sdd21 at 60 GHz in degrees, from -180 to 180, from the same interpolated value |
| `s11_db` | \|Sdd11\| at 60 GHz |
| `flatness_db` | Peak \|Sdd21\| over the whole sweep less the lowest \|Sdd21\| from 57 to 64 GHz |
| `low_band_margin_db` | Lowest \|Sdd21\| from 57 to 64 GHz less the highest \|Sdd21\| from 1 to 45 GHz |
| `s21_peak_ghz` | Frequency of the \|Sdd21\| peak |
| `k_min`, `k_min_ghz` | Lowest Rollett k of either mode and where it occurs |
| `k_cm_min` | Lowest Rollett k of the common mode alone, left out when the common mode is isolated at every point |
| `delta_max`, `delta_max_ghz` | Highest \|Delta\| of either mode and where it occurs |

The peak for `flatness_db` is taken over the whole sweep on purpose, because a response that peaks below the band must not pass. A gain hump below the band is also held apart from the band by `low_band_margin_db`, which is negative when some point from 1 to 45 GHz lies above the lowest in-band point. The sweep must cover both spans with at least two points each. Points where |S12 S21| is below 1e-30 have no finite k and are skipped. The command fails if every point is skipped.

## Compression

`RUN_DIR/compression.dat` holds a stepped-power transient at the carrier `--f0`.

| Column | Unit | Content |
| --- | --- | --- |
| `time` | s | Transient time, need not be uniform |
| `pin_dbm` | dBm | Available input power of the current step |
| `vout` | V | Differential output across the 100 ohm load |
| `pdc` | W | Instantaneous power from every supply and the input reference |
| `vce_*` | V | Collector-emitter voltage of each HBT (at least one) |
| `istage_*` | A | Supply current of one stage (optional) |

The record is split into steps at the changes of `pin_dbm`. Runs shorter than one carrier cycle are edge samples and are counted with the step before. Every step must last at least `--cycles` plus one carrier cycles, must have at least 16 samples a cycle, and must be higher in power than the one before. At least three steps are needed. In each step the last `--cycles` cycles are resampled uniformly, and the fundamental of `vout` is taken with a single-bin DFT at `--f0`.

| Figure | Meaning |
| --- | --- |
| `gain_ss_db` | Gain of the first step (G0) |
| `op1db_dbm`, `ip1db_dbm` | Output and input power where the gain first falls to G0 - 1 dB, interpolated in dB between steps |
| `psat_dbm` | Highest output power of any step |
| `pae_pct` | Power-added efficiency at OP1dB, with the mean `pdc` interpolated the same way |
| `pae_backoff_pct` | Power-added efficiency where the output first reaches 4 dBm, with input power in dB and the mean `pdc` interpolated linearly between steps |
| `vce_peak_v` | Highest `vce_*` sample from the start through the end of the step where the gain fell by 1 dB |
| `i_NAME_ma` | Mean of `istage_NAME` over the first step's analysis cycles, in mA |

The name of the HBT with the highest collector voltage is printed on stderr. When the first step already gives 4 dBm or more, or no step reaches it, `pae_backoff_pct` is left out with a warning on stderr and the other figures are printed, so that only a row on that figure fails. Gain expansion of more than 0.5 dB before the compression point gives a warning on stderr but does not fail, since a class-A stage can expand. The command fails if the gain never falls by 1 dB.

## Two tones and regrowth

`twotone` and `regrowth` read the records that the model testbench writes (`model/hawtern_tb.sv`). Each holds `# key number` lines and then rows of `time_s in_i in_q out_i out_q`. The input is the complex envelope of the source EMF (peak volts, 100 ohm differential source) and the output that of the load voltage (peak volts, 100 ohm differential load). Other comment lines are skipped. The rows must sit on the grid of `sample_rate_hz`, and the record must cover a whole number of periods, because its spectrum is taken with one DFT and no window.

| Key | Needed by | Meaning |
| --- | --- | --- |
| `sample_rate_hz` | both | Sample rate of the rows |
| `spacing_hz` | twotone | Tone spacing, with the tones at +-spacing/2 |
| `bit_rate_hz` | regrowth | Bit rate of the BPSK envelope |
| `period_bits` | regrowth | Length of the PRBS (127 for PRBS7) |

For two tones the record must hold a whole number of tone periods (2 / spacing). Each tone and each third-order product (2f1 - f2 below, 2f2 - f1 above) is read from its own DFT bin. The two tones must carry at least half the output power, which catches a wrong spacing, and each product must lie above -150 dBc.

| Figure | Meaning |
| --- | --- |
| `oip3_dbm` | The lower of the two sides |
| `oip3_lower_dbm`, `oip3_upper_dbm` | P_tone + (P_tone - P_IM3) / 2, from the tone and the product on that side |
| `tone_in_dbm` | Available input power per tone |
| `tone_lower_dbm`, `tone_upper_dbm` | Output power of each tone into 100 ohm |
| `im3_lower_dbm`, `im3_upper_dbm` | Output power of each third-order product |

For regrowth the record must hold a whole number of PRBS periods, and when it holds more than one, input and output must repeat from period to period. The spectrum is taken over the whole record. The main channel is |f| <= 1.25 GHz and each adjacent channel runs from there to 3.75 GHz, which fits 2 Gb/s raised-cosine BPSK with roll-off 0.25 on a 2.5 GHz channel spacing. A bin on an edge belongs to the inner channel.

| Figure | Meaning |
| --- | --- |
| `regrowth_dbc` | The higher adjacent channel of the output less its main channel |
| `regrowth_lower_dbc`, `regrowth_upper_dbc` | Each adjacent channel of the output less its main channel |
| `regrowth_input_dbc` | The same as `regrowth_dbc` for the input, the floor of the stimulus |
| `channel_dbm` | Main-channel output power into 100 ohm |

## Loop gain

`loopgain` reads the two runs of Tian's method (Middlebrook's double injection) at one break of a feedback loop. The break lies between a driver side, which drives the loop's signal into the break, and a load side. A series voltage source runs from the load side to the driver side, and a shunt current source feeds the load side.

| File | Run | Columns |
| --- | --- | --- |
| `RUN_DIR/voltage.dat` | series source at 1 V, shunt source open | `frequency`, complex `vp` (driver side) and `vq` (load side) |
| `RUN_DIR/current.dat` | shunt source at 1 A, series source at 0 V | `frequency`, complex `ip`, the current through the series source into the driver side |

With T_v = -vp/vq and T_i = ip/(1 - ip), the return ratio is T = (T_v T_i - 1)/(T_v + T_i + 2), which for a loop with a driver of output impedance Z_o and a load of input impedance Z_i is A Z_i/(Z_i + Z_o). T is positive at low frequency for negative feedback. Its phase is unwrapped from the lowest frequency, where it must lie within 90 degrees of zero, and neighbouring points up to each crossing must differ by at most 90 degrees of phase. Each crossing of |T| = 1 from above is interpolated linearly in log |T| against log f, and its phase linearly in log f.

| Figure | Meaning |
| --- | --- |
| `phase_margin_deg` | 180 degrees plus the phase of T at the first crossing from above |
| `unity_mhz` | Frequency of that crossing |
| `loop_gain_db` | \|T\| at the lowest frequency |
| `crossings` | Number of crossings from above |
| `phase_margin_min_deg` | The lowest margin over all crossings from above |

The command fails when the two files hold different frequencies, when the frequencies do not rise, when T is not finite or is zero, when its low-frequency phase is more than 90 degrees from zero (positive feedback), and when |T| never falls through 1 within the sweep.

## Turn-on

`turnon` reads the enable testbench's turn-on transient from the settled off state.

| File | Content |
| --- | --- |
| `RUN_DIR/enable_on.dat` | `time`, the enable pin `v(enable)` with one rising edge, and one `istage_*` column for each stage current |
| `RUN_DIR/enable_final.dat` | The operating point with enable high, one row holding the same `istage_*` columns |

The edge is where enable crosses half its swing from the first to the last sample. A stage has settled once its current stays within 5% of its value at the operating point, and the crossing into that band is interpolated linearly.

| Figure | Meaning |
| --- | --- |
| `turn_on_ns` | The latest settling of any stage, from the edge |
| `turn_on_NAME_ns` | The settling of `istage_NAME`, from the edge |
| `enable_edge_ns` | Time of the edge in the record |
| `end_offset_pct` | The largest difference between a stage current at the end of the record and at the operating point |

The operating point is the final value only if the transient reaches it, so the command fails when a current ends more than 1% away from it. A current that moves by more than 1% of its final value before the edge shows that the record does not start in a settled state, and fails too. It also fails when enable does not rise exactly once, when a current never leaves the band or is outside it at the end, when a current at the operating point is not positive, and when the record after settling is shorter than three times the turn-on time.

## Overdrive

```
python3 -m measure overdrive RUN_DIR [--f0 60e9] [--cycles 20] [--limit 1.6]
```

This reads the same `RUN_DIR/compression.dat` as the compression command, from a record that runs well past OP1dB. In every step it takes the highest sample of any `vce_*` column, edge samples included.

| Figure | Meaning |
| --- | --- |
| `pin_max_dbm` | Input power at which the per-step peak first reaches `--limit`, interpolated linearly between steps |
| `past_ip1db_db` | `pin_max_dbm` less the input 1-dB point |
| `ip1db_dbm`, `op1db_dbm` | As for the compression command |
| `vce_last_v` | Highest `vce_*` sample of the last step |

The HBT that reaches the limit first is printed on stderr. The command fails if the peak never reaches the limit, or reaches it already in the first step.

## Tests

```
python3 -m pytest -q tests
```

They run from the repository root and need pytest and scikit-rf, which serves only as the reference for Rollett k.
