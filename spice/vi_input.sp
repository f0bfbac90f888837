.subckt vi_input bp bn ap an ep en vbn vcc gnd

* lower half of a cross quad whose followers are the input buffer's (bp, bn are their emitters), so only
* one vbe lies between the follower emitter and rv; each follower carries the current of the opposite
* cross device, and the four vbe cancel in pairs as in vi_stage
xq3 bn bp ep gnd npn13G2 Nx=2 ; the follower density of the buffer's nx=2
xq4 bp bn en gnd npn13G2 Nx=2

* output devices beside the cross devices, same size: half of each emitter current, 0.5 ma, into the
* gain-cell diodes, as in a ladder cell
xq5 ap bp ep gnd npn13G2 Nx=2
xq6 an bn en gnd npn13G2 Nx=2

* rv, half of a ladder cell's for twice its emitter current: two ladder halves in parallel a side
xrvp1 ep mid gnd rsil w=1u l=46u
xrvp2 ep mid gnd rsil w=1u l=46u
xrvn1 mid en gnd rsil w=1u l=46u
xrvn2 mid en gnd rsil w=1u l=46u

* emitter sinks, 20 units: 1 ma, at vcc - 0.3 v - 2 vbe
xm5p ep vbn gnd gnd sg13_hv_nmos w=100u l=1u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u
xm5n en vbn gnd gnd sg13_hv_nmos w=100u l=1u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u

* starting point for the operating point, input at vcc - 0.3 v
.nodeset v(ep)={vdd-2.0} v(en)={vdd-2.0} v(ap)={vdd-0.85} v(an)={vdd-0.85}
* thermal nodes start cold; without this the operating point diverges
.nodeset v(xq3.t)=0 v(xq4.t)=0 v(xq5.t)=0 v(xq6.t)=0
.ends vi_input
