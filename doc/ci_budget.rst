CI budget
=========

CI must end within 60 minutes on a machine of 2 cores. ``.ci/run`` prints the
wall time of each step, and this page keeps the times of one run so that you
can see how much of the budget is left.

The run below is ``bash .ci/run`` on a clean clone of commit bbdacec, on
2026-12-23, with an empty HOME and CI=true, held to 2 cores with
``taskset -c 0,1``. It ended with ``CI PASS``. The machine ran other jobs on
its other cores at the same time.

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
     - 25 s
   * - build
     - writes, draws and netlists the six cells
     - 1 s
   * - sizing
     - ``make sizing``: 22 finger sweeps, the fit, the search of ``st_not``
       and its clocked variants, the search of ``st_nand2`` and the trim
       codes of every cell
     - 540 s
   * - test
     - runs the unit tests, 306 of them and 3 listed misses, among them
       three bench tests that simulate at tt, 25 C
     - 196 s
   * - signoff
     - runs ``signoff/cells.toml`` (DRC, LVS and extraction of 6 cells, and
       the ``not``, ``not_nonmerged``, ``middle``, ``pair``, ``nand2``,
       ``nand2_nonmerged`` and ``clocked`` benches at 11 corners) and
       ``signoff/array8x8.toml`` (nothing built)
     - 742 s
   * - total
     -
     - 1504 s

The sign-off step now takes the largest share. Its three new benches cost
about 10 minutes of it. The latch study of ``doc/latch.rst`` takes about
51 minutes on 2 workers, so CI does not run it.

The tile is not drawn yet, so the largest parts of the budget, its 61 pattern
transients and its faults, are not measured. The run time of one pattern
transient on a netlist of the tile's device count is still to be measured
with the first tile work.
