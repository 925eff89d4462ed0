=====================================
cowbird-afe design review: findings
=====================================

1. Findings
===========

The plan was reviewed by hand calculation before design work, and again later by reading the plan against the specification. The table below gives each finding with its failing case, its severity, the fix or the reason for none, and the bench or test that covers it. Rows marked pending are listed in ``signoff/pending``.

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
     - ``noise`` row: 1.47 to 2.22 uVrms over the five corners.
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
     - Minimum NMOS restore switches across each element, pulsed by the control logic.
     - Switches are in ``cowbird_feedback``; the logic and the recovery bench are pending.
   * - 7
     - A model with an implied 1/f slope misses the 20% noise agreement.
     - serious
     - The noise integration is exact for any power-law segment, and its test uses exponent 1.2.
     - ``tests/test_noise.py``; the model fit is pending.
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
     - Not simulated; an estimate of 4.1 uVrms at 70 C for the two inputs is recorded in the design notes.
     - Not covered by a run.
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

2. Second review
================

The second review read the plan and the specification after the first cut existed, without simulation. Each case was then run or checked as follows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With ``restore`` high, ``gn`` is tied to ``out``, the feedback factor nears 1 and the loop rings.
     - serious
     - The ``gn`` switch has a pfet_01v8 of L 20 um in series, 1.3 Gohm or more at every corner, so Cf still sets the feedback at crossover.
     - ``loop`` bench prints ``pm_restore_deg``; row ``phase_margin_restore``, 77 to 82 degrees.
   * - R2
     - A short restore pulse stores the instantaneous input, so the output can clip for minutes after release.
     - serious
     - The control logic must follow the hard pulse with a weaker path of about 1 s at each gate and open it last. Not built yet.
     - Recovery bench, releasing at the signal peak and at the mains trough (pending with the logic).
   * - R3
     - Junction leakage to the substrate pulls both gates below 0.5 V, and the kit's four-terminal pfet has no well diode.
     - serious
     - Well-to-substrate diodes are in the netlist, the switches sit in a p-well on ``vref``, and every deck prints ``gp`` and ``vref``. At 70 C a floating ``gp`` sits 8.5 mV low. At 0 C the simulator's gmin across the well junctions pulls both gates about 100 mV low in the AC benches, so ``window`` and ``headroom`` hold ``restore`` high and let the switches set the gates.
     - Row ``gate_sag`` at ff and fs; ``window`` and ``headroom`` op checks. The cold sag in the AC benches is listed as open.
   * - R4
     - The restore pulse after reset can end before ``vdd`` is up, leaving ``out`` at a rail for hours.
     - serious
     - ``restore`` must stay high during reset, ``rst_n`` must stay low until ``vdd``, ``vref`` and the bias have settled, and the clock range and minimum pulse length must be stated. Not built yet.
     - Recovery bench (pending with the logic).
   * - R5
     - No row holds the 0.5 Hz lower band edge.
     - serious
     - The ``ac`` sweep starts at 10 uHz and prints ``flow_hz``.
     - Row ``band_low``, met at every corner (0.49 Hz at ff, 0.43 Hz at fs) with three-device pseudo-resistors.
