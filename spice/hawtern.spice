.subckt hawtern inp inn outp outn iref enable code0 code1 vcc gnd
xfeeds vcc vcci gnd gndi feeds
xdriver inp inn a1p a1n vb1 vcas1 vcci gndi driver
xinterstage a1p a1n a2p a2n vb2 vcas2 vcci gndi interstage
xoutput a2p a2n outp outn vb3 vcas3 vcci gndi output
xbias iref enable code0 code1 vb1 vb2 vb3 vcas1 vcas2 vcas3 vcci gndi bias
.ends hawtern

* estimated supply and ground feeds, shared by every stage and the bias
.subckt feeds vcc vcci gnd gndi
xlvcc vcc vcci coil l=50p
xlgnd gndi gnd coil l=20p
.ends feeds
