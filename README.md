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
| vi_stage | spice/vi_stage.sp | cross-coupled quad around rv (2 x 276 ohm rsil, each half two stripes), 0.5 mA emitter sinks; the return cell's at 1 mA with half the rv |
| vi_input | spice/vi_input.sp | Gin's lower quad half: cross devices, output devices into the gain cell, rv of two halves in parallel at twice a plain stage's linear range, 1.1 mA sinks |
| gain_cell | spice/gain_cell.sp | diode pair sized to its current, output pair of one emitter a DAC unit, DAC tail of 4 or 8 units (8 in Gin, the sense and the return cells), hv PMOS loads, at half width in Gin |
| cmfb | spice/cmfb.sp | 400 kohm sense with feed-forward (50 fF, 8 fF in Gin's), long-channel NMOS pair, tail of two DAC units a unit, load reference diode at half a load |
| voorman, gin, voorman_sense, voorman_return | spice/voorman*.sp, spice/gin.sp | the cell types, built from the blocks above; the sense and return cells carry a lead cap_cmim pair across each rv; the plain cells and Gin carry estimated wire loads |
| gyrator | spice/gyrator.sp, layout/gyrator.py | sense and return cell with their three cmfb, the drawn core |
| cap_bank, cap_bank_float | spice/cap_bank.sp | low-range banks with lv NMOS switches, 100 kohm holds and clamps |
| tuning | spice/tuning.sp | Vbe-plus-PTAT reference over rsil with its loop and start-up (Ii, vbp, common-mode reference), its flat voltage copied onto rppd for the 75-unit DAC, bank driver between rails a few mV inside vddd and ground |
| input_buffer | spice/input_buffer.sp | npn emitter followers, biased through Gin's quad |
| output_buffer | spice/output_buffer.sp | follower, bypassed level shift, shunt-feedback output stage, common-mode servo |
| cavel_core, cavel | spice/cavel_core.sp, spice/cavel.sp | the ladder with its capacitors and banks; cavel ties every common-mode sense to its node |

The reset code is 42: the code nearest 1 GHz in the high range at the typical corner (reset_ac, extracted core, tt, 27 C: 998.9 MHz, commit 8b79d99). The ladder's node totals (capacitors, off banks, the cells and the drawn core's wiring) sit within 1 % of the prototype's ratios at the gm of that setting, and every low-range bank is three times its node's share.

## Layout

The drawn core is one gyrator, written by `make layout` (layout/gyrator.py, klayout.db and the kit's PCells) into build/gyrator.gds. Every emitter array is drawn as the schematic writes it, as parallel instances of one or a few emitters, each with its own mismatch draw. Each sense V-I quad is eight one-emitter devices, each device's two on point-symmetric places about the quad's centre; the return cell's quad, at twice the current, has a two-emitter and a one-emitter instance a device, in columns of one size, so each device and its partner stay point-symmetric. The sense cell's gain-cell array has two four-emitter diodes and four two-emitter output devices a side, and the return cell's one array holds both halves, four two-emitter diodes and two output pairs of four two-emitter devices a side, interleaved. In each gain-cell array the p side fills the far row and the n side the near row, every device mirrored about the array's centre line, between dummies; the rv stripes are ordered dummy, A, B, B, A, dummy, and a pair of the smallest cap_cmim (1.15 um square, about 2 fF each) sits across each V-I stage's rv as a lead, its size one constant at the top of the script. Each nmos, or a pair of narrow ones, stands between substrate-tap columns as tall as its fingers, and each gain cell's 38 um tail is drawn as two halves with a column between them, so every part of an n+ active lies within 16.5 um of a tie (the kit's latch-up rule LU.b allows 20 um; read by a scratch script that grows the ties in octagon steps, not by a check of the project). The core is 725.5 um by 100.0 um (72553 um2, gyrator.area_um2 of the LVS check; 2.11 pF of wiring). `signoff run signoff/gyrator.toml` checks it: in CI on a fresh clone of commit 7aa06cb it read SIGNOFF PASS with zero DRC errors, 117 devices and 18 ports matched by LVS, the extraction, the planted open emitter caught by LVS, and the row gyrator_stability on the extracted core alone between ladder-node loads at 50.4, 51.8 and 47.5 deg at tt, slow and fast (at least 45 deg).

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

## Control logic

tune_ctrl (rtl/tune_ctrl.sv) holds the cutoff code and the range in registers on the chip's configuration bus. Its outputs drive the code and range pins above through the kit's buffers.

| Port | Direction | Description |
|---|---|---|
| clk | input | configuration bus clock, 100 MHz |
| rst_n | input | reset, active low |
| load | input | high to take data on the next rising edge of clk |
| data[6:0] | input | data[6] is the range, data[5:0] the code |
| code[5:0] | output | to code5 ... code0 |
| range_hi | output | to range_hi |

