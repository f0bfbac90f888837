.subckt voorman inp inn outp outn sensep sensen vbn vbp vtail vcm vcc gnd incm=0.8
xvi inp inn ap an xa xa xb xb vbn vcc gnd vi_stage incm={incm}
xgc ap an outp outn vtail vcmfb vcc gnd gain_cell units=4
xcm sensep sensen vcm vcmfb vtail vcc gnd cmfb units=1
.ends voorman
