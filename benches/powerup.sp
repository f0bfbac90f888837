Cavel whole-filter power-up from zero supply, banks off
.include $ROOT/spice/voorman.sp
.include $ROOT/spice/gin.sp
.include $ROOT/spice/voorman_sense.sp
.include $ROOT/spice/voorman_return.sp
.include $ROOT/spice/gyrator.sp
.include $ROOT/spice/cavel_core.sp
.include $ROOT/spice/cavel.sp
.include $ROOT/benches/sampler.sp
.param code=42 range_hi=1

* code pins at their static levels through 1 kohm; range_hi high leaves every bank off
vb0 b0 0 dc {vddd*(floor(code/1)-2*floor(code/2))} pwl(0 0 100n {vddd*(floor(code/1)-2*floor(code/2))})
vb1 b1 0 dc {vddd*(floor(code/2)-2*floor(code/4))} pwl(0 0 100n {vddd*(floor(code/2)-2*floor(code/4))})
vb2 b2 0 dc {vddd*(floor(code/4)-2*floor(code/8))} pwl(0 0 100n {vddd*(floor(code/4)-2*floor(code/8))})
vb3 b3 0 dc {vddd*(floor(code/8)-2*floor(code/16))} pwl(0 0 100n {vddd*(floor(code/8)-2*floor(code/16))})
vb4 b4 0 dc {vddd*(floor(code/16)-2*floor(code/32))} pwl(0 0 100n {vddd*(floor(code/16)-2*floor(code/32))})
vb5 b5 0 dc {vddd*(floor(code/32)-2*floor(code/64))} pwl(0 0 100n {vddd*(floor(code/32)-2*floor(code/64))})
vrh brh 0 dc {vddd*range_hi} pwl(0 0 100n {vddd*range_hi})
r0 b0 c0 1k
r1 b1 c1 1k
r2 b2 c2 1k
r3 b3 c3 1k
r4 b4 c4 1k
r5 b5 c5 1k
rrh brh rh 1k

* supplies ramp from 0 over 100 ns, the input common mode with them; the dc values set the operating point
* whose electrothermal state the power-up runs on
vcc vcc 0 dc {vdd} pwl(0 0 100n {vdd})
vddd vddd 0 dc {vddd} pwl(0 0 100n {vddd})
vip src_p 0 dc {vdd-0.3} pwl(0 0 100n {vdd-0.3})
vin src_n 0 dc {vdd-0.3} pwl(0 0 100n {vdd-0.3})
rsp src_p inp 50
rsn src_n inn 50
xdut inp inn outp outn c0 c1 c2 c3 c4 c5 rh vcc vddd 0 cavel
vclk clk 0 dc {vddd} pwl(0 0 100n {vddd})
xs outp outn clk 0 sampler

.control
set num_threads=1
op
destroy
tran 0.2n 2u 0 0.2n uic
write powerup.raw
.endc
.end
