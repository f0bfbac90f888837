.subckt cmfb outp outn mid vcm vcmfb vtail vcc gnd units=1

* resistive sense, 400k a side keeps the node loss small
xrsp outp mid gnd rhigh w=0.5u l=136u
xrsn outn mid gnd rhigh w=0.5u l=136u

* feed-forward across the sense; without it the sense and the pair's gate capacitance put a pole near 60 mhz
xcfp outp mid cap_cmim w=5.8u l=5.8u
xcfn outn mid cap_cmim w=5.8u l=5.8u

* error pair; mos gates draw no current from the sense, and the long channel keeps the loop gain down
xma vcc mid tcm gnd sg13_hv_nmos w={units*6u} l=2u ng={units} as={units*1.4p} ad={units*1.4p} ps={units*8u} pd={units*8u}
xmb vcmfb vcm tcm gnd sg13_hv_nmos w={units*6u} l=2u ng={units} as={units*1.4p} ad={units*1.4p} ps={units*8u} pd={units*8u}

* tail of dac units, a quarter of the gain-cell tail so the loads follow the code
xmt tcm vtail gnd gnd sg13_hv_nmos w={units*40u} l=2u ng={2*units} as={units*6.8p} ad={units*6.8p} ps={units*42.8u} pd={units*42.8u}

* load reference diode, a quarter of each output load
xmd vcmfb vcmfb vcc vcc sg13_hv_pmos w={units*20u} l=1u ng={units} as={units*6.8p} ad={units*6.8p} ps={units*21.4u} pd={units*21.4u}

.nodeset v(tcm)={vdd-1.95} v(mid)={vdd-0.8} v(vcmfb)={vdd-1.2}
.ends cmfb
