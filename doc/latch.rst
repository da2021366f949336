Latch study
===========

This study runs the bitcell's latch at schematic level on the kit's models,
at the trim code that each process carries. It answers three questions that
sign-off does not cover. Does the latch write, settle and hold at the code
and corners of each process? Does every other code of the ladder work at
the corners of the processes whose picks bracket it (finding R17 of Design
review)? How many mismatch samples of the sf and fs latches write, settle
and hold (finding R19)? CI does not run the study. You run it with ``make``,
and it writes its results files into ``studies/latch/`` and its tables into
the page that ends this one.

The process run ran on the present tables, those of the settling solver
(Sizing, The middle node and the transfer curve). The bracket and mismatch
runs ran on the seven codes before it and were not run again, so they
describe cells that are no longer drawn. Each table below names the sizing
tables that its run read, and ``tests/test_study_tables.py`` lists the two
old runs as expected failures.

The latch
---------

The latch is the storage loop of the bitcell with its write driver. A
driver ``st_not`` runs from the stored node S to SB, the keeper runs from SB
back to S, and the write driver runs from the data line D to S. Every run
has all three gates. The write line and the data line are tied to the
rails, so each run is either a write or a hold.

.. list-table:: Instances of the latch
   :header-rows: 1

   * - Instance
     - Gate
     - A
     - Y
     - W and WB in a write
     - W and WB in a hold
   * - ``xdriver``
     - ``st_not``
     - S
     - SB
     - none
     - none
   * - ``xkeeper``
     - keeper
     - SB
     - S
     - VDD and VSS, so the keeper is cut
     - VSS and VDD, so the keeper drives S
   * - ``xwrite``
     - write driver
     - D
     - S
     - VDD and VSS, so the write driver drives S
     - VSS and VDD, so the write driver is cut

How the study writes the gates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``studies/latch/netlist.py`` writes each gate as a subcircuit with one
device line for every unit finger, active, bypassed or spare. It takes the
counts of every group from the finger table ``sizing/fingers.toml`` at the
code, applied with the trim table ``sizing/trim.toml``, and the nets of each
group from the cell descriptions of ``st_not``, the keeper and the write
driver (Keeper and write driver, Circuit). It builds whichever groups the
tables give, so series chains in the shunts PS and NS need no change to the
study. The write driver may have the single nfet cut NC of the earlier
tables or the mirror shielded pair of the present ones, and the study knows
the nets of both.

.. list-table:: The write driver's nfet cut
   :header-rows: 1

   * - Group
     - Type
     - Gate
     - From
     - To
   * - NC1
     - nfet
     - W
     - CNM
     - VSS
   * - NC2
     - nfet
     - W
     - CN
     - CNM
   * - NS
     - nfet
     - Y
     - VDD
     - CNM
   * - NC, earlier tables only
     - nfet
     - W
     - CN
     - VSS

A table that has both kinds of cut, or only part of the pair, stops the
study, and so does a group whose nets the study does not know.
``tests/test_latch_study.py`` compares the study's three gates at the tt
code with xschem's netlists of the drawn cells in ``build/spice/``, so you
run ``make`` before the tests.

Every finger is 0.42 um by 0.35 um, and every body, the nfet p-well and the
pfet n-well, is at VDD. Each finger carries the diffusion area and
perimeter that the sizing sweeps give a unit finger, ``ad`` and ``as`` of
0.1176 um2 and ``pd`` and ``ps`` of 0.56 um. xschem's netlist carries none,
and you should not run it at schematic level as it is. The kit's models are
BSIM4 version 4.5, and ngspice then gives every junction a fixed saturation
current of 10 fA. With the p-well at VDD each n+ junction is forward-biased,
and at ss, 0 C that current is larger than what an nfet finger passes.

The codes
~~~~~~~~~

The study takes the list of codes from the trim table, so a ladder of any
length runs without a change. The code of each process comes from
``sizing/codes.toml`` (Trim codes, The code of each process).

The runs
--------

Each run is one ngspice transient of the whole latch at one corner. The
deck loads the kit's models with ``.lib`` at the corner's process, sets
``.temp``, lowers ``gmin`` to 1e-16 S and never sets ``ngbehavior=hsa``.
The default gmin of 1 pS would set nodes that carry sub-femtoamp currents.

