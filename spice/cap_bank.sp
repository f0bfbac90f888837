.subckt cap_bank node bank gnd c=1p
.param side={sqrt(c/1.5e-3)}
.param wsw={c*1.35e8}
.param nf={2*ceil(wsw/10u)}
.param wf={wsw/nf}

xc node plate cap_cmim w={side} l={side} ; square at 1.5 ff/um2

* switch
xsw plate bank gnd gnd sg13_lv_nmos w={wsw} l=0.13u ng={nf} ; 135 um per pf, ron c 7.2 ps at ss, 85 c, 1.08 v
+ as={wf*(0.68u+(nf-2)/2*0.38u)} ad={wf*0.19u*nf}
+ ps={2*(wf*(2+(nf-2)/2)+0.68u+(nf-2)/2*0.38u)} pd={(wf+0.38u)*nf}

* off-state hold and power-up clamp
xhold plate gnd gnd rhigh w=0.5u l=100u ; 270 kohm, 200 kohm at bcs
xclamp plate plate gnd gnd sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; plate below 0.8 v on a 100 ns ramp
.ends cap_bank

.subckt cap_bank_float a b bank gnd c=1p
.param side={sqrt(2*c/1.5e-3)}
.param wsw={c*1.35e8}
.param nf={2*ceil(wsw/10u)}
.param wf={wsw/nf}

xca a plate_a cap_cmim w={side} l={side} ; 2c, square at 1.5 ff/um2
xcb b plate_b cap_cmim w={side} l={side} ; 2c, square at 1.5 ff/um2

* switch between the plates
xsw plate_a bank plate_b gnd sg13_lv_nmos w={wsw} l=0.13u ng={nf} ; 135 um per pf of the series value c
+ as={wf*(0.68u+(nf-2)/2*0.38u)} ad={wf*0.19u*nf}
+ ps={2*(wf*(2+(nf-2)/2)+0.68u+(nf-2)/2*0.38u)} pd={(wf+0.38u)*nf}

* off-state hold and power-up clamp on each plate
xhold_a plate_a gnd gnd rhigh w=0.5u l=100u ; 270 kohm, 200 kohm at bcs
xhold_b plate_b gnd gnd rhigh w=0.5u l=100u ; 270 kohm, 200 kohm at bcs
xclamp_a plate_a plate_a gnd gnd sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; plate below 0.8 v on a 100 ns ramp
xclamp_b plate_b plate_b gnd gnd sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; plate below 0.8 v on a 100 ns ramp
.ends cap_bank_float
