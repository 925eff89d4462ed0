# cowbird-afe

cowbird-afe is the ECG input channel of a wearable Holter chip on SKY130. It is a capacitively coupled amplifier with a gain of 100 (40 dB) from 0.5 to 250 Hz, built for differential signals of up to 5 mVpp on up to 300 mV of electrode offset, from a 1.2 V supply (1.1 to 1.3 V) at 0 to 70 C. The output swings 0.5 Vpp about a 0.5 V reference `vref`, into the 10 pF input of the next ADC.

## 1. Design

Each electrode drives a 20 pF input capacitor, and a 200 fF capacitor closes the loop, so the gain is the ratio of 100 identical MIM units to one. The amplifier is a two-stage Miller OTA: a weak-inversion lvt PMOS input pair with its well on the tail, split-length lvt NMOS loads, and a compensation capacitor from the output to the split node of the output-side load (indirect compensation). A class-A output stage drives the load, and a constant-gm beta multiplier with a five-bit trim biases both stages. The OTA core is drawn in Magic (`layout/cowbird_ota.tcl`), and every channel bench simulates its extraction.

In normal operation each amplifier input (`gp`, `gn`) is held at its DC level by back-to-back pfet pseudo-resistors and by a hold element. The hold element is a long plain pfet at the gate, biased from a replica to carry about 13 fA at 27 C, in front of two long nfet stacks whose gates are set from replicas of the bias current. It keeps the inputs within 0.4 mV of `vref` at 0 C, where no zero-biased junction or channel conducts, and the pfet turns off at 70 C, so the stacks' leaky inner nodes never reach the gate. Each stack carries at most about 16 fA when its own reference is the source, so the output swing cannot drive it further. Every junction that touches an input returns to `vref`.

After power-up or an electrode step the inputs would settle through these paths for minutes, so four control states, driven by the host's logic, restore them. Restore holds `gp`, `gn` and `out` on `vref` with the output driver off. Input settle lets both inputs settle onto matched weak paths to `vref` while `out` is still held, so that both carry the same mains common mode when the loop closes. Output settle closes the loop with a weak path across Cf, so the output baseline converges while the signal passes. Normal leaves the pseudo-resistors and hold elements. Each gate touches one n+ switch diffusion and one p+ diffusion, which the pseudo-resistor and the hold pfet share, and every settle path sits behind the switch.

```
 inp --[electrode]--+                  +----------------------------+
                    |  cowbird_        |  cowbird_ota (drawn)       |  cowbird_output
                    +--feedback---gp---+ inp  lvt PMOS pair,        |
 inn --[electrode]--+  Cin 20p x2  gn--+ inn  well on the tail      +--o1--> NMOS CS --+--> out
                       Cf 200f x2      |      split-length loads    |        PMOS src  |   10 pF
                       pseudo-R, hold  |      Cc to split node <-----------------------+
 vref -----------------+ restore and   | pbias ------------------------> PMOS source gate
 restore_gp/gn --------+ settle paths  +--ibias (1.0 uA)------------+
 settle_gp/gn ---------+
 code[4:0] --> cowbird_bias: beta multiplier on res_high_po, start-up, 5-bit trim
```

The pins of the channel are as follows.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| `vdd`, `vss` | supply | 1.1 to 1.3 V | Analog supply and ground |
| `inp`, `inn` | input | electrode | Differential input, through the electrode's own impedance |
| `vref` | input | 0.5 V | Output and input reference, from the host |
| `out` | output | 0.25 to 0.75 V | Output into 10 pF |
| `restore_gp`, `restore_gn`, `settle_gp`, `settle_gn` | input | 0 V or `vdig` | Control states |
| `code0` to `code4` | input | 0 V or `vdig` | Bias trim; code 16 is the untrimmed default, a higher code gives a larger current |

The blocks and their ports are as follows.