Writes
~~~~~~

A write starts from the latch holding the other value at the rails, with
the keeper cut and the write driver enabled. The supply stays at 250 mV,
and the run samples S after 10 ms.

.. list-table:: Writes
   :header-rows: 1

   * - Write
     - Start of S and SB
     - Data line
     - Passes when S after 10 ms is
   * - 1
     - 0 and 250 mV
     - VSS
     - at least 0.75 VDD
   * - 0
     - 250 mV and 0
     - VDD
     - at most 0.25 VDD

Holds
~~~~~

A hold starts from the S and SB that the write of the same value left,
with the keeper enabled and the write driver cut. It runs in two cases. In
``data_same`` the data line sits on the rail of S, and in
``data_opposite`` on the other rail. A column's data line can hold either
value while a row holds its data, so the bitcell must survive both.

.. list-table:: Sequence of a hold
   :header-rows: 1

   * - Phase
     - Time
     - Supply
   * - resolve
     - 0 to 10 ms
     - 250 mV
   * - ramp down
     - 10 to 10.5 ms
     - to the hold supply
   * - hold
     - 10.5 to 30.5 ms
     - the hold supply
   * - ramp up
     - 30.5 to 31 ms
     - to 250 mV
   * - read
     - 31 to 41 ms
     - 250 mV

The judgement
~~~~~~~~~~~~~

``wimcells/measure/latch.py`` samples S, SB and the supply at the end of
each phase and judges every run with the project's band check. The low node
must lie below 0.25 and the high node above 0.75 of the supply at that
moment. A garbled or missing waveform stops the study.

.. list-table:: What each bit must do
   :header-rows: 1

   * - Result
     - Condition
   * - writes
     - the write of 1 and the write of 0 both pass
   * - resolves
     - after the resolve, S and SB of all four holds lie on their expected
       sides of the band of 250 mV
   * - holds
     - every hold at 150 mV resolves, ends the hold with both nodes inside
       the band of the hold supply, and reads back at 250 mV
   * - lowest hold supply
     - the lowest supply at which all four holds hold, in steps of 10 mV
   * - works
     - it writes, resolves and holds

The read-back never decides alone, as finding R14 asks. A pair that
collapses to one voltage during the hold comes back with its old value in a
deterministic simulation, so it would pass a read-back check.

The scan of the hold supply steps down from 150 mV to the first supply at
which any hold fails, or up towards 250 mV if 150 mV fails. A bit that does
not resolve is not scanned.

Kinds of run
------------

Each process
~~~~~~~~~~~~

The ``process`` run takes each process at its own code, at its corners from
``signoff/cells.limits.toml``: tt at 0, 25 and 50 C, and ss, ff, sf and fs
at 0 and 50 C. It scans the hold supply of every corner.

Every code at its bracket
~~~~~~~~~~~~~~~~~~~~~~~~~

The ``bracket`` run takes every code of the trim table at the corners of
the processes whose picks bracket it. The study orders the processes by
their picked codes.

* A code that some process picks runs at the corners of that process.
* A code between two picks runs at the corners of both processes.
* A code below the lowest pick or above the highest runs at the corners of
  that end's process.

Where several processes pick the same code, the study takes all of them.
The run holds at 150 mV without a scan. Its table lists the codes that it
has not shown to work at every corner of their bracket, which the datasheet
lists too.

Mismatch samples
~~~~~~~~~~~~~~~~

The ``mismatch`` run takes 40 samples of the sf code at the sf corners and
of the fs code at the fs corners, and holds at 150 mV without a scan. Each
sample is one fixed seed, 1 to 40.

The kit applies mismatch per device. Every ``nfet_01v8_lvt`` and
``pfet_01v8_lvt`` adds to its ``delvto`` a term ``sw_mm_vth0 *
mismatch_factor * MC_MM_SWITCH * AGAUSS(0, 1, 1) / sqrt(l * w * mult)``.
The kit's plain sections set ``MC_MM_SWITCH`` to 0, and its ``sf_mm`` and
``fs_mm`` sections set it to 1 on the same process parameters. A sample
loads the ``_mm`` section and sets ``.options seed`` to its seed. ngspice
draws the term for each finger when it expands the netlist, so one seed
gives the same devices in every run of a sample, its writes and its holds,
as long as the deck keeps its instances in the same order.

