Verilog-A model
===============

model/algtick.va is a behavioural model of pierce_amp, regulator, core_mirror and squarer.
``make model`` compiles it with OpenVAF into build/model/algtick.osdi, and model/circuit.py
places the four blocks around the bench's crystal, C0 and pins. Every parameter is fitted by
model/fit.py from short simulations of the blocks themselves, run by the same bench at the same
corner on the netlists that sign-off uses (extracted for pierce_amp, regulator, core_mirror and
aux_amp, schematic for bias_splitter and squarer). No parameter is typed in from the design.
Only the ranges of the sweeps come from the transistors' earlier searches. The
``model`` bench (benches/model.py) fits the blocks, finds the model's steady amplitude, finds
the transistors' steady amplitude by the ``amplitude`` bench's search in the same run, and
prints the difference as ``amplitude_error_pct``. The specification holds it to 15%.

Equations
---------

U\ :sub:`T` is kT/q at the corner's temperature. Parameter names are those of the .va.

pierce_amp_model
~~~~~~~~~~~~~~~~

M1 is an EKV transistor with its source on vss:

.. math::

   V_p = \frac{V_{xi} - \mathrm{threshold} + \mathrm{dibl}\, V_{xo}}{\mathrm{slope}}, \qquad
   I_{M1} = \mathrm{specific\_current} \left[ F\!\left(\frac{V_p}{2U_T}\right)
          - F\!\left(\frac{V_p - V_{xo}}{2U_T}\right) \right], \qquad F(u) = \ln^2(1 + e^u)

c1 and c2 load xi and xo to vss. The gate-bias servo draws from xi

.. math::

   I_{servo} = \mathrm{servo\_sink} - \frac{\mathrm{servo\_tail}}
               {1 + \exp\left((V_{xi} - V_{xo} - \mathrm{servo\_offset}) / (\mathrm{servo\_slope}\, U_T)\right)}

so the tail is steered into xi while xi sits below xo.

regulator_model
~~~~~~~~~~~~~~~

MA's drain and MB's gate are on ia, MA's gate (ga) is biased from ia through r1 and fed from
xi through cc, with cga from ga to vss and cf from ia to vss:

.. math::

   I_{MA} = \mathrm{unit\_current}\, e^{V_{ga}/(\mathrm{slope}\,U_T)} (1 - e^{-V_{ia}/U_T}), \qquad
   I_{MB} = \mathrm{unit\_count}\cdot\mathrm{unit\_current}\, e^{V_{ia}/(\mathrm{slope}\,U_T)}
            (e^{-V_{sb}/U_T} - e^{-V_{bp}/U_T}), \qquad V_{sb} = \mathrm{rb}\, I_{MB}

MB's branch current is drawn from bp.

core_mirror_model
~~~~~~~~~~~~~~~~~

PB's diode current is the branch current plus the start-up sink. It is returned to ia and
multiplied to xo:

.. math::

   I_{bp} = \frac{V_{dd} - V_{bp} - \mathrm{diode}}{\mathrm{sense}}, \qquad
   I_{ia} = \mathrm{return\_ratio}\,(I_{bp} + \mathrm{start}), \qquad
   I_{xo} = \mathrm{ratio}\,(I_{bp} + \mathrm{start})\,(1 - e^{-(V_{dd} - V_{xo})/\mathrm{compliance}})

The drain factors of I\ :sub:`ia` and I\ :sub:`xo` are left out here.

squarer_model
~~~~~~~~~~~~~

A state y, held between -1 and 1, follows

.. math::

   \mathrm{delay}\,\frac{dy}{dt} = \tanh\left(\frac{V_{xi} - V_{xo} - \mathrm{offset} + \mathrm{hysteresis}\; y}{\mathrm{width}}\right) - y

and clk_sq is driven to V\ :sub:`dd` (1 + y) / 2 through output_resistance, so it is high
while xi sits above xo, as the transistors' clk_sq. The state flips when xi - xo rises through
offset + hysteresis or falls through offset - hysteresis.

The regulator's Bessel law
--------------------------

With a gate amplitude V\ :sub:`a` at xi, MA's gate swings by \|H\| V\ :sub:`a`, where
H = jωCc R1 / (1 + jωR1 (Cc + Cga)) is the transfer through Cc with ia held by Cf. In weak
inversion MA's average current grows by the modified Bessel function I\ :sub:`0`:

.. math::

   \langle I_{MA} \rangle = \mathrm{unit\_current}\; e^{V_{ia}/(n U_T)}\; I_0(x), \qquad
   x = \frac{|H|\, V_a}{n\, U_T}, \qquad n = \mathrm{slope}

