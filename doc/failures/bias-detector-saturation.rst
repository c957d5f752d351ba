Saturated sense device in the bias
==================================

What we saw
-----------

The first bias cell passed its DC checks, but every transient of the whole amplifier stopped with "Timestep too small" at the HBT that senses iref. A transient from the operating point failed at its first time point, and a power-up from zero failed at about 22 ns.

Cause
-----

The sense HBT pulled its collector node to 45 mV, deep in saturation, because its base drive from the iref divider was set by the pin voltage and not by the current it had to sink. The VBIC model with self-heating does not converge there.

Fix
---

* The sense device is now a mirror of a diode-connected HBT fed from the iref pin, so it sinks a defined 0.25 mA.
* A clamp HBT supplies what the pull-up resistor cannot and holds the sensed node near 0.5 V. The pull-down HBTs stay off and the sense device keeps 0.4 V or more across it at every corner.
* The capacitor on the iref node went from 5 pF to 1 pF. Power-up transients of the whole amplifier at tt, fast_cold and slow_cold then settled the output stage current within 2% by 11 ns, with at most 1.3% overshoot.
