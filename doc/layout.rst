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

Layout of pierce_amp
--------------------

``layout/pierce_amp.py`` draws the crystal amplifier in the same way, from the kit's nmos,
pmos, cmim, ntap1, ptap1 and via_stack PCells and the primitives of ``layout/draw.py``, which
now also knows Metal4, Metal5 and TopMetal1. The counts and sizes of every group (the stacked
gates of M1, the capacitor unit, the servo units and their order) are constants at the top of
the script. The cell is 181.6 um by 167.8 um (30,469 um2), and the six capacitor units take
17,496 um2 of it. Unlike core_mirror and aux_amp, the cell is not turned, so the servo units
lie with their channels along x and each row of units runs upwards.

Floorplan
~~~~~~~~~

The load capacitors fill the upper part of the cell as an array of three columns and two rows.
Below the array, a band 33 um high holds from left to right the sink row (MND and MNS), the
current-source row (MT and MS) in a well on vdd, and the steering pair (MSA and MSB) in a well
of its own on tail. M1 sits under the gap between the C1 column and the right C2 column, with
xi reaching it from the left and xo from the right. Four trunks in Metal3 join the rows: vss
and xi just under the array, bias over the current-source row, and tail under the pair.

.. list-table:: Unit order
   :header-rows: 1

   * - Group
     - Order
   * - capacitor array, lower row
     - C2A, C1A, C2B
   * - capacitor array, upper row
     - C2C, C1B, C2D
   * - M1, left to right
     - M1F (source on vss_xo), M1E, M1D, M1C, M1B, M1A (drain on xo)
   * - sink row, bottom to top
     - dummy, MNS1 to MNS5, MND, MNS6 to MNS10, dummy
   * - current-source row, bottom to top
     - dummy, MS1, MS2, MT, MS3, MS4, MS5, dummy
   * - steering pair, bottom to top
     - dummy, MSA, MSB, MSB, MSA, dummy

Matching
~~~~~~~~

The six capacitors are equal 54 um units in one array, drawn by the cmim PCell with its own
top plate. C1 takes the middle column, so the centroids of C1 and C2 are both at the centre of
the array. Each column is bridged in TopMetal1 between its rows. The two xo columns are joined
by a TopMetal1 link 8 um above the array, and every bottom plate lies in one Metal5 plate on
vss_xo.

MND is at the centre of the sink row, which is also the centroid of the ten MNS units. The MNS
units alternate in direction, so every series node of the stack is a short Metal1 strap at one
end of the row, and the link from MNS5 to MNS6 passes MND in Metal2. MT is the third of the six
active units of the current-source row, half a pitch from the middle of the row and 0.6 pitch
from the centroid of MS, the nearest that six places allow. MSA and MSB are each two 1 um wide
units in parallel, placed A B B A with a common centroid. LVS merges each pair of units into the
2 um device of the schematic.

The six gates of M1 are abutted PCells that share their diffusion. One poly bar above the
channel is contacted at every gate, and the inner source and drain strips are lengthened below
the channel to the minimum Metal1 area.

Wells and substrate ties
~~~~~~~~~~~~~~~~~~~~~~~~

vss alone ties the substrate. A ptap1 ring surrounds the sink row, whose farthest N+ is 13 um
from it, and a ptap1 strip on the vss trunk lies 3 um below M1. vss_xo reaches the source of
M1F and the bottom plates through a Metal5 tab and the plate itself, with no tie. The
current-source row has a 1 um ntap1 strip at each end of its 20 um channels, joined in Metal3,
because one strip leaves the far end of the channel outside LU.a. The steering pair's well has
one ntap1 strip on tail.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - xi
     - Metal3
     - xi trunk, beside the drop from C1A
   * - xo
     - Metal1
     - strap from M1A's drain to the drop to C2B
   * - vss_xo
     - Metal2
     - via stack from M1F's source to the Metal5 tab
   * - vss
     - Metal1
     - left strip of the sink row's ring
   * - vdd
     - Metal1
     - left ntap1 strip of the current-source row
   * - vbs
     - Metal2
     - gate line of MT and MS, above the row
   * - sense
     - Metal2
     - gate line of MSA, above the pair

Extracted capacitance
~~~~~~~~~~~~~~~~~~~~~

