Design failures
===============

Each entry names the run that showed the failure. Runs before the layout of core_mirror and
aux_amp (doc/layout.rst) are on the schematic.

Gate bias rectified by the drain's harmonics
   The first gate-bias element was an anti-series NMOS pair with its gates at a fixed
   replica voltage. Its conduction follows the lower terminal exponentially, and xo carries
   a large second harmonic from M1's current pulses. At the steady amplitude xo sat 70 mV
   above xi and xi - xo was positive 37% of each period, outside the duty limit.
   Fixed by the steering servo described in the design review (C2).
   Run: ``amplitude`` at tt, waveforms of its driven steps.

Servo mirror starved of drain voltage
   The first servo was a five-transistor OTA with an NMOS mirror of 1/4 um. At 1 nA the
   kit's low-threshold NMOS diode sits at a few tens of millivolts, below 4 UT, so the
   mirror's gain was 2.3 and the balance point moved to 30% duty. The wide NMOS pair that
   followed lifted the tail above xi and starved the pulling device in the same way.
   Fixed by a PMOS steering pair and a sink from a short NMOS diode, which sits at 0.18 to
   0.36 V at 1 nA. The short pair later lost the servo in mismatch and became 2 um by 32 um
   (see below). That diode sits at 0.16 V at fast_hot for the 38 nA of I/5 at the steady
   core current of 191 nA, about 5 UT, but falls to 3 UT at 10 nA.
   Run: DC sweep of the servo current against xo - xi at tt, slow_cold and fast_hot, and a
   scratch diode deck (not kept in the project) at the three corners.

Coupling to MA lost in R1's substrate capacitance
   R1 of 30 Mohm of rhigh loads MA's gate with about 0.5 pF. With Cc at 0.7 pF, MA saw 58%
   of the gate swing and the regulator cut the core current by only 22% at the steady
   amplitude. Fixed by R1 = 12 Mohm and Cc = 1.7 pF, which keep R1 Cc at 20 us.
   Run: ``amplitude`` at tt.

Regulator ringing with the gate held
   With R1 = 30 Mohm the 5 mV gate step rang at 57% of its first peak; with R1 = 12 Mohm
   and Cc = 1.7 pF it rings at 36%.
   Run: ``reg_step`` at tt.

Time step too small at the reference node
   Driven transients stopped with a time step too small, reported at node iref, at the
   squarer's switching instants. The same deck with the squarer replaced by a tie runs
   through. ``benches/spice.py`` then reran such a deck once with looser options. The
   squarer has since been rebuilt with static hysteresis, and the CI run on a clean clone of
   6e5ff28 needed no such rerun. The rerun was removed when no ``steady`` run at the
   crossing corners needed it either (see the clock gate entry below).
   Run: ``amplitude`` at slow_cold, step ``drive0_4``.

Regulator branch in triode at fast_hot
   MA's gate and drain share ia, which sat at 89 mV at rest at fast_hot with 2 um by 1 um
   units. Regulation lowers it by n UT ln I0(x), to about 20 mV, where MA is in triode and the
   regulation law fails. The steady gate amplitude was 651 mV, and 519 mV after the gate-bias
   servo was reworked, above the 500 mV limit.
   Run: ``amplitude`` at fast_hot.

   The first attempt made MA and the 22 MB units 1 um by 8 um, which lifted ia by about
   75 mV and gave 427 mV at fast_hot. MA then carried the start-up current in moderate
   inversion, the start-up core current at fast_hot rose from 521 to 564 nA, and rneg there
   fell from 419 to 315 kohm, below its 350 kohm limit.
   Run: ``rneg`` and ``amplitude`` at fast_hot.

   The second attempt kept the 1 um by 8 um units and lengthened RB from 93 to 104 um
   (2.7 Mohm), which returns the start-up core current to 499 nA at fast_hot. The gate
   amplitude is 411, 310 and 256 mV at fast_hot, tt and slow_cold, rneg at fast_hot is
   405 kohm, and ia stays about 46 mV above ground while regulating. That is about 1.5 UT,
   out of deep triode but not clear of it. A smaller W/L would push the start-up into
   moderate inversion again, so more margin would need a level shift between MA's drain and
   its gate bias.
   Run: ``rneg``, ``reg_step`` and ``amplitude`` at every corner, then ``growth``, ``steady``
   and ``powerup`` at tt.

Lost vectors in the aux loop bench
   Vectors assigned in one analysis's plot were no longer visible after the next analysis.
   Results are now kept in the const plot, and an op runs before each setting of the bench
   sink.
   Run: ``aux_loop`` at tt.

