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

Calibrating a die
-----------------

Every die carries one replica ``st_not`` for each trim code, with a common
input ``RIN``, one output ``ROUT[k]`` for code k and their own supply
``VDDR``. At wafer test you sweep the replicas of a die at 25 C, and
``wimcells.calibrate`` picks the code that the die's metal option must carry.
The trim bench runs the same command on simulated sweeps.

Measuring the sweeps
~~~~~~~~~~~~~~~~~~~~

Hold ``VDDR`` at the tile's supply. Sweep ``RIN`` from 0 up to ``VDDR``, then
from ``VDDR`` back down to 0 without resetting the replicas, so that they
keep their hysteresis, and record every ``ROUT`` at every step. Write the
set values of ``RIN`` and ``VDDR``, not read-back values, because the command
requires one ``VDDR`` in every row and every ``RIN`` inside 0 to ``VDDR``. It
accepts a step up to a millionth of ``VDDR`` past either end of the range,
which a simulator's rounding can give.

Write the sweeps of one die into one CSV file that begins with the header
``code,sweep,vddr_v,rin_v,rout_v``, after any comment lines.

.. list-table:: Columns of the sweep file
   :header-rows: 1

   * - Name
     - Unit
     - Meaning
   * - ``code``
     -
     - trim code of the replica, a whole number from 0
   * - ``sweep``
     -
     - ``rise`` for the sweep from 0 up to ``VDDR``, ``fall`` for the sweep
       from ``VDDR`` down to 0
   * - ``vddr_v``
     - V
     - replica supply, the same in every row
   * - ``rin_v``
     - V
     - replica input at this step
   * - ``rout_v``
     - V
     - output of the replica of this code at this step

Each code needs one rising and one falling sweep, and the codes must run
from 0 without a gap. The rows of one sweep stay together in sweep order,
so ``rin_v`` rises strictly through a rising sweep and falls strictly
through a falling one, from one end of the range to the other. Codes and
sweeps may come in any order. Lines that begin with ``#`` and blank lines
are skipped, so you can note the die and the tester at the top.

Running the command
~~~~~~~~~~~~~~~~~~~

Run the command from the repository's root on the file of one die, with
the number of codes of ``sizing/trim.toml``, so that a die file that lacks a
replica fails::

    .venv/bin/python -m wimcells.calibrate die.csv --codes 8

A switching point is the input at which the output crosses ``VDDR``/2, found
by linear interpolation between the two steps on either side. On a rising
sweep it is the first step at which the output falls through ``VDDR``/2, and
on a falling sweep the first at which it rises through it. The command gives
both points as shares of ``VDDR``. Among the codes whose two points both lie
in 0.4 to 0.6, it picks the one whose larger distance from 0.5 is least.
Equal distances go to the smaller sum of both distances, and then to the
lower code. Shares are compared and printed to 6 decimal places.

The command prints the pick on standard output.

.. list-table:: Output lines
   :header-rows: 1

   * - Line
     - Meaning
   * - ``code = K``
     - the code that the die carries
   * - ``rise_ratio = X``
     - switching point of code K on the rising sweep, as a share of ``VDDR``
   * - ``fall_ratio = Y``
     - switching point of code K on the falling sweep, as a share of ``VDDR``

On standard error it prints a table of every code with its two points and
whether both lie in the window, so that the log of a run shows the whole
calibration. A code whose output never crosses ``VDDR``/2 in one of its
sweeps has no point there and cannot be picked. The command names each such
code on standard error and shows ``none`` for its missing point.

.. list-table:: Exit codes
   :header-rows: 1

   * - Exit code
     - Meaning
   * - 0
     - A code lies inside the window, and the three lines give it.
   * - 1
     - No code lies inside the window. The command says so on standard
       error, and the three lines give the nearest code by the same order.
   * - 2
     - The file cannot be read or used, or no code switches on both sweeps.
       Standard error names the file, the line and what is wrong, and
       nothing is printed on standard output.

A die that exits with 1 carries the nearest code, and its switching points
lie outside the specification. A run that exits with 2 gives the die no code.
Its message usually points to a file written with the wrong columns, a sweep
cut short or a replica that does not switch.
