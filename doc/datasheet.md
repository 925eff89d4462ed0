# cowbird-afe datasheet

<!-- Written by make datasheet (cowbird/datasheet.py) from a sign-off run. Edit the generator, not this file. -->

Every figure and plot below comes from the sign-off run of 2026-12-25 19:10 UTC (`make check`, verdict OPEN), unless its caption names another run.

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

The following table gives every row of the specification and of the project. Min and max are taken over the corners (or samples) in the Condition column, and Typ is the tt value. The Netlist column says whether the OTA core was simulated from its layout extraction. A row marked missed is open and is listed in section 8.

| Parameter | Condition | Min | Typ | Max | Unit | Limit | Bench | Netlist | Status |
|---|---|---|---|---|---|---|---|---|---|
| Gain at 10 Hz, untrimmed, extracted OTA core | tt, ss, ff, sf, fs | 39.75 | 39.83 | 39.83 | dB | min 39.5, max 40.5 | `ac` | extracted cowbird_ota | met |
| Input-referred noise, 0.5 to 250 Hz, extracted OTA core | tt, ss, ff, sf, fs | 1.969 | 2.324 | 5.179 | uVrms | max 6 | `noise` | extracted cowbird_ota | met |
| Upper -3 dB frequency into 10 pF | tt, ss, ff, sf, fs | 1.28e+04 | 1.63e+04 | 2.08e+04 | Hz | min 250 | `ac` | extracted cowbird_ota | met |
| Loop phase margin, feedback network and 10 pF in place | tt, ss, ff, sf, fs | 82.26 | 83.26 | 85.1 | deg | min 55 | `loop` | extracted cowbird_ota | met |
| Bias current after a 0 V supply ramp | tt, ss, ff, sf, fs | 0.8155 | 1 | 1.3 | uA | min 0.5, max 2 | `startup` | schematic | met |
| CMRR at 50 Hz, untrimmed, lowest of 30 mismatch samples at tt | 30 mismatch samples at tt | 61.73 | 62.02 | 64.03 | dB | min 50 | `cmrr` | extracted cowbird_ota | met |
| Bias current after trim at 1.2 V, 27 C, held across supply | tt, ss, ff, sf, fs; temp=27 vdd=1.1; temp=27 vdd=1.2; temp=27 vdd=1.3 | 0.9863 | 0.9976 | 1.009 | uA | min 0.95, max 1.05 | `trim` | schematic | met |
| Supply current | tt | 7.036 | 7.036 | 7.036 | uA | max 14 | `supply` | extracted cowbird_ota | met |
| Tail current lost as the OTA supply falls 100 mV to the corner's, 0.5 V common mode | tt, ss, ff, sf, fs | 0.3534 | 0.4674 | 1.334 | % | max 2 | `headroom` | extracted cowbird_ota | met |
| THD (H2 to H4) at 0.5 Vpp out, 300 mV offset and 50 Hz common mode | tt | 0.051 | 0.051 | 0.051 | % | max 1 | `channel` | extracted cowbird_ota | met |
| Transient gain at 0.5 Vpp out, 300 mV offset and 50 Hz common mode | tt, ss, ff, sf, fs | 39.73 | 39.81 | 39.83 | dB | min 39.5, max 40.5 | `channel` | extracted cowbird_ota | met |
| Model integrated noise against the transistors | tt, ss, ff, sf, fs | 0.0364 | 0.1353 | 0.1781 | % | max 20 | `model` | model against transistors | met |
| Self-checking bench failures | tt | 0 | 0 | 0 |  | max 0 | `logic` | RTL in Icarus | met |
| Outputs unknown after reset in Icarus | tt | 0 | 0 | 0 |  | max 0 | `logic` | RTL in Icarus | met |
| Worst setup slack, slow and fast corners | tt | 7.81e+05 | 7.81e+05 | 7.81e+05 | ns | min 0 | `flow` | routed netlist in OpenSTA | met |
| Worst hold slack, slow and fast corners | tt | 0.0791 | 0.0791 | 0.0791 | ns | min 0 | `flow` | routed netlist in OpenSTA | met |
| Routing and DRC violations | tt | 0 | 0 | 0 |  | max 0 | `flow` | routed netlist in OpenSTA | met |
| Input-referred noise, stretch | tt, ss, ff, sf, fs | 1.969 | 2.324 | 5.179 | uVrms | max 4 (stretch) | `noise` | extracted cowbird_ota | missed (stretch) |
| PSRR at 50 Hz, stretch | tt, ss, ff, sf, fs | 69.05 | 78.74 | 80.35 | dB | min 60 (stretch) | `psrr` | extracted cowbird_ota | met (stretch) |
| Lower -3 dB frequency, every junction counted | tt, ss, ff, sf, fs | 0.01727 | 0.09811 | 0.1256 | Hz | max 0.5 | `ac` | extracted cowbird_ota | met |
| Loop phase margin in output settle | tt, ss, ff, sf, fs | 82.26 | 83.26 | 85.1 | deg | min 55 | `loop` | extracted cowbird_ota | met |
| gp pseudo-resistor at 0 V | tt, ss, ff, sf, fs | 249 | 1530 | 2095 | Gohm | min 2000 | `pseudores` | schematic | missed |
| gn pseudo-resistor at 0 V | tt, ss, ff, sf, fs | 6414 | 7672 | 5.28e+04 | Gohm | min 2000 | `pseudores` | schematic | met |
| gp pseudo-resistor current at 0.25 V, share of Cf's signal current | tt, ss, ff, sf, fs | 348.6 | 390.7 | 770.5 | % | max 1 | `pseudores` | schematic | missed |
| gn pseudo-resistor current at 0.25 V, share of Cf's signal current | tt, ss, ff, sf, fs | 0.07536 | 0.2689 | 0.3225 | % | max 1 | `pseudores` | schematic | met |
| Pull of a floating gp from vref in the normal state | tt, ss, ff, sf, fs | 0 | 0.01559 | 0.3101 | mV | max 2 | `pseudores` | schematic | met |
| Tail source-drain voltage over 4 UT, common mode 0.45 and 0.55 V | tt, ss, ff, sf, fs | 13.34 | 305.5 | 558.2 | mV | min 0 | `window` | extracted cowbird_ota | met |
| Input pair source-drain voltage over 4 UT, common mode 0.45 and 0.55 V | tt, ss, ff, sf, fs | 18.71 | 260.5 | 472 | mV | min 0 | `window` | extracted cowbird_ota | met |
| Output-side load drain voltage over 4 UT, common mode 0.45 and 0.55 V | tt, ss, ff, sf, fs | 140.7 | 206 | 254.2 | mV | min 0 | `window` | extracted cowbird_ota | met |
| Output current source drain voltage over 4 UT at rest | tt, ss, ff, sf, fs | 433.5 | 546.6 | 637.2 | mV | min 0 | `window` | extracted cowbird_ota | met |
| Larger mains product (30 or 70 Hz) at 0.5 Vpp out, 300 mV offset and 100 mVpp 50 Hz common mode | tt, ss, ff, sf, fs | 0.0167 | 0.0232 | 0.4326 | % | max 1 | `channel` | extracted cowbird_ota | met |
| CMRR at 50 Hz without mismatch, every corner | tt, ss, ff, sf, fs | 58.95 | 61.8 | 62.29 | dB | min 50 | `cmrr` | extracted cowbird_ota | met |
| gp, gn and out from vref 1 ms into restore | tt, ss, ff, sf, fs | 0.193 | 0.193 | 0.3642 | mV | max 1 | `recovery` | extracted cowbird_ota | met |
| gp from vref at the end of input settle, mean over a mains period | tt, ss, ff, sf, fs | 2.877 | 2.877 | 7.967 | mV | max 5 | `recovery` | extracted cowbird_ota | missed |
| Output baseline from vref after the power-up sequence, driven by cowbird_control | tt, ss, ff, sf, fs | 74.9 | 74.9 | 179.5 | mV | max 10 | `cosim` | extracted cowbird_ota | missed |
| Output baseline from vref after output settle, releases at the signal peak and mains trough and 300 mV steps | tt, ss, ff, sf, fs | 77.42 | 77.42 | 187.6 | mV | max 25 | `recovery` | extracted cowbird_ota | missed |
| Output swing after output settle against 0.5 Vpp, no clipping | tt, ss, ff, sf, fs | 96.92 | 97.96 | 98.15 | % | min 95 | `recovery` | extracted cowbird_ota | met |
| Time constant of gp in input settle | tt, ss, ff, sf, fs | 0.2166 | 0.5377 | 0.9311 | s | min 0.3, max 0.9 | `settle` | extracted cowbird_ota | missed |
| Time constant of the output baseline in output settle | tt, ss, ff, sf, fs | 0.2009 | 0.2009 | 0.7425 | s | min 0.15, max 0.9 | `settle` | extracted cowbird_ota | met |
| Output baseline from vref after the power-up sequence, 30 mismatch samples at tt | 30 mismatch samples at tt | 1.813 | 22.09 | 137.6 | mV | min -25, max 25 | `offset` | extracted cowbird_ota | missed |
| Tail margin over 4 UT, 30 mismatch samples at tt | 30 mismatch samples at tt | 303.1 | 305.4 | 306.8 | mV | min 0 | `window` | extracted cowbird_ota | met |
| Pair margin over 4 UT, 30 mismatch samples at tt | 30 mismatch samples at tt | 260.1 | 260.6 | 260.9 | mV | min 0 | `window` | extracted cowbird_ota | met |
| Load margin over 4 UT, 30 mismatch samples at tt | 30 mismatch samples at tt | 204.9 | 206 | 207.9 | mV | min 0 | `window` | extracted cowbird_ota | met |

