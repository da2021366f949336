Trim codes
==========

Every ST gate of the tile carries one 3-bit trim code. A code changes only
metal: it bypasses series fingers of the pull-up drivers P0 and P1, and it
straps parallel spares of the pull-down drivers N0 and N1. No other group
changes. ``make sizing`` chooses the codes and writes them to
``sizing/trim.toml``, and this page explains that table and what it covers.

How a code is built
-------------------

P0 and P1 of ``st_not`` are drawn with 8 series fingers each, and N0 and N1
with the spares that the largest code needs. A code keeps between 1 and 8
series fingers of P0 and P1 (coarse steps), and between the drawn count of
N0 and N1 and twice it, in three values (fine steps).

The strength ratio of a code is the on-current of P0 and P1 in series over
the on-current of N0 and N1 in series, solved at tt, 25 C. Code 0 has the
strongest pull-up, for corners where the pfet is weak, and each higher code
weakens the pull-up against the pull-down, for corners where the pfet is
strong. The ratio must fall strictly from one code to the next, and no two
codes may have the same fingers. ``tests/test_sizing_search.py`` and
``tests/test_sizing_trim_file.py`` check both rules.

The solver sweeps each of the 24 combinations at every corner, and picks
the eight codes that put both switching points inside 0.4 to 0.6 VDD at the
most corners. Among those, it takes the widest span of the ratio, then the
evenest steps in its logarithm, then the fewest fingers. The counts of the
search (``doc/sizing.rst``) are always a code, because ``st_not`` is drawn
at them.

The codes
---------

These figures are the solver's, from ``make sizing`` at the commit that
adds this page.

.. list-table:: Codes (``sizing/trim.toml``)
   :header-rows: 1

   * - Code
     - P0 and P1, series fingers each
     - N0 and N1, parallel fingers each
     - Strength ratio
     - Corners inside the window
   * - 0
     - 1
     - 3
     - 14.8
     - none
   * - 1
     - 1
     - 5
     - 8.85
     - ss, 0 C
   * - 2
     - 2
     - 3
     - 6.21
     - ss, 0 C
   * - 3
     - 3
     - 3
     - 3.89
     - ss, 0 C, ss, 50 C
   * - 4
     - 4
     - 3
     - 2.82
     - ss, 0 C, ss, 50 C
   * - 5
     - 6
     - 3
     - 1.81
     - ss, 50 C
   * - 6
     - 5
     - 6
     - 1.1
     - tt, 25 C, tt, 0 C, tt, 50 C, ss, 50 C
   * - 7
     - 8
     - 6
     - 0.667
     - tt, 25 C, tt, 0 C, tt, 50 C, ff, 50 C

``st_not`` is drawn at code 5. The calibration rule, which picks the
code whose two switching points lie inside the window nearest VDD/2, picks
code 6 at tt, 25 C.

.. list-table:: Codes inside 0.4 to 0.6 VDD by corner, and the code nearest the window
   :header-rows: 1

   * - Corner
     - Codes inside
     - Best code, switching points as shares of VDD
   * - tt, 25 C
     - 6, 7
     - code 6, rise 0.584, fall 0.475
   * - tt, 0 C
     - 6, 7
     - code 6, rise 0.594, fall 0.455
   * - tt, 50 C
     - 6, 7
     - code 6, rise 0.574, fall 0.485
   * - ss, 0 C
     - 1, 2, 3, 4
     - code 1, rise 0.595, fall 0.545
   * - ss, 50 C
     - 3, 4, 5, 6
     - code 3, rise 0.595, fall 0.506
   * - ff, 0 C
     - none
     - code 7, rise 0.614, fall 0.505
   * - ff, 50 C
     - 7
     - code 7, rise 0.553, fall 0.505
   * - sf, 0 C
     - none
     - code 0, rise 0.385, fall 0.266
   * - sf, 50 C
     - none
     - code 0, rise 0.415, fall 0.336
   * - fs, 0 C
     - none
     - code 7, rise 0.792, fall 0.763
   * - fs, 50 C
     - none
     - code 7, rise 0.721, fall 0.721

The codes on the other gates
----------------------------

A code acts on every gate of the tile, not only on ``st_not``. It bypasses
the same number of series fingers in every pull-up drive group and straps
spares into every pull-down drive group in the proportion of ``st_not``'s
N0. ``sizing/trim.toml`` lists the fingers of every group of ``st_nand2``,
``keeper`` and ``write_driver`` at each code, and
``wimcells.codes.at_code`` applies them. The rule and what it does to
``st_nand2`` are in the section on the trim codes of every cell in
``doc/sizing.rst``. ``doc/latch.rst`` gives the latch of ``st_not`` and
``keeper`` at each code and corner.

What the codes cannot cover
---------------------------

No code puts both switching points inside 0.4 to 0.6 VDD at five corners:
``sf`` at 0 C and 50 C, ``fs`` at 0 C and 50 C, and ``ff`` at 0 C. The table
above gives the best figure at each. At ``sf`` even code 0, the strongest
pull-up, leaves the falling point at 0.266 VDD (0 C). At ``fs`` even code 7,
the weakest, leaves both points at 0.721 VDD or above. At ``ff``, 0 C code 7
misses by 0.014 VDD.

The reason is the spread of the pfet-to-nfet current ratio, from 0.13 at
``sf``, 0 C to 2,700 at ``fs``, 25 C, a factor of about 20,000. One code
keeps both points inside the window over about a factor of 3 of that ratio,
so eight codes reach at most a factor of about 3^8, or 6,600, even with
ideal steps. The codes of this table span a factor of 22, because each
coarse step only divides the pull-up by the ratio of two series counts of
at most 8 fingers, and each fine step only multiplies the pull-down by at
most 2. Reaching ``fs`` would take about 100 series pfet fingers in P0 and
P1, or about 100 times the nfet width, and reaching ``sf`` would take
parallel pfet spares that the architecture does not have. Either is far
beyond the specification's bitcell area of 100 um2.

Three rules for choosing the codes were run with ``make sizing`` while this
page was written, on the counts that the search picked at that time
(N0 = N1 = 2, P0 = P1 = 5 series).

.. list-table:: Attempts to cover more corners
   :header-rows: 1

   * - Rule
     - Span of the ratio
     - Corners inside
   * - two coarse bits for 4 series counts and one fine bit for nfet spares,
       evenest steps
     - 7 times
     - 6
   * - any 8 of the 24 combinations, evenest steps first
     - 3.4 times
     - 6
   * - any 8 of the 24 combinations, widest span first (the rule in use)
     - 22 times
     - 6

None reached ``sf`` or ``fs``. The trim rows of ``array8x8`` at these
corners therefore stay in ``signoff/pending``, with the figures above, and
the tile still carries one code at every corner, as the architecture's
Trim and calibration section asks.
