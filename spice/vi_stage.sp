.subckt vi_stage inp inn ap an xa ya xb yb ep en vbn vcc gnd incm=0.8 units=10 rvl=39.6u qnx=2

* input followers; each carries the current of the opposite cross device, and their collectors feed the
* gain-cell diodes crossed so that the cell is non-inverting
* each quad device is two instances, as drawn, so each draws its own area mismatch: nx=1 and 1 in a
* plain stage (qnx=2), 2 and 1 in the return cell's (qnx=3)
xq1a an inp ya gnd npn13G2 Nx={ceil(qnx/2)}
xq1b an inp ya gnd npn13G2 Nx={floor(qnx/2)}
xq2a ap inn yb gnd npn13G2 Nx={ceil(qnx/2)}
xq2b ap inn yb gnd npn13G2 Nx={floor(qnx/2)}

* cross devices; with q1 carrying the current of q4 and q2 that of q3, the four vbe cancel in pairs
* and the whole input voltage lands across rv
xq3a xb ya ep gnd npn13G2 Nx={ceil(qnx/2)}
xq3b xb ya ep gnd npn13G2 Nx={floor(qnx/2)}
xq4a xa yb en gnd npn13G2 Nx={ceil(qnx/2)}
xq4b xa yb en gnd npn13G2 Nx={floor(qnx/2)}

* the cross feedback is closed one level up (xa to ya, xb to yb) so a bench can break it

* rv, two halves so the centre is a true virtual ground; each half is two parallel stripes, drawn
* common-centroid; rvl 39.6u puts the 1 ghz setting at the reset code at tt with the ladder in its
* prototype ratios (model bench, selectivity), and a stage at more current shortens rvl to hold ii rv
xrvp ep mid gnd rsil w=0.5u l={rvl}
xrvp2 ep mid gnd rsil w=0.5u l={rvl}
xrvn mid en gnd rsil w=0.5u l={rvl}
xrvn2 mid en gnd rsil w=0.5u l={rvl}

* emitter sinks of 50 ua units, 10 in a plain stage: ii of 0.5 ma
xm5p ep vbn gnd gnd sg13_hv_nmos w={units*5u} l=1u ng={units} as={units*1.7p} ad={units*1.7p} ps={units*5.35u} pd={units*5.35u}
xm5n en vbn gnd gnd sg13_hv_nmos w={units*5u} l=1u ng={units} as={units*1.7p} ad={units*1.7p} ps={units*5.35u} pd={units*5.35u}

* starting point for the operating point; incm is the input common mode below vcc
.nodeset v(ya)={vdd-incm-0.85} v(yb)={vdd-incm-0.85} v(ep)={vdd-incm-1.7} v(en)={vdd-incm-1.7} v(ap)={vdd-0.85} v(an)={vdd-0.85}
.ends vi_stage