The pins carry the following wiring in the extraction of ``signoff run
signoff/pierce_amp.toml`` on commit dcecd8e. The schematic had estimated 20 fF on each pin.

.. list-table::
   :header-rows: 1

   * - Node
     - To vss
     - To vss_xo
     - To other nets
     - Total
   * - xi
     - 22.3 fF
     - 19.2 fF
     - 1.2 fF to bias, 1.2 fF to tail
     - 44.5 fF
   * - xo
     - 39.5 fF
     - 32.7 fF
     -
     - 72.3 fF

The capacitance between xi and xo is 0.02 fF. With the columns 4 um apart and the xo link 3 um
above the array it was 7.1 fF, which adds to the crystal's shunt capacitance (see
``doc/failures.rst``). The whole wiring is 392 fF. Most of it lies between the Metal5 plate on
vss_xo and the substrate (171 fF) and on bias (73 fF, mostly to vss along the sink row), where
it loads no signal.

Sign-off
~~~~~~~~

``signoff/pierce_amp.toml`` is of kind analog with the three corners of the specification.
Its row holds the specification's start-up limit on the extracted block alone.
``benches/pierce_amp_rneg.spice`` drives xo with 380 nA from a PMOS copy of the mirror's output,
just under the lowest start-up core current of any corner (387 nA at slow_cold in ``rneg``). It
makes vbs with a copy of the splitter's diode on 2 nA, ties sense to xo, and loads the pins with
the crystal's 1.3 pF shunt, 1.5 pF of pad and board on each pin, the regulator's Cc and R1 on xi
and the squarer's input pair on both. A test current between xo and xi gives the negative
resistance at 32.768 kHz. The deck fails when M1 carries less than 340 nA.

The figures below are from a checkout of commit dcecd8e after ``make all``. ``signoff run
signoff/pierce_amp.toml`` gave SIGNOFF PASS with zero DRC errors, a unique LVS match of 31
devices and 7 ports, and the row met at every corner.

.. list-table::
   :header-rows: 1

   * - Row and limit
     - tt
     - slow_cold
     - fast_hot
   * - pierce_amp_rneg, at least 350 kohm (extracted)
     - 395.7
     - 369.2
     - 421.4
   * - pierce_amp_rneg on the schematic (``signoff sim --schematic``)
     - 398.1
     - 371.4
     - 424.0

With the layout key of pierce_amp in ``signoff/algtick.toml``, ``signoff sim
signoff/algtick.toml rneg`` and ``servo_loop`` at the three corners simulate the extracted
netlists of pierce_amp, core_mirror and aux_amp, and the schematics of the other blocks.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - rneg, extracted pierce_amp
     - at least 350 kohm
     - 506.9
     - 388.0
     - 654.1
   * - rneg, pierce_amp as schematic without wire loads
     - at least 350 kohm
     - 510.1
     - 390.3
     - 658.2
   * - servo_phase_margin, extracted pierce_amp
     - at least 45 deg
     - 52.18
     - 50.01
     - 54.52
   * - servo_phase_margin, every block as schematic
     - at least 45 deg
     - 52.20
     - 50.00
     - 54.62

The extracted pins cost rneg 0.6% at every corner, about what 44 fF on xi and 72 fF on xo take
from C1 and C2. The servo's worst margin stays at 60 nA of core current, and its crossover is
1.62 kHz at most, 20 times below the oscillation. ``benches/rules.py pierce_amp`` finds no LU.b
and no wide-spacing violation.

``signoff run signoff/pierce_amp.toml`` took 8 s of wall time and 15 s of CPU, most of it the
DRC. The deck used 0.05 to 0.33 s of CPU at each corner, ``rneg`` 1.8 to 2.9 s and
``servo_loop`` 22 to 41 s.


Layout of the regulator
-----------------------

``layout/regulator.py`` places the kit's nmos, rhigh, rppd, cmim, ptap1 and via_stack PCells
and draws the wiring with the primitives of ``layout/draw.py``, whose layer table now also
holds Metal4, Metal5 and TopMetal1. Every count and size of the device list is a named
constant at the top of the script, and the floorplan follows them, so a longer RB or a
larger CF only moves the parts. The cell is drawn in its final orientation.

Floorplan
~~~~~~~~~

