CI budget
=========

CI must end within 60 minutes on a machine of 2 cores. ``.ci/run`` prints the
wall time of each step, and this page keeps the times of one run so that you
can see how much of the budget is left.

The run below is ``bash .ci/run`` on a clean clone of commit 95012cb, on
2026-12-24, with an empty HOME and CI=true, held to 2 cores with
``taskset -c 6,7``. It ended with ``CI PASS`` after 3025 s, with
``SIGNOFF OPEN`` for both configurations, DRC 27 of 27, LVS 54 of 54,
extraction 27 of 27 and 77 of 126 rows met. No other job ran on the machine
at the same time.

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
     - 19 s
     -
   * - build
     - writes, draws and netlists 27 cells (``st_not`` at 7 codes and five
       more cells at the 4 codes that the processes carry) and writes the
       bench decks of every process
     - 8 s
     - 5 min
   * - codes
     - ``make codes``: extracts the 7 replicas and runs 35 DC sweeps of
       them, one run for each code and process and one run on each core
     - 94 s
     -
   * - sizing
     - ``make sizing``: re-simulates the two sweeps of tt, 25 C, fits the
       committed sweeps, and searches the counts of every process, the trim
       ladder and ``st_nand2`` at every process's code, on every core
     - 595 s
     - 9 min
   * - test
     - runs the unit tests, 672 of them and 9 listed misses, among them the
       bench tests that simulate at tt, 25 C and the second simulation of
       one replica's switching point
     - 444 s
     - 4 min
   * - signoff
     - runs ``signoff/cells.toml`` (DRC, LVS and extraction of the 27 cells,
       and 7 benches for each of the 5 processes at that process's corners,
       77 runs in all) and ``signoff/array8x8.toml`` (nothing drawn)
     - 1384 s
     - 13 min
   * - standin
     - ``make standin``: extracts the 5 cells of the three rows of
       ``benches/standin.toml`` and runs 9 benches on them (Benches and
       figures, Zero-area junctions)
     - 481 s
     -
   * - total
     -
     - 3025 s
     - 60 min

The clean clone of commit a7e0fdd, before this change to ``make sizing`` and
``make codes``, ended ``CI PASS`` after 3226 s in the same way, with codes
at 100 s, sizing at 1004 s, test at 473 s, signoff at 1313 s and standin at
305 s. The clean clones of commits 3c204dd, a604520 and dfc8102 ended
``CI PASS`` after 2567 s, 2623 s and 3022 s. The sign-off of the same 77
benches has taken 740 s to 1384 s on 2 cores of this machine, and the
stand-in 286 s to 481 s, so runs of the same benches differ by up to
11 minutes.

``make sizing`` and ``make codes`` run on every core that they may use.
On all 8 cores of the machine, on the working tree of commit 95012cb after
``rm -rf build/codes build/sizing``, ``make codes`` took 30 s and
``make sizing`` 159 s, with nothing else running. The all-core CI run of
commit 7f1a18f, before this change, took 86 s and 996 s for them. Together
they take 689 s on 2 cores, against a target of 90 s. ``doc/sizing.rst``
(Run time) and ``doc/trim.rst`` (Running the sweeps) say why neither can be
made much faster while the committed tables and sweeps stay as they are.

The sign-off of the cells takes 12 to 23 minutes against its plan of 13,
and the ``nand2_nonmerged`` bench takes most of it, at up to 2 minutes of
one core for each corner. The stand-in adds 5 to 8 minutes that the plan
did not have.

The tile is not drawn yet, so the largest parts of the budget, its 61 pattern
transients, its trim sweeps and its faults, are not measured. The plan gives
them 6 minutes of extraction for each of the 3 tiles and 35 minutes of
benches and faults, which the 50 minutes of this run leave no room for. The
budget must therefore be planned again from the measured run time of one
pattern transient on a netlist of the tile's device count, before the tile
is drawn, with the levers of the architecture's CI section. The latch study
of ``doc/latch.rst`` takes about 51 minutes on 2 workers, so CI does not run
it.
