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

The crossings are listed in ``benches/crossings.toml``. ``make crossings`` appends them to a copy of each configuration and runs ``signoff sim --samples 0`` on sparams, cascode_rin, power, function and compression of hawtern, output_stage of output_core and startup of bias, with all four crossings of a testbench in one call. Rows that carry their own supply and temperature ends, coil brackets or iref ran at those, at the crossing's process. The figures below come from one such run at commit cb9c049 (the cells of ``make signoff`` at commit 5c05996), with the output core and the bias extracted from their layouts and the driver and interstage cores as schematics. The bias_loop testbench is not in the run.

Results
-------

Every row was met at every crossing except two. vce_powerup reached 1.602 V at fast HBTs with slow passives, and supply_power_iref_high reached 231.6 mW there and 224.8 mW at slow_cold_high. The second row holds the specification's supply power at the typical corner only, so the crossings are outside its reach, but the figures show how much a 10% high reference costs off the typical corner.

.. list-table:: Worst figure of each row over the four crossings
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - S21 at 60 GHz
     - at least 10 dB
     - 26.5 dB
     - slow_hbt_fast_passives
   * - Flatness (skin effect, high-Q end)
     - at most 3 dB
     - 1.71 dB, 1.52 dB
     - fast_hot_low
   * - S11 at 60 GHz
     - at most -8 dB
     - -13.6 dB
     - fast_hot_low
   * - Rollett k, both modes (skin effect, high-Q end)
     - above 1
     - 96.9, 104
     - fast_hbt_slow_passives
   * - \|Delta\| (skin effect, high-Q end)
     - below 1
     - 0.981, 0.982
     - slow_hbt_fast_passives
   * - low_band_margin (skin effect, high-Q end)
     - at least 3 dB
     - 5.91 dB, 5.26 dB
     - slow process, 85 C, 2.375 V
   * - Cascode base resistance
     - at least 0 ohm
     - 5.79 ohm
     - slow_hbt_fast_passives
   * - OP1dB (with a quarter of the coil loss at DC)
     - at least 5 dBm
     - 9.06 dBm (8.85 dBm)
     - slow_hbt_fast_passives
   * - Peak Vce under OP1dB drive, 2.625 V (with no coil DC resistance)
     - at most 1.6 V
     - 1.570 V (1.579 V)
     - fast process, 85 C
   * - PAE at OP1dB
     - at least 3% (stretch)
     - 4.40%
     - slow_hbt_fast_passives
   * - Supply power (with no coil DC resistance)
     - at most 220 mW
     - 209.5 mW (212.5 mW)
     - fast_hbt_slow_passives
   * - Supply power, iref 0.55 mA
     - at most 220 mW at tt
     - 231.6 mW
     - fast_hbt_slow_passives
   * - vce_powerup
     - at most 1.6 V
     - 1.602 V
     - fast_hbt_slow_passives
   * - Gain after power-up
     - at least 10 dB
     - 26.4 dB
     - slow_hbt_fast_passives
   * - Output stage OP1dB
     - at least 5 dBm
     - 9.33 dBm
     - slow_hbt_fast_passives
   * - bias_startup
     - at least 10 dB
     - 24.2 dB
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
     - 11.05 mA (-7.9%)
     - 22.04 mA (-8.2%)
     - 36.61 mA (-8.5%)
   * - fast_hbt_slow_passives
     - 12.89 mA (+7.4%)
     - 25.81 mA (+7.5%)
     - 42.98 mA (+7.5%)

At the locked corners they stay within -3.4% and +1.4%. The 0.35 V tail holds the crossings to about 8%, where the 0.30 V tail of the earlier operating point, with part of its drop in coil resistance, let them reach about 11% (run at commit 4152ccc). Both crossings and the vce_powerup miss stand in signoff/pending.
