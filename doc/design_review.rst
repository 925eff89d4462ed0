=====================================
cowbird-afe design review: findings
=====================================

1. Findings
===========

The plan was reviewed by hand calculation before design work, and again after each cut. Each table below gives a finding with its failing case, its severity, the fix or the reason for none, and the bench or test that covers it. Rows marked pending are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - nfet_01v8 loads and a 200/2.5 pair leave the pair in triode at ff and the tail under 4 UT at ss, so the first stage has no DC window.
     - serious
     - lvt loads of W/L 80 (400/2.5 + 400/2.5), pair of 2 x 1000/1.5 a side, every PMOS in a stack lvt.
     - ``window`` bench, every corner, common mode 0.45 and 0.55 V (rows ``window_tail``, ``window_pair``, ``window_load``, ``window_output``); ``headroom`` row.
   * - 2
     - The slowest lvt PMOS is at sf, the fastest at fs, so ss and ff do not bound the window.
     - serious
     - sf and fs are corners of the sign-off configuration.
     - Every row runs at tt, ss, ff, sf and fs.
   * - 3
     - nfet_01v8 load flicker puts the noise at 6.6 uVrms at ss.
     - serious
     - lvt loads of 2000 um2 each (400/2.5 + 400/2.5).
     - ``noise`` row, with the noise of both gate networks counted (review findings R3 and G1 below).
   * - 4
     - A pseudo-resistor well on ``out`` rectifies the output swing (0.7 to 6.9% THD).
     - serious
     - Each outer well on its own device's outer terminal (``gp``/``vref`` and ``gn``/``out``), the inner well beside the gate node, pfet_01v8 devices.
     - ``pseudores`` bench and its rows; ``channel`` THD at tt (``function_typical``). The element rows at 70 C are pending.
   * - 5
     - ngspice's default gmin caps every pseudo-resistor at 1e12 ohm.
     - serious
     - ``gmin=1e-15`` in every deck; the lower band edge is measured.
     - ``ac`` bench prints ``flow_hz`` from a sweep starting at 10 uHz (row ``band_low``).
   * - 6
     - The input nodes take hours to settle after power-up or an electrode step.
     - serious
     - Four control states (restore, input settle, output settle, normal) with a switch, bypass and settle path at each gate.
     - ``recovery`` bench and its rows; ``settle`` bench for the time constants; ``cosim`` bench runs the power-up with ``cowbird_control`` driving the pins (row ``powerup_error``).
   * - 7
     - A model with an implied 1/f slope misses the 20% noise agreement.
     - serious
     - The noise integration is exact for any power-law segment, and its test uses exponent 1.2.
     - ``tests/test_noise.py``; ``tests/test_model.py`` recovers a fitted exponent of 1.2; ``model`` bench fits the exponent at every corner (row ``model_noise``).
   * - 8
     - The pseudo-resistor noise term was stated twice too large.
     - minor
     - Budget corrected.
     - ``noise`` bench.
   * - 9
     - Common-mode products at 10 Hz fall on harmonics.
     - minor
     - The channel bench runs at 20 Hz over exactly 2 periods of 20 Hz and 5 of 50 Hz.
     - ``channel`` bench, ``tests/test_spectrum.py``.
   * - 10
     - The headroom figure was diluted by the reference diode, and a lone OTA supply step shifts ``pbias``.
     - minor
     - Tail current is the OTA supply current less ``ibias``, and the OTA and output stage move together.
     - ``headroom`` bench.
   * - 11
     - A loop probe at the output stage's pin opens the Cc loop.
     - minor
     - The probe sits between ``out`` and the feedback network's ``out`` pin (double injection).
     - ``loop`` bench.
   * - 12
     - The trim command must pick at 1.2 V and only measure at the run's supply.
     - minor
     - Done so.
     - ``trim`` row at 1.1, 1.2 and 1.3 V; ``tests/test_trim.py``.
   * - 13
     - A microsecond supply ramp can start a beta multiplier through coupling alone.
     - minor
     - The start-up ramp takes 10 ms, with ``vdig`` held at 0 V until after it.
     - ``startup`` row; fault ``bias_startup_pullup_off`` fails it at ss and sf.
   * - 14
     - A failed operating point falls back silently to a transient one.
     - minor
     - Every deck prints an operating-point check (``ibias``, ``gn``, ``gp``, ``out``, ``vref``); supply current comes from a transient.
     - Every bench log.
   * - 15
     - Capacitance across Cf costs gain (5 fF costs 0.2 dB).
     - minor
     - Minimum pseudo-resistor devices, 0.03 to 0.10 fF across Cf.
     - ``ac`` gain row.
   * - 16
     - ``.noise`` omits junction shot noise.
     - minor
     - The thermal noise of each gate's zero-biased junctions is added by a noise-only generator sized from replicas in the same deck. Shot noise of forward-biased junctions is not simulated; no junction at a gate is forward-biased in the normal state.
     - ``noise`` bench prints ``g_gp_ps`` and ``g_gn_ps``.
   * - 17
     - Trim switches need only 10% of an LSB.
     - minor
     - 65 ohm at worst, 6% of a unit.
     - ``trim`` row.
   * - 18
     - An unbounded channel transient takes 15 to 30 minutes a corner.
     - minor
     - Stop time 0.2 s and maximum step 20 us.
     - ``channel`` bench (about 2 s a corner).