A low rst_n sets code 42 in the high range at once, without a clock edge. Its release passes a two-stage synchroniser, so the first load is taken on the third rising edge after rst_n rises. load and data come from registers of the bus master on the same clock, and are timed arriving at most 4 ns and at least 0.5 ns after the rising edge. A load changes the code and the range on the same edge, and the outputs are static levels between loads.

`make logic` runs two Icarus simulations. The reset test holds every input unknown, asserts reset and counts every output bit that is x or z, before the first clock edge and after it. The self-checking testbench loads codes and ranges over the bus, checks the registers, and reads the model's cutoff through the time at which the response to a 10 mV step crosses half its final value, which scales as the inverse of the cutoff. That time must fall with the code by at least half of what the DAC law gives (codes 0, 12, 24, 42 and 63), and the low range must make it four times longer within 25 %. `make flow` takes tune_ctrl through the kit's stock OpenROAD flow (flow/run.sh, slow and fast Liberty corners, routed) and reads the worst slack at each corner with a 5 % derate. In single runs of this version (`signoff sim signoff/cavel.toml logic` and `flow`): 0 unknown output bits, 0 failed checks of 29, 0 routing violations, and worst setup and hold slack of 5.05 and 0.19 ns at slow and 5.47 and 0.11 ns at fast.

## Results

Figures come from `signoff run signoff/cavel.toml`, whole, as CI runs it on a fresh clone, on transistors: the plain cells, Gin, the tuning block and the buffers are schematics with estimated wire loads, and both gyrators are the drawn core's extraction (capacitance only, `signoff extract`), so the rows that the specification marks extracted are judged on the extracted core. The table's netlist column says extracted core for the rows of every bench that lists the drawn core; signoff's own values.csv reads schematic for them, because the other blocks of the same benches are schematics. Every bench runs on a static electrothermal operating point: ngspice's VBIC loads its thermal node with the wrong sign on the derivatives of its heat source (`make vbic_defect`, pending row vbic-self-heating), so every npn13G2, in the schematic cells and in the extraction, runs with selft=0 and its dtemp set to its own dissipation times the kit's thermal resistance, iterated until the step left is under 0.05 K (cavel_meas/thermal.py); each run prints its step count and step ratio. AC and noise are isothermal, and voorman_cell adds each cell's thermal fraction to its phase at 1 GHz. A run starts from the node voltages of the run before it; where an operating point fails it is run again from a shunted continuation, from a power-up state of the filter (a last resort, pending row direct-operating-points) or with each op in a run of its own, and the bench's log says which. The extraction's shorted dummies are dropped from the benches' copy (pending row extraction-dummies). tt is 3.3 V and 27 C, slow is ss at 3.0 V and -40 C, fast is ff at 3.6 V and 85 C; the tuning and selectivity rows run at both temperature ends of each corner and breakdown at 3.6 V at both ends. linearity, dynamic_range and output_noise run at each corner's own supply and temperature only, and linearity also at fast, 3.0 V, -40 C (linearity_fast_cold_low_supply), where the code for 1 GHz lies furthest below the reset code. At the other temperature end the linearity bench ran only at 3.6 V, for the breakdown row, and read -62.0 dBc at tt, -40 C, -61.6 dBc at slow, 85 C and -58.8 dBc at fast, -40 C (CI on a fresh clone of commit 7aa06cb), so linearity_stretch holds there too. The noise is higher at 85 C, and the dynamic range lower: at slow, 85 C, 3.0 V the dynamic_range bench read 880.1 uV and at least 45.9 dB (signoff sim on the tree of commit 3c45731, design notes). A row marked pending stands in `signoff/pending` with its reason. The table is written by doc/make_datasheet.py (`make datasheet`) from that run's spec/values.csv; [the datasheet](doc/datasheet.rst), written by the same generator, adds every row's worst corner, the cutoff error before tuning, power, area, ports and the main curves (`make curves`, transistors, and `make model_hd3`, the model).

<!-- results: made by doc/make_datasheet.py from the sign-off run named above it -->

Run: CI on a fresh clone of commit 7aa06cb, 2026-12-24, make test 2743 s. Worst figure at each corner over its temperatures and samples.

