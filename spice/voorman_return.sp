.subckt voorman_return inp inn out1p out1n out2p out2n sense1p sense1n sense2p sense2n vbn vbp vtail vcm vcc gnd lead=1.15u
* two output pairs at twice the cell gm, one into each ladder node
* v-i stage at twice the plain current with rv of half the value: ii rv and gm stay, and the diode
* node's lag c vt / ii halves; rvl sets the return gm within 0.2 % of twice the plain gm (voorman_cell, tt);
* three emitters a quad device, 1.33 times the plain density, shorten the quad's own lag and keep ep
* within 8 mv of a plain stage's, so its sinks go no deeper into the knee at slow, -40 c
xvi inp inn dp dn xa xa xb xb ep en vbn vcc gnd vi_stage units=20 rvl=19.4u qnx=3

* lead across rv, one each way so both plates load ep and en alike; lead is the side of each square
* cap_cmim, 1.15u the kit's smallest (mim.a, mim.f), 2.2 ff: +0.03 deg at 1 ghz at tt (voorman_cell);
* 3.5 ff read +0.34 deg and rippled 0.1 db more at tt (selectivity, schematic core)
xcl1 ep en cap_cmim w={lead} l={lead}
xcl2 en ep cap_cmim w={lead} l={lead}

* diodes of each gain cell carry half the doubled v-i current, four emitters a side at the plain density
xgc1 dp dn out1p out1n tail1 vtail vcmfb1 vcc gnd gain_cell units=8 ii=1
xgc2 dp dn out2p out2n tail2 vtail vcmfb2 vcc gnd gain_cell units=8 ii=1
xcm1 sense1p sense1n mid1 vcm vcmfb1 vtail vcc gnd cmfb units=2
xcm2 sense2p sense2n mid2 vcm vcmfb2 vtail vcc gnd cmfb units=2
.ends voorman_return