The cell is 159.8 um by 207.3 um (33,116 um2). R1 runs up the left edge, CF fills the lower
right, and a band above CF holds CC, the matched array and RB.

.. list-table:: Parts, in um from the lower left corner
   :header-rows: 1

   * - Part
     - Place
     - Size
   * - R1
     - x 0 to 13.8, whole height, turned by 180 degrees so that both ends are at the top
     - 13.8 by 205.0
   * - CF
     - x 15.8 to 159.8, y 4.2 to 148.2, four plates
     - 144.0 by 144.0
   * - CC
     - x 15.8 to 50.7, y 170.7 to 205.6
     - 34.9 by 34.9
   * - array, MBC and their ptap1 ring
     - x 41.3 to 60.1, y 151.7 to 168.7, under the right edge of CC
     - 18.9 by 17.0
   * - RB
     - x 63.1 to 90.6, y 149.4 to 203.6, both ends down
     - 27.4 by 54.2

Neither resistor lies under a capacitor plate. R1's ga end is next to CC, and its ia end
reaches the array along the top edge in Metal2.

Matched array
~~~~~~~~~~~~~

A unit is two nmos PCells of 0.5 um by 0.13 um, the second shifted by 0.51 um so that its
source strip lies on the first's drain strip. The middle node is contacted, and a poly bar
above the active joins both gates to one contact between them. Every unit is drawn alike and
has the same orientation, with the drain (ia or nb) on the left strip and the source (vss or
sb) on the right.

The 25 units form a 5 by 5 grid at a pitch of 2.4 um by 3.0 um. MA is at the centre, the
eight MB units around it, and the 16 units of the outer ring are dummies. One Metal1 plate
covers the strips and gate contacts of every dummy and ties them to the ptap1 ring on vss.

.. list-table:: Units, rows from the top
   :header-rows: 0

   * - dummy
     - dummy
     - dummy
     - dummy
     - dummy
   * - dummy
     - MB
     - MB
     - MB
     - dummy
   * - dummy
     - MB
     - MA
     - MB
     - dummy
   * - dummy
     - MB
     - MB
     - MB
     - dummy
   * - dummy
     - dummy
     - dummy
     - dummy
     - dummy

Each of the three inner rows has three Metal2 lines: ia over the gate contacts, and nb and sb
below the row. Metal3 straps over both dummy columns join the rows, one for each of ia, nb
and sb on each side. In MA's row the three lines are broken around MA. MA's drain rises in
Metal1 to the ia line. Its gate is taken up in Metal4 for 9.6 um into CC's bottom plate and
crosses the top row's ia line once, at right angles and two levels above it. Together with
3 um of Metal5 from R1's end, that is all of ga's wire. MA's source is taken down in Metal4
through the bottom row and the ring to CF's bottom plates, with a via to the dummies' plate
on the way.

MBC is placed right of the array inside the ring, with its source on the right nb strap. The
right sb strap runs down out of the ring to RB's sb end, the right ia strap up to the ia line
along the top edge, and the left ia strap down to CF's top plates.

Capacitors and substrate ties
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

MIM.g limits one MIM device to 5625 um2, so CF is four plates of 70.5 um in parallel, which
LVS merges into the schematic's 141 um device. One Metal5 rectangle joins the bottom plates
on vss, and TopMetal1 bridges 10 um wide join the top plates on ia. The cmim PCell centres
its field of cuts, so the inset of its top plate changes with its size (0.03 um at 70.5 um,
0.47 um at 33.7 um). The script reads the top plate from the PCell and spaces the plates
1.765 um apart, which leaves 1.7 um between top plates against the 1.64 um of TM1.b. CC
keeps the schematic's order, xi on the top plate and ga on the bottom plate. xi is brought
down from the top plate to a Metal2 pad below CC.

The ptap1 ring is 1 um wide. No N+ Activ lies more than 7.5 um from it, against the 20 um of
LU.b, and ``benches/rules.py regulator`` finds no LU.b or wide-metal spacing violation. Only
vss ties the substrate, which is also the body of R1 and RB. R1, RB, CC and CF hold no N+
Activ.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Place (Metal2)
   * - xi
     - pad below CC's left part
   * - ia
     - line along the top edge, left of the right ia strap
   * - vbp
     - MBC's drain
   * - vcn
     - MBC's gate contact
   * - vss
     - left side of the ptap1 ring