Squarer bias 25% high from drain-induced barrier lowering
   The splitter's isq copy read 26.3 nA, because weak-inversion current in sg13_lv NMOS rises
   about 25% from 0.15 to 0.75 V of drain voltage. A cascode that holds the copy at the
   diode's drain voltage gives 20.7 to 21.9 nA.
   Run: splitter check deck at tt, slow_cold and fast_hot.

Aux amp margin at a 1:1 load
   Matching the aux amp's NMOS load 1:1 cut the phase margin to 63 degrees and raised the
   PO drop at slow_cold to 293 mV. The 2:1 load gives 74 degrees and 273 mV.
   Run: ``aux_loop`` at tt and slow_cold.

Driven search slowed by the drive's own DC offset
   A sine current that starts at full amplitude puts I / (w C), about 0.4 V at tt, of DC
   across the pins. The gate-bias servo then spent over a hundred periods removing it, and
   the search ran out of runs before the slow nodes settled. Each search step now starts
   with the pins preset to the swing that the drive will hold at its zero crossing.
   Run: ``steady`` at tt, steps ``drive0_0`` to ``drive0_7``.

Start-up current not needed at any corner
   With the start-up sink cut (the planted fault ``no_start_current``), the regulator still
   started from leakage after a supply ramp from zero at every corner, to the same
   core current as the preset run. The fault is not caught by ``powerup`` and stays listed
   as a miss. The sink stays in the design, because the leakage that starts the loop is not
   a designed quantity.
   Run: ``powerup`` at tt and slow_cold on a patched copy, and ``signoff run --only faults``
   at all three corners. The reworked core, with stacked short gates in the regulator and a
   0.5 nA sink, also started from leakage at the three corners on a patched copy (``powerup``,
   381, 496 and 629 nA against 387, 502 and 635 nA with the sink).

Runt pulses from a clock-switched hysteresis
   The first squarer moved an extra diode load from one side to the other with clk_sq and
   its inverse. On each output edge the switches' gate charge pushed pa the wrong way, and
   clk_sq crossed mid-supply three times on a slow ramp, each time to the full rail. The
   counter would have taken every runt as a clock edge. The hysteresis now comes from
   cross-coupled loads, which are static, and the bench counts the crossings of each ramp.
   Run: ``squarer`` at tt, slow triangle of 120 mV pp over 2 ms.

Squarer hysteresis lost at fast_hot
   The cross-coupled loads first had a width ratio of 0.64 um to 0.4 um at 24 um length. At
   fast_hot the hysteresis fell from 11 mV to 3.6 mV. Two causes were found. The narrow-width
   shift made the current ratio 1.37 in place of 1.6, and pa sat at 0.12 V, so the latch's
   low side stayed in triode up to the trip. The loads are now 48 um long, with every finger
   0.4 um wide and a ratio of 2, which gives 14.2 mV at fast_hot and 21.8 mV at tt.
   Run: ``squarer`` at tt, fast_hot and slow_cold, and a scratch width deck (not kept in the
   project) at fast_hot.

Squarer noise taken at a latched point
   The .noise analysis was first run at the operating point that Newton found with xi equal
   to xo. In 10 of 30 mismatch samples that point was one of the two latched states, and the
   bench stopped. A DC-only servo now moves the input until pa equals pb, the latch's balance,
   and its 1e-7 Hz low-pass leaves the loop open at every noise frequency.
   Run: ``squarer`` at tt, 30 mismatch samples.

Gate-bias servo lost in mismatch
   The servo's sink mirror (MND, MNS) was a 0.15 um by 0.13 um pair. In 4 of 10 mismatch
   samples of ``steady`` at tt the sink outweighed the 2I/5 tail, xi sat 0.67 V below xo, and
   the squarer never toggled. In another sample xi spent 60% of the time above xo and the duty
   cycle was 65%. The sink over the tail is the fraction of time that xi spends below xo, so
   the pair is now 2 um by 32 um. A scratch DC deck (not kept in the project) over 30 seeds
   gives that ratio 0.503 with 1.2% sigma (3.6% with a 0.5 um by 8 um pair). ``steady`` now gives 49.3% to 56.2% over its
   10 samples.
   Run: ``signoff run --only faults`` (its clean baseline, steady at tt with 10 samples), then
   ``steady`` at tt with 10 samples after each change.

