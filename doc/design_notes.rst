Design notes
============

Each entry gives a failure met while building the first transistor-level circuit, its cause and the fix.

Voorman local loop with an npn feedback device
  The first V-I stage held its input follower at constant current with an error stage and an npn feedback device that pushed the resistor current into the emitter node. With the error stage's emitter on that same node, the loop through the follower collector was positive: an open-loop run with the loop broken by an inductor gave +8500 from the error-stage base to the follower collector, and the ac results looked good only because an ac run does not see instability. Moving the error stage onto its own emitter node made the loop negative, but its Miller compensation left a loop gain of about 5 at 1 GHz and a gm phase error of -32 deg at 1 GHz. The V-I stage is now a cross-coupled quad (Caprio's quad): each input follower carries the current of the opposite cross device, so the four base-emitter voltages cancel in pairs and the input voltage lands across rv with no slow node. Its gm phase error is -0.3 deg at 1 GHz and -0.5 deg at 1.6 GHz at tt.

Lead in the V-I current
  The first V-I stage read +7.5 deg of lead at 1 GHz, from the emitter-node capacitance that the feedback device must charge. A capacitor across the diode nodes cancelled it. The quad has no such lead, so that capacitor was removed.

Operating point of the whole filter
  ngspice's operating point failed (NaN in every node, then 'timestep too small' in the transient operating point) as soon as more than one Voorman cell shared a node, and took up to six minutes to fail. The thermal node of the gain-cell output pair diverged: its collector sits on a high-impedance ladder node, and with self-heating off on those two devices alone (about 1 K of heating) the same circuit converged at once, even from a poor start. Every block also gives `.nodeset` values for its inner nodes (relative to vdd) and 0 for the thermal nodes of the devices that keep self-heating. The input cell takes its lower input common mode as a parameter for its start point. The whole filter's operating point now converges in about 3 s at tt.

Start-up bench and nodesets
  The tuning block's power-up transient stopped at its first point once the block carried operating-point nodesets, because ngspice applies them to the `uic` start. The start-up bench runs on a copy of the cells without `.nodeset` lines.

Floating loop net in a stand-in bias block
  A stand-in reference with its loop ports tied by a resistor to each other left the net floating, and the matrix went singular. The stand-in is no longer used; the real tuning block closes the loop.

Reference start-up hung at a tenth of its current
  The start-up kick released within nanoseconds, but the compensation capacitor on the output device's gate needed about a microsecond to charge. The kick device now charges that capacitor directly, and the capacitor is 1 pF.

Reference loop with no drive at low current
  With both core diodes off the error amplifier's inputs were equal, so the loop could rest below 60 % of its current. One amplifier load is 5 % narrow and one core resistor 3 % short, so the amplifier pulls the current up there; the PTAT resistor absorbs the offset.

DAC 5 % high
  The cell drains sat at 2.1 to 2.4 V against a bias diode near 1 V. The bias mirror is trimmed to 7.6 um.

Bank drive 4 mV outside the rails
  The range_hi edge couples through the inverter's gate-drain capacitance. Not fixed (see the pending list).

Input buffer bandwidth
  Nx=1 followers gave -1 dB at 6.4 GHz into the input cell. The followers are Nx=3.

Output common mode out of range at the slow corner
  At 3.0 V and -40 C two Vbe drops leave too little shift for a 0.45 V output, and the sampler switch is nearly off at 0.45 V with vddd at 1.08 V (2.3 kohm). The output common mode is 0.25 V, the servo drives PMOS pull-ups into the shift nodes so it can move them both ways, and the second follower has a shunt-feedback output stage that sinks its current down to 0.2 V.

Output buffer flatness
  A 37 ohm output impedance against the sampler's real part gave 0.6 dB droop at 2 GHz; the shunt-feedback stage brought it to 0.06 dB. A 0.09 dB step at 4 to 20 MHz came from the sinks loading a 4 kohm shift resistor; the shift is now 40 kohm with 10 pF.

Common-mode loops of the ladder nodes
  With all three cmfb on V1 opened at once, the common-mode loop had -7.6 deg of margin at code 0 in the high range. The 200 kohm sense and the error pair's gate capacitance made a pole near 60 MHz. A 50 fF feed-forward capacitor across each sense resistor moved it out (44 to 66 deg); larger feed-forward capacitors raised the crossover and lowered the margin. Longer output loads (below) then raised the common-mode loop gain and the margin fell to 27 deg. The error pair is now long and narrow (6 um by 2 um a unit), which lowers its gm; V1 reads 47 to 63 deg over codes 0 and 63 in both ranges at tt (short runs on V1 alone). A pair of 2 um by 2 um lost control at code 63, where its overdrive left the loop gain below 0.07. A 3 um by 2 um pair read 46.6 deg at tt on every node but lost control at the slow corner (code 63 at -40 C gave a 3.2 GHz cutoff, and the slow ripple rose to 2.2 dB), so the 6 um pair stays and the common-mode margin (42 deg in the sign-off run) is listed as pending.

Output conductance of a cell
  The plain cell read gm r_out of 81 against a goal of 200 (voorman_cell bench, tt). The 0.5 um output loads dominated. With 1 um loads and 400 kohm sense resistors it reads about 200.

Tuning span
  The gm span from code 0 to 63 was 4.6 against 6.25 at tt (voorman_cell bench). The 0.5 um tail devices carried more than Idac at code 0, because their drains sit above the reference diode's. The tail unit is now 40 um by 2 um and the span is 5.1. Larger output pairs (Nx=8) gave 5.5 but tripled the excess phase at code 0, so they were not kept. A smaller rv moved 1 GHz to code 42 but raised the ripple from 0.81 to 1.15 dB, because the cell's excess phase is larger at low codes; rv was kept and 1 GHz sits at code 57 at tt.

Operating point at the corners
  In the first whole run of the sign-off, operating points failed at the fast corner at 85 C, in two mismatch samples and at -40 C and 3.6 V, each with a NaN that ngspice reported first in the reference core of the tuning block. A shunt of 1 Tohm on every node (ngspice's rshunt option, set for every run in the sign-off configuration) cleared the fast, 85 C case and the -40 C, 3.6 V case at once; mismatch sample 7 still fails. Self-heating in the reference core is off too (under 40 uW there), which alone did not clear the fast, 85 C case.

Second DC solution at -40 C and high codes
  Two sign-off runs that differed only in solver options gave 1222 MHz and 461 MHz for code 63 at tt and -40 C. In the second the whole ladder sat 0.5 V above the common-mode reference, and all three solver settings land there for that case. The filter benches now print each ladder node's common-mode offset after the operating point and refuse one beyond 0.15 V, trying a 1 Tohm node shunt, no aid, then a larger gmin in turn. Where every attempt lands off the ladder level the run fails and its row stays pending. The cause was the common-mode tail of the next note; with it fixed, code 63 at tt and -40 C reads 1222 MHz with the ladder on its level.

Common-mode tail out of step with the DAC reference
  Restoring an earlier common-mode pair also restored its old 20 um by 0.5 um tail, while the DAC reference diode had moved to 40 um by 2 um. The cmfb tail then carried twice Idac, the loads four times their share, and the whole ladder sat at vcc - 0.3 V at code 57 while the ac response still looked right. The ladder-level check in the filter benches refused those operating points; the tail is back to the reference's geometry and the offsets read -14 to -40 mV at codes 0, 57 and 63 (tt).

Linearity bench and its save list
  The linearity run saves only the HBT terminals for the Vce scan, so the ladder-level check after the operating point found no ladder nodes and every attempt failed. The bench now also saves the ladder nodes and the common-mode reference.

Common-mode loops at code 0
  With every cmfb on V1 opened at once, the loop crossed unity at 54 MHz with 42 deg of margin at code 0 in the high range (stability bench, tt). The second pole sat near 45 MHz on the load gates: the reference diode of each cmfb carried a quarter of a load's current (25 uA at code 0) into about 0.55 pF of load gate capacitance. The diode now carries half a load's current from a tail of two DAC units a unit of cell, which doubles its gm, and the error pair has twice the width so its tail keeps the same drain level. The same bench now reads 52.5 deg (V1, code 0, high range) to 76.5 deg over every ladder and internal node, codes 0 and 63 and both ranges at tt. Doubling the tail without widening the pair lost the loop at slow and code 63: the ladder came up 372 mV below its reference after a power-up (powerup_63 bench, slow).

Noise totals of OSDI devices
  ngspice's integrated total of an OSDI device (PSP and r3_cmc) in the noise2 plot is larger than the root sum of squares of its own generators (an rsil Rv half read 167 uV against 65 uV from its generators), so the device totals added up to 1.09 mV against an output total of 0.86 mV. The noise bench takes each device's noise from its generators, which add up to the output total.

Dynamic-range search on a clipping edge
  At tt the HD3 of the filter moves from -44.2 dBc at 294 mVpp to -38.5 dBc at 308 mVpp and -17 dBc at 353 mVpp, so six transients did not bring the search within 0.5 dB of -40 dBc and no dr_db was printed (dynamic_range bench, tt). The search now has eight runs.
Input cell sinks in saturation at the slow corner (review finding 15)
  Gin was a plain cell behind the input buffer: the buffer's Vbe and the quad's two left its emitter sinks at 75 mV at 3.0 V and -40 C, carrying 0.23 of their current; gin_hd3 read -13.0 dBc at slow, and the filter's passband gain rose from -6.1 dB (tt) to +3.7 dB (slow). The input buffer's followers now close Gin's quad (spice/vi_input.sp): each follower carries the current of the opposite cross device, an output device beside each cross device takes half of its emitter current into the gain-cell diodes, and the four Vbe still cancel in pairs. One Vbe lies between the follower emitter and rv, the sinks sit at vcc - 0.3 V - 2 Vbe (0.93 V at slow), and there is no slow node and no loop to compensate. gin_hd3 now reads -57.1, -56.6 and -57.9 dBc (tt, slow, fast), and -57.7, -57.3 and -58.5 dBc with the input at vcc - 0.4 V; reset_ac reads -6.41, -6.65 and -6.54 dB at 10 MHz; linearity reads -63.8 dBc at tt (code 55, was -52.0) and -57.5 dBc at slow (code 56, was -40.1); gin_hd3 at slow with the input at vcc - 0.2 V reads -56.0 dBc (a copy of the deck, not a row). Gin's sinks keep 0.51 V above vdss at slow over the linearity transient (gin_sink_margin_v). Gin's output noise from 1 MHz to 1 GHz is 79.3 uV against 79.4 uV for the old cell (.noise of the buffer and cell alone into 50 ohm a side, tt).

Input cell gm 3 to 7 % low with 20-unit sinks
  Twice a ladder cell's sink and half its rv gave gm 0.966, 0.928 and 0.973 times a plain cell's at 100 MHz (tt, slow, fast; code 57, plain cell at vcc - 0.8 V). Gin's sink drains sit 0.5 V above a ladder sink's, where channel-length modulation adds 2 to 5 % current; at slow a ladder sink sits at 0.43 V, in the knee (vdss 0.32 V), and its output conductance (about 0.12 mA/V) in parallel with rv adds 3.6 % to the ladder cell's gm. Sinks of 22 units with two rv halves in parallel a side give 1.022, 0.991 and 1.024 with 40 um halves and 1.010, 0.979 and 1.012 with 40.5 um halves (0.999, 0.970 and 1.000 at 10 MHz); the ratio moves by under 0.3 % between codes 0 and 63 (tt, slow). Gin's gm phase at 1 GHz, buffer included, is -0.23 to +0.27 deg over codes 0 to 63 at tt, +0.44 deg at slow and +0.11 deg at fast (code 57), about 0.5 deg ahead of a plain cell's.

Input cell HD3 against its sink current
  At equal gm (rv scaled with the sink), gin_hd3 at slow read -52.3 dBc with 20 sink units, -56.4 with 22 and -50.8 with 24; with rv fixed at two 46 um halves, 18, 19, 20, 22 and 24 units read -46.7, -50.1, -54.0, -59.7 and -55.5 dBc. Two distortion terms of opposite sign cancel near 22 units; the sinks are 22 units.

Input cell as a listed cell
  With gin listed as a schematic cell, signoff wrote its children (vi_input, gain_cell, cmfb) into the filter benches' netlist a second time, ngspice took the copies, and the linearity bench's device scan refused the netlist ('subcircuit vi_input is defined twice'). gin is now listed with netlist = "spice/gin.sp", which the filter netlists include as it is. A deck bench that instantiates gin then lost vi_input, gain_cell and cmfb ('unknown subckt'), so the block benches (gin_hd3, input_buffer, gin_loop) build gin from its blocks, and the linearity bench adds gin.sp to the text it scans for devices. The clean form, outside this branch's files: include spice/gin.sp in filter_ac.sp, filter_tran.sp, cm_loop.sp and powerup.sp, add gin to cavel_bench.filter_text, and drop the gin cell.

Input cell gm at 10 MHz
  Gin's gm falls 0.27 dB (tt), 0.36 dB (slow) and 0.23 dB (fast) from 10 MHz to 2 GHz through the buffer (input_buffer bench), mostly below 100 MHz, from self-heating: the output devices run at 0.3 V more Vce than the cross devices. A 0.3 V collector drop on the buffer followers lowered Gin's gm at 10 MHz by a further 0.4 % against no drop (tt); the drop is 0.16 V.

Ladder sink headroom (review finding 16)
  The sinks share vbn with the tuning block's w=5u l=1u reference unit, so their vdss follows that unit's overdrive and no change of the sink lines alone lowers it at the same current: w=100u l=2u reads vdss 0.334 V against 0.318 V (slow), and w=40u l=0.8u 0.311 V with 4 % (tt) to 7 % (slow) more current. Doubling every device on vbn (tuning's xmn0, xmn1 and xmn2, the output buffer's xm1p, xm1n and xmat, and the sinks of vi_stage and vi_input) lowers vdss from 0.306 V to 0.235 V at slow, and four times to 0.184 V (single devices at 50 uA a unit, slow). Not applied: it touches the tuning block and the output buffer. The linearity bench's sink_margin_v (smallest vds - vdss over the transient, every ladder sink) reads 0.038 V at slow (gyrator B's sense cell and Gt5, vds 0.40 V against vdss 0.317 V) and 0.438 V at tt.

