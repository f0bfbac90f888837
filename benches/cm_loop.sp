Cavel common-mode loops, every cmfb on one ladder or internal node opened at once
.include $ROOT/spice/voorman.sp
.include $ROOT/spice/gin.sp
.include $ROOT/spice/voorman_sense.sp
.include $ROOT/spice/voorman_return.sp
.include $ROOT/spice/gyrator.sp
.include $ROOT/spice/cavel_core.sp
.include $ROOT/benches/sampler.sp
.param code=34 range_hi=1 node=1 vac=1
.csparam selected={node}

.include $ROOT/benches/code_pins.inc
vip inp 0 {vdd-0.3}
vin inn 0 {vdd-0.3}
vclk clk 0 {vddd}

* the ladder with its sense nets brought out; node 2 is I2 and node 4 is I4, one cmfb each
xdut inp inn outp outn c0 c1 c2 c3 c4 c5 rh
+ v1p v1n s1p s1n i2p i2n s2p s2n v3p v3n s3p s3n i4p i4n s4p s4n v5p v5n s5p s5n vcc vddd 0 cavel_core
xs outp outn clk 0 sampler

* common-mode injection between each node and its sense nets; only the selected node is driven
vx1p v1p j1p dc 0 ac {node == 1 ? vac : 0}
vy1p j1p s1p dc 0
ii1p 0 j1p dc 0 ac 0
vx1n v1n j1n dc 0 ac {node == 1 ? vac : 0}
vy1n j1n s1n dc 0
ii1n 0 j1n dc 0 ac 0
vx2p i2p j2p dc 0 ac {node == 2 ? vac : 0}
vy2p j2p s2p dc 0
ii2p 0 j2p dc 0 ac 0
vx2n i2n j2n dc 0 ac {node == 2 ? vac : 0}
vy2n j2n s2n dc 0
ii2n 0 j2n dc 0 ac 0
vx3p v3p j3p dc 0 ac {node == 3 ? vac : 0}
vy3p j3p s3p dc 0
ii3p 0 j3p dc 0 ac 0
vx3n v3n j3n dc 0 ac {node == 3 ? vac : 0}
vy3n j3n s3n dc 0
ii3n 0 j3n dc 0 ac 0
vx4p i4p j4p dc 0 ac {node == 4 ? vac : 0}
vy4p j4p s4p dc 0
ii4p 0 j4p dc 0 ac 0
vx4n i4n j4n dc 0 ac {node == 4 ? vac : 0}
vy4n j4n s4n dc 0
ii4n 0 j4n dc 0 ac 0
vx5p v5p j5p dc 0 ac {node == 5 ? vac : 0}
vy5p j5p s5p dc 0
ii5p 0 j5p dc 0 ac 0
vx5n v5n j5n dc 0 ac {node == 5 ? vac : 0}
vy5n j5n s5n dc 0
ii5n 0 j5n dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
op
* ladder common mode against the reference, checked by the bench scripts
let cm_v1 = (v(v1p)+v(v1n))/2 - v(xdut.vcm)
let cm_i2 = (v(i2p)+v(i2n))/2 - v(xdut.vcm)
let cm_v3 = (v(v3p)+v(v3n))/2 - v(xdut.vcm)
let cm_i4 = (v(i4p)+v(i4n))/2 - v(xdut.vcm)
let cm_v5 = (v(v5p)+v(v5n))/2 - v(xdut.vcm)
echo "ladder_cm_offsets = $&cm_v1 $&cm_i2 $&cm_v3 $&cm_i4 $&cm_v5"
* differential dc at every ladder node and the output, checked by the bench scripts
let dm_v1 = v(v1p)-v(v1n)
let dm_i2 = v(i2p)-v(i2n)
let dm_v3 = v(v3p)-v(v3n)
let dm_i4 = v(i4p)-v(i4n)
let dm_v5 = v(v5p)-v(v5n)
let dm_out = v(outp)-v(outn)
echo "ladder_dm_offsets = $&dm_v1 $&dm_i2 $&dm_v3 $&dm_i4 $&dm_v5 $&dm_out"
* voltage injection at the selected node
ac dec 20 1e5 1e11
let x1 = v(v1p)+v(v1n)
let y1 = v(s1p)+v(s1n)
let x2 = v(i2p)+v(i2n)
let y2 = v(s2p)+v(s2n)
let x3 = v(v3p)+v(v3n)
let y3 = v(s3p)+v(s3n)
let x4 = v(i4p)+v(i4n)
let y4 = v(s4p)+v(s4n)
let x5 = v(v5p)+v(v5n)
let y5 = v(s5p)+v(s5n)
* current injection at the same node; alter keeps the circuit, where alterparam would need a reset
alter vx1p acmag=0
alter vx1n acmag=0
alter vx2p acmag=0
alter vx2n acmag=0
alter vx3p acmag=0
alter vx3n acmag=0
alter vx4p acmag=0
alter vx4n acmag=0
alter vx5p acmag=0
alter vx5n acmag=0
if selected eq 1
  alter ii1p acmag=1
  alter ii1n acmag=1
end
if selected eq 2
  alter ii2p acmag=1
  alter ii2n acmag=1
end
if selected eq 3
  alter ii3p acmag=1
  alter ii3n acmag=1
end
if selected eq 4
  alter ii4p acmag=1
  alter ii4n acmag=1
end
if selected eq 5
  alter ii5p acmag=1
  alter ii5n acmag=1
end
ac dec 20 1e5 1e11
let ix1 = i(vx1p)+i(vx1n)
let iy1 = i(vy1p)+i(vy1n)
let ix2 = i(vx2p)+i(vx2n)
let iy2 = i(vy2p)+i(vy2n)
let ix3 = i(vx3p)+i(vx3n)
let iy3 = i(vy3p)+i(vy3n)
let ix4 = i(vx4p)+i(vx4n)
let iy4 = i(vy4p)+i(vy4n)
let ix5 = i(vx5p)+i(vx5n)
let iy5 = i(vy5p)+i(vy5n)
let x1 = ac1.x1
let y1 = ac1.y1
let x2 = ac1.x2
let y2 = ac1.y2
let x3 = ac1.x3
let y3 = ac1.y3
let x4 = ac1.x4
let y4 = ac1.y4
let x5 = ac1.x5
let y5 = ac1.y5
wrdata cm_loop.txt x1 y1 ix1 iy1 x2 y2 ix2 iy2 x3 y3 ix3 iy3 x4 y4 ix4 iy4 x5 y5 ix5 iy5
.endc
.end