Extraction
~~~~~~~~~~

Magic finds 512.6 fF of wiring. 404 fF of it is the substrate capacitance of the resistor
bodies (268 fF for R1, 136 fF for RB), which Magic puts on nodes of their own that connect to
nothing. The extracted netlist leaves them floating, and the kit's rhigh and rppd models hold
that capacitance already. The nets carry the following, against the wire loads that the
schematic had.

.. list-table:: Extracted capacitance, fF
   :header-rows: 1

   * - Net
     - Total
     - Largest part
     - Schematic wire load
   * - ia
     - 75.9
     - 66.5 to vss
     - none
   * - ga
     - 17.1
     - 13.5 to vss, mostly CC's bottom plate, 2.2 to xi, 0.8 to ia
     - 3
   * - nb
     - 11.4
     - 4.7 to sb
     - 5
   * - sb
     - 11.9
     - 4.7 to nb, 3.9 to vss
     - 3
   * - xi
     - 7.5
     - 5.0 to vss
     - none

Sign-off of the regulator
~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff/regulator.toml`` is of kind analog, with the three corners of the specification.
Its options add rshunt = 1e11, as algtick's configuration does, without which the operating
point at slow_cold does not converge (see doc/failures.rst).

``benches/regulator_start.spice`` drives the regulator's ports as core_mirror and the splitter
do. PB's cascoded diode (a 1 um by 10 um unit and a 4 um by 2 um cascode) sits on vbp, and
PA returns its current into ia through its own cascode. vcp comes from two unit diodes on
5 nA, and vcn from the splitter's PN and NN stack on 5 nA behind 10 Gohm. vbp also carries
the 0.5 nA start-up sink and 0.2 pF of PMOS gates, and xi is held at 0.55 V through 100 Mohm
with 8.5 pF. The figure is PB's current at the operating point, which the eight PO units copy
into M1. The bench then runs 2 ms of transient from that point and fails when the current
moves by more than 1% or ia or xi by more than 1 mV.

rneg follows the core current. Before the regulator was drawn, rneg gave 508.95, 389.35 and
656.9 kohm at tt, slow_cold and fast_hot (``signoff sim signoff/algtick.toml rneg`` on
commit eca7acf), where this bench gives 62.45, 48.31 and 78.58 nA. The specification's
350 kohm then needs 42.9, 43.4 and 41.9 nA, so the limit is 43.5 nA.

The figures below come from ``signoff run signoff/regulator.toml`` on a clean clone of
commit 658a1b0. The verdict is SIGNOFF PASS, with zero DRC errors and a unique LVS match.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - regulator_start, PB's current at start-up (nA)
     - at least 43.5
     - 62.45
     - 48.31
     - 78.58
   * - drop across RB (mV)
     -
     - 66.3
     - 56.0
     - 75.8
   * - UT ln 8 at the corner's temperature (mV)
     -
     - 53.8
     - 48.9
     - 61.5
   * - ia (mV)
     -
     - 389.4
     - 471.6
     - 297.1

The stacked short units carry 1.15 to 1.23 times the drop of the ideal law across RB. The
schematic gives the same currents within 0.02%.

With the regulator's layout key in ``signoff/algtick.toml``, ``signoff sim
signoff/algtick.toml rneg reg_step bias_line`` on the same clone gave the following. The
schematic column is the same run on a clean clone of commit eca7acf, with the regulator's
wire loads. pierce_amp, bias_splitter and squarer are still schematics there.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Schematic, tt, slow_cold, fast_hot
   * - rneg
     - at least 350 kohm
     - 508.04
     - 388.74
     - 655.48
     - 508.95, 389.35, 656.90
   * - regulator_ringing
     - at most 50 %
     - 31.58
     - 42.25
     - 19.37
     - 31.45, 42.12, 19.25
   * - bias_line
     - at most 2 %
     - 0.430
     - 0.439
     - 0.409
     - 0.430, 0.439, 0.409

The configuration took 11 s of wall time on two cores, most of it the DRC. regulator_start
used 0.38, 1.36 and 0.26 s of CPU at tt, slow_cold and fast_hot, rneg 6.2, 1.7 and 3.2 s,
reg_step 4.0, 3.8 and 4.2 s, and bias_line 0.9, 0.7 and 0.8 s.
