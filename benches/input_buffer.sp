input buffer loaded by gin itself: gm flatness through the buffer, output common mode and follower vce
.include $ROOT/spice/gin.sp

* bias from the tuning block at the reset code (42), high range
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
rb1 vddd c1 1k
rb3 vddd c3 1k
rb5 vddd c5 1k
xtune 0 c1 0 c3 0 c5 vddd bank vbn vbp vtail vcm refloop refloop vcc vddd 0 tuning

* 100 ohm differential source at vcc - 0.3 v, 50 ps edges
vsp srcp 0 dc {vdd-0.3} ac 0.5 pulse({vdd-0.5} {vdd-0.3} 0.5n 50p 50p 1n 2.1n)
vsn srcn 0 dc {vdd-0.3} ac 0.5 180 pulse({vdd-0.3} {vdd-0.5} 0.5n 50p 50p 1n 2.1n)
rsp srcp inp 50
rsn srcn inn 50

xdut inp inn outp outn vbn vcc 0 input_buffer

* gin closes the buffer's followers into its quad; its outputs go into a held ladder level through ammeters
xgin outp outn op on op on vbn vbp vtail vcm vcc 0 gin
vhold hold 0 {vdd-0.8}
vop op hold 0
von on hold 0

.control
set num_threads=1

op
let outcm = (v(outp)+v(outn))/2
let shift = v(vcc)-outcm
echo "outcm_v = $&outcm"
echo "outcm_below_vcc_v = $&shift"

* buffer output node (the quad's follower emitters) from the source, and gm of the buffer and gin together
ac dec 50 10meg 100g
let gain = db(v(outp)-v(outn))
meas ac g10 find gain at=10meg
let target = g10 - 1
meas ac f1db when gain=$&target fall=1
let bw = f1db/1e9
echo "bw_ghz = $&bw"
let gm = db(i(von)-i(vop))
meas ac gm10 find gm at=10meg
meas ac gmmax max gm from=10meg to=2g
meas ac gmmin min gm from=10meg to=2g
let gm_ms = 1e3*10^(gm10/20)
let peak = gmmax - gm10
let droop = gm10 - gmmin
echo "gm_ms = $&gm_ms"
echo "gm_peak_2g_db = $&peak"
echo "gm_droop_2g_db = $&droop"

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
