# cowbird-afe datasheet

<!-- Written by make datasheet (cowbird/datasheet.py) from a sign-off run. Edit the generator, not this file. -->

Every figure and plot below comes from the sign-off run of 2026-12-26 02:50 UTC (`make check`, verdict OPEN), unless its caption names another run.

## 1. Description

cowbird-afe is the ECG input channel of a wearable Holter chip on SKY130. It is a capacitively coupled amplifier with a gain of 100 (40 dB) from 0.5 to 250 Hz, for differential signals of up to 5 mVpp on up to 300 mV of electrode offset, from a 1.2 V supply at 0 to 70 C. The output swings 0.5 Vpp about the 0.5 V reference `vref` into the 10 pF input of the next ADC.

Each electrode drives a 20 pF input capacitor of 100 MIM units, and one unit of 200 fF closes the loop. The amplifier is a two-stage Miller OTA with a weak-inversion lvt PMOS input pair, split-length NMOS loads and indirect compensation to their split node, followed by a class-A output stage. A constant-gm beta multiplier with a five-bit trim biases both stages. Pfet pseudo-resistors and bias-tracking hold elements set the DC level of the amplifier inputs, and four control states, sequenced by `cowbird_control`, restore them after power-up or an electrode step.

## 2. Pins

The channel has the following pins.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| `vdd`, `vss` | supply | 1.1 to 1.3 V | Analog supply and ground |
| `inp`, `inn` | input | electrode | Differential input, through the electrode's own impedance |
| `vref` | input | 0.5 V | Output and input reference, from the host |
| `out` | output | 0.25 to 0.75 V | Output into 10 pF |
| `restore_gp`, `restore_gn`, `settle_gp`, `settle_gn` | input | `vdig` | Control states, from `cowbird_control` |
| `code0` to `code4` | input | `vdig` | Bias trim, from `cowbird_control` |

The control logic `cowbird_control` runs on the 1.8 V digital rail `vdig` in the sky130hd library and has the following pins.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| `clk` | input | `vdig` | 1.024 kHz clock |
| `rst_n` | input | `vdig` | Asynchronous reset, active low, released on the clock |
| `load` | input | `vdig` | Loads `code_in` into the trim register at a rising clock edge |
| `code_in[4:0]` | input | `vdig` | Trim code to load |
| `restore_req` | input | `vdig` | Restore request, synchronised by two flip-flops |
| `code[4:0]` | output | `vdig` | Trim register, 16 after reset |
| `restore_gp`, `restore_gn`, `settle_gp`, `settle_gn` | output | `vdig` | Control states, registered |

## 3. Operating conditions

The channel is specified from 1.1 to 1.3 V and from 0 to 70 C, with `vref` at 0.5 V, a 10 pF load and the electrodes modelled as 51 kOhm parallel 47 nF in each lead. Every row is simulated at the following corners.

| Corner | Process | `vdd` (V) | Temperature (C) | Resistors and capacitors | `vdig` (V) |
|---|---|---|---|---|---|
| tt | tt | 1.2 | 27 | typical | 1.8 |
| ss | ss | 1.1 | 0 | high | 1.6 |
| ff | ff | 1.3 | 70 | low | 1.95 |
| sf | sf | 1.1 | 0 | low | 1.6 |
| fs | fs | 1.1 | 70 | high | 1.6 |

## 4. Electrical characteristics

The tables below give every row of the specification and of the project, grouped by function. Min and Max are taken over the corners or mismatch samples in the Condition column, and Typ is the value at tt (the median where tt was run under several conditions or samples). Every bench that holds the OTA core simulates it from its extracted layout, and the bias, the output stage, the feedback network and `cowbird_rld` from their schematics. The status of a binding row is the run's own judgement. A row marked open is not met and is listed in section 8, and a stretch row is printed but gates nothing.

### 4.1 Gain and bandwidth

The closed-loop gain, the band edges and the loop phase margin are as follows.

