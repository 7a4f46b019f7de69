Design review
=============

The plan was reviewed before any circuit existed, against the specification and the plan
alone. Concrete cases were worked through it by hand, and only faults that could be shown
were reported. A second reading of the plan added cases 4.1 and 4.2.
The findings below were merged and each was checked against the kit. No requirement
was eased. Where the first circuits changed the plan, the change is listed as well, with
the run that showed the need.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - The load budget counted C0 as load, so the crystal saw 5.7 pF instead of 7 pF and
       ran 34 ppm fast.
     - major
     - C1 and C2 were 89 um cap_cmim squares (11.9 pF), 13.4 pF on each pin with pad and
       board, and Lm is tuned to C0 plus 7 pF. Since S1, C1 is two and C2 four 54 um units, at
       the same 7 pF load.
     - ``rneg`` prints ``load_pf`` (passive load without C0) at every corner.
   * - R2
     - The start-up current formula carried a factor n that a substrate bulk does not give.
     - major
     - I = UT ln(K) / RB with K = 22 and RB = 2.7 Mohm (rhigh, 104 um) for N = 8 mirror units.
       Since S7, K = 8 and RB is 1.07 Mohm of rppd at tt (C5 below).
     - ``rneg`` (``core_start_na``) and ``amplitude`` at every corner.
   * - R3
     - A single weak-inversion pseudo-resistor rectifies its swing and shifts the DC as much
       as the regulating term.
     - major
     - R1 is a linear rhigh resistor. The gate bias is a saturating servo pair, whose
       push and pull currents come from matched mirrors, so it holds the time that xi
       spends above xo at one half (see C2 below). Since S2 both currents come from the
       splitter's vbs.
     - ``amplitude`` prints the DC shift of MA's gate and of xo against xi. ``steady``
       prints the duty cycle.
   * - R4
     - The auxiliary amplifier's phase margin was checked at the start-up current only.
     - major
     - The aux amp is biased from a replica unit PR, so its gm follows the core current.
     - ``aux_loop`` sweeps 30 to 600 nA of core current and prints the worst margin.
   * - R5
     - COUNT was sized at the fastest corner while the half-envelope condition binds at the
       slowest.
     - major
     - COUNT = 8192. On the model, ready comes 0.46 to 0.62 s after a 10 uV disturbance,
       with the envelope at 99% of its settled value at every corner, so COUNT was kept.
     - ``startup`` (model) at every corner: ``ready_s``, ``ready_envelope_pct`` and
       ``first_toggle_gate_mv``.
   * - R6
     - The steady bench preset the arm and the filter but not the gate bias.
     - major
     - ``steady`` presets every node from the state that its own driven search settled to,
       the arm's capacitor included.
     - ``steady`` prints the drift of xi, ia and the envelope over its window.
   * - R7
     - A 1 Gohm resistor as IREF gave under 1 nA.
     - major
     - IREF is a 20 nA source with 1 Gohm and 0.5 pF across it.
     - Every bench. ``rneg`` prints the splitter's cascode voltages at its operating point.
   * - R8
     - The powerup row could pass with the regulator stuck at zero current.
     - major
     - Both runs are transients with uic, one from zero, one preset at the operating point.
       No figure is printed when the preset run carries less than a tenth of N UT ln(K)/RB.
     - ``powerup`` at every corner, and the planted fault ``no_start_current``.
   * - R9
     - The CPU budget left out the searches inside the command benches.
     - minor
     - Searches are seeded from the previous step's settled state.
     - CPU seconds of each bench are recorded in ``doc/cpu.rst`` from the whole run.
   * - 4.1
     - Comparator noise can clock the ready counter before the crystal has started, since a
       10 mV offset can wipe out a 1 mV hysteresis.
     - major
     - The squarer's hysteresis comes from cross-coupled loads beside its diode loads, at a
       current ratio of 2, which gives 14 to 22 mV of xi - xo at the three corners. It is
       held at 5 mV or more each way after mismatch and at six times or more the input
       noise from .noise. With xi and xo swinging about equally, first edges are estimated to
       come near 10 mV of gate amplitude instead of 1 mV. That shortens the time from first
       edge to half envelope and puts the ready flag later in the envelope. On the model
       clk_sq first toggles at 7.4 mV pp of gate amplitude at fast_hot, 14.8 at tt and 25.2
       at slow_cold, and ready still comes at 99% of the settled envelope.
     - ``squarer`` at every corner with 30 mismatch samples at tt, rows
       ``squarer_hysteresis``, ``squarer_noise_margin``, ``squarer_single_edges`` and
       ``squarer_skew``. ``startup`` prints ``first_toggle_gate_mv``.
   * - 4.2
     - With xi held, the regulator needs Cf above gB R1 Cc, which a 1 ms R1 Cc would make
       about 490 pF.
     - major
     - R1 Cc is 20 us (R1 12 Mohm of rhigh, Cc 1.7 pF) and Cf was 15 pF, 2.3 times
       gB R1 Cc. The product gB R1 Cc was set by R1 / RB, a ratio of two rhigh resistors.
       Since RB became rppd (S7), that ratio follows the two materials' spreads, and Cf is
       30 pF (``doc/failures.rst``, "Coupling to MA lost at fast_hot when R1 was halved").
     - ``reg_step`` steps the held gate by 5 mV and prints the ringing of ia.

