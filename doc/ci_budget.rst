CI budget
=========

CI must end within 60 minutes on a machine of 2 cores. ``.ci/run`` prints the
wall time of each step, and this page keeps the times of one run so that you
can see how much of the budget is left.

The run below is ``bash .ci/run`` on a clean clone of commit c1ecbfb, on
2026-12-22, with an empty HOME and CI=true, held to 2 cores with
``taskset -c 0,1`` (``nproc`` printed 2). It ended with ``CI PASS``.

.. list-table:: Step times of the run
   :header-rows: 1

   * - Step
     - What it does
     - Wall time
   * - tools
     - finds Magic, Netgen, xschem, ngspice, KLayout, ``signoff`` and the kit
     - 0 s
   * - home
     - gives xschem a home with ``.xschem``
     - 0 s
   * - debian
     - installs missing Debian packages (none were missing)
     - 0 s
   * - python
     - creates ``.venv`` and installs the package with numpy, scipy,
       matplotlib and pytest
     - 23 s
   * - build
     - writes, draws and netlists ``st_not`` and ``st_not_nonmerged``
     - 1 s
   * - sizing
     - ``make sizing``: 22 finger sweeps, the fit, the search over 336
       counts and their clocked variants, and the trim codes
     - 488 s
   * - test
     - runs the unit tests, 96 of them and 2 listed misses
     - 32 s
   * - signoff
     - runs ``signoff/cells.toml`` (DRC, LVS and extraction of 2 cells, the
       two ``not`` benches, the ``middle`` bench and the ``pair`` bench at
       11 corners) and ``signoff/array8x8.toml`` (nothing built)
     - 96 s
   * - total
     -
     - 640 s

The sizing step takes most of the time so far. Its search runs on both
cores, and about a third of it goes to the latch at every corner.

The tile is not drawn yet, so the largest parts of the budget, its 61 pattern
transients and its faults, are not measured. The run time of one pattern
transient on a netlist of the tile's device count is still to be measured
with the first tile work.
