.subckt gin inp inn outp outn sensep sensen vbn vbp vtail vcm vcc gnd
* inp and inn are the input buffer's emitters, which close the quad of vi_input
xvi inp inn ap an inp inn ep en vbn vcc gnd vi_input
* diodes of five emitters a side (ii=1.25) for the 0.55 ma v-i current, near the output pair's density;
* at four they ran 1.2 to 1.5 times denser than the output pair (tt to slow_bcs), the ohmic drops no
* longer cancelled in the translinear loop, and hd3 read -39.6 dbc at slow_bcs (gin_hd3)
xgc ap an outp outn tail vtail vcmfb vcc gnd gain_cell units=4 ii=1.25
xcm sensep sensen mid vcm vcmfb vtail vcc gnd cmfb units=1
xw inp inn ap an ep en tail outp outn mid vcmfb gnd gin_wires
.ends gin

* estimated wire loads of the input cell, which stays schematic
.subckt gin_wires inp inn ap an ep en tail outp outn mid vcmfb gnd
xcw1 inp gnd cparasitic c=3f ; fan-out to three devices; the route from the buffer is the buffer's
xcw2 inn gnd cparasitic c=3f
xcw3 ep gnd cparasitic c=5f ; two rv branches
xcw4 en gnd cparasitic c=5f
xcw5 ap gnd cparasitic c=3f
xcw6 an gnd cparasitic c=3f
xcw7 tail gnd cparasitic c=4f
xcw8 outp gnd cparasitic c=6f
xcw9 outn gnd cparasitic c=6f
xcw10 mid gnd cparasitic c=2f
xcw11 vcmfb gnd cparasitic c=3f
.ends gin_wires
