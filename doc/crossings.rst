Crossed corners
===============

The locked corners move process, supply and temperature together: slow_cold and slow_hot pair slow HBTs with slow passives at 2.375 V, and fast_cold pairs fast HBTs with fast passives at 2.625 V. The specification's ranges also allow the crossings below, so we ran every block's testbenches once at each of them, outside CI. The locked corners stay as they are.

.. list-table::
   :header-rows: 1

   * - Crossing
     - HBT
     - Resistors and MIMs
     - Supply
     - Temperature
   * - slow_cold_high
     - wcs
     - wcs
     - 2.625 V
     - -20 C
   * - fast_hot_low
     - bcs
     - bcs
     - 2.375 V
     - 85 C
   * - slow_hbt_fast_passives
     - wcs
     - bcs
     - 2.5 V
     - 27 C
   * - fast_hbt_slow_passives
     - bcs
     - wcs
     - 2.5 V
     - 27 C

The crossings are listed in ``benches/crossings.toml``. ``make crossings`` appends them to a copy of each configuration and runs ``signoff sim --samples 0`` on sparams, cascode_rin, power, function and compression of hawtern, output_stage of output_core and startup of bias, with all four crossings of a testbench in one call. Rows that carry their own supply and temperature ends (vce_peak, low_band_margin, bias_startup) ran at those ends, at the crossing's process. The figures below come from one such run at commit 4152ccc, with the output core and the bias extracted from their layouts and the driver and interstage cores as schematics. It took 8.6 minutes on 8 cores.

Results
-------

Every row of the three configurations was met at every crossing.

.. list-table:: Worst figure of each row over the four crossings
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - S21 at 60 GHz
     - at least 10 dB
     - 27.3 dB
     - slow_hbt_fast_passives
   * - Flatness
     - at most 3 dB
     - 1.26 dB
     - fast_hot_low
   * - S11 at 60 GHz
     - at most -8 dB
     - -15.6 dB
     - fast_hbt_slow_passives
   * - Rollett k, both modes
     - above 1
     - 70.1
     - fast_hbt_slow_passives
   * - \|Delta\|
     - below 1
     - 0.871
     - slow_hbt_fast_passives
   * - low_band_margin
     - at least 3 dB
     - 3.99 dB
     - slow process, 85 C, 2.375 V
   * - Cascode base resistance
     - at least 0 ohm
     - 5.79 ohm
     - slow_hbt_fast_passives
   * - OP1dB
     - at least 5 dBm
     - 9.12 dBm
     - slow_hbt_fast_passives
   * - Peak Vce under OP1dB drive, 2.625 V
     - at most 1.6 V
     - 1.551 V
     - slow process, 85 C
   * - vce_powerup
     - at most 1.6 V
     - 1.599 V
     - slow_hbt_fast_passives
   * - Supply power (held at tt only)
     - at most 220 mW
     - 214.9 mW
     - fast_hbt_slow_passives
   * - Gain after power-up
     - at least 10 dB
     - 27.1 dB
     - slow_hbt_fast_passives
   * - output_stage_op1db
     - at least 5 dBm
     - 9.50 dBm
     - slow_hbt_fast_passives
   * - bias_startup
     - at least 10 dB
     - 24.9 dB
     - slow process, 85 C, 2.375 V

.. list-table:: Stage currents from the power testbench, both sides together (design 12, 24 and 40 mA)
   :header-rows: 1

   * - Crossing
     - Driver
     - Interstage
     - Output
     - Supply power
   * - slow_cold_high
     - 11.94 mA
     - 23.97 mA
     - 40.04 mA
     - 205.0 mW
   * - fast_hot_low
     - 12.13 mA
     - 24.06 mA
     - 39.86 mA
     - 185.5 mW
   * - slow_hbt_fast_passives
     - 10.92 mA (-9.0%)
     - 21.62 mA (-9.9%)
     - 35.74 mA (-10.7%)
     - 176.4 mW
   * - fast_hbt_slow_passives
     - 13.16 mA (+9.7%)
     - 26.48 mA (+10.3%)
     - 44.37 mA (+10.9%)
     - 214.9 mW

What the crossings show
-----------------------

* The crossings of supply and temperature (slow_cold_high, fast_hot_low) change nothing of note. Every stage current stays within 0.5% of design, because the bias tracks Vbe and vcas follows temperature.
* Crossing the HBTs against the passives moves every stage current by about 10%, twice the 5% that the plan allows. The locked corners move the HBT and resistor corners together, and their effects cancel there, so the first cut never showed it. Reading the kit's corner libraries, we expect two causes, which no run has separated yet. A slower HBT corner raises the emitter resistance by 27% (vbic_re in the kit's corner library), which only the stage devices feel, since the reference runs at a fifth of their density. A lower rppd sheet lowers the reference drop iref times RREF, while the coil resistance in each stage's tail path (about a quarter of it) does not follow. At the crossings both effects act in the same direction.
* No row fails there. OP1dB falls to 9.1 dBm with 10.7% less current, and the highest Vce under OP1dB drive with 10.9% more current is 1.46 V at 2.625 V. The one thin figure is vce_powerup at slow_hbt_fast_passives, 1.599 V against 1.6 V, on the RF stacks during power-up.
* The stage currents at the crossings and the 1 mV power-up margin stand in ``signoff/pending``. The fix is a reference branch whose emitter path has the same make-up as a stage's tail path (kit resistor, fixed series resistance and emitter resistance in the same proportions), which is bias polishing for the next pass.
