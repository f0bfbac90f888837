# Cavel

Cavel is a fifth-order elliptic gm-C low-pass filter IP on IHP SG13G2. It sits between the mixer and the ADC of an ultra-wideband receiver. Every integrator is a Voorman transconductor. Its V-I stage is a cross-coupled input quad: each input follower carries the current of the opposite cross device, so the base-emitter voltages cancel in pairs and the local feedback forces the whole input voltage across an rsil resistor. A translinear gain cell (diode pair, output pair, tail from the DAC) scales that current into the output. The gain cell's current ratio, set by a six-bit DAC, tunes the cutoff over 500 MHz to 1 GHz, and a range pin switches cap_cmim banks in for 125 to 250 MHz.

```
 inp/inn - input_buffer - Gin -> V1 ----- gyrator A ----- V3 ----- gyrator B ----- V5 - output_buffer - outp/outn
                                 | Gt1  |<-- C2 (floating) -->|<-- C4 (floating) -->| Gt5 |
                                C1+bank      internal node I2   C3+bank  internal node I4  C5+bank
 code[5:0], range_hi - tuning -> gain-cell tails, bias lines, common-mode reference, bank switches
```

Each gyrator is a sense cell (two V-I stages into one gain cell with a doubled tail) and a return cell (one V-I stage, two output pairs at twice the cell gm). Every output pair has its own resistive-sense common-mode feedback.

| Block | File | Contents |
|---|---|---|
| vi_stage | spice/vi_stage.sp | cross-coupled quad around rv (2 x 326 ohm rsil), 0.5 mA emitter sinks |
| gain_cell | spice/gain_cell.sp | diode pair, output pair, DAC tail of 4 or 8 units, hv PMOS loads |
| cmfb | spice/cmfb.sp | 400 kohm sense with feed-forward, long-channel NMOS pair, load reference diode |
| voorman, voorman_sense, voorman_return | spice/voorman*.sp | the three cell types, built from the blocks above |
| gyrator | spice/gyrator.sp | sense and return cell, the intended layout core |
| cap_bank, cap_bank_float | spice/cap_bank.sp | low-range banks with lv NMOS switches, 100 kohm holds and clamps |
| tuning | spice/tuning.sp | Vbe-plus-PTAT reference with its loop and start-up, 75-unit DAC, bias lines, common-mode reference, bank driver |
| input_buffer | spice/input_buffer.sp | npn followers with 1 mA sinks |
| output_buffer | spice/output_buffer.sp | follower, bypassed level shift, shunt-feedback output stage, common-mode servo |
| cavel_core, cavel | spice/cavel_core.sp, spice/cavel.sp | the ladder with its capacitors and banks; cavel ties every common-mode sense to its node |

The reset code is 57: the code nearest 1 GHz in the high range at the typical corner (selectivity bench, schematic, tt).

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

RESULTS_TABLE

## Use

The main job simulates the filter at the typical corner at the reset code and prints the cutoff, the passband ripple and the rejection at twice the cutoff:

    make run

The tests (the measurement library's unit tests, then the whole sign-off on every configuration in `signoff/`, then the pending list):

    make test

One bench at one corner: `make selectivity CORNER=slow`. The Makefile has a target for each bench.

## Tools

The project needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, and the sign-off command `signoff`. `signoff run signoff/cavel.toml` judges every row of the specification at the typical, slow and fast corners; only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one SPICE subcircuit a block |
| benches/ | ngspice decks and the Python scripts that run the filter benches |
| cavel_meas/ | measurements written by the project (FFT, noise integration, loop gain, code search, device voltage scans) |
| tests/ | unit tests of those measurements |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design notes |