.. list-table:: Threshold spread of one finger, 0.42 um by 0.35 um
   :header-rows: 1

   * - Device
     - ``sw_mm_vth0``
     - Standard deviation
   * - ``nfet_01v8_lvt``
     - 5.456 mV um
     - 14.2 mV
   * - ``pfet_01v8_lvt``
     - 10.89 mV um
     - 28.4 mV

``tests/test_latch_mismatch.py`` reads these terms in the kit's files, and
runs operating points of a write deck and a hold deck at one seed and of a
hold deck at another. It checks that the write and the hold get the same
``delvto`` on every probed finger and that the other seed moves them.

Running the study
-----------------

Run each kind from the repository's root. Each one writes its results file
into ``studies/latch/``, remakes ``doc/latch_table.rst`` from all three
results files, and keeps its run folder under ``build/studies/latch/``.

.. list-table:: Commands
   :header-rows: 1

   * - Command
     - What it does
     - Results file
   * - ``make latch-process``
     - each process at its code, with the scan
     - ``studies/latch/process.csv``
   * - ``make latch-bracket``
     - every code at its bracket
     - ``studies/latch/bracket.csv``
   * - ``make latch-mismatch``
     - 40 samples at sf and fs
     - ``studies/latch/mismatch.csv``
   * - ``make latch-study``
     - the three kinds, one after another
     - all three
   * - ``make latch-table``
     - remakes ``doc/latch_table.rst`` without ngspice
     - none
   * - ``run.py merge KIND PART ...``
     - joins the results files of restricted runs of one kind
     - ``studies/latch/KIND.csv``

``LATCH_WORKERS`` sets how many ngspice runs go at once, 2 if you leave it
out. Each run uses one ngspice thread. To keep the study on given cores,
run it under ``taskset``, for example
``taskset -c 5,6,7 make latch-process LATCH_WORKERS=3``.

The make targets call ``studies/latch/run.py``, which you can also run
yourself. A run that leaves anything out, or changes the counts, needs
``--name NAME``. Its results and its table then go to
``build/studies/latch/NAME/`` only, and the committed results stay as they
are.

.. list-table:: Options of ``studies/latch/run.py``
   :header-rows: 1

   * - Option
     - Use
   * - ``--processes``, ``--corners``
     - run only these, comma-separated
   * - ``--codes``
     - bracket run only, run only these codes
   * - ``--samples``
     - mismatch run only, the number of seeds, 40 if left out
   * - ``--seeds FIRST-LAST``
     - mismatch run only, run only these seeds, for one part of a run
   * - ``--scan``, ``--no-scan``
     - scan the hold supply, or hold only at 150 mV
   * - ``--count cell.group.field=N``
     - change one count at every code, for a variant
   * - ``--no-junctions``
     - leave out every finger's diffusion, as xschem does
   * - ``--workers``
     - ngspice runs at once
   * - ``--name``
     - name of a restricted run or variant

Running a kind in parts
~~~~~~~~~~~~~~~~~~~~~~~

A single run keeps its worker count from start to end. When more cores
become free during a long run, you run the kind in parts instead, each a
restricted run with its own ``--name``, and then join them.

.. code-block:: sh

   taskset -c 0,1,2 python studies/latch/run.py mismatch --processes sf \
       --corners sf_50 --seeds 1-10 --name mm-sf_50-1-10 --workers 3
   python studies/latch/run.py merge mismatch build/studies/latch/mm-*/mismatch.csv

``merge`` writes ``studies/latch/KIND.csv`` and remakes the table page. It
stops on a part that is a variant, that has another scan, or that ran on
other finger, trim or code tables, and on a run that two parts repeat. A
corner that no part ran is named in the table as not run. A corner that
the parts ran only in part stops the merge, so you never get a count of
samples that covers part of a corner. The table names every part with its
command, commit and start.

Run time
~~~~~~~~

Most of a run's time goes into loading the kit's models, about 5 s. The
trial runs below, on this machine with one core for each ngspice run, give
the times. A bit, which is one code at one corner, takes two writes and
four holds, and each step of the scan four more holds.