Repeated time stamps in a waveform file
   One mismatch sample of ``steady`` stopped with "time is not strictly increasing". Two
   solver points closer than wrdata's printed precision shared one time stamp. The reader now
   keeps the later of two rows with the same time, and time that runs backwards still fails.
   Run: ``steady`` at tt, sample 3.

Via stacks left empty by a string parameter
   The first core_mirror script gave every PCell parameter as a string. The kit's via_stack
   compares its cut counts with integers, so each via PCell stopped with a TypeError inside
   KLayout. KLayout printed the traceback, exited with 0 and wrote a GDS in which every via
   stack was empty. Cut counts are now given as integers, and ``make layout`` fails on any
   error in KLayout's log and removes the GDS.
   Run: ``klayout -zz -r layout/core_mirror.py`` on the first draft.

Metal below the minimum area at contacts and via stacks
   DRC of core_mirror found 15 pieces of Metal1 under the 0.09 um2 of M1.d and 5 of Metal2
   under the 0.144 um2 of M2.d. The kit's via_stack draws about 0.29 um by 0.2 um of metal
   on each level, so every gate contact and the Metal2 of each Metal3 link to a cascode's
   source fell short, and so did the 0.3 um square port stubs of ia and iaux. Each gate
   contact now carries a 0.3 um by 0.32 um pad of Metal1, each link 0.3 um by 0.5 um of
   Metal2, and the stubs are 0.6 um long. aux_amp was drawn with the same primitives and was
   clean at its first run. LVS matched at the first run of both blocks.
   Run: ``signoff run signoff/core_mirror.toml --only drc,lvs``.

Secant search of the mirror ratio bench
   The first ``core_mirror_ratio`` deck counted its search steps in a vector made after an
   operating point, which the next ``op`` hid, and once vx had converged it divided by a
   slope of zero. The search now runs a fixed number of steps from vectors in the constants
   plot, stops when vx is within 1 uV of the set point, and updates its slope only after vcas
   moved by more than 1 uV.
   Run: ``signoff sim signoff/core_mirror.toml core_mirror_ratio --corner tt --schematic``.

Drain clipped by a gate bias at M1's own threshold
   With one 4 um by 0.13 um M1 and equal load capacitors, xi and xo shared one DC level near
   0.2 V, and the drain swung as far as the gate. At the steady amplitude xo sat below 100 mV
   for 27% of each period at tt and at 0 V for a third of it at fast_hot, where the clipping,
   not the regulator, set 420 mV pp. Longer channels do not help on this kit, because the
   halo implant gives short gates the highest threshold: a 4 um by 1 um device needs 0.14 V
   at 80 nA where a 4 um by 0.13 um one needs 0.27 V. M1 is now six 0.3 um by 0.13 um gates in
   series, which need 0.49 V for the 500 nA peak at fast_hot, and C2 is twice C1 at the same
   7 pF load, so the drain swings about half as far as the gate.
   Run: ``amplitude`` at the three corners before and after, and DC sweeps of single devices
   and stacks at the three corners (scratch decks, not kept in the project).

Regulator without hold at fast_hot
   With MA and the MB units of 1 um by 8 um, the lv NMOS carries 1.5 nA at almost 0 V of gate
   at fast_hot. A driven gate amplitude of 220 mV cut the regulated current only to 38% of
   its start, and the steady amplitude there was 612 mV pp. A source follower that put MA's
   drain one Vgs above the gates was tried first and dropped. Its output at 7 Mohm carried
   the gate swing into the MB gates, and at fast_hot its own sink fell into triode, so MA's
   drain came down with the gates anyway. Every unit is now two 0.5 um by 0.13 um gates in
   series, which need 0.13 V at 1.5 nA at fast_hot and match to 10 mV. Stacks of four and
   eight such gates matched better but made Newton fail at slow_cold.
   Run: a driven-gate scratch deck (not kept in the project) at fast_hot and tt, ``amplitude``
   at fast_hot, ``rneg`` at slow_cold.

Steady amplitude spread with rhigh for RB
   The start-up current is UT ln(K) / RB. With RB of rhigh (25% process spread, -2300 ppm/K)
   it ran from 280 nA at slow_cold to 750 nA at fast_hot, and the gate amplitude from 224 to
   378 mV pp. RB is now rppd (10% spread, +170 ppm/K), 0.97 to 1.17 Mohm over the corners, which gives
   387 to 635 nA.
   Run: ``rneg`` and ``amplitude`` at the three corners; RB and the currents as
   ``powerup`` and ``rneg`` print them in the CI run on a clean clone of ea83c69.