| Cell | Ports | File |
|---|---|---|
| `cowbird_bias` | `vdd vss code0 code1 code2 code3 code4 ibias` | `spice/cowbird_bias.spice` |
| `cowbird_ota` | `vdd vss inp inn o1 out ibias pbias` | `spice/cowbird_ota.spice`, `layout/cowbird_ota.tcl` |
| `cowbird_output` | `vdd vss in out pbias off` | `spice/cowbird_output.spice` |
| `cowbird_feedback` | `inp inn gp gn out vref restore_gp restore_gn settle_gp settle_gn vdd pbias vss` | `spice/cowbird_feedback.spice` |
| `cowbird_channel` | `vdd vss inp inn vref out restore_gp restore_gn settle_gp settle_gn code0 code1 code2 code3 code4` | `spice/cowbird_channel.spice` (top, included by the benches) |
| `cowbird_control` | `clk rst_n load code_in[4:0] restore_req code[4:0] restore_gp restore_gn settle_gp settle_gn` | `rtl/cowbird_control.sv` (sky130hd on `vdig`, 1.024 kHz) |

The control pins take these levels in each state. `cowbird_control` holds restore through reset and, once `rst_n` is released (through a two-flip-flop synchroniser), runs restore, input settle and output settle for 4, 1536 and 1024 cycles of 1.024 kHz, then normal. A `restore_req` held high returns the channel to restore, and the sequence restarts when it falls. The same logic holds the trim register, 16 after reset and loaded from `code_in` on `load`.

| State | `restore_gp` | `restore_gn` | `settle_gp` | `settle_gn` |
|---|---|---|---|---|
| Restore | 1 | 1 | 0 | 0 |
| Input settle | 0 | 1 | 1 | 0 |
| Output settle | 0 | 0 | 0 | 1 |
| Normal | 0 | 0 | 0 | 0 |

The channel is specified over these operating conditions.

| Condition | Minimum | Typical | Maximum |
|---|---|---|---|
| `vdd` | 1.1 V | 1.2 V | 1.3 V |
| `vdig` | 1.6 V | 1.8 V | 1.95 V |
| `vref` | | 0.5 V | |
| Temperature | 0 C | 27 C | 70 C |
| Electrode offset | | | 300 mV |
| Differential input | | | 5 mVpp |
| Common mode at 50 Hz | | | 100 mVpp |
| Load | | 10 pF | |

## 2. Results

The figures below come from `signoff run signoff/cowbird.toml` in `make check`, the sign-off run of 2026-12-26 02:50 UTC that the datasheet names, and `.ci/run` in a fresh clone of this tree reached the same verdict (corners tt, ss, ff, sf and fs; 30 mismatch samples at tt where a row says so). The OTA core is simulated from its extracted layout, and the bias, output stage and feedback network from their schematics with junction areas and estimated wire loads. The logic rows come from Icarus and from the OpenROAD flow at its slow and fast corners. The worst value over the corners is given, with the bench that measures it.