| Parameter | Condition | Min | Typ | Max | Limit | Bench | Status |
|---|---|---|---|---|---|---|---|
| Gain at 10 Hz, untrimmed | all corners | 39.75 dB | 39.83 dB | 39.83 dB | 39.5 to 40.5 dB | `ac` | met |
| Upper -3 dB frequency into 10 pF | all corners | 12.8 kHz | 16.3 kHz | 20.8 kHz | at least 250 Hz | `ac` | met |
| Lower -3 dB frequency, every junction counted | all corners | 17.3 mHz | 98 mHz | 126 mHz | at most 500 mHz | `ac` | met |
| Loop phase margin, feedback network and 10 pF in place | all corners | 82.3 deg | 83.3 deg | 85.1 deg | at least 55 deg | `loop` | met |
| Loop phase margin in output settle | all corners | 82.3 deg | 83.3 deg | 85.1 deg | at least 55 deg | `loop` | met |

### 4.2 Noise

The input-referred noise is integrated from 0.5 to 250 Hz with the noise of both gate networks counted.

| Parameter | Condition | Min | Typ | Max | Limit | Bench | Status |
|---|---|---|---|---|---|---|---|
| Input-referred noise, 0.5 to 250 Hz | all corners | 1.97 uVrms | 2.32 uVrms | 5.18 uVrms | at most 6 uVrms | `noise` | met |
| Input-referred noise, stretch | all corners | 1.97 uVrms | 2.32 uVrms | 5.18 uVrms | at most 4 uVrms | `noise` | not met (stretch) |

### 4.3 Rejection

Common-mode and supply rejection at 50 Hz and the mains products in the output are as follows.

| Parameter | Condition | Min | Typ | Max | Limit | Bench | Status |
|---|---|---|---|---|---|---|---|
| CMRR at 50 Hz, untrimmed, lowest of 30 mismatch samples at tt | 30 mismatch samples at tt | 61.74 dB | 62.02 dB | 64.04 dB | at least 50 dB | `cmrr` | met |
| CMRR at 50 Hz without mismatch, every corner | all corners | 57.92 dB | 61.79 dB | 62.3 dB | at least 50 dB | `cmrr` | met |
| PSRR at 50 Hz, stretch | all corners | 69.05 dB | 78.74 dB | 80.35 dB | at least 60 dB | `psrr` | met (stretch) |
| Larger mains product (30 or 70 Hz) at 0.5 Vpp out, 300 mV offset and 100 mVpp 50 Hz common mode | all corners | 0.0168% | 0.0232% | 0.432% | at most 1% | `channel` | met |

### 4.4 Supply, bias and trim

The supply current and the bias current at start-up and after trim are as follows.

| Parameter | Condition | Min | Typ | Max | Limit | Bench | Status |
|---|---|---|---|---|---|---|---|
| Supply current | tt | 7.04 uA | 7.04 uA | 7.04 uA | at most 14 uA | `supply` | met |
| Bias current after a 0 V supply ramp | all corners | 816 nA | 1 uA | 1.3 uA | 500 nA to 2 uA | `startup` | met |
| Bias current after trim at 1.2 V, 27 C, held across supply | all corners, 27 C, 1.1, 1.2, 1.3 V | 986 nA | 998 nA | 1.01 uA | 950 nA to 1.05 uA | `trim` | met |

### 4.5 Signal range

Each window margin is the source-drain voltage of a critical transistor above 4 UT. The transient gain and distortion are taken at 0.5 Vpp out.

