# cowbird-afe design notes

Each entry is a design failure met while building the channel: what failed, its cause, and its fix. Figures name the bench and corner that gave them.

## 1. Bias

**Supply sensitivity too high.** With plain NMOS devices in the beta multiplier, the current moved 3.3% between 1.1 and 1.3 V at tt (startup bench, supply sweep by hand). The drain of the degenerated device follows the supply, and so does the output sink's. Every NMOS is now a plain nfet under an lvt nfet on the same gate, a self-cascode, which brought the change to about 1% (trim bench, all corners).

**Coarse trim steps.** NMOS devices at W/L 0.5 ran in moderate inversion, so the current scaled as 1/R^1.3, each code moved it by 2.5%, and the process spread reached +22%. At W/L 4 the devices sit at gm/Id near 23, and the resistor was resized to keep 1.0 uA at code 16.

**Start-up branch over budget.** A W=1 L=1 pull-up drew 46 to 53 nA at 70 C and 1.3 V, against the 20 nA allowed, because the core's NMOS gate sits only about 0.52 V above ground. A W=0.42 L=10 pull-up draws 3.6 nA at worst and still starts the core at every corner, code and supply crossing that was run (80 runs).

**Cascode in triode.** In an early draft the PMOS mirror at W/L 2 left the self-cascode over the degenerated device only 36 mV at sf, 0 C and 1.1 V. A PMOS W/L of 5 leaves 0.19 V.

## 2. OTA and output stage

**First-stage gain of 31 dB.** The first sizing used a 600/1 input pair. Its output resistance (an Early voltage near 1 V) set the first-stage gain to 31 dB at tt and 21 dB at fs, so the open-loop gain was 71 dB (open-loop deck with an ideal 1 uA bias, by hand). The pair L went to 1.5 um, the output-stage driver from 48/1 to a split device like the loads, and its current source to L 8 um. The open-loop gain is now 78 dB at tt and 74 dB at fs, still under the 80 dB that the plan's gain-error budget assumed. The closed-loop gain holds at 39.84 dB at tt and 39.79 dB at fs (ac bench), inside the specification's 0.5 dB.

**No DC window at the corner crossings.** The lvt PMOS source-gate voltage at 1.25 uA moves 0.42 V between sf at 0 C and fs at 70 C, whatever the pair's length. With 40/10 loads (the size first planned) the loads' gate-source voltage at fs and 70 C was 0.47 V, which left the pair 0.06 V of source-drain voltage at 0.45 V common mode. The loads went to 400/2.5 + 400/2.5 (W/L 80) and the pair to 2 x 1000/1.5 a side. The window bench now shows 14 mV over 4 UT for the tail at sf and 0.55 V, and 19 mV for the pair at fs and 0.45 V. That is thin, and it is the most that this architecture's 1.1 V window leaves without a larger pair capacitance.

**Tail current lost at sf.** A 20/4 unit mirror lost 5% of the tail current between 1.2 and 1.1 V at sf and 0 C. The mirror unit is now 80/8, in deep weak inversion with a longer L, and the headroom bench reads 1.32% at sf.

**Phase margin of 62 degrees with 2 pF.** The loop crossed over near 27 kHz with Cc of 2 pF, too close to the output and mirror poles (loop bench, tt, with an ideal bias and a resistor stand-in for the pseudo-resistors). Cc of 4 pF moves the crossover to 12 to 18 kHz, and the loop bench gives 80 to 84 degrees over the five corners.

## 3. Feedback network

**Restore switch on the substrate.** With the switch bodies on the p-substrate, each drain leaked about 71 fA at 70 C, and `gp` and `gn` settled near 0.1 V instead of `vref` (pseudores bench, ff). Both switches now sit in an isolated p-well on `vref` over a deep n-well on `vref`, so their drain junctions are zero-biased.

**gn-side well on vref.** A well on `vref` for the `gn`-side device met the element's 2e12 ohm and 1% figures at 70 C, but it gave `gn` a junction path to `vref` of about 3.5e-12 S. The DC gain from the OTA's offset to the output is then 1 + R x G, and 1 mV of offset railed the output at ff and at tt, 70 C (closed loop with an ideal amplifier, by hand). Each outer well now sits on its own device's outer terminal, which brought that gain to about 3.5 with two devices an element (simulated) and about 4.5 with three (hand estimate, not simulated).

**Floating series node.** With `restore` low, the node between the `gn` switch and its 1 Gohm series element followed `out` and would forward-bias its junction beside the `gn` drain. An lvt PMOS clamp, gated by `restore`, holds it on `vref`.

**Short channel.** At L 0.5 um an element carried 84 fA at 0.25 V at fs and 70 C. At L 1 um it carries about 13 fA through the channel, and junction leakage sets the rest.

