Layout rule checks
==================

Two rules of the SG13G2 Layout Rules (Rev. 0.4) are measured on the drawn blocks by the
project's own code, in addition to the PDK's DRC deck that sign-off runs. ``tools/rules.py``
holds one function for each rule, written on klayout.db. ``benches/rules.py`` reads
``build/gds/NAME.gds`` for each block named on its command line and prints the figures below.
Each violation is also listed on standard error with its rule, layer and bounding box.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - lub_violations_NAME
     - areas of N+ Activ in PWell farther than 20 um from every substrate tie
   * - wide_spacing_violations_NAME
     - gaps beside a wide line under the rule's space, over all metal layers
   * - lub_violations, wide_spacing_violations
     - the sums over the named blocks

The bench exits non-zero, with one line on standard error, when a GDS is missing or cannot be
read, when it has other than one top cell, when it has no Activ (LU.b cannot be decided) or
when it has none of the checked metal layers. A block with N+ Activ and no tie at all is
counted as violations, not as an error.

Layers
------

Layer numbers are those of the PDK's layer table.

.. list-table::
   :header-rows: 1

   * - Layer
     - GDS
     - Use
   * - Activ.drawing
     - 1/0
     - N+ Activ and substrate ties
   * - Cont.drawing
     - 6/0
     - a substrate tie must hold a contact
   * - nSD.drawing, nSD.block
     - 7/0, 7/21
     - N+ Activ
   * - pSD.drawing
     - 14/0
     - N+ Activ and substrate ties
   * - NWell.drawing
     - 31/0
     - PWell
   * - PWell.drawing, PWell.block
     - 46/0, 46/21
     - PWell
   * - Metal1 to Metal5 (drawing)
     - 8/0, 10/0, 30/0, 50/0, 67/0
     - wide-metal spacing
   * - TopMetal2.drawing
     - 134/0
     - wide-metal spacing
   * - IND.drawing
     - 27/0
     - TM2.bR is not checked inside it

The regions follow section 4.2 (Special Layer Configuration):

- PWell is everything outside NWell and PWell:block, together with PWell:drawing.
- N+ Activ is Activ outside pSD and nSD:block, together with Activ under nSD:drawing.
- A substrate tie is Activ under pSD in PWell that touches a contact. The contact is required
  here because P+ Activ without one is connected to no supply. The PDK's ptap1 cell is such a
  tie (Activ, pSD, contacts and Metal1, with no well), and its nmos cell is Activ without any
  implant layer, so the nmos diffusion is N+ Activ.

LU.b
----

LU.b (section 7.2.2) limits the space from any portion of N+ Activ inside PWell to a
pSD-PWell tie to 20 um. The ties are grown by the Minkowski sum with a 256-sided polygon
inscribed in a 20 um circle, and N+ Activ in PWell that is left outside is reported. Each
separate area outside is one violation. The polygon falls short of the circle by under 2 nm,
so an area within 2 nm of the limit can be reported, and no area beyond it is missed.

Wide-metal spacing
------------------

.. list-table::
   :header-rows: 1

   * - Rule
     - Layer
     - Line wider than (um)
     - Parallel run over (um)
     - Minimum space (um)
   * - M1.e
     - Metal1
     - 0.3
     - 1.0
     - 0.22
   * - M1.f
     - Metal1
     - 10.0
     - 10.0
     - 0.60
   * - M2.e to M5.e (Mn.e)
     - Metal2 to Metal5
     - 0.39
     - 1.0
     - 0.24
   * - M2.f to M5.f (Mn.f)
     - Metal2 to Metal5
     - 10.0
     - 10.0
     - 0.60
   * - TM2.bR
     - TopMetal2
     - 5.0
     - 50.0
     - 5.00

The wide lines are what survives an opening (sizing down and up) by half the width, so a line
exactly at the width bound is not wide. Each wide line is checked for separation against the
whole metal layer with projection metrics, so a narrow line beside a wide one, two wide lines
and a notch in one wide shape are all caught. A run equal to the bound and a space equal to
the minimum pass. Each merged gap is one violation. TM2.bR is a recommended rule, and wide
TopMetal2 inside IND is not checked, as the rule's note says.

Differences from the PDK's deck
-------------------------------

The PDK's KLayout deck (tables metal1, metaln, topmetal2 and latchup) was run on the
layouts of ``tests/test_rules.py``. It reports what the checks here report in these cases:
a wide and a narrow line at a short space, and N+ Activ wholly beyond the reach. It differs
in the following:

- Its wide-metal checks are shielded, and the wide lines coincide with their own metal, so a
  gap between two wide lines (0.4 and 0.4 um at 0.21 um on Metal1) and a notch inside one
  wide shape are not reported. The same held for Metal2, Metal3 at 10 um width and TopMetal2.
- Its LU.b reports an N+ shape only when no part of it is within the reach, so a 30 um strip
  with a tie at one end passes. Its reach is grown in 0.5 um octagon steps, which reach up to
  21.6 um between the axes and the diagonals. Its ties need no contact.

The checks here are the stricter reading in each case.