Input cell cross loop
  The quad of vi_input closes its cross connection in spice/gin.sp (xa to the buffer emitter bp, xb to bn), so benches/gin_loop.sp opens xa to bp with Middlebrook's double injection, as benches/vi_loop.sp does for the ladder quad. The deck writes gin_loop.txt (Tv and Ti, complex); T = loop.middlebrook(Tv, Ti). Run alone (make gin_loop) its post script prints gin_loop_gain_max and, only where |T| passes unity, gin_pm_deg. The stability bench can read it as it reads vi_loop.sp: loop_gain("gin", "gin_loop.sp", {"incm": 0.3}, "gin_loop.txt", 2, lambda v: loop.middlebrook(v[:, 0], v[:, 1])). The loop stays below unity, as the ladder quad's does: largest gain 0.154 (tt), 0.166 (slow), 0.150 (fast), so it has no phase margin and belongs with the largest-loop-gain figure (at most 0.5), not with the 45 deg rows.

selectivity_ripple
  With the new input cell (buffer followers closing gin's quad, 22-unit sinks), selectivity at slow reads 1.218 dB at code 56 (996 MHz) against 1.54 dB in the sign-off run with the old input cell; the mismatch samples at slow read 0.67 to 1.28 dB. reset_ac at code 57 reads 0.845 dB (tt, 0.846 dB with the old cell), 1.156 dB (slow) and 0.961 dB (fast, 0.961 dB with the old cell).

breakdown
  With the new input cell the largest Vce at tt, -40 C, 3.6 V is 1.320 V (linearity), on gin's output devices xq5 and xq6 (collector at the gain-cell diode, vcc - Vbe, emitter at vcc - 0.3 V - 2 Vbe); the old cell read 1.318 V there on its followers, which sat at the same levels. At slow, -40 C, 3.6 V the operating point still fails at code 31 with every solver aid (the first warnings name rv of gyrator A's return cell), so that condition has no figure, as before.

Return cell 23 % below twice the plain cell
  A return cell's two diode pairs share one V-I current, so each carried Ii/2 in Nx=4 while its output pairs carried 2 Io in Nx=4: the diodes ran at half and the outputs at twice the plain cell's density, the ohmic drops no longer cancelled, and each output read 23 % below twice the plain cell's gm (code 57, tt, 27 C, a return cell added to the voorman_cell bench). The sense cell read -3.6 % at 100 MHz for the same reason (diodes at twice the density). The gain cell now takes the diode current `ii` in V-I currents besides `units`: diodes Nx = 4 ii (plain 4, sense 8, return 2) and outputs Nx = units (plain 4, sense and return 8), so every device runs at the plain cell's density. voorman_cell at tt, 100 MHz: sense -0.003 %, return -0.94 %.

Ro Io / Vt of the gain cell
  Attempt for the goal Ro Io / Vt <= 0.1 at -40 C, code 63 (scratch runs of the voorman_cell deck, tt, DAC 1.3 times today's): Nx=4 outputs at 0.77 mA give 0.30; two Nx=4 a side 0.15, four 0.077. The excess phase of the plain cell at code 57, 27 C went from -0.26 deg to -0.78 deg (two a side) and -1.82 deg (four a side), and at code 0, 85 C to -2.8 and -5.5 deg: the diode node pole C/(Ii/Vt) grows with the output area, and a return cell, with two output pairs on one diode node, doubles it. Cross-connected dummy collectors (Cbc neutralisation) took code 0, 85 C from -5.5 to -3.2 deg but added lag at code 57. Kept at one emitter per DAC unit (0.30 at -40 C, code 63); the goal stays open until a lead in the V-I stage (a capacitor across rv) can carry larger output pairs.

Drawn gyrator: cross nets through the channel
  The first layout brought every terminal to a track of one channel, so the quad's cross nets (xa, xb) carried 16 fF each. With the extracted core the sense gm read -3.1 deg at 1 GHz against -0.4 deg on the schematic (a scratch deck: the gyrator alone at code 57, tt, its outputs held by sources), and reset_ac read a 10.1 dB ripple. Capacitance on xa and xb alone gave -2.9 deg of that. The cross nets are now wired inside each quad on metal4 and metal5 (4.4 fF each); the sense gm reads +0.07 deg at 1 GHz and reset_ac at tt reads 1103 MHz, 3.06 dB ripple and 69.8 dB rejection, against 1118 MHz, 2.33 dB and 65.4 dB on the schematic with today's gain-cell sizes.

Drawn gyrator: diode nodes across other cells
  Placing each cell's v-i stages away from its gain cell left the diode nodes on tracks 250 um long (50 to 64 fF, 10 fF of it to vbn and 10 fF to the other cell's diode node); their capacitance alone gave -0.8 deg of sense gm phase at 1 GHz. The block order now keeps each gain cell beside its v-i stages (36 and 44 fF). A second step joined the diode nodes inside each emitter array (dp on metal4 along the far row, dn on metal5 along the near row, one stub to the channel for the v-i stages): the return cell's diode nodes went from 44 and 40 fF to 27 and 29 fF, the return gm phase at 1 GHz from -2.90 to -2.21 deg (schematic -1.94 deg), and reset_ac at tt read 1096.7 MHz, 2.07 dB ripple and 72.1 dB rejection.

Drawn rv halves read 1.9 % low
  A common-centroid rv pair needs each half split. Two parallel w=0.5u l=46u stripes read 1.9 % below one w=1u l=46u stripe (the model widens each stripe by 10 nm), which LVS accepts once it merges them but which raised the core's gm against the plain cells'. Each half is now two parallel w=0.5u l=46.9u stripes in spice/vi_stage.sp and in the layout: 0.004 % from the old half.

Sink fingers in the extraction
  Magic extracts each sink finger with the diffusion the PCell draws (ten fingers, about 10 um2 of drain on ep and en against the schematic's 17 um2). With the wiring capacitance left out, that alone moved the sense gm by -1.35 deg at 1 GHz (schematic sinks put back into the extracted core restored -0.43 deg); with the wiring, the ep and en tracks (21 fF) more than make it up. The V-I stage's phase depends on the ep and en capacitance.

Layout rules met on the way
  TGO.e: neighbouring hv devices 0.73 um apart in thick oxide; each device now keeps 0.9 um more. NBL.a: the generated buried layer of a PMOS well left a notch beside the ntap1's own; the joined well now reaches 1.3 um past the tap. The four-stripe rhigh is drawn with the PCell's stripe length, l=33.3u: LVS reads 136.7 um for it (0.5 % from 136 um) and the model 135.2 um.

Drawn gyrator: common-mode margin of the core
  gyrator_stability, gyrator_loops bench. With the cmfb sizes of the first circuit (6 um by 2 um error pair a unit, quarter-size load diode) the extracted core read 34.2, 35.2 and 31.4 deg (tt, slow, fast; node a, code 0, high range) against 39.6 deg on the schematic at tt. Drawing each cmfb above the channel with its sense midpoint wired locally (midpoint 20 to 13 fF) raised tt to 37.0 deg. Scratch runs of the tt deck showed that the extracted wiring capacitance raises the margin (33.97 deg with all of it removed) and that the loss against the schematic comes from the MOS fringe capacitance that the extracted devices leave out (pre_layout=0; 38.8 deg with it put back and no wiring). With the present cmfb (two 6 um fingers a unit, half-size load diode, twice the tail) and its tail and load diode moved below the channel, the sign-off of signoff/gyrator.toml reads 50.3, 52.0 and 46.6 deg (tt, slow, fast; node a, code 0, high range), and reset_ac with the extracted core reads 1096.2, 1162.9 and 1154.2 MHz with 1.85, 1.22 and 2.02 dB of ripple (tt, slow, fast; the schematic reads 1116.8 MHz and 1.99 dB at tt).

Operating point of the filter at fast with the extracted core
  The flat extraction carries none of the leaf cells' .nodeset lines. With the benches of the first circuit, reset_ac at fast found no operating point within its 10 minutes (gmin and source stepping failed, then the transient operating point); nodesets for the core's inner nodes, as the leaf cells give them, found it in 68 s in a scratch copy of the deck. The present benches start from a power-up state where an operating point fails, and reset_ac at fast with the extracted core reads 1156.4 MHz, 2.26 dB ripple and 71.1 dB rejection in under 2 minutes.
Cell gm following 1/rsil over temperature
  Io and Ii both came from one Vbe-plus-PTAT core over rsil, so G was flat and gm followed 1/rsil (+3100 ppm/K): a plain cell read 2.28 mS at -40 C and 1.48 mS at 85 C at code 57. The DAC now takes its reference from rppd (+170 ppm/K) with no second loop: the core current over an rsil resistor gives a flat 1 V, and a level-shift diode and a follower of equal density copy it onto a 20 kohm rppd resistor, whose current feeds the DAC bias mirror. The Vbe of the two devices differ only by Vt ln of their current ratio, which moves with rsil against rppd (about 5 mV of 1 V over the range). Ii, the common-mode reference and vbp stay over rsil, so Ii Rv is flat. cell_gm_temp at tt (DAC at 1.15 times): code 63 2.104 mS at -40 C and 1.894 mS at 85 C (-10.0 %), code 0 0.444 and 0.369 mS (-16.9 %); slow -12.7 and -19.7 %, fast -9.4 and -15.7 %. The rest of the drift is the gain cell's own: the diodes' ohmic drop Ii Rd / Vt falls from about 0.24 to 0.09 over the range, since Ii follows 1/rsil and Vt rises. (A first version of the bench read only half of this, because ngspice's reset after alterparam restored the corner's temperature; the temperature is now set after each reset.) The DAC mirror was first widened 1.3 times (9.88 um) to centre the range; at slow, 85 C, code 63 (low range) the whole ladder then sat 0.22 V below the common-mode reference (cmfb pair split 112 to 165 uA, its tail 21 % instead of 25 % of the gain-cell tail), which the filter benches refuse. 8.36 um and 8.74 um gave -0.11 and -0.13 V there (scratch runs of that tuning deck, gain-cell self-heating off); the mirror is 8.74 um, 1.15 times the old DAC at 27 C.

Self-heating
  Self-heating is on in every HBT except the two diodes of the reference core, with the thermal nodes seeded (gain-cell outputs 2 K, diodes 1 K, level shift 0.5 K). With it on in the core too, the whole filter's operating point at slow, 85 C (code 0, low range) failed with and without the node shunt (trouble on the core's q1) and needed the gmin aid; with the core's two diodes off it converged without aid. They dissipate under 20 uW each. The voorman_cell figures are read at 100 MHz, above the 5.2 ns thermal time constant.

Low-range ratio
  The banks were three times each node's planned high-range total, but the high-range totals carry more device and wire capacitance than planned: at slow, -40 C the low range read 3.15 times below the high range at code 0 and 3.18 times at code 63 (tuning bench). Every bank is scaled by 1.386 (to 3 times the measured total), and the switches follow at 135 um per pF; the bench loads of the bank line are now 3927 um of switch gates.

tuning_high_top
  With the DAC over rppd at 1.15 times the old 27 C current and the old node capacitors, code 63 read 995.4 MHz at slow, 85 C (tuning bench; low range 52.5 to 258.3 MHz, high range 200.5 to 995.4 MHz there). At 1.3 times, slow, -40 C read 292.5 to 1283.7 MHz, but slow, 85 C failed on the ladder level (above). The node capacitors are now 10 % smaller in area (a scratch run of that deck at 8 % gave 1045.3 MHz at slow, 85 C, code 63).

Bank line kick past vddd (lv_device_voltage)
  The range_hi edge coupled through the bank driver's gate-drain capacitance while the other device held the line: 1.3235 V at fast with the larger bank load (startup bench). A 10 kohm rppd in series with the driver's gates gave 1.3207 V, 40 kohm 1.3202 V; with 40 kohm and 1 pF (a 50 ns edge, bank_edge_ns 10.4 at fast, -40 C) the line peaks at 1.3200315 V, 31 uV above vddd, printed as 1.32 (fast, both temperatures). What is left is the same coupling at the slower slope; a line that peaks exactly at vddd would need a driver that does not hold the line through a resistive channel during the edge.

Operating points at -40 C
  After the merge of the common-mode changes from main (cmfb tail of two DAC units a unit of cell), every whole-filter operating point at -40 C in the tuning bench failed (tt, slow and fast) and the bench's power-up start supplied it; the figures came out, at several minutes a case. The same decks failed with the thermal nodes seeded at 0 and with self-heating back on in the reference core, so neither the seeds nor the core's self-heating is the cause; it was not traced further.