**gmin and floating gates.** At 0 C ngspice's gmin (1e-15 S) across the well junctions outweighs the real leakage, and both gates sit about 100 mV under `vref` in every AC bench (op checks at ss and sf). A gmin of 1e-18 removed it in the element bench but made the channel's operating point at 0 C converge to wrong states (bias off, output at a rail). A well on `vref` for the `gp` element removed the sag at `gp` alone, but then gmin pulled `gn` only, and the output went to the rail at sf (ac bench). That change was undone. The DC benches (`window`, `headroom`) hold `restore` high, so the switches set the gates at exactly the common mode.

**Lower band edge at 70 C, three attempts.** The `gn` element sets the channel's lower -3 dB edge with the 200 fF Cf, and its resistance at 70 C is that of zero-biased minimum p+ junctions in series (about 6e11 ohm each). The attempts are recorded below (pseudores and ac benches, ff and fs).

| Attempt | Element | r0_gn (Gohm), ff / fs | flow_hz, ff / fs | Outcome |
|---|---|---|---|---|
| 1 | two devices, each well on its own outer terminal | 1178 / 1055 | 0.756 / 0.650 | band edge missed |
| 2 | four devices, inner wells on the middle node | 2440 / 2143 | 0.375 / 0.324 | 0 C operating point unconverged at sf (pseudores, loop), output 14 mV off at ss |
| 3 | three devices, inner well beside the gate node | 1872 / 1640 | 0.492 / 0.426 | kept; band edge met, 2e12 ohm missed |

Attempt 2 failed because gmin across the inner well's substrate diode pulls that node about 0.2 V low, and with conductances near 1e-15 S the iteration noise at ngspice's current resolution exceeds the convergence tolerance (a reltol of 5e-3 converged it in a scratch copy; no bench was loosened). Six devices (3746 / 3292 Gohm) failed in the same way. Longer devices in attempt 3 (L 1.5 or 2 um) pushed the 70 C sag of a floating gate past 10 mV. The 2e12 ohm and 1% rows of the `gn` element stay pending with the figures of attempt 3.

**Junction shot noise.** `.noise` does not include the shot noise of the junctions at `gp` and `gn`. From the saturation currents at 70 C it was estimated, for the two-device element, at about 4.1 uVrms input-referred for the two inputs, which would put the channel total near 5 uVrms at 70 C. This is an estimate, not a simulation.

## 4. Restore and settle

**gmin pulled the gates at 0 C.** At 0 C ngspice's gmin (1e-15 S) across the gate-side pseudo-resistor's well-to-substrate junction outweighed every real path and held both gates about 100 mV under `vref` in the AC benches. The gate-side pfet now sits in a well on `vref`, and the switch in a p-well on `vref`, so every junction that touches a gate, and every gmin across one, returns to `vref`. The gates sit within 0.15 mV of `vref` at all five corners (gate check in every deck).

**No DC path from gn to the output at 0 C.** With that well on `vref` the pseudo-resistor's junctions no longer reach `out`, and at sf the operating point put `out` at 0.21 V for 42 uV of difference between the gates (ac bench). Neither pfet threshold can make a zero-biased channel carry this at both ends of the range: the lvt pfet leaks 12 to 38 pA a 0.55/20 unit at 70 C with no gate drive, and the plain pfet carries under 0.1 pA with 0.5 V of drive at 0 C (unit sweeps at each corner). Each gate therefore has a hold element of two 16-unit nfet stacks, set from replicas of the bias current with the gate above the source, about 3 Tohm at tt. Each stack carries at most about 16 fA when its own reference is the source, so the output swing cannot drive it further. The gn element's r0 and 0.25 V figures now hold at every corner (pseudores bench).

**A well diode broke the operating point.** With the p-well on `out` modelled by the kit's `pw2dn` diode to a deep n-well on `vdd`, the operating point converged to `out` at 58 mV with 1.5 uA entering `out` and no element carrying it (ac bench, tt; the same with a `pd2nw` diode there). Adding 0 V probes in series moved it to the right solution. The deep n-well under that p-well is now tied to `out`, and no junction runs from `out` to `vdd`.

**Replicas on another model bin.** A 21/20 replica and 0.42/20 element units fell into different width bins, and the element carried about 50 times the intended current (gds of 230 pS at ff). Every replica is now made of the element's own unit, repeated.

**A bin that fails at ss.** `nfet_01v8` and `pfet_01v8` of 0.42/20 stop ngspice at ss with a negative `pclm`. Every 20 um unit is 0.55 wide.

**Restore left out 2 to 5 mV off.** The 1 um switch that holds `out` carries the output source's 1.5 uA, 2.3 mV at tt and 5.2 mV at fs 1 ms into restore (recovery bench). At 10 um it is under 0.4 mV.

**The gn release railed the output.** With `gn` held on `vref` through input settle, as first planned, `gp` carries the mains common mode and `gn` does not. At the release the loop copied the instantaneous difference, up to 37 mV, into `out` multiplied by 100, and `out` sat at the rail at every corner. `gn` now takes an input settle path matched to `gp`'s while `out` is held, so both gates carry the same common mode when the loop closes.

