DAC law of the tuning block: output current into the filter's tails at every code

vcc vcc 0 {vdd}
vddd vddd 0 {vddd}

* code and range pins from vddd-level drivers through 1 kohm; the loop below sets the code levels
vcode0 code0_drive 0 0
vcode1 code1_drive 0 0
vcode2 code2_drive 0 0
vcode3 code3_drive 0 0
vcode4 code4_drive 0 0
vcode5 code5_drive 0 0
rcode0 code0_drive code0 1k
rcode1 code1_drive code1 1k
rcode2 code2_drive code2 1k
rcode3 code3_drive code3 1k
rcode4 code4_drive code4 1k
rcode5 code5_drive code5 1k
vrange range_drive 0 {vddd}
rrange range_drive range_hi 1k

xdut code0 code1 code2 code3 code4 code5 range_hi bank vbn vbp vtail vcm loop loop vcc vddd 0 tuning

* every tail on vtail in the filter, metered at its drain level
* gain cells: 64 units (gin, two sense cells and four return halves eight each, gt1 and gt5 four each)
* at the output-pair emitters; cmfb: nine tails of 16 cell units, two dac units each (one cell unit in gt1
* and gt5, two in gin and in each sense and return cmfb) at the error pair's source
vcell_tails cell_tails 0 {vdd-1.6}
xcell_tails cell_tails vtail 0 0 sg13_hv_nmos w=2560u l=2u ng=128 as=435.2p ad=435.2p ps=2739.2u pd=2739.2u
vcmfb_tails cmfb_tails 0 {vdd-1.95}
xcmfb_tails cmfb_tails vtail 0 0 sg13_hv_nmos w=1280u l=2u ng=64 as=217.6p ad=217.6p ps=1369.6u pd=1369.6u

* other bias lines, as in the reference loop bench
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

* the loop's vectors live in the constants plot, which every operating point's plot can read
let currents = vector(64)
let code = 0

* code pins at the deck's vddd
op
let level = v(vddd)
set level = $&level

* codes 0 to 63, each operating point from the last
while code < 64
  let bit0 = $level*(code - 2*floor(code/2))
  let bit1 = $level*(floor(code/2) - 2*floor(code/4))
  let bit2 = $level*(floor(code/4) - 2*floor(code/8))
  let bit3 = $level*(floor(code/8) - 2*floor(code/16))
  let bit4 = $level*(floor(code/16) - 2*floor(code/32))
  let bit5 = $level*(floor(code/32) - 2*floor(code/64))
  alter vcode0 dc = $&bit0
  alter vcode1 dc = $&bit1
  alter vcode2 dc = $&bit2
  alter vcode3 dc = $&bit3
  alter vcode4 dc = $&bit4
  alter vcode5 dc = $&bit5
  op
  let currents[code] = -i(vcell_tails) - i(vcmfb_tails)
  let code = code + 1
end

let codes = vector(64)
setscale currents codes
wrdata dac_law.txt currents
.endc
.end
