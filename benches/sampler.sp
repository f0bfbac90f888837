.subckt sampler inp inn clk gnd

* track switches
xswp inp clk holdp gnd sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xswn inn clk holdn gnd sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* hold capacitors, 0.25 pf
xchp holdp gnd cap_cmim w=12.85u l=12.85u
xchn holdn gnd cap_cmim w=12.85u l=12.85u

.ends sampler
