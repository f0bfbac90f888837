Model parameters: plain, sense and return cells, termination and output buffer at one code
.include $ROOT/spice/voorman.sp
.include $ROOT/spice/gin.sp
.include $ROOT/spice/voorman_sense.sp
.include $ROOT/spice/voorman_return.sp
.include $ROOT/spice/gyrator.sp
.include $ROOT/benches/sampler.sp
.param code=42 range_hi=1
.include $ROOT/benches/code_pins.inc

* bias from the tuning block
xtune c0 c1 c2 c3 c4 c5 rh bank vbn vbp vtail vcm refloop refloop vcc vddd 0 tuning

* outputs held at the ladder level through ammeters
vhold hold 0 {vdd-0.8}

* plain cell driven at its input: gm, and the input admittance of one v-i stage
vap ap 0 dc {vdd-0.8} ac 0.5
van an 0 dc {vdd-0.8} ac -0.5
xplain ap an opp opn opp opn vbn vbp vtail vcm vcc 0 voorman
vopp opp hold 0
vopn opn hold 0

* plain cell with quiet inputs, driven at its output
vqp qp 0 {vdd-0.8}
xquiet qp qp oqp oqn oqp oqn vbn vbp vtail vcm vcc 0 voorman
voqp oqp hold dc 0 ac 0.5
voqn oqn hold dc 0 ac -0.5

* input cell behind the input buffer, quiet input at the mixer's common mode, driven at its output
vgq gq 0 {vdd-0.3}
xgbuf gq gq gbp gbn vbn vcc 0 input_buffer
xgin gbp gbn ogp ogn ogp ogn vbn vbp vtail vcm vcc 0 gin
vogp ogp hold dc 0 ac 0.5
vogn ogn hold dc 0 ac -0.5

* termination as gt1 and gt5 sit in the ladder, output crossed onto its input
vtp tp 0 dc {vdd-0.8} ac 0.5
vtn tn 0 dc {vdd-0.8} ac -0.5
xterm tp tn tn tp tn tp vbn vbp vtail vcm vcc 0 voorman

* sense cell with quiet inputs, driven at its output
vsq sq 0 {vdd-0.8}
xsense sq sq sq sq osp osn osp osn vbn vbp vtail vcm vcc 0 voorman_sense
vosp osp hold dc 0 ac 0.5
vosn osn hold dc 0 ac -0.5

* return cell with a quiet input, driven at its first output pair, the second held
vrq rq 0 {vdd-0.8}
xreturn rq rq o1p o1n o2p o2n o1p o1n o2p o2n vbn vbp vtail vcm vcc 0 voorman_return
vo1p o1p hold dc 0 ac 0.5
vo1n o1n hold dc 0 ac -0.5
vo2p o2p hold 0
vo2n o2n hold 0

* the gyrator as the ladder holds it (its extraction where the configuration lists its layout), sense pins
* on their nodes; one copy driven at each of its ports a, b and i, the other ports held
vga1p ga1p 0 dc {vdd-0.8} ac 0.5
vga1n ga1n 0 dc {vdd-0.8} ac -0.5
vga2p ga2p hold 0
vga2n ga2n hold 0
vga3p ga3p hold 0
vga3n ga3n hold 0
xga ga1p ga1n ga2p ga2n ga3p ga3n ga1p ga1n ga2p ga2n ga3p ga3n vbn vbp vtail vcm vcc 0 gyrator
vgb1p gb1p hold 0
vgb1n gb1n hold 0
vgb2p gb2p 0 dc {vdd-0.8} ac 0.5
vgb2n gb2n 0 dc {vdd-0.8} ac -0.5
vgb3p gb3p hold 0
vgb3n gb3n hold 0
xgb gb1p gb1n gb2p gb2n gb3p gb3n gb1p gb1n gb2p gb2n gb3p gb3n vbn vbp vtail vcm vcc 0 gyrator
vgi1p gi1p hold 0
vgi1n gi1n hold 0
vgi2p gi2p hold 0
vgi2n gi2n hold 0
vgi3p gi3p 0 dc {vdd-0.8} ac 0.5
vgi3n gi3n 0 dc {vdd-0.8} ac -0.5
xgi gi1p gi1n gi2p gi2n gi3p gi3n gi1p gi1n gi2p gi2n gi3p gi3n vbn vbp vtail vcm vcc 0 gyrator