Regulated amplitude too high at fast_hot with K = 22
   With the stacked short units and RB lengthened from 52 to 77.3 um to keep the start-up
   current, the plan's K = 22 let the gate swing to 444.5 mV pp at fast_hot before the
   regulator cut the core current. MA's drain fell to 3.83 UT, under regulator_headroom, and
   xi to 58 mV, about 2 UT. K = 8 cuts the current earlier in the swing: 355.4 mV pp, 4.61 UT
   and 122 mV in the same run.
   Run: ``signoff sim signoff/algtick.toml amplitude --corner fast_hot --schematic`` on a
   copy of commit b7299d5 with K = 22 and on the commit itself (the patched copy is not kept).

Coupling to MA lost at fast_hot when R1 was halved
   Halving R1 to 6 Mohm to damp the regulator put the corner of R1 Cc near 32 kHz. With rhigh
   at its low corner and hot, MA saw 77% of the gate swing at fast_hot against 92% at
   slow_cold, which widened the amplitude spread. R1 is back at 12 Mohm and Cf doubled to
   30 pF, which keeps the ringing under 50% and MA's share at 85% or more.
   Run: ``amplitude`` at the three corners, ``reg_step``.

Newton lost the operating point at slow_cold
   After the stacked gates came in, ``op`` fell back to a transient operating point, which
   stops after 10 us in a state that is no solution, in up to half of the runs at slow_cold
   and some at tt. The failure moved with changes of 0.01 K. Two causes were found by
   counting fallbacks over ten such runs. The squarer's keeper made its output stage a second
   latch, and with it in place the servo bench fell back in 9 of 36 operating points; without
   it, in none. The keeper is gone, and the squarer's rows still hold. The rest came from the
   stacks' inner nodes, which float while the devices are off. The operating-point decks and
   the driven runs now add 10 pS from every node to ground (rshunt), about 0.5% of the
   smallest bias current. The whole-circuit decks with the crystal's motional arm must not,
   because the arm's inner nodes swing by hundreds of volts and the shunts there drained the
   resonator in a few periods.
   Run: ``rneg`` and ``servo_loop`` at tt and slow_cold, ten runs each with the temperature
   moved by 0.013 K, and ``steady`` at tt.

Search stepping past the regulator's cut-off
   At slow_cold the steady point lies close to the drive at which the regulator cuts the core
   current off, and a driven run past it collapses: xo leaves the servo's reach and the run
   never settles. The search's second point stepped 8% up from its seed and fell there. The
   second point now steps 4% toward the root from the first, and every secant step is held
   within a factor of 1.12.
   Run: ``amplitude`` at slow_cold.

Tie strips of the sink row too close for their pSD
   The first pierce_amp script drew the ptap1 ring of the sink row as two columns and two rows
   0.3 um apart. Each ptap1 draws pSD 0.03 um beyond its diffusion, so the pSD gaps were
   0.24 um, under the 0.31 um of pSD.b, at four corners. The rows now stop 0.5 um short of the
   columns and are joined to them in Metal1.
   Run: ``signoff run signoff/pierce_amp.toml --only drc`` on the first draft.

Current-source row tied at one end only
   The same run found eight LU.a violations in the current-source row. Its 20 um channels had
   an ntap1 strip only beside their sources, which left the far end of each unit 21.7 um from
   the tie, beyond the 20 um of LU.a. A second strip beyond the drain tracks, joined to the
   first in Metal3 under the row, brings every P+ within 12 um of a tie.
   Run: ``signoff run signoff/pierce_amp.toml --only drc`` on the first draft.

Pins coupled across the capacitor array
   With the capacitor columns 4 um apart and the xo link 3 um above the array, the extraction
   gave 7.1 fF between xi and xo, about 5 fF across the two column gaps between the C1 plates
   and the C2 plates and 2 fF from the link over the C1 column. Both distances are now 8 um,
   and the extraction gives 0.02 fF. The cell grew by 2,900 um2.
   Run: ``signoff run signoff/pierce_amp.toml --only lvs,pex`` at each spacing.

Amplifier bench settled with M1 off
   The first ``pierce_amp_rneg`` deck drove xo from an ideal 380 nA source with 100 Mohm. Its
   operating point had xo at 5.0 V, above the rail, with MSA's gate far above its source, tail
   at 23 mV, xi at 2 mV and M1 off, and rneg read -74 kohm at tt. The mirror's output can never
   pull xo above vdd, so the deck now takes its current from a long PMOS copy of the mirror, and
   it fails when M1 carries less than 340 nA.
   Run: ``signoff sim signoff/pierce_amp.toml pierce_amp_rneg --corner tt,slow_cold,fast_hot --schematic``.

