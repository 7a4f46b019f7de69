Layout
======

Layout of core_mirror and aux_amp
---------------------------------

Both blocks are drawn by short KLayout scripts, ``layout/core_mirror.py`` and
``layout/aux_amp.py``, which place the kit's PCells from the library SG13_dev (pmos, nmos,
ntap1, ptap1 and via_stack) and draw the wiring as plain rectangles. ``layout/draw.py``
holds the few primitives that both use: a rectangle on a layer, a via stack, a poly contact
above a gate, the places of a one-finger MOS PCell's strips, and a port label. ``make layout`` writes ``build/gds/NAME.gds`` for every
block in ``DRAWN`` of ``layout/layout.mk``. KLayout reports a failing PCell and still exits
with 0, so the target also fails on any error in KLayout's log and on a missing or empty
file. The GDS is built, never committed.

Every unit is its own PCell instance with one finger. Each script stacks its units with the
channel along x and turns the finished cell by 270 degrees, so that the rows run along x and
every unit has the same orientation and the same direction of current, source above and
drain below.

core_mirror
~~~~~~~~~~~

The cell is 42.5 um by 24.1 um. The main row of thirteen 1 um by 10 um PMOS units lies
under a 1 um wide ntap1 strip along the top edge, and the cascode row of five 4 um by 2 um
units lies above a second strip along the bottom edge. PC is placed at the right end of the
cascode row. Between the rows run the drain tracks in Metal2, one for vx and one for each
of the three single units. Each cascode's source reaches its unit's track in Metal3.

.. list-table:: Unit order, left to right
   :header-rows: 1

   * - Row
     - Units
   * - main
     - dummy, PO1, PO2, PO3, PO4, PA, PB, PR, PO5, PO6, PO7, PO8, dummy
   * - cascode
     - dummy, CA, CB, CR, dummy

The eight PO units are placed four on each side of PB, so the centroid of PO is that of
PB. A row of single units has room for only one at its centre, so PA and PR are placed on
either side of PB, where a linear gradient moves them by one pitch in opposite directions.
The cascodes follow the same order. The gate line vbp is one Metal2 line along the middle of
the main row over the eleven active units, and CB's drain joins it at PB, in the middle of
the row. Every source reaches the vdd strip along the top edge by its own Metal1 strap of
equal length. The two ntap1 strips are joined in Metal3 at both ends of the cell.

The dummies have source, drain and gate on vdd through one Metal1 plate each, the main row's
to the top strip and the cascode row's to the bottom strip.

aux_amp
~~~~~~~

The cell is 28.2 um by 11.9 um. The six 1 um by 5 um NMOS loads and two dummies are in one
row under a ptap1 strip on vss. PI is placed at the right end of the row in its own well,
with a 1 um wide ntap1 strip on vdd above it.

.. list-table:: Unit order, left to right
   :header-rows: 1

   * - Row
     - Units
   * - loads
     - dummy, NLA1, NO1, NLB1, NLB2, NO2, NLA2, dummy

Each of the three stacks has its centroid in the middle of the row. The upper unit of a
stack takes its source from the stack's middle node in Metal3 over the row, and the lower
unit has its source on the ptap1 strip. The gate line iaux joins the iaux track in the
middle of the row. The dummies are tied to vss.

Wells and substrate ties
~~~~~~~~~~~~~~~~~~~~~~~~

Every PMOS well is tied to vdd through ntap1 strips 1 um wide, which NBL.a requires. Only vss
ties the substrate, so core_mirror, which has no vss port, has no ptap1. The kit's LU.b
applies to N+ active in the p-well alone, and the only N+ in core_mirror is the ntap1 inside
its well, so the deck asks for no substrate tie there. In aux_amp the farthest N+ of the load
row is 6.7 um from the ptap1 strip, within the 20 um of LU.b.

Magic gives the whole tie diffusion of a block to the source of one dummy (157 um2 in
core_mirror, 35 um2 in aux_amp). That junction lies between two nodes of the same supply,
so it loads nothing.

Ports
~~~~~