.. list-table:: Trial runs on commit 772f205 with uncommitted changes, started Wed Dec 23 15:49 to 15:58 UTC 2026
   :header-rows: 1

   * - Command
     - Runs
     - Time
   * - ``run.py process --corners tt_25 --name trial --workers 3``
     - 2 writes, 4 holds, 3 scan steps
     - 83 s on 3 workers
   * - ``run.py process --corners fs_50 --name trial-fs50 --workers 1``
     - 2 writes, 4 holds, no scan since the bit does not resolve
     - 12 s and 31 s on one core
   * - ``run.py bracket --codes 6 --corners tt_25 --name trial-bracket --workers 1``
     - 2 writes, 4 holds
     - 11 s and 51 s on one core
   * - ``run.py mismatch --processes sf --corners sf_0 --samples 2 --name trial-mismatch --workers 1``
     - 4 writes, 8 holds
     - 23 s and 60 s on one core

A write takes 5.5 to 6 s on one core and a hold 7.5 to 13 s, so you can
plan the runs per corner on one core as follows.

.. list-table:: Time per corner on one core
   :header-rows: 1

   * - Kind
     - Runs per corner
     - Time per corner
   * - ``process``
     - 6 for the bit, and 4 for each scan step, up to 14 steps
     - 45 to 65 s, and 30 to 50 s for each scan step
   * - ``bracket``
     - 6 for each code that runs there
     - 45 to 65 s for each code
   * - ``mismatch``
     - 6 for each of 40 samples
     - 28 to 43 min

Results
-------

This section answers the study's questions for the present tables, with
eleven codes, 0 to 10, and the picks tt 7, ss 5, ff 10, sf 0 and fs 9.
The process run ran as ``python studies/latch/run.py process --workers 2``
on the working tree of the commit that adds the settling solver, started
Thu Dec 24 15:12:08 UTC 2026, and made 278 ngspice runs in 3998 s on 2
workers. The bracket and mismatch runs below ran on the tables before the
settling solver.

.. list-table:: Runs behind this page
   :header-rows: 1

   * - Kind
     - Command that the results file records
     - Started
     - Tables
   * - ``process``
     - ``python studies/latch/run.py process --workers 2``
     - Thu Dec 24 15:12:08 UTC 2026
     - the present tables
   * - ``bracket``
     - ``python studies/latch/run.py bracket --workers 3``
     - Wed Dec 23 18:13:23 UTC 2026
     - the seven codes before the settling solver
   * - ``mismatch``
     - ``python studies/latch/run.py mismatch --processes P --corners C
       --seeds FIRST-LAST --name mm-C-FIRST-LAST --workers 3`` for each
       corner and each tenth of the seeds, then ``python studies/latch/run.py
       merge mismatch`` of the 16 results files
     - Wed Dec 23 18:21:34 UTC 2026 for the first part, 19:00:35 for the
       last, 19:05:33 for the merge
     - the seven codes before the settling solver

Holding a bit at 150 mV
~~~~~~~~~~~~~~~~~~~~~~~

Four processes hold a bit at 150 mV at their own code and at every corner
of the process. They are tt at 0, 25 and 50 C, and ss, ff and sf at 0 and
50 C. At each of these corners both writes pass, the latch resolves at
250 mV, and both hold cases keep both values through the 150 mV hold and
read them back. The scan then lowers the hold supply until a case fails.

.. list-table:: Lowest hold supply at each corner, process run
   :header-rows: 1

   * - Corner
     - Code
     - Lowest hold supply
   * - tt, 0 C
     - 7
     - 100 mV
   * - tt, 25 C
     - 7
     - 110 mV
   * - tt, 50 C
     - 7
     - 120 mV
   * - ss, 0 C
     - 5
     - 80 mV
   * - ss, 50 C
     - 5
     - 120 mV
   * - ff, 0 C
     - 10
     - 130 mV
   * - ff, 50 C
     - 10
     - 140 mV
   * - sf, 0 C
     - 0
     - 80 mV
   * - sf, 50 C
     - 0
     - 100 mV
   * - fs, 0 C
     - 9
     - 220 mV
   * - fs, 50 C
     - 9
     - none

``fs`` holds a bit at 150 mV at neither corner, so retention at 150 mV is
still out of reach at ``fs``.

