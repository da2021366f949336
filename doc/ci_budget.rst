CI budget
=========

CI must end within 60 minutes on a machine of 2 cores. ``.ci/run`` prints the
wall time of each step, and this page keeps the times of one run so that you
can see how much of the budget is left.

The run below is ``bash .ci/run`` on a clean clone of commit b96d604, the
commit that adds the settling solver, on 2026-12-24, with an empty HOME and
CI=true, held to 2 cores with ``taskset -c 6,7`` and nothing else running
but light edits of documents. It ended with ``CI PASS`` after 4611 s,
with ``SIGNOFF OPEN`` for both configurations, DRC 36 of 36, LVS 72 of 72,
extraction 36 of 36 and 80 of 126 rows met. This run is 17 minutes
over the budget. Every row's text and every stretch note of its sign-off
equals that of the 8-core sign-off run of the same tree (Cell benches,
Results), so the sorted netlists give the same figures on 2 cores and on 8.

.. list-table:: Step times of the run
   :header-rows: 1

   * - Step
     - What it does
     - Wall time
     - Plan
   * - tools, home, debian
     - finds Magic, Netgen, xschem, ngspice, KLayout, ``signoff`` and the kit,
       gives xschem a home with ``.xschem``, and installs missing Debian
       packages (none were missing)
     - 0 s
     -
   * - python
     - creates ``.venv`` and installs the package with numpy, scipy,
       matplotlib and pytest
     - 38 s
     -
   * - build
     - writes, draws and netlists 36 cells (``st_not`` at 11 codes and five
       more cells at the 5 codes that the processes carry), extracts each
       one with Magic and shares its diffusion (Cell benches, Extracted
       netlists), and writes the bench decks of every process
     - 29 s
     - 5 min
   * - codes
     - ``make codes``: runs 55 DC sweeps of the 11 extracted replicas, one
       run for each code and process and one run on each core
     - 235 s
     -
   * - sizing
     - ``make sizing``: re-simulates the two sweeps of tt, 25 C, fits the
       committed sweeps, and searches the counts of every process, the trim
       ladder and ``st_nand2`` at every process's code, on every core
     - 623 s
     - 9 min
   * - test
     - runs the unit tests, 697 of them and 14 listed misses, among them the
       bench tests that simulate at tt, 25 C and the second simulations of
       the solver's latch against ngspice
     - 944 s
     - 4 min
   * - signoff
     - runs ``signoff/cells.toml`` (DRC, LVS and extraction of the 36 cells,
       and 7 benches for each of the 5 processes at that process's corners)
       and ``signoff/array8x8.toml`` (nothing drawn)
     - 2742 s
     - 13 min
   * - total
     -
     - 4611 s
     - 60 min

The settling solver made ``make sizing`` take 623 s on 2 cores here,
against 1161 s in the 2-core run of commit 2d9bd2e on a day when the
machine ran about half as fast, and 595 s and 616 s in the runs of commits
95012cb and 001f9ca. The target was 120 s, and ``doc/sizing.rst`` (Run
time) gives the profile. The ladder's 11 codes raised ``make codes`` to
235 s, and the build's 36 cells the sign-off's extraction and benches.

The earlier runs, all on 2 cores, are these. The clean clone of commit
2d9bd2e ended ``CI PASS`` after 4957 s, with codes at 140 s, sizing at
1161 s, test at 950 s and signoff at 2645 s.

On the day of that run the machine ran about half as fast as on the days
of the earlier runs. ``taskset -c 0,1 make sizing`` on the working tree of commit
2d9bd2e, whose sizing code is that of commit 95012cb, took 1143 s, against
538 s for the same steps on 2 cores in the run that ``doc/sizing.rst`` (Run
time) records. The clean clone of commit 001f9ca ended ``CI PASS`` after
2860 s on 2 cores on the day before, with codes at 125 s, sizing at 616 s,
test at 521 s, signoff at 1206 s and the stand-in, which this change
removes, at 357 s. The clean clones of commits 95012cb, a7e0fdd, 3c204dd,
a604520 and dfc8102 ended ``CI PASS`` after 3025 s, 3226 s, 2567 s, 2623 s
and 3022 s. The sign-off of the same 77 benches has taken 740 s to 1384 s on
2 cores of this machine on those days.

On all 8 cores, on the same day, the clean clone of commit 3fd937e ended
``CI PASS`` after 1937 s, with codes at 60 s, sizing at 406 s, test at 635 s
and signoff at 778 s. The clean clone of commit 001f9ca took 1292 s on all
8 cores on the day before.

The build's own netlists cost the sign-off a little time of their own. The
``nand2_nonmerged`` bench at ss, 0 C, the longest, took 117 s of one core
on the shared netlists and 108 s on Magic's, both run at the same time on
two cores of the machine from the decks of the run of commit 2d9bd2e.

``make sizing`` and ``make codes`` run on every core that they may use.
On all 8 cores of the machine, on the working tree of commit 95012cb after
``rm -rf build/codes build/sizing``, ``make codes`` took 30 s and
``make sizing`` 159 s, with nothing else running. The all-core CI run of
commit 7f1a18f, before that change, took 86 s and 996 s for them. Together
they took 689 s on 2 cores in the run of commit 95012cb and 1301 s in the
run of commit 2d9bd2e, against a target of 90 s, and 858 s in the run of
this page. ``doc/sizing.rst`` (Run time) and ``doc/trim.rst`` (Running
the sweeps) say where their time goes.

The sign-off of the cells took 12 to 23 minutes on the faster days, 44
minutes in the run of commit 2d9bd2e and 46 minutes in the run of this page,
against its plan of 13,
and the ``nand2_nonmerged`` bench takes most of it, at up to 2 minutes of
one core for each corner on the faster days.

The tile is not drawn yet, so the largest parts of the budget, its 61 pattern
transients, its trim sweeps and its faults, are not measured. The plan gives
them 6 minutes of extraction for each of the 3 tiles and 35 minutes of
benches and faults, which the runs above leave no room for. The
budget must therefore be planned again from the measured run time of one
pattern transient on a netlist of the tile's device count, before the tile
is drawn, with the levers of the architecture's CI section. The latch study
of ``doc/latch.rst`` takes about 51 minutes on 2 workers, so CI does not run
it.
