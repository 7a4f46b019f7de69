algtick
=======

algtick is a 32.768 kHz amplitude-regulated Pierce crystal oscillator for the always-on
real-time clock of a battery power-management chip, on IHP SG13G2 with sg13_lv devices. A
single NMOS amplifier drives the crystal. Its bias current comes from a gain-boosted PMOS
mirror whose input is the current of Vittoz's weak-inversion amplitude regulator, so the
oscillator starts with the regulator's full current and settles where it only just sustains
the crystal's worst-case resistance. A comparator between the two crystal pins squares the
clock, and the clock-ready counter clk_ready releases it after 8192 cycles.

Features
--------

* Amplitude regulation in weak inversion: the core current falls from its start-up value to
  what the crystal needs once the gate amplitude has grown.
* Start-up margin held against a 70 kohm crystal at every corner, on the extracted layout.
* Untrimmed duty cycle: the gate-bias servo holds xi below xo for half of each period, which
  is what the squarer compares.
* Steady supply current, including the 20 nA reference branch, well under 1 uA.
* Released clock with no runt pulse: ready is set on a falling edge of the squared clock.
* Four drawn analog blocks with matched mirror devices, clean in DRC and LVS, and a
  clock-ready counter through the kit's stock OpenROAD flow.

Block diagram
-------------

.. code-block:: text

                vdd ──────────────┬──────────────────────┬──────────────────┐
                                  │                      │                  │
    iref ─► bias_splitter ──vcp──►│ core_mirror ◄─vcas── aux_amp ◄── vx     │
              │ vcn, istart,      │ PB PA PR, 8 x PO                        │
              │ isq, vbs          │ vbp           iout                      │
              ▼                   │               ▼                         │
           regulator ◄──── ia ────┘               xo ─┬─ crystal ─┬─ xi     │
           MA, 8 x MB, RB, R1, Cc, Cf                 pierce_amp (M1, C1, C2,
              ▲ xi through Cc                          gate-bias servo on vbs)
              │                                                             │
           squarer (xi against xo) ─► clk_sq ─► sg13g2_and2_1 ─► clk        │
                                         └─► clk_ready ─► ready ─┘          │

M1 is six 0.3 um by 0.13 um gates in series, and its load capacitors are cap_cmim units of
4.4 pF, two on xi (C1) and four on xo (C2), so the drain swings about half as far as the gate.
The regulator's core current is N = 8 times its own branch current. Without oscillation that
current is UT ln(K) / RB with K = 8, and a gate amplitude at MA lowers it by the Bessel factor
of MA's average current.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd
     - supply
     - 1.1 to 1.3 V, analog and logic
   * - vss
     - ground
     - substrate and every block but the oscillator's return
   * - vss_xo
     - ground
     - source of M1 and bottom plates of C1 and C2, joined to vss off the IP
   * - xi
     - analog
     - crystal pin at M1's gate
   * - xo
     - analog
     - crystal pin at M1's drain
   * - iref
     - input
     - 20 nA reference current from the power-management chip
   * - ready
     - input
     - clock-ready flag from clk_ready, to the clock gate
   * - clk
     - output
     - released clock, low until ready
   * - clk_sq
     - output
     - squared clock, to clk_ready

clk_ready (``rtl/clk_ready.sv``) is a separate digital block with the inputs clk_sq and rst_n
(active low, from the power-on reset) and the output ready.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.1
     - 1.2
     - 1.3
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - Reference current into iref, drawn from vdd
     -
     - 20
     -
     - nA

Every figure below is judged at three corners: tt (typical devices, 1.2 V, 27 C), slow_cold
(ss devices with the high-resistance and high-capacitance passives, 1.1 V, 0 C) and fast_hot
(ff devices with the low passives, 1.3 V, 70 C). Duty cycle is also judged on 10 fixed-seed
mismatch samples at tt, and the squarer's trip points on 30.

Crystal
-------

The oscillator is designed for, and simulated with, the lumped model of a 32.768 kHz tuning
fork below (``benches/crystal.spice``). The motional capacitance and the 7 pF load option
are those of the ACT 3 x 8 Series watch crystal datasheet (Parameters Specification table).
The 70 kohm series resistance and the 1.3 pF shunt capacitance are the specification's
figures. Lm tunes the motional arm to 32.768 kHz with C0 and the rated load.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Load capacitance, rated
     - 7 pF
   * - Series resistance (ESR), maximum
     - 70 kohm
   * - Motional capacitance Cm
     - 3.0 fF
   * - Motional inductance Lm
     - 7866.40 H
   * - Shunt capacitance C0
     - 1.3 pF
   * - Pad and ESD, each pin to vss
     - 1.0 pF
   * - Board, each pin to vss
     - 0.5 pF
   * - Between the pins
     - 0.2 pF

Electrical characteristics
--------------------------

The tables below hold every row of the specification and the project's own rows, from one
run of ``signoff run``. They are generated, with the figures and curves of the sections that
follow and the results table of the README, by ``tools/datasheet.py`` (``make datasheet``)
from that run's folders, and each names the run. Min and max are taken over the three corners and over the mismatch
samples where a row has them. Typ is the tt figure, or the mean of the samples for a row that
has only samples. Worst at names the corner or sample nearest the limit. From names the
netlists behind the figure and the bench that printed it:

* extracted: a bench with pierce_amp, regulator, core_mirror and aux_amp as extracted by
  Magic (capacitance only) and bias_splitter, squarer and the kit cells as schematics, with
  junction areas and wire loads,
* schematic: schematics alone,
* model: the Verilog-A model of pierce_amp, regulator, core_mirror and squarer,
* logic: clk_ready in Icarus or through the OpenROAD flow,
* layout: the project's own rule script on the drawn blocks.

A row with no figure is listed, with its reason, under `Rows not met and parts not built`_.
No phase noise is given, because no .noise estimate of the oscillator has been made.

.. include:: datasheet/characteristics.rst

Start-up and clock-ready
------------------------

After rst_n is released, clk_ready counts rising edges of clk_sq. It sets ready on the
falling edge of clk_sq that follows the 8192nd rising edge (COUNT = 8192, 250 ms of clock),
then stops counting. The clock gate sg13g2_and2_1 passes clk_sq to clk while ready is high,
so the first released pulse is a whole one. The squarer's hysteresis is held to at least
5 mV, so that noise at the crystal pins does not toggle clk_sq before the oscillation has
grown.

The start-up time runs from a 10 uV disturbance at xi. It is taken on the Verilog-A model,
because a whole start-up of about a second on transistors is too long for CI. The envelope at
ready is a share of the settled envelope, and the ripple and relaxation cycles are counted
on the envelope after ready.

.. include:: datasheet/startup.rst

Characteristic curves
---------------------

.. include:: datasheet/curves.rst

Layout
------

pierce_amp, regulator, core_mirror and aux_amp are drawn by KLayout scripts with the kit's
PCells (``doc/layout.rst``). bias_splitter and squarer are not drawn. Each drawn block has a
block configuration of its own, which runs the kit's DRC deck, LVS, extraction and one row on
the extracted block alone.

.. include:: datasheet/layout.rst

.. figure:: layout/pierce_amp.png
   :width: 100%

   pierce_amp, drawn from the GDS of ``make layout`` by ``make layout-png``.

.. figure:: layout/regulator.png
   :width: 100%

   regulator.

.. figure:: layout/core_mirror.png
   :width: 100%

   core_mirror.

.. figure:: layout/aux_amp.png
   :width: 100%

   aux_amp.

Rows not met and parts not built
--------------------------------

.. include:: datasheet/open.rst
