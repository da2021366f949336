CI budget
=========

CI must end within 60 minutes on a machine of 2 cores. ``.ci/run`` prints the
wall time of each step, and this page keeps the times of one run so that you
can see how much of the budget is left.

The run below is ``bash .ci/run`` on a clean clone of commit e68d0f5, on
2026-12-23, with an empty HOME and CI=true, held to 2 cores with
``taskset -c 0,1``. It ended with ``CI PASS`` after 1813 s, with
``SIGNOFF OPEN`` for both configurations. No other heavy job ran on the
machine at the same time.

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
     - 21 s
     -
   * - build
     - writes, draws and netlists 23 cells (``st_not`` at 8 codes and five
       more cells at the 3 codes that the processes carry) and writes the
       bench decks of every process
     - 6 s
     - 5 min
   * - codes
     - ``make codes``: extracts the 8 replicas and runs 40 DC sweeps of
       them, one for each code and process
     - 91 s
     -
   * - sizing
     - ``make sizing``: re-simulates the two sweeps of tt, 25 C, fits the
       committed sweeps, and searches the counts of ``st_not``, its clocked
       variants and ``st_nand2`` and the trim codes of every cell
     - 458 s
     - 9 min
   * - test
     - runs the unit tests, 508 of them and 4 listed misses, among them the
       bench tests that simulate at tt, 25 C and the second simulation of
       one replica's switching point
     - 218 s
     - 4 min
   * - signoff
     - runs ``signoff/cells.toml`` (DRC, LVS and extraction of the 23 cells,
       and 7 benches for each of the 5 processes at that process's corners,
       77 runs in all) and ``signoff/array8x8.toml`` (nothing drawn)
     - 1019 s
     - 13 min
   * - total
     -
     - 1813 s
     - 60 min

The same script on all 8 cores of the machine, on a clean clone of commit
531452e with the machine's environment, ended ``CI PASS`` after 1001 s. Its
sign-off step took 222 s, and every row, figure, pick and sizing table came
out the same as in the run on 2 cores.

The sign-off of the cells takes the largest share, and it is 4 minutes over
its plan. The ``nand2_nonmerged`` bench takes most of it, at up to 2 minutes
of one core for each corner. The unit-finger sweeps that ``make sizing`` no
longer runs saved less than a minute, because the search takes almost all
of that step (``doc/sizing.rst``).

The tile is not drawn yet, so the largest parts of the budget, its 61 pattern
transients, its trim sweeps and its faults, are not measured. The plan gives
them 6 minutes of extraction for each of the 3 tiles and 35 minutes of
benches and faults, which the 30 minutes of this run leave no room for. The
budget must therefore be planned again from the measured run time of one
pattern transient on a netlist of the tile's device count, before the tile
is drawn, with the levers of the architecture's CI section. The latch study
of ``doc/latch.rst`` takes about 51 minutes on 2 workers, so CI does not run
it.