| Row | Limit | tt | slow | fast | Netlist | State | Conditions |
|---|---|---|---|---|---|---|---|
| tuning_low_bottom | <= 125 MHz | 72.77 | 62.75 | 88.13 | extracted core | met |  |
| tuning_low_top | >= 250 MHz | 304.6 | 255.8 | 375.1 | extracted core | met |  |
| tuning_high_bottom | <= 500 MHz | 296.8 | 263.8 | 349.1 | extracted core | met |  |
| tuning_high_top | >= 1000 MHz | 1246 | 1082 | 1477 | extracted core | met |  |
| selectivity_ripple | <= 1 dB | 1.582 | 3.082 | 0.9923 | extracted core | missed, pending |  |
| selectivity_rejection | >= 30 dB | 61.72 | 56.03 | 57.64 | extracted core | met |  |
| selectivity_ripple_mismatch | <= 1 dB | 0.702 |  |  | extracted core | met |  |
| selectivity_rejection_mismatch | >= 30 dB | 63.55 |  |  | extracted core | met |  |
| linearity | <= -40 dBc | -65.85 | -73.68 | -72.2 | extracted core | met | each corner at its own supply and temperature only; fast at 3.0 V, -40 C is linearity_fast_cold_low_supply |
| linearity_stretch | <= -46 dBc | -65.85 | -73.68 | -72.2 | extracted core | met, stretch | each corner at its own supply and temperature only |
| breakdown | <= 1.5 V | 1.448 | 1.413 | 1.475 | extracted core | met |  |
| dynamic_range | >= 40 dB | 47.99 | 47.89 | 47.91 | extracted core | met | each corner at its own supply and temperature only |
| dynamic_range_stretch | >= 46 dB | 47.99 | 47.89 | 47.91 | extracted core | met, stretch | each corner at its own supply and temperature only |
| stability_cmfb | >= 45 deg | 52.68 | 55.44 | 49.12 | extracted core | met |  |
| stability_voorman | >= 45 deg |  |  |  | extracted core | no figure, pending |  |
| stability_bias | >= 45 deg | 68.94 | 69.23 | 68.71 | extracted core | met |  |
| startup_time | <= 1000 ns | 211.6 | 221.6 | 207.3 | schematic | met | the reference currents, from the end of a 100 ns supply ramp to within 2 % of final; the output common mode settles later |
| startup_current | 0.98 to 1.02 | 1 | 1 | 1 | schematic | met |  |
| power | <= 260 mW | 165.1 |  |  | extracted core | met |  |
| function_typical | >= 30 dB | 67.5 |  |  | extracted core | met |  |
| function_tuned | >= 30 dB | 67.17 | 64.29 | 60.16 | extracted core | met |  |
| model_cutoff | <= 5 % | 0.7721 | 0.16 | 0.5547 | model against extracted core | met |  |
| logic_bench | <= 0 | 0 |  |  | RTL in Icarus | met |  |
| logic_reset | <= 0 | 0 |  |  | RTL in Icarus | met |  |
| flow_routing | <= 0 | 0 |  |  | RTL through the flow | met |  |
| flow_setup_slow | >= 0 ns | 5.047 |  |  | RTL through the flow | met |  |
| flow_hold_slow | >= 0 ns | 0.191 |  |  | RTL through the flow | met |  |
| flow_setup_fast | >= 0 ns | 5.468 |  |  | RTL through the flow | met |  |
| flow_hold_fast | >= 0 ns | 0.1111 |  |  | RTL through the flow | met |  |
| sense_cell_gm | -1 to 1 % | 0.002863 | 0.004618 | 0.003053 | schematic | met |  |
| cell_output_conductance | >= 200 | 203.8 | 292.9 | 145.1 | schematic | missed, pending |  |
| gyrator_cell_lead | <= 0.25 deg | 0.3582 | 0.5913 | 0.4673 | schematic | missed, pending |  |
| gyrator_cell_lag | >= -0.25 deg | -1.182 | -1.758 | -0.6298 | schematic | missed, pending |  |
| dynamic_range_vce | <= 1.5 V | 1.431 | 1.484 | 1.475 | extracted core | met | each corner at its own supply and temperature only |
| selectivity_low_ripple | <= 1 dB | 0.8166 | 1.073 | 0.7956 | extracted core | missed, pending |  |
| selectivity_low_rejection | >= 30 dB | 63.81 | 61.98 | 62.27 | extracted core | met |  |
| ladder_offset_mismatch | <= 150 mV | 81.21 |  |  | extracted core | met |  |
| voorman_loop_gain | <= 0.5 | 0.2126 | 0.2383 | 0.2087 | extracted core | met |  |
| output_noise | <= 550 uV | 746.2 | 701.6 | 732 | extracted core | missed, pending | each corner at its own supply and temperature only; the noise is higher, and the dynamic range lower, at 85 C |
| lv_device_voltage | <= 1.32 V | 1.2 | 1.08 | 1.32 | schematic | met |  |
| output_buffer_flatness | <= 0.1 dB | 0.06123 | 0.02438 | 0.05706 | schematic | met |  |
| output_common_mode | 0.21 to 0.29 V | 0.2519 | 0.2354 | 0.266 | schematic | met |  |
| linearity_fast_cold_low_supply | <= -40 dBc |  |  | -58.72 | extracted core | met |  |
| gin_hd3 | <= -40 dBc | -69.24 | -63.21 | -65.6 | schematic | met |  |
| bank_switch_ron_c | <= 8 ps | 5.361 | 7.202 | 4.43 | schematic | met |  |
| dac_dnl | <= 0.5 LSB | 0.02095 | 0.01865 | 0.02275 | schematic | met |  |
| ladder_capacitance_ratio | <= 2 % | 0.8922 |  |  | extracted core | met |  |

