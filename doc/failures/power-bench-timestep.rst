Power-up testbench stalls with the drawn output core
====================================================

What we saw
-----------

* With the output core simulated from its layout, the power testbench at tt (`signoff sim signoff/hawtern.toml power --corner tt`) aborted two of its power-up transients at 85 C, iref 1 us late and iref absent, with "Timestep too small" in the bias clamp diode (xqclampdiode) and, in the second, in the driver's Q1. ngspice first reported that the temperature limiting function received NaN. supply_power and vce_powerup then have no figure.
* The same testbench passed on the schematics before the layout (196.1 mW, output stage 40.1 mA).
* On the schematics it also aborts once the 5 fF wire loads of the output level are removed. It passes again with the wire loads on bp, bn, cp, cn, op and on put back, and it still aborts with only those on ep and en. Adding rshunt = 1e12 or gmin = 1e-11 to the options did not help.

Cause
-----

The npn13G2 self-heating network stalls the solver when a device sits at nearly zero current, which is the case for the bias clamp and the RF devices with iref late or absent while vcc ramps. Which run stalls depends on small changes of node capacitance, so this is a numerical hazard of the power-up runs and not a fault of the drawn core.

Fix
---

The wire loads must not come back, because the extracted core carries its own capacitance. A scratch copy of the power testbench with the power-up transient's largest step cut from 5 ns to 2 ns (`tran 2n 1.4u 0 2n uic`) ran every power-up case with the drawn core at tt, slow_cold, slow_hot and fast_cold (signoff sim on a scratch configuration), with the same vce_powerup figures as before the layout.

The power testbench now uses the 2 ns step. After the bias repair of R12 the testbench also ran at every corner with the 5 ns step, but the stall depends on small changes of node capacitance, so the shorter step stays. The CI run of commit 4152ccc gave 195.7 mW at tt and vce_powerup_v of at most 1.564 V on the extracted output core and bias.