| Parameter | Condition | Min | Typ | Max | Limit | Bench | Status |
|---|---|---|---|---|---|---|---|
| Tail current lost as the OTA supply falls 100 mV to the corner's, 0.5 V common mode | all corners | 0.353% | 0.467% | 1.33% | at most 2% | `headroom` | met |
| Tail source-drain voltage over 4 UT, common mode 0.45 and 0.55 V | all corners | 13.3 mV | 305 mV | 558 mV | at least 0 mV | `window` | met |
| Input pair source-drain voltage over 4 UT, common mode 0.45 and 0.55 V | all corners | 18.7 mV | 260 mV | 472 mV | at least 0 mV | `window` | met |
| Output-side load drain voltage over 4 UT, common mode 0.45 and 0.55 V | all corners | 141 mV | 206 mV | 254 mV | at least 0 mV | `window` | met |
| Output current source drain voltage over 4 UT at rest | all corners | 434 mV | 547 mV | 637 mV | at least 0 mV | `window` | met |
| Tail margin over 4 UT, 30 mismatch samples at tt | 30 mismatch samples at tt | 303 mV | 305 mV | 307 mV | at least 0 mV | `window` | met |
| Pair margin over 4 UT, 30 mismatch samples at tt | 30 mismatch samples at tt | 260 mV | 261 mV | 261 mV | at least 0 mV | `window` | met |
| Load margin over 4 UT, 30 mismatch samples at tt | 30 mismatch samples at tt | 205 mV | 206 mV | 208 mV | at least 0 mV | `window` | met |
| Transient gain at 0.5 Vpp out, 300 mV offset and 50 Hz common mode | all corners | 39.73 dB | 39.81 dB | 39.83 dB | 39.5 to 40.5 dB | `channel` | met |
| THD (H2 to H4) at 0.5 Vpp out, 300 mV offset and 50 Hz common mode | tt | 0.0517% | 0.0517% | 0.0517% | at most 1% | `channel` | met |

### 4.6 Gate network

The pseudo-resistors and hold elements at the amplifier inputs (`gp`, `gn`) have the following characteristics.

| Parameter | Condition | Min | Typ | Max | Limit | Bench | Status |
|---|---|---|---|---|---|---|---|
| gp pseudo-resistor at 0 V | all corners | 249 Gohm | 1.53 Tohm | 2.1 Tohm | at least 2 Tohm | `pseudores` | not met (open) |
| gn pseudo-resistor at 0 V | all corners | 6.08 Tohm | 7.67 Tohm | 52.8 Tohm | at least 2 Tohm | `pseudores` | met |
| gp pseudo-resistor current at 0.25 V, share of Cf's signal current | all corners | 349% | 391% | 770% | at most 1% | `pseudores` | not met (open) |
| gn pseudo-resistor current at 0.25 V, share of Cf's signal current | all corners | 0.0753% | 0.269% | 0.322% | at most 1% | `pseudores` | met |
| Pull of a floating gp from vref in the normal state | all corners | 0.00136 mV | 0.0179 mV | 0.31 mV | at most 2 mV | `pseudores` | met |

### 4.7 Restore and settle

The restore and settle sequence of section 5 leaves the following errors and time constants.

| Parameter | Condition | Min | Typ | Max | Limit | Bench | Status |
|---|---|---|---|---|---|---|---|
| gp, gn and out from vref 1 ms into restore, at power-up | all corners | 0.0021 mV | 0.0021 mV | 0.0109 mV | at most 1 mV | `cosim` | met |
| gp from vref at the end of input settle, mean over a mains period | all corners | 0.17 mV | 0.932 mV | 5.35 mV | at most 5 mV | `recovery` | not met (open) |
| Output baseline from vref after the power-up sequence, driven by cowbird_control | all corners | 5.13 mV | 9.08 mV | 12.5 mV | at most 10 mV | `cosim` | not met (open) |
| Output baseline from vref after output settle, release at the signal crest and mains trough | all corners | 4.55 mV | 10.5 mV | 10.5 mV | at most 25 mV | `recovery` | met |
| Output swing after output settle against 0.5 Vpp, no clipping | all corners | 98.2% | 98.7% | 99.3% | at least 95% | `recovery` | met |
| Mean of out less vref over the first 50 ms of output settle | all corners | 3.14 mV | 3.14 mV | 7.58 mV | at most 15 mV | `recovery` | met |
| Time constant of gp in input settle | all corners | 202 ms | 468 ms | 844 ms | 300 to 900 ms | `settle` | not met (open) |
| Time constant of the output baseline in output settle | all corners | 200 ms | 200 ms | 742 ms | 150 to 900 ms | `settle` | met |
| Output baseline from vref after the power-up sequence, 30 mismatch samples at tt | 30 mismatch samples at tt | -0.978 mV | -0.171 mV | 1.07 mV | -25 to 25 mV | `offset` | met |

### 4.8 Model

The Verilog-A model is compared with the transistors at each corner.

| Parameter | Condition | Min | Typ | Max | Limit | Bench | Status |
|---|---|---|---|---|---|---|---|
| Model integrated noise against the transistors | all corners | 0.0367% | 1.99% | 3.77% | at most 20% | `model` | met |

