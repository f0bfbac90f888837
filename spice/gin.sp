.subckt gin inp inn outp outn sensep sensen vbn vbp vtail vcm vcc gnd
* inp and inn are the input buffer's emitters, which close the quad of vi_input
xvi inp inn ap an inp inn ep en vbn vcc gnd vi_input
xgc ap an outp outn tail vtail vcmfb vcc gnd gain_cell units=4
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
