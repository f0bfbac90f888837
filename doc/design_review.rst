Design review
=============

The plan was reviewed before design work, and again later from the specification and the plan alone; no circuit was simulated in either review. Cases 12 to 14 are the later review's. The table keeps each finding, its fix and the run that covers it. Results name the run that made them (schematic, tt, unless stated).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - 1
     - The sense cell sums two V-I stages into one gain cell, so its gm is half that of the others and no code reaches 1 GHz at the slow corner.
     - high
     - The sense cell's gain-cell tail is 2 Io (8 DAC units).
     - voorman_cell bench prints sense_error_pct, held to 1 % by a project goal: 1.41 % at tt, 0.79 % at slow, 1.63 % at fast (open). tuning at slow: see the pending list.
   * - 2
     - A bank switch with Ron C near 53 ps gives a low-range node a Q near 15 and pulls the top of the low range below 250 MHz at slow and 85 C.
     - high
     - Switches sized at 135 um per pF for Ron C at most 8 ps at ss, 85 C, vddd 1.08 V.
     - bank_switch_ron_c row at 85 C: 5.3 ps at tt, 7.2 ps at slow, 4.4 ps at fast.
   * - 3
     - Emitter resistance of the gain-cell output pair compresses the gain at high current, so the high range stops above 500 MHz at fast, -40 C.
     - high
     - Io = Iu (12 + code); output pair Nx=4.
     - tuning at fast -40 C and slow 85 C: 133.9 MHz at the bottom of the low range (fast, -40 C) and 765 MHz at the top of the high range (slow, 85 C), both open.
   * - 4
     - Up to three common-mode loops act on one ladder node, and a break inside one cmfb cannot show their combined margin.
     - high
     - Every cmfb sense input is a separate port up to cavel_core, so a bench can open all of them on one node.
     - stability opens every cmfb on V1, I2, V3, I4 or V5 at once (cm_loop bench): smallest 42.3 deg at tt on the first circuit; with the cmfb diode at half a load and its tail at two DAC units a unit, 52.5, 53.6 and 51.0 deg at tt, slow and fast, and 53.0 deg (tt) and 52.3 deg (fast) after the gain cells were resized.
   * - 5
     - Integrator errors budgeted one at a time each take the ripple above 1 dB.
     - high
     - A cross-coupled input quad with no slow node; cmfb sense 400 kohm a side; 1 um output loads.
     - voorman_cell bench prints gm_rout (goal 200) and the excess phase at 1 GHz: gm r_out 158.5 at tt (open), excess phase -0.26 deg at 1 GHz and -0.51 deg at 1.6 GHz at tt. selectivity: ripple 0.81 dB at tt, 1.54 dB at slow (open).
   * - 6
     - The noise budget left out the shot noise of the output pair and the diodes.
     - high
     - Ii Rv of 0.33 V in every cell; the output noise is still 764 to 865 uV.
     - dynamic_range with .noise: 41.6 dB at tt, 38.7 dB at slow (open), 40.5 dB at fast. Noise by device and a cell noise bench: not built yet (pending).
   * - 7
     - The linearity budget used the wrong peaking and the output swing at Gin.
     - high
     - I2 and I4 scaled by k = 2 (return cells at twice the gm, node capacitors doubled).
     - linearity at every corner: -52.0 dBc at tt, -40.1 dBc at slow, -59.2 dBc at fast. gin_hd3 bench (make target): -50.4 dBc at 400 mVpp, tt.
   * - 8
     - A loaded level-shift node makes a 1.3 dB gain step near 160 MHz.
     - high
     - The shift node drives only the second base, bypassed by 10 pF.
     - output_buffer_flatness row: 0.055 dB at tt, 0.029 dB at slow, 0.051 dB at fast.
   * - 9
     - Off banks' bottom plates follow the ladder to about 2 V at power-up, beyond the lv rating.
     - medium
     - A diode-connected lv NMOS clamp and 100 kohm hold on every bottom plate.
     - lv_device_voltage row on the startup bench: 1.206 V at tt, 1.324 V at fast (open). Whole-filter check: see case 14.
   * - 10
     - Extrapolating the -40 dBc amplitude by the cubic law can pass on a signal never simulated.
     - medium
     - Bisection on transients, never beyond the largest amplitude run.
     - dynamic_range uses the bisection: runs in CI.
   * - 11
     - A start-up run of the whole filter with the clocked sampler would exceed the CI time.
     - high
     - Start-up rows run on the tuning block alone at a 0.1 ns step; the whole-filter power-up is a make target outside CI.
     - CI prints the time of every run; the longest was 1150 s (linearity at slow, -40 C, 3.6 V) and the whole sign-off 29 minutes on 8 cores.
   * - 12
     - The output buffer cannot reach a 0.45 V common mode at 3.0 V and -40 C.
     - high
     - Output common mode 0.25 V with PMOS pull-ups on the shift nodes and a shunt-feedback output stage.
     - output_common_mode row (0.21 to 0.29 V): 0.252 V at tt, 0.236 V at slow, 0.266 V at fast.
   * - 13
     - A stability bench at one code and range can miss the worst common-mode loop.
     - medium
     - Common-mode margins are taken at codes 0 and 63 in both ranges, and the smallest is printed.
     - stability: smallest 42.3 deg at tt, 42.6 deg at slow, 41.6 deg at fast (open).
   * - 14
     - The start-up bench has no bank switches on ladder nodes, so a missing clamp would not show.
     - medium
     - The whole-filter power-up target prints the largest lv voltage with the banks off at 3.6 V.
     - make powerup (fast corner, outside CI): 1.3206 V (open).

