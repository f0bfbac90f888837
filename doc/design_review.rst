Design review
=============

The plan was reviewed before design work, and again later from the specification and the plan alone; no circuit was simulated in either review. The table keeps each finding, its fix and the run that covers it. Results name the run that made them (schematic, tt, unless stated).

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
     - voorman_cell bench prints sense_error_pct, held to 1 % by a project goal: RESULT_SENSE. tuning at slow: see the pending list.
   * - 2
     - A bank switch with Ron C near 53 ps gives a low-range node a Q near 15 and pulls the top of the low range below 250 MHz at slow and 85 C.
     - high
     - Switches sized at 135 um per pF for Ron C at most 8 ps at ss, 85 C, vddd 1.08 V.
     - cap_bank bench: 4.75 ps at tt, 7.16 ps at slow and 85 C (`signoff sim ... cap_bank`).
   * - 3
     - Emitter resistance of the gain-cell output pair compresses the gain at high current, so the high range stops above 500 MHz at fast, -40 C.
     - high
     - Io = Iu (12 + code); output pair Nx=4.
     - tuning at fast -40 C and slow 85 C: runs in CI, see the pending list.
   * - 4
     - Up to three common-mode loops act on one ladder node, and a break inside one cmfb cannot show their combined margin.
     - high
     - Every cmfb sense input is a separate port up to cavel_core, so a bench can open all of them on one node.
     - stability opens every cmfb on V1, V3 or V5 at once (cm_loop bench): RESULT_CMFB.
   * - 5
     - Integrator errors budgeted one at a time each take the ripple above 1 dB.
     - high
     - Lag across the diode nodes cancels the V-I lead; cmfb sense 200 kohm a side.
     - voorman_cell bench prints gm_rout (goal 200) and the excess phase at 1 GHz: RESULT_VOORMAN. selectivity: RESULT_SEL.
   * - 6
     - The noise budget left out the shot noise of the output pair and the diodes.
     - high
     - Ii Rv of 0.33 V in every cell.
     - dynamic_range with .noise: RESULT_DR. Noise by device and a cell noise bench: not built yet (pending).
   * - 7
     - The linearity budget used the wrong peaking and the output swing at Gin.
     - high
     - I2 and I4 scaled by k = 2 (return cells at twice the gm, node capacitors doubled).
     - linearity at every corner: RESULT_LIN. Gin HD3 bench at full swing: not built yet (pending).
   * - 8
     - A loaded level-shift node makes a 1.3 dB gain step near 160 MHz.
     - high
     - The shift node drives only the second base, bypassed by 10 pF.
     - output_buffer bench: 0.055 dB flatness at tt, 0.029 dB at slow, 0.051 dB at fast.
   * - 9
     - Off banks' bottom plates follow the ladder to about 2 V at power-up, beyond the lv rating.
     - medium
     - A diode-connected lv NMOS clamp and 100 kohm hold on every bottom plate.
     - startup prints the largest lv voltage: 1.206 V at tt. Whole-filter check: see case 14.
   * - 10
     - Extrapolating the -40 dBc amplitude by the cubic law can pass on a signal never simulated.
     - medium
     - Bisection on transients, never beyond the largest amplitude run.
     - dynamic_range uses the bisection: runs in CI.
   * - 11
     - A start-up run of the whole filter with the clocked sampler would exceed the CI time.
     - high
     - Start-up rows run on the tuning block alone at a 0.1 ns step; the whole-filter power-up is a make target outside CI.
     - startup at tt took under a minute; CI prints per-run times.
   * - 12
     - The output buffer cannot reach a 0.45 V common mode at 3.0 V and -40 C.
     - high
     - Output common mode 0.25 V with PMOS pull-ups on the shift nodes and a shunt-feedback output stage.
     - output_buffer bench prints outcm_v: 0.252 V at tt, 0.236 V at slow, 0.266 V at fast.
   * - 13
     - A stability bench at one code and range can miss the worst common-mode loop.
     - medium
     - Common-mode margins are taken at codes 0 and 63 in both ranges, and the smallest is printed.
     - stability: RESULT_CMFB.
   * - 14
     - The start-up bench has no bank switches on ladder nodes, so a missing clamp would not show.
     - medium
     - The whole-filter power-up target prints the largest lv voltage with the banks off at 3.6 V.
     - make powerup (fast corner, outside CI): RESULT_POWERUP.
