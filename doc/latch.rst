Latch study
===========

This page answers with simulations the question that decides the bitcell:
does one trim code keep a latch of the project's gates working at every
corner? You find the study in ``studies/latch/``, its results in
``studies/latch/results.csv`` and the table that it makes in
``doc/latch_table.rst``.

The short answer is no. No code keeps the latch working at all 11 corners.
At ``fs``, 0 C and 50 C the latch does not even settle into a stored value
at 250 mV, at any code. The best single code, code 6, keeps the latch and
both cases with a disabled write driver working at 6 corners, and the latch
alone at 9.

The latch
---------

The latch is the storage loop of the bitcell. A driver ``st_not`` runs from
the stored node S to SB, and a keeper runs from SB back to S with its write
line low. Both are schematic-level subcircuits that the study writes from
the cell descriptions, at the solver's counts in ``sizing/fingers.toml``.

.. list-table:: Instances of the latch
   :header-rows: 1

   * - Instance
     - Gate
     - A
     - Y
     - W
     - WB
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
     - VSS
     - VDD
   * - ``xwrite``, second and third cases only
     - write driver
     - VSS or VDD
     - S
     - VSS
     - VDD

The study runs three cases. The first is the latch alone. The other two add
a disabled write driver on S, as in the bitcell, with its data input tied
to a rail. In the hard case that the architecture names, ``data_opposite``, the data input
sits on the rail opposite the stored value of S. In ``data_same`` it sits
on the rail of S, so the write driver, an inverter, would write the
opposite value if it were enabled. A column's data line can hold either
value while a row holds its data, so the bitcell must survive both.

How the study writes the gates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``studies/latch/netlist.py`` takes the groups of each gate from
``wimcells.cells.st_not.GROUPS`` and from ``KEEPER_GROUPS`` and
``WRITE_DRIVER_GROUPS`` of ``wimcells.cells.clocked``. It reads their
counts with ``wimcells.fingers.groups`` and expands them with
``wimcells.network.place``, which calls ``expand`` and anchors each spare
where the drawn row puts it. It writes one device line for every unit
finger, active, bypassed or spare. Every finger is 0.42 um by 0.35 um, and
every body, the nfet p-well and the pfet n-well, is at VDD.
``tests/test_latch_study.py`` checks that its ``st_not``, keeper and write
driver at the default code have the same devices on the same nets as
xschem's netlists in ``build/spice/`` (``make all``).

Every finger carries the diffusion area and perimeter that the sizing
sweeps give a unit finger (``ad`` and ``as`` of 0.1176 um2, ``pd`` and
``ps`` of 0.56 um). xschem's netlist carries none, and you should not run
it at schematic level as it is. The kit's models are BSIM4 version 4.5,
and ngspice gives a junction without area or perimeter a fixed saturation
current of 10 fA in that version. With the p-well at VDD every n+ junction
is forward-biased by up to 0.25 V, so each one injects about 0.4 nA at
0 C, more than an nfet finger passes at ``ss``. A lone ``st_not`` with its
input at VDD at ``ss``, 0 C gives a low output of 42.7 mV without
diffusions and 0.06 mV with them (an ``op`` run of the study's subcircuit
at code 5). The extracted cell gives 8.5 mV. ``--no-junctions`` runs the
study without diffusions, and "The first run" below gives what it found.

The trim codes in the keeper and the write driver
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``sizing/trim.toml`` gives the fingers of every group of every cell at
each code, and the study applies a code with ``wimcells.codes.at_code``. A
code bypasses the same series fingers in every pull-up drive group, but
never the last one of a group, and straps spares into every pull-down
drive group, the nfet cut NC included, in the share of ``st_not``'s N0.

.. list-table:: Active fingers at each code
   :header-rows: 1

   * - Code
     - ``st_not`` P0, P1 (series)
     - ``st_not`` N0, N1 (parallel)
     - Keeper and write driver P0 (series)
     - Keeper and write driver P1 (series)
     - Keeper and write driver N0, N1, NC (parallel)
   * - 0
     - 1
     - 3
     - 1
     - 1
     - 3
   * - 1
     - 1
     - 5
     - 1
     - 1
     - 5
   * - 2
     - 2
     - 3
     - 1
     - 2
     - 3
   * - 3
     - 3
     - 3
     - 1
     - 3
     - 3
   * - 4
     - 4
     - 3
     - 2
     - 4
     - 3
   * - 5
     - 6
     - 3
     - 4
     - 6
     - 3
   * - 6
     - 5
     - 6
     - 3
     - 5
     - 6
   * - 7
     - 8
     - 6
     - 6
     - 8
     - 6

The shielded pair PC1 and PC2 adds two series pfets to the keeper's and the
write driver's pull-up at every code.

The sequence
------------