2. Review of the restore plan
=============================

The restore plan of the first cut was read against the specification, without simulation. The four-state network replaced that plan, and each case now stands as follows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - With restore high, ``gn`` is tied to ``out``, the feedback factor nears 1 and the loop rings.
     - serious
     - Restore now opens the loop. It holds ``out`` on ``vref`` through its own switch and turns the output driver off, so no closed loop runs through a switch.
     - ``loop`` bench prints the margin in the normal state and in output settle (row ``phase_margin_settle``).
   * - P2
     - A short restore pulse stores the instantaneous input, so the output can clip for minutes after release.
     - serious
     - Input and output settle follow restore, each on a weak path set from the bias.
     - ``recovery`` bench, releases at the signal peak and at the mains trough (rows ``release_baseline``, ``release_swing``).
   * - P3
     - Junction leakage and the simulator's gmin pull both gates away from 0.5 V.
     - serious
     - Every junction that touches a gate returns to ``vref`` (switches in a p-well on ``vref``, the pseudo-resistor's gate-side well on ``vref``), and a bias-tracking hold element gives each gate a DC path that outweighs gmin at 0 C.
     - Gate check in every deck (fails beyond 2 mV); row ``gate_sag`` at every corner.
   * - P4
     - The restore pulse after reset can end before ``vdd`` is up, leaving ``out`` at a rail for hours.
     - serious
     - Restore is held through reset and the supply ramp. ``cowbird_control`` asserts restore asynchronously with ``rst_n`` and releases it on the clock, and the datasheet requires ``rst_n`` low until ``vdd``, ``vref`` and the bias have settled.
     - ``logic`` bench (reset cases, row ``logic_reset``); ``cosim`` bench power-up with the logic in the loop (row ``powerup_error``); ``recovery`` power-up event (row ``restore_error``).
   * - P5
     - No row holds the 0.5 Hz lower band edge.
     - serious
     - The ``ac`` sweep starts at 10 uHz and prints ``flow_hz``.
     - Row ``band_low`` at every corner and at the crossings.

3. Review of the first cut
==========================

The first cut was reviewed in scratch decks built from the sign-off corner header and netlist. Each finding is listed with its fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Power-up with 300 mV of electrode offset leaves ``out`` 97 mV (tt) to 195 mV (sf, 0 C) from ``vref``, settling over tens of seconds.
     - serious
     - Restore holds ``gp``, ``gn`` and ``out`` on ``vref`` through the supply ramp, then input and output settle run on paths set from the bias.
     - ``recovery`` power-up event (rows ``restore_error``, ``powerup_error``); ``offset`` bench over 30 mismatch samples (row ``offset_mismatch``).
   * - R2
     - A release at the signal peak parks ``out`` 220 mV under ``vref`` and clips it.
     - serious
     - Both gates settle to their own mean in input settle while ``out`` is held, so the loop closes on the signal and not on its value at the release.
     - ``recovery`` release at the peak (rows ``release_baseline``, ``release_swing``).
   * - R3
     - ``.noise`` leaves out the zero-biased junctions at ``gp`` and ``gn``, the largest source at 70 C.
     - serious
     - First, noise-only generators sized from replicas of the two junctions at each gate. These left out the rest of each gate's network (finding G1), so the bench now adds 4kT Re(Y) of the whole gate network, measured on a replica at each corner.
     - ``noise`` bench (``g_gp_ps``, ``g_gn_ps``, ``gate_noise_uvrms``); rows ``noise`` and ``noise_stretch``.
   * - R4
     - The ``channel`` window at ff starts before the baseline settles, and at fs the mains mixes with the signal (0.8% of the fundamental). The ``gp`` and ``gn`` networks differed.
     - serious
     - The window is two whole periods from 0.2 s, detrended with the tones fitted together; the 30 and 70 Hz products are printed. The networks are alike in the normal state.
     - ``channel`` bench (rows ``function``, ``function_typical``, ``mains_products``); ``cmrr`` without mismatch at every corner (row ``cmrr_nominal``); ``tests/test_spectrum.py``.
   * - R5
     - The lower band edge reads 0.475 Hz at sf, 1.3 V, 70 C and 0.49 Hz at ff, under 3% of margin.
     - serious
     - The bias-tracking hold element sets the band edge; junctions that touch a gate return to ``vref`` and no longer shunt Cf.
     - Row ``band_low`` at every corner and at the crossings (``runs/crossings.txt``).
   * - R6
     - ``.ci/run`` stops where ``python3`` is Debian's own, and the benches call whatever ``python3`` is first on PATH.
     - minor
     - ``.ci/run`` makes a virtual environment under ``build/``, puts it first on PATH and checks for Python 3.11 or later.
     - ``.ci/run``.
   * - R7
     - ``make trim`` hides a sign-off error behind ``tee``; ``make tb TEMP=0`` runs trim at 0 C and ends in a make error; ``make layout`` and ``make pex`` name rows that do not exist.
     - minor
     - Pipelines fail with their first command, ``make tb`` keeps trim at 27 C, ``make layout`` and ``make pex`` run the drawn core.
     - ``tests/test_make.py``.

4. Second review of the architecture
====================================

The architecture was revised for the four states and reviewed again. Its serious items are listed here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A gate common-mode error after release reaches the output multiplied by 100.
     - serious
     - Four states. The recovery bench then showed the same fault at the ``gn`` release: a ``gn`` held on ``vref`` through input settle takes the instantaneous mains at the release into the loop, and ``out`` railed at every corner. ``gn`` therefore settles on a path matched to ``gp``'s while ``out`` is held.
     - ``recovery`` release at the mains trough (rows ``input_settle_error``, ``release_baseline``).
   * - D2
     - Two switch diffusions at a gate put the counted noise over 6 uVrms at ff.
     - serious
     - One n+ diffusion at each gate, shared by the switch and the hold element; the settle paths sit behind the switch.
     - ``noise`` bench and rows.
   * - D3
     - A switched-capacitor settle path needs an in-band clock, and the output signal aliases onto the baseline.
     - serious
     - Continuous MOS elements set by replicas of the bias current; no switched capacitor.
     - ``settle`` bench (rows ``tau_input_settle``, ``tau_output_settle``).
   * - D4
     - Holding the control pins low moved the ``headroom`` row off its common mode through gmin at 0 C.
     - serious
     - Gates within 2 mV of ``vref`` by circuit in the normal state at every corner; ``window`` and ``headroom`` run in the normal state.
     - Gate check in every deck; rows ``headroom``, ``window_*``.
   * - D5
     - A crystal-rate clock in the co-simulated sequence blows the CI time.
     - serious
     - Counts at 1.024 kHz; the recovery record is driven from the bench with 50 us steps, and one power-up runs with ``cowbird_control`` through d_cosim.
     - ``cosim`` bench with a digital clock, about 65 CPU-s a corner, and the ``recovery`` bench's one release, about 70 CPU-s a corner (``runs/ci_cost.txt``); the five-event record is ``make records``, outside CI.

5. Review of the logic, the co-simulated power-up and the model
===============================================================

``cowbird_control``, its testbenches and flow constraints, the co-simulated power-up and the Verilog-A model with its fit were reviewed by a reader who had no part in them, from the requirements and the sources, with Icarus runs of the RTL and of the routed netlist and Python on the model's fitted records. The gate admittances in G1 were first measured in scratch AC runs on the sign-off netlists, outside CI, and are now measured by the noise bench at every corner.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The gate networks dissipate more than ``.noise`` counts. The pseudo-resistor element alone at ff and 70 C has a zero-bias slope of 1.64 pS, and ``.noise`` gives it a noise-equivalent conductance of 1.2e-4 pS, because its slope comes from junctions and leakage paths that the kit's models leave silent. The real part of the admittance into each gate is 11.5 to 14.5 pS across the band at fs, against the 3.76 pS of junction replicas that the noise bench counts, and rises from 1.2 to 7.5 pS across the band at tt. If every path were in thermal equilibrium, 4kT times that real part would add about 2.5 uVrms at tt and 7.6 uVrms at fs (both gates, nominal Cin). Some of these paths carry bias current, so the figure may read high.
     - serious
     - The noise bench measures each gate's admittance on a replica network at every corner and adds 4kT Re(Y) through the measured transfer to the input; the model's gate element follows the fitted admittance with noisy resistors. The measurement read 8.5 uVrms at ff, and the hold element was the cause: a plain pfet now sits between each gate and its nfet stacks and is off at 70 C, which brought each gate to about 4 pS at fs and the noise to 5.2 uVrms at ff (design notes, section 4).
     - ``noise`` bench (row ``noise``), ``tests/test_noise.py`` (the admittance method against ngspice's noisy resistors), ``model`` bench (row ``model_noise``).
   * - G2
     - The model is compared with the transistors on integrated noise only, at code 16 in the normal state. A noise conductance ten times too large moves that figure by 4%, and a flicker corner half as large by 19%, both inside the 20% row. The trim slope, GBW, settle resistances and output limits are never exercised against the transistors.
     - minor
     - None. The specification compares the model on one main figure. Each fit recovers known parameters from a synthetic response, tight enough to catch a factor of 2.
     - ``tests/test_model.py``; ``model`` bench (row ``model_noise``).
   * - G3
     - A load in the first two clock edges after ``rst_n`` rises is lost, and the testbench's reference model shares that behaviour.
     - minor
     - Stated in the datasheet, section 5.
     - ``logic`` bench (reference model).
   * - G4
     - A request that arrives in the last restore cycle lets input settle show for one or two cycles before restore returns.
     - minor
     - Stated in the datasheet, section 5. The channel then sees a short input settle inside restore, a case simulated on the logic only.
     - ``logic`` bench request cases.
   * - G5
     - An unknown ``restore_req`` after reset release makes the routed netlist's outputs unknown, while the RTL treats it as low. The reset test applies unknown inputs only while ``rst_n`` is low.
     - minor
     - None in CI. Silicon resolves the level. Both testbenches passed on the routed netlist in a run outside CI.
     - ``logic`` bench (row ``logic_reset``) on the RTL.
   * - G6
     - The power-up deck releases ``rst_n`` 1 ms after the 10 ms supply ramp, earlier than a reading of the datasheet as 10 ms after the ramp.
     - minor
     - The datasheet states the release that was simulated.
     - ``cosim`` bench (row ``powerup_error``).

Checked with no fault found: reset in each state and shorter than a clock period, a request held across the reset release, the state lengths after release (6 edges, then 1536 and 1024 cycles), a request shorter than a clock period (dropped; the datasheet asks for two periods), the clock stopped through reset, registered pins with no decode glitch, false paths only on the two synchronised inputs, the timed reset removal path, the port order of d_cosim against ngspice's Icarus shim, the bridge threshold at half of ``vdig``, that the model's noise deck holds only the Verilog-A modules and the kit's MIM capacitors (so the comparison is not circular), and that each fit leaves its start values.

6. Third review: release errors, two leads and the right-leg drive
===================================================================

The revision that names the three terms of the baseline after a release was reviewed by hand calculation (E1 to E4), and the landed channel was measured by a reader on scratch copies of the sign-off decks (K1 to K8). Each row below gives the finding, what was done and the bench, row or test that covers it. E2 to E4 concern the two-lead front end, of which only the right-leg drive is built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - At every release ``o1`` stepped from ``vss`` to its operating point and the pair's overlap put about 50 fC on ``gp``, +257 mV at the start of output settle.
     - serious
     - The driver-off clamp holds ``o1`` on ``dn``, a new port of the OTA and the output stage and a pin of the OTA layout.
     - Row ``release_step`` (``recovery`` bench, every corner); ``signoff/cowbird_ota.toml`` (LVS and extraction of the new pin).
   * - K2
     - After the fix the baseline drifted 12 to 19 mV in output settle toward a balance set by the gate networks' currents.
     - serious
     - Decomposed by measurement (design notes, section 4): the mains rectified by the input settle element's unequal halves set the gates' offset, and the drift at fs comes from the gn network's junction current once the signal weakens the element. The halves were rebalanced (attempts 4 to 6).
     - Rows ``release_baseline``, ``input_settle_error`` (``recovery``) and ``powerup_error`` (``cosim``), every corner; the last two open in ``signoff/pending``.
   * - K3
     - The sign-off did not finish inside its 30 minutes a run on a slower machine; CI failed.
     - serious
     - One release a deck, a digital clock in the power-up, coarser sweeps and steps where the figures allow, long records as make targets, ``-j`` as the core count in CI.
     - ``runs/ci_cost.txt`` (``make cost``); ``.ci/run``.
   * - K4
     - The model's gate noise was fitted to the noise bench's own admittance, so half of the model check compared a fit with its data.
     - serious
     - The gate elements come from DC slopes of block runs, and the amplifier and gate parts of the agreement are printed.
     - Row ``model_noise`` (``model`` bench, figures ``noise_amp_error_pct`` and ``noise_gate_error_pct``); ``tests/test_model.py``.
   * - K5
     - The planted model fault moved the transistor figure but no fitted parameter.
     - minor
     - A second planted fault in the bias, a resistor segment ten times long, moves the fitted bias current, trim slope, noise and GBW.
     - Fault ``bias_fixed_resistor_decimal_dropped`` (row ``trim``); the wire fault stays (row ``model_noise``).
   * - K6
     - No trim test put the nearest code above the target.
     - minor
     - A case with the nearest code above the target, in both orders of the points.
     - ``tests/test_trim.py``.
   * - K7
     - At 0 C with 1.1 V (ff) and 1.3 V (tt, fs) the noise bench's operating point failed, and one window sample at fs, 1.3 V, 0 C gave no margin.
     - serious
     - The op is retried with a shunt of a few aS on every node when the gates are off ``vref`` (design notes, section 4).
     - ``noise`` and ``window`` benches; the three points are corners of ``runs/crossings.toml``.
   * - K8
     - The OTA's offset, 0.21 mV sigma over 30 samples, reaches the output 118 times over.
     - serious
     - Measured per sample against the power-up with the signal present (E1).
     - ``follower`` and ``powerup`` decks of ``make records``; row ``offset_mismatch`` at rest in CI.
   * - E1
     - Output settle with the signal present removes the offset term too slowly for the 25 mV rows.
     - serious
     - Not fixed. With the signal present, 30 samples read up to 39.5 mV; output settle removes about three quarters of the term and another mismatch term of the same size remains. No storage scheme has been built.
     - ``signoff/pending`` (``offset_with_signal``), ``make records``.
   * - E2
     - The drive's lowest unity loop gain missed its 16 dB row.
     - serious
     - Unity loop gain held between 0.35 and 1 kHz, with the zero above it near 1.4 kHz and a buffer before ``rl`` (design notes, section 11); judged on the drive alone so far.
     - Rows ``drive_unity_low``, ``drive_unity_high``, ``drive_phase_margin``, ``drive_attenuation`` (``rld_loop`` bench, every corner); fault ``drive_zero_resistor_left_out``.
   * - E3
     - A 300 mV step at one electrode moves the other lead's common mode for minutes.
     - serious
     - The drive returns its sense node and ``rl`` to ``vref`` through one bounded path of about 0.12 s. The step itself needs the two-lead front end, which is not built, and the path drifts with the mains swing.
     - ``signoff/pending`` (``front_end``, ``drive_mains_drift``).
   * - E4
     - The front end with its logic was planned at tt only.
     - serious
     - The two-lead front end is not built; the channel's power-up with the logic runs at every corner, and the drive's rows run at every corner.
     - Row ``powerup_error`` (``cosim`` bench, every corner).
