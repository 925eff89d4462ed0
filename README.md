# cowbird-afe

cowbird-afe is the ECG input channel of a wearable Holter chip on SKY130. It is a capacitively coupled amplifier with a gain of 100 (40 dB) from 0.5 to 250 Hz, built for differential signals of up to 5 mVpp on up to 300 mV of electrode offset, from a 1.2 V supply (1.1 to 1.3 V) at 0 to 70 C. The output swings 0.5 Vpp about a 0.5 V reference `vref`, into the 10 pF input of the next ADC.

## 1. Design

Each electrode drives a 20 pF input capacitor, and a 200 fF capacitor closes the loop, so the gain is the ratio of 100 identical MIM units to one. Back-to-back PMOS pseudo-resistors set the DC level of the amplifier inputs, and minimum NMOS restore switches across them settle those nodes after power-up or an electrode step. The amplifier is a two-stage Miller OTA: a weak-inversion lvt PMOS input pair with its well on the tail, split-length lvt NMOS loads, and a compensation capacitor from the output to the split node of the output-side load (indirect compensation). A class-A output stage drives the load, and a constant-gm beta-multiplier with a five-bit trim biases both stages.

```
 inp --[electrode]--+                  +----------------------------+
                    |  cowbird_        |  cowbird_ota               |  cowbird_output
                    +--feedback---gp---+ inp  lvt PMOS pair,        |
 inn --[electrode]--+  Cin 20p x2  gn--+ inn  well on the tail      +--o1--> NMOS CS --+--> out
                       Cf 200f x2      |      split-length loads    |        PMOS src  |   10 pF
                       pseudo-R x2     |      Cc to split node <-----------------------+
 vref -----------------+ restore       | pbias ------------------------> PMOS source gate
                         switches      +--ibias (1.0 uA)------------+
 code[4:0] --> cowbird_bias: beta multiplier on res_high_po, start-up, 5-bit trim
```

The blocks and their ports are as follows.

| Cell | Ports | File |
|---|---|---|
| `cowbird_bias` | `vdd vss code0 code1 code2 code3 code4 ibias` | `spice/cowbird_bias.spice` |
| `cowbird_ota` | `vdd vss inp inn o1 out ibias pbias` | `spice/cowbird_ota.spice` |
| `cowbird_output` | `vdd vss in out pbias` | `spice/cowbird_output.spice` |
| `cowbird_feedback` | `inp inn gp gn out vref restore vss` | `spice/cowbird_feedback.spice` |
| `cowbird_channel` | `vdd vss inp inn vref out restore code0 code1 code2 code3 code4` | `spice/cowbird_channel.spice` (top, included by the benches) |

Code pins and `restore` take 0 V or the 1.8 V digital supply. Code 16 is the untrimmed default, and a higher code gives a larger current.

## 2. Results

The figures below come from `signoff run signoff/cowbird.toml` (schematic netlists with junction areas and estimated wire loads, corners tt, ss, ff, sf and fs, 30 mismatch samples for CMRR). No layout is drawn yet, so no figure is extracted. The worst value over the corners is given.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| Gain at 10 Hz | 39.5 to 40.5 dB | 39.79 dB | fs | met |
| Input-referred noise, 0.5 to 250 Hz | at most 6 uVrms | 2.22 uVrms | ff | met |
| Upper -3 dB frequency | at least 250 Hz | 13.8 kHz | fs | met |
| Lower -3 dB frequency | at most 0.5 Hz | 0.49 Hz | ff | met |
| Loop phase margin | at least 55 deg | 80.6 deg | sf | met |
| Loop phase margin, restore high | at least 55 deg | 77.0 deg | ff | met |
| Bias current after a 0 V supply ramp | 0.5 to 2.0 uA | 0.82 uA | ss | met |
| CMRR at 50 Hz, 30 mismatch samples | at least 50 dB | 83.7 dB | tt | met |
| Bias current after trim, 1.1 to 1.3 V | 0.95 to 1.05 uA | 0.986 uA | ss | met |
| Supply current | at most 14 uA | 7.02 uA | tt | met |
| Tail current lost, 100 mV supply step | at most 2% | 1.32% | sf | met |
| THD at 0.5 Vpp out | at most 1% | 0.040% | tt | met |
| Transient gain at 0.5 Vpp out | 39.5 to 40.5 dB | 39.75 dB | fs | met |
| Noise, stretch | at most 4 uVrms | 2.22 uVrms | ff | met |
| PSRR at 50 Hz, stretch | at least 60 dB | 89.8 dB | sf | met |
| Pseudo-resistor (gn) at 0 V, 70 C | at least 2e12 ohm | 1.64e12 ohm | fs | not met |
| Pseudo-resistor (gn) current at 0.25 V, 70 C | at most 1% of Cf's | 2.75% | fs | not met |

Rows judged on the extracted OTA core (gain, noise, phase margin) are met on the schematic only. The `.noise` figures leave out junction shot noise, which is estimated to add up to about 4 uVrms at 70 C (design notes, section 3). The `gp` element's rows are listed in `signoff/pending` with their reason. The model, the control logic and its flow, the OTA layout, the recovery bench and the datasheet are not built yet. Everything that is not met or not built is listed, with its reason, in `signoff/pending`.

## 3. Use

Two commands set up and check the project on a fresh machine:

```
make tb CORNER=ss TEMP=0     # every bench at one corner (TEMP is optional)
make check                   # short tests, signoff run, and the pending list
```

`make trim CORNER=ff` runs the trim search and records the untrimmed and trimmed current in `runs/`. `make test` runs the short tests alone. `make layout`, `pex`, `budget`, `ecg` and `datasheet` stop with a message naming their pending row.

The project needs ngspice 45, the SKY130 PDK under `$PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the sign-off command that judges every row of the specification (`signoff help`). Only a run whose last line reads SIGNOFF PASS is signed off. The present state ends in SIGNOFF OPEN, with the open items in `signoff/pending`.

## 4. Files

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit a block |
| `bench/` | ngspice testbenches, one a bench |
| `cowbird/` | Python: raw-file reader, noise integration, channel spectrum, trim search |
| `tests/` | Short tests, `cases/` written here, `faults/` planted faults |
| `signoff/` | Configuration, the copied limits, `pending` |
| `doc/` | Design review table and design notes |
