Coil model stalling the solver
==============================

What we saw
-----------

* At the high-Q end of the first coil model the sparams testbench stopped at its operating point (``Timestep too small`` in the driver input pair), at tt, slow_hot and fast_cold (scratch copies run in ngspice outside signoff with the coil of commit 3cd598a, schematic cells).
* With coil_rdc = 0 the power testbench stopped in its idle transient at 769 ns (``Timestep too small`` in the bias's QFOLLOWPULL), in ``signoff sim signoff/hawtern.toml power --corner tt --schematic --samples 0 --at coil_rdc=0`` at commit cc39b0d.

Cause
-----

In both cases the coil held resistors of micro-ohms or less: the high-Q end set three rungs to zero with 1 nohm resistors, and a zero DC resistance was written as 1 uohm. ngspice then has to solve conductances of 1e6 to 1e9 S beside the HBTs' self-heating nodes.

Fix
---

Every rung keeps a hundredth of its skin-effect share at the high-Q end, and the DC resistance is floored at 1 mohm inside the 60 GHz loss budget, so Q stays exactly 15 at 60 GHz. Both testbenches then ran at every bracket end they were tried at.
