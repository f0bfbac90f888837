# Cavel

Cavel is a fifth-order elliptic gm-C low-pass filter IP on IHP SG13G2. It sits between the mixer and the ADC of an ultra-wideband receiver. Every integrator is a Voorman transconductor. Its V-I stage is a cross-coupled input quad: each input follower carries the current of the opposite cross device, so the base-emitter voltages cancel in pairs and the local feedback forces the whole input voltage across an rsil resistor. A translinear gain cell (diode pair, output pair, tail from the DAC) scales that current into the output. The gain cell's current ratio, set by a six-bit DAC, tunes the cutoff over 500 MHz to 1 GHz, and a range pin switches cap_cmim banks in for 125 to 250 MHz.

```
 inp/inn - input_buffer - Gin -> V1 ----- gyrator A ----- V3 ----- gyrator B ----- V5 - output_buffer - outp/outn
                                 | Gt1  |<-- C2 (floating) -->|<-- C4 (floating) -->| Gt5 |
                                C1+bank      internal node I2   C3+bank  internal node I4  C5+bank
 code[5:0], range_hi - tuning -> gain-cell tails, bias lines, common-mode reference, bank switches
```

Each gyrator is a sense cell (two V-I stages into one gain cell with a doubled tail) and a return cell (one V-I stage, two output pairs at twice the cell gm). Every output pair has its own resistive-sense common-mode feedback. The input cell Gin shares its quad with the input buffer: the buffer's emitter followers are the upper half of Gin's cross quad, so only one Vbe lies between the input and Gin's resistor.

| Block | File | Contents |
|---|---|---|
| vi_stage | spice/vi_stage.sp | cross-coupled quad around rv (2 x 326 ohm rsil, each half two stripes), 0.5 mA emitter sinks |
| vi_input | spice/vi_input.sp | Gin's lower quad half: cross devices, output devices into the gain cell, rv of two halves in parallel, 1.1 mA sinks |
| gain_cell | spice/gain_cell.sp | diode pair sized to its current, output pair of one emitter a DAC unit, DAC tail of 4 or 8 units, hv PMOS loads |
| cmfb | spice/cmfb.sp | 400 kohm sense with feed-forward, long-channel NMOS pair, tail of two DAC units a unit, load reference diode at half a load |
| voorman, gin, voorman_sense, voorman_return | spice/voorman*.sp, spice/gin.sp | the cell types, built from the blocks above; the plain cells and Gin carry estimated wire loads |
| gyrator | spice/gyrator.sp, layout/gyrator.py | sense and return cell with their three cmfb, the drawn core |
| cap_bank, cap_bank_float | spice/cap_bank.sp | low-range banks with lv NMOS switches, 100 kohm holds and clamps |
| tuning | spice/tuning.sp | Vbe-plus-PTAT reference over rsil with its loop and start-up (Ii, vbp, common-mode reference), its flat voltage copied onto rppd for the 75-unit DAC, bank driver |
| input_buffer | spice/input_buffer.sp | npn emitter followers, biased through Gin's quad |
| output_buffer | spice/output_buffer.sp | follower, bypassed level shift, shunt-feedback output stage, common-mode servo |
| cavel_core, cavel | spice/cavel_core.sp, spice/cavel.sp | the ladder with its capacitors and banks; cavel ties every common-mode sense to its node |

The reset code is 42: the code nearest 1 GHz in the high range at the typical corner (selectivity bench, schematic, tt).

## Layout

