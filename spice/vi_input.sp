.subckt vi_input bp bn ap an xa xb ep en vbn vcc gnd

* lower half of a cross quad whose followers are the input buffer's (bp, bn are their emitters), so only
* one vbe lies between the follower emitter and rv; each follower carries the current of the opposite
* cross device, and the four vbe cancel in pairs as in vi_stage
xq3a xb bp ep gnd npn13G2 Nx=1 ; two nx=1 a device, each its own mismatch; density of the buffer's followers
xq3b xb bp ep gnd npn13G2 Nx=1
xq4a xa bn en gnd npn13G2 Nx=1
xq4b xa bn en gnd npn13G2 Nx=1

* the cross feedback is closed one level up (xa to bp, xb to bn) so a bench can break it

* output devices beside the cross devices, same size: half of each emitter current, 0.55 ma, into the
* gain-cell diodes
xq5a ap bp ep gnd npn13G2 Nx=1
xq5b ap bp ep gnd npn13G2 Nx=1
xq6a an bn en gnd npn13G2 Nx=1
xq6b an bn en gnd npn13G2 Nx=1

* rv, two 67.2 um halves in parallel a side, twice the length that held gin's gm at a plain cell's with a
* tail of four units, so the doubled tail (gin.sp) keeps the gm and the v-i current swings half as far
xrvp1 ep mid gnd rsil w=1u l=67.2u
xrvp2 ep mid gnd rsil w=1u l=67.2u
xrvn1 mid en gnd rsil w=1u l=67.2u
xrvn2 mid en gnd rsil w=1u l=67.2u

* emitter sinks, 22 units: 1.1 ma at tt, which the sinks' bias makes 1.6 ma at slow_bcs; the drains sit
* 0.5 v above a ladder sink's, at vcc - 0.3 v - 2 vbe
xm5p ep vbn gnd gnd sg13_hv_nmos w=110u l=1u ng=22 as=22.4p ad=20.9p ps=128.96u pd=118.36u
xm5n en vbn gnd gnd sg13_hv_nmos w=110u l=1u ng=22 as=22.4p ad=20.9p ps=128.96u pd=118.36u

* starting point for the operating point, input at vcc - 0.3 v
.nodeset v(ep)={vdd-2.0} v(en)={vdd-2.0} v(ap)={vdd-0.85} v(an)={vdd-0.85}
.ends vi_input
