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

Figures from the transistor schematic with estimated wire loads; no layout is drawn yet. The pending list (`signoff/pending`) holds every row that is not met yet, with its best figure.

Every figure below comes from the sign-off run of this version (`signoff run signoff/cavel.toml`, schematic with estimated wire loads, no layout yet); tt is 3.3 V and 27 C, slow is ss at 3.0 V and -40 C, fast is ff at 3.6 V and 85 C. Rows marked open stand in `signoff/pending` with their reasons.

| Row | Limit | tt | slow | fast | State |
|---|---|---|---|---|---|
| function_typical, 2 GHz against 100 MHz at code 57 | at least 30 dB | 58.9 dB | | | met |
| function_tuned, twice the cutoff against 100 MHz | at least 30 dB | 58.9 dB | 58.4 dB | 59.8 dB | met |
| tuning_low_bottom, code 0, low range (-40 C and 85 C) | at most 125 MHz | 106.2, 64.4 MHz | 88.7, 52.2 MHz | 133.9, 82.2 MHz | open |
| tuning_low_top, code 63, low range | at least 250 MHz | 395.7, 295.1 MHz | 328.3, 238.1 MHz | 507.8, 380.3 MHz | open |
| tuning_high_bottom, code 0, high range | at most 500 MHz | 326.6, 198.6 MHz | 278.5, 163.8 MHz | 402.9, 247.0 MHz | met |
| tuning_high_top, code 63, high range | at least 1000 MHz | 1221.8, 928.6 MHz | 1029.5, 765.3 MHz | 1524.0, 1160.8 MHz | open |
| selectivity_ripple, 10 MHz to 0.95 fc | at most 1 dB | 0.81 dB | 1.54 dB | 0.79 dB | open |
| selectivity_rejection, at twice the cutoff | at least 30 dB | 59.0 dB | 56.9 dB | 59.7 dB | met |
| linearity, HD3 at 200 mVpp, 100 MHz | at most -40 dBc | -52.0 dBc | -40.1 dBc | -59.2 dBc | met |
| breakdown, largest Vce at 3.6 V (-40 C and 85 C) | at most 1.5 V | 1.318, 1.206 V | no operating point, 1.212 V | 1.313, 1.202 V | open |
| dynamic_range | at least 40 dB | 41.6 dB | 38.7 dB | 40.5 dB | open |
| stability_cmfb, every node at codes 0 and 63, both ranges | at least 45 deg | 42.3 deg | 42.6 deg | 41.6 deg | open |
| stability_voorman | at least 45 deg | no unity crossing | no unity crossing | no unity crossing | open |
| stability_bias | at least 45 deg | 69.0 deg | 69.4 deg | 68.7 deg | met |
| startup_time | at most 1000 ns | 196.7 ns | 230.6 ns | 204.5 ns | met |
| startup_current | 0.98 to 1.02 | 1.000 | 1.000 | 1.000 | met |
| power, code 63 | at most 260 mW | 128.2 mW | | | met |
| model, logic and flow rows | | | | | not built |

The project's own rows, from the design review:

| Row | Limit | tt | slow | fast | State |
|---|---|---|---|---|---|
| sense_cell_gm, sense cell against a plain cell | within 1 % | 1.41 % | 0.79 % | 1.63 % | open |
| cell_output_conductance, gm r_out | at least 200 | 158.5 | 200.3 | 123.6 | open |
| lv_device_voltage, tuning block power-up | at most 1.32 V | 1.206 V | 1.089 V | 1.324 V | open |
| output_buffer_flatness, 10 MHz to 2 GHz | at most 0.1 dB | 0.055 dB | 0.029 dB | 0.051 dB | met |
| output_common_mode | 0.21 to 0.29 V | 0.252 V | 0.236 V | 0.266 V | met |
| bank_switch_ron_c, at 85 C | at most 8 ps | 5.3 ps | 7.2 ps | 4.4 ps | met |

Outside CI (make targets, schematic): `make gin_hd3` gives -50.4 dBc for the input buffer and input cell at 400 mVpp (tt); `make powerup` gives 1.3206 V across an lv device during a whole-filter power-up with the banks off, and an output common mode of 0.257 V that settles 637 ns after the ramp (fast corner). Self-heating is on in every HBT except the two diodes of the reference core (under 0.2 K), where it stalled the whole filter's operating point at slow, 85 C.

## Use

The main job simulates the filter at the typical corner at the reset code and prints the cutoff, the passband ripple and the rejection at twice the cutoff:

    make run

The tests (the measurement library's unit tests, then the whole sign-off on every configuration in `signoff/`, then the pending list); `make layout` must run first, as .ci/run does:

    make layout
    make test

One bench at one corner: `make selectivity CORNER=slow`. The Makefile has a target for each bench. Outside CI: `make powerup` (whole-filter power-up, fast corner), `make crossings` (the crossings configuration, results in doc/crossings.rst) and `signoff sim signoff/cavel.toml powerup_63 --corner slow` (ladder level after a power-up at code 63).

## Tools

The project needs ngspice, KLayout with its Python module, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, and the sign-off command `signoff`. `signoff run signoff/cavel.toml` judges every row of the specification at the typical, slow and fast corners, and `signoff run signoff/gyrator.toml` the drawn core; only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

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