Cutoff error before tuning (reset code 42, high range, against 1 GHz; tuning bench): tt -40 C +7.1 %, tt 85 C -4.4 %, slow -40 C -5.4 %, slow 85 C -18.2 %, fast -40 C +26.6 %, fast 85 C +13.2 %.

<!-- end of results -->

The datasheet (doc/datasheet.rst) and its plots are written from the same CI run and from `make curves` and `make model_hd3` on the tree of commit 7aa06cb.

The drawn core alone (`signoff run signoff/gyrator.toml` in CI on a fresh clone of commit 7aa06cb, extracted, capacitance only): SIGNOFF PASS with zero DRC errors, 117 devices and 18 ports matched by LVS, 2107 fF of wiring, an area of 72553 um2, gyrator_stability 50.40, 51.77 and 47.52 deg at tt, slow and fast (at least 45 deg; gyrator_loops bench, the smallest margin over its twelve common-mode loops), and its planted layout fault (an open return emitter) caught by LVS.

Planted faults ([[fault]] entries; signoff applies each patch to a copy and reruns its row at every corner):

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/gin_to_output_node.patch | the input cell's output pair and common-mode sense wired to V5 instead of V1 | function_typical (5.6 dB against 30 dB in a `signoff sim` run of a patched copy) |
| tests/faults/dac_bit_sized_as_next.patch | DAC bit 3 cell sized as bit 4's | dac_dnl (7.25 LSB at every corner); it moves the model's gm at the reset code from 1514.6 to 1697.8 uS and its a3 from 0.269 to 0.421 per V2 (`signoff sim signoff/cavel.toml model --corner tt` on a clone of commit 5364277, patched and not) |
| tests/faults/tune_ctrl_reset_code.patch | the control logic's reset code written as 43 | logic_bench (4 failed checks in a `signoff sim` run of a patched copy) |
| tests/faults/open_return_emitter.patch (signoff/gyrator.toml) | one output emitter of the return cell on a mistyped net, its strap to the tail open | LVS |

## Use

The main job simulates the filter at the typical corner at the reset code and prints the cutoff, the passband ripple and the rejection at twice the cutoff:

    make run

The tests (the measurement library's unit tests, then the whole sign-off on every configuration in `signoff/`, then the pending list); `make layout` must run first, as .ci/run does:

    make layout
    make test

One bench at one corner: `make selectivity CORNER=slow`. The model bench (`make model`) takes the model's parameters from cell and capacitor simulations at the corner and compares its cutoff with the transistors'. Outside CI, `make model_hd3` and `make model_spectrum` run the model alone and write doc/model_records.rst. The Makefile has a target for each bench. Outside CI: `make powerup` (whole-filter power-up, fast corner), `make vbic_defect` (the simulator's self-heating defect on one device), `make thermal_seeds` (the electrothermal state from antisymmetric seeds at every corner), `make crossings` (the crossings configuration, results in doc/crossings.rst) and `signoff sim signoff/cavel.toml powerup_63 --corner slow` (ladder level after a power-up at code 63).

## Tools

The project needs ngspice (with its d_cosim bridge to Icarus Verilog), Icarus Verilog (the model and the control logic), the OpenROAD flow scripts under `$FLOW_HOME` with their ihp-sg13g2 platform (the control logic's layout), KLayout with its Python module, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, and the sign-off command `signoff`. `signoff run signoff/cavel.toml` judges every row of the specification at the typical, slow and fast corners, and `signoff run signoff/gyrator.toml` the drawn core; only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one SPICE subcircuit a block |
| layout/ | the klayout.db script of the gyrator core |
| benches/ | ngspice decks, the Python scripts that run the filter benches, and the cells and benches shared by the configurations |
| cavel_meas/ | measurements written by the project (FFT, noise integration and noise by device, loop gain, code and amplitude searches, the static electrothermal state, device voltage scans, sink headroom, power-up states, Icarus output, flow reports) |
| model/ | the real-number SystemVerilog model of the filter (Icarus) |
| rtl/ | the control logic |
| flow/ | the control logic's configuration, constraints and run script for the stock OpenROAD flow |
| tests/ | unit tests of those measurements, and the planted faults |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossings run, outside CI |
| doc/ | design review table, design notes, crossings results and the layout picture |
