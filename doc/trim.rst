Trim codes
==========

A trim code is a metal option. It bypasses series fingers of the pull-up
drivers and straps parallel spares into the pull-down drivers, and nothing
below local interconnect changes from one code to the next. Every die
carries one code on all of its gates, the one that the calibration picks
from the die's own replicas at wafer test. The project therefore signs off
each process (tt, ss, ff, sf and fs) at the code that the calibration picks
there, at that process's corners only.

Two commands make the tables of this page. ``make sizing`` chooses the codes
and writes them to ``sizing/trim.toml``, and ``make codes`` picks the code of
each process from sweeps of the extracted replicas and writes it to
``sizing/codes.toml``. The build reads both files and never writes them.

How a code is built
-------------------

Each process's own search picks drive counts for ``st_not`` at that
process's corners (Sizing, The search). The ladder holds every one of them
as a code, and the strongest and the weakest pull-up of its grid as well,
because the solver's window can miss a corner that an extracted replica
reaches only there. Its grid is the search's with N0 = N1 of 1 added,
which gives the strongest pull-up of all. The ladder then adds codes while
one puts a further corner inside 0.4 to 0.6 VDD, and splits every step of
the strength ratio larger than 3 where the grid has a combination inside
it (Sizing, The trim ladder).

P0 and P1 of ``st_not`` are drawn with 8 series fingers each, and N0 and N1
with the 1 finger of code 0 and the 15 spares that the codes with 16
fingers need. The cells are drawn at code 0, which has the fewest nfet
fingers, because a code can only strap spares in.

The strength ratio of a code is the on-current of P0 and P1 in series over
the on-current of N0 and N1 in series, solved at tt, 25 C. Code 0 has the
strongest pull-up, for corners where the pfet is weak, and each higher code
weakens the pull-up against the pull-down, for corners where the pfet is
strong. The ratio must fall strictly from one code to the next, and no two
codes may have the same fingers. ``tests/test_sizing_search.py``,
``tests/test_sizing_process.py`` and ``tests/test_sizing_trim_file.py``
check these rules.

The codes
---------

These figures are the solver's, from ``make sizing`` on the working tree of
the commit that adds the settling solver. The rise and fall figures of
every code at every corner are in ``sizing/trim.toml``.

.. list-table:: Codes (``sizing/trim.toml``)
   :header-rows: 1

   * - Code
     - P0 and P1, series fingers each
     - N0 and N1, parallel fingers each
     - Strength ratio
     - Corners inside the window
     - Process whose search picked it
   * - 0
     - 1
     - 1
     - 44.2
     - sf, 50 C
     -
   * - 1
     - 1
     - 2
     - 22.1
     - none
     - sf
   * - 2
     - 3
     - 1
     - 11.7
     - none
     -
   * - 3
     - 1
     - 6
     - 7.37
     - ss, 0 C
     -
   * - 4
     - 4
     - 2
     - 4.23
     - ss, 0 C
     -
   * - 5
     - 2
     - 8
     - 2.33
     - ss, 0 C and 50 C
     - ss
   * - 6
     - 5
     - 6
     - 1.10
     - tt at 0, 25 and 50 C, ss, 50 C
     -
   * - 7
     - 4
     - 16
     - 0.529
     - tt at 0, 25 and 50 C, ss, 50 C
     - tt
   * - 8
     - 5
     - 16
     - 0.414
     - tt at 0, 25 and 50 C, ff, 50 C
     - ff
   * - 9
     - 7
     - 16
     - 0.288
     - tt at 0, 25 and 50 C, ff at 0 and 50 C
     - fs
   * - 10
     - 8
     - 16
     - 0.250
     - tt at 0, 25 and 50 C, ff at 0 and 50 C
     -

Codes 0 and 10 are the strongest and the weakest pull-up of the grid. By
the solver, the codes put 8 of the 11 corners inside the window, and no
code puts sf, 0 C or either fs corner there.

