.subckt output_buffer inp inn outp outn vbn vbp vcc gnd

* first followers
xq1p col1p inp firstp gnd npn13G2 Nx=4 ; smaller self-heating gain step
xq1n col1n inn firstn gnd npn13G2 Nx=4
xrc1p vcc col1p gnd rsil w=1u l=143.1u ; 0.5 v drop, vce 1.2 v at -40 c
xrc1n vcc col1n gnd rsil w=1u l=143.1u
xm1p firstp vbn gnd gnd sg13_hv_nmos w=50u l=1u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u ; 0.5 ma
xm1n firstn vbn gnd gnd sg13_hv_nmos w=50u l=1u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u

* level shift
* rppd keeps the shift node parasitics low. The servo sets the level, so the resistor need not
* track the bias current.
xrsp firstp shiftp gnd rppd w=1u l=154.6u ; 40 kohm with 10 pf puts the corner at 0.4 mhz
xrsn firstn shiftn gnd rppd w=1u l=154.6u
xcsp shiftp firstp cap_cmim w=81.6u l=81.6u ; 10 pf
xcsn shiftn firstn cap_cmim w=81.6u l=81.6u

* fixed shift current
* The resistor returns to the output, which follows the shift node, so it carries a steady
* vbe/r without loading the node. A sink to ground here would add flicker noise.
xrxp shiftp outp gnd rppd w=0.5u l=34.88u ; 18 kohm, about 45 ua
xrxn shiftn outn gnd rppd w=0.5u l=34.88u

* servo pull-ups
* Current into the shift node lets the shift go below zero. Two vbe drops at 3.0 v and -40 c
* leave less than 0.1 v of shift for a 0.25 v output, so a sink alone would saturate there.
xmup shiftp servo pullp vcc sg13_hv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; up to 80 ua
xmun shiftn servo pulln vcc sg13_hv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xrup vcc pullp gnd rppd w=0.5u l=19.31u ; 10 kohm degeneration for noise
xrun vcc pulln gnd rppd w=0.5u l=19.31u

* output followers with shunt feedback
* The shunt nmos takes the follower current at a 0.2 v drain, where a plain sink sits in its
* knee, and its loop brings the output impedance down for the sampler load.
xq2p col2p shiftp outp gnd npn13G2 Nx=8 ; low emitter resistance, small self-heating step
xq2n col2n shiftn outn gnd npn13G2 Nx=8
xrc2p vcc col2p gnd rsil w=1u l=172u ; 2.0 ma at 3.3 v: at 1.5 ma (215.2 um) the shunt loop peaked 0.125 db at 2 ghz, ff and worst-case passives
xrc2n vcc col2n gnd rsil w=1u l=172u ; matches xrc2p
xm2p outp col2p gnd gnd sg13_hv_nmos w=100u l=0.5u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u
xm2n outn col2n gnd gnd sg13_hv_nmos w=100u l=0.5u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u

* common-mode reference
xmrf ref vbp vcc vcc sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrrf ref gnd gnd rsil w=0.5u l=344.8u ; 4.75 kohm, 0.25 v with one unit
xcrf ref gnd cap_cmim w=25u l=25u

* common-mode sense
xrcmp outp sense gnd rppd w=0.5u l=38.77u ; 20 kohm
xrcmn outn sense gnd rppd w=0.5u l=38.77u

* level followers
* Both inputs are lifted by a pmos vgs with the body at vcc, so the pair tail stays above 0.4 v.
xmfs levelsense vbp vcc vcc sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmfr levelref vbp vcc vcc sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmls gnd sense levelsense vcc sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmlr gnd ref levelref vcc sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* servo amplifier
xmas senseleg levelsense tail gnd sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmar servo levelref tail gnd sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmat tail vbn gnd gnd sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xrm mirror senseleg gnd rppd w=0.5u l=30.98u ; matches the pair drains at the servo level
xmmd mirror mirror vcc vcc sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmmo servo mirror vcc vcc sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* servo compensation
* The series rc caps the servo gain above 1 mhz, so the shift node pole sets the crossover.
xrz servo zero gnd rppd w=0.5u l=77.69u ; 40 kohm
xcz zero vcc cap_cmim w=57.7u l=57.7u ; 5 pf

* wire loads
xcw1 inp gnd cparasitic c=5f
xcw2 inn gnd cparasitic c=5f
xcw3 shiftp gnd cparasitic c=5f
xcw4 shiftn gnd cparasitic c=5f
xcw5 outp gnd cparasitic c=10f
xcw6 outn gnd cparasitic c=10f

* starting point for the operating point, from the block alone at tt
.nodeset v(col1n)={vdd-0.526} v(col1p)={vdd-0.526} v(col2n)=1.018 v(col2p)=1.018 v(firstn)={vdd-1.598} v(firstp)={vdd-1.598} v(levelref)={vdd-1.298} v(levelsense)={vdd-1.297} v(mirror)={vdd-1.046} v(pulln)={vdd-0.310} v(pullp)={vdd-0.310} v(ref)=0.246 v(sense)=0.248 v(senseleg)={vdd-1.441} v(servo)={vdd-1.287} v(shiftn)=1.058 v(shiftp)=1.058 v(tail)=1.001 v(zero)={vdd-1.287} v(outp)=0.248 v(outn)=0.248
.ends output_buffer
