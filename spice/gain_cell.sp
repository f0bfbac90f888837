.subckt gain_cell ap an outp outn tail vtail vcmfb vcc gnd units=4 ii=1 loads=1

* diode pair, carries ii v-i currents (2 in a sense cell, 1/2 in each half of a return cell)
* four emitters per v-i current, so every diode runs at the plain cell's density; two instances a side,
* as drawn, each its own mismatch (ceil and floor split gin's five emitters 3 + 2)
xqdp1 vcc vcc ap gnd npn13G2 Nx={ceil(2*ii)}
xqdp2 vcc vcc ap gnd npn13G2 Nx={floor(2*ii)}
xqdn1 vcc vcc an gnd npn13G2 Nx={ceil(2*ii)}
xqdn2 vcc vcc an gnd npn13G2 Nx={floor(2*ii)}

* output pair, one emitter per dac unit of the tail: every cell runs at the plain cell's density,
* so the ohmic drops track the diodes' in every cell and the sense and return gm follow the plain one
* four instances a side, as drawn, each its own mismatch
xq5a outp ap tail gnd npn13G2 Nx={units/4}
xq5b outp ap tail gnd npn13G2 Nx={units/4}
xq5c outp ap tail gnd npn13G2 Nx={units/4}
xq5d outp ap tail gnd npn13G2 Nx={units/4}
xq6a outn an tail gnd npn13G2 Nx={units/4}
xq6b outn an tail gnd npn13G2 Nx={units/4}
xq6c outn an tail gnd npn13G2 Nx={units/4}
xq6d outn an tail gnd npn13G2 Nx={units/4}

* tail of dac units, 4 for io and 8 for 2 io; l=2u so every tail follows idac at its own drain level
xmt tail vtail gnd gnd sg13_hv_nmos w={units*40u} l=2u ng={2*units} as={units*6.8p} ad={units*6.8p} ps={units*42.8u} pd={units*42.8u}

* output loads, each carries units/2 times idac; l=1u for gm r_out near 200; loads below 1 narrows them
* (with the cmfb's diode) where their drain capacitance would load the node
xmlp outp vcmfb vcc vcc sg13_hv_pmos w={units*loads*20u} l=1u ng={units*loads} as={units*loads*6.8p} ad={units*loads*6.8p} ps={units*loads*21.4u} pd={units*loads*21.4u}
xmln outn vcmfb vcc vcc sg13_hv_pmos w={units*loads*20u} l=1u ng={units*loads} as={units*loads*6.8p} ad={units*loads*6.8p} ps={units*loads*21.4u} pd={units*loads*21.4u}

.nodeset v(tail)={vdd-1.6} v(outp)={vdd-0.8} v(outn)={vdd-0.8} v(vcmfb)={vdd-1.2}
.ends gain_cell
