Cavel gyrator core alone, every cmfb on one node opened at once
.include $ROOT/spice/vi_stage.sp
.include $ROOT/spice/gain_cell.sp
.include $ROOT/spice/cmfb.sp
.include $ROOT/spice/voorman.sp
.include $ROOT/spice/tuning.sp
.param code=34 range_hi=1 node=1 vac=1
.csparam selected={node}

.include $ROOT/benches/code_pins.inc

* bias from the real tuning block, its reference loop closed
xtune c0 c1 c2 c3 c4 c5 rh bank vbn vbp vtail vcm refloop refloop vcc vddd 0 tuning

* the core; node a is ap/an, node b is bp/bn, the internal node is ip/in
xg ap an bp bn ip in sap san sbp sbn sip sin vbn vbp vtail vcm vcc 0 gyrator

* ladder-node loads: 0.5 pf a side in the high range, four times that in the low range
xcap ap 0 cap_cmim w={range_hi ? 18.26u : 36.51u} l={range_hi ? 18.26u : 36.51u}
xcan an 0 cap_cmim w={range_hi ? 18.26u : 36.51u} l={range_hi ? 18.26u : 36.51u}
xcbp bp 0 cap_cmim w={range_hi ? 18.26u : 36.51u} l={range_hi ? 18.26u : 36.51u}
xcbn bn 0 cap_cmim w={range_hi ? 18.26u : 36.51u} l={range_hi ? 18.26u : 36.51u}
xcip ip 0 cap_cmim w={range_hi ? 18.26u : 36.51u} l={range_hi ? 18.26u : 36.51u}
xcin in 0 cap_cmim w={range_hi ? 18.26u : 36.51u} l={range_hi ? 18.26u : 36.51u}

* 1/gm terminations on the outer nodes, plain cells with their outputs tied back crossed as in cavel_core
xta ap an an ap tan tap vbn vbp vtail vcm vcc 0 voorman
xtb bp bn bn bp tbn tbp vbn vbp vtail vcm vcc 0 voorman

* common-mode injection between each node and the senses of every cmfb on it; only the selected node is driven
vxap ap jap dc 0 ac {node == 1 ? vac : 0}
vyap jap sap dc 0
iiap 0 jap dc 0 ac 0
vxan an jan dc 0 ac {node == 1 ? vac : 0}
vyan jan san dc 0
iian 0 jan dc 0 ac 0
vtap sap tap dc 0
vtan san tan dc 0
vxbp bp jbp dc 0 ac {node == 2 ? vac : 0}
vybp jbp sbp dc 0
iibp 0 jbp dc 0 ac 0
vxbn bn jbn dc 0 ac {node == 2 ? vac : 0}
vybn jbn sbn dc 0
iibn 0 jbn dc 0 ac 0
vtbp sbp tbp dc 0
vtbn sbn tbn dc 0
vxip ip jip dc 0 ac {node == 3 ? vac : 0}
vyip jip sip dc 0
iiip 0 jip dc 0 ac 0
vxin in jin dc 0 ac {node == 3 ? vac : 0}
vyin jin sin dc 0
iiin 0 jin dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
op
destroy
* voltage injection at the selected node
ac dec 20 1e5 1e11
let xa = v(ap)+v(an)
let ya = v(sap)+v(san)
let xb = v(bp)+v(bn)
let yb = v(sbp)+v(sbn)
let xi = v(ip)+v(in)
let yi = v(sip)+v(sin)
* current injection at the same node; alter keeps the circuit, where alterparam would need a reset
alter vxap acmag=0
alter vxan acmag=0
alter vxbp acmag=0
alter vxbn acmag=0
alter vxip acmag=0
alter vxin acmag=0
if selected eq 1
  alter iiap acmag=1
  alter iian acmag=1
end
if selected eq 2
  alter iibp acmag=1
  alter iibn acmag=1
end
if selected eq 3
  alter iiip acmag=1
  alter iiin acmag=1
end
ac dec 20 1e5 1e11
let ixa = i(vxap)+i(vxan)
let iya = i(vyap)+i(vyan)
let ixb = i(vxbp)+i(vxbn)
let iyb = i(vybp)+i(vybn)
let ixi = i(vxip)+i(vxin)
let iyi = i(vyip)+i(vyin)
let xa = ac1.xa
let ya = ac1.ya
let xb = ac1.xb
let yb = ac1.yb
let xi = ac1.xi
let yi = ac1.yi
wrdata gyrator_loops.txt xa ya ixa iya xb yb ixb iyb xi yi ixi iyi
.endc
.end
