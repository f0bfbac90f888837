cap_bank on-resistance and off-state capacitance

vbank bank 0 {vddd}
vcm cm 0 {vdd-0.8}

* grounded banks of the low range
* each bank is listed in this order in the log, then the floating ones
xg1 g1 bank 0 cap_bank c=1.954p
xg2 g2 bank 0 cap_bank c=2.495p
xg3 g3 bank 0 cap_bank c=3.160p
xg4 g4 bank 0 cap_bank c=3.326p
xg5 g5 bank 0 cap_bank c=2.370p
rg1 g1 cm 1g
rg2 g2 cm 1g
rg3 g3 cm 1g
rg4 g4 cm 1g
rg5 g5 cm 1g
ig1 0 g1 dc 0 ac 1
ig2 0 g2 dc 0 ac 1
ig3 0 g3 dc 0 ac 1
ig4 0 g4 dc 0 ac 1
ig5 0 g5 dc 0 ac 1

* floating banks, far side held at the common mode
xf1 f1 cm bank 0 cap_bank_float c=0.915p
xf2 f2 cm bank 0 cap_bank_float c=0.324p
rf1 f1 cm 1g
rf2 f2 cm 1g
if1 0 f1 dc 0 ac 1
if2 0 f2 dc 0 ac 1

.control
set num_threads=1
let w0 = 2*pi*1e9

* banks on at the corner
op
set bank_on = $&v(bank)
ac lin 1 1e9 1e9
let ron = vector(7)
let cap = vector(7)
let ron[0] = real(v(g1))
let ron[1] = real(v(g2))
let ron[2] = real(v(g3))
let ron[3] = real(v(g4))
let ron[4] = real(v(g5))
let ron[5] = real(v(f1))
let ron[6] = real(v(f2))
let cap[0] = -1/(w0*imag(v(g1)))
let cap[1] = -1/(w0*imag(v(g2)))
let cap[2] = -1/(w0*imag(v(g3)))
let cap[3] = -1/(w0*imag(v(g4)))
let cap[4] = -1/(w0*imag(v(g5)))
let cap[5] = -1/(w0*imag(v(f1)))
let cap[6] = -1/(w0*imag(v(f2)))
let ron_c = ron*cap*1e12
let ron_c_ps = vecmax(ron_c)
echo "ron_c_ps = $&ron_c_ps"
echo "each bank, ron c in ps: $&ron_c"

* banks off
alter vbank dc=0
ac lin 1 1e9 1e9
let coff = vector(7)
let coff[0] = -1/(w0*imag(v(g1)))
let coff[1] = -1/(w0*imag(v(g2)))
let coff[2] = -1/(w0*imag(v(g3)))
let coff[3] = -1/(w0*imag(v(g4)))
let coff[4] = -1/(w0*imag(v(g5)))
let coff[5] = -1/(w0*imag(v(f1)))
let coff[6] = -1/(w0*imag(v(f2)))
let coff = coff*1e15
let coff_ff = coff[3]
echo "coff_ff = $&coff_ff"
echo "each bank, off-state capacitance in ff: $&coff"

* banks on at 85 c
alter vbank dc=$bank_on
option temp=85
op
ac lin 1 1e9 1e9
let ron_hot = vector(7)
let cap_hot = vector(7)
let ron_hot[0] = real(v(g1))
let ron_hot[1] = real(v(g2))
let ron_hot[2] = real(v(g3))
let ron_hot[3] = real(v(g4))
let ron_hot[4] = real(v(g5))
let ron_hot[5] = real(v(f1))
let ron_hot[6] = real(v(f2))
let cap_hot[0] = -1/(w0*imag(v(g1)))
let cap_hot[1] = -1/(w0*imag(v(g2)))
let cap_hot[2] = -1/(w0*imag(v(g3)))
let cap_hot[3] = -1/(w0*imag(v(g4)))
let cap_hot[4] = -1/(w0*imag(v(g5)))
let cap_hot[5] = -1/(w0*imag(v(f1)))
let cap_hot[6] = -1/(w0*imag(v(f2)))
let ron_c_hot = ron_hot*cap_hot*1e12
let ron_c_hot_ps = vecmax(ron_c_hot)
echo "ron_c_hot_ps = $&ron_c_hot_ps"
echo "each bank, ron c in ps at 85 c: $&ron_c_hot"

.endc
.end