### 4.1 Model

The Verilog-A model takes these parameters from block simulations at each corner of the same run (`model` bench).

| Parameter | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| `noise_error_pct` | 0.1353 | 0.0364 | 0.04583 | 0.1781 | 0.102 |
| `model_noise_uvrms` | 2.32 | 1.968 | 5.177 | 2.297 | 4.183 |
| `transistor_noise_uvrms` | 2.324 | 1.969 | 5.179 | 2.301 | 4.187 |
| `transistor_amplifier_noise_uvrms` | 1.582 | 1.486 | 1.725 | 1.531 | 1.674 |
| `transistor_gate_noise_uvrms` | 1.702 | 1.291 | 4.883 | 1.718 | 3.838 |
| `transistor_g_gp_ps` | 0.791 | 0.6311 | 3.798 | 0.6462 | 3.974 |
| `transistor_g_gn_ps` | 0.7674 | 0.6154 | 3.798 | 0.6614 | 3.974 |
| `model_g_gp_ps` | 0.7837 | 0.6279 | 3.798 | 0.6387 | 3.974 |
| `model_g_gn_ps` | 0.7837 | 0.6279 | 3.798 | 0.6557 | 3.974 |
| `admittance_fit_top_gp_hz` | 1000 | 1000 | 1000 | 79.43 | 1000 |
| `admittance_fit_top_gn_hz` | 1000 | 1000 | 1000 | 1000 | 1000 |
| `gain_error_db` | -0.156 | -0.1539 | -0.1723 | -0.162 | -0.2231 |
| `a0_db` | 77.95 | 78.41 | 76.81 | 78.46 | 74.11 |
| `gbw_hz` | 1.92e+06 | 1.5e+06 | 2.5e+06 | 2.4e+06 | 1.49e+06 |
| `pole2_hz` | 9.54e+04 | 9.08e+04 | 1.01e+05 | 1.01e+05 | 9.22e+04 |
| `c_diff_pf` | 3.071 | 3.032 | 3.13 | 3.012 | 3.093 |
| `c_cm_p_pf` | 0.2982 | 0.3014 | 0.3163 | 0.3317 | 0.3722 |
| `c_cm_n_pf` | 0.3138 | 0.3173 | 0.332 | 0.3483 | 0.3878 |
| `cm_ratio_ppm` | 38.13 | 64.13 | 65.42 | 148.6 | 279.5 |
| `white_nv_rthz` | 41.51 | 42.13 | 41.33 | 36.83 | 47.29 |
| `flicker_corner_hz` | 68.11 | 60.64 | 77.33 | 78.54 | 59.51 |
| `flicker_exponent` | 1.138 | 1.139 | 1.139 | 1.137 | 1.141 |
| `offset_uv` | -8.324 | 4.818 | -24.32 | 13.64 | -40.34 |
| `out_low_v` | 0.02204 | 0.01726 | 0.03112 | 0.01754 | 0.03592 |
| `out_high_v` | 1.174 | 1.08 | 1.26 | 1.079 | 1.056 |
| `out_knee_v` | 0.1909 | 0.2195 | 0.1454 | 0.2227 | 0.1392 |
| `ibias_ua` | 1.001 | 0.816 | 1.301 | 1.086 | 0.9743 |
| `r_pseudo_gp_gohm` | 1554 | 2111 | 263.3 | 1997 | 251.7 |
| `r_slow_branch_gp_gohm` | 6892 | 6439 | 1000 | 7203 | 1000 |
| `c_slow_branch_gp_ff` | 12.37 | 29.84 | 0 | 27.81 | 0 |
| `r_fast_branch_gp_gohm` | 1000 | 1000 | 1000 | 1000 | 1000 |
| `c_fast_branch_gp_ff` | 0 | 0 | 0 | 0 | 0 |
| `i_leak_gp_fa` | 0.0245 | 0.02407 | 0.3154 | -0.00206 | 1.245 |
| `r_input_settle_gp_gohm` | 21.07 | 33.53 | 9.288 | 33.51 | 8.843 |
| `r_output_settle_gp_gohm` | 678.1 | 1409 | 52.54 | 1106 | 50.05 |
| `r_pseudo_gn_gohm` | 7656 | 7355 | 5.26e+04 | 6073 | 1.17e+04 |
| `g_shunt_gn_ps` | 0.5129 | 0.3377 | 3.779 | 0.3361 | 3.888 |
| `r_slow_branch_gn_gohm` | 6890 | 6440 | 1000 | 6406 | 1000 |
| `c_slow_branch_gn_ff` | 12.29 | 29.85 | 0 | 27.9 | 0 |
| `r_fast_branch_gn_gohm` | 1000 | 1000 | 1000 | 1000 | 1000 |
| `c_fast_branch_gn_ff` | 0 | 0 | 0 | 0 | 0 |
| `i_leak_gn_fa` | 0.02494 | 0.02331 | 0.3154 | 0.00184 | 1.244 |
| `r_input_settle_gn_gohm` | 21.07 | 33.53 | 9.288 | 33.51 | 8.843 |
| `r_output_settle_gn_gohm` | 996.9 | 1482 | 4614 | 1151 | 3250 |
| `ibias16_ua` | 0.9993 | 0.8145 | 1.299 | 1.084 | 0.9726 |
| `trim_slope_pct_per_code` | 1.576 | 1.589 | 1.565 | 1.6 | 1.554 |