The model takes these parameters from block simulations at each corner of the same run (`model` bench).

| Parameter | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| `noise_error` | 1.99% | 3.77% | 0.0367% | 1.93% | 0.0937% |
| `noise_amp_error` | 0.494% | 0.438% | 0.422% | 0.444% | 0.637% |
| `noise_gate_error` | 3.31% | 8.38% | 0.0112% | 3.13% | 0.00921% |
| `model_noise` | 2.27 uVrms | 1.89 uVrms | 5.18 uVrms | 2.26 uVrms | 4.18 uVrms |
| `model_amplifier_noise` | 1.57 uVrms | 1.48 uVrms | 1.72 uVrms | 1.52 uVrms | 1.66 uVrms |
| `model_gate_noise` | 1.64 uVrms | 1.18 uVrms | 4.88 uVrms | 1.66 uVrms | 3.84 uVrms |
| `reference_noise` | 2.32 uVrms | 1.97 uVrms | 5.18 uVrms | 2.3 uVrms | 4.19 uVrms |
| `reference_amplifier_noise` | 1.58 uVrms | 1.49 uVrms | 1.72 uVrms | 1.53 uVrms | 1.67 uVrms |
| `reference_gate_noise` | 1.7 uVrms | 1.29 uVrms | 4.88 uVrms | 1.72 uVrms | 3.84 uVrms |
| `reference_g_gp` | 768 fS | 615 fS | 3.8 pS | 647 fS | 3.97 pS |
| `reference_g_gn` | 781 fS | 631 fS | 3.8 pS | 661 fS | 3.97 pS |
| `model_g_gp` | 644 fS | 474 fS | 3.8 pS | 501 fS | 3.97 pS |
| `model_g_gn` | 644 fS | 473 fS | 3.8 pS | 607 fS | 3.97 pS |
| `gain_error` | -0.156 dB | -0.1539 dB | -0.1723 dB | -0.162 dB | -0.2231 dB |
| `a0` | 77.95 dB | 78.41 dB | 76.81 dB | 78.46 dB | 74.11 dB |
| `gbw` | 1.92 MHz | 1.5 MHz | 2.5 MHz | 2.4 MHz | 1.49 MHz |
| `pole2` | 95.4 kHz | 90.8 kHz | 101 kHz | 101 kHz | 92.2 kHz |
| `c_diff` | 3.07 pF | 3.03 pF | 3.13 pF | 3.01 pF | 3.09 pF |
| `c_cm_p` | 298 fF | 301 fF | 316 fF | 332 fF | 372 fF |
| `c_cm_n` | 314 fF | 317 fF | 332 fF | 348 fF | 388 fF |
| `cm_ratio` | 38.1 ppm | 64.1 ppm | 65.4 ppm | 149 ppm | 280 ppm |
| `white` | 41.5 nV/rtHz | 42.1 nV/rtHz | 41.3 nV/rtHz | 36.8 nV/rtHz | 47.3 nV/rtHz |
| `flicker_corner` | 68.1 Hz | 60.6 Hz | 77.3 Hz | 78.5 Hz | 59.5 Hz |
| `flicker_exponent` | 1.14 | 1.14 | 1.14 | 1.14 | 1.14 |
| `offset` | -8.32 uV | 4.82 uV | -24.3 uV | 13.6 uV | -40.3 uV |
| `out_low` | 0.022 V | 0.0173 V | 0.0311 V | 0.0175 V | 0.0359 V |
| `out_high` | 1.17 V | 1.08 V | 1.26 V | 1.08 V | 1.06 V |
| `out_knee` | 0.191 V | 0.22 V | 0.145 V | 0.223 V | 0.139 V |
| `ibias` | 1 uA | 816 nA | 1.3 uA | 1.09 uA | 974 nA |
| `r_pseudo_gp` | 1.55 Tohm | 2.11 Tohm | 263 Gohm | 2 Tohm | 252 Gohm |
| `i_leak_gp` | 24.2 aA | 23 aA | 315 aA | 22.3 aA | 1.25 fA |
| `r_input_settle_gp` | 17.8 Gohm | 29.4 Gohm | 8.44 Gohm | 35 Gohm | 9.62 Gohm |
| `r_output_settle_gp` | 678 Gohm | 1.41 Tohm | 52.5 Gohm | 1.11 Tohm | 50 Gohm |
| `r_pseudo_gn` | 7.67 Tohm | 7.37 Tohm | 52.7 Tohm | 6.08 Tohm | 11.8 Tohm |
| `g_shunt_gn` | 514 fS | 338 fS | 3.78 pS | 443 fS | 3.89 pS |
| `i_leak_gn` | 24.6 aA | 22.9 aA | 315 aA | 22 aA | 1.25 fA |
| `r_input_settle_gn` | 17.8 Gohm | 29.4 Gohm | 8.44 Gohm | 35.2 Gohm | 9.62 Gohm |
| `r_output_settle_gn` | 1.01 Tohm | 1.5 Tohm | 4.64 Tohm | 1.17 Tohm | 3.26 Tohm |
| `ibias16` | 999 nA | 815 nA | 1.3 uA | 1.08 uA | 973 nA |
| `trim_slope` | 1.58%/code | 1.59%/code | 1.57%/code | 1.6%/code | 1.55%/code |

