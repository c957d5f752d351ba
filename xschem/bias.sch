v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -600 0 0 {name=p1 lab=iref}
C {iopin.sym} -500 -560 0 0 {name=p2 lab=enable}
C {iopin.sym} -500 -520 0 0 {name=p3 lab=code0}
C {iopin.sym} -500 -480 0 0 {name=p4 lab=code1}
C {iopin.sym} -500 -440 0 0 {name=p5 lab=vb1}
C {iopin.sym} -500 -400 0 0 {name=p6 lab=vb2}
C {iopin.sym} -500 -360 0 0 {name=p7 lab=vb3}
C {iopin.sym} -500 -320 0 0 {name=p8 lab=vcas1}
C {iopin.sym} -500 -280 0 0 {name=p9 lab=vcas2}
C {iopin.sym} -500 -240 0 0 {name=p10 lab=vcas3}
C {iopin.sym} -500 -200 0 0 {name=p11 lab=vcc}
C {iopin.sym} -500 -160 0 0 {name=p12 lab=gnd}
T {REFERENCE LOOP} -500 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -600 0 0 {name=QREFCAS model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -630 0 0 {name=l1 lab=reference}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=vcas3}
C {lab_pin.sym} 20 -570 0 0 {name=l3 lab=refcol}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=gnd}
T {cascode, reference Vce tracks the RF lower devices} 60 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -350 0 0 {name=QREF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -380 0 0 {name=l5 lab=refcol}
C {lab_pin.sym} -20 -350 0 0 {name=l6 lab=refbase}
C {lab_pin.sym} 20 -320 0 0 {name=l7 lab=refemit}
C {lab_pin.sym} 20 -350 0 0 {name=l8 lab=gnd}
T {quarter density, self-heating offsets the density step} 60 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=RREF w=2e-06 l=6.19e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l9 lab=refemit}
C {lab_pin.sym} 0 -70 0 0 {name=l10 lab=refsil}
T {0.42 V at 0.5 mA, the 0.35 V tails and their Vbe step} 30 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 150 0 0 {name=RREFSIL w=5e-07 l=5.57e-06 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 120 0 0 {name=l11 lab=refsil}
C {lab_pin.sym} 0 180 0 0 {name=l12 lab=gnd}
T {96 ohm silicide lifts the stage currents at 85 C} 30 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -600 0 0 {name=RFOLLOW w=2e-06 l=4.5e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -630 0 0 {name=l13 lab=vcc}
C {lab_pin.sym} 700 -570 0 0 {name=l14 lab=followcol}
T {collector feed, keeps the follower out of saturation under drive with iref high} 730 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 -350 0 0 {name=QFOLLOW model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 720 -380 0 0 {name=l15 lab=followcol}
C {lab_pin.sym} 680 -350 0 0 {name=l16 lab=reference}
C {lab_pin.sym} 720 -320 0 0 {name=l17 lab=vb3}
C {lab_pin.sym} 720 -350 0 0 {name=l18 lab=gnd}
T {beta helper, drives all base feeds, Nx = 8 keeps its Vbe low for the mirror headroom} 760 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -100 0 0 {name=RREFBASE w=5e-07 l=2.78e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -130 0 0 {name=l19 lab=vb3}
C {lab_pin.sym} 700 -70 0 0 {name=l20 lab=refbase}
T {14.4 kohm cancels the stage base drops at a 0.5 mA reference} 730 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 150 0 0 {name=RPULLDOWN w=1e-06 l=3.842e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 120 0 0 {name=l21 lab=vb3}
C {lab_pin.sym} 700 180 0 0 {name=l22 lab=gnd}
T {follower bias, DC path to ground} 730 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -600 0 0 {name=RSTAGE1 w=2e-06 l=1.504e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -630 0 0 {name=l23 lab=vb3}
C {lab_pin.sym} 1400 -570 0 0 {name=l24 lab=vb1}
T {driver has a smaller Ib rb product} 1430 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1400 -350 0 0 {name=RSTAGE2 w=1e-06 l=4.04e-06 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -380 0 0 {name=l25 lab=vb3}
C {lab_pin.sym} 1400 -320 0 0 {name=l26 lab=vb2}
T {interstage has a smaller Ib rb product} 1430 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -100 0 0 {name=CIREF model=cap_cmim w=3.651e-05 l=3.651e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -130 0 0 {name=l27 lab=reference}
C {lab_pin.sym} 1400 -70 0 0 {name=l28 lab=gnd}
T {2 pF dominant pole, and slows the reference node in a supply ramp} 1430 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 150 0 0 {name=CVB1 model=cap_cmim w=4.472e-05 l=4.472e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 120 0 0 {name=l29 lab=vb1}
C {lab_pin.sym} 1400 180 0 0 {name=l30 lab=gnd}
T {base feed decoupling} 1430 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -600 0 0 {name=CVB2 model=cap_cmim w=4.472e-05 l=4.472e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -630 0 0 {name=l31 lab=vb2}
C {lab_pin.sym} 2100 -570 0 0 {name=l32 lab=gnd}
T {base feed decoupling} 2130 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -350 0 0 {name=CVB3 model=cap_cmim w=4.472e-05 l=4.472e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -380 0 0 {name=l33 lab=vb3}
C {lab_pin.sym} 2100 -320 0 0 {name=l34 lab=gnd}
T {base feed decoupling} 2130 -370 0 0 0.2 0.2 {}
T {CASCODE BASE BIAS} -500 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RVCAS1 w=2e-06 l=3.84e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l35 lab=vcc}
C {lab_pin.sym} 0 430 0 0 {name=l36 lab=vsil1}
T {rppd half of 1.0 kohm, vcas1 0.25 V under vcc at 2.5 V} 30 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 350 400 0 0 {name=RVCASSIL1 w=5e-07 l=3.565e-05 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 370 0 0 {name=l200 lab=vsil1}
C {lab_pin.sym} 350 430 0 0 {name=l201 lab=vcas1}
T {silicide half, the pulled level falls with temperature} 380 380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 650 0 0 {name=QVCAS1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 620 0 0 {name=l37 lab=vcas1}
C {lab_pin.sym} -20 650 0 0 {name=l38 lab=casbias}
C {lab_pin.sym} 20 680 0 0 {name=l39 lab=casemit1}
C {lab_pin.sym} 20 650 0 0 {name=l40 lab=gnd}
T {cascode, shares the vcas swing} 60 630 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 900 0 0 {name=QSINK1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 870 0 0 {name=l41 lab=casemit1}
C {lab_pin.sym} -20 900 0 0 {name=l42 lab=vsink}
C {lab_pin.sym} 20 930 0 0 {name=l43 lab=sinkemit1}
C {lab_pin.sym} 20 900 0 0 {name=l44 lab=gnd}
T {sink from vsink, 0.2 mA an emitter} 60 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1150 0 0 {name=RSINK1 w=2e-06 l=9.63e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1120 0 0 {name=l45 lab=sinkemit1}
C {lab_pin.sym} 0 1180 0 0 {name=l46 lab=sinksil1}
T {RVCAS1 scaled by 2.51, so the drop is a ratio of like resistors} 30 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 400 0 0 {name=QPULL1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 2120 370 0 0 {name=l47 lab=casemit1}
C {lab_pin.sym} 2080 400 0 0 {name=l48 lab=pullbias}
C {lab_pin.sym} 2120 430 0 0 {name=l49 lab=pulltail1}
C {lab_pin.sym} 2120 400 0 0 {name=l50 lab=gnd}
T {pulls vcas1 down without reference current, with its own emitter resistor} 2160 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 400 0 0 {name=CVCAS1 model=cap_cmim w=2.582e-05 l=2.582e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 370 0 0 {name=l51 lab=vcas1}
C {lab_pin.sym} 2800 430 0 0 {name=l52 lab=gnd}
T {decoupling, same RC on every vcas line} 2830 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 400 0 0 {name=RVCAS2 w=2e-06 l=2.305e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 370 0 0 {name=l53 lab=vcc}
C {lab_pin.sym} 700 430 0 0 {name=l54 lab=vsil2}
T {rppd half of 600 ohm, vcas2 0.31 V under vcc} 730 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1050 400 0 0 {name=RVCASSIL2 w=5e-07 l=2.14e-05 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 370 0 0 {name=l202 lab=vsil2}
C {lab_pin.sym} 1050 430 0 0 {name=l203 lab=vcas2}
T {silicide half, the pulled level falls with temperature} 1080 380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 650 0 0 {name=QVCAS2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 720 620 0 0 {name=l55 lab=vcas2}
C {lab_pin.sym} 680 650 0 0 {name=l56 lab=casbias}
C {lab_pin.sym} 720 680 0 0 {name=l57 lab=casemit2}
C {lab_pin.sym} 720 650 0 0 {name=l58 lab=gnd}
T {cascode, shares the vcas swing} 760 630 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 900 0 0 {name=QSINK2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 720 870 0 0 {name=l59 lab=casemit2}
C {lab_pin.sym} 680 900 0 0 {name=l60 lab=vsink}
C {lab_pin.sym} 720 930 0 0 {name=l61 lab=sinkemit2}
C {lab_pin.sym} 720 900 0 0 {name=l62 lab=gnd}
T {sink from vsink, 0.2 mA an emitter} 760 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 1150 0 0 {name=RSINK2 w=2e-06 l=4.59e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1120 0 0 {name=l63 lab=sinkemit2}
C {lab_pin.sym} 700 1180 0 0 {name=l64 lab=sinksil2}
T {RVCAS2 scaled by 1.99, so the drop is a ratio of like resistors} 730 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 650 0 0 {name=QPULL2 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 2120 620 0 0 {name=l65 lab=casemit2}
C {lab_pin.sym} 2080 650 0 0 {name=l66 lab=pullbias}
C {lab_pin.sym} 2120 680 0 0 {name=l67 lab=pulltail2}
C {lab_pin.sym} 2120 650 0 0 {name=l68 lab=gnd}
T {pulls vcas2 down without reference current, with its own emitter resistor} 2160 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 650 0 0 {name=CVCAS2 model=cap_cmim w=3.651e-05 l=3.651e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 620 0 0 {name=l69 lab=vcas2}
C {lab_pin.sym} 2800 680 0 0 {name=l70 lab=gnd}
T {decoupling, same RC on every vcas line} 2830 630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 400 0 0 {name=RVCAS3 w=2e-06 l=1.202e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 370 0 0 {name=l71 lab=vcc}
C {lab_pin.sym} 1400 430 0 0 {name=l72 lab=vsil3}
T {rppd half of 310 ohm, vcas3 0.31 V under vcc} 1430 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1750 400 0 0 {name=RVCASSIL3 w=5e-07 l=1.115e-05 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1750 370 0 0 {name=l204 lab=vsil3}
C {lab_pin.sym} 1750 430 0 0 {name=l205 lab=vcas3}
T {silicide half, the pulled level falls with temperature} 1780 380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 650 0 0 {name=QVCAS3 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 1420 620 0 0 {name=l73 lab=vcas3}
C {lab_pin.sym} 1380 650 0 0 {name=l74 lab=casbias}
C {lab_pin.sym} 1420 680 0 0 {name=l75 lab=casemit3}
C {lab_pin.sym} 1420 650 0 0 {name=l76 lab=gnd}
T {cascode, shares the vcas swing} 1460 630 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 900 0 0 {name=QSINK3 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1420 870 0 0 {name=l77 lab=casemit3}
C {lab_pin.sym} 1380 900 0 0 {name=l78 lab=vsink}
C {lab_pin.sym} 1420 930 0 0 {name=l79 lab=sinkemit3}
C {lab_pin.sym} 1420 900 0 0 {name=l80 lab=gnd}
T {sink from vsink, 0.2 mA an emitter} 1460 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 1150 0 0 {name=RSINK3 w=2e-06 l=2.435e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1120 0 0 {name=l81 lab=sinkemit3}
C {lab_pin.sym} 1400 1180 0 0 {name=l82 lab=sinksil3}
T {RVCAS3 scaled by 2.03, so the drop is a ratio of like resistors} 1430 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 900 0 0 {name=QPULL3 model=npn13G2 spiceprefix=X Nx=9}
C {lab_pin.sym} 2120 870 0 0 {name=l83 lab=casemit3}
C {lab_pin.sym} 2080 900 0 0 {name=l84 lab=pullbias}
C {lab_pin.sym} 2120 930 0 0 {name=l85 lab=pulltail3}
C {lab_pin.sym} 2120 900 0 0 {name=l86 lab=gnd}
T {pulls vcas3 down without reference current, with its own emitter resistor} 2160 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 900 0 0 {name=CVCAS3 model=cap_cmim w=4.472e-05 l=4.472e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 870 0 0 {name=l87 lab=vcas3}
C {lab_pin.sym} 2800 930 0 0 {name=l88 lab=gnd}
T {decoupling, same RC on every vcas line} 2830 880 0 0 0.2 0.2 {}
T {ABSENT IREF} -500 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=RCASTOP w=5e-07 l=1.335e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l89 lab=vcc}
C {lab_pin.sym} 0 1430 0 0 {name=l90 lab=casbias}
T {cascode base at 0.72 vcc} 30 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1650 0 0 {name=RSINKTOP w=5e-07 l=8.78e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1620 0 0 {name=l91 lab=casbias}
C {lab_pin.sym} 0 1680 0 0 {name=l92 lab=vsink}
T {vsink tap at 0.54 vcc} 30 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 1400 0 0 {name=RPULLTOP w=5e-07 l=4.468e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1370 0 0 {name=l93 lab=vcc}
C {lab_pin.sym} 700 1430 0 0 {name=l94 lab=pullbias}
T {pull-down bias, tracks vcc, 80 uA with the reference on} 730 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 1650 0 0 {name=RPULLBOTTOM w=5e-07 l=1.763e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1620 0 0 {name=l95 lab=pullbias}
C {lab_pin.sym} 700 1680 0 0 {name=l96 lab=diode}
T {sets pullbias and so the pull currents through their emitter resistors} 730 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 1900 0 0 {name=QDIODE model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 1870 0 0 {name=l97 lab=diode}
C {lab_pin.sym} 680 1900 0 0 {name=l98 lab=diode}
C {lab_pin.sym} 720 1930 0 0 {name=l99 lab=gnd}
C {lab_pin.sym} 720 1900 0 0 {name=l100 lab=gnd}
T {cancels the pull-down Vbe} 760 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 1400 0 0 {name=RTAIL w=4e-06 l=2.26e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1370 0 0 {name=l101 lab=pulltail}
C {lab_pin.sym} 1400 1430 0 0 {name=l102 lab=gnd}
T {follower pull current, so that the pull drops about 1.3 V across RFOLLOW without reference current} 1430 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 1650 0 0 {name=QSENSE model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 1420 1620 0 0 {name=l103 lab=pullbias}
C {lab_pin.sym} 1380 1650 0 0 {name=l104 lab=sensebase}
C {lab_pin.sym} 1420 1680 0 0 {name=l105 lab=gnd}
C {lab_pin.sym} 1420 1650 0 0 {name=l106 lab=gnd}
T {Nx=5, releases the pull only once the stages draw current} 1460 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 1400 0 0 {name=RSENSETOP w=5e-07 l=4.254e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1370 0 0 {name=l111 lab=vb3}
C {lab_pin.sym} 2100 1430 0 0 {name=l112 lab=sensebase}
T {senses vb3, so the pulls follow the stage currents} 2130 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 1650 0 0 {name=QSENSEREF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 1620 0 0 {name=l113 lab=sensebase}
C {lab_pin.sym} 2080 1650 0 0 {name=l114 lab=sensebase}
C {lab_pin.sym} 2120 1680 0 0 {name=l115 lab=gnd}
C {lab_pin.sym} 2120 1650 0 0 {name=l116 lab=gnd}
T {mirror input for QSENSE} 2160 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 1900 0 0 {name=QCLAMP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 1870 0 0 {name=l117 lab=clampcol}
C {lab_pin.sym} 1380 1900 0 0 {name=l118 lab=clampref}
C {lab_pin.sym} 1420 1930 0 0 {name=l119 lab=pullbias}
C {lab_pin.sym} 1420 1900 0 0 {name=l120 lab=gnd}
T {holds pullbias near 0.5 V, QSENSE out of saturation} 1460 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 1900 0 0 {name=QCLAMPTOP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 1870 0 0 {name=l121 lab=vcc}
C {lab_pin.sym} 2080 1900 0 0 {name=l122 lab=vcc}
C {lab_pin.sym} 2120 1930 0 0 {name=l123 lab=clamptop}
C {lab_pin.sym} 2120 1900 0 0 {name=l124 lab=gnd}
T {drops a Vbe, QCLAMP Vce below 1.3 V} 2160 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 1400 0 0 {name=RCLAMPTOP w=5e-07 l=0.0001068 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 1370 0 0 {name=l125 lab=vcc}
C {lab_pin.sym} 2800 1430 0 0 {name=l126 lab=clampref}
T {clamp reference, 20 uA} 2830 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 1650 0 0 {name=RCLAMPBOTTOM w=5e-07 l=4.838e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 1620 0 0 {name=l127 lab=clampref}
C {lab_pin.sym} 2800 1680 0 0 {name=l128 lab=clampdiode}
T {clamp level, QPULL Vbe below 0.56 V} 2830 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2800 1900 0 0 {name=QCLAMPDIODE model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 1870 0 0 {name=l129 lab=clampdiode}
C {lab_pin.sym} 2780 1900 0 0 {name=l130 lab=clampdiode}
C {lab_pin.sym} 2820 1930 0 0 {name=l131 lab=gnd}
C {lab_pin.sym} 2820 1900 0 0 {name=l132 lab=gnd}
T {cancels the QCLAMP Vbe} 2860 1880 0 0 0.2 0.2 {}
T {FOLLOWER SUPPLY} -500 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 2400 0 0 {name=QFOLLOWCAS model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 2370 0 0 {name=l133 lab=followcol}
C {lab_pin.sym} -20 2400 0 0 {name=l134 lab=casbias}
C {lab_pin.sym} 20 2430 0 0 {name=l135 lab=followpull}
C {lab_pin.sym} 20 2400 0 0 {name=l136 lab=gnd}
T {cascode, splits the off pull stack} 60 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 2400 0 0 {name=QFOLLOWPULL model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 720 2370 0 0 {name=l137 lab=followpull}
C {lab_pin.sym} 680 2400 0 0 {name=l138 lab=pullbias}
C {lab_pin.sym} 720 2430 0 0 {name=l139 lab=pulltail}
C {lab_pin.sym} 720 2400 0 0 {name=l140 lab=gnd}
T {pulls followcol down without reference current, Nx keeps its share} 760 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 2400 0 0 {name=RFOLLOWBLEED w=5e-07 l=8e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 2370 0 0 {name=l141 lab=followpull}
C {lab_pin.sym} 1400 2430 0 0 {name=l142 lab=gnd}
T {bleed, keeps the cascode on so followpull stays near 1.1 V} 1430 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 3500 400 0 0 {name=RSINKSIL1 w=5e-07 l=8.94e-05 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 370 0 0 {name=l206 lab=sinksil1}
C {lab_pin.sym} 3500 430 0 0 {name=l207 lab=gnd}
T {silicide half of the RSINK1 copy} 3530 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 3500 650 0 0 {name=RSINKSIL2 w=5e-07 l=4.26e-05 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 620 0 0 {name=l208 lab=sinksil2}
C {lab_pin.sym} 3500 680 0 0 {name=l209 lab=gnd}
T {silicide half of the RSINK2 copy} 3530 630 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 3500 900 0 0 {name=RSINKSIL3 w=5e-07 l=2.26e-05 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 870 0 0 {name=l210 lab=sinksil3}
C {lab_pin.sym} 3500 930 0 0 {name=l211 lab=gnd}
T {silicide half of the RSINK3 copy} 3530 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1900 0 0 {name=RSINKBOTTOM w=5e-07 l=2.598e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1870 0 0 {name=l212 lab=vsink}
C {lab_pin.sym} 0 1930 0 0 {name=l213 lab=gnd}
T {vsink tap at 0.54 vcc} 30 1880 0 0 0.2 0.2 {}
T {SUPPLY HOLD} -500 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 2650 0 0 {name=RTAPTOP w=5e-07 l=4.04e-05 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2620 0 0 {name=l214 lab=vcc}
C {lab_pin.sym} 0 2680 0 0 {name=l215 lab=supplytap}
T {supply tap at 0.45 vcc, 12 uA} 30 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 2900 0 0 {name=RTAPBOTTOM w=5e-07 l=3.31e-05 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2870 0 0 {name=l216 lab=supplytap}
C {lab_pin.sym} 0 2930 0 0 {name=l217 lab=gnd}
T {supply tap at 0.45 vcc, 12 uA} 30 2880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2650 0 0 {name=MSUPPLYSENSE l=0.5e-06 w=10e-06 ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2620 0 0 {name=l218 lab=hold}
C {lab_pin.sym} 680 2650 0 0 {name=l219 lab=supplytap}
C {lab_pin.sym} 720 2680 0 0 {name=l220 lab=gnd}
C {lab_pin.sym} 720 2650 0 0 {name=l221 lab=gnd}
T {releases the hold once vcc passes 1.8 to 2.3 V} 760 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 2650 0 0 {name=RHOLD w=5e-07 l=1.84e-05 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 2620 0 0 {name=l222 lab=vcc}
C {lab_pin.sym} 1400 2680 0 0 {name=l223 lab=hold}
T {hold pull-up, 50 kohm} 1430 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 2650 0 0 {name=QHOLD model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 2120 2620 0 0 {name=l224 lab=vb3}
C {lab_pin.sym} 2080 2650 0 0 {name=l225 lab=hold}
C {lab_pin.sym} 2120 2680 0 0 {name=l226 lab=gnd}
C {lab_pin.sym} 2120 2650 0 0 {name=l227 lab=gnd}
T {holds vb3 and the iref pin low while vcc ramps} 2160 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3500 1400 0 0 {name=RPULLTAIL1 w=4e-06 l=1.11e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 1370 0 0 {name=l228 lab=pulltail1}
C {lab_pin.sym} 3500 1430 0 0 {name=l229 lab=gnd}
T {own emitter resistor, so an area mismatch barely moves the pulled level} 3530 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3500 1650 0 0 {name=RPULLTAIL2 w=4e-06 l=7.4e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 1620 0 0 {name=l230 lab=pulltail2}
C {lab_pin.sym} 3500 1680 0 0 {name=l231 lab=gnd}
T {own emitter resistor, so an area mismatch barely moves the pulled level} 3530 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3500 1900 0 0 {name=RPULLTAIL3 w=4e-06 l=4.34e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 1870 0 0 {name=l232 lab=pulltail3}
C {lab_pin.sym} 3500 1930 0 0 {name=l233 lab=gnd}
T {own emitter resistor, so an area mismatch barely moves the pulled level} 3530 1880 0 0 0.2 0.2 {}
T {REFERENCE INPUT AND CODE LEGS} 3200 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 3200 -600 0 0 {name=QIN model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 3220 -630 0 0 {name=l234 lab=iref}
C {lab_pin.sym} 3180 -600 0 0 {name=l235 lab=iref}
C {lab_pin.sym} 3220 -570 0 0 {name=l236 lab=inemit}
C {lab_pin.sym} 3220 -600 0 0 {name=l237 lab=gnd}
T {input diode, pin near 1.1 V} 3260 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 -450 0 0 {name=RIN w=1e-06 l=2.04e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 -480 0 0 {name=l238 lab=inemit}
C {lab_pin.sym} 3200 -420 0 0 {name=l239 lab=inswitch}
T {0.3 V of degeneration sets the leg ratios} 3230 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -300 0 0 {name=MIN l=0.13e-06 w=40e-06 ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -330 0 0 {name=l240 lab=inswitch}
C {lab_pin.sym} 3180 -300 0 0 {name=l241 lab=iref}
C {lab_pin.sym} 3220 -270 0 0 {name=l242 lab=gnd}
C {lab_pin.sym} 3220 -300 0 0 {name=l243 lab=gnd}
T {matches the leg switches, gate on the pin} 3260 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3900 -600 0 0 {name=QLEG0 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 3920 -630 0 0 {name=l244 lab=legsum}
C {lab_pin.sym} 3880 -600 0 0 {name=l245 lab=iref}
C {lab_pin.sym} 3920 -570 0 0 {name=l246 lab=leg0emit}
C {lab_pin.sym} 3920 -600 0 0 {name=l247 lab=gnd}
T {half the reference current} 3960 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3900 -450 0 0 {name=RLEG0 w=1e-06 l=4.706e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3900 -480 0 0 {name=l248 lab=leg0emit}
C {lab_pin.sym} 3900 -420 0 0 {name=l249 lab=leg0switch}
T {same width as RIN} 3930 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4600 -600 0 0 {name=QLEG1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4620 -630 0 0 {name=l250 lab=legsum}
C {lab_pin.sym} 4580 -600 0 0 {name=l251 lab=iref}
C {lab_pin.sym} 4620 -570 0 0 {name=l252 lab=leg1emit}
C {lab_pin.sym} 4620 -600 0 0 {name=l253 lab=gnd}
T {13 %, on at codes 1 to 3} 4660 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4600 -450 0 0 {name=RLEG1 w=1e-06 l=2.079e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4600 -480 0 0 {name=l254 lab=leg1emit}
C {lab_pin.sym} 4600 -420 0 0 {name=l255 lab=leg1switch}
T {same width as RIN} 4630 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 5300 -600 0 0 {name=QLEG2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5320 -630 0 0 {name=l256 lab=legsum}
C {lab_pin.sym} 5280 -600 0 0 {name=l257 lab=iref}
C {lab_pin.sym} 5320 -570 0 0 {name=l258 lab=leg2emit}
C {lab_pin.sym} 5320 -600 0 0 {name=l259 lab=gnd}
T {17 %, on at codes 2 and 3} 5360 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5300 -450 0 0 {name=RLEG2 w=1e-06 l=1.525e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5300 -480 0 0 {name=l260 lab=leg2emit}
C {lab_pin.sym} 5300 -420 0 0 {name=l261 lab=leg2switch}
T {same width as RIN} 5330 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 6000 -600 0 0 {name=QLEG3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 6020 -630 0 0 {name=l262 lab=legsum}
C {lab_pin.sym} 5980 -600 0 0 {name=l263 lab=iref}
C {lab_pin.sym} 6020 -570 0 0 {name=l264 lab=leg3emit}
C {lab_pin.sym} 6020 -600 0 0 {name=l265 lab=gnd}
T {20 %, on at code 3} 6060 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6000 -450 0 0 {name=RLEG3 w=1e-06 l=1.216e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6000 -480 0 0 {name=l266 lab=leg3emit}
C {lab_pin.sym} 6000 -420 0 0 {name=l267 lab=leg3switch}
T {same width as RIN} 6030 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -300 0 0 {name=MLEG0 l=0.13e-06 w=20e-06 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 -330 0 0 {name=l268 lab=leg0switch}
C {lab_pin.sym} 3880 -300 0 0 {name=l269 lab=enable}
C {lab_pin.sym} 3920 -270 0 0 {name=l270 lab=gnd}
C {lab_pin.sym} 3920 -300 0 0 {name=l271 lab=gnd}
T {width scales with the leg current} 3960 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 -300 0 0 {name=MLEG1A l=0.13e-06 w=5e-06 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 -330 0 0 {name=l272 lab=leg1switch}
C {lab_pin.sym} 4580 -300 0 0 {name=l273 lab=code0}
C {lab_pin.sym} 4620 -270 0 0 {name=l274 lab=gnd}
C {lab_pin.sym} 4620 -300 0 0 {name=l275 lab=gnd}
T {code0 or code1} 4660 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 -150 0 0 {name=MLEG1B l=0.13e-06 w=5e-06 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 -180 0 0 {name=l276 lab=leg1switch}
C {lab_pin.sym} 4580 -150 0 0 {name=l277 lab=code1}
C {lab_pin.sym} 4620 -120 0 0 {name=l278 lab=gnd}
C {lab_pin.sym} 4620 -150 0 0 {name=l279 lab=gnd}
T {code0 or code1} 4660 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 -300 0 0 {name=MLEG2 l=0.13e-06 w=7e-06 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5320 -330 0 0 {name=l280 lab=leg2switch}
C {lab_pin.sym} 5280 -300 0 0 {name=l281 lab=code1}
C {lab_pin.sym} 5320 -270 0 0 {name=l282 lab=gnd}
C {lab_pin.sym} 5320 -300 0 0 {name=l283 lab=gnd}
T {code1} 5360 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 -300 0 0 {name=MLEG3A l=0.13e-06 w=16e-06 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 -330 0 0 {name=l284 lab=leg3switch}
C {lab_pin.sym} 5980 -300 0 0 {name=l285 lab=code0}
C {lab_pin.sym} 6020 -270 0 0 {name=l286 lab=leg3series}
C {lab_pin.sym} 6020 -300 0 0 {name=l287 lab=gnd}
T {code0 and code1, twice as wide} 6060 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 -150 0 0 {name=MLEG3B l=0.13e-06 w=16e-06 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 -180 0 0 {name=l288 lab=leg3series}
C {lab_pin.sym} 5980 -150 0 0 {name=l289 lab=code1}
C {lab_pin.sym} 6020 -120 0 0 {name=l290 lab=gnd}
C {lab_pin.sym} 6020 -150 0 0 {name=l291 lab=gnd}
T {in series} 6060 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3900 -900 0 0 {name=QLEGCAS model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 3920 -930 0 0 {name=l292 lab=mirror}
C {lab_pin.sym} 3880 -900 0 0 {name=l293 lab=casbias}
C {lab_pin.sym} 3920 -870 0 0 {name=l294 lab=legsum}
C {lab_pin.sym} 3920 -900 0 0 {name=l295 lab=gnd}
T {keeps the legs under 1.6 V} 3960 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 4600 -900 0 0 {name=RLEGBLEED w=5e-07 l=2e-05 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4600 -930 0 0 {name=l296 lab=legsum}
C {lab_pin.sym} 4600 -870 0 0 {name=l297 lab=gnd}
T {off-state bleed, about 20 uA through the mirror} 4630 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5300 -1050 0 0 {name=MMIRROR l=0.5e-06 w=600e-06 ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5320 -1020 0 0 {name=l298 lab=mirror}
C {lab_pin.sym} 5280 -1050 0 0 {name=l299 lab=mirror}
C {lab_pin.sym} 5320 -1080 0 0 {name=l300 lab=vcc}
C {lab_pin.sym} 5320 -1050 0 0 {name=l301 lab=vcc}
T {mirror input} 5360 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 -1050 0 0 {name=MREFERENCE l=0.5e-06 w=600e-06 ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 -1020 0 0 {name=l302 lab=reference}
C {lab_pin.sym} 5980 -1050 0 0 {name=l303 lab=mirror}
C {lab_pin.sym} 6020 -1080 0 0 {name=l304 lab=vcc}
C {lab_pin.sym} 6020 -1050 0 0 {name=l305 lab=vcc}
T {wide for its 0.2 V of headroom at 2.375 V, six long fingers} 6060 -1070 0 0 0.2 0.2 {}
T {ENABLE AND INPUT PULL-DOWNS} 3200 40 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 3200 200 0 0 {name=RENABLEDOWN w=5e-07 l=7.35e-05 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 170 0 0 {name=l306 lab=enable}
C {lab_pin.sym} 3200 230 0 0 {name=l307 lab=gnd}
T {floating enable means off} 3230 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3900 200 0 0 {name=RCODE0DOWN w=5e-07 l=7.35e-05 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3900 170 0 0 {name=l308 lab=code0}
C {lab_pin.sym} 3900 230 0 0 {name=l309 lab=gnd}
T {floating code means code 0} 3930 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 4600 200 0 0 {name=RCODE1DOWN w=5e-07 l=7.35e-05 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4600 170 0 0 {name=l310 lab=code1}
C {lab_pin.sym} 4600 230 0 0 {name=l311 lab=gnd}
T {floating code means code 0} 4630 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 500 0 0 {name=MINVERT l=0.5e-06 w=1e-06 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 470 0 0 {name=l312 lab=disable}
C {lab_pin.sym} 3180 500 0 0 {name=l313 lab=enable}
C {lab_pin.sym} 3220 530 0 0 {name=l314 lab=gnd}
C {lab_pin.sym} 3220 500 0 0 {name=l315 lab=gnd}
T {thick oxide, its drain swings to vcc} 3260 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3900 500 0 0 {name=RDISABLE w=5e-07 l=7.35e-05 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3900 470 0 0 {name=l316 lab=vcc}
C {lab_pin.sym} 3900 530 0 0 {name=l317 lab=disable}
T {pull-up, 12 uA} 3930 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4600 500 0 0 {name=CDISABLE model=cap_cmim w=1e-05 l=1e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 4600 470 0 0 {name=l318 lab=vcc}
C {lab_pin.sym} 4600 530 0 0 {name=l319 lab=disable}
T {disable follows a supply ramp} 4630 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 500 0 0 {name=MSHUNT l=0.5e-06 w=10e-06 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5320 470 0 0 {name=l320 lab=iref}
C {lab_pin.sym} 5280 500 0 0 {name=l321 lab=disable}
C {lab_pin.sym} 5320 530 0 0 {name=l322 lab=gnd}
C {lab_pin.sym} 5320 500 0 0 {name=l323 lab=gnd}
T {takes iref while enable is low} 5360 480 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2800 2150 0 0 {name=QCLAMPTOP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 2120 0 0 {name=l324 lab=clamptop}
C {lab_pin.sym} 2780 2150 0 0 {name=l325 lab=clamptop}
C {lab_pin.sym} 2820 2180 0 0 {name=l326 lab=clampcol}
C {lab_pin.sym} 2820 2150 0 0 {name=l327 lab=gnd}
T {second diode, keeps QCLAMP under 1.6 V when QSENSE pulls hard} 2860 2130 0 0 0.2 0.2 {}