Every port is labelled on Metal2 in the top cell, with the schematic's name.

.. list-table::
   :header-rows: 1

   * - Block
     - Port
     - Place
   * - core_mirror
     - vdd
     - top ntap1 strip
   * - core_mirror
     - vbp
     - CB's drain track, where it joins the gate line
   * - core_mirror
     - ia, iaux
     - drain tracks of CA and CR
   * - core_mirror
     - iout, vcas
     - drain and gate of PC
   * - core_mirror
     - vx, vcp
     - PO's drain track, the cascodes' gate line
   * - aux_amp
     - vss, vdd
     - ptap1 and ntap1 strips
   * - aux_amp
     - vx
     - gate of PI
   * - aux_amp
     - iaux
     - iaux track, where it joins the gate line
   * - aux_amp
     - vcas
     - the track that joins the drains of NO1 and PI

Sign-off
~~~~~~~~

``signoff/core_mirror.toml`` and ``signoff/aux_amp.toml`` are of kind analog. They run the
kit's KLayout DRC deck, Magic's extraction with capacitance only, netgen's LVS, and one row
of their own at the three corners of the specification, on the extracted netlist.

``benches/core_mirror_ratio.spice`` sinks the reference from vbp through 1 Gohm and 0.5 pF,
makes vcp from two unit PMOS diodes on 5 nA as the splitter does, and loads ia with MA as a
diode on Cf, iaux with the aux amp's two diode stacks, and iout with the crystal pin's
13.3 pF and 100 Mohm held at 0.4 V. A secant search of vcas puts vx at the Vsg of a copy of
PI at half the reference current. That set point is up to 17 mV lower than the aux amp's own
(``aux_loop`` at fast_hot, 30 nA), so the ratio there is a lower bound.
``benches/aux_amp_setpoint.spice`` feeds iaux and vx from current sources with 1 Gohm and
closes the loop through a kit PMOS of PC's size into xo held at 0.4 and 0.6 V.

The figures below come from ``signoff run`` of each configuration on a clean clone of
commit 1ec743e. Both verdicts are SIGNOFF PASS, with zero DRC errors and a unique LVS match.

.. list-table::
   :header-rows: 1

   * - Block
     - Row and limit
     - tt
     - slow_cold
     - fast_hot
     - Area, wiring
   * - core_mirror
     - core_mirror_ratio, least of iout over the reference, at least 7
     - 7.970
     - 7.980
     - 7.670
     - 1024.1 um2, 44.3 fF
   * - aux_amp
     - aux_amp_setpoint, largest drop of PO, at most 400 mV
     - 291.6
     - 357.5
     - 206.5
     - 335.1 um2, 17.7 fF

The ratio is lowest at fast_hot and 30 nA of core current, where PO's drop is 91 mV, about
3 UT at 70 C, so PO's current is 4% short of its saturated value.

With the layout key of both blocks in ``signoff/algtick.toml``, algtick's benches simulate
their extracted netlists. ``signoff sim signoff/algtick.toml aux_loop`` and ``bias_line`` on
the same clone gave the following. The other blocks are still schematics with wire loads.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - aux_phase_margin (worst of 30 to 600 nA)
     - at least 50 deg
     - 74.46
     - 74.42
     - 75.26
   * - bias_line
     - at most 2 %
     - 0.234
     - not run
     - not run

The schematic with wire loads gave 73.9, 74.1 and 74.5 degrees. The extracted wiring is
44 fF in core_mirror, 25.5 fF of it on vbp and mostly to vdd, and 18 fF in aux_amp, against
wire loads of 30 fF and 4 fF on the schematics. The loop's nodes carry 6.6 fF (vx) and
5.1 fF (vcas) over both blocks, against estimates of 6 fF and 4 fF, and the margin moved by
less than a degree.

Each configuration took about 6 s of wall time, most of it the DRC. The decks used 0.9 to
1.2 s of CPU for core_mirror_ratio and under 0.05 s for aux_amp_setpoint at each corner,
and 1.7 to 2.7 s for aux_loop and 0.5 s for bias_line.