Every run follows the sequence of the ``pair`` bench. S and SB start 0.02 V
apart near the high rail, where a gate at ``fs`` has a third stable state.

.. list-table:: Sequence of one run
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

.. list-table:: Starts
   :header-rows: 1

   * - Start
     - S
     - SB
     - Expected value of S
   * - high
     - 0.21 V
     - 0.19 V
     - 1
   * - low
     - 0.19 V
     - 0.21 V
     - 0

The deck loads the kit's models with ``.lib`` at the corner's process and
sets ``.temp``. It lowers ``gmin`` to 1e-16 S, because the default of 1 pS
sets nodes that carry sub-femtoamp currents, and it never sets
``ngbehavior=hsa``. Only the supplies are ideal sources. The write lines and
the write driver's data input are tied to the rails.

The judgement
-------------

``wimcells/measure/latch.py`` samples S, SB and the supply at the end of
each phase and judges every run with ``hold_kept`` of
``wimcells/measure/levels.py``, the project's band check. The low node must
lie below 0.25 and the high node above 0.75 of the supply at that moment.

.. list-table:: What each run must do
   :header-rows: 1

   * - Result
     - Condition
   * - resolves
     - at 10 ms, S and SB lie on their expected sides of the band of 250 mV
   * - reads back
     - at 41 ms, S and SB lie on their expected sides of the band of 250 mV
   * - holds
     - the run resolves, at 30.5 ms both nodes lie inside the band of the
       hold supply, and it reads back

The read-back never decides alone, as finding R14 of the design review
asks. A pair that collapses to one voltage during the hold comes back with
its old value in a deterministic simulation, so it would pass a read-back
check. In this study 111 of the 1,106 runs resolved and read back correctly
but failed the hold.

A code works at a corner when both starts of the latch resolve and hold at
150 mV and both starts of both write driver cases hold at 150 mV. For the
latch alone, the study also scans the hold supply. It steps down from
150 mV in 10 mV steps to the first supply at which either start fails, or
up towards 250 mV if 150 mV fails, and reports the lowest supply at which
both starts hold.

The report picks a code that works at all corners. If there is none, it
picks the best single code by these rules, in this order.

#. It works at the most corners.
#. The latch alone holds at 150 mV at the most corners.
#. Its highest lowest hold supply over all corners is the lowest. A
   corner where the latch holds nowhere counts as 260 mV.
#. It has the lower number.

It also lists, for each process, the codes that work at all of that
process's temperatures. ``tests/test_latch_report.py`` checks each band
limit just inside and just outside, a saved waveform that collapses during
the hold and reads back correctly, results given in different orders,
incomplete scans, and missing or garbled results.

Running it
----------

Run the study from the repository's root.

.. code-block:: sh

   .venv/bin/python studies/latch/run.py

It runs every ngspice job through ``wimcells.ngspice.Runner`` on 2 workers,
one thread each, with run folders under ``build/studies/latch/main/``. It
first runs the 528 jobs at 150 mV (11 corners, 8 codes, 3 cases, 2 starts)
and then the supply scans, 9 rounds in the run below. It writes
``studies/latch/results.csv`` and ``doc/latch_table.rst`` and prints the
answer. The run below took 1,106 ngspice runs and 3,084 s, so the study is
not part of CI.

To remake the table from the results without ngspice, run
``studies/latch/run.py --table-only``.

.. list-table:: Options for study variants
   :header-rows: 1

   * - Option
     - Effect
   * - ``--variant NAME``
     - writes the results and table under ``build/studies/latch/NAME/``;
       every option below needs it
   * - ``--corners``, ``--codes``
     - runs a subset, comma-separated
   * - ``--no-scan``
     - runs only the hold at 150 mV
   * - ``--pfet-width``, ``--nfet-width``
     - sets the finger width in um for every device of that type
   * - ``--count cell.group.field=N``
     - sets one count of the fingers at every code, after the code applies;
       repeatable
   * - ``--start HIGH,LOW``
     - sets the start voltages of S and SB
   * - ``--no-junctions``
     - leaves out the diffusion of every finger, as xschem does

Results
-------

The table below comes from the run that the study's command started on
2026-12-23 at 02:15 UTC on git head 773a142, with the study's own files
not yet committed. The head in the table's header, 5d41500, is the one
when the run ended. The commit in between changed no file that the study
reads except the sample helper of ``wimcells/measure/levels.py``, which
the run had already loaded. At that time ``sizing/trim.toml`` named only
the groups of ``st_not``, and the study applied the rule above itself.
Commit 970eede then gave every cell's fingers in ``sizing/trim.toml`` and
left the counts of ``st_not``, the keeper and the write driver as they
were. The study's subcircuits of all three gates at all 8 codes came out
the same, line for line, from both.

