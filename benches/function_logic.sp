Cavel filter transient with the control logic on its code pins and the clocked sampler
.include $ROOT/spice/voorman.sp
.include $ROOT/spice/gin.sp
.include $ROOT/spice/voorman_sense.sp
.include $ROOT/spice/voorman_return.sp
.include $ROOT/spice/gyrator.sp
.include $ROOT/spice/cavel_core.sp
.include $ROOT/spice/cavel.sp
.include $ROOT/benches/sampler.sp
.param start_code=42 start_range=1 amp1=0.1 f1=100e6 amp2=0 f2=2e9
.include $ROOT/benches/filter_instance.inc

* supplies
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}

* configuration bus from power-up, reset released, no load
abus [clk_bus rst_n load data6 data5 data4 data3 data2 data1 data0] bus
.model bus d_source input_file="$ROOT/benches/logic_bus.txt"

* tune_ctrl in icarus, compiled by the bench into the run folder; one input and one output vector,
* most significant bit first
alogic [clk_bus rst_n load data6 data5 data4 data3 data2 data1 data0] [q5 q4 q3 q2 q1 q0 qrange] logic
.model logic d_cosim simulation="ivlng" sim_args=["tune_ctrl.vvp"] delay=1p

* output drivers at vddd levels with 50 ps edges, then 1 kohm into the pins
abridge [q5 q4 q3 q2 q1 q0 qrange] [b5 b4 b3 b2 b1 b0 brh] driver
.model driver dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=50p t_fall=50p
r0 b0 c0 1k
r1 b1 c1 1k
r2 b2 c2 1k
r3 b3 c3 1k
r4 b4 c4 1k
r5 b5 c5 1k
rrh brh rh 1k

* icarus runs nothing during the operating point, and the logic drives its reset code from the first clock
* edge at 0.2 ns; the pins are held at the start code's levels for the operating point only
.ic v(c0)={vddd*(floor(start_code/1)-2*floor(start_code/2))} v(c1)={vddd*(floor(start_code/2)-2*floor(start_code/4))}
+ v(c2)={vddd*(floor(start_code/4)-2*floor(start_code/8))} v(c3)={vddd*(floor(start_code/8)-2*floor(start_code/16))}
+ v(c4)={vddd*(floor(start_code/16)-2*floor(start_code/32))} v(c5)={vddd*(floor(start_code/32)-2*floor(start_code/64))}
+ v(rh)={vddd*start_range}

* 100 ohm differential source, two tones
vip src_p 0 dc {vdd-0.3} sin({vdd-0.3} {amp1/2} {f1} 0 0 0)
vip2 src_p2 src_p dc 0 sin(0 {amp2/2} {f2} 0 0 0)
vin src_n 0 dc {vdd-0.3} sin({vdd-0.3} {-amp1/2} {f1} 0 0 0)
vin2 src_n2 src_n dc 0 sin(0 {-amp2/2} {f2} 0 0 0)
rsp src_p2 inp 50
rsn src_n2 inn 50

* sampler clock from vddd, 3.2 GHz through 50 ohm with 50 ps edges
vclk clkd 0 pulse({vddd} 0 0 50p 50p 106.25p 312.5p)
rclk clkd clk 50

.control
set num_threads=1
* the same time-step control as the decks without xspice devices, which would otherwise cut trtol to 1
set xtrtol=7
* one run only: a vvp simulation can't be started twice in one ngspice process
tran 5p 70n 0 5p

* ladder common mode against the reference at the operating point, checked by the bench scripts
let cm_v1 = (v(xdut.v1p)[0]+v(xdut.v1n)[0])/2 - v(xdut.xcore.vcm)[0]
let cm_i2 = (v(xdut.i2p)[0]+v(xdut.i2n)[0])/2 - v(xdut.xcore.vcm)[0]
let cm_v3 = (v(xdut.v3p)[0]+v(xdut.v3n)[0])/2 - v(xdut.xcore.vcm)[0]
let cm_i4 = (v(xdut.i4p)[0]+v(xdut.i4n)[0])/2 - v(xdut.xcore.vcm)[0]
let cm_v5 = (v(xdut.v5p)[0]+v(xdut.v5n)[0])/2 - v(xdut.xcore.vcm)[0]
echo "ladder_cm_offsets = $&cm_v1 $&cm_i2 $&cm_v3 $&cm_i4 $&cm_v5"
* differential dc at every ladder node and the output, checked by the bench scripts
let dm_v1 = v(xdut.v1p)[0]-v(xdut.v1n)[0]
let dm_i2 = v(xdut.i2p)[0]-v(xdut.i2n)[0]
let dm_v3 = v(xdut.v3p)[0]-v(xdut.v3n)[0]
let dm_i4 = v(xdut.i4p)[0]-v(xdut.i4n)[0]
let dm_v5 = v(xdut.v5p)[0]-v(xdut.v5n)[0]
let dm_out = v(outp)[0]-v(outn)[0]
echo "ladder_dm_offsets = $&dm_v1 $&dm_i2 $&dm_v3 $&dm_i4 $&dm_v5 $&dm_out"

* pin levels driven by the logic, from 1 ns to the end
meas tran code0_min min v(c0) from=1n
meas tran code0_max max v(c0) from=1n
meas tran code1_min min v(c1) from=1n
meas tran code1_max max v(c1) from=1n
meas tran code2_min min v(c2) from=1n
meas tran code2_max max v(c2) from=1n
meas tran code3_min min v(c3) from=1n
meas tran code3_max max v(c3) from=1n
meas tran code4_min min v(c4) from=1n
meas tran code4_max max v(c4) from=1n
meas tran code5_min min v(c5) from=1n
meas tran code5_max max v(c5) from=1n
meas tran range_min min v(rh) from=1n
meas tran range_max max v(rh) from=1n

let out = v(outp)-v(outn)
wrdata filter_tran.txt out
.endc
.end
