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
     - 7
     - ``tt_25``, ``tt_0``, ``tt_50``
     - ``not_tt``, ``not_nonmerged_tt``, ``middle_tt``, ``pair_tt``,
       ``nand2_tt``, ``nand2_nonmerged_tt``, ``clocked_tt``
   * - ss
     - 5
     - ``ss_0``, ``ss_50``
     - the same names ending in ``_ss``
   * - ff
     - 10
     - ``ff_0``, ``ff_50``
     - the same names ending in ``_ff``
   * - sf
     - 0, the nearest code
     - ``sf_0``, ``sf_50``
     - the same names ending in ``_sf``
   * - fs
     - 9, the nearest code
     - ``fs_0``, ``fs_50``
     - the same names ending in ``_fs``

The rows carry the process in the same way. The row ``nand2_low_fs`` judges
the figure ``nand2_fs.low_max``, and the project's row
``keeper_fought_low_fs`` judges ``clocked_fs.keeper_fought_low_max``. Each
row names its cell through the ``[vars]`` of the configuration, so
``$st_nand2_at_fs`` stands for ``st_nand2_code9``. The rows ``not_low``,
``not_high``, ``nand2_low``, ``nand2_high`` and ``middle_node`` of every
process are in the locked limits file, ``signoff/cells.limits.toml``, and
the project adds the others.

Processes with the same code share one drawn cell. With the present codes
no two processes carry the same code, so every bench runs cells of its own
process only.

Decks and configurations
------------------------

The templates in ``benches/`` name the plain cells, such as ``st_not`` and
``st_nand2``. ``make`` runs ``python -m wimcells.configs --decks``, which
writes one deck for each bench and process into ``build/benches/``, such as
``build/benches/nand2_fs.sp``. A deck is its template with the cell of every
instance line renamed to the process's cell (``st_nand2`` becomes
``st_nand2_code9`` in ``nand2_fs.sp``), and its first line says so. Nothing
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
``--schematic`` runs the schematic netlists in place of the extracted ones,
which are the build's own (Extracted netlists, below).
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

The results come from ``signoff run signoff/cells.toml`` on the build's own
extracted netlists (Extracted netlists, below), run on the working tree of
the commit that adds the settling solver. Its spec step took 1112 s on 8
cores, and the run ended with the verdict OPEN. DRC passed for 36 of 36
cells, LVS for 72 of 72 items and extraction for 36 of 36, and 80 of the
126 rows were met. The levels of each cell are on its own page
(Schmitt-trigger NOT, Schmitt-trigger NAND2 and Keeper and write driver,
each under Signed-off levels).

.. list-table:: Rows of the drawn cells by process
   :header-rows: 1

   * - Process
     - Rows met
     - Rows that fail
   * - tt, code 7
     - all 16
     - none
   * - ss, code 5
     - all 16
     - none
   * - ff, code 10
     - all 16
     - none
   * - sf, code 0
     - all 16
     - none
   * - fs, code 9
     - 15 of 16
     - ``keeper_fought_low_fs``, at fs, 50 C

The 16 rows of each process are the low and high rows of the ``not``,
``not_nonmerged``, ``nand2`` and ``nand2_nonmerged`` benches and the eight
rows of the ``clocked`` bench. The 80 rows met are the 79 of these that
pass and the ``corners`` row. The 46 that fail are ``keeper_fought_low_fs``
and the 45 ``latch``, ``decoder`` and ``outmux`` rows. ``signoff/pending``
lists every failing row.

.. list-table:: Stretch rows by process
   :header-rows: 1

   * - Process
     - ``middle_node``, largest gap (at most 0.05 VDD)
     - ``pair_resolves_and_holds``
   * - tt, code 7
     - 0.019237 VDD at 50 C, met at all three corners
     - met at all three corners
   * - ss, code 5
     - 0.045901 VDD at 50 C, met at both corners
     - met at both corners
   * - ff, code 10
     - 0.004723 VDD at 50 C, met at both corners
     - met at both corners
   * - sf, code 0
     - 0.004581 VDD at 50 C, met at both corners
     - met at both corners
   * - fs, code 9
     - **0.052007** VDD at 50 C, missed at 50 C and met at 0 C
     - missed at both corners

The same run reports these items as well.

