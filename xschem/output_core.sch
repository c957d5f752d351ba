v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {INPUT PAIR} -40 230 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=5 m=2 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
C {lab_pin.sym} 20 270 0 1 {name=l5 lab=xp}
C {lab_pin.sym} -20 300 0 0 {name=l6 lab=bp}
C {lab_pin.sym} 20 330 0 1 {name=l7 lab=ep}
C {lab_pin.sym} 20 300 0 1 {name=l8 lab=gnd}
T {two halves of Nx=5, drawn ABBA with Q2; m keeps one mismatch draw} 60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 300 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=5 m=2 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
C {lab_pin.sym} 620 270 0 1 {name=l9 lab=xn}
C {lab_pin.sym} 580 300 0 0 {name=l10 lab=bn}
C {lab_pin.sym} 620 330 0 1 {name=l11 lab=en}
C {lab_pin.sym} 620 300 0 1 {name=l12 lab=gnd}
T {matches Q1} 660 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 300 0 0 {name=R1 w=1e-6 l=1.66e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 270 0 0 {name=l13 lab=vb}
C {lab_pin.sym} -200 330 0 0 {name=l14 lab=bp}
T {500 ohm keeps vb off the RF base} -180 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=R2 w=1e-6 l=1.66e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 0 {name=l15 lab=vb}
C {lab_pin.sym} 800 330 0 0 {name=l16 lab=bn}
T {matches R1} 820 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 500 0 0 {name=R3 w=40e-6 l=1.005e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 470 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 300 530 0 0 {name=l18 lab=gnd}
T {8.3 ohm, 0.35 V tail at 2 x 20 mA with the coils and the drawn tail path} 320 490 0 0 0.2 0.2 {}
T {CASCODE PAIR} -40 30 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 100 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 20 70 0 1 {name=l19 lab=cp}
C {lab_pin.sym} -20 100 0 0 {name=l20 lab=kbp}
C {lab_pin.sym} 20 130 0 1 {name=l21 lab=xp}
C {lab_pin.sym} 20 100 0 1 {name=l22 lab=gnd}
T {same density as Q1} 60 120 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 100 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 620 70 0 1 {name=l23 lab=cn}
C {lab_pin.sym} 580 100 0 0 {name=l24 lab=kbn}
C {lab_pin.sym} 620 130 0 1 {name=l25 lab=xn}
C {lab_pin.sym} 620 100 0 1 {name=l26 lab=gnd}
T {matches Q3} 660 120 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} -100 -50 0 0 {name=R4 w=4e-6 l=2.72e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -80 0 0 {name=l27 lab=kp}
C {lab_pin.sym} -100 -20 0 0 {name=l28 lab=kbp}
T {7 ohm keeps the cascode base input resistance positive} -80 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 700 -50 0 0 {name=R5 w=4e-6 l=2.72e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -80 0 0 {name=l29 lab=kn}
C {lab_pin.sym} 700 -20 0 0 {name=l30 lab=kbn}
T {matches R4} 720 -60 0 0 0.2 0.2 {}
T {CASCODE BASE FEED} -40 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -200 -200 0 0 {name=R6 w=2e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -230 0 0 {name=l31 lab=vcas}
C {lab_pin.sym} -200 -170 0 0 {name=l32 lab=kp}
T {100 ohm isolates the sides at vcas} -180 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -200 0 0 {name=R7 w=2e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -230 0 0 {name=l33 lab=vcas}
C {lab_pin.sym} 800 -170 0 0 {name=l34 lab=kn}
T {matches R6} 820 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -100 0 0 {name=C3 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -130 0 0 {name=l35 lab=kp}
C {lab_pin.sym} 300 -70 0 0 {name=l36 lab=kn}
T {1 pF grounds the bases for the differential mode without the strap} 320 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 -300 0 0 {name=R8 w=4e-6 l=0.65e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 -330 0 0 {name=l37 lab=kp}
C {lab_pin.sym} 150 -270 0 0 {name=l38 lab=km}
T {60 ohm damps the common mode at the cascode bases} 170 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 -300 0 0 {name=R9 w=4e-6 l=0.65e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 -330 0 0 {name=l39 lab=kn}
C {lab_pin.sym} 450 -270 0 0 {name=l40 lab=km}
T {matches R8} 470 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -420 0 0 {name=C4 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -450 0 0 {name=l41 lab=km}
C {lab_pin.sym} 300 -390 0 0 {name=l42 lab=dgnd}
T {1 pF returns the common mode through dgnd} 320 -430 0 0 0.2 0.2 {}
T {COUPLING} 960 30 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1000 100 0 0 {name=C5 model=cap_cmim w=8.51e-6 l=8.51e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 70 0 0 {name=l43 lab=cp}
C {lab_pin.sym} 1000 130 0 0 {name=l44 lab=op}
T {110 fF series arm of the step-down L-match to 25 ohm} 1020 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 100 0 0 {name=C6 model=cap_cmim w=8.51e-6 l=8.51e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 70 0 0 {name=l45 lab=cn}
C {lab_pin.sym} 1200 130 0 0 {name=l46 lab=on}
T {matches C5} 1220 90 0 0 0.2 0.2 {}
T {LOW-BAND DAMPING} 1300 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1340 -200 0 0 {name=R12 w=3e-6 l=0.654e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1340 -230 0 0 {name=l53 lab=dampp}
C {lab_pin.sym} 1340 -170 0 0 {name=l54 lab=vl}
T {80 ohm with the damping coil loads the collector tank near 19 GHz and barely at 60 GHz} 1360 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -200 0 0 {name=R13 w=3e-6 l=0.654e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -230 0 0 {name=l55 lab=dampn}
C {lab_pin.sym} 1600 -170 0 0 {name=l56 lab=vl}
T {matches R12} 1620 -210 0 0 0.2 0.2 {}
T {SUPPLY FEED} 1300 230 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1340 300 0 0 {name=R11 w=40e-6 l=0.529e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1340 270 0 0 {name=l51 lab=vcc}
C {lab_pin.sym} 1340 330 0 0 {name=l52 lab=vl}
T {5.2 ohm drops 0.21 V at 2 x 20 mA and sets the cascode's Vce} 1360 290 0 0 0.2 0.2 {}
T {SUPPLY DECOUPLING} 960 230 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 1000 300 0 0 {name=R10 w=5e-6 l=2.29e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 270 0 0 {name=l47 lab=vl}
C {lab_pin.sym} 1000 330 0 0 {name=l48 lab=vd}
T {5 ohm damps the feed coil against the MIM} 1020 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 450 0 0 {name=C7 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 420 0 0 {name=l49 lab=vd}
C {lab_pin.sym} 1000 480 0 0 {name=l50 lab=gnd}
T {2 pF local decoupling at the L_C return} 1020 440 0 0 0.2 0.2 {}
C {iopin.sym} -800 -320 0 0 {name=p5 lab=bp}
C {iopin.sym} -800 -300 0 0 {name=p6 lab=bn}
C {iopin.sym} -800 -280 0 0 {name=p7 lab=ep}
C {iopin.sym} -800 -260 0 0 {name=p8 lab=en}
C {iopin.sym} -800 -240 0 0 {name=p9 lab=tail}
C {iopin.sym} -800 -220 0 0 {name=p10 lab=cp}
C {iopin.sym} -800 -200 0 0 {name=p11 lab=cn}
C {iopin.sym} -800 -180 0 0 {name=p12 lab=op}
C {iopin.sym} -800 -160 0 0 {name=p13 lab=on}
C {iopin.sym} -800 -140 0 0 {name=p14 lab=vb}
C {iopin.sym} -800 -120 0 0 {name=p15 lab=vcas}
C {iopin.sym} -800 -100 0 0 {name=p16 lab=dgnd}
C {iopin.sym} -800 -80 0 0 {name=p17 lab=vcc}
C {iopin.sym} -800 -60 0 0 {name=p18 lab=gnd}
C {iopin.sym} -800 -40 0 0 {name=p19 lab=vl}
C {iopin.sym} -800 -20 0 0 {name=p20 lab=dampp}
C {iopin.sym} -800 0 0 0 {name=p21 lab=dampn}
