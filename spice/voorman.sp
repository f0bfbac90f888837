.subckt voorman inp inn outp outn sensep sensen vbn vbp vtail vcm vcc gnd incm=0.8
xvi inp inn ap an xa xa xb xb ep en vbn vcc gnd vi_stage incm={incm}
xgc ap an outp outn tail vtail vcmfb vcc gnd gain_cell units=4
xcm sensep sensen mid vcm vcmfb vtail vcc gnd cmfb units=1
xw ap an ep en tail outp outn mid vcmfb gnd voorman_wires
.ends voorman

* estimated wire loads of a plain cell, which stays schematic; the drawn gyrator's come from its extraction
.subckt voorman_wires ap an ep en tail outp outn mid vcmfb gnd
xcw1 ep gnd cparasitic c=4f
xcw2 en gnd cparasitic c=4f
xcw3 ap gnd cparasitic c=3f
xcw4 an gnd cparasitic c=3f
xcw5 tail gnd cparasitic c=4f
xcw6 outp gnd cparasitic c=6f
xcw7 outn gnd cparasitic c=6f
xcw8 mid gnd cparasitic c=2f
xcw9 vcmfb gnd cparasitic c=3f
.ends voorman_wires
