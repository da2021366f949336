Cell benches
============

This page describes the benches of ``signoff/cells.toml``, how their decks
are made for each process and how you run them, and gives the results of
the sign-off. The benches hold the gates to the logic band of the
specification. Every low level must stay at or below 0.25 VDD and every high
level at or above 0.75 VDD, at 250 mV. The project's own ST gates drive and
load each cell under test, and only the supplies and the edge sources are
ideal.

Every die carries one trim code, the one that the calibration picks from its
replicas (Trim codes, The code of each process). Each process is therefore signed off on its own
cells, drawn at its code, at its own corners only.

Benches and processes
---------------------

.. list-table:: Benches of ``signoff/cells.toml``
   :header-rows: 1

   * - Bench
     - Template
     - Cell under test
     - Rows
     - Described in
   * - ``not``
     - ``benches/not.sp``
     - ``st_not``
     - ``not_low``, ``not_high``
     - Schmitt-trigger NOT
   * - ``not_nonmerged``
     - ``benches/not_nonmerged.sp``
     - ``st_not_nonmerged``
     - ``not_nonmerged_low``, ``not_nonmerged_high``
     - Schmitt-trigger NOT
   * - ``middle``
     - ``benches/middle.sp``
     - ``st_not``
     - ``middle_node`` (stretch)
     - Schmitt-trigger NOT
   * - ``pair``
     - ``benches/pair.sp``
     - ``st_not``
     - ``pair_resolves_and_holds`` (stretch)
     - Schmitt-trigger NOT
   * - ``nand2``
     - ``benches/nand2.sp``
     - ``st_nand2``
     - ``nand2_low``, ``nand2_high``
     - this page
   * - ``nand2_nonmerged``
     - ``benches/nand2_nonmerged.sp``
     - ``st_nand2_nonmerged``
     - ``nand2_nonmerged_low``, ``nand2_nonmerged_high``
     - this page
   * - ``clocked``
     - ``benches/clocked.sp``
     - ``write_driver``, ``keeper``
     - ``write_driver_low``, ``write_driver_high``, ``keeper_low``,
       ``keeper_high`` and the four ``_fought_`` rows of both gates
     - this page

Each bench runs once for each process, under its name with the process
added, on the cells of that process and at that process's corners only.

.. list-table:: Processes of the sign-off (``sizing/codes.toml``)
   :header-rows: 1

   * - Process
     - Code
     - Corners
     - Benches
   * - tt
     - 5
     - ``tt_25``, ``tt_0``, ``tt_50``
     - ``not_tt``, ``not_nonmerged_tt``, ``middle_tt``, ``pair_tt``,
       ``nand2_tt``, ``nand2_nonmerged_tt``, ``clocked_tt``
   * - ss
     - 4
     - ``ss_0``, ``ss_50``
     - the same names ending in ``_ss``
   * - ff
     - 6
     - ``ff_0``, ``ff_50``
     - the same names ending in ``_ff``
   * - sf
     - 0, the nearest code
     - ``sf_0``, ``sf_50``
     - the same names ending in ``_sf``
   * - fs
     - 6, the nearest code
     - ``fs_0``, ``fs_50``
     - the same names ending in ``_fs``

The rows carry the process in the same way. The row ``nand2_low_fs`` judges
the figure ``nand2_fs.low_max``, and the project's row
``keeper_fought_low_fs`` judges ``clocked_fs.keeper_fought_low_max``. Each
row names its cell through the ``[vars]`` of the configuration, so
``$st_nand2_at_fs`` stands for ``st_nand2_code6``. The rows ``not_low``,
``not_high``, ``nand2_low``, ``nand2_high`` and ``middle_node`` of every
process are in the locked limits file, ``signoff/cells.limits.toml``, and
the project adds the others.

Processes with the same code share one drawn cell. The benches ``nand2_ff``
and ``nand2_fs`` therefore run the same ``st_nand2_code6`` at the corners of
two processes.

Decks and configurations
------------------------

The templates in ``benches/`` name the plain cells, such as ``st_not`` and
``st_nand2``. ``make`` runs ``python -m wimcells.configs --decks``, which
writes one deck for each bench and process into ``build/benches/``, such as
``build/benches/nand2_fs.sp``. A deck is its template with the cell of every
instance line renamed to the process's cell (``st_nand2`` becomes
``st_nand2_code6`` in ``nand2_fs.sp``), and its first line says so. Nothing
else in the template changes.

