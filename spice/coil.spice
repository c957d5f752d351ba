* BRACKETS
* coil_rdc below zero takes the drawn-metal estimate, otherwise it is a fraction of omega_0 L / 15.
* coil_shape 0 gives skin-effect loss below 60 GHz and 1 the high-Q end, where the 60 GHz rung
* takes all but a hundredth of the skin rungs' share.
.param coil_rdc=-1 coil_shape=0

.subckt coil a b l=100p
* The brackets are read once, as whole parameters, so that a row's at can set them.
.param rdc_fraction={coil_rdc} shape={coil_shape}

* DRAWN-METAL ESTIMATE
* One-turn loop of 10 um by 3 um TopMetal2 at 11 mohm/sq: L = mu0 r (ln(8 r / a) - 2),
* a the strip's geometric mean distance, solved for r by three Newton steps from r = L / mu0.
.param mu0=1.25664e-6 tm2_width=10e-6 tm2_sheet=0.011
.param gmd={0.2235*(tm2_width + 3e-6)}
.param r0={l/mu0}
.param r1={r0 - (r0*(ln(8*r0/gmd) - 2) - l/mu0)/(ln(8*r0/gmd) - 1)}
.param r2={r1 - (r1*(ln(8*r1/gmd) - 2) - l/mu0)/(ln(8*r1/gmd) - 1)}
.param r3={r2 - (r2*(ln(8*r2/gmd) - 2) - l/mu0)/(ln(8*r2/gmd) - 1)}
.param rdc_drawn={tm2_sheet*2*3.14159265*r3/tm2_width}

* LOSS AT 60 GHZ
.param w0={2*3.14159265*60e9}
.param rloss={w0*l/15}
* A zero DC resistance is floored at 1 mohm, because 1 uohm stalled transients of the whole amplifier.
.param rdc={max(rdc_fraction < 0 ? rdc_drawn : rdc_fraction*rloss, 1e-3)}

* SKIN-EFFECT RUNGS
* Corners at 3.75, 15, 60 and 240 GHz, each rung's inductance in proportion to 1/sqrt(f),
* so that the resistance grows about as sqrt(f).
.param wk1={w0/16} wk2={w0/4} wk3={w0} wk4={w0*4}
* A vanishing rung would be a micro-ohm resistor that stalls the operating point.
.param skin={1 - 0.99*shape}
.param a1={2*skin} a2={skin} a3={0.5*skin + shape} a4={0.25*skin}

* Rung k adds Lk wk x^2 / (1 + x^2) of resistance at 60 GHz, with x = w0 / wk.
.param runit={a1*wk1*256/257 + a2*wk2*16/17 + a3*wk3/2 + a4*wk4/17}
.param scale={(rloss - rdc)/runit}
.param lr1={scale*a1} lr2={scale*a2} lr3={scale*a3} lr4={scale*a4}

* The series inductance tops up to exactly l at 60 GHz.
.param lmain={l - lr1/257 - lr2/17 - lr3/2 - lr4*16/17}

r0 a n0 {rdc}
l1 n0 n1 {lmain}
lk1 n1 n2 {lr1}
rk1 n1 n2 {lr1*wk1}
lk2 n2 n3 {lr2}
rk2 n2 n3 {lr2*wk2}
lk3 n3 n4 {lr3}
rk3 n3 n4 {lr3*wk3}
lk4 n4 b {lr4}
rk4 n4 b {lr4*wk4}
.ends coil