### 4.9 Right-leg drive

The right-leg drive of the three-lead front end is judged alone, with the body model, its electrodes and each lead's input as 20 pF, loop broken at `rl`.

| Parameter | Condition | Min | Typ | Max | Limit | Bench | Status |
|---|---|---|---|---|---|---|---|
| Drive unity loop gain, lowest over the body and rl electrode cases, loop broken at rl | all corners | 365 Hz | 415 Hz | 451 Hz | at least 350 Hz | `rld_loop` | met |
| Drive unity loop gain, highest over the body and rl electrode cases | all corners | 600 Hz | 754 Hz | 916 Hz | at most 1 kHz | `rld_loop` | met |
| Drive loop phase margin, every body and rl electrode case, the resistive one included | all corners | 47.2 deg | 48.9 deg | 57.3 deg | at least 45 deg | `rld_loop` | met |
| Common-mode attenuation at 50 Hz against rl tied to vref through its electrode | all corners | 21.32 dB | 24.02 dB | 26.03 dB | at least 16 dB | `rld_loop` | met |
| Common-mode attenuation at 50 Hz, goal | all corners | 21.32 dB | 24.02 dB | 26.03 dB | at least 26 dB | `rld_loop` | not met (stretch) |
| rl from vref at DC in the normal state | all corners | -10.1 mV | -2.2 mV | -1.44 mV | -20 to 20 mV | `rld_dc` | met |
| Current into rl shorted to vdd | all corners | 975 nA | 1.15 uA | 1.34 uA | at most 10 uA | `rld_dc` | met |
| Current out of rl shorted to vss | all corners | 304 nA | 306 nA | 308 nA | at most 10 uA | `rld_dc` | met |
| Supply current of the drive, its 0.1 uA bias included | all corners | 435 nA | 440 nA | 446 nA | at most 500 nA | `rld_dc` | met |

### 4.10 Control logic and flow

The control logic is simulated as RTL in Icarus and timed as a routed netlist in OpenSTA at the flow's own slow and fast corners. No transistor corner applies to these rows.

| Parameter | Condition | Min | Typ | Max | Limit | Bench | Status |
|---|---|---|---|---|---|---|---|
| Self-checking bench failures | n/a | 0 | 0 | 0 | at most 0 | `logic` | met |
| Outputs unknown after reset in Icarus | n/a | 0 | 0 | 0 | at most 0 | `logic` | met |
| Worst setup slack, slow and fast corners | n/a | 781 us | 781 us | 781 us | at least 0 ns | `flow` | met |
| Worst hold slack, slow and fast corners | n/a | 79.1 ps | 79.1 ps | 79.1 ps | at least 0 ns | `flow` | met |
| Routing and DRC violations | n/a | 0 | 0 | 0 | at most 0 | `flow` | met |

## 5. Restore and settle sequence

After `rst_n` is released, and after each `restore_req`, `cowbird_control` runs the channel through four states with the pin levels and counts below.