The command stops, naming the template and the line, when an instance names
a cell that it does not know, when an instance line goes on over a ``+``
line, and when a template has no instance at all. Edit the template, never a
deck. ``make`` writes the decks again whenever a template,
``sizing/codes.toml``, ``sizing/trim.toml``, a limits file or the command
itself changes.

Both configurations, ``signoff/cells.toml`` and ``signoff/array8x8.toml``,
are generated too. ``python -m wimcells.configs`` without ``--decks`` writes
them from the table of benches and rows in ``wimcells/configs.py``, the codes
in ``sizing/codes.toml`` and the trim codes in ``sizing/trim.toml``, and it
writes the decks as well. To add or change a bench, you edit its template
and its entry in that table, run the command and commit the configurations
that it wrote. ``tests/test_configs.py`` fails when a committed configuration
differs from what the command writes.

Running a bench
---------------

You run one bench at one corner with

.. code-block:: sh

   signoff sim signoff/cells.toml nand2_fs --corner fs_50

You can name several benches, and several corners with commas between them,
such as ``--corner fs_0,fs_50``. ``-j N`` sets the number of cores, and
``--schematic`` runs the schematic netlists in place of the extracted ones.
``signoff help spec`` describes the other options.

``--corner`` takes the place of the corners of every row. You can run
``nand2_fs --corner tt_25`` while designing, which puts the fs cells at a tt
corner, but only a process's own corners are signed off.

``signoff sim`` empties its output folder first, and by default that is
``build/signoff/cells/``, which also holds the last ``signoff run``. Give
``--out`` another folder when you want to keep that run. Each corner of a
bench leaves its deck, its ngspice log, the waveform ``levels.txt`` and the
post script's output in a folder of its own.

The ``nand2`` and ``nand2_nonmerged`` benches simulate 195.1 ms in steps of
at most 20 us, and the ``clocked`` bench simulates 33.2 ms in steps of at
most 10 us. These two are the longest benches. The time of each bench on
the present cells has not been recorded.

The post script
---------------

The level benches write every gate output with ``wrdata`` and leave the
judgement to ``wimcells/measure/levels.py``. The script samples each node at
the end of each hold and again ``--settle`` earlier, and fails the run if
the node moved by more than 1 % of VDD between the two samples. It then
prints the highest level of any output that should be low (``low_max``) and
the lowest level of any output that should be high (``high_min``), as shares
of VDD.

The ``nand2`` and ``clocked`` benches sample twice 1 ms apart
(``--settle 1m``), not 20 us apart as the ``not`` bench does. A slow rise
through a pfet stack moves by less than 1 % in 20 us long before it has
settled, so only the wider gap catches a hold that is too short.

Each bench runs 0.1 ms past its last sample. The post script takes a sample
time that misses the waveform's end by rounding alone as that end.

The option ``--prefix NAME`` puts ``NAME_`` before every printed figure, so
that one bench can print several groups. The script refuses a prefix that is
not lower-case letters, digits and underscores.

NAND2 bench
-----------

Circuit
~~~~~~~

``benches/nand2.sp`` drives each input of the cell under test through two
gates, so that each kind of gate drives one input. The table names the
cells of the template, and each deck takes them at its process's code.

.. list-table:: Gates of the nand2 bench
   :header-rows: 1

   * - Instance
     - Cell
     - Inputs
     - Output
     - Use
   * - ``xtie``
     - ``st_not``
     - ground rail
     - ``high``
     - ties the spare input of every other ``st_nand2`` high
   * - ``xdrive_a1``
     - ``st_not``
     - ``edge_a``
     - ``a1``
     - first driver of A
   * - ``xdrive_a2``
     - ``st_nand2``
     - ``a1``, ``high``
     - ``a``
     - drives input A
   * - ``xdrive_b1``
     - ``st_nand2``
     - ``high``, ``edge_b``
     - ``b1``
     - first driver of B
   * - ``xdrive_b2``
     - ``st_not``
     - ``b1``
     - ``b``
     - drives input B
   * - ``xdut``
     - ``st_nand2``
     - ``a``, ``b``
     - ``y``
     - cell under test
   * - ``xload1``
     - ``st_not``
     - ``y``
     - ``z1``
     - load
   * - ``xload2``
     - ``st_nand2``
     - ``y``, ``high``
     - ``z2``
     - load

