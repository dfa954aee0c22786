Design review
=============

Each finding of the design review of the plan, and each case of the second review, is listed
below with its severity, the fix or the reason for none, and the row, bench or make target that
covers it. Rows are those of ``signoff/bgr.toml`` and its locked include; a figure quoted here
names the run that made it.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - Core ratios taken from silicon VBE slopes leave about 600 ppm/C after trim.
     - serious
     - Ratios taken from the kit's npn13G2 in an ideal-loop run: R2/R_eff 6.7 at the centre code,
       R3/R2 0.863 (see ``doc/notes/core-ratios.md``).
     - ``make npn-sweep``; rows ``tc``, ``vout_low``, ``vout_high``.
   * - Trim taps on the top quarter of Rd reach -4.4/+5.1% with code 8 off centre and uneven steps.
     - serious
     - 16 Kelvin taps on a 200-unit Rd at fractional unit positions: 0.78 to 0.87% steps, code 8
       at the zero-TC point, code 0 and 15 at -6.2% and +6.2%.
     - Rows ``vout_typ``, ``trim_step_max``, ``trim_monotonic``, ``trim_span_low``,
       ``trim_span_high`` (bench ``trim_steps``); ``make trim-table``.
   * - One Q1 and eight Q2 instances give 1.7% output sigma, past the trim range.
     - serious
     - Q1 is 3 instances and Q2 is 24, no ``m=``.
     - Rows ``vout_untrimmed`` (stretch), ``vout_low_mc``, ``vout_high_mc``.
   * - ``vgp`` carries 6 to 7 pF, and a flat bias lets the nulling zero wander from 1.7 to 6x UGF.
     - serious
     - Core OTA sized for about 6.3 pF on ``vgp``; both amplifiers are biased from npn units at
       Q1's VBE, a PTAT current, so gm tracks Rz.
     - Rows ``pm_core``, ``fz_core``, ``fnd_core``, ``pm_buffer``, ``fz_buffer``, ``fnd_buffer``.
   * - An NMOS common-source OTA output holds ``vgp`` to ground, so the core's PSRR is 35 to 45 dB.
     - serious
     - PMOS common-source output with a folded first stage, so ``vgp`` follows vdd.
     - Row ``psrr``; ``psrr`` also prints ``psrr_core_1k_db`` at ``vbg``.
   * - A release on total current leaves both npn off at -40 C in about a quarter of samples.
     - serious
     - ``bgr_startup`` compares ``vx`` (the branch current at half scale into 0.9 of 2 x R2) with
       ``va`` and pulls ``vgp`` down with a limited current until ``vx - va`` passes 60 to 100 mV,
       when Q1 carries about half its current; ``va`` sees a gate only.
     - Rows ``startup``, ``startup_mc``, ``startup_dead``, ``startup_dead_mc``; ``make dead-start``;
       ``trim_tc`` and ``trim_steps`` refuse a code with Q1 under 1 uA.
   * - The mismatch budget left out the trim residual, M2/M1 and R2a/R2b terms.
     - serious
     - Budgeted as planned: 594 um2 mirror devices at 0.35 V overdrive, 650 um2 input pair,
       steps under 0.9%. The core OTA's cascode bias was lowered so that the pair keeps its VSD
       at 125 C (``doc/notes/mc-300.md``).
     - Rows ``tc_mc``, ``vout_low_mc``, ``vout_high_mc``; ``make mc-300``: at most 58.9 ppm/C over
       300 samples (``doc/notes/mc-300.md``).
   * - npn wired with VCE = 0 and Rd ending on Q2's emitter.
     - serious
     - Base tied to collector, emitter at vss; Rd and R1 end on Q2's collector-base node.
     - ``trim_tc`` prints ``iq1_ua``; ``make npn-sweep`` prints VBE at 25 C.
   * - An own script for LU.b and the wide-metal spacing rules.
     - serious
     - The kit's deck tests LU.b only as "each N+ area touches the 20 um zone around a tie", so
       ``layout/check_lub.py`` judges the specification's rule (every part of N+ active outside
       NWell within 20 um of a substrate tie) on both drawn cells. The wide-metal rules are in the
       kit's deck as the specification states them, and signoff's drc judges them.
     - ``make lub`` (both cells pass) and its tests ``tests/cases/lub_run.sh`` (a passing and a
       failing stripe, distances either side of 20 um, missing and garbled files); signoff
       ``drc`` on ``bgr_core`` and ``bgr_ota``; pending row ``lu-b`` (tool).

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - Bias legs without their NMOS diodes and sinks.
     - minor
     - ``bgr_core`` holds the cascode bias leg (two NMOS diodes and the sink for ``vcp``).
     - Row ``idd``.
   * - Buffer first-stage load pulls fnd to 3x GBW at -40 C.
     - minor
     - fnd checked over temperature.
     - Row ``fnd_buffer``.
   * - Buffer GBW falls to 7 to 8 MHz at 125 C with a flat bias.
     - minor
     - PTAT bias.
     - Stretch row ``gbw_buffer``.
   * - M3 without a cascode sees 0.9 V - VBE more VSD than M1.
     - minor
     - Every mirror leg is cascoded.
     - Row ``tc``.
   * - An unlimited pull-down drives ``vref`` toward vdd during the ramp.
     - minor
     - The pull-down is a mirror of the start-up leak current. Still open: ``vref`` peaks at
       2.2 to 2.9 V for about 1 us after the start-up lets go, because the OTA's output stage
       comes back from its hold later than its output sink (``doc/notes/core-startup.md``).
     - ``startup`` prints ``vref_peak_v``; no row bounds it.
   * - A trim pin at a middle level draws crowbar current.
     - minor
     - Weak pulls give code 8 when the pins are open; pins are driven rail to rail.
     - ``tests/cases/trim_map.sp`` (open pins).
   * - The sg13_hv model holds to L = 10 um.
     - minor
     - Longer devices are series stacks.
     - Netlists.
   * - The model needs curvature and the 16-code table.
     - minor
     - VBE carries the T ln(T/T0) term, fitted to a unit's VBE at -40, 27 and 125 C; the codes use
       the tap positions that ``spice/gen_units.py`` builds and the pins' binary weights.
     - Row ``model``; ``tests/cases/model_cases.py`` holds the model's taps to ``gen_units.py``.
   * - VBE at 125 C is 0.58 V, not 0.51 V; the core loop's feedback factor follows the selected
       tap and moves about 8% with the code.
     - minor
     - Headroom taken at 0.58 V; the core loop is judged at codes 0, 8 and 15.
     - ``stb_core`` (codes 0, 8 and 15); rows ``pm_core``, ``fz_core``, ``fnd_core``.
   * - Budgets that close as planned: supply current, CI time, area.
     - minor
     - Supply current is a row; CI time is stated in the README from the CI run; the drawn cells'
       sizes are in the README and the datasheet.
     - Row ``idd``; ``bash .ci/run``; ``make layout``.

