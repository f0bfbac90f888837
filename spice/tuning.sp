.subckt tuning code0 code1 code2 code3 code4 code5 range_hi bank vbn vbp vtail vcm loopa loopb vcc vddd gnd

* reference mirror
* loopa and loopb are one net at the top level. The loop is opened there for its gain
* measurement, with the diode on the driving side and only gates on the driven side.
xmp0 loopa loopa vcc vcc sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; vbp unit at 50u
xmp1 branch_a loopb vcc vcc sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; vbp unit at 50u
xmp2 branch_b loopb vcc vcc sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; vbp unit at 50u
xmp3 amp_tail loopb vcc vcc sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 20u amplifier tail
xmp4 vbn loopb vcc vcc sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 50u into the vbn unit
xmp9 dac_level loopb vcc vcc sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 50u into the dac level shift

* vbe plus ptat core
* the current is (vbe + r1/r2 dvbe)/r1, flat in voltage over temperature, so it tracks 1/rsil
* q1 two emitters and q2 sixteen, one instance each: the kit draws a 10 % area factor per instance, and one
* q1 against one nx=8 q2 moved every v-i current by about 1.9 % (one sigma), and with it the cells' lag and the
* passband's top; two against sixteen halve that. q1's emitters run at half the density of one, so r1 is 2.7 % shorter
xq1a branch_a branch_a gnd gnd npn13G2 Nx=1
xq1b branch_a branch_a gnd gnd npn13G2 Nx=1
xq2a diode_b diode_b gnd gnd npn13G2 Nx=1
xq2b diode_b diode_b gnd gnd npn13G2 Nx=1
xq2c diode_b diode_b gnd gnd npn13G2 Nx=1
xq2d diode_b diode_b gnd gnd npn13G2 Nx=1
xq2e diode_b diode_b gnd gnd npn13G2 Nx=1
xq2f diode_b diode_b gnd gnd npn13G2 Nx=1
xq2g diode_b diode_b gnd gnd npn13G2 Nx=1
xq2h diode_b diode_b gnd gnd npn13G2 Nx=1
xq2i diode_b diode_b gnd gnd npn13G2 Nx=1
xq2j diode_b diode_b gnd gnd npn13G2 Nx=1
xq2k diode_b diode_b gnd gnd npn13G2 Nx=1
xq2l diode_b diode_b gnd gnd npn13G2 Nx=1
xq2m diode_b diode_b gnd gnd npn13G2 Nx=1
xq2n diode_b diode_b gnd gnd npn13G2 Nx=1
xq2o diode_b diode_b gnd gnd npn13G2 Nx=1
xq2p diode_b diode_b gnd gnd npn13G2 Nx=1
xr1a branch_a gnd gnd rsil w=0.5u l=1737u ; 50u at tt
xr1b branch_b gnd gnd rsil w=0.5u l=1684u ; r1a less 3 %
xr2 branch_b diode_b gnd rsil w=0.5u l=270u ; zero temperature slope of vcm

* error amplifier
* r1b and ml2 are deliberately short. While both diodes are still off the amplifier then
* sees branch_b below its balance point and raises the current, and r2 absorbs the offset.
xmi1 amp_mirror branch_a amp_tail vcc sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; low offset
xmi2 amp_out branch_b amp_tail vcc sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; low offset
xml1 amp_mirror amp_mirror gnd gnd sg13_hv_nmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; low offset, m0 density
xml2 amp_out amp_mirror gnd gnd sg13_hv_nmos w=7.6u l=8u ng=1 as=2.584p ad=2.584p ps=15.88u pd=15.88u ; ml1 less 5 %
xcc amp_out gnd cap_cmim w=25.82u l=25.82u ; 1 pf, 69 deg margin
xm0 loopa amp_out gnd gnd sg13_hv_nmos w=40u l=8u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u ; 50u at the ml1 gate level

* start-up
* msu charges the compensation cap itself, so m0 keeps the current once the kick releases
xmps startup loopb vcc vcc sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 10u against 3u at nominal
xrs startup gnd gnd rhigh w=0.5u l=370u ; 1 meg
xmsu amp_out startup vcc vcc sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; weak kick

* vbn and vbp
xmn0 vbn vbn gnd gnd sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; vbn unit
xmn1 vbp vbn gnd gnd sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; vbn unit
xmp6 vbp vbp vcc vcc sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; vbp unit

* common-mode reference
xrcm vcc vcm gnd rsil w=0.5u l=1119u ; 0.8 v at 50u, ratio to r1a
xmn2 vcm vbn gnd gnd sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; vbn unit

* dac reference over rppd: the core current over rsil gives a flat voltage on rlevel, and the
* matched pair qla/qlb copies it onto rppd, so idac follows 1/rppd (+170 ppm/k) while ii stays over rsil
xrlevel dac_flat gnd gnd rsil w=0.5u l=1428u ; 1.0 v at 50u, ratio to r1a
xqla dac_level dac_level dac_flat gnd npn13G2 Nx=1 ; level shift, 50u
xqlb dac_ref dac_level dac_out gnd npn13G2 Nx=1 ; follower at qla's density, so the vbe cancel
xrdac dac_out gnd gnd rppd w=2u l=154u ; 1.0 v into 20k, 50u at tt
xmpd dac_ref dac_ref vcc vcc sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; dac reference diode
xmp5 dac_bias dac_ref vcc vcc sg13_hv_pmos w=8.74u l=1u ng=1 as=2.97p ad=2.97p ps=18.16u pd=18.16u ; ten dac units; 9.88u put the ladder 0.22 v low at slow, 85 c, code 63