## 5. Restore and settle sequence

After `rst_n` is released, and after each `restore_req`, `cowbird_control` runs the channel through four states with the pin levels and counts below.

| State | `restore_gp` | `restore_gn` | `settle_gp` | `settle_gn` | Cycles | Duration at 1.024 kHz |
|---|---|---|---|---|---|---|
| Restore | 1 | 1 | 0 | 0 | through reset, then 4 after the synchroniser | ends 4.9 to 5.9 ms after `rst_n` rises |
| Input settle | 0 | 1 | 1 | 0 | 1536 | 1.5 s |
| Output settle | 0 | 0 | 0 | 1 | 1024 | 1.0 s |
| Normal | 0 | 0 | 0 | 0 | until the next request | |

`rst_n` must stay low until `vdd`, `vref` and the bias have settled. The power-up row was simulated with a supply ramp of 10 ms and `rst_n` released 1 ms after it. `rst_n` is asserted asynchronously and released on the clock through two flip-flops, so restore ends six rising clock edges after `rst_n` rises. `restore_req` must stay high for at least two clock periods. While it is high the channel stays in restore, and the sequence starts again when it falls. A request that arrives in the last restore cycle can let input settle show for one or two cycles before restore returns. That case was simulated on the logic only, not on the channel. `load` and `code_in` are sampled at the rising clock edge and must come from the clock's own domain on the host. A load in the first two clock edges after `rst_n` rises is ignored, because the trim register is still held in reset.

