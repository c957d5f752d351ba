# Envelope model

The model is a cascade of three memoryless stages on the complex envelope, in real-number SystemVerilog for Icarus (`iverilog -g2012`). Each stage applies its small-signal gain and its AM-AM and AM-PM tables:

y = x * 10^((gain_db + c(|x|)) / 20) * exp(j * (phase_deg + p(|x|)) * pi / 180)

where c (dB) and p (degrees) are interpolated linearly in |x| between table rows. Below the first row the first row applies. Above the last row the output is undefined, so the stage raises `out_of_range` and holds the last row. A run that needs a defined output treats that as an error.

The chain input is the envelope of the differential source EMF (peak volts) of a 100 ohm source, so the available power is |x|^2 / 800 W. The output is the envelope of the differential voltage across the 100 ohm load, so the output power is |y|^2 / 200 W. The driver table reads the EMF, and each later table reads the output voltage of the stage before it.

| File | Contents |
|---|---|
| `hawtern_pkg.sv` | power conversions and the number parsing shared by the tables and the plusargs |
| `stage.sv` | one stage, reading its table from `+NAME=PATH` |
| `hawtern_model.sv` | stages `driver`, `interstage` and `output` in series, `out_of_range` as their OR |
| `hawtern_tb.sv` | run testbench for sweeps, two tones and BPSK |
| `model_check_tb.sv` | self-checking testbench (`make model`) |

## Tables

```
# driver at tt, from the stepped-power transient of the stage alone
gain_db 12.3456
phase_deg -104.20
# input_v compression_db phase_deg
0.0063246 0.0000 0.000
0.0112468 -0.0021 0.152
```

Lines whose first word begins with `#` are comments, and blank lines are skipped. `gain_db` and `phase_deg` each appear once, ahead of the rows. Each row holds the input amplitude (peak differential volts, positive and strictly increasing), the gain change from `gain_db` in dB and the phase change from `phase_deg` in degrees. At least two rows are needed. Every other line stops the run with `$fatal` and names the file and line, as does a missing plusarg or an unreadable file. A value must be one finite number with nothing after it, because `$sscanf` alone takes `1.0abc` as 1.0 and `1e400` as infinity. vvp exits with status 1 after `$fatal`.

## Run testbench

Build with `make build/model/hawtern_tb` and run with `vvp -n build/model/hawtern_tb +driver=PATH +interstage=PATH +output=PATH` and one of the stimuli below. Missing or unreadable plusargs stop the run with `$fatal`.

| Stimulus | Plusargs | Record |
|---|---|---|
| CW sweep | `+stimulus=sweep +start_dbm=A +stop_dbm=B +step_db=S +out=FILE` | rows `pin_dbm pout_dbm phase_deg` |
| Two tones | `+stimulus=twotone +tone_dbm=A +spacing_hz=100e6 +out=FILE` | rows `time_s in_i in_q out_i out_q` |
| BPSK | `+stimulus=bpsk +average_dbm=A +bit_rate=2e9 +out=FILE` | rows `time_s in_i in_q out_i out_q` |

- The sweep steps the available input power from A to B. It stops at the first level that leaves a table, writes `# out of range at X dBm` in place of that row and exits with status 0. Output power is into 100 ohm and phase is in degrees.
- Two tones of available power A each sit at +-spacing/2. The record covers four periods of the spacing (two of each tone) at 128 samples a spacing period.
- BPSK is PRBS7 (x^7 + x^6 + 1, seed 7'h7f, bit 0 sent as +1) with raised-cosine pulses of roll-off 0.25, kept to +-16 bits, at 16 samples a bit. The first 16 bits fill the filter, and the record holds four PRBS periods (508 bits) scaled to the average available input power A. The truncated pulse leaves the adjacent channels of the stimulus near -77 dBc.
- Leaving a table is fatal for two tones and BPSK.

Both envelope records begin with `# key number` lines (`sample_rate_hz` always, `spacing_hz` for two tones, `bit_rate_hz` and `period_bits` for BPSK), which `python3 -m measure twotone FILE` and `python3 -m measure regrowth FILE` read.

## Checks

`make model` runs `model_check_tb.sv` on the tables in `tests/cases/model/`. It holds a linear table to its gain and phase within 1e-9 dB and degree at several levels and input phases, the chain to the sum of its gains plus 10 log10(800 / 200), a knee table to its OP1dB within 0.05 dB from a 0.1 dB sweep, and an AM-PM table to its interpolated gain and phase between and on rows. `out_of_range` must rise just above the last row and not on it. `tests/test_model.py` runs `hawtern_tb` on every bad table in `tests/cases/model/bad/` and expects status 1 with the file, line and cause, and also runs each stimulus through `measure`. The Rapp tables in `tests/cases/model/` are written by `rapp_tables.py` there.
