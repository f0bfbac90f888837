VBIC self-heating defect: one npn13G2 with self-heating on and one with it off, ac gain against dc slope

* base held at 0.87 v, one source for both bases
vb b 0 dc 0.87 ac 1
vcc vcc 0 dc 2.5

* self-heating on, the kit default
rc1 vcc c1 1k
xq1 c1 b 0 0 npn13G2 Nx=1

* self-heating off
rc0 vcc c0 1k
xq0 c0 b 0 0 npn13G2 Nx=1 selft=0

.control
set num_threads=1
* the 0.1 mv step moves the thermal node 11 mk, and reltol=1e-4 of its 17 k rise is 1.7 mk (it read -16.61, +102.5)
option reltol=1e-8 vntol=1e-12

* small-signal gain at 1 hz
ac lin 1 1 1
let ac_gain_selft1 = real(v(c1)/v(b))
let ac_thermal_selft1 = real(v(xq1.t)/v(b))
let ac_gain_selft0 = real(v(c0)/v(b))
let ac_thermal_selft0 = real(v(xq0.t)/v(b))
echo "ac_gain_selft1 = $&ac_gain_selft1"
echo "ac_thermal_selft1 = $&ac_thermal_selft1"
echo "ac_gain_selft0 = $&ac_gain_selft0"
echo "ac_thermal_selft0 = $&ac_thermal_selft0"

* dc slope from two operating points 0.1 mv apart
dc vb 0.87 0.8701 0.0001
let last = length(v(b)) - 1
let step = v(b)[last] - v(b)[0]
let dc_slope_selft1 = (v(c1)[last] - v(c1)[0])/step
let dc_thermal_selft1 = (v(xq1.t)[last] - v(xq1.t)[0])/step
let dc_slope_selft0 = (v(c0)[last] - v(c0)[0])/step
let dc_thermal_selft0 = (v(xq0.t)[last] - v(xq0.t)[0])/step
echo "dc_slope_selft1 = $&dc_slope_selft1"
echo "dc_thermal_selft1 = $&dc_thermal_selft1"
echo "dc_slope_selft0 = $&dc_slope_selft0"
echo "dc_thermal_selft0 = $&dc_thermal_selft0"
.endc
.end