* At 0 C the latch writes both values and resolves at 250 mV, and both
  hold cases fail at 150 mV. The lowest supply that holds both values is
  220 mV.
* At 50 C both writes pass, with S at 0.840 VDD after the write of 1, but
  the latch does not resolve at 250 mV. A stored 1 is lost at 250 mV
  already, as with the tables before the settling solver, so the latch at
  fs, 50 C neither resolves nor holds at 250 mV, and the study does not
  scan it.

Every code at its bracket
~~~~~~~~~~~~~~~~~~~~~~~~~

This run ran on the seven codes before the settling solver and was not run
again. Its codes are not the present ones, so the datasheet cannot take its
list of codes from it.

Codes 0 to 5 work at every corner of the processes that bracket them. Code
0 runs at sf, codes 1 to 3 lie between the picks of sf and ss and run at
the corners of both, code 4 runs at ss and code 5 at tt. Code 6, which ff
and fs both pick, works at ff and fails at both ``fs`` corners, as in the
process run. Code 6 is therefore the only code that the study has not shown
to work at every corner of its bracket, and the datasheet must list it. The
bracket run repeats some bits of the process run, code 6 at ff and fs for
example, and gives the same figures for them.

Mismatch samples
~~~~~~~~~~~~~~~~

This run ran on the codes before the settling solver, the sf code with 2
nfet fingers in N0 and N1, and was not run again. All 40 samples of the sf code write, resolve and hold at both ``sf``
corners, so mismatch does not take the sf latch out of its 150 mV hold at
0 C or 50 C.

At ``fs`` no sample holds a bit at 150 mV, as the nominal latch does not
either. At 0 C every sample writes both values and resolves. At 50 C some
samples already fail a write, and about half do not resolve at 250 mV. The
table *Mismatch samples at sf and fs* gives the counts and the worst write
results at each corner.

Retention at ``fs``
~~~~~~~~~~~~~~~~~~~

The study has not shown a latch that holds a bit through a 150 mV hold at
``fs``, and none of the attempts that the project's documents cite does.
They are listed below. None of them was repeated on the present tables.

.. list-table:: Recorded attempts at a 150 mV hold at ``fs``
   :header-rows: 1

   * - Attempt
     - Where it is recorded
     - Result at ``fs``
   * - Pairs of ``st_not`` in 308 sets of counts and pfet widths of 0.42
       to 5 um
     - wimcells architecture, Devices
     - no pair holds a bit through a 150 mV hold at 0 C or 50 C
   * - Two ``st_not`` in a loop, 27 sets of counts and lengths
     - Design review, Review of the plan change for the tile's interface
       and the ST NOT, case 1
     - none held at both ``fs`` and ``sf``
   * - Six variants of the latch study at 8 codes, 0 to 7, on the earlier
       tables (pfet fingers 1 um and 5 um wide, pull-ups of 32 series
       fingers, both of these together, P2 of 6 series fingers, and P2 of
       2 parallel fingers)
     - Latch study, Attempts at ``fs``, as committed at 772f205, and
       wimcells architecture, Devices
     - no variant holds in every case at 0 C or 50 C. With 5 um pfets
       and pull-ups of 32 series fingers the latch alone, without the write
       driver, holds at 0 C at every code, and the case with the data line
       on the other rail fails.

The architecture therefore does not expect retention at 150 mV at ``fs``.
The lowest hold supply at ``fs``, 0 C in the process run above is what the
study reports in its place. At ``fs``, 50 C the latch loses a stored 1
at 250 mV already, so it has no hold supply.

Tables of the runs
------------------

The tables below are generated by the study. Each one names the run that
made it, with its command, commit and date. A kind that has not been run
with the present tables says so.

.. include:: latch_table.rst

Limits of the study
-------------------

* The gates are schematic-level. They carry the diffusion of the sizing
  sweeps but no extracted wiring, and each finger's diffusion is that of a
  lone finger, not the shared diffusion of the drawn rows.
* The write line and the data line are ideal rails. In the bitcell the
  row driver and the column buffer drive them, and a write ends with the
  write line falling, which the study does not run.
* A write lasts 10 ms, so the study checks the level that a write reaches
  and not the write time.
* The mismatch run samples only the threshold term of the kit's mismatch
  models, which is the only mismatch term that they apply to these devices.