* dac bias
xmd dac_bias dac_bias dac_replica gnd sg13_hv_nmos w=10u l=2u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u ; ten units
xmsd dac_replica vddd gnd gnd sg13_lv_nmos w=5u l=0.13u ng=10 as=1.1p ad=0.95p ps=10.4u pd=8.8u ; ten switches

* dac cells
* each switch sits under its hv cell, so no lv terminal rises above dac_bias less a threshold
xmc dac_sum dac_bias cell_on gnd sg13_hv_nmos w=12u l=2u ng=12 as=2.58p ad=2.28p ps=19.16u pd=16.56u ; twelve units
xmsc cell_on vddd gnd gnd sg13_lv_nmos w=6u l=0.13u ng=12 as=1.29p ad=1.14p ps=12.16u pd=10.56u ; twelve switches
xmc0 dac_sum dac_bias cell0 gnd sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one unit
xmsc0 cell0 code0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one switch
xmc1 dac_sum dac_bias cell1 gnd sg13_hv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; two units
xmsc1 cell1 code1 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u ; two switches
xmc2 dac_sum dac_bias cell2 gnd sg13_hv_nmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; four units
xmsc2 cell2 code2 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u ; four switches
xmc3 dac_sum dac_bias cell3 gnd sg13_hv_nmos w=8u l=2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u ; eight units
xmsc3 cell3 code3 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u ; eight switches
xmc4 dac_sum dac_bias cell4 gnd sg13_hv_nmos w=16u l=2u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u ; 16 units
xmsc4 cell4 code4 gnd gnd sg13_lv_nmos w=8u l=0.13u ng=16 as=1.67p ad=1.52p ps=15.68u pd=14.08u ; 16 switches
xmc5 dac_sum dac_bias cell5 gnd sg13_hv_nmos w=32u l=2u ng=32 as=6.38p ad=6.08p ps=46.76u pd=44.16u ; 32 units
xmsc5 cell5 code5 gnd gnd sg13_lv_nmos w=16u l=0.13u ng=32 as=3.19p ad=3.04p ps=29.76u pd=28.16u ; 32 switches

* tail mirror
xmp7 dac_sum dac_sum vcc vcc sg13_hv_pmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u ; six vbp units at 300u
xmp8 vtail dac_sum vcc vcc sg13_hv_pmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u ; matches mp7
xmt vtail vtail gnd gnd sg13_hv_nmos w=40u l=2u ng=2 as=6.8p ad=6.8p ps=42.8u pd=42.8u ; tail unit, long so the tails follow idac

* bank driver
* the input resistor slows the range_hi edge; the driver runs between rails a few mv inside vddd and ground,
* so a kick through its gate-drain capacitance, or from the switch gates at power-up, stays inside vddd and ground
xrin range_hi range_gate gnd rppd w=0.5u l=76.8u ; 40 kohm
xcin range_gate gnd cap_cmim w=25.82u l=25.82u ; 1 pf, 50 ns edge: a 0.2 mv kick remained at 12 ns
xrdh vddd drive_hi gnd rsil w=2u l=8.1u ; 33 ohm: 3.7 mv under vddd at tt, 4.2 mv at fast
xrdm drive_hi drive_lo gnd rsil w=0.5u l=777u ; 10.5 kohm, 114 ua at tt; one material, so the inset is a fixed share of vddd
xrdl drive_lo gnd gnd rsil w=2u l=8.1u ; as xrdh; the 50 ua the switch gates draw at power-up (fast) leave the line 1.8 mv up
xmbp bank range_gate drive_hi drive_hi sg13_lv_pmos w=120u l=0.13u ng=24 as=24.3p ad=22.8p ps=139.72u pd=129.12u ; strong side for the 3927 um of switch gates; well on the inset rail
xmbn bank range_gate drive_lo gnd sg13_lv_nmos w=48u l=0.13u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u ; pull-down, 0.4 of the pull-up width

* wire loads
xwire_vbn vbn gnd cparasitic c=20f
xwire_vbp vbp gnd cparasitic c=20f
xwire_vtail vtail gnd cparasitic c=20f
xwire_vcm vcm gnd cparasitic c=20f
xwire_bank bank gnd cparasitic c=20f
xwire_loopa loopa gnd cparasitic c=20f
xwire_loopb loopb gnd cparasitic c=20f

* starting point for the operating point, from the block alone at tt
.nodeset v(amp_mirror)=1.054 v(amp_out)=1.037 v(amp_tail)={vdd-1.170} v(branch_a)=0.744 v(branch_b)=0.752 v(dac_bias)=0.991 v(dac_sum)={vdd-0.859} v(diode_b)=0.687 v(vbn)=1.054 v(vbp)={vdd-1.234} v(vcm)={vdd-0.802} v(vtail)=0.765 v(loopa)={vdd-1.219} v(loopb)={vdd-1.219}
+ v(dac_flat)=1.0 v(dac_level)=1.85 v(dac_out)=1.0 v(dac_ref)={vdd-1.22}
.ends tuning