**Asymmetric networks in output settle.** The output settle element rectifies the mains common mode on `gn` and has no twin on `gp`, which drove the baseline 40 to 440 mV off during output settle (recovery bench, all corners). A twin to `vref` at `gp` now stays closed from input settle through output settle. The remaining error is set by the input settle element's own offset and by the gates' junctions to `vref` at 70 C, which multiply any gate offset into the output.

The recovery rows were tried three times (recovery bench, five corners, each row's worst corner).

| Attempt | Network | restore_error_mv | gp_error_mv | baseline_error_mv | swing_min_pct | Outcome |
|---|---|---|---|---|---|---|
| 1 | `gn` held through input settle, 1 um output switch | 2.3 to 5.2 | 1.3 to 6.5 | about 500 | 0 | output at the rail after every release |
| 2 | `gn` on a matched input settle path, 10 um output switch | 0.36 | 7.9 | 436 | 37 | rail at ff and fs |
| 3 | twin of the output settle element at `gp` | 0.37 | 8.6 | 104 | 97 | kept |

Attempt 1 was run on a three-second record at each corner; attempts 2 and 3 on the full five-event bench with the schematic OTA. On the extracted OTA core the network of attempt 3 reads worse, 67 to 243 mV of baseline error, and 68 to 191 mV once `ap` got its clamp (signoff runs of the whole configuration, the second from `.ci/run` in a fresh clone).

The output offset after power-up over 30 mismatch samples at tt (offset bench, limit 25 mV) was run on three successive networks, none changed for this row alone: 45 mV worst (sigma 7.5 mV) with the schematic OTA and no output settle twin at `gp`, 164 mV with the twin and the extracted OTA, 99 mV with the clamp on `ap`. The two stacks of the output settle element take their bias from separate single-unit mirrors, and their mismatch sets a DC current across Cf during output settle. The input settle element's offset comes from its pfet half: in a well on `vref` the fast lvt corner leaks more than the unit current, and in a well on `vdd` its reverse-biased junctions feed about 0.1 pA into the stack at 70 C. The time constants were tuned twice on the `settle` bench:

| Attempt | Elements | tau_gp_s | tau_out_s |
|---|---|---|---|
| 1 | 4-unit input settle stacks, 8-unit output settle stacks | about 0.13 (transient, tt) | 0.12 to 0.21 |
| 2 | 12-unit input settle stacks, 8-unit output settle stacks | 0.24 to 0.95 | 0.12 to 0.21 |
| 3 | 12-unit input and output settle stacks | 0.20 to 0.95 | 0.17 to 1.20 |

The spread comes from the replicas: their drain junctions leak at 70 C, which weakens the output settle element there, and the lvt pfet mirror of 0.55/20 copies pbias with a ratio that moves about three times across the corners.

**A weakly held settle node at ss.** With the output settle twin in place, `ap` was held in the normal state only by that twin's fA, and one of the element bench's operating points at ss fell back to a transient one. A clamp like the one on `an` now holds `ap` on `vref` while its switch is open. The element bench also sweeps gp in 1 mV steps from vref outward, so each point starts from its neighbour, and takes the resistance over plus and minus 10 mV, because at 0 C the currents at 1 mV lie near ngspice's resolution.

**Junction noise counted.** With generators sized from replicas of the gate junctions, the noise reads 5.07 uVrms at ff and 4.13 at fs, against 1.84 and 1.75 from `.noise` alone (noise bench). The switch and the hold element share one n+ diffusion at each gate, which keeps the total under 6 uVrms. This count was incomplete, see the next note.

**The gate networks' noise was undercounted.** `.noise` gives the whole network at each gate only about 1% of 4kT times its conductance: the pseudo-resistor element alone at ff showed a zero-bias slope of 1.64 pS and a noise-equivalent conductance of 1.2e-4 pS, because its slope comes from junctions and leakage paths that the kit's models leave silent. Every path at a gate sits within millivolts of `vref`, so the current noise into the gate is 4kT times the real part of its admittance. The noise bench now measures that admittance on a replica of the network in the normal state at each corner, together with the transfer from a gate current to the input, and adds 4kT Re(Y) at both gates to `.noise` (junction replicas no longer needed). On the network of the previous note this read 8.52 uVrms at ff and 6.78 at fs, over the 6 uVrms limit, because each gate saw 11 to 14.5 pS.

The hold element was the cause. At 70 C each node inside an nfet stack leaks 2 to 4.5 pS to its well, and the gate, wired to the stack's first unit, saw that leakage through a channel of 13 to 20 pS. Two attempts were made (Re(Y) into `gp` at fs, 0.5, 10 and 250 Hz, AC on the network alone).

| Attempt | Change | Re(Y) at fs (pS) | Re(Y) at ff (pS) | Gate offset at ss and sf | `gate_sag` worst |
|---|---|---|---|---|---|
| 0 | stack at the gate | 11.5 / 11.6 / 14.5 | 11.0 / 11.0 / 13.4 | under 0.02 mV | 0.11 mV (fs) |
| 1 | hold stacks' sinks cut to a tenth | 9.5 / 9.6 / 10.5 | 7.8 / 7.8 / 7.4 | under 0.02 mV | 0.13 mV (fs) |
| 2 | plain pfet unit between gate and stacks, own weak bias | 4.0 / 4.0 / 4.0 | 3.8 / 3.8 / 3.8 | under 0.02 mV | 0.31 mV (fs) |

Attempt 1 failed because the hold mirror's lvt pfets pass 82 to 125 pA at fs and 70 C whatever the sink does, and a plain nfet unit with no drive still conducts about 5 pS at ff behind the same leaky nodes. Attempt 2 is kept. A 0.55/20 plain pfet sits at each gate, its drain sharing the pseudo-resistor's p+ drain. A 200-unit replica fed by a sink of 20 lvt units in series sets its gate for about 13 fA at 27 C and 9 fA at sf, 0 C (0.4 to 0.5 pS). At 70 C the replica's drain junctions take almost all of the sink current, so the pfet has 15 to 20 mV of drive and is off, and what remains is its drain edge, about 0.25 pS, which the kit charges by width even with a shared diffusion. An lvt unit would leak pA at 70 C with no drive. The noise now reads 2.32 uVrms at tt and 5.18 at ff (noise bench, five corners). The replica's bias node takes about 1 s at tt and 1.5 s at 0 C to settle after a supply ramp, so the pfet is not yet on early in input settle and is settled well before normal starts at 2.5 s.

**Replica bias for the admittance.** The noise bench's replica network first took its `pbias` from the channel, and the shared node coupled the replica into the channel's operating point, which failed at ss and sf (gates 0.1 to 0.4 V off). The replica has its own bias core and a kit pfet diode in place of the OTA's reference, as the pseudo-resistor bench does, and a check fails the run when its `pbias` is more than 2 mV from the channel's. At 27 C and below, Re(Y) above 100 Hz moves by up to 40% with the operating point the solver lands on, within 0.3 mV; the band figure moves by at most 1.7%, because the gate term falls as 1/f squared.

**The release step of `o1`.** The driver-off clamp first pulled the driver's gate `o1` to `vss`. At every release `o1` stepped from `vss` to its operating point (0.28 to 0.33 V), and about 160 fF of gate-drain overlap of the `o1`-side input pair coupled some 50 fC into `gp`, which put the output 257 mV off `vref` at the start of output settle at every corner (probes on the recovery and cosim decks). The clamp now holds `o1` on the first stage's diode node `dn`, a new port of `cowbird_ota` and `cowbird_output` and a pin of the OTA layout (LVS and extraction rerun, `signoff run signoff/cowbird_ota.toml` passes). The `release_step` row (mean of `out` less `vref` over the first 50 ms of output settle, at most 15 mV) guards it. On the recovery bench's release at the signal crest and mains trough the step reads 3.1 to 7.6 mV and the baseline 2.5 s after the release 4.6 to 10.5 mV (`signoff sim signoff/cowbird.toml recovery --corner tt,ss,ff,sf,fs`, final network).

**The baseline is an integral of femtoamperes.** The baseline after output settle is the rectified current of the output settle element integrated on Cf, so it moves with the solver's accuracy. One release at tt read as follows (recovery bench, network before the input settle changes below).

| Step cap | reltol | baseline_error_mv | release_step_mv | gp_error_mv | CPU s |
|---|---|---|---|---|---|
| 200 us | 1e-3 | 21.9 | 3.4 | 2.58 | 43 |
| 100 us | 1e-3 | 16.1 | 2.6 | 2.65 | 73 |
| 50 us | 1e-3 | 9.9 | 2.5 | 2.66 | 139 |
| 20 us | 1e-3 | 7.3 | 3.1 | 2.67 | 336 |
| 200 us | 1e-4 | 8.6 | 4.3 | 2.52 | 51 |
| 100 us | 1e-4 | 12.7 | 4.3 | 2.57 | 79 |
| 200 us | 3e-5 | 8.4 | 3.4 | 2.01 | 70 |
| 200 us | 1e-5 | 8.0 | 3.9 | 2.05 | 86 |

Gear integration, trtol 1 and xmu 0.5 at 200 us read 20.2, 18.9 and 21.9 mV. The release, power-up and cosim decks use a 200 us cap with reltol 1e-4. Their baselines are good to about 3 mV, so a figure within 3 mV of its limit is not decided by the bench. The earlier five-event record used 50 us and the default reltol, so its baselines were off by a few mV for this reason, and `make records` now runs it at 50 us with reltol 1e-4.

**Gate error in input settle, decomposed.** `gp` from `vref` at the end of input settle was measured on the release deck with one source removed at a time (network before the input settle changes).

| Case | fs (mV) | tt (mV) |
|---|---|---|
| signal and mains | 7.70 | 2.52 |
| no mains | 1.70 | 0.36 |
| no mains, no signal | 1.46 | 0.20 |

The 50 Hz common mode makes most of it. The input settle element is odd only when its nfet and pfet halves carry the same current, and a DC sweep of each half in the input settle state (0 V probes in series with the halves, `gp` forced from 0.44 to 0.56 V) gave a pfet half 0.38 (sf) to 0.88 (tt) times the nfet half, which rectifies 50 mV of mains into a positive offset. At 70 C the pfet half also passes 170 fA of its n-well's junction leakage into the gate's path at zero voltage (fs and ff), the part left without signals. The gates leave input settle within 0.004 mV of each other over two signal periods, so the mean gate difference is not what moves the output.

Three attempts were made on this row after the decomposition (recovery and settle benches, five corners). The three attempts on earlier networks are listed above.

| Attempt | Change | gp_error_mv tt / ss / ff / sf / fs | tau_gp_s tt / ss / ff / sf / fs | Outcome |
|---|---|---|---|---|
| 4 | plain pfet mirror into the nfet half's replica, which leaked at 70 C as an lvt unit | 1.84 / 2.53 / 6.26 / 6.09 / 6.25 | 0.59 / 1.02 / 0.24 / 0.85 / 0.32 | better at every corner |
| 5 | and 6 units instead of 8 in the pfet half's replica | 0.11 / 1.28 / 4.76 / 5.60 / 4.93 | 0.52 / 0.91 / 0.22 / 0.83 / 0.30 | |
| 6 | and 5 units | 0.93 / 0.17 / 3.78 / 5.35 / 4.04 | 0.47 / 0.84 / 0.20 / 0.82 / 0.28 | kept |

Attempt 6 leaves the row missed at sf alone, where the lvt pfet half cannot reach its current with the 0.5 V of drive that `vref` leaves it. The input settle time constant now misses at ff and fs (too fast) rather than at ff and ss.

**Power-up error, decomposed.** The power-up with `cowbird_control` reads 12.5 mV at fs and 10.1 mV at ff against 10 (cosim bench, final network). The same sequence from PWL sources with the logic's timing (restore ends at 16.6 ms) gives the same figures within 0.2 mV, and the bench-driven timing (restore ending at 12 ms) gives 7.9 mV at fs, so the logic is not the cause, but the instant of the release is. Measured at fs with the logic's timing (mean of `out` less `vref`):

| Case | First 0.1 s of output settle | End of output settle | Baseline |
|---|---|---|---|
| signal and mains | -12.0 | -12.8 | -12.5 |
| no mains | -10.4 | -11.1 | -11.2 |
| no signal | -5.6 | -3.3 | -2.9 |

The 20 Hz signal present at the loop closure makes about three quarters of it, within the first 0.1 s. The replica gates referenced to `out` follow it within 0.4 mV through the closure (probes on `settle_gate_out` and `hold_gate_out`), so a lagging replica is not the cause. A DC sweep of `out` in output settle at fs gives the gn settle element 21.2 fA at -0.3 V and -18.9 fA at +0.3 V, and the whole gn network 1.3 fA at zero voltage from its junctions, which moves the output 6 mV a second once the signal has weakened the element. The input settle attempts did not lower this row at fs (12.6 mV before them, 11.9 after attempt 4 and 12.5 after attempt 6). The row stays open.

**The offset term (E1).** The amplifier's own offset was read in each of 30 mismatch samples at tt from a unity-gain follower of the channel's bias, OTA and output stage, instanced in the channel's order so that each sample draws the same devices (`follower` deck): -0.445 to +0.449 mV, 118 times that is 25 mV sigma and 53 mV at most. The power-up with the signal present on the same samples (`powerup` deck, `make records`, runs/records.txt) reads a release step of 0.9 to 72 mV and a baseline of up to 39.5 mV (sigma 13.0 mV). The step follows 118 times the offset with a correlation of 0.61 (slope 0.73), the baseline with 0.52 (slope 0.27). Output settle therefore removes about three quarters of the offset term in its second with the signal present, and another mismatch term of similar size remains in the step. Without the signal the element keeps its full conductance, and the offset bench's 30 samples at rest read at most 1.1 mV. The signal-present run takes about 30 CPU-min, too long for CI, so it stays a record and its miss stays in `signoff/pending`.

**The five-event record.** On the final network the record (`make records`, 50 us cap and reltol 1e-4, about 15 CPU-min a corner) reads the power-up at 3.7 to 13.1 mV (13.1 at tt, where the co-simulated power-up reads 9.1 mV), the release baselines after the crest and trough releases and the two electrode steps at 1.5 to 13.7 mV, the release steps at most 9.8 mV and `gp` at most 6.5 mV (sf). The power-up and the releases differ in the instant of the release, as the decomposition above found.

**Operating points at 0 C away from the corners' supplies.** At ff with 1.1 V, and at tt and fs with 1.3 V, all at 0 C, the noise bench's operating point failed gmin and source stepping and fell back to a transient one with the gates 0.1 to 0.4 V under `vref`, while `ac` converged at the same points. Without the admittance replica it converges, and neither a nodeset, the KLU solver, more stepping nor a VCVS copy of `pbias` to the replica helped. A shunt of 1e-18 S on every node cures two of the points and 3e-18 S the third, but neither value serves all three. The noise bench therefore takes the op again with 1e-18, 3e-18 and then 1e-17 S only when the gates are off `vref`, and prints the shunt it used; the figures at the five corners do not move. Two of the window bench's 30 mismatch samples at fs, 1.3 V, 0 C failed the same way and are cured the same way. With the retry in place the noise bench first lost its spectrum, because it named the plot `noise1` and the extra operating points shift the plot numbers; it now takes the plot before the integrated one.

## 5. OTA layout

**Cc wider than the kit's MIM generator.** One `cap_mim_m3_1` of w = l = 44.6 came out 30 by 30 um with no error, because the kit's Magic generator draws at most 30 by 30 a unit. Cc is drawn as 2 by 2 units of 22.3 um, the same 1989 um2, and LVS merges the parallel units.

**Fingers too wide for the latch-up rules.** Fingers of 50 um (pair, loads) and 40 um (mirror) put diffusion more than 15 um from a tap, against Magic's LU.2 and LU.3. Fingers are 25 um and 20 um.

**Two pins on one net.** The ideal 10 ohm resistor between `ibias` and `pbias` fails LVS, and two labels on one piece of metal read as shorted ports. A 1 by 0.5 um metal1 resistor (`res_generic_m1`, about 0.25 ohm) keeps two nets and two ports, and the mirror's reference drains come out on their own `ibias` rail.

**Identical cells at one spot.** Magic refuses to place a cell on an identical copy of itself, so each load cell is created at its final position.

## 6. Model

**Gate noise.** The first fit gave each gate element the noise that `.noise` showed for the feedback block, far below 4kT over its conductance. Once the noise bench counted 4kT Re(Y) of each gate network (section 4), the model's gate element became a conductance to the outer terminal, a shunt to `vref` and up to two series R-C branches to `vref`, each resistor with its own 4kT/R. They are fitted to Re(Y) of the network from an AC block run (1 mHz to 1 kHz, gp, gn and out driven in turn) with the fewest branches that keep Re(Y) within 10%. The transistor figure is the noise bench's own function on a deck generated from the bench, so both count the same sources.

**Two slopes at `gn`.** Driving `gn` gives a larger conductance than driving `out`, because part of the network at `gn` returns to `vref`. The pseudo-resistance across Cf is taken from the `out` drive and the rest goes to a shunt to `vref`, so the model's lower band edge follows the transistors'.

**An active gate network at sf.** On the final network Re(Y) at `gp` at sf peaks at 0.65 pS near 25 Hz, falls to 0.29 pS at 250 Hz and turns negative near 380 Hz (biased stacks), which no R-C network can follow. The fit stops where Re(Y) falls more than 10% below its running peak and fails if that is below 20 Hz, and prints the stop frequency. The gate term falls as 1/f squared at the input, so the overestimate above the stop weighs little (0.18% at sf). The noise bench refuses a negative Re(Y) only inside 0.5 to 250 Hz.

**A false operating point at ss.** With the network of section 4's last attempt in place, the gate block run at ss fell back to a transient operating point with no warning in its figures: the bias line sat at 0.147 V instead of 0.300 V, Re(Y) read 0.34 pS against the noise bench's 1.99 pS, and the model missed by 22%. The block deck now has `gshunt=1e-18` (under 0.1% on the conductances), and its log check fails any run that logs a transient operating point. The pseudo-resistor bench also falls back to a transient operating point at one sweep point at ss and sf, and its ss figures move with solver options (r0_gn 8.6 or 75 Tohm with `gshunt=1e-18`); no row's verdict changes, but those figures are near the solver's resolution.

**A slow model bench.** The first bench took 4 min 11 s at tt, because almost every DC sweep point of the gate network fell back to gmin stepping. The gate measurement is now AC only, and the bench takes about 18 CPU-s a corner.

**Input capacitance.** With no input capacitance the model read 1.27 uVrms at tt, 23% under the transistors, because the pair's gate capacitance adds to the noise gain. The fit takes the differential and common-mode input capacitance from the OTA's AC block run.

**Mains residue.** Without the OTA's common-mode ratio the ECG record showed 0.009 uV of mains at the input. The fit takes the common-mode ratio at 50 Hz from the OTA block run, and the record shows 40 uV (`make ecg` at tt).

**A figure name read as a failure.** The log check matched "error" inside `gain_error_db` and failed a good run. It now matches whole words.

**OpenVAF refuses analog functions outside a module.** The soft limit and logic level are macros.

**Admittance fit at ss and on a flat admittance.** The fit's start value fell outside its bounds at ss, and it failed. The fit now clips its start and works on conductances and corner frequencies with bounded corners. On a flat Re(Y) (fs), a two-branch fit returned meaningless values (47 Mohm with 7.4 fF). The fit now takes the fewest branches that keep Re(Y) within 10%, and no branch is used at fs and ff.

**The gate part compared the fit with its own data.** The model's gate elements were fitted to the noise bench's own Re(Y) of the same network, so the gate part of `model_noise` (43 to 89% of the noise power) agreed by construction, and a planted 15 pF on `gp` moved no fitted parameter. The gate elements now carry 4kT times the DC conductance of each network, read as DC slopes over 1 mV either side of `vref` at each gate and over 10 mV for the element between `gn` and `out` (bench/model_gate.sp), and the R-C branches are gone. The bench prints the amplifier and gate parts of the agreement beside `noise_error_pct`, against the transistor `.noise` plus 4kT Re(Y) at the network's AC admittance. The amplifier parts agree within 0.64% at every corner. The gate parts agree within 0.01% at ff and fs, where junctions set a flat Re(Y), and read 3.5 to 8.5% low at tt, ss and sf, where Re(Y) rises above its DC value inside the band (0.644 pS at DC against 0.791 pS at 10 Hz at tt). The planted circuit fault of the model is a fixed bias resistor segment drawn 136 um for 13.6 um: the trim row catches it at tt, and the fitted bias current, trim slope, white noise and GBW move with it.

## 7. Control logic

**Request during restore.** The first self-checking bench expected restore to end a fixed number of edges after a request pulse. A request that covers one clock edge only ends restore two edges after it falls (synchroniser), and the bench now accepts edges 2 to 5 after the fall. A request that arrives in the last restore cycle can let input settle show for one or two cycles before restore returns. The datasheet states it. The case was simulated on the logic only, not on the channel.

**Reset in the middle of a sequence.** The bench's first reset cases landed in the normal state, because the leading request waited for the whole sequence. They now start a sequence and wait for its phase before the reset.

**Sampling after an edge.** A gate-level run with unit delays (outside CI) flagged every output change, because the bench sampled 1 ns after each edge. It samples 1 us after the edge.

## 8. Logic flow

**Where the route count lives.** `detailedroute__route__drc_errors` is not in the flow's final report, so it is read from the route stage's report, and the antenna count from the last antenna check of the route log.

**Scratch files in the flow's folder.** Run with `make -C $FLOW_HOME`, the extraction step writes its scratch file beside the flow's Makefile. The script runs make with `-f` from its run folder instead.

**Untimed slack.** The slack reader first took 1e30 from the metrics as a slack. Any slack of a clock period or more is now rejected as untimed.

**Hold at the fast corner.** The worst hold path is a removal check on the reset fan-out, at 0.079 ns, just under the 0.1 ns hold margin given to the flow.

## 9. Power-up with the logic in the loop

**XSPICE tightens the time step of the whole circuit.** Any XSPICE device lowers ngspice's trtol from 7 to 1, so the first power-up with d_cosim took 782 s and 229k points at tt, with numerics unlike the bench-driven record. The deck sets `xtrtol=7`, which gave 519 to 564 s and 182k points. The tt power-up error moved from 67.07 to 66.71 mV.

**Clock edges cost about four times the record.** Each of the 2048 clock edges a second forces a step under a nanosecond, and the step then grows back to 50 us by doubling, about 25 steps an edge. The same deck driven from PWL sources without the clock costs about a quarter. The bridges and d_cosim are not the cause: the PWL deck with the clock added and no XSPICE device cost about as much. Edges of 1 us saved only 22% of the steps, so the clock keeps 10 ns edges, and the bench costs about 9 CPU-min a corner.

**Release of rst_n.** With `rst_n` released at 8 ms, restore ended at 13.2 ms rather than 12 ms, because of the partial first clock cycle and the two-flip-flop synchroniser. Ending at 12 ms would need a release near 6.8 ms, while the supplies still ramp. The deck releases `rst_n` at 11 ms, 1 ms after the ramp, and restore ends at 16.1 ms.

**Clock threshold.** An adc_bridge with two thresholds passes an unknown to the logic on every clock edge, and Verilog counts 0 to x to 1 as two rising edges. The bridges use one threshold at half of `vdig`.

**Make targets in a scratch folder.** The compiled logic became a prerequisite of the bench targets, which broke the make tests that run from an empty folder. Their scratch project now holds a stub source and a stand-in compiler, and the logic rule sits after `tb` and `trim` so that it is not the default goal.

**A digital clock.** The analog clock restarted the step at each of its 5000 edges. The clock is now a `d_osc` feeding d_cosim directly, and the record costs about 55 CPU-s a corner at a 200 us cap (0.3 s records at tt: 78 CPU-s with the analog clock, 28 with the digital one at a 50 us cap). The post script counts the edges from the clock's period. At ff the first clock edge during the supply ramp met a rejected analog step, which d_cosim cannot take back ("time reversal in Icarus Shim VPI"). The host now starts the clock at 10.5 ms, after the ramp, as a host whose crystal starts with its supply would, so the logic enters reset at the first edge, 10.74 ms, and restore is probed 1 ms after it.

## 10. Sign-off cost

**A sign-off that missed its time on a slower machine.** The 13 s five-event recovery record and the co-simulated power-up took 28.5 and 24.2 CPU-min at tt on a slower machine, against 5.5 and 9 on this one, and the 30 offset samples 4 to 8 minutes each. The release bench is now one release from a restore operating point at the signal crest and mains trough (about 55 CPU-s), the power-up keeps the logic with a digital clock (about 55 CPU-s), the offset bench runs its 30 samples at rest with a 1 ms cap (about 17 CPU-s each; between caps of 50 us and 2 ms its tt figure read -1.6 to +2.2 mV, on the network before the input settle changes), the pseudo-resistor sweeps take 5 mV steps with the same figures at every corner (about 22 CPU-s instead of 148), and the channel bench a 40 us cap, where THD and the mains products read as at 20 us. The five-event record and the signal-present mismatch run are `make records`. `make cost` runs every bench at every corner on its own and writes `runs/ci_cost.txt`.

## 11. Right-leg drive

The drive senses the electrodes' common mode through three 0.4 pF capacitors into an integrator (an lvt PMOS pair on a 1.8 nA tail charging 5.4 pF to `vref` through a zero resistor of three subthreshold nfet units, about 21 Mohm), followed by a unity buffer and a class-A output stage whose source is driven through 2 pF as well. It draws about 0.44 uA with its 0.1 uA bias. Its rows are judged on the drive alone with the body model, its electrodes and each lead's input as 20 pF (`rld_loop` and `rld_dc` benches, about 5 CPU-s a corner). On that bench the unity loop gain lies between 365 and 916 Hz, the phase margin is at least 47 degrees, the 50 Hz attenuation 21.3 to 26.0 dB, `rl` within 10.1 mV of `vref`, a short of `rl` draws at most 1.34 uA and the supply 0.446 uA (`signoff sim signoff/cowbird.toml rld_loop rld_dc --corner tt,ss,ff,sf,fs`). The planted fault wires the integrating capacitor past the zero resistor, and the phase margin falls to 30 to 39 degrees.

**A zero near 300 Hz cannot keep the wet loop's crossing under 1 kHz.** With the zero below the unity frequency the loop gain through the 51 kOhm electrode flattens near the ratio of the two, above 1, so it crossed unity at 1.2 to 2.4 kHz with the zero near 770 Hz. The resistive 1 Mohm electrode with 400 pF of body puts a pole near 344 Hz, so without a zero its margin stays over 45 degrees only when it crosses under 344 Hz, below the 350 Hz floor. The zero sits near 1.4 kHz, above the unity frequency, which still adds about 20 degrees at the resistive case's crossing.

**The drive's output resistance gave away the attenuation.** With the integrating capacitor around the output stage, the output resistance was 1/gm, about 110 kOhm, and against the 51 kOhm electrode the attenuation fell to 13 to 15 dB while the loop gain at 50 Hz was about 30. A follower between the integrator and `rl` brings the output resistance to a few kOhm at 50 Hz, and the integrating capacitor goes to `vref`.

**Separate returns to vref made the integrator lossy.** Paths of about 0.1 s from both the sense node and the output to `vref` leave the integrator a DC gain near 375, which multiplies any offset into `rl` (50 uV would exceed 20 mV). One bounded path from the sense node to `rl` returns both nodes, and the DC error is the pair's offset; it leaves a well-damped resonance near 30 Hz.

**Nanoampere copies moved with the corner.** Copied straight from the wide bias diode, the nA copies moved by two times between ss and ff. They come from a second diode of eight 0.55/20 units, the unit of the copies.

**The return path drifts with the mains swing.** In a scratch transient at tt with 230 Vrms through 2 pF and the resistive electrode, `rl` swung plus and minus 200 mV and its mean drifted low by 32 mV in 0.6 s, still moving, because the bounded return stacks rectify the swing on `rl`. A linear 120 Gohm return showed no drift. This stands in `signoff/pending` for the front end.

**The channel as a lead.** `cowbird_channel` is the bias cell plus one `cowbird_lead` (OTA, output stage, feedback network and their wire estimates), the cell the front end will use for both leads. The benches probe the lead's nets as `xch.xlead.*`. All 372 figures of the sign-off run read exactly as before the split.

**Two more sinks in the bias cell broke operating points at ss.** A first try added the second lead's 1.0 uA sink and the drive's 0.1 uA sink to `cowbird_bias`, unused in the channel. Left open, their drains floated and the pseudo-resistor bench's operating point at ss failed; tied to `vss`, the model's run of the noise bench at ss fell back to a transient operating point in a later analysis (`make check`). The change was taken back, and the sinks wait for the front end, where they carry their current.
