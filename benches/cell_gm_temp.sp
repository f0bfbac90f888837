Plain Voorman cell gm at codes 0 and 63, high range, at -40 C and 85 C
.include $ROOT/spice/voorman.sp

vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
.param code=0
vc0 c0 0 {vddd*(floor(code/1)%2)}
vc1 c1 0 {vddd*(floor(code/2)%2)}
vc2 c2 0 {vddd*(floor(code/4)%2)}
vc3 c3 0 {vddd*(floor(code/8)%2)}
vc4 c4 0 {vddd*(floor(code/16)%2)}
vc5 c5 0 {vddd*(floor(code/32)%2)}
xtune c0 c1 c2 c3 c4 c5 vddd bank vbn vbp vtail vcm refloop refloop vcc vddd 0 tuning

* outputs held at the ladder level through ammeters
vhold hold 0 {vdd-0.8}
vap ap 0 dc {vdd-0.8} ac 0.5
van an 0 dc {vdd-0.8} ac -0.5
xplain ap an opp opn opp opn vbn vbp vtail vcm vcc 0 voorman
vopp opp hold 0
vopn opn hold 0

.control
set num_threads=1

* code 0 and code 63 at each temperature, read at 100 mhz; reset restores the corner's temperature,
* so the temperature is set again after each one
option temp=-40
op
destroy
ac lin 1 100e6 100e6
let gm = 1e3*mag((i(vopp)-i(vopn))/2)
alterparam code=63
reset
option temp=-40
op
destroy
ac lin 1 100e6 100e6
let gm = 1e3*mag((i(vopp)-i(vopn))/2)
option temp=85
op
destroy
ac lin 1 100e6 100e6
let gm = 1e3*mag((i(vopp)-i(vopn))/2)
alterparam code=0
reset
option temp=85
op
destroy
ac lin 1 100e6 100e6
let gm = 1e3*mag((i(vopp)-i(vopn))/2)
let gm0_cold_ms = ac1.gm
let gm63_cold_ms = ac2.gm
let gm63_hot_ms = ac3.gm
let gm0_hot_ms = ac4.gm
let span_cold = gm63_cold_ms/gm0_cold_ms
let span_hot = gm63_hot_ms/gm0_hot_ms
let gm63_drift_pct = 100*(gm63_hot_ms/gm63_cold_ms - 1)
let gm0_drift_pct = 100*(gm0_hot_ms/gm0_cold_ms - 1)
echo "gm0_cold_ms = $&gm0_cold_ms"
echo "gm63_cold_ms = $&gm63_cold_ms"
echo "gm0_hot_ms = $&gm0_hot_ms"
echo "gm63_hot_ms = $&gm63_hot_ms"
echo "span_cold = $&span_cold"
echo "span_hot = $&span_hot"
echo "gm0_drift_pct = $&gm0_drift_pct"
echo "gm63_drift_pct = $&gm63_drift_pct"
.endc
.end
