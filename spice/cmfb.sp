.subckt cmfb outp outn mid vcm vcmfb vtail vcc gnd units=1 loads=1 ff=5.8u

* resistive sense, 400k a side keeps the node loss small
xrsp outp mid gnd rhigh w=0.5u l=136u
xrsn outn mid gnd rhigh w=0.5u l=136u

* feed-forward across the sense; without it the sense and the pair's gate capacitance put a pole near 60 mhz
xcfp outp mid cap_cmim w={ff} l={ff}
xcfn outn mid cap_cmim w={ff} l={ff}

* error pair; mos gates draw no current from the sense, and the long channel keeps the loop gain down
* two 6 um fingers a unit keep the tail drain above saturation at slow, code 63
xma vcc mid tcm gnd sg13_hv_nmos w={units*12u} l=2u ng={2*units} as={units*2.8p} ad={units*2.8p} ps={units*16u} pd={units*16u}
xmb vcmfb vcm tcm gnd sg13_hv_nmos w={units*12u} l=2u ng={2*units} as={units*2.8p} ad={units*2.8p} ps={units*16u} pd={units*16u}

* tail of two dac units a unit of cell, half the gain-cell tail so the loads follow the code
xmt tcm vtail gnd gnd sg13_hv_nmos w={units*80u} l=2u ng={4*units} as={units*13.6p} ad={units*13.6p} ps={units*85.6u} pd={units*85.6u}

* load reference diode, half of each output load; at a quarter its gm put a pole near 45 mhz
* on the load gates at code 0, which left the common-mode loop 42 deg
xmd vcmfb vcmfb vcc vcc sg13_hv_pmos w={units*loads*40u} l=1u ng={2*units*loads} as={units*loads*13.6p} ad={units*loads*13.6p} ps={units*loads*42.8u} pd={units*loads*42.8u}

.nodeset v(tcm)={vdd-1.95} v(mid)={vdd-0.8} v(vcmfb)={vdd-1.2}
.ends cmfb