In the table, High and Low are the worst levels of both starts after the
resolve, as shares of 250 mV. Low node and High node are the worst stored
nodes of both starts at the end of the 150 mV hold, in millivolts, and
Lowest is the lowest hold supply of the scan. The Opposite and Same columns
give the stored nodes and the verdict of the ``data_opposite`` and
``data_same`` cases. A Low node above the High node means that a start
flipped.

.. include:: latch_table.rst

The answer
----------

No trim code keeps the latch working at every corner. This is the result
of ``.venv/bin/python studies/latch/run.py``, started on 2026-12-23 at
02:15 UTC on git head 773a142.

.. list-table:: Corners by result at the best code, code 6
   :header-rows: 1

   * - Result
     - Corners
   * - works, lowest hold supply of the latch alone in brackets
     - ``tt``, 25 C (100 mV), ``tt``, 0 C (90 mV), ``tt``, 50 C (110 mV),
       ``ss``, 0 C (70 mV), ``ss``, 50 C (80 mV), ``ff``, 0 C (130 mV)
   * - the latch alone holds at 150 mV, a write driver case fails
     - ``ff``, 50 C, ``sf``, 0 C, ``sf``, 50 C
   * - the latch does not resolve
     - ``fs``, 0 C, ``fs``, 50 C

Codes 5 and 7 also work at 6 corners, but the latch alone holds at fewer
corners with them. By process, ``tt`` works at codes 3 to 7 at all three
temperatures and ``ss`` at every code. ``ff``, ``sf`` and ``fs`` have no
code that works at both of their temperatures. The latch alone holds at
both temperatures of ``ff`` at codes 6 and 7 and of ``sf`` at codes 0 to 6.

Analysis
--------

The failures fall into four groups. The last section compares them with the
study's first run.

The latch has no stored state at ``fs``
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ``fs``, 0 C and 50 C no code resolves both starts, and at every code
both starts end at the same voltages to the millivolt. At ``fs``, 0 C
codes 0 to 3 and ``fs``, 50 C codes 0 to 6, both nodes settle high
together, between 0.69 and 0.95 VDD, because each gate's rising switching
point lies above the other gate's high output. At ``fs``, 0 C codes 4 to 7
both starts end with S high, and at ``fs``, 50 C code 7 both end with S
low. A variant started fully resolved, with S at 250 mV and SB at 0
(``resolved_start``, run before the study gave fingers a diffusion), held
its value at no code either. So no code leaves the latch two stable states
at ``fs``. This confirms the sizing solver's warning for ``fs``, 50 C and
adds ``fs``, 0 C, where the solver expects the latch to hold.

One code cannot balance both ends of the ratio
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Codes with a strong pull-up fail where the pfet is strong. The latch, or
one of the write driver cases, loses a stored value or collapses at
``tt``, 25 C at codes 0 and 1, at ``tt``, 50 C at codes 0 to 2, at
``ff``, 0 C at codes 0 to 4 and at ``ff``, 50 C at codes 0 to 5. Codes
with a weak pull-up fail where the nfet is strong. At ``sf``, code 7
collapses the latch, and codes 6 and 7 collapse it when a write driver is
attached. Code 6 sits between the two and is the only code that keeps the
latch alone at 9 corners.

The write driver's nfet cut leaks a stored 1 at ``sf``
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In ``data_same`` with S high, the data input is at VDD, so the write
driver's N0 and N1 are on and only its cut NC, one off nfet of 3 to 6
parallel fingers, stands between S and VSS. At ``sf`` the off nfet passes
more than the keeper's pull-up at 150 mV, a chain of 4 to 16 series pfets
at the slow pfet corner. S flips to 0 at ``sf``, 0 C at codes 0 to 5,
and at ``sf``, 50 C the case fails at every code but 0. The codes that strap spares into
NC make it worse. The device rules of the architecture protect a node that
must stay low from a plain off pfet, but nothing protects a node that must
stay high from a plain off nfet at ``sf``.

A write driver flips a stored 1 at ``ff``, 50 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ``ff``, 50 C the latch alone holds at codes 6 and 7 with the high node
at 126.6 and 118.5 mV, just above the band's 112.5 mV, and either write
driver case flips S to 0. With the data input at VSS the write driver's
P1 is on, and its feedback pfet P2, gated by S and off, drains S to VSS
through it. The shielded pair only blocks the path from VDD. With the data
input at VDD, S flips as well, through a path that this study did not
trace.

The first run
~~~~~~~~~~~~~

The first full run of the study left out the diffusions, as
``--no-junctions`` does now (``studies/latch/run.py`` on 2026-12-23 from
01:09 UTC, 1,004 runs in 3,050 s, results in
``build/studies/latch/first_run_no_junctions/``). It failed at ``tt``,
0 C and ``ss``, 0 C as well. There the keeper's low output on S reached
0.27 VDD at ``ss``, 0 C, and a stored 0 flipped during the hold at ``tt``,
0 C. Its best code was also 6, failing at 7 corners. The junction current
that "How the study writes the gates" describes caused these failures.
``fs`` failed in the same way in both runs, since the nfets play little
part there.