``benches/nand2_nonmerged.sp`` is the same bench with every gate in the
non-merged style, as ``not_nonmerged`` is for ``st_not``. A test keeps the
two templates equal apart from the cell names.

Sequence
~~~~~~~~

The inputs step through 13 states, which hold each of the four input states
and take each of the 12 transitions between them once. Each state holds
15 ms, and each edge takes 75 us. The post script samples at the end of each
state, just before the next edge starts.

.. list-table:: States of the nand2 bench
   :header-rows: 1

   * - State
     - Sampled at
     - A
     - B
     - Y
   * - 1
     - 15 ms
     - 0
     - 0
     - 1
   * - 2
     - 30 ms
     - 0
     - 1
     - 1
   * - 3
     - 45 ms
     - 0
     - 0
     - 1
   * - 4
     - 60 ms
     - 1
     - 0
     - 1
   * - 5
     - 75 ms
     - 0
     - 0
     - 1
   * - 6
     - 90 ms
     - 1
     - 1
     - 0
   * - 7
     - 105 ms
     - 0
     - 1
     - 1
   * - 8
     - 120 ms
     - 1
     - 0
     - 1
   * - 9
     - 135 ms
     - 0
     - 1
     - 1
   * - 10
     - 150 ms
     - 1
     - 1
     - 0
   * - 11
     - 165 ms
     - 1
     - 0
     - 1
   * - 12
     - 180 ms
     - 1
     - 1
     - 0
   * - 13
     - 195 ms
     - 0
     - 0
     - 1

At the change from AB = 10 to 01 and back, both inputs move at once and pass
through a short state in between, because their driver chains differ.

The states hold 15 ms because the single-code sign-off run at commit 970eede
found the non-merged bench's output still moving at the end of a 10 ms state
at sf, 0 C. How long the outputs of the present cells take to settle has not
been read from the waveforms. The 1 ms settle check fails a run whose output
still moves rather than printing an unsettled level.

Every gate output is in the expectation. ``high`` stays 1, ``a`` and ``b``
follow A and B, ``a1`` and ``b1`` are their inverses, and ``z1`` and ``z2``
are the inverse of ``y``.

Figures
~~~~~~~

Each figure and row ends in the process, written ``P`` in the table.

.. list-table:: Figures of the nand2 benches
   :header-rows: 1

   * - Figure
     - Row
     - Limit
     - What it is
   * - ``nand2_P.low_max``
     - ``nand2_low_P``
     - at most 0.25 VDD
     - highest settled low level of any gate output
   * - ``nand2_P.high_min``
     - ``nand2_high_P``
     - at least 0.75 VDD
     - lowest settled high level of any gate output
   * - ``nand2_nonmerged_P.low_max``
     - ``nand2_nonmerged_low_P``
     - at most 0.25 VDD
     - the same for the non-merged bench
   * - ``nand2_nonmerged_P.high_min``
     - ``nand2_nonmerged_high_P``
     - at least 0.75 VDD
     - the same for the non-merged bench

Clocked bench
-------------

Circuit
~~~~~~~

``benches/clocked.sp`` holds six clocked gates. The edge source drives the
``st_not`` ``xdata``, whose output ``data`` feeds one more ``st_not`` in front
of the data input A of each clocked gate, so every A follows the edge. Two
``st_not`` set the write line levels. ``xhigh`` has its input on the ground
rail and gives ``high``, and ``xlow`` inverts it to ``low``.

.. list-table:: Clocked gates of the bench
   :header-rows: 1

   * - Instance
     - Cell
     - W
     - WB
     - Output held by
     - Loads
   * - ``xdriver``
     - ``write_driver``
     - ``high``
     - ``low``
     - nothing (enabled)
     - two ``st_not``
   * - ``xkeeper``
     - ``keeper``
     - ``low``
     - ``high``
     - nothing (enabled)
     - two ``st_not``
   * - ``xdriver_off1``
     - ``write_driver``
     - ``low``
     - ``high``
     - an ``st_not`` driving 1
     - one ``st_not``
   * - ``xdriver_off0``
     - ``write_driver``
     - ``low``
     - ``high``
     - an ``st_not`` driving 0
     - one ``st_not``
   * - ``xkeeper_off1``
     - ``keeper``
     - ``high``
     - ``low``
     - an ``st_not`` driving 1
     - one ``st_not``
   * - ``xkeeper_off0``
     - ``keeper``
     - ``high``
     - ``low``
     - an ``st_not`` driving 0
     - one ``st_not``

