Voorman cells alone: gm, sense-cell gm, output conductance and excess phase
.include $ROOT/spice/voorman.sp
.include $ROOT/spice/voorman_sense.sp
.include $ROOT/spice/voorman_return.sp

* bias from the tuning block at the reset code (42), high range
.param code=42 range_hi=1
.include $ROOT/benches/code_pins.inc
xtune c0 c1 c2 c3 c4 c5 rh bank vbn vbp vtail vcm refloop refloop vcc vddd 0 tuning

* outputs held at the ladder level through ammeters
vhold hold 0 {vdd-0.8}

* plain cell
vap ap 0 dc {vdd-0.8} ac 0.5
van an 0 dc {vdd-0.8} ac -0.5
xplain ap an opp opn opp opn vbn vbp vtail vcm vcc 0 voorman
vopp opp hold 0
vopn opn hold 0

* sense cell with only its a input driven
vsp sp 0 dc {vdd-0.8} ac 0.5
vsn sn 0 dc {vdd-0.8} ac -0.5
vbq bq 0 {vdd-0.8}
xsense sp sn bq bq osp osn osp osn vbn vbp vtail vcm vcc 0 voorman_sense
vosp osp hold 0
vosn osn hold 0

* return cell with its input driven, both outputs held; each output pair is at twice the cell gm
vrp rp 0 dc {vdd-0.8} ac 0.5
vrn rn 0 dc {vdd-0.8} ac -0.5
xreturn rp rn o1p o1n o2p o2n o1p o1n o2p o2n vbn vbp vtail vcm vcc 0 voorman_return
vo1p o1p hold 0
vo1n o1n hold 0
vo2p o2p hold 0
vo2n o2n hold 0

* output conductance: inputs quiet, outputs driven
vqp qp 0 {vdd-0.8}
xquiet qp qp oqp oqn oqp oqn vbn vbp vtail vcm vcc 0 voorman
voqp oqp hold dc 0 ac 0.5
voqn oqn hold dc 0 ac -0.5

.control
set num_threads=1
op
ac dec 50 1e6 1e10
let gm = (i(vopp)-i(vopn))/2
let gm_sense = (i(vosp)-i(vosn))/2
let gout = (i(voqn)-i(voqp))/2
let gm_return = (i(vo1p)-i(vo1n))/4
let gm_mag = mag(gm)
let gm_deg = 180/pi*cph(gm)
let gs_mag = mag(gm_sense)
let go_re = real(gout)
let gr_mag = mag(gm_return)
let gr_deg = 180/pi*cph(gm_return)
let gs_deg = 180/pi*cph(gm_sense)
* read at 100 mhz, above the 5 ns thermal time constant of the hbt
meas ac gm_si find gm_mag at=100e6
meas ac gm_sense_si find gs_mag at=100e6
meas ac gm_return_si find gr_mag at=100e6
meas ac gout_si find go_re at=100e6
meas ac phase_1g find gm_deg at=1e9
meas ac phase_16g find gm_deg at=1.6e9
meas ac sense_phase_1g find gs_deg at=1e9
meas ac return_phase_1g find gr_deg at=1e9
let gm_ms = gm_si*1e3
let gm_sense_ms = gm_sense_si*1e3
let gout_us = gout_si*1e6
let sense_error_pct = 100*(gm_sense_ms/gm_ms - 1)
let return_error_pct = 100*(gm_return_si/gm_si - 1)
let sense_excess_1g_deg = sense_phase_1g
let return_excess_1g_deg = return_phase_1g
let gm_rout = gm_ms*1e3/gout_us
let excess_1g_deg = phase_1g
let excess_16g_deg = phase_16g
echo "gm_ms = $&gm_ms"
echo "gm_sense_ms = $&gm_sense_ms"
echo "sense_error_pct = $&sense_error_pct"
echo "return_error_pct = $&return_error_pct"
echo "gout_us = $&gout_us"
echo "gm_rout = $&gm_rout"
echo "excess_1g_deg = $&excess_1g_deg"
echo "excess_16g_deg = $&excess_16g_deg"
echo "sense_excess_1g_deg = $&sense_excess_1g_deg"
echo "return_excess_1g_deg = $&return_excess_1g_deg"

* gyrator cells again at the codes that set 1 ghz at fast (35) and slow (47) in the selectivity bench,
* so the phase rows hold wherever a corner and temperature put the 1 ghz code
alterparam code=35
reset
op
destroy
ac lin 3 0.999e9 1.001e9
let gs_deg = 180/pi*cph((i(vosp)-i(vosn))/2)
let gr_deg = 180/pi*cph((i(vo1p)-i(vo1n))/4)
meas ac sense_phase_c35 find gs_deg at=1e9
meas ac return_phase_c35 find gr_deg at=1e9
echo "sense_excess_c35_deg = $&sense_phase_c35"
echo "return_excess_c35_deg = $&return_phase_c35"
alterparam code=47
reset
op
destroy
ac lin 3 0.999e9 1.001e9
let gs_deg = 180/pi*cph((i(vosp)-i(vosn))/2)
let gr_deg = 180/pi*cph((i(vo1p)-i(vo1n))/4)
meas ac sense_phase_c47 find gs_deg at=1e9
meas ac return_phase_c47 find gr_deg at=1e9
echo "sense_excess_c47_deg = $&sense_phase_c47"
echo "return_excess_c47_deg = $&return_phase_c47"

.endc
.end