Attempts at ``fs``
------------------

Retention at 150 mV is out of reach at ``fs``, 0 C and 50 C at every code,
so the study tried other widths and counts at those two corners, at all 8
codes and 150 mV. Each attempt is a variant of ``studies/latch/run.py``
with ``--corners fs_0,fs_50 --no-scan`` and the options in the table, run
on 2026-12-23 on git head 5d41500 with the study's files uncommitted. The
committed counts and widths stay as they are.

.. list-table:: Attempts at ``fs``, 0 C and 50 C
   :header-rows: 1

   * - Variant
     - What changes
     - Options
     - Result at ``fs``, 0 C
     - Result at ``fs``, 50 C
   * - ``pfet_1um``
     - every pfet finger 1 um wide
     - ``--pfet-width 1.0``
     - no code resolves
     - no code resolves
   * - ``pfet_5um``
     - every pfet finger 5 um wide
     - ``--pfet-width 5.0``
     - code 7 resolves but loses the hold (low node 136.0 mV); the others
       do not resolve
     - no code resolves
   * - ``series_32``
     - P0 and P1 of 32 series fingers in ``st_not``, P0 of 30 and P1 of 32
       in the keeper and the write driver
     - ``--count st_not.P0.series=32`` and the like
     - codes 6 and 7 resolve and lose the hold (low node 62.6 mV and high
       node 36.0 mV at code 7)
     - no code resolves; both nodes fall below 45 mV in the hold
   * - ``pfet_5um_series_32``
     - both of the above
     - the options of both
     - the latch alone holds at every code (at code 6, 9.4 and 125.2 mV);
       ``data_opposite`` fails at every code
     - codes 3 to 7 resolve and lose the hold (at code 6, 70.6 and
       35.5 mV)
   * - ``p2_series_6``
     - P2 of 6 series fingers in every gate
     - ``--count st_not.P2.series=6`` and the like
     - no code resolves; at codes 0 to 6 both nodes stay high
     - no code resolves
   * - ``p2_two_parallel``
     - P2 of 2 parallel single fingers in every gate
     - ``--count st_not.P2.series=1 --count st_not.P2.parallel=2`` and the
       like
     - no code resolves
     - no code resolves; both nodes fall below 105 mV in the hold

The most promising attempt, ``pfet_5um_series_32``, was then run at all 11
corners at codes 5 to 7 (variant ``pfet_5um_series_32_codes_5_to_7``,
``--codes 5,6,7 --no-scan``, 198 runs in 1,154 s). At code 5 the latch
alone holds at 150 mV at 9 corners, all but ``ff``, 50 C (high node
106.1 mV against the band's 112.5 mV) and ``fs``, 50 C. It gains ``fs``,
0 C over the committed counts and loses ``ff``, 50 C. The write driver
cases get worse. ``data_opposite`` also fails at ``tt``, 50 C and
``ss``, 50 C, and ``data_same`` at ``sf``, 50 C, so the code works at only
4 corners (``tt``, 25 C and 0 C, ``ss``, 0 C and ``ff``, 0 C). Codes 6 and
7 lose ``sf``, 50 C for the latch alone as well. Codes 0 to 4 of this
variant were not run at all corners. A first try at every code took about
150 s a run at ``tt``, 25 C at codes 0 and 1 and was stopped after 8 runs.

Wider pfets alone make the pull-up stronger, which raises the switching
points further, so they do not help by themselves. A much weaker pull-up
helps more, and with 5 um pfets, whose on/off ratio at ``fs`` is higher,
the latch alone holds at ``fs``, 0 C at every code. At ``fs``, 50 C the
latch still loses its value. A weaker feedback pfet P2 leaves both nodes
high, and a stronger one pulls both low, so P2 alone does not fix ``fs``.
In ``pfet_5um_series_32`` the ``data_opposite`` case fails at ``fs``, 0 C
because S already falls to 0 during the resolve, through the write
driver's P1 and P2 as at ``ff``, 50 C.

Limits of the study
-------------------

* The gates are schematic-level. They carry the diffusion of the sizing
  sweeps but no extracted wiring, and each finger's diffusion is that of a
  lone finger, not the shared diffusion of the drawn rows.
* The write lines and the data input are tied to the rails. In the bitcell
  the row driver and the column buffer drive them.
* The start 0.02 V apart near the high rail decides which value a latch
  resolves to. A latch that has two stable states can still resolve to the
  wrong one from this start.
* The attempts ran only at ``fs`` and only at 150 mV, without the scan.
* Writes are not run. A code that holds may still fail to write.