A code acts on every gate of the tile, not only on ``st_not``. It bypasses
the same number of series fingers in every pull-up drive group and straps
spares into every pull-down drive group in the proportion of ``st_not``'s
N0. The nfet cut pair NC1 and NC2 of the write driver and the keeper's NC
take spares like N0. ``sizing/trim.toml`` lists the fingers of every group
of ``st_nand2``, ``keeper`` and ``write_driver`` at each code, and
``wimcells.codes.at_code`` applies them.

The code of each process
------------------------

``make codes`` draws ``st_not`` at every code (these are the tile's
replicas), and sweeps each one at every process at 25 C and 0.25 V. It
sweeps the build's own extracted netlists in ``build/spread/``, the same
ones that the sign-off simulates (Cell benches, Extracted netlists). The input of a replica comes from an ideal
source, because ``RIN`` is a port of the tile, and one more ``st_not`` of the
same code loads its output. The input rises from 0 to ``VDDR`` and falls back
in steps of 2 mV within one DC sweep, so the fall starts from the rise's last
point and keeps the hysteresis. ``wimcells.calibrate`` then picks each
process's code from these sweeps, as it would on a die. The sweeps are
committed in ``sizing/replicas/``, one file for each process in the format
of the section on calibrating a die below.

The table gives ``sizing/codes.toml`` as ``make codes`` wrote it on the
working tree of the commit that adds the settling solver.

.. list-table:: Code of each process (``sizing/codes.toml``)
   :header-rows: 1

   * - Process
     - Code
     - Rising point, share of VDD
     - Falling point, share of VDD
     - Codes inside 0.4 to 0.6 VDD at 25 C
   * - tt
     - 7
     - 0.531
     - 0.500
     - 6 to 10
   * - ss
     - 5
     - 0.524
     - 0.516
     - 4, 5, 6
   * - ff
     - 10
     - 0.555
     - 0.516
     - 9, 10
   * - sf
     - 0 (nearest)
     - 0.476
     - 0.397
     - none
   * - fs
     - 9 (nearest)
     - 0.827
     - 0.820
     - none

At sf and fs no code puts both points inside the window. Those processes
carry the nearest code, the file marks them ``inside = false``, and
``make codes`` warns about them. What the codes cannot cover, below, gives
both misses. The output of a replica never crosses ``VDDR``/2 at fs for
codes 0 to 5 and at ff for code 0, so those codes have no switching points
there.

Processes with the same code share one drawn cell. With the codes above the
build draws every cell at codes 0, 5, 7, 9 and 10, and ``st_not`` also at
codes 1, 2, 3, 4, 6 and 8, as the tile's replicas.

Before the build had its own extracted netlists, ``make codes`` swept
Magic's, in which most device sides had no diffusion and the kit's model
gave each of them a default junction. On the 7-code ladder before the
settling solver, those sweeps picked code 4 at ss (0.565 and 0.542 VDD) and
put sf's code 0 at 0.421 and 0.398 VDD. The run of ``make codes`` on the
working tree of the commit that adds the build's netlists moved ss to code
3 of that ladder, and put its code 4 at ss at 0.492 and 0.421 VDD. Cell
benches, Extracted netlists, gives how the empty sides lift the middle node
XN at ss.

Running the sweeps
~~~~~~~~~~~~~~~~~~

Each code at each process has a circuit and an ngspice run of its own, 55
runs for the 11 codes at 5 processes. ``make codes`` keeps one run going on
each core that it may use, so ``taskset`` narrows it, and the sweeps are the
same whatever the number of cores. On the working tree of commit 95012cb
a run took about 5 s, and about 4.5 s of that went to parsing the kit's
``sky130.lib.spice``.

The runs cannot share that parse. These trials ran on the 7-code ladder
and the sweeps of commit 95012cb. An unconnected source added to the deck of
code 2 at ff moved the step at which its output falls on the rise from
0.202 V to 0.208 V, and so did a swap of the deck's two instance lines. A
deck that held all seven replicas of a process therefore missed the
committed sweeps of that commit by up to 228 mV, and one that gave each
replica an input of its own by up to 158 mV. One ngspice session that
sourced the seven decks in turn gave the committed sweeps, but it parsed the
library again for each deck and more slowly each time. One process took
227 to 276 s that way, against about 35 s for its seven runs one after
another.

