# cowbird-afe design notes

Each entry is a design failure met while building the channel: what failed, its cause, and its fix. Figures name the bench and corner that gave them.

## 1. Bias

**Supply sensitivity too high.** With plain NMOS devices in the beta multiplier, the current moved 3.3% between 1.1 and 1.3 V at tt (startup bench, supply sweep by hand). The drain of the degenerated device follows the supply, and so does the output sink's. Every NMOS is now a plain nfet under an lvt nfet on the same gate, a self-cascode, which brought the change to about 1% (trim bench, all corners).

**Coarse trim steps.** NMOS devices at W/L 0.5 ran in moderate inversion, so the current scaled as 1/R^1.3, each code moved it by 2.5%, and the process spread reached +22%. At W/L 4 the devices sit at gm/Id near 23, and the resistor was resized to keep 1.0 uA at code 16.

**Start-up branch over budget.** A W=1 L=1 pull-up drew 46 to 53 nA at 70 C and 1.3 V, against the 20 nA allowed, because the core's NMOS gate sits only about 0.52 V above ground. A W=0.42 L=10 pull-up draws 3.6 nA at worst and still starts the core at every corner, code and supply crossing that was run (80 runs).

**Cascode in triode.** In an early draft the PMOS mirror at W/L 2 left the self-cascode over the degenerated device only 36 mV at sf, 0 C and 1.1 V. A PMOS W/L of 5 leaves 0.19 V.

## 2. OTA and output stage

**First-stage gain of 31 dB.** The first sizing used a 600/1 input pair. Its output resistance (VA near 1 V) set the first-stage gain to 31 dB at tt and 21 dB at fs, so the open-loop gain was 71 dB, under the 80 dB that the gain error allows. L went to 1.5 um (and the pair W to 2 x 1000 um a side), the output stage driver went from 48/1 to the loads' own split 5+5 um length, and its current source to L 8 um. The open-loop gain is now near 80 dB at tt.

**No DC window at the corner crossings.** The lvt PMOS source-gate voltage at 1.25 uA moves 0.42 V between sf at 0 C and fs at 70 C, whatever the pair's length. With 40/10 loads (the size first planned) the loads' gate-source voltage at fs and 70 C was 0.47 V, which left the pair 0.06 V of source-drain voltage at 0.45 V common mode. Loads of W/L 40 (400/5 + 400/5) bring it to about 0.33 V, and the wider pair takes 24 mV off its source-gate voltage at sf. The window bench still shows less than 20 mV of margin at both ends (tail at sf and 0.55 V, pair at fs and 0.45 V), which is listed as pending.

**Tail current lost at sf.** A 20/4 unit mirror lost 5% of the tail current between 1.2 and 1.1 V at sf and 0 C. The mirror unit is now 80/8, in deep weak inversion with a longer L, and the headroom bench reads under 2% at sf.

**Phase margin of 62 degrees with 2 pF.** The loop crossed over near 27 kHz with Cc of 2 pF, too close to the output and mirror poles (loop bench, tt). Cc of 4 pF moves the crossover near 16 kHz and gives about 75 degrees.
