Input cell cross loop, double injection between a cross collector and the buffer follower emitter it feeds
.include $ROOT/spice/gin.sp
.param incm=0.3 vac=1 iac=0

* bias from the tuning block at the reset code (42), high range
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
rb1 vddd c1 1k
rb3 vddd c3 1k
rb5 vddd c5 1k
xtune 0 c1 0 c3 0 c5 vddd bank vbn vbp vtail vcm refloop refloop vcc vddd 0 tuning

* 100 ohm source at the input common mode below vcc, signal quiet
vip sp 0 {vdd-incm}
vin sn 0 {vdd-incm}
rsp sp inp 50
rsn sn inn 50
xbuf inp inn bp bn vbn vcc 0 input_buffer

* gin from its blocks, as in spice/gin.sp, with the cross connection xa to bp opened; outputs on a
* ladder-like node
xvi bp bn ap an xa bn ep en vbn vcc 0 vi_input
xgc ap an outp outn tail vtail vcmfb vcc 0 gain_cell units=4
xcm outp outn mid vcm vcmfb vtail vcc 0 cmfb units=1
xw bp bn ap an ep en tail outp outn mid vcmfb 0 gin_wires
cop outp 0 0.5p
con outn 0 0.5p

* loop break: the cross device's collector drives, the follower emitter node is driven
vsx xa j dc 0 ac {vac}
vsy j bp dc 0
iinj 0 j dc 0 ac {iac}

.control
set num_threads=1
set wr_singlescale
op
ac dec 20 1e5 1e12
let tv = -v(xa)/v(bp)
alter vsx acmag=0
alter iinj acmag=1
ac dec 20 1e5 1e12
let ti = -i(vsx)/i(vsy)
let tv = ac1.tv
wrdata gin_loop.txt tv ti
.endc
.end