``make codes`` took 81 s for its 55 runs, 8 at a time, on the working tree
of the commit that adds the settling solver. The 2-core time is the
``codes`` step of CI (CI budget).

What the codes cannot cover
---------------------------

The specification asks, at every corner, for at least one code that puts
the replica's trip point between 0.4 and 0.6 VDD. The extracted replicas at
25 C meet it at tt, ss and ff and miss it at sf and fs. At 25 C the best
code misses by 0.003 VDD in its falling point at sf, and by more than 0.2
VDD in both points at fs. The sf row binds at 0 C and 50 C, and ``make
codes`` sweeps the replicas at 25 C only. At sf, 0 C, a corner of the row,
the solver puts code 0's falling point at 0.346 VDD (``sizing/trim.toml``),
so the miss there is about 0.054 VDD. Three attempts were made at each
process. The figures in the tables are the replica's switching points at
the process and 25 C, as shares of VDD.

Two kinds of run give them. The extracted replica is ``make codes`` on the
working tree of the commit that adds the settling solver, with the 9-code
ladder that its search first gave or with the committed 11-code ladder.
The schematic deck is the deck of the Trim range study of the ST NOT
(``studies/trim_range/st_not_trim.sp``), with unit fingers and no
extraction, run at the counts given. The schematic deck does not read like
the extracted replica. At sf it gives 0.410 and 0.355 VDD at N0 = 2 and
P0 = 1, against 0.404 and 0.341 VDD for the extracted replica, so compare
its figures with each other, not with the window's edge.

.. list-table:: Attempts at sf
   :header-rows: 1

   * - Attempt
     - Counts (N0 = N1 parallel, P0 = P1 and P2 series)
     - Run
     - Rising point
     - Falling point
   * - First, the strongest code of the 9-code ladder
     - N0 = 2, P0 = 1, P2 = 8
     - extracted replica, 9 codes
     - 0.404
     - 0.341
   * - Second, the ladder extended to N0 = 1, code 0 of the committed ladder
     - N0 = 1, P0 = 1, P2 = 8
     - extracted replica, 11 codes
     - 0.476
     - 0.397
   * - Third, P2 changed at code 0
     - N0 = 1, P0 = 1, P2 = 4
     - schematic deck
     - 0.474
     - 0.399
   * -
     - N0 = 1, P0 = 1, P2 = 8
     - schematic deck
     - 0.474
     - 0.403
   * -
     - N0 = 1, P0 = 1, P2 = 12
     - schematic deck
     - 0.474
     - 0.407
   * -
     - N0 = 1, P0 = 1, P2 = 16
     - schematic deck
     - 0.474
     - 0.407

The second attempt gives the best figure, and sf carries code 0. In the
third, P2 = 12 raises the deck's falling point by 0.004 VDD over P2 = 8,
which would bring the extracted falling point at 25 C to about 0.401 VDD.
That estimate does not reach the window at sf, 0 C. P2 is
shared by every code, no code changes it, and the search picked 8 series
for the contest of a held 1 at fs (R20 of Design review), so P2 = 12 is not
drawn.

.. list-table:: Attempts at fs
   :header-rows: 1

   * - Attempt
     - Counts (N0 = N1 parallel, P0 = P1 and P2 series)
     - Run
     - Rising point
     - Falling point
   * - First, the weakest code of the 9-code ladder
     - N0 = 16, P0 = 7, P2 = 8
     - extracted replica, 9 codes
     - 0.827
     - 0.820
   * - First, code 9 of the committed ladder
     - N0 = 16, P0 = 7, P2 = 8
     - extracted replica, 11 codes
     - 0.827
     - 0.820
   * - First, code 10 of the committed ladder
     - N0 = 16, P0 = 8, P2 = 8
     - extracted replica, 11 codes
     - 0.842
     - 0.796
   * - Second, more parallel nfets
     - N0 = 16, P0 = 8, P2 = 8
     - schematic deck
     - 0.857
     - 0.834
   * -
     - N0 = 24, P0 = 8, P2 = 8
     - schematic deck
     - 0.837
     - 0.814
   * -
     - N0 = 32, P0 = 8, P2 = 8
     - schematic deck
     - 0.821
     - 0.798
   * -
     - N0 = 48, P0 = 8, P2 = 8
     - schematic deck
     - 0.797
     - 0.778
   * - Third, another P2 length
     - N0 = 16, P0 = 8, P2 = 2
     - schematic deck
     - 0.681
     - 0.681
   * -
     - N0 = 32, P0 = 8, P2 = 2
     - schematic deck
     - 0.663
     - 0.663
   * -
     - N0 = 16, P0 = 8, P2 = 4
     - schematic deck
     - 0.789
     - 0.785
   * -
     - N0 = 16, P0 = 8, P2 = 16
     - schematic deck
     - 0.905
     - 0.878