* The ``latch``, ``decoder`` and ``outmux`` rows of every process fail,
  because the bitcell, ``decoder3to8`` and ``outmux8`` are not drawn yet and
  their benches do not exist. The stretch rows ``hold_margin``,
  ``write_margin`` and ``bitcell_area`` are not measured for the same
  reason.
* ``st_not_code1``, ``st_not_code2``, ``st_not_code3``, ``st_not_code4``,
  ``st_not_code6`` and ``st_not_code8`` pass DRC, LVS and extraction, but no
  bench runs them, because no process carries their codes. ``make codes``
  sweeps them as the tile's replicas (Trim codes, The code of each process).
* Mismatch was not simulated.

Known problems
--------------

One row fails, ``keeper_fought_low_fs``. It is at most 0.25 VDD, and at
code 9 the run gives 0.23468 VDD at fs, 0 C and **0.524841** VDD at fs,
50 C. On the tables before the settling solver, at code 6, the run on the
build's own netlists gave 0.452759 VDD at fs, 50 C.

This is a failure of the cell. Its figure is the output of the disabled
keeper that an st_not holds at 0 while the keeper's input asks for 1
(``keeper_off0_y``), so the keeper's pull-up leaks through its cut pair
against the held 0. These studies of the cells of commit d5bfe7c, at code 6
and on Magic's netlists, looked for the cause, and none mended the row. In
the run of that commit the figure was 0.452761 VDD, and the bench's write
lines came from st_not gates at 0.94 and 0.0145 VDD. None of the studies
has been run on the present cells.

* A DC operating point of the extracted keeper with its hold and load gates
  at fs, 50 C, the hold gate's input at VDD, put that output at 0.224 VDD
  with the write lines and the keeper's input at the rails, and at
  0.377 VDD with the write lines at the bench's levels, against 0.452761 VDD
  in the bench, whose hold gate's input is the 0.94 VDD write line.
* With the empty junction sides given a tiny area, the figure stayed at
  0.452759 VDD, the figure that the build's own netlists later gave.
* With the keeper's shunt PS cut from 8 series fingers to one (every inner
  node of the chain joined to VSS in the extracted keeper), the held 0
  stayed at 0.0357 VDD, but the held 1 of the other disabled keeper sagged
  to 0.7594 VDD, its load's output stayed at 0.685 VDD, which then failed
  the same row, and the enabled keeper's high level fell from 0.933366 to
  0.879154 VDD. The long chain of R15 trades the held 0 for the held 1.

Two stretch rows miss at fs. The ``pair`` bench misses its hold at both fs
corners. The ``middle_node`` gap, which passed 0.05 VDD at ss, 50 C and at
fs, 50 C on the tables before the settling solver, is met at tt, ss, ff and
sf and passes 0.05 VDD again at fs, 50 C.

Extracted netlists
------------------

The sign-off and ``make codes`` simulate netlists that the build writes
itself, in ``build/spread/``. No ``signoff extract`` writes that folder, and
``signoff/cells.toml`` names it under ``[library]`` as ``extracted``, so the
sign-off runs every bench on these netlists after it has matched each one
with its schematic and compared its capacitance with Magic's.

.. list-table:: Steps of the extracted netlists
   :header-rows: 1

   * - Step
     - Writes
     - What it does
   * - ``magic/extract.tcl``
     - ``build/magic/CELL.spice``
     - extracts the cell's layout flat with Magic, every wiring capacitance
       kept (``ext2spice cthresh 0``)
   * - ``python -m wimcells.spread``
     - ``build/spread/CELL.spice``
     - shares each net's diffusion over its device sides, takes the port
       order of the cell's schematic netlist, and checks the result

Why the diffusion is shared
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic puts the whole diffusion area and perimeter of a net on one device
side and writes ``as=0 ps=0`` for the side of every other device on that
net, in the merged and the non-merged style alike. The kit's BSIM4 model
treats a side that has neither area nor perimeter as a default junction
with a saturation current of 1e-14 A. In a design whose wells sit at their
rails every junction is reverse biased and the default does not show. Here
the p-well sits at VDD, so every nfet side below VDD is forward biased by
up to 250 mV, and each empty side then passes 1e-14 A (exp(V / (njs VT))
- 1), 37 pA at ss, 0 C, against a fraction of a picoampere for a side that
carries its share. The spares that a code leaves out sit on the middle node
XN with both sides on it. In Magic's netlist of ``st_not`` at code 4 of the
7-code ladder, 25 of them held XN at 27.5 mV with the input high, where the
sizing solver found 0.02 mV, and raised the output to the same 27.5 mV.