| Row | Limit | Worst | Corner | Bench | Status |
|---|---|---|---|---|---|
| Gain at 10 Hz | 39.5 to 40.5 dB | 39.75 dB | fs | `ac` | met |
| Input-referred noise, 0.5 to 250 Hz, gate networks counted | at most 6 uVrms | 5.18 uVrms | ff | `noise` | met |
| Upper -3 dB frequency | at least 250 Hz | 12.8 kHz | fs | `ac` | met |
| Lower -3 dB frequency | at most 0.5 Hz | 0.126 Hz | sf | `ac` | met |
| Loop phase margin, normal and output settle | at least 55 deg | 82.3 deg | sf | `loop` | met |
| Bias current after a 0 V supply ramp | 0.5 to 2.0 uA | 0.82 uA | ss | `startup` | met |
| CMRR at 50 Hz, 30 mismatch samples at tt | at least 50 dB | 61.7 dB | tt | `cmrr` | met |
| CMRR at 50 Hz without mismatch | at least 50 dB | 59.0 dB | sf | `cmrr` | met |
| Bias current after trim, 1.1 to 1.3 V | 0.95 to 1.05 uA | 0.986 uA | ss | `trim` | met |
| Supply current | at most 14 uA | 7.04 uA | tt | `supply` | met |
| Tail current lost, 100 mV supply step | at most 2% | 1.33% | sf | `headroom` | met |
| THD at 0.5 Vpp out | at most 1% | 0.052% | tt | `channel` | met |
| Transient gain at 0.5 Vpp out | 39.5 to 40.5 dB | 39.73 dB | fs | `channel` | met |
| Mains products at 30 and 70 Hz | at most 1% | 0.43% | fs | `channel` | met |
| DC window margins, nominal and 30 samples | at least 0 mV | 13.3 mV | sf | `window` | met |
| Gate pull in the normal state | at most 2 mV | 0.31 mV | fs | `pseudores` | met |
| gn pseudo-resistor at 0 V and at 0.25 V | at least 2e12 ohm, at most 1% | met | all | `pseudores` | met |
| gp pseudo-resistor at 0 V | at least 2e12 ohm | 2.5e11 ohm | fs | `pseudores` | not met |
| gp pseudo-resistor current at 0.25 V | at most 1% | 770% | sf | `pseudores` | not met |
| gp, gn and out from vref 1 ms into restore, at power-up | at most 1 mV | 0.011 mV | fs | `cosim` | met |
| gp from vref at the end of input settle | at most 5 mV | 5.35 mV | sf | `recovery` | not met |
| Output baseline after power-up, `cowbird_control` in the loop | at most 10 mV | 12.5 mV | fs | `cosim` | not met |
| Output baseline after a release at the signal crest and mains trough | at most 25 mV | 10.5 mV | tt | `recovery` | met |
| Output step over the first 50 ms of output settle | at most 15 mV | 7.6 mV | fs | `recovery` | met |
| Output swing after output settle, no clipping | at least 95% | 98.2% | fs | `recovery` | met |
| Input settle time constant | 0.3 to 0.9 s | 0.20 s | ff | `settle` | not met |
| Output settle time constant | 0.15 to 0.9 s | 0.20 s | tt | `settle` | met |
| Output offset after power-up at rest, 30 samples at tt | within 25 mV | 1.07 mV | tt | `offset` | met |
| Model noise against the transistors (transistor `.noise` plus 4kT Re(Y)) | at most 20% | 3.8% | ss | `model` | met |
| Logic testbench failures and unknown outputs after reset | 0 | 0 | | `logic` | met |
| Logic setup and hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.079 ns (hold) | fast | `flow` | met |
| Logic routing and DRC violations | 0 | 0 | | `flow` | met |
| OTA open-loop gain, extracted | at least 71 dB | 74.1 dB | fs | `ota_open` | met |
| Noise, stretch | at most 4 uVrms | 5.18 uVrms | ff | `noise` | not met (printed only) |
| PSRR at 50 Hz, stretch | at least 60 dB | 69.0 dB | sf | `psrr` | met |
| Drive unity loop gain, every body and `rl` electrode case | 350 to 1000 Hz | 365 Hz and 916 Hz | fs, ff | `rld_loop` | met |
| Drive loop phase margin, loop broken at `rl` | at least 45 deg | 47.2 deg | ff | `rld_loop` | met |
| Drive common-mode attenuation at 50 Hz | at least 16 dB (goal 26 dB) | 21.3 dB | ss | `rld_loop` | met (goal met at ff only) |
| `rl` from `vref` at DC | within 20 mV | -10.1 mV | ff | `rld_dc` | met |
| Current in a short of `rl` to `vdd` or `vss` | at most 10 uA | 1.34 uA | ss | `rld_dc` | met |
| Drive supply current, its 0.1 uA bias included | at most 0.5 uA | 0.446 uA | ff | `rld_dc` | met |

The right-leg drive (`cowbird_rld`) of the three-lead front end is judged alone, with the body model, its electrodes and each lead's input as 20 pF. The leads, the bias cell's extra sinks and the top `cowbird_afe` are not built yet. Every row that is not met is listed with its reason in `signoff/pending`, and the design notes record the attempts and the measured decomposition behind each recovery row. With the signal present the power-up offset over 30 mismatch samples reads up to 39.5 mV (`make records`, `runs/records.txt`), which `signoff/pending` also lists. The datasheet, `doc/datasheet.md`, gives every row with its minimum, typical and maximum over the corners.

## 3. Use

Two commands set up and check the project on a fresh machine:

```
make tb CORNER=ss TEMP=0     # every bench at one corner (TEMP is optional)
make check                   # short tests, signoff run on each configuration, and the pending list
```