Changes to the plan made while building the circuits
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Change
     - Case
     - What was done
   * - C1
     - N = 4 made the regulator's branch current, and with it gB and Cf, twice as large.
     - N = 8 mirror units, RB = 2.2 Mohm. The start-up core current is unchanged. RB later became
       2.7 Mohm with 1 um by 8 um units in MA and MB (see ``doc/failures.rst``).
   * - C2
     - An anti-series NMOS pair with a fixed gate conducts in proportion to the lower
       terminal's exponential. xo carries a large second harmonic, so the pair shifted xo
       70 mV above xi and the comparator's input spent 37% of the time above zero
       (``amplitude`` at tt).
     - The gate bias is a PMOS pair that steers 2I/5 into xi while xi sits below xo,
       against a constant sink of I/5. The DC settles where the two currents balance,
       which is where xi - xo spends half the time above zero.
   * - C3
     - R1 of 30 Mohm of rhigh has about 1 pF to substrate. Against Cc of 0.7 pF, MA saw 58%
       of the gate swing, and the core current fell only from 311 to 243 nA at the steady
       amplitude (``amplitude`` at tt).
     - R1 is 12 Mohm and Cc 1.7 pF.
   * - C4
     - The first squarer switched an extra diode load in with clk_sq. The switches' gate
       charge kicked pa the wrong way on every output edge, so clk_sq crossed mid-supply
       three times on each slow edge (``squarer`` at tt).
     - The hysteresis is static, from cross-coupled loads, and the bench counts the
       crossings of each ramp (``squarer_single_edges``).
   * - C5
     - The plan set K about 22. With the stacked short units of S7 and RB lengthened to keep
       the start-up current (386.6 against 387.4 nA at slow_cold in ``rneg``), K = 22 gave
       444.5 mV pp at fast_hot, MA's drain at 3.83 UT and xi down to 58 mV (``amplitude`` at
       fast_hot on the schematic of a patched copy of commit b7299d5, not kept).
     - K = 8, with MA at the centre of a 3 by 3 array, regulates earlier in the swing: the same
       run with K = 8 gave 355.4 mV pp, MA's drain at 4.61 UT and xi down to 122 mV. The
       rows ``regulator_headroom`` and ``gate_minimum`` hold it.

Review of the first circuit
---------------------------