| State | `restore_gp` | `restore_gn` | `settle_gp` | `settle_gn` | Cycles | Duration at 1.024 kHz |
|---|---|---|---|---|---|---|
| Restore | 1 | 1 | 0 | 0 | through reset, then 4 after the synchroniser | ends 4.9 to 5.9 ms after `rst_n` rises |
| Input settle | 0 | 1 | 1 | 0 | 1536 | 1.5 s |
| Output settle | 0 | 0 | 0 | 1 | 1024 | 1.0 s |
| Normal | 0 | 0 | 0 | 0 | until the next request | |

`rst_n` must stay low until `vdd`, `vref` and the bias have settled. The power-up row was simulated with a supply ramp of 10 ms, the clock started at 10.5 ms and `rst_n` released at 11 ms. `rst_n` is asserted asynchronously and released on the clock through two flip-flops, so restore ends six rising clock edges after `rst_n` rises. `restore_req` must stay high for at least two clock periods. While it is high the channel stays in restore, and the sequence starts again when it falls. A request that arrives in the last restore cycle can let input settle show for one or two cycles before restore returns. That case was simulated on the logic only, not on the channel. `load` and `code_in` are sampled at the rising clock edge and must come from the clock's own domain on the host. A load in the first two clock edges after `rst_n` rises is ignored, because the trim register is still held in reset.

The durations scale with the clock period. The channel's sequence was simulated at 1.024 kHz only. The logic itself has the following timing after placement and routing at the slow and fast corners with a 5% derate.

| Figure | Value |
|---|---|
| Worst setup slack | 781 us |
| Worst hold slack | 79.1 ps |
| Routing and DRC violations | 0 |
| Self-checking testbench failures | 0 |
| Outputs unknown after reset | 0 |

## 6. Layout

The OTA core is drawn in Magic (Figure 1) and signed off on its own with these results.

| Check | Status | Result |
|---|---|---|
| DRC | pass | no violation |
| LVS | pass | 12 devices and 9 ports match; as the configuration's ports |
| PEX | pass | 3292 fF and 0 resistors of wiring in build/signoff/cowbird_ota/netlists/cowbird_ota.spice |
| SPEC | pass | 74.10972 dB (at least 71) at fs; 5 values from 74.11 to 78.459; tt, ss, ff, sf, fs |

![OTA core layout](ota_layout.png)

Figure 1. OTA core layout, drawn by `layout/cowbird_ota.tcl`.

## 7. Typical curves

![Gain against frequency](gain.png)

Figure 2. Gain against frequency at tt, ss, ff, sf, fs, `ac` bench, the sign-off run of 2026-12-26 02:50 UTC (`make check`, verdict OPEN).

![Input noise density](noise_density.png)

Figure 3. Input-referred noise density from 0.5 to 250 Hz at tt, ss, ff, sf, fs, `noise` bench, the sign-off run of 2026-12-26 02:50 UTC (`make check`, verdict OPEN). It is the channel's `.noise` plus 4kT Re(Y) of each gate network through its transfer to the input.

![ECG record on the model](ecg.png)

Figure 4. Ten-second ECG-like record on the Verilog-A model, from `make ecg` (record in `runs/ecg_tt.txt`), which printed the following.

```
gain_ratio = 0.98183
gain_db = 39.841
baseline_mv = 0.59977
mains_input_uv = 39.886
```

## 8. Open items

The following rows and parts are not met or not built yet.

