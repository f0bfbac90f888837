.subckt voorman_sense ap_in an_in bp_in bn_in outp outn sensep sensen vbn vbp vtail vcm vcc gnd
* output follows a minus b; the b stage is wired crossed, and the doubled tail keeps gm equal to one cell
xvia ap_in an_in dp dn xaa xaa xab xab epa ena vbn vcc gnd vi_stage
xvib bn_in bp_in dp dn xba xba xbb xbb epb enb vbn vcc gnd vi_stage
xgc dp dn outp outn tail vtail vcmfb vcc gnd gain_cell units=8 ii=2
xcm sensep sensen mid vcm vcmfb vtail vcc gnd cmfb units=2
.ends voorman_sense
