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

The crossings are listed in ``benches/crossings.toml``. ``make crossings`` appends them to a copy of each configuration and runs ``signoff sim --samples 0`` on sparams, cascode_rin, power, function and compression of hawtern, output_stage of output_core and startup of bias, with all four crossings of a testbench in one call. Rows that carry their own supply and temperature ends, coil brackets or iref ran at those, at the crossing's process. The figures below come from one such run at commit ee78e78 (the cells of commit 8948ab8), with the output core and the bias extracted from their layouts and the driver and interstage cores as schematics. The bias_loop testbench is not in the run, and the mismatch rows ran without samples.

Results
-------

Every row was met at every crossing except supply_power_iref_high, which reached 231.9 mW at fast HBTs with slow passives and 225.2 mW at slow_cold_high. That row holds the specification's supply power at the typical corner only, so the crossings are outside its reach, but the figures show how much a 10% high reference costs off the typical corner. vce_powerup, which reached 1.602 V at fast HBTs with slow passives before the cascode bases were set from the supply (run at commit cb9c049), now stays at 1.539 V or less.

.. list-table:: Worst figure of each row over the four crossings
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - S21 at 60 GHz
     - at least 10 dB
     - 26.6 dB
     - slow_hbt_fast_passives
   * - Flatness (skin effect, high-Q end)
     - at most 3 dB
     - 1.72 dB, 1.53 dB
     - fast_hot_low
   * - S11 at 60 GHz
     - at most -8 dB
     - -13.6 dB
     - fast_hot_low
   * - Rollett k, both modes (skin effect, high-Q end)
     - above 1
     - 86.8, 94.1
     - fast_hbt_slow_passives
   * - \|Delta\| (skin effect, high-Q end)
     - below 1
     - 0.981, 0.982
     - slow_hbt_fast_passives
   * - low_band_margin (skin effect, high-Q end)
     - at least 3 dB
     - 6.17 dB, 5.52 dB
     - slow process, 85 C, 2.375 V
   * - Cascode base resistance
     - at least 0 ohm
     - 5.75 ohm
     - slow_hbt_fast_passives
   * - OP1dB (with a quarter of the coil loss at DC, with iref 0.45 and 0.55 mA)
     - at least 5 dBm
     - 9.06 dBm (8.79 dBm, 8.35 and 9.42 dBm)
     - slow_hbt_fast_passives
   * - Peak Vce under OP1dB drive, 2.625 V (with no coil DC resistance)
     - at most 1.6 V
     - 1.509 V (1.515 V)
     - fast_hot_low at 2.625 V and 85 C
   * - Peak Vce, 2.625 V, iref 0.45 and 0.55 mA
     - at most 1.6 V
     - 1.549 V
     - slow HBTs with fast passives, 85 C, 0.55 mA
   * - PAE at OP1dB
     - at least 3% (stretch)
     - 4.39%
     - slow_hbt_fast_passives
   * - Supply power (with no coil DC resistance)
     - at most 220 mW
     - 209.9 mW (212.9 mW)
     - fast_hbt_slow_passives
   * - Supply power, iref 0.55 mA
     - at most 220 mW at tt
     - 231.9 mW
     - fast_hbt_slow_passives
   * - vce_powerup (iref 0.45 and 0.55 mA)
     - at most 1.6 V
     - 1.537 V (1.539 V)
     - slow_cold_high
   * - Gain after power-up
     - at least 10 dB
     - 26.5 dB
     - slow_hbt_fast_passives
   * - Output stage OP1dB
     - at least 5 dBm
     - 9.30 dBm
     - slow_hbt_fast_passives
   * - bias_startup
     - at least 10 dB
     - 24.9 dB
     - slow process, 85 C, 2.375 V

Stage currents
--------------

The stage current follows the ratio of the reference resistor to the tail resistor, which both corners of the passives move together, but the Vbe of the reference and of each stage come from the HBT corner. Where the two are crossed the currents move further than at the locked corners:

.. list-table:: Stage currents, both sides together (design 12, 24 and 40 mA), compression testbench at the first step
   :header-rows: 1

   * - Crossing
     - Driver
     - Interstage
     - Output
   * - slow_hbt_fast_passives
     - 11.06 mA (-7.8%)
     - 22.01 mA (-8.3%)
     - 36.61 mA (-8.5%)
   * - fast_hbt_slow_passives
     - 12.91 mA (+7.5%)
     - 25.78 mA (+7.4%)
     - 43.03 mA (+7.6%)

The reference loop that sets these currents was left alone by the margin work, and they lie within 0.2% of the run at commit cb9c049. The 0.35 V tail holds the crossings to about 8%, where the 0.30 V tail of the earlier operating point, with part of its drop in coil resistance, let them reach about 11% (run at commit 4152ccc). The currents and the supply power with iref high stand in signoff/pending.
