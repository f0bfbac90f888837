.subckt gin inp inn outp outn sensep sensen vbn vbp vtail vcm vcc gnd
* inp and inn are the input buffer's emitters, which close the quad of vi_input
xvi inp inn ap an inp inn ep en vbn vcc gnd vi_input
* gin carries twice a termination's signal current (the source current of a doubly terminated ladder), so
* its tail is eight dac units, a sense cell's: at four the output pair swung to about 0.8 of its current at
* the 1 ghz setting, and hd3 of the filter read -39.4 dbc at fast, 3.0 v, -40 c (linearity)
* diodes of five emitters a side (ii=1.25) for the 0.55 ma v-i current, near the output pair's density;
* at four they ran 1.2 to 1.5 times denser than the output pair (tt to slow_bcs), the ohmic drops no
* longer cancelled in the translinear loop, and hd3 read -39.6 dbc at slow_bcs (gin_hd3)
* half-width loads and a 2.3 um feed-forward (8 ff in place of 50 ff) keep v1 at its share with the
* doubled output pair
xgc ap an outp outn tail vtail vcmfb vcc gnd gain_cell units=8 ii=1.25 loads=0.5
xcm sensep sensen mid vcm vcmfb vtail vcc gnd cmfb units=2 loads=0.5 ff=2.3u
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
xcw7 tail gnd cparasitic c=6f
xcw8 outp gnd cparasitic c=6f
xcw9 outn gnd cparasitic c=6f
xcw10 mid gnd cparasitic c=2f
xcw11 vcmfb gnd cparasitic c=3f
.ends gin_wires
