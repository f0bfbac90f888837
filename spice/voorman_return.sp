.subckt voorman_return inp inn out1p out1n out2p out2n sense1p sense1n sense2p sense2n vbn vbp vtail vcm vcc gnd
* two output pairs at twice the cell gm, one into each ladder node
* the v-i stage runs at twice a plain stage's current (20 sink units) with rv halves of half the resistance,
* so ii rv and the cell gm stay, and the diode node's lag c vt / ii halves; rvl 20.4u (22.9u before the ladder took its prototype ratios) puts the return gm
* within 0.2 % of twice a plain cell's at tt (voorman_cell); three emitters a quad device run it at 1.33
* times the plain density, which shortens the quad's own lag without taking the sinks deeper into the knee
xvi inp inn dp dn xa xa xb xb ep en vbn vcc gnd vi_stage units=20 rvl=20.4u qnx=3

* lead across rv, one cap_cmim each way so both plates load ep and en alike; the smallest cap_cmim
* (1.15 um square, 2.2 fF; 1.14 um and 1.3 um2 are the rule minimums) sets the cell's phase at 1 ghz to
* +0.03 deg at tt (+0.52 and -0.59 deg at -40 and 85 c); 2 x 3.5 fF read +0.34 deg at tt and rippled
* 0.1 to 0.15 dB more at tt, -40 and 85 c (selectivity, schematic core)
xcl1 ep en cap_cmim w=1.15u l=1.15u
xcl2 en ep cap_cmim w=1.15u l=1.15u

* each gain cell's diodes carry half of the doubled v-i current: four emitters a side at the plain density
xgc1 dp dn out1p out1n tail1 vtail vcmfb1 vcc gnd gain_cell units=8 ii=1
xgc2 dp dn out2p out2n tail2 vtail vcmfb2 vcc gnd gain_cell units=8 ii=1
xcm1 sense1p sense1n mid1 vcm vcmfb1 vtail vcc gnd cmfb units=2
xcm2 sense2p sense2n mid2 vcm vcmfb2 vtail vcc gnd cmfb units=2
.ends voorman_return
