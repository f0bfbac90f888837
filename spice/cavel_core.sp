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

* high-range node capacitors, plan totals less the estimated device, wire and off-bank load,
* all 10 % down so code 63 clears 1 ghz at slow, 85 c within the common-mode range of the cmfb
xc1p v1p gnd cap_cmim w=5.40u l=5.40u
xc1n v1n gnd cap_cmim w=5.40u l=5.40u
xc2p i2p gnd cap_cmim w=19.57u l=19.57u
xc2n i2n gnd cap_cmim w=19.57u l=19.57u
xc3p v3p gnd cap_cmim w=16.11u l=16.11u
xc3n v3n gnd cap_cmim w=16.11u l=16.11u
xc4p i4p gnd cap_cmim w=23.40u l=23.40u
xc4n i4n gnd cap_cmim w=23.40u l=23.40u
xc5p v5p gnd cap_cmim w=15.26u l=15.26u
xc5n v5n gnd cap_cmim w=15.26u l=15.26u

* floating c2 and c4 across the gyrators
xcf2p v1p v3p cap_cmim w=15.47u l=15.47u
xcf2n v1n v3n cap_cmim w=15.47u l=15.47u
xcf4p v3p v5p cap_cmim w=8.91u l=8.91u
xcf4n v3n v5n cap_cmim w=8.91u l=8.91u

* low-range banks, three times each node's total in the high range (device, wire and off-bank load included)
xb1p v1p bank gnd cap_bank c=2.499p
xb1n v1n bank gnd cap_bank c=2.499p
xb2p i2p bank gnd cap_bank c=3.304p
xb2n i2n bank gnd cap_bank c=3.304p
xb3p v3p bank gnd cap_bank c=4.021p
xb3n v3n bank gnd cap_bank c=4.021p
xb4p i4p bank gnd cap_bank c=4.349p
xb4n i4n bank gnd cap_bank c=4.349p
xb5p v5p bank gnd cap_bank c=3.106p
xb5n v5n bank gnd cap_bank c=3.106p
xbf2p v1p v3p bank gnd cap_bank_float c=1.193p
xbf2n v1n v3n bank gnd cap_bank_float c=1.193p
xbf4p v3p v5p bank gnd cap_bank_float c=0.420p
xbf4n v3n v5n bank gnd cap_bank_float c=0.420p

* output buffer into the sampler
xobuf v5p v5n outp outn vbn vbp vcc gnd output_buffer
.ends cavel_core
