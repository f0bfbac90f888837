.subckt voorman_sense ap_in an_in bp_in bn_in outp outn sensep sensen vbn vbp vtail vcm vcc gnd lead=1.15u
* output follows a minus b; the b stage is wired crossed, and the doubled tail keeps gm equal to one cell
xvia ap_in an_in dp dn xaa xaa xab xab epa ena vbn vcc gnd vi_stage
xvib bn_in bp_in dp dn xba xba xbb xbb epb enb vbn vcc gnd vi_stage

* lead across each stage's rv, one each way so both plates load ep and en alike; lead is the side of each
* square cap_cmim, 1.15u the kit's smallest (mim.a, mim.f), 2.2 ff: +0.48 deg at 1 ghz at tt (voorman_cell)
xcla1 epa ena cap_cmim w={lead} l={lead}
xcla2 ena epa cap_cmim w={lead} l={lead}
xclb1 epb enb cap_cmim w={lead} l={lead}
xclb2 enb epb cap_cmim w={lead} l={lead}

xgc dp dn outp outn tail vtail vcmfb vcc gnd gain_cell units=8 ii=2
xcm sensep sensen mid vcm vcmfb vtail vcc gnd cmfb units=2
.ends voorman_sense