CF over the largest MIM device
   CF as one cmim of 141 um square is 19,881 um2, and MIM.g of the kit's deck allows
   5625 um2 for one MIM device. CF is drawn as four plates of 70.5 um in parallel, which LVS
   merges into the schematic's one device, and the script refuses a split whose plates exceed
   MIM.g.
   Run: the kit's KLayout decks on a trial GDS with one 141 um cmim (not kept in the project).

Top plates of CF closer than TM1.b
   The four plates of CF were first placed 1.2 um apart, where their Metal5 enclosures meet,
   on the 0.47 um inset of the top plate that CC has. The cmim PCell centres its field of
   cuts, and at 70.5 um the inset is 0.03 um, so the top plates were 1.14 um apart, under the
   1.64 um of TM1.b, along every gap and across the middle corner. The script now reads the
   top plate from the PCell, spaces the plates for 1.7 um between top plates, and joins the
   bottom plates with one Metal5 rectangle.
   Run: ``signoff run signoff/regulator.toml --only drc,lvs,pex``.

Wire loads left in the regulator's schematic
   LVS refused the schematic because it held ideal elements, the three cap_cpara wire loads
   CW1 to CW3. They are removed from ``xschem/regulator.dev`` now that the extraction gives
   the wiring.
   Run: ``signoff run signoff/regulator.toml --only drc,lvs,pex``.

KLayout transformations built from numbers
   R1 was first turned with ``DTrans(DTrans.R180, False, x, y)``, and ``make layout`` stopped
   with a TypeError in DTrans, because DTrans.R180 is a transformation, not a rotation code.
   It is now ``DTrans(DTrans.R180, DVector(x, y))``. In a trial GDS a via stack placed with
   two integer coordinates landed mirrored at the origin, because ``DTrans`` reads two
   integers as rotation and mirror. ``place`` in ``layout/draw.py`` now converts its
   coordinates to floats, which leaves core_mirror and aux_amp unchanged.
   Run: ``make layout`` on the first draft of ``layout/regulator.py``, and a trial GDS (not
   kept in the project).

Start-up bench on a transient operating point
   At slow_cold the first run of ``regulator_start`` gave 0.50 nA. Gmin stepping and source
   stepping had both failed, and ngspice had fallen back to a transient operating point that
   was no DC solution, with PB carrying only the 0.5 nA start-up sink, ia at -1 mV and PA's
   current at -24 nA. The first check, 2 ms of transient from that point, did not move the
   current, because 0.5 nA charges CF by only 17 mV per ms. The configuration now sets
   rshunt = 1e11, as algtick's does, and source stepping then converges to 48.3 nA. The bench
   also fails when ia or xi moves by more than 1 mV in the transient, which the failed point
   does by 0.47 V.
   Run: ``signoff sim signoff/regulator.toml regulator_start --corner tt,slow_cold,fast_hot``.

Driven search swinging at slow transistors, 1.3 V, 0 C with slow passives
   At this crossing, and at ss_1v3_cold_bcs in the search of ``steady``, the driven search
   never settled: from run to run xo's DC swung by 90 mV
   with a period of four runs, and the negative resistance by up to 20 kohm. One driven run
   of 280 periods from the same state settled to a fixed xo, so the swing came from the
   search. It extrapolated xo's DC on its own, and each jump fought the servo, which moves
   xo through xi. Only xi, ia and MA's gate are extrapolated now.
   Run: ``amplitude`` at ss_1v3_cold_wcs of ``crossings/crossings.toml`` (``make crossings``),
   and a 280-period driven run of its last step.

