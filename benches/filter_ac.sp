Cavel filter AC response with the sampler switch held on
.include $ROOT/spice/voorman.sp
.include $ROOT/spice/gin.sp
.include $ROOT/spice/voorman_sense.sp
.include $ROOT/spice/voorman_return.sp
.include $ROOT/spice/gyrator.sp
.include $ROOT/spice/cavel_core.sp
.include $ROOT/spice/cavel.sp
.include $ROOT/benches/sampler.sp
.param code=34 range_hi=1
.include $ROOT/benches/code_pins.inc
.include $ROOT/benches/filter_instance.inc

* 100 ohm differential source at the mixer's common mode
vip src_p 0 dc {vdd-0.3} ac 0.5
vin src_n 0 dc {vdd-0.3} ac -0.5
rsp src_p inp 50
rsn src_n inn 50
vclk clk 0 {vddd}

.control
set num_threads=1
op
let supply_ma = -1000*i(vcc)
print supply_ma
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
ac dec 50 1e6 1e10
let h = v(outp)-v(outn)
wrdata filter_ac.txt h
.endc
.end