The drawn core is one gyrator, written by `make layout` (layout/gyrator.py, klayout.db and the kit's PCells) into build/gyrator.gds. Every emitter pair and both return output pairs sit point-symmetric about one centre between dummies, and the rv stripes are ordered dummy, A, B, B, A, dummy. The core is 572.1 um by 105.3 um (60238 um2, gyrator.area_um2 of the LVS check). `signoff run signoff/gyrator.toml` checks it: zero DRC errors, an LVS match, the extraction, and the row gyrator_stability on the extracted core alone between ladder-node loads.

![gyrator core](doc/gyrator_layout.png)

The picture is written by layout/gyrator.py.

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| inp, inn | input | vcc | differential signal from a 100 ohm source, common mode vcc - 0.3 V |
| outp, outn | output | vcc | differential signal into the ADC sampler, common mode 0.25 V |
| code0 ... code5 | input | vddd | static binary cutoff code, code5 the most significant bit; 63 gives the highest cutoff |
| range_hi | input | vddd | 1 selects 500 MHz to 1 GHz, 0 selects 125 to 250 MHz |
| vcc | supply | | 3.0 to 3.6 V |
| vddd | supply | | 1.08 to 1.32 V |
| gnd | ground | | |

## Results

Figures come from single-bench runs of this version (`signoff sim signoff/cavel.toml BENCH --corner C`) on the transistor schematic: the plain cells, Gin and the buffers carry estimated wire loads, and the gyrator core is simulated as its schematic without wire loads (its extraction is judged alone, below). tt is 3.3 V and 27 C, slow is ss at 3.0 V and -40 C, fast is ff at 3.6 V and 85 C. The tuning and selectivity figures come from the first part of a sign-off run of this circuit that was stopped before its end. Rows marked open stand in `signoff/pending` with their reasons; a blank cell was not run for this version.

| Row | Limit | tt | slow | fast | State |
|---|---|---|---|---|---|
| tuning_low_bottom, code 0, low range (-40 C, 85 C) | at most 125 MHz | 77.5, 64.3 MHz | 66.6, 53.4 MHz | 94.2, 79.4 MHz | met |
| tuning_low_top, code 63, low range | at least 250 MHz | 353.5, 317.8 MHz | 302.4, 265.2 MHz | 437.8, 393.9 MHz | met |
| tuning_high_bottom, code 0, high range | at most 500 MHz | 299.8, 250.2 MHz | 264.0, 213.1 MHz | 354.0, 299.0 MHz | met |
| tuning_high_top, code 63, high range | at least 1000 MHz | 1376.9, 1237.8 MHz | 1200.0, 1060.3 MHz | 1638.3, 1489.4 MHz | met |
| cutoff error before tuning, reset code 42 (-40 C, 85 C) | reported | +7.8, -4.8 % | -5.9, -19.2 % | +28.1, +14.5 % | |
| selectivity_ripple, 10 MHz to 0.95 fc | at most 1 dB | 1.71 dB | 0.93 dB | 1.80 dB | open |
| selectivity_rejection, at twice the cutoff | at least 30 dB | 64.5 dB | 63.1 dB | 64.2 dB | met |
| selectivity_ripple_mismatch, samples 1 to 7 | at most 1 dB | 1.61 to 2.52 dB | | | open |
| selectivity_rejection_mismatch, samples 1 to 7 | at least 30 dB | 61.9 to 67.6 dB | | | |
| stability_cmfb, every node, codes 0 and 63, both ranges | at least 45 deg | 53.0 deg | | 52.3 deg | |
| stability_voorman | at least 45 deg | no loop reaches unity gain | | | open |
| linearity, HD3 at 200 mVpp, 100 MHz | at most -40 dBc | -54.2 dBc | -45.3 dBc | | met at tt and slow |
| breakdown, largest Vce at 3.6 V (85 C) | at most 1.5 V | 1.440 V | 1.405 V | | met where run |
| function_typical and function_tuned, 2 GHz against 100 MHz | at least 30 dB | 64.1 dB | 63.2 dB | | met where run |
| dynamic_range, 1 GHz setting | at least 40 dB | 41.0 dB | 40.2 dB | | met at tt and slow |
| startup_time | at most 1000 ns | 197.9 ns | 228.9 ns | 205.2 ns | met |
| startup_current | 0.98 to 1.02 | 1.000 | 1.000 | 1.000 | met |
| power, code 63 | at most 260 mW | 149.8 mW | | | met |
| model, logic and flow rows | | | | | not built |

The project's own rows:

| Row | Limit | tt | slow | fast | State |
|---|---|---|---|---|---|
| output_noise, 1 MHz to the cutoff | at most 550 uV | 925 uV | 734 uV | | open |
| gin_hd3, 400 mVpp at the input, worse input common mode | at most -40 dBc | -56.9 dBc | -52.4 dBc | | |
| sense_cell_gm | within 1 % | 0.00 % | 0.00 % | 0.00 % | met |
| cell_output_conductance, gm r_out at 100 MHz | at least 200 | 196.5 | 296.9 | 135.1 | open |
| lv_device_voltage, tuning block power-up | at most 1.32 V | 1.200 V | 1.080 V | 1.32003 V | open |
| bank_switch_ron_c, at 85 C | at most 8 ps | 5.4 ps | 7.2 ps | 4.4 ps | met |

The sense_cell_gm, cell_output_conductance and bank_switch_ron_c figures come from the bench runs of the tuning work on this circuit (voorman_cell and cap_bank), gin_hd3 at slow from a run after the gain cells were resized. The figures left blank were not available when this version was committed. At tt the dynamic range is set by 303.8 mVpp at -40.3 dBc over 930 uV of noise, with a Vce of at most 1.323 V in that transient.

The drawn core alone (`signoff run signoff/gyrator.toml`, extracted, capacitance only): zero DRC errors, 75 devices and 18 ports matched by LVS, 1796 fF of wiring, gyrator_stability 50.5, 52.0 and 47.7 deg at tt, slow and fast (at least 45 deg; gyrator_loops bench of this version, the fast figure over the first eight of its twelve loops), and its planted layout fault (an open return emitter) caught by LVS.

## Use

The main job simulates the filter at the typical corner at the reset code and prints the cutoff, the passband ripple and the rejection at twice the cutoff:

    make run

The tests (the measurement library's unit tests, then the whole sign-off on every configuration in `signoff/`, then the pending list); `make layout` must run first, as .ci/run does:

    make layout
    make test

One bench at one corner: `make selectivity CORNER=slow`. The Makefile has a target for each bench. Outside CI: `make powerup` (whole-filter power-up, fast corner), `make crossings` (the crossings configuration, results in doc/crossings.rst) and `signoff sim signoff/cavel.toml powerup_63 --corner slow` (ladder level after a power-up at code 63).

## Tools

The project needs ngspice (with its d_cosim bridge to Icarus Verilog), Icarus Verilog, KLayout with its Python module, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, and the sign-off command `signoff`. `signoff run signoff/cavel.toml` judges every row of the specification at the typical, slow and fast corners, and `signoff run signoff/gyrator.toml` the drawn core; only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one SPICE subcircuit a block |
| layout/ | the klayout.db script of the gyrator core |
| benches/ | ngspice decks, the Python scripts that run the filter benches, and the cells and benches shared by the configurations |
| cavel_meas/ | measurements written by the project (FFT, noise integration and noise by device, loop gain, code search, device voltage scans, sink headroom, power-up states) |
| tests/ | unit tests of those measurements, and the planted faults |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossings run, outside CI |
| doc/ | design review table, design notes, crossings results and the layout picture |