The best drawn figure is code 9's, and fs carries code 9. Tripling the
nfets moves the points by 0.06 VDD, and no P2 length of the third attempt
reaches 0.6 VDD. At fs the pfet's on-current exceeds the nfet's by about
two decades at 250 mV, and each decade of the strength ratio moves the
switching points by about 0.24 VDD in these sweeps, so fs would need
roughly ten times the present nfet width, and more if the points move as
slowly as in the second attempt. A ladder that changes only metal draws
every code from the same 16 nfet fingers per group and cannot reach that.

The trim rows of ``array8x8`` at sf and fs therefore stay in
``signoff/pending``, with the best figures above, those of code 0 at sf and
of code 9 at fs.

Five rules for choosing the codes have been run with ``make sizing``. The
first three ran on the counts that the search picked at that time
(N0 = N1 = 2, P0 = P1 = 5 series), before each process had its own search.
The fourth ran on the per-process search before the settling solver, and
the fifth is the rule in use. The corners inside count the solver's
corners of 11 that some code puts inside the window.

.. list-table:: Rules for choosing the codes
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
   * - any 8 of the 24 combinations, widest span first
     - 22 times
     - 6
   * - the ladder of each process's search, 7 codes, steps of at most 3
       where the grid allows
     - 65 times
     - 7
   * - the same ladder over N0 = N1 of 1 as well, with the grid's
       strongest and weakest pull-up, 11 codes (the rule in use)
     - 177 times
     - 8

Cells at a code
---------------

The build draws every cell at a code under a name that ends in the code,
such as ``st_nand2_code7``, and ``signoff/cells.toml`` names the cell of each
process in its ``[vars]`` (``st_nand2_at_tt = "st_nand2_code7"``).

.. list-table:: Cells that the build draws
   :header-rows: 1

   * - Cell
     - Codes
   * - ``st_not_code{K}``
     - every code of ``sizing/trim.toml``
   * - ``st_not_nonmerged_code{K}``, ``st_nand2_code{K}``,
       ``st_nand2_nonmerged_code{K}``, ``keeper_code{K}``,
       ``write_driver_code{K}``
     - every code that some process carries in ``sizing/codes.toml``

Every code of a cell comes from one placement. The cells are drawn at
code 0, where N0 and N1 of ``st_not`` have one nfet finger each and 15
spares, and the other pull-down drive groups have their share (N0A and N0B
of ``st_nand2`` have 2 fingers and 30 spares each). The rows are placed
with no bypassed finger and every spare left out, and each code only
rewires that placement. A bypassed finger has its inner nets joined to its group's
source, and a strapped spare has its outer diffusion tied to the other net
of its group and its gate to the group's input. A strapped spare is named
``_strapN`` in the netlist, where a spare that is left out keeps
``_spareN``. Each run of spares at a row end holds the spares of at most one
group that a code straps, because two such groups in one run would need a
diffusion break after an odd number of straps. Every metal 1 track that any
code needs keeps its place at every code, empty where that code needs none,
so that the rings around the rows stay where they are.

``tests/test_cells_at_code.py`` draws every cell at every code and checks
that the wells, diffusions, implants, poly and their contacts are the same
at every code, and that each cell at a code has the devices of that code.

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

    .venv/bin/python -m wimcells.calibrate die.csv --codes 11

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
