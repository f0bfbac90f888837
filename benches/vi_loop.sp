Voorman local loop, double injection in the cross connection of the input quad
.include $ROOT/spice/voorman.sp
.param incm=0.8 vac=1 iac=0

* bias from the tuning block at code 34, high range
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
rb1 vddd c1 1k
rb5 vddd c5 1k
xtune 0 c1 0 0 0 c5 vddd bank vbn vbp vtail vcm refloop refloop vcc vddd 0 tuning

* cell under test at its input common mode, outputs on a ladder-like node
vip inp 0 {vdd-incm}
vin inn 0 {vdd-incm}
xvi inp inn ap an xa ya xb xb ep en vbn vcc 0 vi_stage incm={incm}
xgc ap an outp outn tail vtail vcmfb vcc 0 gain_cell units=4
xcm outp outn mid vcm vcmfb vtail vcc 0 cmfb units=1
xw ap an ep en tail outp outn mid vcmfb 0 voorman_wires
cop outp 0 0.5p
con outn 0 0.5p

* loop break: the cross device's collector drives, the follower emitter node is driven
vsx xa j dc 0 ac {vac}
vsy j ya dc 0
iinj 0 j dc 0 ac {iac}

.control
set num_threads=1
set wr_singlescale
op
ac dec 20 1e5 1e12
let tv = -v(xa)/v(ya)
alter vsx acmag=0
alter iinj acmag=1
ac dec 20 1e5 1e12
let ti = -i(vsx)/i(vsy)
let tv = ac1.tv
wrdata vi_loop.txt tv ti
.endc
.end
