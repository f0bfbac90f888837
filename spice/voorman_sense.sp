.subckt voorman_sense ap_in an_in bp_in bn_in outp outn sensep sensen vbn vbp vtail vcm vcc gnd
* output follows a minus b; the b stage is wired crossed, and the doubled tail keeps gm equal to one cell
xvia ap_in an_in dp dn xaa xaa xab xab epa ena vbn vcc gnd vi_stage
xvib bn_in bp_in dp dn xba xba xbb xbb epb enb vbn vcc gnd vi_stage

* lead across each stage's rv, one each way so both plates load ep and en alike; smallest cap_cmim
* (rules: 1.14 um, 1.3 um2), 2.2 fF: +0.48 deg at 1 ghz at tt (voorman_cell, commit 28236e9)
xcla1 epa ena cap_cmim w=1.15u l=1.15u
xcla2 ena epa cap_cmim w=1.15u l=1.15u
xclb1 epb enb cap_cmim w=1.15u l=1.15u
xclb2 enb epb cap_cmim w=1.15u l=1.15u

xgc dp dn outp outn tail vtail vcmfb vcc gnd gain_cell units=8 ii=2
xcm sensep sensen mid vcm vcmfb vtail vcc gnd cmfb units=2
.ends voorman_sense