Whole-circuit bench stopped at the clock gate
   ``steady`` on the first circuit stopped with a time step too small at ss_1v3_cold_bcs, on
   the first rising edge of clk after ready, and its rerun with looser options stopped 10 ns
   later. The whole-circuit deck of that run (commit eaced0d) was run to 220 us, past the
   release of ready and two clk edges, with one change at a time.

   .. list-table::
      :header-rows: 1

      * - Change
        - Result
      * - none
        - stops at 168.547 us, on the first rising edge of clk
      * - clock load reset with clk_ready
        - runs through
      * - clock load preset to Q = 0 by ``.ic``, not reset
        - stops at 152.769 us, as ready rises
      * - output keeper of the squarer (MP23, MN24) removed
        - runs through
      * - keeper removed, clock load preset to Q = 0
        - runs through
      * - motional arm replaced by the search's drive current
        - runs through

   The solver broke down in the preset arm, whose capacitor holds 819 V at that corner. The
   stops named the arm's branch current, xi and xo, and in the last femtosecond steps the
   supply current swung by hundreds of milliamperes. Without the keeper the deck passed both
   events from either start state of the load. The keeper fought the 0.15 um by 1 um stage
   that drives u, so clk_sq took 3.0 to 3.2 ns from 10% to 90%, against 0.85 to 0.95 ns
   without it. The state in which the clock load started only moved the stop from one event
   to another. The operating point had left the load with Q = 1 and D = 0, a state that a load
   reset with the rest of the logic never has.

   The rework of the core removed the keeper. The clock load in ``steady`` and ``growth`` is
   now reset by the same pulse and kit inverter as clk_ready. No ``steady`` run at the six
   crossing corners or the three corners of the configuration needed a rerun, so the rerun was
   removed from ``benches/spice.py``.
   Run: ``steady`` at ss_1v3_cold_bcs on commit eaced0d, and its whole-circuit deck with each
   change above.

Clock-ready released after half its count on the model
   The first start-up run on the model set ready 4123 cycles after the squarer's first
   toggle, not 8192. The threshold bridge in front of clk_ready in Icarus had a band from
   0.45 to 0.65 V that it reports as unknown. The model's comparator takes about a
   microsecond to cross mid-supply, so most of its rising edges were sampled inside the band
   and reached the counter as 0 to X and X to 1, which Verilog counts as two rising edges.
   ``steady`` (COUNT = 8) uses the same bridge, but no figure of it counts the edges before
   ready, so it could not show a double count. How often it happened there was not measured.
   The bridge now has one threshold at half the supply, and the same run set ready 8222 cycles
   after the first toggle. In the CI run of 8eeaf36, which has the new bridge, steady's figures
   at tt differ from the run of ea83c69 in the fourth digit (supply 0.2365 against 0.2367 uA).
   Run: ``benches/startup.py``'s deck at tt with parameters typed in before the fit existed
   (scratch run, not kept).

Co-simulation slower than the model
   d_cosim hands every accepted time step to Icarus's thread and waits for it. With the two
   threads on different cores, 0.05 s of the model took 12.4 s, against 2.8 s with ngspice
   held on one core. ``spice.run`` now holds the start-up run on the processor that its
   bench runs on.
   Run: the same deck cut to 0.05 s, with and without ``taskset``.

Model's amplitude 12% high at fast_hot
   The first fit of the regulator anchored unit_current at zero amplitude. The fitted slope is
   an effective one (2.0 to 3.6), so the model's ia then fell with the current far faster than
   the transistors' did, to a few UT at the steady amplitude at fast_hot, and the model's MA
   left saturation. The model's amplitude came out 12.3% above the transistors'. unit_current
   is now taken at the steady step of the driven curve, where MA's drain voltage matters, and
   the difference is 1.8% at fast_hot.
   Run: ``model`` at fast_hot, ``signoff sim`` on the working tree before commit a2a702b.

Model's squarer inverted
   The model's squarer was written with clk_sq high while xi sits below xo. The fit's ramp
   showed the transistors' clk_sq rising as xi rises above xo (``squarer_rises_with_xi`` = 1),
   so the two clocks were half a period apart. The model now follows the transistors, and the fit
   fails if the transistors' polarity ever changes.
   Run: ``model`` at tt, ``signoff sim`` on the working tree before commit a2a702b.

Clock-ready never ran from a folder with capital letters
   ``steady`` and ``startup`` gave the path of clk_ready's Icarus build to d_cosim as an
   absolute path. ngspice lower-cases sim_args, so from a clone under ``/tmp/CI_Run/Algtick``
   the build was not found, the co-simulation ran with no logic, ready never rose, and both
   benches failed at every corner. ``spice.clk_ready_model`` now copies the build into the
   bench's folder and names it by its lower-case file name alone, and a log line of an image
   that was not opened, or of a co-simulator with no ports, voids the run. ``growth`` is a
   plain deck, whose sim_args signoff already rewrites to a copy in the run folder, and its
   figure was unchanged (504.1 kohm).
   Run: ``.ci/run`` on a clean clone of f330313 under ``/tmp/CI_Run/Algtick``, with HOME empty.