* output buffer driven at its input, sampler held in track
vbp5 bp5 0 dc {vdd-0.8} ac 0.5
vbn5 bn5 0 dc {vdd-0.8} ac -0.5
xobuf bp5 bn5 bop bon vbn vbp vcc 0 output_buffer
xload bop bon vddd 0 sampler

* dc transfer of a plain cell, differential input swept about the ladder level
vdiff diff 0 0
vdcm dcm 0 {vdd-0.8}
edp dp dcm diff 0 0.5
edn dn dcm diff 0 -0.5
xdc dp dn odp odn odp odn vbn vbp vtail vcm vcc 0 voorman
vodp odp hold 0
vodn odn hold 0

.control
set num_threads=1
op
ac dec 10 1e7 1e10
let w = 2*pi*frequency
let gm = (i(vopp)-i(vopn))/2
let yin = (i(van)-i(vap))/2
let yout = (i(voqn)-i(voqp))/2
let ygin = (i(vogn)-i(vogp))/2
let yterm = (i(vtn)-i(vtp))/2
let ysense = (i(vosn)-i(vosp))/2
let yreturn = (i(vo1n)-i(vo1p))/2
let ybuf = (i(vbn5)-i(vbp5))/2
let ygaa = (i(vga1n)-i(vga1p))/2
let ygbb = (i(vgb2n)-i(vgb2p))/2
let ygii = (i(vgi3n)-i(vgi3p))/2
let ygab = (i(vga2n)-i(vga2p))/2
let ygba = (i(vgb1n)-i(vgb1p))/2
* a differential admittance y is half a side's, so each side holds 2 imag(y)/w
let gm_mag = mag(gm)
let gin_re = real(yin)
let cin_side = 2*imag(yin)/w
let go_re = real(yout)
let cout_side = 2*imag(yout)/w
let gin_out_re = real(ygin)
let cgin_side = 2*imag(ygin)/w
let gterm_re = real(yterm)
let cterm_side = 2*imag(yterm)/w
let gsense_re = real(ysense)
let csense_side = 2*imag(ysense)/w
let greturn_re = real(yreturn)
let creturn_side = 2*imag(yreturn)/w
let cbuf_side = 2*imag(ybuf)/w
* gyrator ports: each port's own capacitance and the floating capacitance from a to b (read both ways)
let cga_side = 2*imag(ygaa)/w
let cgb_side = 2*imag(ygbb)/w
let cgi_side = 2*imag(ygii)/w
let cgab_side = -imag(ygab+ygba)/w
* conductances and gm at 100 mhz, above the hbt thermal time constant; capacitances at 1 ghz
meas ac gm_s find gm_mag at=100e6
meas ac gm_1g_s find gm_mag at=1e9
meas ac gi_s find gin_re at=100e6
meas ac go_s find go_re at=100e6
meas ac go_1g_s find go_re at=1e9
meas ac go_in_s find gin_out_re at=100e6
meas ac gterm_s find gterm_re at=100e6
meas ac go_sense_s find gsense_re at=100e6
meas ac go_return_s find greturn_re at=100e6
meas ac cin_f find cin_side at=1e9
meas ac cout_f find cout_side at=1e9
meas ac cgin_f find cgin_side at=1e9
meas ac cterm_f find cterm_side at=1e9
meas ac csense_f find csense_side at=1e9
meas ac creturn_f find creturn_side at=1e9
meas ac cbuf_f find cbuf_side at=1e9
meas ac cgyr_a_f find cga_side at=1e9
meas ac cgyr_b_f find cgb_side at=1e9
meas ac cgyr_i_f find cgi_side at=1e9
meas ac cgyr_ab_f find cgab_side at=1e9
dc vdiff -0.2 0.2 0.005
let idc = (i(vodp)-i(vodn))/2
wrdata model_dc.txt idc
.endc
.end