Review of the first circuit
---------------------------

The first transistor-level circuit was reviewed after it landed: its netlists, benches and sign-off logs were read and single-corner runs confirmed each case. Results below name their run; "sign-off" is `signoff run signoff/cavel.toml` of this version with the extracted gyrator core in both positions.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - 15
     - Gin's emitter sinks sit at 75 mV at 3.0 V and -40 C (one Vbe in the input buffer, two in the quad), so the passband gain rises to +3.7 dB and Gin's HD3 to -13 dBc at slow.
     - high
     - The input buffer's followers close Gin's cross quad (spice/vi_input.sp): one Vbe between the follower emitter and rv, sinks at vcc - 0.3 V - 2 Vbe, output devices beside the cross devices feed the gain-cell diodes. No slow node and no loop to compensate.
     - gin_hd3 row (worse of vcc - 0.3 V and vcc - 0.4 V input common mode): -58.0, -50.7 and -56.5 dBc at tt, slow and fast (CI on a fresh clone at commit 16f81ae, after Gin's diodes were matched to its output pair's density; -50.7, -42.4 and -56.4 dBc at commit cfe77b3, and -46.2 dBc at the slow_bcs crossing, doc/crossings.rst); -57.1, -56.6 and -57.9 dBc at tt, slow and fast before the gain cells were resized. Passband gain at 10 MHz (reset_ac): -6.41, -6.65, -6.54 dB at tt, slow, fast. input_buffer bench loaded by Gin itself. Fixed.
   * - 16
     - The ladder cells' sinks keep 85 mV above saturation at slow against an 87 mV peak swing at I2.
     - medium
     - Not fixed: the sinks share vbn with the tuning block's reference unit, so a lower saturation voltage needs every vbn device widened (tuning, output buffer and both V-I stages, inside the drawn core).
     - linearity prints sink_margin_v, the smallest Vds less Vdsat of the ladder sinks over the transient: 0.443 V at tt and 0.047 V at slow. Open, on the pending list.
   * - 17
     - The cutoff follows rsil's +3100 ppm/K: code 63 gives 1222 MHz at -40 C and 929 MHz at 85 C (tt), and all four tuning rows fail at a temperature end.
     - high
     - The DAC reference is a flat voltage copied onto rppd (+170 ppm/K) by a matched level shift; Ii stays over rsil. Node capacitors 10 % down and banks at three times the measured high-range totals, so both ranges are four apart.
     - cell_gm_temp bench (plain cell, -40 to 85 C, tt): code 63 drifts -10.0 %, code 0 -16.9 %, from -35 % before. tuning rows at every corner and both temperature ends: every figure inside its limit (low range 53.4 to 437.8 MHz at its ends, high range 213.1 to 1638.3 MHz; slow 85 C gives the tightest tops, 265.2 and 1060.3 MHz). Reset code 42, cutoff error before tuning +7.8 and -4.8 % at tt, -5.9 and -19.2 % at slow, +28.1 and +14.5 % at fast (-40 and 85 C).
   * - 18
     - The gain cells' ohmic resistances give 53 % of the output noise; the sense cells give half of it, with twice the current in devices of the same size.
     - high
     - Gain-cell diodes and output pairs sized to their current (diodes four emitters a V-I current, output pairs one emitter a DAC unit); noise bench with contributions by block, generator and device.
     - noise bench (output_noise row, budget 550 uV): 786, 741 and 776 uV at tt, slow and fast with the extracted core (open). dynamic_range: 41.24, 41.11 and 41.46 dB at tt, slow and fast, met at every corner (CI on a fresh clone at commit 16f81ae, extracted core; 41.0, 40.2 and 41.2 dB on the schematic core at commit cfe77b3); at slow the bench's own noise run integrates 840 uV against 734 uV from the noise bench, a difference not yet explained. Open: the noise rose with the smaller node capacitors and the return cell at its full gm (design notes).
   * - 19
     - Self-heating is off in the output pairs only, which unbalances the translinear loop; with it on, gm at 10 MHz moves by -3.5 %.
     - high
     - Self-heating on in every HBT of the drawn core (its extraction) and of the V-I stages, diodes and buffers, with seeded thermal nodes; the cell rows read at 100 MHz. The output pairs of the three schematic cells (Gin, Gt1, Gt5) and the reference core's two diodes stay without it: with them on, the whole filter's operating point and its power-up fail at -40 C (design notes).
     - voorman_cell at 100 MHz: sense_cell_gm 0.00 % at every corner, cell_output_conductance 196.5, 296.9 and 135.1 at tt, slow and fast (open). Partly open (listed).
   * - 20
     - Benches that can pass on a wrong figure: dr_db whatever the search status, a stability figure that its row does not read, the input buffer loaded by an ideal source, Vce read only at 200 mVpp.
     - high
     - dr_db only where the amplitude search settled (unit tests of both outcomes); stability prints voorman_pm_deg only from loops that reach unity gain and voorman_loop_gain_max otherwise; input_buffer loaded by Gin; dynamic_range_vce row at the dynamic-range amplitude.
     - tests/test_search.py (settled and unsettled statuses, the step law); dynamic_range_vce row: 1.322, 1.363 and 1.468 V at tt, slow and fast (CI at commit cfe77b3). Fixed.
   * - 21
     - The ladder quad's cross loop stays below unity gain, so stability_voorman has no figure.
     - medium
     - Local loops that never reach unity gain are held by the voorman_loop_gain row (at most 0.5); the row stability_voorman reads the loops that do.
     - stability: ladder quad at most 0.21 (tt) to 0.35 (slow), Gin's quad 0.15 to 0.17 (before the gain cells were resized). No local loop reaches unity gain (Gin's new quad neither), so stability_voorman stays pending with that reason. voorman_loop_gain row: 0.217, 0.244 and 0.212 at tt, slow and fast (CI at commit cfe77b3), met.
   * - 22
     - A second DC state with the ladder 0.5 V above its reference at tt, -40 C, code 63; failed operating points at slow, -40 C, 3.6 V and in mismatch sample 9.
     - high
     - Filter benches no longer retry solver aids; a filter deck whose operating point fails or lands off the ladder level starts from the state a 2 us power-up transient reaches (design notes). The common-mode loops were changed for margin (case 4), and the second state did not appear from a power-up.
     - powerup_63 bench: ladder -79 mV from its reference at tt, -40 C, code 63, and -43 mV at slow, code 63 (schematic core, before the gain cells were resized). breakdown at slow, -40 C, 3.6 V: 1.324 V with the direct operating point before the gain cells were resized; 1.405 V at slow, 85 C and 1.440 V at tt, 85 C (3.6 V) on this version. Mismatch rows: every sample now has an operating point; ripple 1.61 to 2.52 dB and rejection 61.9 to 67.6 dB in samples 1 to 7 of the stopped sign-off run.