cell_output_conductance
  gm r_out at the reset code, 100 MHz (voorman_cell): 196.5 at tt, 296.9 at slow, 135.1 at fast (code 42, DAC at 1.15 times); at code 57 it read 153.0, 246.6 and 100.0. The output conductance rises with Io while gm compresses, so gm r_out is about the loads' and pair's Early voltage over Ii Rv. Attempt (scratch voorman_cell deck, tt, DAC 1.3 times, code 57): loads of 44 um by 2 um a unit read 306.7 (42 um: 320.8) against 131 with 20 um by 1 um, with the held-output imbalance 19 uA against 32 uA today; not applied, because the cmfb's load reference diode (cmfb.sp) must take the same geometry and the larger load gates (4.4 times the area) load the common-mode loop.

selectivity_ripple
  Attempts on this branch (selectivity at tt, DAC over rppd at 1.15 times, node capacitors 10 % down): gain cells sized to their current (return outputs Nx=8, return gm -0.8 %, return excess phase -2.07 deg at 1 GHz) read code 42 and 1.97 dB; return outputs Nx=4 (scratch, return gm -13.8 %, -1.10 deg) code 47 and 1.26 dB; every device Nx=4 as before (return gm about -23 %) code 55 and 0.91 dB. Main at the same time read code 56 and 1.18 dB. The old ripple leaned on a return cell 23 % weak; with the return at twice the plain gm the gyrators need about 2 deg of lead in the return cell (a capacitor across the return cell's rv, or the node capacitors recomputed with the cells' phase), which the V-I stage and the gyrator files hold.

Noise with the gain cells sized to their current
  noise bench at tt, code 42: 931.2 uV (1 MHz to the 1002 MHz cutoff) against 764 to 865 uV before, with the node capacitors 10 % smaller and the cells at code 42. The sense cells give 47.5 % of the noise power, the return cells 37.9 %; by generator the collector shot noise 33.8 % and the base and emitter resistances (rbi, rbp, rb, re) 47.5 %. Each return-cell diode (Nx=2 at Ii/2, so at the plain density) gives 2.0 to 2.2 %, as much as a sense-cell output device; larger return diodes trade that against the return gm (design note on the return cell above).

Reset code
  selectivity at tt puts 1 GHz at code 42 (1002.2 MHz); the tuning bench at tt then reads a reset error of +7.4 % at -40 C and -4.8 % at 85 C (against +28.7 % and +15.9 % at code 57 on this branch, and 1222 and 929 MHz at code 63 before the DAC moved to rppd).

Operating points at -40 C with self-heating in every HBT
  With self-heating on in every gain-cell output pair, the whole filter's direct operating point at slow (-40 C) ran through gmin and source stepping into ngspice's transient operating point and failed after two to five minutes (reset_ac, code 31 to 42). Seeded thermal nodes (tt values or zero) and the level-shift devices of the DAC reference without self-heating did not help; the gain cells without it converged at once. A power-up transient at slow, code 0 stopped at about 400 ns with 'timestep too small' and a NaN in the thermal limiting function, first in the output buffer's second follower and, with that device's self-heating off, in Gt5's output pair; gear integration let the same power-up finish at code 42 but not at code 0. The output pairs of the schematic cells (Gin, Gt1, Gt5) now run without self-heating, and the drawn core, whose extraction carries no selft parameter, keeps it on every device; reset_ac at slow then converges directly (927 MHz at code 42, ripple 0.99 dB, extracted core). Finding 19 stays open for the three schematic cells.

Power-up start of the filter benches
  A filter deck whose operating point fails or lands off the ladder level is run again with .nodeset lines from the last point of a 2 us power-up transient (supplies ramped over 100 ns, banks as the range asks, gear integration) at the same code and range, in the same run folder and with the same mismatch seed. Later decks of the same run and range start from that state and power up again only where the operating point then fails or lands off the level. In a selectivity run at tt with ten mismatch samples, on the circuit before the gain cells were resized (stopped after seven samples), sample 3 failed three direct operating points and finished from the power-up state (ripple 1.50 dB), and sample 1's ladder sat 24 to 27 mV from its reference after its power-up start.

Ripple with the return cell at twice the plain gm
  Once the return cell reached twice the plain cell's gm (gain cells sized to their current), its excess phase of about -2 deg at 1 GHz raised the ripple at tt to 1.64 dB on the schematic and 2.02 dB with the extracted core (reset_ac, code 42). Attempts, each a capacitor across the return cell's rv (voorman_return, schematic core): 3 fF gave 1.05 dB, 4.5 fF 1.08 dB, 6 fF 1.17 dB, 9 fF 1.39 dB and 12 fF 1.63 dB at tt; 6 fF gave 1.73 dB at slow and 1.11 dB at fast at the same code. The response then droops 1.06 dB near 300 MHz, so the remaining ripple is loss (gm r_out near 200 and the 400 kohm sense) rather than phase. The lead capacitor is not applied: it needs a cap_cmim drawn inside the core, and the droop would still hold the ripple above 1 dB.

Extracted core in both gyrator positions
  With the gyrator listed with its layout, every filter bench simulated the flat extraction in both positions. Its netlist carries none of the cells' .nodeset lines, and after the gain cells were resized the whole filter's direct operating point failed at fast (trouble on the reference core's q1 after gmin, source stepping and ngspice's transient operating point) and at tt, -40 C, and in four of the first seven mismatch samples; each then took a power-up start of several minutes, and the sign-off had finished two of its benches after 25 minutes. The filter benches now simulate the gyrator's schematic, which has no estimated wire loads (the extraction adds 1.8 pF of wiring over the core, 33 to 50 fF on each ladder node). The extraction is judged alone by signoff/gyrator.toml, and the rows marked extracted in the specification are judged on the schematic core until the extracted netlist gets start values of its own.