ga rests at ia's DC, because R1 carries no DC. The mirror makes
⟨I\ :sub:`MA`⟩ = r (I + I\ :sub:`s`), with r = return_ratio, I the branch current and
I\ :sub:`s` = start, and MB carries I = K unit_current e\ :sup:`Via/nUT` e\ :sup:`-rb I/UT`
with K = unit_count. Dividing the two removes V\ :sub:`ia` and unit_current:

.. math::

   \frac{\mathrm{rb}\; I}{U_T} = \ln\frac{K\, r}{I_0(x)} + \ln\left(1 + \frac{I_s}{I}\right)

The left side rises and the right side falls with I, so the loop has exactly one settled
current at each amplitude. With no swing and no sink it is U\ :sub:`T` ln(K r) / rb. Far past
the steady amplitude, where I\ :sub:`0`\ (x) exceeds K r, the branch falls to the floor
I\ :sub:`s` / (I\ :sub:`0`\ (x) / K r - 1) that the start-up sink holds. The core current is
ratio (I + I\ :sub:`s`). model/fit.py solves this law (``branch_current``) to fit the regulator,
and writes the core current that it gives into regulator_curve.csv.

Fitted parameters
-----------------

Every deck includes the corner's header and netlists and sets the supply from the bench's
settings, so the fit can also be run at another supply. A rest operating point of the whole
core gives the levels at which the blocks are held.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Parameters
     - Measurement
   * - specific_current, threshold, slope, dibl
     - pierce_amp alone, DC sweeps of xi from 0.30 to 0.85 V at xo from 0.05 to 1.0 V. The
       current in a 0 V source at vss_xo is M1's alone. Least squares on ln(current) over the
       points from 10 nA to 1 uA with xi from 0.35 to 0.8 V.
   * - servo_tail, servo_sink, servo_slope, servo_offset
     - pierce_amp with vbs from bias_splitter fed by reference_source, xo at its rest level,
       xi swept 250 mV either side. The current drawn from xi is fitted against xi - xo.
   * - c1, c2
     - pierce_amp, .ac at 32.768 kHz at the rest levels with the other pin AC-grounded. The
       regulator's own capacitance from xi to ground (about 5 fF, ``regulator_input_ff``) is
       added to c1.
   * - r1, cc, cga
     - regulator with core_mirror, aux_amp and bias_splitter, .ac from 3 kHz to 1 MHz with
       ia held at AC ground by a 1 uF fixture: the transfer from xi to ga and the admittance
       at xi, fitted together.
   * - cf
     - the same deck, the capacitance at ia at 32.768 kHz less the small part that the model's
       own R1 branch adds there.
   * - slope, unit_count, rb
     - the same blocks, with the core's output held at xo's rest level and xi driven through
       10 kohm by a sine whose amplitude steps from zero to 1.2 times the transistors' steady
       gate peak (141, 110 and 178 mV at tt, slow_cold and fast_hot). The branch current is
       read from a 0 V source at the regulator's vbp pin, averaged over whole periods at the end
       of each step. Where it still moves by more than 1% between the last two windows it is
       extrapolated from the last three (``regulator_extrapolation_pct`` gives the largest
       move). The Bessel law is fitted on ln(I), with points from 2 to 25 nA weighted three
       times, because the steady amplitude lies there.
   * - unit_current
     - MA's average current at the steady step, with ia at its measured level there.
   * - ratio, return_ratio, start
     - core_mirror with aux_amp and the splitter's start-up sink, a bench current drawn from
       vbp, ia and iout held at their rest levels. Each is read at the PB current of the
       regulator's steady step.
   * - compliance
     - the same deck at the start-up branch current, iout swept from its rest level to vdd.
   * - diode
     - vdd - vbp at the start-up branch current, less that current times sense, so that the
       model's bp sits where the transistors' does at start-up. sense keeps its default.
   * - hysteresis, offset
     - squarer with isq from the splitter, xi and xo driven through 20 kohm, xo opposite to xi
       at half its swing, xi - xo ramped from -60 to 60 mV and back over 2 ms. The two trip
       points give hysteresis as their mean magnitude and offset as their mean.
   * - delay
     - the same squarer on a 32.768 kHz tone of 1.5 times the gate peak in xi - xo. delay is
       solved so that the model's state, integrated from its own equation, gives the
       transistors' mean delay from a zero crossing of xi - xo to the mid-supply crossing of
       clk_sq. The bench checks it against a run of the model's squarer on the same tone
       (``squarer_model_delay_us``).

