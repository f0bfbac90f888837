output buffer from the last ladder node into the sampler: flatness, output common mode and vce

.include $ROOT/benches/sampler.sp

vcc vcc 0 {vdd}
vdig vddd 0 {vddd}

* bias stand-in for the tuning block, 50 ua through rsil
vbias bias 0 3.0
xrbias bias vbn 0 rsil w=0.5u l=2840u
xmbias vbn vbn 0 0 sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmbiasn vbp vbn 0 0 sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmbiasp vbp vbp vcc vcc sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ladder node v5: 1/gm of 900 ohm and 0.57 pf a side at vcc - 0.8 v
vsp srcp 0 dc {vdd-0.8} ac 0.5
vsn srcn 0 dc {vdd-0.8} ac 0.5 180
rsp srcp inp 900
rsn srcn inn 900
csp inp 0 0.57p
csn inn 0 0.57p

xdut inp inn outp outn vbn vbp vcc 0 output_buffer

* sampler held in track
xload outp outn vddd 0 sampler

.control
set num_threads=1

op
let outcm = (v(outp)+v(outn))/2
let vce1 = max(v(xdut.col1p)-v(xdut.firstp), v(xdut.col1n)-v(xdut.firstn))
let vce2 = max(v(xdut.col2p)-v(outp), v(xdut.col2n)-v(outn))
let vcemax = max(vce1, vce2)
let shift = (v(xdut.firstp)-v(xdut.shiftp)+v(xdut.firstn)-v(xdut.shiftn))/2
let drive = v(vcc)-v(xdut.servo)
echo "outcm_v = $&outcm"
echo "vce_max_v = $&vcemax"
echo "shift_v = $&shift"
echo "servo_drive_v = $&drive"

* gain from the buffer input pins, so the source pole stays out of the figure
ac dec 100 10meg 4g
let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac g10 find gain at=10meg
meas ac g500 find gain at=500meg
meas ac g2g find gain at=2g
meas ac gmax max gain from=10meg to=2g
meas ac gmin min gain from=10meg to=2g
let flat = max(gmax-g10, g10-gmin)
let dev500 = g500-g10
let dev2g = g2g-g10
echo "gain_db = $&g10"
echo "flat_db = $&flat"
echo "dev_500m_db = $&dev500"
echo "dev_2g_db = $&dev2g"

* input capacitance a side, from the current the buffer takes at 1 ghz
let iin = (v(srcp)-v(inp))/900 - v(inp)*j(2*pi*frequency*0.57e-12)
let cin = imag(iin/v(inp))/(2*pi*frequency)*1e15
meas ac cinff find cin at=1g
echo "cin_ff = $&cinff"
.endc

.end
