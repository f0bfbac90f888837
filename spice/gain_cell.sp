.subckt gain_cell ap an outp outn tail vtail vcmfb vcc gnd units=4

* diode pair, takes ii plus and minus the signal from the v-i stage
xqdp vcc vcc ap gnd npn13G2 Nx=4
xqdn vcc vcc an gnd npn13G2 Nx=4

* output pair, same density as the diodes; nx=4 keeps ro io/vt small at code 63
* self-heating is off here: the collector sits on a high-impedance ladder node, the thermal node
* diverges in the operating-point iteration, and the device heats by only about 1 k
xq5 outp ap tail gnd npn13G2 Nx=4 selft=0
xq6 outn an tail gnd npn13G2 Nx=4 selft=0

* tail of dac units, 4 for io and 8 for 2 io; l=2u so every tail follows idac at its own drain level
xmt tail vtail gnd gnd sg13_hv_nmos w={units*40u} l=2u ng={2*units} as={units*6.8p} ad={units*6.8p} ps={units*42.8u} pd={units*42.8u}

* output loads, each carries units/2 times idac; l=1u for gm r_out near 200
xmlp outp vcmfb vcc vcc sg13_hv_pmos w={units*20u} l=1u ng={units} as={units*6.8p} ad={units*6.8p} ps={units*21.4u} pd={units*21.4u}
xmln outn vcmfb vcc vcc sg13_hv_pmos w={units*20u} l=1u ng={units} as={units*6.8p} ad={units*6.8p} ps={units*21.4u} pd={units*21.4u}

.nodeset v(tail)={vdd-1.6} v(outp)={vdd-0.8} v(outn)={vdd-0.8} v(vcmfb)={vdd-1.2}
* thermal nodes start cold; without this the operating point diverges
.nodeset v(xqdp.t)=0 v(xqdn.t)=0
.ends gain_cell