Second review cases
-------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - The core OTA overpowers the limited pull-down and holds the npn-off state.
     - serious
     - Held for the plan: before the fix, every release from the zero-current state stalled
       (``vref`` 0.45 to 0.70 V, ``vx - va`` within 10 mV of zero; first full signoff run). The
       start-up now drives ``run``, the inverse of its pull-down enable, and while it is low the
       OTA's Miller node is tied to vdd, so the OTA cannot pull ``vgp`` up; both let go together.
       The OTA's ``vbn`` leg runs at 2.7 uA so that its bias is up when it is let go.
     - Rows ``startup_dead``, ``startup_dead_mc``, ``startup``, ``startup_mc``;
       ``make dead-start``; ``doc/notes/core-startup.md``.
   * - A sample stalled at the wrong level passes ``startup_mc`` on its own final value.
     - serious
     - Every start-up run checks the final ``vref`` (0.8325 to 0.9675 V), that the npn conduct
       (``vx - va`` at least 50 mV, Q1 above about 1.8 uA) and that the buffer balances within
       5 mV before it prints any figure.
     - ``benches/startup_check.ctl`` and ``benches/op_check.ctl`` in ``startup``,
       ``startup_slow``, ``startup_dead``; tests ``tests/cases/startup_check_*`` and
       ``tests/cases/op_check_*``.
   * - The 10 us ramp can start the core through Cc, hiding a dead start-up.
     - serious
     - Added a 10 ms ramp and a release from the zero-current state with the supply up.
     - Rows ``startup_slow``, ``startup_dead``, ``startup_dead_mc``.
   * - Phase margin passes without the nulling resistor.
     - serious
     - Zero and second pole over UGF are rows at every corner and temperature.
     - Rows ``fz_buffer``, ``fnd_buffer``, ``fz_core``, ``fnd_core``; fault ``rz_short``
       (caught by ``fz_buffer``).
   * - Trim span, step and code order are never checked.
     - serious
     - ``trim_steps`` simulates all 16 codes at 27 C at every corner.
     - Rows ``trim_step_max``, ``trim_monotonic``, ``trim_span_low``, ``trim_span_high``.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - The locked trim rows ran ``trim_tc`` at the corner's own temperature, which signoff
       refused because the deck trims at 27 C.
     - serious
     - The locked file now runs them at 27 C at each process corner and supply; copied byte
       for byte, the 'tool:' rows dropped, and ``make tc-corners``, which ran the same deck outside
       signoff, removed.
     - Rows ``tc``, ``vout_low``, ``vout_high`` at nine points (full signoff run, extracted core
       and OTA: 14.6 to 38.9 ppm/C).
   * - ``psrr`` at ss, 125 C read 6.9 dB from the zero-current state that ``ac`` solved for
       itself after a checked ``op``.
     - serious
     - Every AC sweep carries probes whose ac value is the dc level of ``vref``, ``vbg`` and
       ``vx - va`` at its own point, held to ``op_check.ctl`` (``benches/op_ac.ctl``); ``kick``
       judges its own transient; DC figures come from the point they are read at.
     - ``tests/cases/op_ac_moved.sp`` (must fail), ``tests/cases/op_ac_known.sp``; row ``psrr``
       (61.6 to 66.9 dB at nine points); ``doc/notes/bench-operating-point.md``.
   * - Transients stop on "Timestep too small" at an npn at -40 C, and operating points fail
       at -40 and 125 C.
     - serious
     - Partly fixed. A second AC sweep after ngspice's ramped fallback transient solved its
       point with every source at zero; each loop-gain sweep now starts from a reset circuit,
       and the stability benches fall back to a transient without the ramp, so every run of
       ``stb_buffer`` and ``stb_core`` gives a value. The 10 ms ramp still stops where Q1 and
       the bias npn turn on at 1.4 to 1.6 V of supply and -40 C (ss_cold, ff_hot); three
       recorded attempts did not clear it. Self-heating stays off in both views; the extracted
       core drops its shorted dummies.
     - ``doc/notes/npn-transient.md``, ``doc/notes/bench-operating-point.md``; rows
       ``pm_buffer``, ``pm_core`` (every run), ``startup_slow`` (pending); tests
       ``op_check_span``, ``op_check_span_low``.
   * - ``vref`` peaks at 2.2 to 2.9 V during power-up.
     - serious
     - Not fixed. Three recorded attempts bring the peak to 0.91 to 1.07 V but the start-up
       to 15.5 to 20.9 us, past the locked 20 us at ss_cold.
     - Rows ``startup_peak``, ``startup_peak_mc`` (pending); ``doc/notes/startup-overshoot.md``.
   * - The core loop's zero sits at 2.7 to 5.9 times the crossover.
     - serious
     - Not fixed. Measured from the output stage's transadmittance, the zero sits at 2.60 to
       5.50 times the crossover: the OTA's bias follows the trim code, and the core mirror's gm
       falls with temperature. Cc went from 8.7 to 11.4 pF for the margin. The recorded
       attempts (two bias filters; an Rz that tracks 1/gm2, its replica fed from the PTAT
       bias, from the core mirror or from both) were not kept.
     - Rows ``fz_core`` (pending), ``fnd_core`` and ``pm_core`` (met);
       ``doc/notes/core-loop-bias.md``.
   * - Benches read devices by instance name, which extraction renames, and computed fz and fnd
       from part values.
     - serious
     - The npn are judged by ``vx - va``; fz and fnd come from the output stage's
       transadmittance, which the loop-gain probe's two sweeps and a sweep into the bias line
       give in the whole circuit (``benches/ampfit.py``). The first fit, of the whole loaded
       amplifier, read the same right-half-plane zero with and without Rz.
     - ``tests/cases/ampfit_cases.py`` (zero above and below its pole, gm2 doubled, a bias
       gate driven by the loop, a right-half-plane zero, missing and garbled input);
       ``doc/notes/compensation-fit.md``; ``trim_tc`` and ``stb_core`` on the extracted cells.
   * - ``selft=0`` is lost in extraction.
     - serious
     - Self-heating stays off in both views: the extracted core that the rows simulate is
       Magic's extraction with ``selft=0`` put back (``make layout``). The kit's default lost 17
       runs to NaN in a full signoff run.
     - ``doc/notes/npn-transient.md``; whole-circuit rows on the extracted core.
   * - The model's textbook equations miss this core.
     - serious
     - ``model/bgr_ref.sv`` solves this core's loop by fixed-point steps at each temperature, with
       R2b on the gain string, the OTA's offset and the bias npn's base current on ``va``
       (``doc/notes/model.md``).
     - Row ``model`` at every corner (``benches/model.py``): 0.44, 0.50 and 0.64 mV at tt, ss_cold
       and ff_hot (``signoff sim`` of ``model``); ``tests/cases/model_cases.py``.
   * - A model compared at codes 0, 8 and 15 cannot see a swap of two low trim bits.
     - serious
     - The model is compared at codes 0, 1, 2, 4, 8 and 15 at 27 C and at the trimmed code from
       -40 to 125 C.
     - Row ``model``; ``[[fault]]`` ``trim_order`` (the pins reversed inside ``bgr_trim``), caught
       at 66 to 89 mV in the full signoff run.
   * - LU.b as the kit's deck tests it passes a long NMOS stack with one tie at its end.
     - serious
     - As the own LU.b check above.
     - ``make lub``; ``tests/cases/lub_run.sh``.
   * - Phase margin alone can miss a slip in the compensation.
     - serious
     - Planted faults on the buffer: Cc at a tenth, and Cc wired past Rz.
     - ``[[fault]]`` entries ``cc_slip`` (caught by ``pm_buffer``) and ``rz_short`` (caught by
       ``fz_buffer``, -9.4 to -10.3 at nine points); ``q2_open`` in ``signoff/bgr_core.toml``
       (lvs).

