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

The wire loads must not come back, because the extracted core carries its own capacitance. A scratch copy of the power testbench with the power-up transient's largest step cut from 5 ns to 2 ns (`tran 2n 1.4u 0 2n uic`) ran every power-up case with the drawn core at tt, slow_cold, slow_hot and fast_cold (signoff sim on a scratch configuration). It gave 196.0 mW and 40.1 mA in the output stage at tt, and the same vce_powerup figures as before the layout. That change belongs to the power testbench and is not made here.