The durations scale with the clock period. The channel's sequence was simulated at 1.024 kHz only. The logic itself has the following timing after placement and routing at the slow and fast corners with a 5% derate.

| Figure | Value | Unit |
|---|---|---|
| Worst setup slack | 7.81e+05 | ns |
| Worst hold slack | 0.0791 | ns |
| Routing and DRC violations | 0 | |
| Self-checking testbench failures | 0 | |
| Outputs unknown after reset | 0 | |

## 6. Layout

The OTA core is drawn in Magic (Figure 1) and signed off on its own with these results.

| Check | Status | Result |
|---|---|---|
| DRC | pass | no violation |
| LVS | pass | 12 devices and 8 ports match; as the configuration's ports |
| PEX | pass | 3292 fF and 0 resistors of wiring in build/signoff/cowbird_ota/netlists/cowbird_ota.spice |
| SPEC | pass | 74.10972 dB (at least 71) at fs; 5 values from 74.11 to 78.459; tt, ss, ff, sf, fs |

![OTA core layout](ota_layout.png)

Figure 1. OTA core layout, drawn by `layout/cowbird_ota.tcl`.

## 7. Typical curves

![Gain against frequency](gain.png)

Figure 2. Gain against frequency at tt, ss, ff, sf, fs, `ac` bench, the sign-off run of 2026-12-25 19:10 UTC (`make check`, verdict OPEN).

