CI budget
=========

CI must end within 60 minutes on a machine of 2 cores. ``.ci/run`` prints the
wall time of each step, and this page keeps the times of one run so that you
can see how much of the budget is left.

The run below is ``bash .ci/run`` on a clean clone of commit dfc8102, on
2026-12-24, with an empty HOME and CI=true, held to 2 cores with
``taskset -c 6,7``. It ended with ``CI PASS`` after 3022 s, with
``SIGNOFF OPEN`` for both configurations. No other job ran on the machine at
the same time.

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
     - 23 s
     -
   * - build
     - writes, draws and netlists 27 cells (``st_not`` at 7 codes and five
       more cells at the 4 codes that the processes carry) and writes the
       bench decks of every process
     - 7 s
     - 5 min
   * - codes
     - ``make codes``: extracts the 7 replicas and runs 35 DC sweeps of
       them, one for each code and process
     - 101 s
     -
   * - sizing
     - ``make sizing``: re-simulates the two sweeps of tt, 25 C, fits the
       committed sweeps, and searches the counts of every process, the trim
       ladder and ``st_nand2`` at every process's code
     - 969 s
     - 9 min
   * - test
     - runs the unit tests, 661 of them and 9 listed misses, among them the
       bench tests that simulate at tt, 25 C and the second simulation of
       one replica's switching point
     - 420 s
     - 4 min
   * - signoff
     - runs ``signoff/cells.toml`` (DRC, LVS and extraction of the 27 cells,
       and 7 benches for each of the 5 processes at that process's corners,
       77 runs in all) and ``signoff/array8x8.toml`` (nothing drawn)
     - 1123 s
     - 13 min
   * - standin
     - ``make standin``: extracts the 5 cells of the three rows of
       ``benches/standin.toml`` and runs 9 benches on them (Benches and
       figures, Zero-area junctions)
     - 379 s
     -
   * - total
     -
     - 3022 s
     - 60 min

The clean clone of commit 3c204dd ended ``CI PASS`` after 2567 s in the
same way, with sizing at 961 s, test at 334 s, signoff at 862 s and standin
at 286 s. The clean clone of commit a604520 ended ``CI PASS`` after 2623 s,
without the standin step. The sign-off of the same 77 benches has taken
740 s to 1123 s on 2 cores of this machine, a spread of more than
6 minutes between runs of the same benches.

The same script on all 8 cores of the machine, on a clean clone of commit
7f1a18f with an empty HOME and CI=true, ended ``CI PASS`` after 2143 s. Its
steps took 86 s for codes, 996 s for sizing, 515 s for the tests (661 passed
and 9 listed misses), 352 s for the sign-off and 172 s for the stand-in.
Sizing takes as long on 8 cores as on 2 because its search runs two workers.
The clone's committed tables were unchanged after ``make sizing`` and
``make codes``, the sign-off met the same 77 of 126 rows, and the stand-in
printed the same figures as the run on 2 cores. The other figures of the
two runs were not compared one by one.

The search of ``make sizing`` takes the largest share, 16 minutes against
its plan of 9, because it now searches the counts of every process
(``doc/sizing.rst``). The sign-off of the cells takes 14 to 19 minutes
against its plan of 13, and the ``nand2_nonmerged`` bench takes most of it,
at up to 2 minutes of one core for each corner. The stand-in adds 5 to
6 minutes that the plan did not have.

The tile is not drawn yet, so the largest parts of the budget, its 61 pattern
transients, its trim sweeps and its faults, are not measured. The plan gives
them 6 minutes of extraction for each of the 3 tiles and 35 minutes of
benches and faults, which the 50 minutes of this run leave no room for. The
budget must therefore be planned again from the measured run time of one
pattern transient on a netlist of the tile's device count, before the tile
is drawn, with the levers of the architecture's CI section. The latch study
of ``doc/latch.rst`` takes about 51 minutes on 2 workers, so CI does not run
it.