Sign-off beyond its time: ngspice's transient operating point
  The first complete CI run of this version (fresh clone, 8 cores) took 78 minutes and the stability bench timed out at every corner after 30 minutes. Each common-mode loop deck at code 63 in the low range failed its direct operating point (a NaN in the HBT model's thermal limiting function on the first Newton steps), went through gmin and source stepping and then through ngspice's built-in 10 us transient operating point, which ran 4.5 minutes and failed with 'timestep too small' before the bench's own power-up start took over (66 s). Each of the five nodes repeated it, and so did tuning at fast and the mismatch samples of selectivity. The transient operating point is now off in every deck the benches run (optran with a zero step), so a failed direct attempt costs 20 to 40 s, and once a run and range has a power-up state its later whole-filter decks start from it. The gyrator_loops deck no longer runs an extra op, and both common-mode loop decks (cm_loop, gyrator_loops) switch from voltage to current injection with alter in place of alterparam and reset; their loop data are identical to the old decks' (a cm_loop deck at tt and a gyrator_loops deck at fast compared to the last digit). Single-bench runs (signoff sim, one corner each): stability at tt 5 min (was 25 min in CI), tuning at fast both temperatures 5 min on two cores (was 21 min), selectivity with ten mismatch samples at tt 6.8 min on four cores.

Amplitude search at fast: HD3 too steep for a 0.5 dB window
  dynamic_range at fast printed no figure in the CI run: its search ran out of its eight runs. HD3 crossed -40 dBc between 307.2 mVpp (-40.57 dBc) and 309.8 mVpp (-39.79 dBc), about 0.3 dB of HD3 per 1 % of amplitude at the clipping onset, so no run could land in the 0.5 dB window (single run, signoff sim dynamic_range --corner fast). The search now also settles when the bracket between the largest amplitude that meets the limit and the smallest that misses it is within 1 % (0.09 dB of dynamic range), and reports the amplitude that meets (status bracket_closed, unit tests with a step law at two tolerances). Its first run is 450 mVpp in place of 600 mVpp (-12.8 dBc at fast), which saves a run.

Extracted core in the filter, second try
  With the optran change, the extracted core listed in every bench (a scratch configuration under build/) ran selectivity at tt in 2.5 min with direct operating points: code 43, 996 MHz, ripple 1.82 dB, rejection 67.6 dB (schematic core 1.71 dB at code 42). At slow, stability's first common-mode deck failed its operating point and its power-up stopped at 408 ns with 'timestep too small' and a thermal NaN in the output buffer's second follower; reset_ac at fast had not finished its power-up start in 10 minutes; linearity at slow, -40 C, 3.6 V read -50.6 dBc at code 51. The filter benches stay on the schematic core (pending row extracted-core-in-filter).

Common-mode loop decks without the ladder-level check
  The cm_loop deck printed no ladder offsets, so its operating point, direct or from a power-up state, was taken without the check that the filter decks get. It now runs an op that prints them before the loop analyses, and the bench refuses a deck that prints none or sits more than 150 mV off the reference. At tt (scratch run of the bench's own start-up code): node 3 at code 0, high range, -14 to -16 mV directly; node 1 at code 63, low range, failed its direct operating point and read -44 mV from its power-up state; its loop data are the old deck's to the last digit.

Amplitude search at slow and fast: steps that fall short
  With the 1 % bracket in, the next CI run (fresh clone, 32.5 minutes) still gave no dynamic range at slow and fast: eight runs ran out. HD3 bends upwards near the limit, so the straight-line step from the meeting end fell short twice in a row (224 and 238 mVpp at slow), and the fallback to the geometric midpoint then overshot to 279 mVpp. A second step from the same end is now a secant through that end's last two points. Replayed on the HD3 points of that run (piecewise in log amplitude), the search settles in 6 runs at slow, 7 at tt and 7 at fast with its first runs at 180 and 450 mVpp. The first low run moved from 100 to 180 mVpp, which met the limit by more than 5 dB at every corner in that run, and the bench allows nine runs. A unit test holds the search to the slow points.

Model outputs not a number at every code
  The first model step run wrote NaN from its first sample at tt, code 42. The model holds its ladder and drives NaN while a code or range pin is unknown, and that test was $isunknown of the concatenation of the pins, for which Icarus 13 returns 1 although every bit is known (a short test module, run again later, gave 1 for $isunknown({code, range_hi}) both in an initial block and in an automatic task, and 0 for $isunknown(code) alone; the first reading, that only the task misread it, was wrong). The test is now a reduction XOR of the pins compared with x, and the model bench reads 0.33 % cutoff error at tt.

Node capacitance against the bank sizes
  The model bench measures each node's high-range total a side (capacitors with the banks off, and the admittance of every cell on the node) at 918, 825, 1282, 1070 and 906 fF for v1, i2, v3, i4 and v5 at tt, against the 651, 832, 1053, 1109 and 790 fF that cavel_core's bank values are three times. The plain cell's output alone holds 119 fF a side (output pair, load devices and the cmfb feed-forward capacitors) and the return pair 184 fF. With the banks on, each node holds 3.0 (v1), 3.8, 3.3, 3.9 and 3.4 times its high-range total rather than four times. The low range still meets its tuning rows, and the model's low-range cutoff at code 42 is within 0.8 % of the transistors' at every corner.

DAC law into the filter's tails
  The dac_law bench steps the tuning block through codes 0 to 63 with the 90 tail units of the whole filter on vtail (60 gain-cell units at the output-pair emitters and nine cmfb tails of 30 units in all). The largest step error is 0.021, 0.019 and 0.023 LSB at tt, slow and fast, and the law rises at every step, but the span from code 0 to 63 is 6.03, 6.06 and 5.99 against the ideal 75/12 = 6.25. A straight-line fit at tt puts the always-on cell at 12.7 LSB and bows by 0.18 LSB at most, so the span is lost at the bottom of the law rather than in single steps. The tuning rows still hold their ranges with it; no change was made.

Control logic in the function bench
  function_typical runs the whole filter with tune_ctrl on its code and range pins: Icarus simulates the RTL inside ngspice through d_cosim (one input vector of clock, reset, load and data, one output vector of code and range), and dac_bridge outputs at vddd levels with 50 ps edges drive the pins through 1 kohm. Four behaviours of the co-simulation set the deck's form. A vvp simulation runs once in an ngspice process ("This VVP simulation has already run and can not be reused"), so the deck has no op before its transient and takes the ladder offsets from the transient's first point. Icarus advances only when ngspice time has moved by one Verilog time unit, so the logic's outputs are still at zero during the operating point, which then fell to code 0 in the low range; the pins are held at the reset code's levels by .ic for the operating point only, and the logic drives them from its first clock edge on. A d_source row earlier than about 0.15 ns was lost together with every row after it (the logic then drove code 0 for the whole run), so the first clock edge is at 0.2 ns. d_cosim delays its outputs by 1 ns unless its delay is set (1 ps here). XSPICE devices also cut trtol to 1, and the deck sets xtrtol back to ngspice's default of 7. At tt the bench read code 42 and range 1 from the pins, 64.17 dB against 64.12 dB with ideal pin sources, in 81 s against 100 s; the ladder offsets match the ideal-source run, and the differential output differs from it by at most 0.13 mV in the first 10 ns and 0.03 mV over the 30 to 70 ns window of the spectrum.

Control logic floorplan too small for the power grid
  The first flow run sized the core from a 25 % utilisation of tune_ctrl's cells, and the floorplan stopped at the power grid (PDN-0185: 49.92 um too narrow for the stock TopMetal1 straps at a 75.6 um pitch and a 13.6 um offset). The flow's configuration now fixes a 100 um core inside a 140 um die, which leaves room for the rings and two straps each way.

Logic bench passing a model that ignores the code
  Run by hand against a copy of the model whose gm did not follow the code, the first version of the logic bench failed its four high-range checks but passed the low range's, because the half time at code 63 came out 0.01 ps below that at code 42 from the state left by the previous step. Each check of a higher code now asks the half time to fall by at least half of the DAC law's ratio (12 + code), and the same broken copy fails five checks. A copy without the low-range banks fails the two range checks (ratio 1.00), and a control logic with its range bit inverted fails 15 checks.

crossing-gin-hd3: Gin's HD3 at slow_bcs
  gin_hd3 read -39.6 dBc at slow_bcs (ss, best-case passives, 3.0 V, -40 C), -42.4 at slow and -50.7 at tt. A copy of the bench deck with ammeters in vi_input and gain_cell (scratch, under build/) showed the V-I part linear at tt, slow, fast and slow_bcs: the difference of the output devices' collector currents into the diodes read -69.7 to -75.9 dBc, and V(ep) - V(en) -70.3 to -74.5 dBc. The distortion came from Gin's gain cell: its diodes (four emitters a side) carried the V-I current of 0.55 mA a side at tt and 0.82 mA at slow_bcs (the sinks' bias rises as rsil falls), while the output pair (four emitters) shared the DAC tail, so the diodes ran 1.17 (tt), 1.40 (slow) and 1.53 (slow_bcs) times the output pair's current density, and 1.06 at fast (-56.4 dBc). The ohmic drops then no longer cancel in the translinear loop, and HD3 followed that ratio. Diode self-heating was not the cause: the diodes with self-heating off read -39.5 dBc at slow_bcs.
  Attempt 1 (the ammeter copy): diodes of five emitters a side (gain_cell ii=1.25) read -58.9, -51.7, -57.3 and -47.1 dBc at tt, slow, fast and slow_bcs; six emitters (ii=1.5) read -51.8, -55.8, -52.1 and -59.0. Five emitters lowered Gin's output at 400 mVpp by 2.5 % at tt, six by 4.2 %; with five and rv halves of 39.5 um (the real cells, signoff sim) gin_hd3 read -46.5 dBc at slow_bcs and the output at 400 mVpp was back at tt, but the small-signal gm was still 1.6 % low (input_buffer bench) and reset_ac read -6.50 dB at 10 MHz against -6.36 dB.
  Attempt 2, applied: five emitters a side in gin, and rv halves of 38.8 um in place of 40.5 um, which holds Gin's small-signal gm at tt (gm_ms 3.197 mS against 3.195; fast 3.432 against 3.395, slow 3.108 against 3.169). gin_hd3 (worse input common mode) reads -58.0, -50.7 and -56.5 dBc at tt, slow and fast, and -56.7, -46.2 and -55.1 dBc at fast_low, slow_bcs and fast_wcs (signoff sim, one bench and corner each). reset_ac at tt: code 42, 1003.7 MHz, -6.35 dB at 10 MHz (was -6.36 dB), ripple 1.71 dB. The input buffer's common mode is unchanged and its largest vce moved by under 5 mV.
  Effects on the filter, with the output buffer change below in place (signoff sim, one bench and corner each): linearity reads -54.36, -58.71 and -58.99 dBc at tt, slow and fast (at slow -45.32 dBc on the circuit before, run here; -54.23 and -54.28 dBc at tt and fast in the README's CI figures), so linearity_stretch is met at slow; at the breakdown row's conditions it reads -51.39 and -50.61 dBc at tt, -40 C and 85 C, 3.6 V, -45.97 dBc at fast, -40 C, and -44.93 dBc at slow, 85 C, 3.6 V against -49.86 dBc before. There Gin alone reads -53.6 dBc against -56.5 (gin_hd3 at slow, 85 C, 3.6 V), so the filter moved more than Gin: the two distortion terms now add where they partly cancelled before (not analysed further; no row is judged there). Gin alone at -40 C reads -50.3 dBc at tt and -49.8 dBc at fast (was -42.7 and -43.0), and -54.7 dBc at tt, 85 C (was -56.2). dynamic_range at slow reads 41.25 dB (README: 40.23), noise at slow 731.5 uV (README: 734.1), and stability at tt 52.99 deg, 68.92 deg and a loop gain of 0.2169, as in the README.

crossing-output-buffer-flatness: output buffer peaking at fast_wcs
  output_buffer_flatness read 0.125 dB at fast_wcs (ff, worst-case passives, best-case HBT, 3.6 V, 85 C) against 0.051 dB at fast. A copy of the bench deck with a sweep to 20 GHz and the gain to each internal node (scratch, under build/) put the whole deviation in the output follower: the shift node was flat within 0.011 dB to 2 GHz, and the output rose 0.125 dB at 2 GHz. Without the sampler the output drooped 0.084 dB at 2 GHz, and with the shunt nmos's gate held at its operating point by 1 Mohm and 1 nF it drooped 0.65 dB, so the peaking is the shunt loop's inductive output impedance against the sampler's switch and hold capacitor. Worst-case rsil (7.98 ohm a square against 6.02 at the fast corner) makes rc2 a third larger and so lowers the follower's current, the loop's gm and its bandwidth.
  Attempt 1 (the copy, fast_wcs): a capacitor across rc2 of 20, 50 or 100 fF read 0.122, 0.116 and 0.104 dB; 20 to 200 fF from the output to col2 made it worse (0.140 to 0.224 dB), 10 and 30 fF from the shift node to col2 read 0.119 and 0.096 dB with up to 0.03 dB more loss at 10 MHz; a shunt nmos of 60, 80 or 140 um read 0.100, 0.116 and 0.136 dB; rc2 of 189 um read 0.095 dB.
  Attempt 2, applied: rc2 of 172 um in place of 215.2 um, about 2.0 mA a follower at 3.3 V in place of 1.5 mA (the copy read 0.074 dB at fast_wcs and at most 0.046 dB at the other five corners). The bench (signoff sim, one corner each) reads flatness 0.038, 0.034 and 0.046 dB at tt, slow and fast (was 0.055, 0.029 and 0.051), and 0.037, 0.044 and 0.074 dB at fast_low, slow_bcs and fast_wcs (was 0.032, 0.038 and 0.125); the output common mode reads 0.2519, 0.2354 and 0.2660 V at tt, slow and fast and 0.2564, 0.2277 and 0.2756 V at the crossings (each within 0.6 mV of before); the gain at 10 MHz falls by 0.005 to 0.013 dB. reset_ac at tt: code 42, 1003.5 MHz, ripple 1.70 dB. The power bench at tt reads 152.11 mW against 149.84 mW before. Beyond the corners (signoff sim with --at): flatness 0.060 dB at fast, -40 C, 0.063 dB at slow, 85 C, 3.6 V, and 0.046 and 0.050 dB at fast_wcs, -40 C and 27 C.

Extracted core in the filter, third try
  With the gyrator listed with its layout in every filter bench (signoff sim, one bench and corner at a time, a machine shared with other runs, so wall times are long), the flat extraction starts as the schematic does: cavel_bench maps the leaf cells' .nodeset lines onto its flat nets (52 start values, 22 of them thermal nodes, each device found by its model and its collector, base and emitter nets) and adds them inside the extracted subcircuit of a copy of the netlist. Every operating point of these runs, tt included, leaves ngspice's first Newton iteration on a NaN in the HBT thermal limiting function and goes on through gmin stepping. Attempts, in order:

  1. Extraction without start values: reset_ac at tt 13 s, 980.4 MHz, ripple 2.01 dB, rejection 67.7 dB. At fast the direct operating point failed, the power-up start gave it in 4 min 38 s (1117.2 MHz, 2.12 dB, 68.7 dB). The schematic core's direct operating point fails at fast at code 42 too (scratch copy of the deck).
  2. Leaf start values, with 1.3 K seeds on the output pairs' thermal nodes (1.28 K in an extracted operating point at tt): the direct operating point at fast still failed (67 s), and reset_ac at fast passed its 10 minutes on the loaded machine. selectivity at tt read code 43, 996.0 MHz, ripple 1.82 dB and rejection 67.6 dB in about 2.5 min; of the mismatch samples 2, 8 and 10 read 1.73, 1.72 and 2.80 dB, samples 3 and 4 failed their operating point from the power-up state, and samples 1 and 7 were still powering up after 17 min.
  3. The gain-cell output pairs run with selft=0 in the schematic, and the extraction cannot carry that parameter, so the extracted output pairs were the only self-heating output pairs in the filter. From the settled power-up state of mismatch sample 3 (tt, code 31) the operating point failed in 2 min 9 s with them self-heating and converged in 1 min 20 s with selft=0 on those six devices of each core. cavel_bench now puts the schematic's selft on the extracted devices with the same model and terminals. reset_ac at fast then converged directly in 46 s (1118.5 MHz, ripple 2.20 dB, rejection 68.8 dB; 78 s without the leaf start values), selectivity at tt read code 43 and 1.96 dB, and stability at tt ran in 3.5 min (common-mode margin 52.4 deg, reference loop 68.9 deg, largest local loop gain 0.217). stability at slow failed: its first deck's direct operating point fails with the schematic core too, and the extraction's power-up stopped at 409 ns with a thermal NaN in the output buffer's second follower (also with 0.1 ns steps, at 402 ns, and at code 42, at 286 ns), while the schematic core's power-up at slow, code 0 finishes in 42 s.
  4. The power-up start runs on the schematic core and its final state is renamed onto the extraction's flat nets (474 nodes; 42 that the extraction leaves unnamed are left out); a scratch copy of the slow deck above converged directly from it in 6 s. stability at slow then ran in 8.8 min with three power-ups of the schematic core: common-mode margin 53.3 deg, reference loop 69.3 deg, largest local loop gain 0.244. linearity at tt read code 43, -54.6 dBc and 1.265 V, at -40 C and 3.6 V code 38, -43.8 dBc and 1.429 V, at 85 C and 3.6 V code 47, -57.4 dBc and 1.440 V (17.8 min for the three, one after the other). stability at fast, still with attempt 3's netlist, read 51.5 deg, 68.6 deg and 0.212, but every deck went through gmin stepping and the bench took 22.6 min. Mismatch sample 3 at tt still found no operating point at code 39, directly or from the schematic-core state.
  5. ngspice named the cause in that sample: a singular matrix at the inner base of x259, a drawn dummy HBT with every terminal on ground (32 such dummies in the core: 20 HBTs, 6 rhigh and 6 rsil stripes). LVS drops shorted dummies, and they carry no current and hold no charge between nets, so cavel_bench drops them from the extraction too. The sample's direct operating point at code 39 then converged in 10 s (47 s and a failure with them); with the output pairs self-heating again it failed, so both changes stay. reset_ac at fast took 90 s (code 42, 1118.7 MHz, ripple 2.22 dB, rejection 68.9 dB, from the schematic-core power-up, whose operating point now converges without gmin stepping), and selectivity at tt read code 43 and 1.97 dB, with samples 1 to 3 at 1.94, 2.03 and 2.70 dB (codes 44, 42 and 44).
  6. With attempt 5's netlist, single runs: selectivity at fast code 35, 997.2 MHz, ripple 1.86 dB, rejection 67.0 dB (87 s) and at slow code 47, 993.4 MHz, 0.94 dB, 66.1 dB (53 s); selectivity at tt with samples 1 to 4 in 5.1 min, samples at 1.94 to 2.70 dB; stability at slow 53.3 deg, 69.3 deg and 0.244 in 6.9 min and at fast 51.5 deg, 68.6 deg and 0.212 in 5.0 min; linearity at slow, -40 C and 3.6 V (breakdown) code 51, -50.5 dBc and 1.388 V in 5.2 min, a condition where the schematic core had found no operating point in an earlier version. linearity at slow (3.0 V, -40 C) read code 47, -45.7 dBc and 1.331 V (4.1 min) and at fast (3.6 V, 85 C) code 35, -54.6 dBc and 1.468 V (4.7 min). Against the schematic core in the last CI run (tt, slow, fast) the ripple moves from 1.71, 0.93 and 1.80 dB to 1.97, 0.94 and 1.86 dB, the rejection from 64.5, 63.1 and 64.2 dB to 67.8, 66.1 and 67.0 dB, the common-mode margin from 53.0, 53.6 and 52.3 deg to 52.4, 53.3 and 51.5 deg, and the HD3 from -54.2, -45.3 and -54.3 dBc to -54.6, -45.7 and -54.6 dBc.

  The filter benches now list the gyrator with its layout. The linearity bench's sink_margin_v finds the ladder sinks through vi_stage instances, so with the flat extraction it reads Gt1 and Gt5 only. Not run with the extraction on this branch: tuning, dynamic_range, noise, power, function, function_tuned, model, powerup and the curves, and the whole sign-off.


Excess phase of the gyrator cells at 1 GHz (review findings 24, 31 and 32)
  Before this change, voorman_cell (signoff sim, commit beaacfb, code 42) read the return cell at -1.01, -1.99 and -3.15 deg at tt and -40, 27 and 85 C, -1.05 and -4.23 deg at slow and -0.62 and -2.16 deg at fast (-40 and 85 C), and the sense cell at -0.01, -0.51 and -1.16 deg at tt, +0.26 and -1.70 deg at slow and +0.12 and -0.65 deg at fast. The schematic core in the selectivity bench (scratch configuration without the core's layout, same commit) read 0.84 dB of ripple at tt, -40 C (code 37) and 3.51 dB at tt, 85 C (code 45).

  A copy of the deck with ammeters between the V-I collectors and the diode nodes (scratch run, build/, same commit; code 42 at tt, 47 at slow, 35 at fast) splits each cell's phase at 1 GHz into the V-I current into the diode node, the diode-node voltage over that current, and the output current over the diode-node voltage:

  ==================  ======  ======  ======  ======  ======  ======  ======
  part (deg)          tt -40  tt 27   tt 85   ss -40  ss 85   ff -40  ff 85
  ==================  ======  ======  ======  ======  ======  ======  ======
  V-I, held node      +0.92   +0.73   +0.44   +1.42   +0.33   +0.88   +0.59
  V-I, return node    +0.84   +0.61   +0.26   +1.31   +0.11   +0.82   +0.46
  return diode node   -1.50   -2.21   -2.97   -1.94   -3.80   -1.15   -2.23
  return output pair  -0.34   -0.40   -0.45   -0.43   -0.55   -0.27   -0.36
  return cell         -1.01   -1.99   -3.15   -1.05   -4.24   -0.60   -2.14
  sense diode node    -0.55   -0.78   -1.05   -0.67   -1.34   -0.45   -0.81
  sense cell          -0.01   -0.51   -1.16   +0.27   -1.69   +0.12   -0.65
  ==================  ======  ======  ======  ======  ======  ======  ======

  The return cell's diode node holds 98 fF a side at tt (97 to 110 fF over the conditions) against a conductance of 23.2, 15.9 and 11.9 mS at tt and -40, 27 and 85 C, and the sense cell's 69 fF against 46.3, 31.6 and 23.6 mS. The capacitance stays and the conductance follows Ii/Vt, which falls as absolute temperature times rsil rises, so the lag C Vt/Ii grows by a factor of two from -40 to 85 C. Fitted over the sense cell, the return cell and a return cell at twice the V-I current, a diode emitter adds about 2.6 fF, an output-pair emitter's base 5.3 fF and a V-I collector 3.0 fF: the return cell's 16 output emitters carry 84 of its 98 fF. The V-I stage is a lead of a few degrees from the capacitance at ep and en (10 fF more at each added +0.91, +1.15 and +1.35 deg at tt and -40, 27 and 85 C, growing with rsil) less the quad's own lags, which scale with Vt/Ii like the diode node; the net lead falls with temperature. At slow, -40 C (3.0 V) the sinks sit in the knee and add about 0.5 deg of lead to every stage (1.42 deg held against 0.92 at tt); with the input common mode 0.15 V higher there, a stage at twice the current went from 2.88 to 2.17 deg. The code moves each cell by under 0.03 deg between 35 and 47.

  So every lag that matters scales with Vt/Ii, proportional to T rsil, and every lead on offer (a capacitor across rv or on ep and en) scales with rsil alone. With leads and lags of L and G degrees at 27 C, the phase is flat from -40 to 85 C only near L = 2 G, and it then sits near G less the output pair's constant part, about 1.3 to 1.6 deg for this V-I stage. No attempt below holds every condition within 0.25 deg.

  Attempts, each with the phases at tt (-40, 27, 85 C), slow (-40, 85 C) and fast (-40, 85 C), return cell first (scratch runs of the decomposition deck unless named):

  1. A capacitor pair across rv alone: the return cell with 2 x 4 fF reads +0.45, -0.16, -0.99; +0.71, -1.58; +0.54, -0.43, and the sense cell with the smallest pair (2 x 2.15 fF) in each stage +0.77, +0.47, +0.01; +1.21, -0.26; +0.73, +0.26. Each fF of the return pair adds 0.14 to 0.33 deg, more where rsil is high, so the spread over the conditions stays at 2.3 deg.
  2. Twice the V-I current at the same Ii Rv (20 sink units, rv halves of 22.8 um, diodes at the plain density) with the quad at Nx=2, twice its density, in both cells, no capacitors: return +0.57, +0.18, -0.34; +1.24, -0.60; +0.58, -0.01; sense +1.08, +0.93, +0.68; +1.92, +0.72; +0.95, +0.75. The denser quad puts ep about 35 mV lower, so at slow, -40 C the sinks sit deeper in the knee: sense gm +2.77 % against the plain cell there.
  3. Four times the return cell's V-I current (rv halves of 11.6 um, gm not trimmed, -5.5 %) with the quad at Nx=2: +1.77, +1.65, +1.46; +3.24, +1.70; +1.54, +1.45. This is the flattest over temperature, but the lead of the sinks' capacitance over rv, which does not fall with the current, leaves it 1.5 deg ahead, and no lead can be taken away. With the quad at Nx=4: +1.27, +0.98, +0.59; +2.12, +0.49; +1.20, +0.79.
  4. Return cell at twice the current with the quad at Nx=3 and 2 x 2.17 fF across rv, sense cell at twice the current with the quad at Nx=4 (plain density) and the smallest pairs: return +0.50, +0.02, -0.61; +0.97, -1.01; +0.54, -0.20; sense +0.55, +0.13, -0.44; +0.99, -0.78; +0.57, -0.09.
  5. Commit 9d63d17: return cell at twice the current (vi_stage units=20, rvl=22.9u, qnx=3; gain cells ii=1) with 2 x 3.5 fF across rv, sense cell unchanged but for the smallest pair across each stage's rv. voorman_cell (signoff sim, --at temp=-40,27,85) reads the return cell at +0.76, +0.34, -0.22; +1.29, -0.54 (+0.34 at 27 C); +0.75, +0.10 (+0.50 at 27 C), and the sense cell at +0.78, +0.48, +0.01; +1.21, -0.26 (+0.49); +0.74, +0.28 (+0.59). The schematic core in the selectivity bench (scratch configuration) rippled 1.85 and 1.05 dB at tt, 2.38 and 0.95 dB at slow and 1.79 and 1.37 dB at fast (-40 and 85 C).
  6. Applied: the same with the smallest pair (2 x 2.17 fF, 1.15 um squares) across the return cell's rv too, so every lead capacitor in the core is one size. voorman_cell (signoff sim, --at temp=-40,27,85) reads the return cell at +0.52, +0.03, -0.59; +0.99, -0.99 (-0.03 at 27 C); +0.56, -0.19 (+0.26 at 27 C), the sense cell as in attempt 5. sense_error_pct stays within -0.18 to -0.43 % and return_error_pct within -0.62 to +0.85 % over the nine conditions. Over the sense and return cells and codes 35, 42 and 47 the worst lead is +1.22 deg (sense, slow, -40 C) and the worst lag -0.99 deg (return, slow, 85 C), so gyrator_cell_lead and gyrator_cell_lag miss. The extra V-I current is 0.5 mA a side in each return cell, 2 mA in the filter.

  7. Not kept: attempt 6 without the sense cell's lead pairs (scratch copy of the tree), to see what the sense cell's lead costs: 1.26 and 1.01 dB at tt and 1.79 and 1.73 dB at slow (-40 and 85 C), where attempt 6 reads 1.71, 0.94, 2.25 and 0.82 dB. The sense cell's lag at 85 C (-1.70 deg at slow) costs as much as its lead at -40 C.

  The power bench on the schematic core (scratch configuration, tt) reads 158.6 mW and 48.06 mA from vcc against 152.1 mW and 46.09 mA at commit beaacfb.

  Ripple of the schematic core (selectivity, scratch configuration without the core's layout, signoff sim one corner at a time, code searched at each condition):

  =====================  ======  ======  ======  ======  ======  ======  ======
  ripple (dB)            tt -40  tt 27   tt 85   ss -40  ss 85   ff -40  ff 85
  =====================  ======  ======  ======  ======  ======  ======  ======
  before (beaacfb)       0.84            3.51    0.92    5.20    0.94    1.79
  attempt 5 (9d63d17)    1.85            1.05    2.38    0.95    1.79    1.37
  attempt 6, applied     1.71    1.29    0.94    2.25    0.82    1.71    1.15
  =====================  ======  ======  ======  ======  ======  ======  ======

  The local loop of the quad with the lead pair across rv, read as benches/vi_loop.sp reads it (scratch copies at tt, 27 C and at -40 and 85 C at each corner), stays below unity: largest gain 0.28 to 0.31 for a sense-cell stage and 0.26 to 0.31 for the return cell's stage at twice the current with both its gain cells, against 0.21 to 0.24 for a plain stage, within the 0.5 of voorman_loop_gain.

  With today's node capacitors, which are not in the prototype's ratios (review finding 23), the ripple is lowest with the return cell lagging by about 0.5 to 1 deg: before the change, the three -40 C conditions (return cell -0.6 to -1.05 deg, sense cell 0 to +0.26 deg) read 0.84 to 0.94 dB, while the leads of this change at -40 C cost 0.8 to 1.5 dB there. The centring of the lead should be set again once the node capacitors follow the prototype. What is left against the 0.25 deg budget is the temperature slope, about 1 deg from -40 to 85 C in both cells, and the knee of the sinks at slow, -40 C.

  The drawn core does not yet hold this change (the return cell's 20 sink units, rv halves of 22.9 um, quad devices of three emitters, gain-cell diodes of four emitters, and the lead pairs in both cells), so LVS no longer matches it, the extraction's inner nets lose the schematic's names, and every filter bench that lists the core stops where it sets the schematic's selft on the extracted output pairs (reset_ac at tt: no extracted npn13g2 on ip xsense_dp xsense_tail). The same bench with the same core at commit beaacfb reads code 42, 982.2 MHz, 2.15 dB ripple and 67.9 dB rejection. The ripple figures above are on the schematic core.

Ripple read at the band edge (review finding 27)
  The ripple was read from the 50-point-a-decade AC sweep, whose 4.7 % step is wider than the elliptic band-edge peak, so it under-read the ripple. selectivity, reset_ac and the response curve now find the code on the coarse sweep and then run the chosen code once more with a second AC segment of 1000 points a decade from 0.45 to 1.15 times the coarse cutoff, merged into the coarse sweep; the ripple is refused unless the sweep holds at least 500 points a decade from 0.5 to 1.1 times the cutoff. signoff sim selectivity at tt (extracted core, commit beaacfb against this change): code 38 at -40 C, 0.924 dB before and 1.065 dB after; code 47 at 85 C, 3.543 dB before and 4.088 dB after; rejection 65.04 and 69.61 dB before, 65.05 and 69.60 dB after (the cutoff moves by under 0.1 %). reset_ac at tt (code 42): 2.151 dB before, 2.180 dB after, cutoff 982.2 against 984.0 MHz. The dense run adds about 17 s to the two selectivity runs.

Differential DC of the ladder (review findings 25 and 26)
  Every whole-filter deck (filter_ac, filter_tran, function_logic, cm_loop) prints the differential DC at V1, I2, V3, I4, V5 and the output beside the common-mode offsets, and cavel_bench refuses an operating point with more than 0.33 V at any of them, a cell's linear range Ii Rv: beyond it a V-I stage is out of its linear range with no input, which is a latched state rather than an offset. Such a deck is run again from a power-up state, as one off the ladder level is, and fails if it still lands there; a deck that prints no such line, or a garbled one, fails. With no mismatch the extracted core reads +26.9, -7.9, +23.0, +4.1 and +19.9 mV at V1 to V5 and +18.9 mV at the output at tt, code 42 (reset_ac and function, signoff sim at tt on this branch), and +30.0, -8.5, +25.8, +4.9, +22.6 and +21.4 mV at code 0 (stability's common-mode decks, tt), the electrothermal state of finding 26; the schematic core settled balanced.

Differential DC under mismatch (project row ladder_offset_mismatch)
  selectivity prints the differential DC at V1 to V5 and the output at the chosen code, with no input, and its largest magnitude (offset_max_mv), which the project row holds to 150 mV over the ten mismatch seeds of selectivity_ripple_mismatch: a cell's linear range of about 0.33 V less I2's peak (1.75 times the 100 mV output peak of the 200 mVpp linearity row). signoff sim selectivity at tt with ten samples (commit 1987d98, gain-cell output pairs without self-heating): 85.5, 65.0, 91.4, 64.7, 41.6, 69.6, 42.0, 143.1, 116.0 and 73.4 mV in samples 1 to 10 (spread 41.6 to 143.1 mV, sigma 31.6 mV; the worst is the output of sample 8, V1 reaches -116.0 mV in sample 9), so the row is met with 7 mV to spare; the same samples ripple 2.00 to 3.80 dB (dense read). The nominal runs read 33.7 mV at V1 at -40 C and 22.9 mV at 85 C, the state of finding 26.

Local loops read from 100 kHz (review findings 26 and 29)
  The stability bench's local loop decks (vi_loop, gin_loop) sweep from 100 kHz in place of 1 MHz, below the HBT thermal band, with self-heating on in the quad under test, and print each loop's gain at 100 kHz, its largest gain and where it lies. signoff sim stability at tt on this branch: the ladder quad reads 0.107 at 100 kHz, 0.098 at 100 MHz and at most 0.217 (near 89 GHz), Gin's quad 0.116 at 100 kHz and at most 0.158 (0.118 and 0.158 at the lower input common mode). The thermal band lifts the loop gain by about 8 % below 30 MHz, and no local loop comes near unity gain, so none has a phase margin; stability_voorman has no finite figure to print and voorman_loop_gain (0.217, at most 0.5) holds these loops. Common-mode margin 52.4 deg and reference loop 68.9 deg, as before.

Self-heating in the gain-cell output pairs (review findings 19 and 28)
  The output pairs of every gain cell (Gin, Gt1, Gt5 and, in the extraction, the sense and return cells) ran with selft=0, and cavel_bench put the same setting on the extracted core's six output devices. Both are removed, so every HBT of the filter benches self-heats except the reference core's two diodes. Runs of this change (signoff sim in a scratch copy under build/, one bench and corner at a time, on one core):

  1. reset_ac at tt converged directly in 29 s: code 42, 982.1 MHz, -5.94 dB at 10 MHz (-6.32 dB without self-heating), ripple 2.05 dB (2.18), rejection 67.9 dB (68.1). The differential DC of finding 26 vanished: every ladder node and the output read under 1e-10 V against +26.9 mV at V1 without it, so that state came from the output pairs running cold while the diodes heat.
  2. reset_ac at fast converged in 2 min 44 s through gmin stepping (1118.3 MHz, 2.11 dB, 68.9 dB); at slow, -40 C, directly in 31 s (929.1 MHz, 1.06 dB, 65.8 dB).
  3. selectivity at tt: -40 C code 38, 999.0 MHz, ripple 1.08 dB (1.07 without), rejection 64.9 dB; 85 C code 47, 1002.0 MHz, 3.95 dB (4.09 without), 69.8 dB; 7.0 min. At fast: -40 C code 29, 1011.9 MHz, 1.22 dB, 64.1 dB; 85 C code 35, 996.9 MHz, 1.95 dB, 67.0 dB, where the first direct operating point (code 39) failed and a power-up start gave it; 6.0 min. At slow: -40 C code 48, 1004.5 MHz, 1.11 dB, 66.2 dB; 85 C code 60, 1001.8 MHz, 6.95 dB, 66.6 dB; 9.5 min. Every operating point converged, at -40 C too, and every differential DC read under 2e-6 mV.
  4. stability at tt failed in the local loop deck vi_loop: with the deck's plain gain cell's output pair self-heating, the operating point found no solution (a NaN in the thermal limiting function on the first Newton step, then dynamic and true gmin stepping and source stepping failed). Scratch copies of that deck failed the same way with the pair's thermal nodes seeded at 0, 0.5, 1, 2 and 4 K, with every node seeded from the converged deck without self-heating, with rshunt at 1 Gohm, with 50 gmin and source steps, and with a transient operating point (1 ns steps over 2 us, 'timestep too small'). The two local loop decks therefore take a copy of the netlist with selft=0 on the gain cell's output pair alone (cavel_bench, LOOP_DECKS); the quad under test and the diodes keep their self-heating. stability at tt then reads as above in 3.6 min.

  5. tuning at slow (9.3 min, two power-up starts at 85 C): low range 66.3 to 295.6 MHz and high range 260.4 to 1172.8 MHz at -40 C, 53.2 to 263.0 and 210.0 to 1037.8 MHz at 85 C, every row met; reset error -7.4 and -20.7 %. linearity at slow (26.3 min for its three runs on one core, about twice as long as before): code 48, -76.6 dBc and 1.338 V at 3.0 V, -40 C (-45.7 dBc before); code 51, -57.0 dBc and 1.388 V at 3.6 V, -40 C; code 63, -45.1 dBc and 1.405 V at 3.6 V, 85 C. function_tuned at fast: code 35, 67.1 dB in 10.3 min. curve_response at tt: code 43, 996.5 MHz, ripple 2.06 dB, and 2.05 dB at the reset code.

  The change is kept in every filter bench; it holds at -40 C, so no temperature runs without it. The operating points at fast and at 85 C go through gmin stepping and take longer, which lengthens CI. Not run with it on this branch: dynamic_range, noise, power, function, model, powerup and the other curves, and linearity, tuning and stability at the other corners.

Low range at 250 MHz (review finding 30)
  The bench selectivity_low (selectivity.py --low) searches the low range for the code whose cutoff lies nearest 250 MHz and reads its ripple (dense segment, as in the high range) and its rejection at twice the cutoff; two project rows hold them to 1 dB and 30 dB at every corner. signoff sim selectivity_low, self-heating on in every gain-cell output pair (commit 822c956 with the bench): tt code 41, 249.8 MHz, ripple 0.89 dB, rejection 63.8 dB (1.2 min); slow code 47, 250.2 MHz, 1.10 dB, 62.1 dB (1.6 min); fast code 32, 251.6 MHz, 0.79 dB, 64.3 dB (4.5 min, one power-up start). The ripple row is missed at slow by 0.10 dB (pending). Against the review's single runs (0.60, 0.64 and 0.60 dB at tt, slow and fast) the low range lost its margin with the node capacitors and the return cell as they stand; its banks still give 3.0 to 3.9 times each node's high-range total rather than four (low-range-capacitance).

Emitter arrays as parallel instances (review finding 25)
  The kit draws one emitter-area factor per npn13G2 instance whatever its Nx, so every quad device, gain-cell diode and output device is now written as the layout draws it: two nx=1 instances for each quad device of vi_stage, vi_input and the input buffer's followers, two diode instances a side in gain_cell (Nx ceil and floor of 2 ii, so Gin's five emitters split 3 + 2) and four output instances a side of Nx units/4. Each keeps its selft, and every self-heating instance keeps its thermal .nodeset (the values still match an operating point: 1.35 K on the plain cell's diodes and 2.46 to 2.58 K on its quad at slow, code 63, scratch run). voorman_cell at tt (signoff sim, commit 3255927): gm 1.5128 mS against 1.5146 mS, sense_error_pct 0.13 % against 0.03 %, excess phase at 1 GHz of the plain, sense and return cells -0.18, -0.58 and -2.06 deg against -0.13, -0.51 and -1.99 deg (the split alone, a scratch run without the lead pairs below); the model's junction and substrate terms scale with Nx to powers below one, so two nx=1 devices carry a little more capacitance than one nx=2. With the lead pairs the sense and return cells read +0.42 and -1.06 deg. reset_ac at tt on the schematic core (a scratch configuration without the gyrator's layout): code 42, 981.4 MHz, ripple 0.93 dB, rejection 63.5 dB.

Lead capacitors in the gyrator cells
  Each V-I stage of the sense and return cells carries a symmetric pair of cap_cmim across ep and en (one top plate on each), 1.15 um square, the smallest that the kit's deck allows (MIM.a 1.14 um, MIM.f 1.30 um2), about 2 fF each and 4 fF across rv. Its size is the parameter lead of voorman_sense and voorman_return and one constant, LEAD, at the top of layout/gyrator.py; None there draws none. The pair moved the sense and return cells' phase at 1 GHz by +0.99 and +1.00 deg at tt (voorman_cell, schematic); the final value is not settled here.

Drawn emitter arrays
  layout/gyrator.py draws the same partition, instance for instance. Attempts, each read on the extraction of a scratch copy (build/, DRC and LVS clean each time), against the previous core (return diode nodes 26.8 and 29.0 fF, sense 30.9 and 35.5 fF, ladder nodes 33 to 50 fF):

  1. Every device's instances on point-symmetric places of a 2-row array, p and n sides in both rows, each row's stubs 0.65 um right of the other's: return diode nodes 53.2 and 47.8 fF, sense 62.6 and 63.1 fF, 13.5 and 25.7 fF of it between dp and dn.
  2. The gain-cell arrays with the p side in the far row and the n side in the near row (each device mirrored about the centre line; the old core had one device a side on the diagonals), diode trunks below the far row and between the rows, the two exits at opposite ends: the sense dp to dn coupling stayed at 28 fF. It came from the V-I quads of the sense cell: a column holds q1 over q2, and their collectors (dn and dp) ran 0.25 um apart for about 25 um up to the channel.
  3. Stubs placed per column so that the two collectors lie at its ends, c e b | b e c, on 1.2 um slots that nx=1 terminals reach over metal2: dp to dn 1.6 fF, but the sense output collectors now ran beside their tails (ip to the sense tail 20 fF).
  4. Wider devices c b e | e b c, so that each output collector's neighbour is its base, wired inside the array, and each row's output collectors joined on a metal4 trunk above the row with one stub to the channel. Final figures: return diode nodes 30.5 and 41.7 fF, sense 39.0 and 43.1 fF, quad cross nets 8.5 to 9.0 fF (4.4), V-I emitters 29 to 35 fF with the lead pair's plates (19 to 24 fF), ladder nodes ip and in 45.5 and 43.9 fF (33.4, 36.9), ap and an 68.9 and 66.4 fF (49.4, 49.8), bp and bn 59.1 and 58.1 fF (38.8, 42.6); 2026 fF of wiring over the core (1.8 pF before). The core grew from 572.1 by 105.3 um to 662.7 by 107.3 um. Each ladder node carries more stubs than before (two quad inputs where there was one, four output devices), and their tracks run longer.

  A first version of attempt 3 drew an nx=1 emitter's stub beside its plate without joining them; check_shorts passed it and LVS refused it. The layout fault tests/faults/open_return_emitter.patch was written again against this script (one output device of the return cell, far row, first column, with its emitter on a mistyped net) and LVS still refuses it.

Extracted core with the drawn arrays in the filter
  Single runs with the gyrator listed with its layout (signoff sim, layout of commit 1055b7a): reset_ac at tt code 42, 935.0 MHz, ripple 1.21 dB, rejection 63.2 dB, direct operating point in 30 s (the core before: 980.4 MHz and 2.01 dB). selectivity at tt (24.6 min on two cores; in ten of its twelve runs, both temperatures and eight of the ten samples, a direct operating point failed and the run went on from the schematic-core power-up, against 6.8 min on four cores with direct operating points in the note on the sign-off beyond its time): code 42 at -40 C, 1006.9 MHz, ripple 1.60 dB, rejection 62.5 dB; code 50 at 85 C, 1000.9 MHz, 0.77 dB, 65.0 dB; ten mismatch samples at codes 45 to 48, ripple 0.94 to 1.27 dB (sigma 0.12 dB) and rejection 62.1 to 64.3 dB, against 1.76 to 3.47 dB of ripple with single-device arrays in the CI run of 16f81ae. The lower cutoff at the reset code is the added wiring on the ladder nodes (above); the start values map onto the extraction by model and terminal nets (70 values, 36 of them thermal nodes), parallel instances onto every parallel extracted device.

gyrator_loops at slow with the split plain cells
  signoff run signoff/gyrator.toml (commits 0c47a33 and 54a3766): DRC, LVS, extraction and the planted open emitter pass; gyrator_stability reads 50.5 deg at tt and 47.5 deg at fast (the core before: 50.3 and 46.6 deg), but at slow the operating point of the code 63 decks fails (an earlier layout failed the code 0, high-range deck instead), so the row has no slow figure. Each of these decks, with the old cells too, starts with a NaN in the HBT thermal limiting function on the first Newton step and then depends on gmin stepping; the bench seeds nothing in the extracted core and has no power-up start. Scratch copies of the four slow operating points (codes 0 and 63, both ranges): the old leaf cells pass all four with the old and with the new extraction; with the split leaf cells in the two plain terminations every variant tried fails two of them, always one code in both ranges: today's start values (code 63 fails), thermal start values on the diodes left out (code 0), 0 on the diodes (code 63), 0 on every thermal node (all four), 1.35 K and 2.5 to 2.6 K as read at the operating point (code 0), seeds on the extracted core's nets and thermal nodes (three), its shorted dummies dropped (three), one output device a side or one diode a side in the plain cells (code 0). The first-step NaN is not the split cells' own: it stays with every HBT of both plain terminations set without self-heating (scratch run, core left out) and is absent with the terminations left out, so it comes from the tuning block's self-heating devices as the terminations load its outputs. No change of start values is kept; the bench needs the seeds and the power-up start that the filter benches have.

Differential DC under mismatch with self-heating in the output pairs
  The same ten samples with every gain-cell output pair self-heating (signoff sim selectivity at tt with ten samples, commit 81c24e0): 73.0, 65.4, 79.4, 95.5, 35.5, 68.6, 45.2, 129.3, 131.9 and 59.1 mV in samples 1 to 10 (35.5 to 131.9 mV, sigma 32.3 mV; the worst is V1 in sample 9, -132.0 mV), so ladder_offset_mismatch is met with 18 mV to spare. The samples ripple 1.87 to 3.27 dB (2.00 to 3.80 dB with the pairs cold), and the nominal runs read under 1e-7 mV at -40 and 85 C. The offsets come from mismatch alone now; the arrays are still single instances of several emitters, which finding 25 asks to split.

Ladder in its prototype's ratios (review finding 23)
  The model bench now prints each node's total a side against its prototype share at the gm of the 1 GHz setting (the gm at the reset code scaled by 1 GHz over the transistors' cutoff there) and the largest deviation, held to 2 % at tt by the project row ladder_capacitance_ratio. At commit beaacfb it read C1 +45 %, C3 +27 %, C5 +18 %, floating C2 and C4 -39 % (model bench, tt). V1's cells and off bank alone held 670 fF against a 632 fF share at 1.515 mS: the off bank adds about an eighth of its own size in series with its switch's junction, so V1's total can't fall below its cells' 424 fF over 0.63, and the gm of the 1 GHz setting had to rise.
  1. More tail current (the DAC reference mirror 7 % wider): gm at code 42 rose 5.6 %, but the plain cell's third-order coefficient rose from 0.269 to 0.340 per V2 (model bench, tt). Not kept.
  2. rv 9 % shorter at the same Ii: gm rose 9.7 % and the coefficient to 0.322 per V2, as 1/(Ii Rv) squared predicts. Kept: every rv in the plain, sense and input cells shorter by the same factor, Io and the tuning block unchanged.
  3. With the schematic core the capacitors were trimmed in two passes of the model bench to within 2.7 %, and the banks set to three times each share. selectivity (scratch configuration with the schematic core, old gyrator cells) read 0.86 dB at tt, -40 C and 4.43 dB at tt, 85 C: the ratios alone took the cold end under 1 dB, while the hot end is set by the gyrator cells' lag (next entries).
  4. The model bench took its cell capacitances from the schematic cells, but the filter holds the drawn core's extraction, whose wiring adds 44 to 69 fF to each ladder node. It now measures the gyrator's three ports as the filter holds them (the extraction where the configuration lists the layout), and the ladder read up to 3.8 % off with the trim of pass 3 and 920 MHz at code 42. rv was shortened 5 % more (39.6 um stripes, 19.4 um in the return cell, 32.8 um in Gin) and the capacitors trimmed twice more; V1 keeps no capacitor at all. The model bench (extracted core, tt) then reads every node within 0.63 % of its share, each node with its bank on at 3.97 to 4.00 times its high-range total, and reset_ac at tt reads code 42, 998.9 MHz, 0.66 dB of ripple and 66.2 dB of rejection.

selectivity_ripple with the ladder in its ratios
  Runs of the selectivity bench (no mismatch), each with the code searched at the temperature end:
  1. Ratios of pass 3 above, the gyrator cells of commit 28236e9 (return cell at twice its V-I current, smallest lead pairs), schematic core: 1.24 and 0.61 dB at tt (-40 and 85 C), 1.71 and 1.12 dB at slow, 1.25 and 0.61 dB at fast. Against the same cells with the old ratios (2.25 dB worst, design note on the gyrator cells' phase) every condition but tt and fast at 85 C improved; the three -40 C ends now carry too much lead.
  2. The same with the ladder's common-mode reference 0.7 V below vcc in place of 0.8 V (xrcm 979 um, scratch copy), to lift the sinks out of their knee at slow, -40 C: 1.40 and 1.00 dB at slow. Not kept: it moves the output pairs' collector-emitter voltage and the loads' headroom everywhere for 0.3 dB at one corner.
  In the ladder's equations fed with the seven conditions' measured cell phases, no single lead removes both ends' errors: the sum of the sense and return cells' phase must sit between about -0.3 and +1.0 deg for 1 dB, and it spans 3.4 deg at slow between -40 and 85 C.

Whole sign-off with self-heating in every output pair and split arrays
  `signoff run signoff/cavel.toml` on commit 8b79d99 (worktree, 8 cores shared with a curves run for part of it) took 103 min and 571 CPU-minutes. Most whole-filter operating points failed directly and started from a power-up of the schematic core, and a whole-filter run took 5 to 20 min against about 2 min with the output pairs cold (single runs at commit 54a3766). dynamic_range was cut at its 40-minute time-out at every corner, model at slow and fast at its 10 minutes and stability at fast at its 30; stability at slow stopped on the V1 common-mode deck at code 0, high range, whose operating point failed directly and from the power-up state. The bench time-outs are now three times their minutes (patience = 3). dynamic_range alone at fast, run afterwards on commit 612257e with three runs sharing the machine: 42.28 dB, 712.6 uV of noise, largest Vce 1.468 V, in about 40 min.

Return cell's wide sinks against the latch-up rule
  With the return cell's V-I stage at 20 sink units, the first drawing put both 100 um sinks after one substrate tap, and DRC reported LU.b (N+ active more than 20 um from a pSD-PWell tie) at the far sink. layout/gyrator.py now places a second tap between the two sinks of the return stage; DRC then read zero errors (signoff run signoff/gyrator.toml, commit 869f0cf).

gyrator_loops at slow with the split arrays
  The core alone between its loads failed its operating point at slow (code 0, low range) with the split arrays and the output pairs self-heating (signoff run signoff/gyrator.toml, commit 44a9df7). The bench now starts the extraction from its leaf cells' start values, as the filter benches do (SEEDED_DECKS in cavel_bench); the slow run then read 51.9 deg, and the whole gyrator sign-off passed on commit 869f0cf. The local loop decks' cooled output pairs had to be renamed to the split instances (xq5a to xq6d) in the same change, or the stability bench would have refused its netlist copy.

Model bench at fast with three extracted cores
  After the model bench took the gyrator's ports from the extraction, its cell deck found no operating point at fast (a NaN in the HBT thermal limiting function on the first Newton step, then gmin and source stepping failed; signoff sim model --corner fast on commit c13c171); tt read 0.23 % and slow 0.67 % cutoff error. Not fixed: model_cutoff is listed with a 'tool:' reason.

VBIC self-heating defect (review finding 33)
  With self-heating on, ngspice's VBIC gives a small-signal response that disagrees with its own DC slope. One npn13G2 (Nx=1) with 1 kohm to 2.5 V and its base at 0.87 V (tt, 27 C; benches/vbic_defect.sp, `make vbic_defect`) reads -14.24 in AC at 1 Hz at the collector against a DC slope of -16.67 over a 0.1 mV base step, and -92 K/V at the thermal node in AC against +107 K/V in DC, so the AC reading has the wrong sign. With selft=0 both read -14.0 and the thermal node stays at zero. The DC slope needs reltol=1e-8 in the deck: at the kit's 1e-4 the 11 mK step of the thermal node lies inside the 1.7 mK tolerance of its 17 K rise and reads -16.61 and +102.5. The simulator's self-heating is not used (pending row vbic-self-heating).

Static electrothermal operating point (review findings 33 and 37)
  Every bench runs every npn13G2 with selft=0 (cavel_meas/thermal.py): the schematic cells, the extraction and the decks' own devices alike, each from a copy in the run folder. Each device's dtemp is set to its own dissipation (the VBIC instance's p, ic vce plus ib vbe) times the kit's rth, 3.26e3 (4/Nx)^0.9 K/W, and the operating point is solved again until the last step times L/(1 - L) is under 0.05 K, L being the ratio of the last two steps; a run that does not stop within 12 steps fails, and every run prints its step count, last step, L and hottest device. The stop rule asks for two steps at least. On the one-device case above the iteration settles in 3 steps (last step 0.128 K, L 0.081) at 16.83 K with the collector at 1.53321 V, against 1.53319 V with the simulator's own self-heating, which converges there (tests/test_thermal.py). In the filter (200 HBTs) the first run of a bench settles in 2 steps from a cold start (last step 0.04 to 0.10 K, L 0.012 to 0.018, hottest device 3.7 K at tt, 4.2 K at slow and 5.7 K at fast, -40 C), and later runs start from the state before them and settle in 2 steps of under 1 mK. In the transients the dtemps stay at the settled state of the operating point before them. Failures met on the way:

  1. ngspice's show and showmod cut every name at 21 characters, so two devices read alike; the inventory reads the expanded listing (listing expand, written to a file away from the log's warnings) and refuses any device whose model still carries a non-zero rth.
  2. An instance's dtemp cannot be read back before an analysis, so every iteration sets every device's dtemp before its first op from its own record, and a reset or a temperature change between two iterations leaves none behind.
  3. Each op of the iteration left a plot, and ngspice numbers a new plot by the plots present, so the common-mode loop deck's ac1.x1 pointed at nothing (stability at tt). The iteration now leaves one op plot, as one op would, and an op added to a deck only for its state (cell_gm_temp, gin_hd3, gyrator_loops, tuning_ref, voorman_cell after each reset, powerup) is followed by destroy.
  4. tuning.sp's level-shift device carries a comment after its parameters, and selft=0 appended behind it was commented out; the inventory's rth check caught it in gyrator_loops, which includes tuning.sp directly. selft=0 now goes in front of the comment, and the project's own files that a deck includes directly are copied without self-heating too.
  5. voorman_cell's thermal fraction read -0.97: its dc transconductance was divided by half the input step. Fixed (two states 10 mV apart).

Operating points with self-heating off (review finding 33, in part)
  The finding expected every operating point to converge directly once the wrong-signed thermal derivatives were gone. Many did, reset_ac at tt in 2 steps with no aid, but in the first whole sign-off on the new state (commit f103ab8, stopped after its first benches) 7 of the 10 mismatch samples at tt, selectivity at tt, -40 C and fast, -40 C and tuning at fast, -40 C (code 63, low range) failed on the first operating point from the cells' start values, where Newton, dynamic and true gmin stepping and source stepping all failed. In the logs the kit subcircuit's substrate nodes (s1 behind the 300 + 100 Nx ohm rsub) swing between about 1 mV and zero from one Newton iteration to the next. A failing deck (mismatch sample 5) also failed with gmin 1e-11, 1e-10 and 1e-9, gminsteps 100 and 300, srcsteps 200, itl1 400 and 1000, rshunt 1e10 and 1e9, without the extraction's start values, without any start values, and from the node voltages of the nominal filter; which of these converged moved from case to case (sample 3 converged without the extraction's start values and from the nominal node voltages, the fast, -40 C deck failed without them). Two ops of the same deck with the same start values, one after the other, could fail and converge in turn (stability at slow, V3 common-mode deck), so each op is a fresh solve with no memory of the one before it.
  cavel_bench then tried each run from the node voltages of the state that the run before it settled on (ngspice's wrnodev, as .nodeset lines), which halved a whole-filter AC run (12 to 15 s down to about 6 s), but in the common-mode loop decks, whose dc circuit is the same from one deck to the next, a deck started so failed where the cells' own start values converged (stability at tt, V2 deck at code 0, with and without the dtemp seeds). A run now starts from the cells' own start values. Where it fails, it is run again from the first of these that converges: its own node voltages where its electrothermal iteration settled and only the analysis's operating point failed (each analysis solves its operating point afresh); the node voltages of the run before it; the node voltages of the same deck with 100 Mohm (then 10, 1 and 0.1 Mohm) on every node, walked up by factors of 10 or 3.2 to 10 Gohm; for the whole-filter decks, the end of a power-up of the schematic core (the power-up start of the earlier circuit, kept as the last start, cold, as start values only); and last each op of the iteration in an ngspice run of its own, each one started again from the other starts where it fails. Every start and every failed attempt's log are kept in the run folder and named in the bench's log. Mismatch sample 9 at tt converged from none but the power-up state (278 s for its first run; signoff sim selectivity at tt on the tree of commit 5acb70c), and so did the V1 common-mode deck at code 63 (fast, 624 s), so the power-up start stays (pending row direct-operating-points).

Antisymmetric electrothermal starts (review finding 37)
  `make thermal_seeds` starts the filter at the reset code once cold and once with +0.5 K on every HBT whose collector net ends in p or a and -0.5 K on every one ending in n or b (162 of the 200), each iterated to the same stop rule and a final op, and compares the two states. Commit f103ab8's tree: tt 0.0048 K and 0.014 mV apart at most (5557 nodes), slow 0.0086 K and 0.016 mV, fast 0.0029 K and 0.012 mV, so the antisymmetric loop gain stays far below one and the stop rule does not stop early on a balanced state.

Bank line inside the rails (lv_device_voltage, review finding 41)
  With the driver on vddd and ground, the bank line always went past the rails by the driver's on-resistance times the current coupled into it: the range_hi edge through the driver's gate-drain capacitance left 1.32003 V at fast (startup bench), and at the whole-filter power-up (fast, 3.6 V, code 42) the switch gates drew about 50 uA out of the line through xmbn, which dipped 0.67 mV below ground while xmbp read 1.32067 V from drain to source at 204 ns. The driver now runs between two rails a few mV inside vddd and ground: an rsil divider of 33 ohm, 10.5 kohm and 33 ohm (114 uA) sets them 3.7 mV in at tt, 3.3 at slow and 4.2 at fast, with xmbp's well on its own rail. The bank path then peaks at 1.31598 V at fast (startup, 27 and -40 C) and the power-up dip bottoms at +1.85 mV; it costs 0.14 mW on vddd at tt and a bank edge of 16.2 ns against 13.5 ns at fast. lv_device_voltage reads 1.32 at fast from the DAC switches, whose gate is on vddd and source on ground by design; the last 3 uV of it (xmsc1 at the end of the supply ramp) go away with a 10 ps maximum step, so they come from the 0.1 ns step of the bench.

Code search from the DAC law
  tuned_code's bisection over codes 0 to 63 took 6 to 7 whole-filter AC runs. search.nearest_code_by_law runs the reset code, predicts the code from a cutoff proportional to 12 + code (from two runs or more, the straight line through the two nearest the target) and ends as the bisection does, with the target between two neighbouring codes that were both run; it needs 2 or 3 runs on the law and 3 to 5 with the cutoff compressed by 3 to 20 % at code 63, and the unit tests hold it to the bisection's answer over every code and midpoint from five starts.

Dynamic-range search in four transients
  dynamic_range took about 40 min a corner, most of it in up to nine whole-filter transients that each saved every HBT terminal. search.amplitude_at_limit runs 250 mVpp, then 180 mVpp where that misses -40 dBc or 330 mVpp where it meets it, then the amplitude where HD3 (dBc against the amplitude in dB) reaches -40 dBc on the line through the bracket, which must read within 0.5 dB of -40 dBc; where it does not, a fourth run steps again inside the tightest bracket on a parabola through its ends and the third run, since HD3 bends upwards near clipping. No run lies above 330 mVpp, only an interpolated run can set the figure, and only such runs save the HBT terminals for vce_max_v. Where the search does not settle, neither dr_db nor vce_max_v is printed and their rows read no value.

Figures that rested on the simulator's self-heating (review finding 33)
  Every AC and noise figure below about 33 MHz (the thermal corner, rth cth about 5 ns) carried the thermal term with the wrong sign until the static electrothermal state replaced the simulator's self-heating, and three earlier notes rest on it. The local loops read from 100 kHz (Local loops read from 100 kHz): the thermal band's lift of about 8 % below 30 MHz came from that term; on the static state the loops read isothermal, the ladder quad 0.117 at 100 kHz and at most 0.213, Gin's quad 0.125 and at most 0.172 (stability at tt, commit f103ab8's tree). Gin's gm from 10 MHz (Input cell gm at 10 MHz): its 0.27 dB fall from 10 MHz to 2 GHz at tt is gone; the input_buffer bench now reads gm flat within 0.15 dB up to 2 GHz (-48.77 dB at 10 MHz, peak -48.62 dB, no droop; tt, commit 5acb70c's tree). The offset of finding 26 (+26.9 mV at V1 with the output pairs cold and the diodes self-heating) came from two halves of the circuit on different thermal models; on the static state the nominal runs read under 1e-7 mV at every ladder node. The ripple and cutoff are read against the gain at 10 MHz, which moved from -5.96 to -6.17 dB at tt (reset_ac, code 42: ripple 0.66 to 0.53 dB, cutoff 998.9 to 1000.9 MHz, rejection 66.2 to 66.0 dB).

Retry loop of the operating-point starts at fast, -40 C
  In CI on a fresh clone of commit 5372076 the tuning, selectivity and linearity runs at fast, -40 C passed their 30-minute time-outs: the reset code's AC run failed its analysis 16 times in a row, because an iteration that settled before the analysis failed put its own node voltages back as the next start after every failed attempt. That start is now tried once a run: signoff sim tuning --corner fast on the tree of commit 1525307 finished both temperatures (the reset code's run at -40 C in 168 s, from the last run's node voltages after its own), with every tuning row met; the whole CI was not run again on it.

CI time
  Per-run times of the sign-off's longest runs (the ci: run time lines of .ci/run), before on a fresh clone of commit 41da0a9, after on a fresh clone of commit 5372076 with make curves sharing the 8 cores:

  ============================== ============== ==============
  Run                            41da0a9, s     5372076, s
  ============================== ============== ==============
  make test                      3347           3080
  dynamic_range, tt/slow/fast    1575/1432/1364 865/889/985
  stability, fast                1439           893
  selectivity, slow, 85 C        845            162
  linearity, a condition         470 to 700     373 to 467
  tuning, a condition            575 to 661     121 to 241
  ============================== ============== ==============

  The fast, -40 C runs of tuning, selectivity and linearity ran into their time-outs (previous note) and are left out of the table, so make test has no figure yet for the circuit as it stands; ci-time stays listed.

Gin's HD3 far below the reset code (linearity_fast_cold_low_supply)
  At ff, 3.0 V, -40 C the code nearest 1 GHz is 27, the lowest of any condition, and the linearity bench read -39.37 dBc at 193.9 mVpp (extracted core, signoff sim linearity --corner fast --at vdd=3.0 --at temp=-40 --at vddd=1.08, commit 4fca572 with the row added). The sign-off ran linearity only at each corner's own supply and temperature, where the code lies within 8 of the reset code, so the row linearity_fast_cold_low_supply now runs that condition.

  A plain cell split at the V-I stage's collectors (scratch deck, DC sweep, HD3 of the static transfer at 100 and 175 mV peak) put the distortion in the gain cell: the V-I stage read -100.9 and -74.9 dBc at code 27 there, the whole cell -49.9 and -39.5 dBc, against -57.4 and -46.2 dBc at code 42 and -76.0 and -64.6 dBc at tt, code 42. The diodes carry the V-I current, which follows 1/rsil, while the output pair's current at the 1 GHz setting follows the capacitance only, so the diodes run 1/G times the output pair's density (G the gain-cell current ratio, 0.62 at code 27 there, 0.98 at tt, code 42) and the ohmic drops no longer cancel.

  Attempt 1, not kept: five diode emitters a V-I current in every gain cell (plain, sense and return, the extraction edited in a copy of the netlist). The plain cell read -56.0 dBc at code 27, but the filter only moved to -40.10 dBc (code 29) at ff, 3.0 V, -40 C and to -44.85 dBc at ss, 3.0 V, 85 C (-44.19 before). The ladder nodes showed why: V1 already carried -39.8 dBc, the output -39.4 dBc.

  The input buffer and Gin alone (scratch deck, 215 mV peak differential, the filter's input at 200 mVpp output) read -36.8 dBc at code 27 (ff, 3.0 V, -40 C), -44.0 dBc at code 42 there, -43.9 dBc at ss, 3.0 V, 85 C (code 56) and -55.6 dBc at tt, with the V-I part at -64.0, -51.6 and -59.0 dBc. Gin delivers the source current of a doubly terminated ladder, twice a termination's signal current, from the same four-unit tail, so its output pair swung to about 0.75 to 0.85 of its current and the density mismatch grew steeply with that swing. More diode emitters in Gin only traded the two ends: six, seven and eight a side read -41.3, -47.2 and -57.6 dBc at ff, -40 C but -41.1, -39.4 and -38.3 dBc at ss, 85 C and -48.1, -43.7 and -41.4 dBc at tt.

  Attempt 2, applied: Gin's tail is eight DAC units, a sense cell's, and its rv halves are twice as long (67.2 um, Gin's gm at tt 3.6453 mS against 3.6445 mS, input_buffer bench), so the V-I current and the output pair swing half as far. Gin alone then reads -49.6, -54.2 and -68.7 dBc (ff, -40 C; ss, 85 C; tt), the V-I part -78.1, -73.3 and -79.0 dBc. With loads of the full width Gin's output capacitance rose from 119.2 to 187.9 fF a side (tt, scratch AC deck), and V1 already held 1.6 % over its share with no capacitor. The loads and the cmfb's reference diode are now half width (gain_cell and cmfb parameter loads) and Gin's feed-forward is 2.3 um square (8 fF, cmfb parameter ff), which brings Gin's output to 113.9 fF; its output conductance at 1 GHz is 46.7 uS against 12.5 uS (39.7 uS at 100 MHz, model bench), and the model bench now measures Gin's output capacitance and conductance (cgin_ff, go_in_us) in place of a plain cell's. model bench at tt: V1 748.6 fF, ladder_capacitance_ratio 0.82 % (1.64 % before), model_cutoff 0.75 %.

  Runs on the changed tree (signoff sim, one bench and condition each): linearity at ff, 3.0 V, -40 C code 27, -58.46 dBc; at ss, 3.0 V, 85 C code 57, -61.61 dBc; at ss, 3.6 V, 85 C code 59, -61.45 dBc. stability at tt: V1's common-mode loops 52.5, 58.2, 76.7 and 81.5 deg at codes 0 and 63 in both ranges (52.5, 67.8, 61.8 and 77.4 deg before), Gin's local loop gain 0.132 (0.172). selectivity at slow: ripple 0.83 and 2.99 dB at -40 and 85 C (2.98 dB before), rejection 64.1 and 56.3 dB. noise: 745.8, 702.4 and 732.6 uV at tt, slow and fast against 714.8 and 583.5 uV at tt and slow on the tree before; Gin's share of the noise power rose from 4.4 to 12.5 % (tt), because its diodes' noise reaches the output through twice the gain-cell ratio. The slow figure before was low because of the bench's grid: with 200 points a decade the two trees read 665.6 and 706.8 uV at slow (+6.2 %), so the noise rises by 4 to 6 %, within the tenth that the listed miss output_noise allows. dac_law (64 gain-cell and 16 cmfb units on vtail) 0.021 LSB, startup at tt 198.1 ns.

  Dynamic range: with Gin linear, 330 mVpp, the dynamic_range bench's largest run, met -40 dBc by 12 dB or more, so the bench printed no figure (slow at 85 C, 3.0 and 3.6 V: -52.55 and -52.52 dBc at 330 mVpp, noise 880.1 and 916.2 uV). A scan (tt, slow, fast, slow at 85 C) read -56.3, -59.2, -62.5 and -52.6 dBc at 330 mVpp, -49.3, -47.0, -53.9 and -46.1 dBc at 450 mVpp and -34.3, -26.0, -34.4 and -11.4 dBc at 550 mVpp, so the search now starts at 450 mVpp with ends of 330 and 550 mVpp and allows three interpolated runs; a unit test replays the slow, 85 C points.
  dynamic_range with those ends (signoff sim, one corner each): tt 47.99 dB (531.3 mVpp at -39.88 dBc, vce_max_v 1.431 V), slow 47.86 dB (491.5 mVpp, 1.482 V), fast 47.94 dB (529.7 mVpp, 1.469 V), each in four or five transients. At slow, 85 C, 3.0 V the search did not settle in five runs: 493.2 mVpp read -45.79 dBc and 510.1 mVpp -35.18 dBc, so the dynamic range there is at least 45.9 dB (noise 880.1 uV); at 3.6 V, 85 C 330 mVpp met the limit at -52.52 dBc with 916.2 uV of noise, at least 42.1 dB. Before the change both read 40.1 to 40.2 dB.
  CI on a fresh clone of commit 3c45731 (make test 2178 s, SIGNOFF OPEN with every miss listed, gyrator SIGNOFF PASS): linearity_fast_cold_low_supply -58.63 dBc (code 27); linearity -65.85, -72.30 and -72.33 dBc at tt, slow and fast, and at the breakdown row's conditions -61.87 and -66.33 dBc (tt, -40 and 85 C, 3.6 V), -63.32 and -61.63 dBc (slow) and -58.74 and -72.33 dBc (fast); dynamic_range 47.99, 47.86 and 47.94 dB, so dynamic_range_stretch is met at the three corners, with dynamic_range_vce 1.431, 1.482 and 1.469 V; gin_hd3 -69.2, -63.1 and -65.6 dBc; output_noise 745.8, 702.4 and 732.6 uV; selectivity_ripple 0.70 and 1.53 dB (tt), 0.83 and 2.99 dB (slow), 0.98 and 0.50 dB (fast); power 165.1 mW; ladder_capacitance_ratio 0.82 %; model_cutoff 0.75, 0.02 and 0.53 %. stability_cmfb reads 52.5, 55.3 and 48.9 deg (52.5, 53.3 and 52.1 deg in CI of commit 5372076): the lowest is V1 at code 0, high range, at fast, where Gin's smaller feed-forward took 3.2 deg; a larger one would put V1 over its share again.

Substrate ties beside every part of an n+ active (LU.b)
  The kit's latch-up deck here flags an n+ active only when no substrate tie grown by 20 um touches it, so DRC read zero errors while the far parts of long or wide nmos lay further off: a run of commit 57d0316 from a clean checkout reported gyrator:drc:gyrator/LU.b at 11 parts, the far corners of the cmfb tails (20 um fingers, a 1 um tap at their top), the gain-cell tails (38 um wide, one tap beside one end) and the far ends of the error pairs and of the sense stages' second sinks. A scratch reading that grows the ties by 20 um in octagon steps and keeps what is left of each n+ active found the same 11. layout/gyrator.py now draws each ptap as a column as tall as the fingers beside it, on both sides of every nmos (or of the two error pairs, or the two sense sinks), and each gain-cell tail as two halves with a column between; the same reading then finds every part within 16.5 um of a tie. The core is 24.8 um longer (signoff run signoff/gyrator.toml in CI on a fresh clone of commit 56e8796: SIGNOFF PASS, 72553 um2, 2107 fF of wiring, gyrator_stability 50.40, 51.77 and 47.52 deg at tt, slow and fast).

Ripple under mismatch and the reference core's two devices (selectivity_ripple_mismatch)
  With the tap columns (commit 56e8796) the extraction lists its devices in another order, so every mismatch sample drew anew; the nominal response did not move (tt -40 and 85 C 0.70 and 1.54 dB against 0.70 and 1.53), but sample 3 read 1.082 dB against 1 dB, its band-edge peak 0.66 dB above dc against 0.06 to 0.42 dB in the other nine (CI on a fresh clone of commit 56e8796). Sample 3's dense AC deck was rerun in scratch with the kit's HBT area factor held at 1 in chosen instances, every other draw kept (the factor's random draw still made, its effect scaled to zero): all HBT area mismatch off read 0.579 dB (0.533 dB with no mismatch at all), the reference's q1 and q2 alone 0.879 dB, gyrator a's cells 0.853, gyrator b's 0.967, each termination, Gin and the buffers 1.04 to 1.08 dB. Without mismatch, every V-I current 4 % low raised the band-edge peak from +0.13 to +0.34 dB and 4 % high lowered it to +0.04 dB, while tails 4 % low moved nothing (the code search takes gm back): the cells' lag scales with Vt/Ii, so the passband's top follows the V-I current that every sink copies from the reference. The kit draws one 10 % area factor per npn13G2 instance whatever its Nx, so one q1 against one Nx=8 q2 put 3.7 mV (one sigma) on dvbe, about 1.9 % of the reference current. spice/tuning.sp now draws q1 as two Nx=1 instances and q2 as sixteen, which takes the sigma of dvbe to 0.53 of what it was; q1's emitters run at half the density, so r1a and r1b are 2.7 % shorter (1737 and 1684 um), and vcm at tt reads 2.4996, 2.4978 and 2.4984 V at -40, 27 and 85 C against 2.5041, 2.4980 and 2.4947 (scratch deck of the tuning block alone). signoff sim selectivity --corner tt on that tree, and the CI on a fresh clone of commit 7aa06cb, read selectivity_ripple_mismatch 0.518 to 0.702 dB (sigma 0.058) over the ten new draws, and every row met before stayed met. The gyrator cells' own HBT mismatch remains the larger share (0.30 dB of sample 3's excess); their arrays are the drawn core's.
