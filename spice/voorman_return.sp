.subckt voorman_return inp inn out1p out1n out2p out2n sense1p sense1n sense2p sense2n vbn vbp vtail vcm vcc gnd
* two output pairs at twice the cell gm, one into each ladder node
xvi inp inn dp dn xa xa xb xb vbn vcc gnd vi_stage
xgc1 dp dn out1p out1n vtail vcmfb1 vcc gnd gain_cell units=8
xgc2 dp dn out2p out2n vtail vcmfb2 vcc gnd gain_cell units=8
xcm1 sense1p sense1n vcm vcmfb1 vtail vcc gnd cmfb units=2
xcm2 sense2p sense2n vcm vcmfb2 vtail vcc gnd cmfb units=2
.ends voorman_return