`make trim CORNER=ff` runs the trim search at 27 C and records the untrimmed and trimmed current in `runs/`. `make layout` draws the OTA core and signs it off (DRC, LVS, extraction, its open-loop row and its planted fault), and `make pex` runs the benches on the extracted core. `make test` runs the short tests alone. `make flow` takes `cowbird_control` through the OpenROAD flow and prints its slack and violations.

`make records` runs what is too long for CI and writes `runs/records.txt`: the five-event recovery record at every corner (power-up, releases at the signal crest and at the mains trough, and 300 mV electrode steps of both signs), the power-up with the signal present over 30 mismatch samples at tt, and the amplifier's own offset in the same samples. `make cost` runs every bench at every corner on its own and writes the CPU time of each to `runs/ci_cost.txt`. Each sign-off run must stay under 4 CPU-min there and the whole sign-off under 60 CPU-min, so that a machine five times slower stays inside the sign-off's 30 minutes a run. On the 8-core machine of the last record, `.ci/run` in a fresh clone with an empty HOME took 6 min 35 s and 34.7 CPU-min in all (2026-12-26).

The recovery rows run as follows.

| Row | In CI, every corner unless noted | Outside CI |
|---|---|---|
| `restore_error`, `powerup_error` | `cosim`: power-up with `cowbird_control` through d_cosim | `make records`: power-up of the five-event record |
| `input_settle_error`, `release_baseline`, `release_step`, `release_swing` | `recovery`: one release from restore at the 20 Hz crest and the 50 Hz trough | `make records`: releases at the crest and the trough, 300 mV steps of both signs |
| `offset_mismatch` | `offset`: power-up at rest, 30 mismatch samples at tt | `make records`: power-up with the signal present, 30 samples at tt, beside the amplifier's offset in each |
| `tau_input_settle`, `tau_output_settle` | `settle` | |

`make budget` prints the gain error, noise, CMRR and current of the last sign-off run, each tagged with the netlist it came from (schematic, extracted OTA core, or model) and naming its run; with no run yet it runs its own benches at the five corners first. `make ecg CORNER=tt` fits the model at that corner and runs a ten-second ECG-like record on it (300 mV of electrode offset, 100 mVpp of 50 Hz common mode), prints the output's gain, baseline and mains residue, records them in `runs/ecg_<corner>.txt` and plots `doc/ecg.png`. `make datasheet` writes `doc/datasheet.md` and its plots from the last sign-off run, the model's fit and the flow's reports, running the sign-off first where there is no run.

The project needs ngspice 45 (with d_cosim), Magic, netgen and KLayout, OpenVAF, Icarus Verilog, Yosys, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), the SKY130 PDK under `$PDK_ROOT`, Python 3.11 or later with NumPy, SciPy, Matplotlib and pytest (`.ci/run` makes a virtual environment under `build/`), and `signoff`, the sign-off command that judges every row of the specification (`signoff help`). Only a run whose last line reads SIGNOFF PASS is signed off. The present state ends in SIGNOFF OPEN, with the open items in `signoff/pending`. A run leaves its figures in `build/signoff/cowbird/spec/table.md` and `values.csv`, and each bench's deck and log beside them.

## 4. Files

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit a block; `cowbird_channel` is the bias cell plus one `cowbird_lead`, and `cowbird_rld` is the right-leg drive of the front end |
| `bench/` | ngspice testbenches, one a bench, the model's block decks, and the includes that most channel decks share (supplies and code 16, control pins in the normal state, electrodes, the channel instance, the operating-point checks) |
| `layout/` | Magic script of the OTA core, and the script that draws its PNG |
| `rtl/` | `cowbird_control` and its Icarus testbenches |
| `flow/` | OpenROAD flow configuration and constraints of `cowbird_control` |
| `model/` | Verilog-A model of the channel |
| `cowbird/` | Python: one ngspice runner, raw-file reader, noise integration, channel spectrum, recovery figures, trim search, model fit and ECG record, logic and flow readers, budget, datasheet and CPU-time writers |
| `tests/` | Short tests, `cases/` written here, `faults/` planted faults |
| `signoff/` | Configurations, the copied limits, `pending` |
| `runs/` | Records of runs made outside CI (corner crossings, trim, the long recovery records, the ECG record) and the CPU time of each bench |
| `doc/` | Design review table, design notes, layout plot |
