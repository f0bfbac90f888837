tuning reference loop gain by double injection

.param code=34

vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
vcode0 code0_drive 0 {vddd*(floor(code/1)%2)}
vcode1 code1_drive 0 {vddd*(floor(code/2)%2)}
vcode2 code2_drive 0 {vddd*(floor(code/4)%2)}
vcode3 code3_drive 0 {vddd*(floor(code/8)%2)}
vcode4 code4_drive 0 {vddd*(floor(code/16)%2)}
vcode5 code5_drive 0 {vddd*(floor(code/32)%2)}
rcode0 code0_drive code0 1k
rcode1 code1_drive code1 1k
rcode2 code2_drive code2 1k
rcode3 code3_drive code3 1k
rcode4 code4_drive code4 1k
rcode5 code5_drive code5 1k
vrange range_drive 0 {vddd}
rrange range_drive range_hi 1k

xdut code0 code1 code2 code3 code4 code5 range_hi bank vbn vbp vtail vcm loopa loopb vcc vddd 0 tuning

* the only reference loop: the dac's rppd reference is an open level shift and follower with no loop
* break between the diode that drives and the mirror gates that are driven
vdrive loopa drive 0
vinject drive driven dc 0 ac 1
vdriven driven loopb 0
iinject 0 driven dc 0 ac 0

* loads
rtail vcc tail {2k/60}
xtail tail vtail 0 0 sg13_hv_nmos w=1200u l=0.5u ng=60 as=230.9p ad=230.9p ps=1243.1u pd=1243.1u
rsink vcc sink {20k/150}
xsink sink vbn 0 0 sg13_hv_nmos w=750u l=1u ng=150 as=143.3p ad=143.3p ps=812.3u pd=812.3u
xsource source vbp vcc vcc sg13_hv_pmos w=600u l=1u ng=60 as=115.5p ad=115.5p ps=633.1u pd=633.1u
rsource source 0 {20k/60}
xbank_load 0 bank 0 0 sg13_lv_nmos w=3927u l=0.13u ng=796 as=766.45p ad=746.11p ps=4373.4u pd=4229.4u
xcm cm_collector vcm cm_emitter 0 npn13G2 Nx=1
rcm_collector vcc cm_collector 1.5k
rcm_emitter cm_emitter 0 3.2k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
destroy

* voltage injection
ac dec 20 1k 10g
let v_drive = v(drive)
let v_driven = v(driven)

* current injection
alter vinject ac=0
alter iinject ac=1
ac dec 20 1k 10g
let i_drive = i(vdrive)
let i_driven = i(vdriven)
let v_drive = ac1.v_drive
let v_driven = ac1.v_driven
wrdata tuning_ref_loop.txt v_drive v_driven i_drive i_driven

.endc
.end
