* code and range pins, vddd-level drivers through 1 kohm
vb0 b0 0 {vddd*(floor(code/1)-2*floor(code/2))}
vb1 b1 0 {vddd*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 {vddd*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 {vddd*(floor(code/8)-2*floor(code/16))}
vb4 b4 0 {vddd*(floor(code/16)-2*floor(code/32))}
vb5 b5 0 {vddd*(floor(code/32)-2*floor(code/64))}
vrh brh 0 {vddd*range_hi}
r0 b0 c0 1k
r1 b1 c1 1k
r2 b2 c2 1k
r3 b3 c3 1k
r4 b4 c4 1k
r5 b5 c5 1k
rrh brh rh 1k

* supplies
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
