.subckt input_buffer inp inn outp outn vbn vcc gnd

* followers; their emitter current comes from gin's cross devices (vi_input), so they are the upper half
* of its quad and carry 0.55 ma each; vbn stays on the port list but no device here uses it
xq1a colp inp outp gnd npn13G2 Nx=1 ; two nx=1 a follower, each its own mismatch; density of the cross devices
xq1b colp inp outp gnd npn13G2 Nx=1
xq2a coln inn outn gnd npn13G2 Nx=1
xq2b coln inn outn gnd npn13G2 Nx=1
xrc1 vcc colp gnd rsil w=2u l=84.95u ; 0.16 v at 0.55 ma; a larger drop lowers gm at 10 mhz (self-heating), none raises vce
xrc2 vcc coln gnd rsil w=2u l=84.95u

* wire loads
xcw1 inp gnd cparasitic c=5f
xcw2 inn gnd cparasitic c=5f
xcw3 outp gnd cparasitic c=10f
xcw4 outn gnd cparasitic c=10f

* starting point, input at vcc - 0.3 v
.nodeset v(outp)={vdd-1.15} v(outn)={vdd-1.15} v(colp)={vdd-0.15} v(coln)={vdd-0.15}
.ends input_buffer
