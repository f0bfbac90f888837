tuning start-up from zero supply with its loads

.param code=34
.param tramp=100n

vcc vcc 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vddd vddd 0 dc {vddd} pwl(0 0 {tramp} {vddd})

* code and range pins from vddd-level drivers through 1 kohm
vcode0 code0_drive 0 dc {vddd*(floor(code/1)%2)} pwl(0 0 {tramp} {vddd*(floor(code/1)%2)})
vcode1 code1_drive 0 dc {vddd*(floor(code/2)%2)} pwl(0 0 {tramp} {vddd*(floor(code/2)%2)})
vcode2 code2_drive 0 dc {vddd*(floor(code/4)%2)} pwl(0 0 {tramp} {vddd*(floor(code/4)%2)})
vcode3 code3_drive 0 dc {vddd*(floor(code/8)%2)} pwl(0 0 {tramp} {vddd*(floor(code/8)%2)})
vcode4 code4_drive 0 dc {vddd*(floor(code/16)%2)} pwl(0 0 {tramp} {vddd*(floor(code/16)%2)})
vcode5 code5_drive 0 dc {vddd*(floor(code/32)%2)} pwl(0 0 {tramp} {vddd*(floor(code/32)%2)})
rcode0 code0_drive code0 1k
rcode1 code1_drive code1 1k
rcode2 code2_drive code2 1k
rcode3 code3_drive code3 1k
rcode4 code4_drive code4 1k
rcode5 code5_drive code5 1k

* high range from power-up, low range from 900 ns to 1050 ns
vrange range_drive 0 dc {vddd} pwl(0 0 {tramp} {vddd} 900n {vddd} 900.05n 0 1050n 0 1050.05n {vddd})
rrange range_drive range_hi 1k

xdut code0 code1 code2 code3 code4 code5 range_hi bank vbn vbp vtail vcm loop loop vcc vddd 0 tuning

* gain-cell tails, 64 units, one of them metered
rtail_meter vcc tail_top 2k
vtail_meter tail_top tail_meter 0
xtail_meter tail_meter vtail 0 0 sg13_hv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
rtail_rest vcc tail_rest {2k/63}
xtail_rest tail_rest vtail 0 0 sg13_hv_nmos w=1260u l=0.5u ng=63 as=242.6p ad=242.6p ps=1305.6u pd=1305.6u

* fixed sinks, 150 units with their drains 1 v below vcc
rsink_meter vcc sink_top 20k
vsink_meter sink_top sink_meter 0
xsink_meter sink_meter vbn 0 0 sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
rsink_rest vcc sink_rest {20k/149}
xsink_rest sink_rest vbn 0 0 sg13_hv_nmos w=745u l=1u ng=149 as=142.3p ad=142.3p ps=806.92u pd=806.92u

* fixed sources, 60 units with their drains at 1 v
xsource_meter source_meter vbp vcc vcc sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vsource_meter source_meter source_bottom 0
rsource_meter source_bottom 0 20k
xsource_rest source_rest vbp vcc vcc sg13_hv_pmos w=590u l=1u ng=59 as=113.6p ad=113.6p ps=622.72u pd=622.72u
rsource_rest source_rest 0 {20k/59}

* every bank switch gate, 135 um per pf of the 29.09 pf of low-range banks
xbank_load 0 bank 0 0 sg13_lv_nmos w=3927u l=0.13u ng=796 as=766.45p ad=746.11p ps=4373.4u pd=4229.4u

* common-mode reference into two follower bases
xcm_a cm_collector_a vcm cm_emitter_a 0 npn13G2 Nx=1
rcm_collector_a vcc cm_collector_a 1.5k
rcm_emitter_a cm_emitter_a 0 3.2k
xcm_b cm_collector_b vcm cm_emitter_b 0 npn13G2 Nx=1
rcm_collector_b vcc cm_collector_b 1.5k
rcm_emitter_b cm_emitter_b 0 3.2k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point
op
let op_vbn = i(vsink_meter)
let op_vbp = i(vsource_meter)
let op_vtail = i(vtail_meter)
wrdata startup_op.txt op_vbn op_vbp op_vtail
set op_vbn = $&op_vbn
set op_vbp = $&op_vbp
set op_vtail = $&op_vtail

* power-up
save i(vsink_meter) i(vsource_meter) i(vtail_meter) vcc vddd vbn vbp vtail vcm loop bank range_hi
+ code0 code1 code2 code3 code4 code5 xdut.range_gate xdut.dac_replica xdut.cell_on xdut.cell0 xdut.cell1
+ xdut.cell2 xdut.cell3 xdut.cell4 xdut.cell5 xdut.drive_hi xdut.drive_lo
tran 0.1n 1.2u 0 0.1n uic
let i_vbn = i(vsink_meter)
let i_vbp = i(vsource_meter)
let i_vtail = i(vtail_meter)
wrdata startup_currents.txt i_vbn i_vbp i_vtail
write startup.raw

* bank edges into the switch gates
let last = length(time) - 1
let bank_low = 0.1*v(vddd)[last]
let bank_high = 0.9*v(vddd)[last]
set bank_low = $&bank_low
set bank_high = $&bank_high
meas tran bank_rise trig v(bank) val=$bank_low rise=1 td=850n targ v(bank) val=$bank_high rise=1 td=850n
meas tran bank_fall trig v(bank) val=$bank_high fall=1 td=1000n targ v(bank) val=$bank_low fall=1 td=1000n
let bank_edge_ns = max(bank_rise, bank_fall)*1e9
echo "bank_edge_ns = $&bank_edge_ns"
.endc
.end