The first circuit was reviewed from a CI run on a clean clone, the steady waveforms at the
three corners, a reading of every leaf and bench, and runs of amplitude, rneg, powerup and
steady at corners outside CI. Each finding below has a test or run, and no requirement was
eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - S1
     - M1 left saturation every cycle. xo sat below 100 mV for 27% of the period at tt and
       at 0 V for a third of it at fast_hot, where clipping set the amplitude.
     - major
     - M1 is six 0.3 um by 0.13 um gates in series, whose halo threshold lifts the gate's
       DC level by about 0.2 V (``amplitude`` at tt, 0.20 V before and 0.42 V after), and C2
       is twice C1 at the same 7 pF load
       (``doc/failures.rst``, "Drain clipped").
     - ``amplitude`` prints ``xo_min_mv`` under the row ``drain_minimum`` (at least 100 mV)
       at every corner.
   * - S2
     - The gate-bias servo's tail followed the core current, so its transconductance, and
       its loss across the crystal, grew with the start-up current.
     - major
     - The servo's units take their gates from vbs, a diode in the splitter at a fixed
       2 nA from IREF, so the tail is 2 nA and the sink 1 nA at every core current.
     - ``rneg`` prints ``servo_gm_ns``, measured on a copy of the amplifier with its pins
       held, and ``rneg`` holds its row at every corner.
   * - S3
     - The servo's sink diode ran at 2.8 UT, and xi reached 0 V at fast_hot with the sink's
       output in triode.
     - major
     - MND runs at 10 nA as a 0.5 um by 40 um device, and ten such units in series sink
       1 nA from xi. M1's higher gate level keeps xi's minimum up.
     - ``steady`` prints ``xi_min_ut`` and ``sink_diode_ut`` under the rows
       ``gate_minimum`` and ``sink_diode`` (each at least 4 UT) at every corner.
   * - S4
     - The servo loop had no stability figure.
     - major
     - Its sense input (MSA's gate) is now a port of pierce_amp, tied to xo in
       algtick_core, so the loop can be broken there.
     - ``servo_loop`` breaks it by Tian's method over 60 to 1000 nA of core current and
       prints the worst margin under the row ``servo_phase_margin`` (at least 45 degrees)
       and the crossover against 32.768 kHz.
   * - S5
     - ``reg_step`` divided the smaller excursion by the larger, so a growing ring read as
       damped.
     - major
     - The post script ``benches/reg_step_post.py`` takes the next peak of opposite sign
       over the first, in time order.
     - ``tests/test_reg_step_post.py`` with decaying and growing rings, steps both ways and
       garbled files.
   * - S6
     - No circuit fault was caught.
     - minor
     - Three circuit faults are planted, each a patch to the schematic or the layout script of a
       drawn block: the regulator's filter capacitor at half size (``filter_capacitor_half``),
       the mirror row drawn with seven PO units (``mirror_seven_units``), and RB drawn 1.5
       times too long (``regulator_resistor_long``), which moves the model's start-up.
       ``no_start_current`` stays as a listed miss.
     - ``filter_capacitor_half`` must fail ``regulator_ringing`` (``reg_step``),
       ``mirror_seven_units`` must fail ``core_mirror_ratio``, and
       ``regulator_resistor_long`` must fail ``envelope_ripple`` (``startup``); all are
       ``[[fault]]`` entries that CI runs.
   * - S7
     - MA's drain fell to 1.5 UT while regulating, and the 1 nA start-up sink was 10% of the
       regulated branch current.
     - major
     - MA and the MB units are stacks of two 0.5 um by 0.13 um gates, whose threshold keeps
       MA's drain at 4.6 UT at fast_hot (``amplitude`` on the extracted blocks). The start-up sink is 0.5 nA, twenty units
       in series.
     - ``amplitude`` prints ``ia_min_mv`` and ``ma_drain_min_ut`` under the row
       ``regulator_headroom`` (at least 4 UT) at every corner.
   * - S8
     - ``steady`` stopped with "timestep too small" at the first clk edge after ready at slow
       transistors, 1.3 V, 0 C with fast passives.
     - major
     - The squarer's output keeper slowed clk_sq's edges to 3 ns and, with the preset arm,
       stopped the solver; it is gone. The clock load flip-flop, which the operating point
       had left with Q = 1 and D = 0, is now reset with clk_ready (``doc/failures.rst``,
       "Whole-circuit bench stopped at the clock gate"). The rerun with looser options is
       gone from ``benches/spice.py``.
     - ``steady`` at the six crossings of ``make crossings``, every one with 16 clock
       cycles, recorded in ``doc/crossings.rst``.
   * - S9
     - The datasheet's start-up table gave the model's gate amplitude at the squarer's first
       toggle as the circuit's.
     - minor
     - The row is withdrawn from the table and its generator; ``doc/model.rst`` keeps it as
       a model figure.
     - ``tests/test_datasheet.py``