In a disabled copy, the gate's output shares its node with the output of an
``st_not`` whose input sits on ``low`` or ``high``. That ``st_not`` must win,
so the node must stay in the band whatever data the disabled gate sees.

Sequence
~~~~~~~~

The edge holds low for 3 ms, rises, holds high for 15 ms, falls and holds
low for 15 ms. The post script samples at 3, 18.05 and 33.1 ms, at the end of
each hold, and again 1 ms earlier. Each disabled copy meets each data value
for one hold, and one of the two values drives against the held value. How
long the data drivers of the present cells take to settle after an edge has
not been read from the waveforms.

Figures
~~~~~~~

The post script runs once for each group with its own prefix. The enabled
groups include ``data``, ``high`` and ``low``. Each fought group includes the
held outputs, their loads and the data drivers of the disabled copies. Each
figure and row ends in the process, written ``P`` in the table.

.. list-table:: Figures of the clocked bench
   :header-rows: 1

   * - Figure
     - Row
     - Limit
     - Outputs in the group
   * - ``clocked_P.write_driver_low_max``
     - ``write_driver_low_P``
     - at most 0.25 VDD
     - enabled write driver, its drivers, loads and write lines
   * - ``clocked_P.write_driver_high_min``
     - ``write_driver_high_P``
     - at least 0.75 VDD
     - the same
   * - ``clocked_P.keeper_low_max``
     - ``keeper_low_P``
     - at most 0.25 VDD
     - enabled keeper, its drivers, loads and write lines
   * - ``clocked_P.keeper_high_min``
     - ``keeper_high_P``
     - at least 0.75 VDD
     - the same
   * - ``clocked_P.write_driver_fought_low_max``
     - ``write_driver_fought_low_P``
     - at most 0.25 VDD
     - both disabled write drivers, their held outputs, loads and data drivers
   * - ``clocked_P.write_driver_fought_high_min``
     - ``write_driver_fought_high_P``
     - at least 0.75 VDD
     - the same
   * - ``clocked_P.keeper_fought_low_max``
     - ``keeper_fought_low_P``
     - at most 0.25 VDD
     - both disabled keepers, their held outputs, loads and data drivers
   * - ``clocked_P.keeper_fought_high_min``
     - ``keeper_fought_high_P``
     - at least 0.75 VDD
     - the same

Results
-------

The results come from ``signoff run signoff/cells.toml`` on the extracted
netlists, run on the working tree of the commit that adds them. The run
ended with the verdict FAIL. The levels of each cell are on its own page
(Schmitt-trigger NOT, Schmitt-trigger NAND2 and Keeper and write driver,
each under Signed-off levels).

.. list-table:: Rows of the drawn cells by process
   :header-rows: 1

   * - Process
     - Rows met
     - Rows that fail
   * - tt, code 5
     - all 16
     - none
   * - ss, code 4
     - 13 of 16
     - ``nand2_low_ss``, ``nand2_nonmerged_low_ss`` and
       ``write_driver_low_ss``, all at ss, 0 C
   * - ff, code 6
     - all 16
     - none
   * - sf, code 0
     - all 16
     - none
   * - fs, code 6
     - 15 of 16
     - ``keeper_fought_low_fs``, at fs, 50 C

The 16 rows of each process are the low and high rows of the ``not``,
``not_nonmerged``, ``nand2`` and ``nand2_nonmerged`` benches and the eight
rows of the ``clocked`` bench. Every ``not`` and ``not_nonmerged`` row and
every high row is met at every process. The four failing rows are listed in
``signoff/pending``.

Figures in bold miss their row.

