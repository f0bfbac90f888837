.subckt input_buffer inp inn outp outn vbn vcc gnd

* followers
xq1 colp inp outp gnd npn13G2 Nx=3 ; low base resistance for the 150 ff gin load
xq2 coln inn outn gnd npn13G2 Nx=3
xrc1 vcc colp gnd rsil w=2u l=84.95u ; 0.3 v drop, vce 1.2 v at -40 c with the input at vcc - 0.5 v
xrc2 vcc coln gnd rsil w=2u l=84.95u

* sinks
xm1 outp vbn gnd gnd sg13_hv_nmos w=100u l=1u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u ; 1 ma, 20 units
xm2 outn vbn gnd gnd sg13_hv_nmos w=100u l=1u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u

* wire loads
xcw1 inp gnd cparasitic c=5f
xcw2 inn gnd cparasitic c=5f
xcw3 outp gnd cparasitic c=10f
xcw4 outn gnd cparasitic c=10f

* thermal nodes, temperature rise in k at tt: 1 ma at 0.85 v into 4.2 kk/w
.nodeset v(xq1.t)=3.6 v(xq2.t)=3.6
.ends input_buffer