| Item | Reason |
|---|---|
| `cowbird:spec:pseudo_r0_gp` | the gp network's own junctions return to vref by design: the switch's n+ drain and the p+ drain that the pseudo-resistor shares with the hold pfet sit in wells on vref, about 1.9 pS each at 70 C in parallel with the element, so r0_gp reads 249 Gohm at fs, 260 at ff, 1530 at tt and 1978 at sf against 2000 (met at ss only); the same element at gn, whose junctions see no voltage against out, meets both rows at every corner |
| `cowbird:spec:pseudo_i250_gp` | for the same junctions, which conduct forward when gp is forced 0.25 V under vref (349 to 770 %); gp carries only the 50 mV common mode and electrode steps in use |
| `cowbird:spec:input_settle_error` | 5.35 mV at sf against 5 (3.78 at ff, 4.04 at fs, met at tt, ss, ff and fs), after three attempts on earlier networks and three after a decomposition by measurement (design notes, section 4): 50 Hz common mode rectified by the input settle element's unequal nfet and pfet halves, and the pfet half's n-well leakage at 70 C; at sf the lvt pfet half cannot reach its current with the 0.5 V of drive that vref leaves it |
| `cowbird:spec:powerup_error` | judged with cowbird_control in the loop through d_cosim (cosim bench): 12.5 mV at fs and 10.1 mV at ff against 10 (5.1 to 9.1 elsewhere); decomposed by measurement (design notes, section 4): about three quarters is set within 0.1 s of the loop closure by the 20 Hz signal present at that instant, and the gn network's junction current drifts the baseline once the signal weakens the output settle element; the input settle attempts moved it by under 1 mV, and the same sequence from PWL sources with the bench's timing reads 7.9 mV at fs; the five-event record reads 13.1 mV at tt for its power-up (runs/records.txt) |
| `cowbird:spec:tau_input_settle` | 0.20 s at ff and 0.28 s at fs against 0.3 to 0.9 s (0.47 to 0.84 elsewhere), after three recorded attempts on earlier networks and the three input settle attempts of section 4 of the design notes, which traded ss (0.93 s before them) for fs; the pfet and nfet halves follow their replicas differently across the corners |
| `stretch_noise` | the stretch noise row (4 uVrms, printed only) reads 5.18 uVrms at ff and 4.19 at fs with each gate network's 4kT Re(Y) counted; the switch diffusion and the shared p+ drain at each gate alone give about 3.8 pS at 70 C, and meeting it needs a restore that adds no diffusion at the gates |
| `crossing_recovery` | at the eight crossings of runs/crossings.txt (final network, no mismatch) the power-up with cowbird_control reads 10.1 to 13.0 mV at four of them against 10 (worst x_ff_cold_lo), the input settle time constant 1.03 s at x_ss_hi and 0.20 and 0.29 s at x_ff_lo and x_ff_rh, the output settle time constant 1.82 s at x_ff_rh and 0.142 s at x_ff_cold_lo, and the gp pseudo-resistor rows miss as at the corners; input_settle_error, release_baseline (at most 17.3 mV), release_step (at most 14.3 mV) and release_swing are met there, for the causes of the recovery rows above |
| `offset_with_signal` | the power-up with the signal present over 30 mismatch samples at tt (make records, runs/records.txt) reads a baseline of up to 39.5 mV (sigma 13.0 mV) against the 25 mV of offset_mismatch, which CI judges at rest (at most 1.1 mV); the OTA's own offset, 118 times over (sigma 25 mV), explains part of it (correlation 0.52 with the baseline, 0.61 with the release step) and output settle removes about three quarters of that term in its second; no offset storage has been built (review finding E1) |
| `front_end` | the three-lead front end of the architecture (section 5) is built only in part: the right-leg drive cowbird_rld is built and judged alone (drive_* rows, with each lead's input as 20 pF), and the channel is now the bias cell plus one cowbird_lead; the bias cell's second 1.0 uA sink and the drive's 0.1 uA sink (a first try broke operating points at ss, design notes, section 11), the top cowbird_afe and the rows judged on it (gain of each lead, crosstalk, the 14 uA supply, common-mode attenuation and drive margin with the leads in place, rl DC level, the 300 mV electrode step, rl shorts and the power-up of both leads) are not built yet |
| `stretch_drive_attenuation` | the drive's common-mode attenuation goal (26 dB, printed only) reads 21.3 to 26.0 dB at the five corners (met at ff alone); the loop gain at 50 Hz is 21 to 26 dB, and the drive's output resistance through the 51 kOhm electrode takes the rest |
| `drive_mains_drift` | with 230 Vrms of mains through 2 pF and the resistive 1 MOhm rl electrode, rl drifts low by about 32 mV in 0.6 s at tt and was still moving, because the drive's bounded return path pumps charge with the mains swing on rl (a scratch transient at tt, not a bench; a linear return of the same resistance shows no drift); the leads' common-mode window is 50 mV, so the return path needs a servo that does not see the mains before the front end is built |