.. list-table:: Stretch rows by process
   :header-rows: 1

   * - Process
     - ``middle_node``, largest gap (at most 0.05 VDD)
     - ``pair_resolves_and_holds``
   * - tt, code 5
     - 0.01935 VDD at 50 C, met at all three corners
     - met at all three corners
   * - ss, code 4
     - **0.314088** VDD at 0 C, missed at both corners
     - missed at 0 C, met at 50 C
   * - ff, code 6
     - 0.00445 VDD at 50 C, met at both corners
     - met at both corners
   * - sf, code 0
     - **0.064817** VDD at 0 C, missed at 0 C, met at 50 C
     - met at both corners
   * - fs, code 6
     - **0.056129** VDD at 50 C, missed at 50 C, met at 0 C
     - missed at both corners

The same run reports these items as well.

* The ``latch``, ``decoder`` and ``outmux`` rows of every process fail,
  because the bitcell, ``decoder3to8`` and ``outmux8`` are not drawn yet and
  their benches do not exist. ``signoff/pending`` lists them. The stretch
  rows ``hold_margin``, ``write_margin`` and ``bitcell_area`` are not
  measured for the same reason.
* ``st_not_code1`` to ``st_not_code3`` pass DRC, LVS and extraction, but no
  bench runs them, because no process carries their codes. ``make codes``
  sweeps them as the tile's replicas (Trim codes, The code of each process).
* Mismatch was not simulated.
* The run read a pending list that still held the row
  ``write_driver_fought_*_fs``, and it failed that row because nothing
  failed under it. ``signoff/pending`` no longer holds it.

Known problems
--------------

The four rows that fail are listed in ``signoff/pending``. The table gives
each figure at both corners of its process.

.. list-table:: Rows that fail, shares of VDD
   :header-rows: 1

   * - Row
     - Limit
     - At 0 C
     - At 50 C
   * - ``nand2_low_ss``
     - at most 0.25
     - **0.340835**
     - 0.074017
   * - ``nand2_nonmerged_low_ss``
     - at most 0.25
     - **0.346582**
     - 0.11593
   * - ``write_driver_low_ss``
     - at most 0.25
     - **0.349251**
     - 0.084811
   * - ``keeper_fought_low_fs``
     - at most 0.25
     - 0.14127
     - **0.452761**

The three rows at ss fail only through the zero-area junctions of the
extracted netlists (next section). With those junctions mended they are met
with a wide margin, so their pending rows start with ``tool:``.

The keeper's fought low row at fs, 50 C is a failure of the cell. Its figure
is the output of the disabled keeper that an st_not holds at 0 while the
keeper's input asks for 1 (``keeper_off0_y``), so the keeper's pull-up leaks
through its cut pair against the held 0. The bench's write lines come from
st_not gates at 0.94 and 0.0145 VDD. A DC operating point of the extracted
keeper with its hold and load gates at fs, 50 C, the hold gate's input at
VDD, puts that output at 0.224 VDD with the write lines and the keeper's
input at the rails, and at 0.377 VDD with the write lines at the bench's
levels, against 0.452761 VDD in the bench, whose hold gate's input is the
0.94 VDD write line. Two runs of the bench did not mend the row.

* With the zero-area junctions mended (next section) the figure stays at
  0.452759 VDD.
* With the keeper's shunt PS cut from 8 series fingers to one (every inner
  node of the chain joined to VSS in the extracted keeper), the held 0 stays
  at 0.0357 VDD, but the held 1 of the other disabled keeper sags to
  0.7594 VDD, its load's output stays at 0.685 VDD, which then fails the
  same row, and the enabled keeper's high level falls from 0.933366 to
  0.879154 VDD. The long chain of R15 trades the held 0 for the held 1.

The stretch rows miss in two ways. The ``middle_node`` gap passes 0.05 VDD
at both ss corners, at sf, 0 C and at fs, 50 C. The ``pair`` bench misses its
hold at ss, 0 C and at both fs corners. With the zero-area junctions mended
the gap falls to 0.010158 VDD at ss, 0 C and 0.000333 VDD at sf, 0 C, and
stays above 0.05 VDD at ss, 50 C (0.089305) and fs, 50 C (0.056129), where
the solver's middle node XN with the input low lies 22 mV and 14 mV below
the simulated one. The ``pair`` bench still misses its hold at the same three
corners.

Zero-area junctions
-------------------

