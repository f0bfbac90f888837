.subckt cavel_core inp inn outp outn code0 code1 code2 code3 code4 code5 range_hi
+ v1p v1n s1p s1n i2p i2n t2p t2n v3p v3n s3p s3n i4p i4n t4p t4n v5p v5n s5p s5n vcc vddd gnd

* bias, dac and bank drive
xtune code0 code1 code2 code3 code4 code5 range_hi bank vbn vbp vtail vcm refloop refloop vcc vddd gnd tuning

* input buffer and input cell
xbuf inp inn bp bn vbn vcc gnd input_buffer
xgin bp bn v1p v1n s1p s1n vbn vbp vtail vcm vcc gnd gin

* source termination, output tied back crossed to its input
xgt1 v1p v1n v1n v1p s1n s1p vbn vbp vtail vcm vcc gnd voorman

* series branches
xgyra v1p v1n v3p v3n i2p i2n s1p s1n s3p s3n t2p t2n vbn vbp vtail vcm vcc gnd gyrator
xgyrb v3p v3n v5p v5n i4p i4n s3p s3n s5p s5n t4p t4n vbn vbp vtail vcm vcc gnd gyrator

* load termination
xgt5 v5p v5n v5n v5p s5n s5p vbn vbp vtail vcm vcc gnd voorman

* high-range node capacitors: each node's total a side, cells, core wiring and off bank included, at its
* prototype share for the gm of the 1 ghz setting (model bench, extracted core, tt); v1 needs none, since
* gin, gt1, gyrator a's port and the off bank already hold its share
xc2p i2p gnd cap_cmim w=18.37u l=18.37u
xc2n i2n gnd cap_cmim w=18.37u l=18.37u
xc3p v3p gnd cap_cmim w=14.10u l=14.10u
xc3n v3n gnd cap_cmim w=14.10u l=14.10u
xc4p i4p gnd cap_cmim w=22.09u l=22.09u
xc4n i4n gnd cap_cmim w=22.09u l=22.09u
xc5p v5p gnd cap_cmim w=13.78u l=13.78u
xc5n v5n gnd cap_cmim w=13.78u l=13.78u

* floating c2 and c4 across the gyrators
xcf2p v1p v3p cap_cmim w=15.03u l=15.03u
xcf2n v1n v3n cap_cmim w=15.03u l=15.03u
xcf4p v3p v5p cap_cmim w=8.65u l=8.65u
xcf4n v3n v5n cap_cmim w=8.65u l=8.65u

* low-range banks, three times each node's share, so every node holds four times its high-range total
xb1p v1p bank gnd cap_bank c=2.364p
xb1n v1n bank gnd cap_bank c=2.364p
xb2p i2p bank gnd cap_bank c=3.126p
xb2n i2n bank gnd cap_bank c=3.126p
xb3p v3p bank gnd cap_bank c=3.803p
xb3n v3n bank gnd cap_bank c=3.803p
xb4p i4p bank gnd cap_bank c=4.114p
xb4n i4n bank gnd cap_bank c=4.114p
xb5p v5p bank gnd cap_bank c=2.938p
xb5n v5n bank gnd cap_bank c=2.938p
xbf2p v1p v3p bank gnd cap_bank_float c=1.129p
xbf2n v1n v3n bank gnd cap_bank_float c=1.129p
xbf4p v3p v5p bank gnd cap_bank_float c=0.397p
xbf4n v3n v5n bank gnd cap_bank_float c=0.397p

* output buffer into the sampler
xobuf v5p v5n outp outn vbn vbp vcc gnd output_buffer
.ends cavel_core