![Input noise density](noise_density.png)

Figure 3. Input-referred noise density from 0.5 to 250 Hz at tt, ss, ff, sf, fs, `noise` bench, the sign-off run of 2026-12-25 19:10 UTC (`make check`, verdict OPEN). It is the channel's `.noise` plus 4kT Re(Y) of each gate network through its transfer to the input.

![ECG record on the model](ecg.png)

Figure 4. Ten-second ECG-like record on the Verilog-A model, from `make ecg` (record in `runs/ecg_tt.txt`), which printed the following.

```
gain_ratio = 0.98182
gain_db = 39.841
baseline_mv = 0.59792
mains_input_uv = 39.887
```

## 8. Open items

The following rows and parts are not met or not built yet.

| Item | Reason |
|---|---|
| `cowbird:spec:pseudo_r0_gp` | the gp network's own junctions return to vref by design: the switch's n+ drain and the p+ drain that the pseudo-resistor shares with the hold pfet sit in wells on vref, about 1.9 pS each at 70 C in parallel with the element, so r0_gp reads 249 Gohm at fs, 260 at ff, 1530 at tt and 1978 at sf against 2000 (met at ss only); the same element at gn, whose junctions see no voltage against out, meets both rows at every corner |
| `cowbird:spec:pseudo_i250_gp` | for the same junctions, which conduct forward when gp is forced 0.25 V under vref (349 to 770 %); gp carries only the 50 mV common mode and electrode steps in use |
| `cowbird:spec:input_settle_error` | 8.0 mV at fs against 5, 7.6 at sf and 6.9 at ff (met at tt and ss), after three recorded attempts (design notes, section 4); the lvt pfet half of the input settle element leaks more than its unit current at 70 C in a well on vref and feeds well leakage into its stack in a well on vdd, and cannot reach its unit current with 0.5 V of drive at sf |
| `cowbird:spec:powerup_error` | judged with cowbird_control in the loop through d_cosim (cosim bench): 75 mV at tt and up to 179 mV at ff against 10, after three recorded attempts on the bench-driven record (design notes, section 4, best 26 to 102 mV with the schematic OTA); the gates leave input settle a few mV apart, and at 70 C their junctions to vref multiply any gate offset into the output through the weak output settle element |
| `cowbird:spec:release_baseline` | 77 mV at tt and up to 188 mV at ff against 25, after three recorded attempts, for the same causes; no release clips the output (release_swing met, 96.9 % or more) |
| `cowbird:spec:tau_input_settle` | 0.22 s at ff and 0.93 s at ss against 0.3 to 0.9 s, after three recorded attempts; the pfet mirror that copies pbias into the settle bias moves about three times across the corners |
| `cowbird:spec:offset_mismatch` | 138 mV worst of 30 samples at tt against 25 (15 samples outside), after three recorded runs on successive networks (design notes, section 4, best 45 mV); the output settle element's two stacks come from separate single-unit mirrors, whose mismatch sets a DC current across Cf |
| `stretch_noise` | the stretch noise row (4 uVrms, printed only) reads 5.18 uVrms at ff and 4.19 at fs with each gate network's 4kT Re(Y) counted; the switch diffusion and the shared p+ drain at each gate alone give about 3.8 pS at 70 C, and meeting it needs a restore that adds no diffusion at the gates |
| `crossing_recovery` | at the five crossings (runs/crossings.txt) the power-up and release baselines read 82 to 190 mV on the bench-driven record and 81 to 184 mV with cowbird_control in the loop, the power-up offset bench 148 to 588 mV, the input settle time constant 1.01 s at x_ss_hi and the output settle time constant 1.82 s at x_ff_rh, for the causes of the recovery rows above; the replicas' pA bias nodes also take seconds to settle after a supply ramp at 0 C |