Each fit raises on an empty, ragged or non-finite input, on a solver that does not converge,
and on a residual above its limit: 0.2 rms in ln(current) for M1, 5% of the tail for the
servo, 5% rms relative for the coupling network and for the mirror's compliance, and 0.1
weighted rms in ln(current) for the regulator.

The steady-amplitude search
---------------------------

model/amplitude_search.py (``steady_amplitude``) finds the model's steady amplitude as the
transistors' search does. The crystal's arm is replaced by a sinusoidal current at 32.768 kHz, and a
secant on the current finds -Re(V(xi - xo) / I) = 70 kohm. Each point runs in steps of 400
periods, each from the last one's final state, until the DC of xi, xo and ia over the last 10
periods moves by less than 0.2 mV and the negative resistance by less than 300 ohm between
steps. The model runs fast enough that no slow node is extrapolated. The supply is an
argument, so the search can run anywhere from 1.1 to 1.3 V.

Start-up on the model
---------------------

The ``startup`` bench (benches/startup.py) fits the blocks at its corner as above and runs the
model, C0, the pins and the crystal's arm for 1.25 s with clk_ready at COUNT = 8192 in Icarus
through d_cosim. The arm's capacitor is preset so that xi starts swinging at 10 uV peak
(``start_gate_uv`` prints the first cycle's envelope). rst_n is pulsed low at 1 us and released
after 1.5 periods, because the registers leave their unknown state only on an edge of rst_n.
The run uses the trapezoidal rule with 64 steps a period and no shunt conductance, since the
arm's inner nodes swing by hundreds of volts.

The envelope of xi is half its maximum less its minimum in each period. The bench prints:

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Definition
   * - ready_s
     - the time at which ready crosses half the supply
   * - ready_envelope_pct
     - the envelope at ready over the settled envelope, the mean over the run's last 50 ms
   * - ripple_pct
     - maximum less minimum of the envelope over its mean, in the 50 ms after ready, so an
       envelope still growing when the clock is released counts against it
   * - relaxation_cycles
     - minima of the envelope after ready more than 1% of its mean below the maxima on both
       sides
   * - first_toggle_gate_mv
     - the gate amplitude, peak to peak, at the first crossing of mid-supply by clk_sq after
       the first two periods, in which the model's comparator may leave its balance
   * - ready_after_toggle_cycles
     - periods from that toggle to ready, 8192 and a few more while the first edges come
       only on alternate trips

ready_after_toggle_cycles checks that the co-simulation counts every edge once
(``doc/failures.rst``, "Clock-ready released after half its count on the model"). The bench
fails when ready does not rise, rises twice, or rises less than 50 ms before the end.
In the CI run on a clean clone of commit d52680a on 2026-12-26 (blocks fitted on their
extracted netlists, squarer and splitter on their schematics):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - ready_s
     - at most 1 s
     - 0.5323
     - 0.6212
     - 0.4618
   * - ready_envelope_pct
     - at least 50 %
     - 99.74
     - 99.18
     - 99.65
   * - ripple_pct
     - at most 5 %
     - 0.3335
     - 0.7375
     - 0.3724
   * - relaxation_cycles
     - 0
     - 0
     - 0
     - 0
   * - first_toggle_gate_mv
     -
     - 14.81
     - 25.15
     - 7.404
   * - ready_after_toggle_cycles
     -
     - 8734
     - 8197
     - 8832
   * - start_gate_uv
     -
     - 9.398
     - 9.725
     - 8.814

Ready comes at 99% of the settled envelope or more, so COUNT = 8192 was kept.

The planted fault ``regulator_resistor_long`` (RB drawn 78 um long) is aimed at
``envelope_ripple``. In the same CI run it gave a ripple after ready of 6.93%, 10.28% and
5.94% at tt, slow_cold and fast_hot, with ready at 0.827, 1.047 and 0.661 s and the envelope
at 88%, 82% and 91% of its settled value. Before it was chosen, RB drawn 65 um long (1.25
times) gave 0.806 s, 93% and 4.2% at slow_cold, and 104 um (twice) gave no ready within the
1.25 s run (``startup`` at slow_cold on patched copies of commit a2a702b, not kept). Neither was
kept as a fault.

Results
-------

Figures from the ``model`` bench in the CI run on a clean clone of commit d52680a on
2026-12-26, with pierce_amp, regulator, core_mirror and aux_amp extracted and bias_splitter
and squarer from their schematics. The model figures are from the model, the transistor
figures from the same run's search.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt
     - slow_cold
     - fast_hot
   * - Gate amplitude, model
     - mV pp
     - 283.8
     - 221.7
     - 363.5
   * - Gate amplitude, transistors
     - mV pp
     - 282.3
     - 220.9
     - 357
   * - Difference
     - %
     - 0.5229
     - 0.3849
     - 1.811
   * - Steady core current, model
     - nA
     - 90.08
     - 81.13
     - 102.1
   * - specific_current
     - nA
     - 116.8
     - 87.82
     - 146.4
   * - threshold
     - mV
     - 462.3
     - 539.9
     - 371.8
   * - slope (M1)
     -
     - 1.267
     - 1.194
     - 1.253
   * - dibl
     -
     - 0.008155
     - 0.006665
     - 0.01002
   * - c1
     - pF
     - 8.823
     - 9.696
     - 7.95
   * - c2
     - pF
     - 17.61
     - 19.36
     - 15.86
   * - servo_tail
     - nA
     - 2.182
     - 2.101
     - 2.58
   * - servo_sink
     - nA
     - 1.154
     - 1.115
     - 1.418
   * - servo_slope
     -
     - 1.254
     - 1.245
     - 1.368
   * - servo_offset
     - mV
     - -0.4256
     - -0.5497
     - 4.115
   * - slope (regulator)
     -
     - 2.541
     - 2
     - 3.632
   * - unit_count
     -
     - 2.34
     - 2.885
     - 1.598
   * - rb
     - Mohm
     - 0.3814
     - 0.545
     - 0.1964
   * - unit_current
     - fA
     - 1.06e+05
     - 1615
     - 2.373e+06
   * - r1
     - Mohm
     - 13.18
     - 17.51
     - 8.946
   * - cc
     - pF
     - 1.712
     - 1.882
     - 1.542
   * - cga
     - pF
     - 0.2097
     - 0.2097
     - 0.2096
   * - cf
     - pF
     - 29.14
     - 32.62
     - 25.21
   * - ratio
     -
     - 8.043
     - 8.045
     - 7.997
   * - return_ratio
     -
     - 1.008
     - 1.007
     - 1.008
   * - start
     - nA
     - 0.5296
     - 0.5099
     - 0.5819
   * - compliance
     - mV
     - 48.34
     - 42.53
     - 55.77
   * - diode
     - mV
     - 377.1
     - 435.2
     - 305.2
   * - hysteresis
     - mV
     - 21.84
     - 22.13
     - 14.54
   * - offset (squarer)
     - mV
     - -0.1113
     - -0.07108
     - -0.1848
   * - delay
     - us
     - 5.182
     - 5.182
     - 5.182
   * - Squarer delay, transistors
     - us
     - 7.83
     - 8.212
     - 7.087
   * - Squarer delay, model
     - us
     - 3.778
     - 3.912
     - 3.565
   * - Regulator fit residual
     - rms ln
     - 0.02052
     - 0.008009
     - 0.03029
   * - Bench CPU time
     - s
     - 215.9
     - 241
     - 231.1

Known differences
-----------------

slope, unit_count and rb are effective values. At the steady amplitude MA's current peaks
several times above its average and leaves weak inversion, so the measured curve falls more
slowly with amplitude than an exponential device with the drawn K = 8 would give. The fit
answers with a larger slope and a smaller unit_count and rb, which match the curve within a
few percent from zero to 1.2 times the steady amplitude but not the drawn values. Because the
same slope sets how far ia moves with the current, unit_current is anchored at the steady
step, where MA's drain voltage matters. In an earlier run of the bench at fast_hot with
unit_current anchored at zero amplitude, the model's ia fell to a few U\ :sub:`T`, MA left
saturation, and the model's amplitude was 12.3% above the transistors'. The weighting leaves
the model's core current at zero amplitude 2 to 8% below the transistors' (``regulator_curve.csv``
of the ``model`` bench, and the regulator curve of ``doc/datasheet.rst``), so the model grows a
little more slowly from the disturbance than the transistors would, and its ready_s errs late.

The search runs the model at 100 steps a period and ``startup`` at 64. A free run of the model
with parameters typed in before the fit existed (a scratch deck, not kept) settled 2.8% lower
at 64 steps and 0.5% lower at 32 than at 128, so the step alone can move an amplitude by a few
percent, well inside the 15% of model_agreement.

The transistors' squarer delays its output by 7 to 8 us, about a quarter period. The model's
first-order state cannot follow, because on a tone it does not settle between flips and its
zero crossing comes at most a quarter period after the trip point. delay is therefore capped
where the state still reaches 90% of full swing, and the model's squarer is about 4 us faster
than the transistors'. Neither affects the amplitude or the count of edges in ``startup``.
