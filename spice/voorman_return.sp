.subckt voorman_return inp inn out1p out1n out2p out2n sense1p sense1n sense2p sense2n vbn vbp vtail vcm vcc gnd lead=1.15u
* two output pairs at twice the cell gm, one into each ladder node
xvi inp inn dp dn xa xa xb xb ep en vbn vcc gnd vi_stage
* lead across rv, a symmetric pair; lead is the side of each square cap_cmim, 1.15u the kit's smallest
* (mim.a, mim.f): about 2 ff each at 1.5 ff/um2, 4 ff across rv
xcl1 ep en cap_cmim w={lead} l={lead}
xcl2 en ep cap_cmim w={lead} l={lead}
xgc1 dp dn out1p out1n tail1 vtail vcmfb1 vcc gnd gain_cell units=8 ii=0.5
xgc2 dp dn out2p out2n tail2 vtail vcmfb2 vcc gnd gain_cell units=8 ii=0.5
xcm1 sense1p sense1n mid1 vcm vcmfb1 vtail vcc gnd cmfb units=2
xcm2 sense2p sense2n mid2 vcm vcmfb2 vtail vcc gnd cmfb units=2
.ends voorman_return