Magic's extraction, which the sign-off runs, puts the whole diffusion area
and perimeter of a net on one device and writes ``as=0 ps=0`` for the side
of every other device on that net. The kit's BSIM4 model treats a side that
has neither area nor perimeter as a default junction with a saturation
current of 1e-14 A, and drops the gate-edge term that a drawn side keeps. In
a design whose wells sit at their rails every junction is reverse biased and
the default does not show. Here the p-well sits at VDD, so every nfet side
below VDD is forward biased by up to 250 mV, and each zero-area side then
passes 1e-14 A (exp(V / (njs VT)) - 1), 37 pA at ss, 0 C, against 0.02 pA
for a side of one drawn finger. The spares that a code leaves out sit on the
middle node XN with both sides on it. At code 4 ``st_not`` has 25 of them,
and with its input high they hold XN at 27.5 mV where the solver finds
0.02 mV, and raise the output to the same 27.5 mV. Removing the 25 spares
from the extracted netlist brings XN down to 0.02 mV.

``python -m wimcells.standin`` (``make standin``) mends the extracted
netlists by giving each such side an area of 1e-6 square microns. The model
then sums its own terms again, the side's gate-edge junction and its share
of the net's area, which stays counted on the other device. For each row of
``benches/standin.toml`` it runs the row's bench from ``signoff/cells.toml``
at every corner of the row on the mended cells, and once as extracted at the
reference corner, with the process's models from the kit's
``sky130.lib.spice``, and reads the figure with the bench's own post script.
It fails unless every row misses its limit as extracted and meets it when
mended, so a row whose failure has another cause cannot stay behind a
``tool:`` reason. CI runs it after the sign-off.

.. list-table:: Rows of the stand-in, shares of VDD
   :header-rows: 1

   * - Row
     - As extracted at ss, 0 C
     - Mended at ss, 0 C
     - Mended at ss, 50 C
   * - ``nand2_low_ss``
     - 0.3408
     - 0.01416
     - 0.05392
   * - ``nand2_nonmerged_low_ss``
     - 0.3466
     - 0.01643
     - 0.09844
   * - ``write_driver_low_ss``
     - 0.3493
     - 0.01697
     - 0.0615

These figures come from ``python -m wimcells.standin``, copied into a clean
clone of commit a604520 after the CI run of that clone. The figures as extracted agree with the
sign-off's to the fourth digit, although the stand-in loads the models
through ``sky130.lib.spice`` and the sign-off through the kit's continuous
model files. ``tests/test_standin.py`` checks the default junction by hand:
one ngspice ``op`` of a spare at ss, 0 C, both sides on one grounded net and
the well at 250 mV, gives 36.98 pA for the zero-area source against
36.97 pA from 1e-14 A (exp(0.25 V / (1.2928 VT)) - 1), and 0.024 pA mended.

The mending does not depend on the tiny area. With each net's area and
perimeter spread evenly over every fet side on it instead, by a script outside
the repository, the same sign-off decks at ss, 0 C gave 0.013939 VDD for
``nand2_low_ss`` and 0.016701 VDD for ``write_driver_low_ss``, within
0.0003 VDD of the stand-in's figures.

No other row changes its verdict with the mending. Each of the 77 run
decks that the sign-off of that CI run wrote was run again in ngspice with
its cells mended and read with its own post script, by a shell loop outside
the repository. Of its 198 figures, one for each row at each of its corners,
five moved from a miss to a pass and none the other way. They are the three
rows above at ss, 0 C and the ``middle_node`` stretch row at ss, 0 C and at
sf, 0 C. The largest moves were at ss, 0 C, where every low level fell by
0.11 to 0.33 VDD. No figure moved towards its
limit by more than 0.0004 VDD.

How the figures were checked
----------------------------

``tests/test_nand2_bench.py`` runs the ``nand2`` template with the cells of
tt's code, 5, on their schematic netlists at tt, 25 C, checks that ``a`` and
``b`` follow the 13 states, and compares its figures with the operating
points of the same gates at each of the four input states.
``tests/test_clocked_bench.py`` does the same for the four groups of the
``clocked`` bench with the edge held at each rail. Both compare the figures
within 0.005 VDD, so a swapped expectation, a swapped edge or a factor of two
in a level would show. Both files also check the
post expectations of ``signoff/cells.toml`` against a hand model of the
gates, and that every gate output of the clocked bench is expected.

``tests/test_configs.py`` checks that every process has every bench, that
each deck names only the cells of its process's code and differs from its
template only in those names, that processes with one code share a cell, and
that a template which cannot be renamed fails with a message that names the
fault.
