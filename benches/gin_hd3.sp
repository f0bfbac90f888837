Input cell at its full swing: input buffer and Gin, 100 MHz at 400 mVpp differential, input at vcc - 0.3 V and vcc - 0.4 V
.include $ROOT/spice/gin.sp
.param incm=0.3

* bias from the tuning block at the reset code (42), high range
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
rb1 vddd c1 1k
rb3 vddd c3 1k
rb5 vddd c5 1k
xtune 0 c1 0 c3 0 c5 vddd bank vbn vbp vtail vcm refloop refloop vcc vddd 0 tuning

* 100 ohm differential source at the mixer's common mode, twice the 200 mVpp output swing
vip sp 0 dc {vdd-incm} sin({vdd-incm} 0.1 100e6 0 0 0)
vin sn 0 dc {vdd-incm} sin({vdd-incm} -0.1 100e6 0 0 0)
rsp sp inp 50
rsn sn inn 50
xbuf inp inn bp bn vbn vcc 0 input_buffer

* input cell into a held ladder level through ammeters
xgin bp bn op on op on vbn vbp vtail vcm vcc 0 gin
vhold hold 0 {vdd-0.8}
vop op hold 0
von on hold 0

.control
set num_threads=1
* mixer common mode, then its lowest level
op
destroy
tran 5p 50n 0 5p
let iout = i(von)-i(vop)
let below = v(vcc)-(v(inp)+v(inn))/2
meas tran in_cm_below_vcc_v avg below from=10n to=50n
wrdata gin_hd3.txt iout
alterparam incm=0.4
reset
op
destroy
tran 5p 50n 0 5p
let iout = i(von)-i(vop)
let below = v(vcc)-(v(inp)+v(inn))/2
meas tran in_cm_low_below_vcc_v avg below from=10n to=50n
wrdata gin_hd3_low_cm.txt iout
.endc
.end
