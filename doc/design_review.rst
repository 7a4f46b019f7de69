Design review
=============

The plan was reviewed before any circuit existed, by reviewers who were given only the
specification and the plan. They worked concrete cases through it by hand and reported
only faults that they could show. A second reading of the plan added cases 4.1 and 4.2.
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
     - C1 and C2 are 89 um cap_cmim squares (11.9 pF), 13.4 pF on each pin with pad and
       board, and Lm is tuned to C0 plus 7 pF.
     - ``rneg`` prints ``load_pf`` (passive load without C0) at every corner.
   * - R2
     - The start-up current formula carried a factor n that a substrate bulk does not give.
     - major
     - I = UT ln(K) / RB with K = 22 and RB = 2.7 Mohm (rhigh, 104 um) for N = 8 mirror units.
     - ``rneg`` (``core_start_na``) and ``amplitude`` at every corner.
   * - R3
     - A single weak-inversion pseudo-resistor rectifies its swing and shifts the DC as much
       as the regulating term.
     - major
     - R1 is a linear rhigh resistor. The gate bias is a saturating servo pair, whose
       push and pull currents come from matched mirrors, so it holds the time that xi
       spends above xo at one half (see C2 below).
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
     - COUNT = 8192.
     - ``startup`` (model), not built yet and listed in ``signoff/pending``.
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
       edge to half envelope and puts the ready flag later in the envelope, so COUNT = 8192
       is expected to keep its margin. The estimate is not simulated, and the startup bench
       that will check it on the model is not built yet.
     - ``squarer`` at every corner with 30 mismatch samples at tt, rows
       ``squarer_hysteresis``, ``squarer_noise_margin``, ``squarer_single_edges`` and
       ``squarer_skew``.
   * - 4.2
     - With xi held, the regulator needs Cf above gB R1 Cc, which a 1 ms R1 Cc would make
       about 490 pF.
     - major
     - R1 Cc is 20 us (R1 12 Mohm of rhigh, Cc 1.7 pF) and Cf is 15 pF, 2.3 times
       gB R1 Cc. The product gB R1 Cc is set by R1 / RB, a ratio of two rhigh resistors,
       so it holds over corners.
     - ``reg_step`` steps the held gate by 5 mV and prints the ringing of ia.

Changes made while building the first circuits
----------------------------------------------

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