Review of the drawn and tuned circuit
-------------------------------------

The circuit with its gyrator core drawn, extracted and simulated in both positions was reviewed again after it landed: its whole sign-off was rerun on a fresh clone, the netlists, benches, model and pending list were read, and the ladder was recomputed from the model's own equations with the model bench's cell figures. "Sign-off" below is `signoff run signoff/cavel.toml` on commit 8b79d99 (extracted core in both positions, every output pair self-heating); single runs name their bench and commit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - 23
     - The ladder's node totals are not in the prototype's ratios (C1 1.45 times its share, C3 1.27, C5 1.18, floating C2 and C4 0.61), which alone takes a lossless ladder from 0.50 to 0.92 dB of ripple.
     - high
     - rv about 16 % shorter in every cell (Ii and Io unchanged), so the gm of the 1 GHz setting rises until V1's cells, the core's wiring and its off bank make exactly its share and V1 needs no capacitor; every other capacitor trimmed from the model bench, which now measures the gyrator's ports on the extraction (design notes).
     - model bench prints each node's total against its share and the largest deviation; project row ladder_capacitance_ratio (at most 2 % at tt): 1.20 % in the sign-off of commit 8b79d99 (extracted core). reset_ac at tt: code 42, 998.9 MHz, 0.66 dB. Fixed.
   * - 24
     - The return cell lags about 2 deg at 1 GHz, uncompensated.
     - high
     - The return cell's V-I stage at twice the current with half its rv (the diode node's lag halves), quad devices of three emitters, and the smallest cap_cmim pair across rv; the sense cell's two stages carry the same pair. All drawn in the core.
     - voorman_cell (schematic cells, design notes): return cell +0.03 deg at tt, 27 C (from -1.99), +0.52 and -0.59 deg at -40 and 85 C. Fixed at tt; the corners are finding 31.
   * - 25
     - One area factor per npn13G2 instance, so an Nx=8 array mismatches like one emitter; the ripple under mismatch came from offsets up to 223 mV at V5.
     - high
     - Every quad device, gain-cell diode and output device written and drawn as parallel instances of one or a few emitters (common-centroid, dummies); the reference core's q1 and q2 written as two and sixteen one-emitter instances (design notes, ripple under mismatch and the reference core's two devices). Selectivity prints each node's differential DC; project row ladder_offset_mismatch holds its largest to 150 mV (the 0.33 V linear range less I2's 1.75 times 100 mV peak).
     - Sign-off mismatch samples 1 to 10 at tt: largest differential DC 20.8 to 58.4 mV (before the split: 35.5 to 131.9 mV, selectivity at commit c0e969d); selectivity_ripple_mismatch 0.57 to 0.88 dB (was 1.76 to 3.47 dB), met. With the drawn core's tap columns every sample drew anew and sample 3 read 1.08 dB (CI on a fresh clone of commit 56e8796), from HBT area mismatch in the reference core and the gyrator cells; with the reference core split, CI on a fresh clone of commit 7aa06cb read 0.52 to 0.70 dB and largest differential DC 12.0 to 81.2 mV, met. Fixed; the gyrator cells' share remains.
   * - 26
     - The extracted core settled off balance (+26.9 mV at V1) with no input, and no deck checked differential DC.
     - high
     - Every filter deck prints ladder_dm_offsets beside the common-mode line and the bench refuses one beyond 0.33 V; the local loops are read from 100 kHz with self-heating on in the quad.
     - The offset was an electrothermal state of the output pairs that ran without self-heating: with every output pair self-heating it reads under 1e-10 V (reset_ac at tt, commit 822c956), and under 1e-7 mV in every nominal sign-off selectivity run. The ladder quad's loop gain is 0.107 at 100 kHz and at most 0.217 (stability at tt, commit 822c956). Fixed.
   * - 27
     - The ripple was read from 50 points a decade, under-reading the band-edge peak by up to 0.3 dB.
     - high
     - The chosen code is run again with 1000 points a decade from 0.45 to 1.15 fc, and the ripple read refuses a sweep under 500 points a decade from 0.5 to 1.1 fc; unit test with a known narrow peak.
     - tests/test_acmeas.py; selectivity at tt (commit beaacfb): 1.065 dB dense against 0.924 dB coarse at -40 C, 4.088 against 3.543 dB at 85 C. Fixed.
   * - 28
     - The filter benches ran the gain-cell output pairs without self-heating.
     - high
     - Self-heating on in every HBT of the filter benches but the reference core's two diodes; the local loop decks keep it off in their gain cell's output pair only (a 'tool:' row, their operating point has no solution with it).
     - Every operating point of the sign-off converged at every corner and temperature end, from a power-up where the direct one failed. Partly open (self-heating-reference-diodes, self-heating-loop-decks).
   * - 29
     - stability_voorman asks for a margin that does not exist.
     - medium
     - Pending with a reason starting 'tool:'; voorman_loop_gain stands in, read with self-heating on from 100 kHz.
     - stability: no local loop reaches unity gain (ladder quad at most 0.217, Gin's at most 0.158 at tt, commit 822c956). Open by the tool (listed).
   * - 30
     - No row judged the low range's shape, and its banks held 3.0 to 3.9 times each node's total.
     - medium
     - Banks of three times each node's share; bench selectivity_low at the code nearest 250 MHz with project rows of ripple (at most 1 dB) and rejection (at least 30 dB).
     - model bench (sign-off of commit 8b79d99, tt): every node with its bank on at 3.96 to 4.00 times its high-range total. selectivity_low: ripple 0.87, 1.16 and 0.80 dB and rejection 64.0, 61.5 and 62.8 dB at tt, slow and fast (ripple open at slow, listed).
   * - 31
     - The gyrator cells' phase moves about 1 deg over the corners, so no fixed lead holds the ripple.
     - high
     - Lags shortened at their source (return cell at twice the current), smallest leads across rv; voorman_cell prints the sense and return cells' phase at codes 35, 42 and 47 at every corner and -40, 27 and 85 C, held to 0.25 deg by project rows gyrator_cell_lead and gyrator_cell_lag.
     - Every lag that matters scales with Vt/Ii (absolute temperature times rsil) and every lead on offer with rsil alone, so the phase drifts about 1 deg from -40 to 85 C (design notes, seven attempts): worst +1.22 and -0.99 deg (voorman_cell, schematic cells). Open (listed).
   * - 32
     - The ripple rows ran at each corner's own temperature only.
     - high
     - The locked selectivity rows run at -40 and 85 C at every corner.
     - Sign-off: ripple 0.93 and 1.54 dB at tt (-40 and 85 C), 1.04 and 2.98 dB at slow, 1.09 and 0.63 dB at fast; rejection at least 56.9 dB. Open (listed with its attempts).
   * - 33
     - ngspice's VBIC (the kit's npn13G2) loads the thermal node's row with the wrong sign on every derivative of its heat source, so operating points with self-heating converged only where the electrothermal feedback was weak, and AC and noise below the thermal corner (about 33 MHz) carried the thermal term with the wrong sign.
     - high
     - The simulator's self-heating is not used: a static electrothermal operating point in every bench (selft=0 on every HBT, each dtemp its own dissipation times the kit's rth, iterated); the defect on record in a one-device deck.
     - make vbic_defect: -14.24 in AC at 1 Hz against a DC slope of -16.67 at the collector, -92 against +107 K/V at the thermal node (selft=0: -14.0 both); pending row vbic-self-heating ('tool:'). Every bench prints its iteration (2 steps in the filter, L under 0.02). The expectation that every operating point then converges directly was wrong in part: in CI on a fresh clone of commit 5372076 30 starts failed and were run again, 16 of them from a power-up state (selectivity's mismatch samples and stability's code-63 common-mode decks at fast), and at fast, -40 C a retry loop of the starts (fixed since, not yet rerun) took tuning, selectivity and linearity past their time-outs. Fixed (the static state); the direct operating point still open (direct-operating-points, listed).
   * - 34
     - The gyrator cells' phase at 1 GHz drifts about 1 deg from -40 to 85 C, because every lag scales with Vt/Ii (absolute temperature times rsil) and every lead on offer with rsil alone.
     - high
     - Ii proportional to absolute temperature over rsil and Io over rppd, from transistors; the leads set again and the core drawn again.
     - Open (the bias-law issue; gyrator_cell_lead, gyrator_cell_lag and selectivity_ripple listed).
   * - 35
     - With Ii proportional to absolute temperature and Ii Rv unchanged at 27 C, the linear range falls to 0.78 times at -40 C.
     - high
     - Ii Rv set for the cold end (at least 0.256 V in every ladder cell at slow, -40 C), by more Ii and Io at the same rv.
     - Open (the bias-law issue).
   * - 36
     - gm = Io / (Ii Rv) becomes a ratio of two PTAT currents, whose mismatch from two delta-Vbe cells or a copy at the 54 mV level would move the tuning span by several percent.
     - high
     - Both currents from one delta-Vbe core, the DAC reference copied at about 0.5 V or more; a row of the tuning span's ends under mismatch.
     - Open (the bias-law issue).
   * - 37
     - An iteration of dtemp from symmetric values stays symmetric, so it could settle on an unstable balanced state, and a fixed 0.05 K stop can stop early where the loop gain nears one.
     - medium
     - Stop only when the last step times L/(1 - L) is under 0.05 K (L the ratio of the last two steps); antisymmetric starts once per corner.
     - Every run prints L (0.012 to 0.018 on a cold start of the filter, at most 0.94 only where the steps sit at the solver's floor of a few uK; CI on a fresh clone of commit 5372076). make thermal_seeds: +-0.5 K antisymmetric seeds on 162 of the 200 HBTs land within 0.0086 K and 0.016 mV at worst (slow; tt 0.0048 K and 0.014 mV, fast 0.0029 K and 0.012 mV; make thermal_seeds on the tree of commit 5acb70c) of the cold start. Fixed.
   * - 38
     - The isothermal AC leaves out the thermal band: a cell whose DC gm carries a thermal fraction t keeps a phase residual near t f_th / f above the thermal corner.
     - medium
     - voorman_cell prints each cell's thermal fraction from two electrothermal states at +-5 mV a side against the isothermal gm, and the phase rows add t f_th / 1 GHz (f_th from the kit's rth and cth).
     - voorman_cell (CI on a fresh clone of commit 5372076): t of 0.9 to 2.4 % in the plain, sense and return cells at every corner and temperature end, f_th 32.7 MHz, so the rows gain 0.017 to 0.046 deg. Fixed (gyrator_cell_lead and gyrator_cell_lag, which carry it, still listed under finding 34).
   * - 39
     - With Io proportional to absolute temperature the loads' output conductance rises with the tail current, and gm r_out falls at 85 C.
     - high
     - Loads whose output conductance does not follow the current, with the cmfb reference diode following them.
     - Open (the bias-law issue; cell_output_conductance listed).
   * - 40
     - Rows met before stood on the pending list as 'tool:' rows (stability_cmfb, stability_bias and voorman_loop_gain at slow, model_cutoff at fast), and the bench time-outs were tripled.
     - high
     - Finding 33's operating point; the four rows met again; patience back to 1.
     - CI on a fresh clone of commit 5372076: stability_cmfb 52.5, 53.3 and 52.1 deg, stability_bias 68.9, 69.3 and 68.7 deg, voorman_loop_gain 0.213, 0.238 and 0.208 at tt, slow and fast; model_cutoff 0.69, 0.15 and 0.44 %; the four rows are off the pending list and patience is 1. Fixed.
   * - 41
     - lv_device_voltage read 1.32003 V at fast: the range_hi edge lifted the bank line 31 uV above vddd through the bank driver's gate-drain capacitance, and at power-up the line dipped 0.6 mV below ground.
     - medium
     - The bank driver runs between two rails a few mV inside vddd and ground (an rsil divider of 33 ohm, 10.5 kohm and 33 ohm), so neither kick takes the line past the rails.
     - startup: the bank path peaks at 1.31598 V at fast; lv_device_voltage 1.20, 1.08 and 1.32 V at tt, slow and fast (CI on a fresh clone of commit 5372076; at fast the DAC switches' gate sits on vddd by design); make powerup at fast 1.32 V (1.320003 V on a DAC switch at the end of the supply ramp, from the bench's 0.1 ns step), the bank line 1.85 mV above ground at its lowest. Fixed.
   * - 42
     - Gin carries twice a termination's signal current on a four-unit tail; at fast, 3.0 V, -40 C (code 27) HD3 read -39.4 dBc.
     - high
     - Eight-unit tail, rv twice as long, half-width loads.
     - linearity_fast_cold_low_supply -58.6 dBc (CI on a fresh clone of commit 3c45731). Fixed.
   * - 43
     - The results claimed linearity_stretch, output_noise and startup_time over more conditions than their runs covered.
     - medium
     - Each row names the conditions it was run at, and what startup_time times.
     - README and datasheet rows (make datasheet).
