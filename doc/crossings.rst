Crossings
=========

The crossings configuration (crossings/cavel_crossings.toml, `make crossings`) runs the block benches and the short filter benches at the crossings that the specification's ranges allow beyond the sign-off corners: fast_low is ff at 3.0 V and 85 C (bcs passives), slow_bcs is ss transistors with best-case passives (wcs HBT) at 3.0 V and -40 C, and fast_wcs is ff transistors with worst-case passives (bcs HBT) at 3.6 V and 85 C. ss at 3.0 V and -40 C with worst-case passives is the sign-off's slow corner. It holds each row of those benches to the specification's limit or the project's goal.

Run: `signoff run crossings/cavel_crossings.toml` on a clone of commit 5c9dc82, 2026-12-22, 1 min 48 s on 8 cores; schematic core. Verdict SIGNOFF FAIL: 13 of 18 rows held at every crossing, 5 missed at one or more (the misses are listed below, and the circuit is the one CI signs off at commit 5364277: no schematic changed between the two). The tuning rows were run at each crossing's own temperature only.

=======================  =================  ==============  ===============  ================
row                      limit              fast_low        slow_bcs         fast_wcs
=======================  =================  ==============  ===============  ================
tuning_low_bottom        at most 125 MHz    79.72           105.4            53.27
tuning_low_top           at least 250 MHz   405             463.8            269.8
tuning_high_bottom       at most 500 MHz    300.2           394.1            212.5
tuning_high_top          at least 1000 MHz  1536            1739             1084
selectivity_ripple       at most 1 dB       1.245 (missed)  1.071 (missed)   2.066 (missed)
selectivity_rejection    at least 30 dB     63.96           63.02            66.64
stability_cmfb           at least 45 deg    52.08           51.86            54.38
stability_bias           at least 45 deg    68.64           68.7             69.46
voorman_loop_gain        at most 0.5        0.222           0.2594           0.2188
startup_time             at most 1000 ns    199.9           190.2            250.4
startup_current          0.98 to 1.02       1               1                1
lv_device_voltage        at most 1.32 V     1.08003         1.08009          1.32002 (missed)
sense_cell_gm            -1 to 1 %          0.02399         0.04585          0.01912
cell_output_conductance  at least 200       131.1 (missed)  217.9            156.5 (missed)
gin_hd3                  at most -40 dBc    -55.3           -39.61 (missed)  -57.49
output_buffer_flatness   at most 0.1 dB     0.03177         0.03801          0.1248 (missed)
output_common_mode       0.21 to 0.29 V     0.2566          0.2282           0.2759
bank_switch_ron_c        at most 8 ps       5.412           5.895            5.412
=======================  =================  ==============  ===============  ================

Misses and what stands for them:

- selectivity_ripple misses at every crossing (1.07 to 2.07 dB), as at the sign-off corners; it stands in the pending list under its sign-off row.
- lv_device_voltage reads 1.32002 V at fast_wcs, as at the fast corner (1.32003 V); pending under its sign-off row.
- cell_output_conductance reads 131.1 at fast_low and 156.5 at fast_wcs (goal 200), as at the fast corner (122.9); pending under its sign-off row.
- gin_hd3 reads -39.6 dBc at slow_bcs (limit -40 dBc; -42.4 dBc at the sign-off's slow corner, so best-case passives with slow transistors cost Gin about 2.8 dB). The cause, found after this run: Gin's gain-cell diodes ran 1.2 to 1.5 times the output pair's current density (design notes, crossing-gin-hd3). Mended with five diode emitters a side and shorter rv halves: -58.0, -50.7 and -56.5 dBc at tt, slow and fast, and -56.7, -46.2 and -55.1 dBc at fast_low, slow_bcs and fast_wcs (signoff sim of the gin_hd3 bench, one corner each; not a run of this configuration).
- output_buffer_flatness reads 0.125 dB at fast_wcs (limit 0.1 dB; 0.051 dB at the fast corner, so worst-case passives with fast transistors more than double it). The cause, found after this run: the output follower's shunt loop, at its lowest current with worst-case rsil, peaks against the sampler's load (design notes, crossing-output-buffer-flatness). Mended with a shorter rc2 (about 2.0 mA a follower at 3.3 V in place of 1.5 mA): flatness 0.038, 0.034 and 0.046 dB at tt, slow and fast, and 0.037, 0.044 and 0.074 dB at fast_low, slow_bcs and fast_wcs, output common mode 0.2277 to 0.2756 V (signoff sim of the output_buffer bench, one corner each; not a run of this configuration).


Second run, extracted core
--------------------------

Run: `signoff run crossings/cavel_crossings.toml` on a clone of commit 3a5c32f (Gin's diodes and the output buffer mended, the extracted core in both gyrator positions), 2026-12-22, spec check 1542 s on a machine shared with a CI run. Verdict SIGNOFF FAIL: 15 of 18 rows held at every crossing. The three misses are rows already pending at the sign-off corners (selectivity_ripple, lv_device_voltage, cell_output_conductance); gin_hd3 and output_buffer_flatness now hold at every crossing.

=======================  ==============  ==============  ================
row                      fast_low        slow_bcs        fast_wcs
=======================  ==============  ==============  ================
tuning_low_bottom        79.32           105             53.05
tuning_low_top           404.3           465.2           268.5
tuning_high_bottom       293.7           387.4           208.7
tuning_high_top          1501            1716            1061
selectivity_ripple       1.545 (missed)  1.119 (missed)  1.692 (missed)
selectivity_rejection    66.64           64.7            73.5
stability_cmfb           51.4            51.58           53.64
stability_bias           68.64           68.7            69.46
voorman_loop_gain        0.222           0.2594          0.2188
startup_time             199.9           190.2           250.4
startup_current          1               1               1
lv_device_voltage        1.08003         1.08009         1.32002 (missed)
sense_cell_gm            0.02399         0.04585         0.01912
cell_output_conductance  131.1 (missed)  217.9           156.5 (missed)
gin_hd3                  -56.73          -46.17          -55.11
output_buffer_flatness   0.03679         0.04369         0.07372
output_common_mode       0.2564          0.2277          0.2756
bank_switch_ron_c        5.412           5.895           5.412
=======================  ==============  ==============  ================
