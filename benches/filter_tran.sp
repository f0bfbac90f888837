Cavel filter transient with the clocked sampler
.include $ROOT/spice/voorman.sp
.include $ROOT/spice/gin.sp
.include $ROOT/spice/voorman_sense.sp
.include $ROOT/spice/voorman_return.sp
.include $ROOT/spice/gyrator.sp
.include $ROOT/spice/cavel_core.sp
.include $ROOT/spice/cavel.sp
.include $ROOT/benches/sampler.sp
.param code=34 range_hi=1 amp1=0.1 f1=100e6 amp2=0 f2=2e9
.include $ROOT/benches/code_pins.inc
.include $ROOT/benches/filter_instance.inc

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
op
* ladder common mode against the reference, checked by the bench scripts
let cm_v1 = (v(xdut.v1p)+v(xdut.v1n))/2 - v(xdut.xcore.vcm)
let cm_i2 = (v(xdut.i2p)+v(xdut.i2n))/2 - v(xdut.xcore.vcm)
let cm_v3 = (v(xdut.v3p)+v(xdut.v3n))/2 - v(xdut.xcore.vcm)
let cm_i4 = (v(xdut.i4p)+v(xdut.i4n))/2 - v(xdut.xcore.vcm)
let cm_v5 = (v(xdut.v5p)+v(xdut.v5n))/2 - v(xdut.xcore.vcm)
echo "ladder_cm_offsets = $&cm_v1 $&cm_i2 $&cm_v3 $&cm_i4 $&cm_v5"
* differential dc at every ladder node and the output, checked by the bench scripts
let dm_v1 = v(xdut.v1p)-v(xdut.v1n)
let dm_i2 = v(xdut.i2p)-v(xdut.i2n)
let dm_v3 = v(xdut.v3p)-v(xdut.v3n)
let dm_i4 = v(xdut.i4p)-v(xdut.i4n)
let dm_v5 = v(xdut.v5p)-v(xdut.v5n)
let dm_out = v(outp)-v(outn)
echo "ladder_dm_offsets = $&dm_v1 $&dm_i2 $&dm_v3 $&dm_i4 $&dm_v5 $&dm_out"
tran 5p 70n 0 5p
let out = v(outp)-v(outn)
wrdata filter_tran.txt out
.endc
.end