``wimcells.spread`` gives each side the part of its net's area and
perimeter that its device's width is of all the widths on that net, for
each device type. Each net keeps its total, so the area junction of a net,
which the sides share in parallel at one voltage, is the one that Magic
measured. The split matches the layout in both styles. In the merged style
neighbouring fingers share the diffusion strip between their gates, so
each side faces part of a strip that Magic cannot divide. In the
non-merged style every finger has diffusion of its own, of the same size
for fingers of the same width, which Magic still lumps on one side of the
net. The kit's model subtracts each side's junction width from its
perimeter, so on a net of k sides the shared netlist counts k - 1 widths
less sidewall than Magic's lumped one. The extracted perimeter of a
finger's side already leaves out its gate edge (0.70 um for a side of
0.42 by 0.14 um), so the subtraction is the kit's convention for every
drawn side alike.

The writer writes each share with six places, in square microns and
microns. It refuses a netlist

* in which any side would have neither area nor perimeter, naming the
  device,
* whose area or perimeter, on any net and device type, differs from
  Magic's by more than half the last place of each share written on it,
* whose total capacitance differs from Magic's by more than half the last
  place of each of Magic's capacitances, since the capacitors are copied,
* whose cell, ports, devices, nets or sizes differ from Magic's, or
* with a line that is neither a kit fet, a capacitor nor the subcircuit's
  head or end, a field missing or repeated, or no ``.ends``.

``tests/test_spread.py`` runs these cases on a made-up netlist, each limit
just within and just past its rounding, and checks every netlist of the
build against its Magic netlist. ``tests/test_spread_junction.py`` compares
one spare at ss, 0 C, both sides on one grounded net and the well at
250 mV, with a hand calculation of the kit's diode equations from the
parameters of its model bin. The shared sides draw 0.4907 pA in ngspice and
0.4907 pA by hand, and an empty side 36.977 pA in both, the default
junction of the old netlists.

What the shared netlists moved
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table compares the run of commit d5bfe7c on Magic's netlists with the
run of commit 2d9bd2e on the build's own, whose ``nand2`` levels at tt and
ff come from the CI run of commit 3fd937e. Both ran on the 7-code tables
before the settling solver, with tt at code 5, ff and fs at code 6 and sf
at code 0. At tt, ff and fs no row moved by more than 0.00012 VDD.
``make codes`` moved ss from code 4 to code 3 (Trim codes, The code of each
process), so the ss rows compare different cells. At sf, which kept code 0,
every low level fell, and the worst low level of each cell moved from 0 C
to 50 C.

.. list-table:: Worst low levels that moved, shares of VDD
   :header-rows: 1

   * - Row
     - Magic's netlists, code 4 at ss
     - Own netlists, code 3 at ss
   * - ``nand2_low_ss``
     - **0.340835** at 0 C
     - 0.070635 at 50 C
   * - ``nand2_nonmerged_low_ss``
     - **0.346582** at 0 C
     - 0.131584 at 50 C
   * - ``write_driver_low_ss``
     - **0.349251** at 0 C
     - 0.102212 at 50 C
   * - ``not_low_ss``
     - 0.114188 at 0 C
     - 0.028738 at 50 C
   * - ``keeper_low_ss``
     - 0.178421 at 0 C
     - 0.054152 at 50 C
   * - ``write_driver_fought_low_ss``
     - 0.187898 at 0 C
     - 0.071227 at 50 C
   * - ``nand2_low_sf``
     - 0.037881 at 0 C
     - 0.00618 at 50 C
   * - ``write_driver_low_sf``
     - 0.062545 at 0 C
     - 0.009899 at 50 C
   * - ``write_driver_fought_low_sf``
     - 0.044551 at 0 C
     - 0.007817 at 50 C

The ``middle_node`` gap at sf, 0 C fell from 0.064817 to 0.000343 VDD, and
at ss the largest gap became 0.091302 VDD at 50 C. The high levels moved by
less than 0.005 VDD. The cell pages give the figures of the run of Results,
on the tables of the settling solver, in place of these.

How the figures were checked
----------------------------

``tests/test_nand2_bench.py`` runs the ``nand2`` template with the cells of
tt's code, 7, on their schematic netlists at tt, 25 C, checks that ``a`` and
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
