input buffer into the gin input: bandwidth, output common mode and follower vce

vcc vcc 0 {vdd}

* bias stand-in for the tuning block, 50 ua through rsil
vbias bias 0 3.0
xrbias bias vbn 0 rsil w=0.5u l=2840u
xmbias vbn vbn 0 0 sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* 100 ohm differential source at vcc - 0.3 v, 50 ps edges
vsp srcp 0 dc {vdd-0.3} ac 0.5 pulse({vdd-0.5} {vdd-0.3} 0.5n 50p 50p 1n 2.1n)
vsn srcn 0 dc {vdd-0.3} ac 0.5 180 pulse({vdd-0.3} {vdd-0.5} 0.5n 50p 50p 1n 2.1n)
rsp srcp inp 50
rsn srcn inn 50

xdut inp inn outp outn vbn vcc 0 input_buffer

* gin input stage, 150 ff and one npn13G2 base a side
cgp outp 0 150f
cgn outn 0 150f
xqgp vcc outp egp 0 npn13G2 Nx=1
xqgn vcc outn egn 0 npn13G2 Nx=1
igp egp 0 300u
ign egn 0 300u

.control
set num_threads=1

op
let outcm = (v(outp)+v(outn))/2
echo "outcm_v = $&outcm"

ac dec 50 10meg 100g
let gain = db(v(outp)-v(outn))
meas ac g10 find gain at=10meg
let target = g10 - 1
meas ac f1db when gain=$&target fall=1
meas ac gpeak max gain from=10meg to=100g
let bw = f1db/1e9
meas ac g2g find gain at=2g
let peak = gpeak - g10
let droop = g10 - g2g
echo "gain_db = $&g10"
echo "bw_ghz = $&bw"
echo "peak_db = $&peak"
echo "droop_2g_db = $&droop"

* the tran low level is vcc - 0.5 v, the lowest input common mode less the signal peak
tran 2p 3n
let vcep = v(xdut.colp)-v(outp)
let vcen = v(xdut.coln)-v(outn)
meas tran vcemaxp max vcep
meas tran vcemaxn max vcen
let vcemax = max(vcemaxp, vcemaxn)
echo "vce_max_v = $&vcemax"
.endc

.end
