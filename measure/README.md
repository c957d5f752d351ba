# Measurement scripts

The testbenches write their raw results with ngspice `wrdata` (with `set wr_singlescale` and `set wr_vecnames`) into the run directory, and a post step turns them into figures:

```
python3 -m measure sparams RUN_DIR
python3 -m measure compression RUN_DIR [--f0 60e9] [--cycles 20]
```

The command must run with the repository root on the Python path. Each figure is printed on its own line as `name = number`. Any problem with the data (a missing file or column, an unreadable or NaN field, too few points or cycles, a sweep that misses the band) is reported on stderr with a non-zero exit, and no figure is printed. Column names are matched without regard to case, and a name that appears twice in the header is read as the real and imaginary parts of a complex vector.

## S-parameters

`RUN_DIR/sparams.dat` holds `frequency` and all sixteen complex `S_i_j` of the four-port, in any column and row order. Ports 1 to 4 are inp, inn, outp and outn, each 50 ohm. We convert to a differential two-port (Sdd) and a common-mode two-port (Scc).

| Figure | Meaning |
| --- | --- |
| `s21_db` | \|Sdd21\| at 60 GHz, interpolated linearly on the complex value |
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
| `vce_peak_v` | Highest `vce_*` sample from the start through the end of the step where the gain fell by 1 dB |
| `i_NAME_ma` | Mean of `istage_NAME` over the first step's analysis cycles, in mA |

The name of the HBT with the highest collector voltage is printed on stderr. Gain expansion of more than 0.5 dB before the compression point gives a warning on stderr but does not fail, since a class-A stage can expand. The command fails if the gain never falls by 1 dB.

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
