Design review
=============

This page keeps the findings of the review of the plan, one row for each,
with the test or run that covers it. So far the project builds the
primitives, ``st_not`` and ``st_nand2`` in the merged and non-merged styles,
the bitcell's ``keeper`` and ``write_driver``, each at the trim code of every
process, the ``not``, ``middle``, ``pair``, ``nand2`` and ``clocked`` benches
of every process, the sizing solver, the calibration and the replica sweeps,
the latch study and ``signoff/cells.toml``, so most of these tests are still
to come.
When a finding's test comes with a later block, you find that block named in
the row, and the finding stays open until the block lands.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 14 8 26 26 16 10

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R1. A transmission-gate write loses a held 0 at fs
     - serious
     - At fs, 50 C the off pfet of a transmission gate leaks far more than
       the keeper's nfet can sink, so a stored 0 flips while the data line
       holds 1 for another row. A keeper wide enough to hold it then loses a
       write of 1 at sf.
     - The bitcell is a clocked latch of ST gates. The write inverter drives
       S only while the write line is high, the keeper is cut meanwhile, and
       every pfet cut is a shielded pair.
     - The ``latch`` bench of ``bitcell`` at every corner (held 0 and held 1
       against the opposite data line, a write of each value), and the
       checkerboard of the ``pattern`` bench of ``array8x8``. Neither is
       built yet.
     - open: comes with ``bitcell`` and ``array8x8``
   * - R2. A write of 0 loses to the keeper's pull-up at fs
     - serious
     - At fs the nfets of the write path are so much weaker than the
       keeper's pfet pull-up that a write of 0 leaves S high, even with very
       wide nfets.
     - No write is a contest between device types. Both stacks of the keeper
       are cut during a write, and its pfet cut is shielded as in R1.
     - The ``writetrip`` and ``latch`` benches of ``bitcell`` at fs, 0 C and
       fs, 50 C, not built yet.
     - open: comes with ``bitcell``
   * - R3. Data changes before the write line falls
     - serious
     - A controller that lowers ``EN`` and sets the next ``D`` at once lets
       ``D`` reach the data line through fewer gates than the write line
       takes to fall. The word just written then takes the next word's data.
     - Setup time, hold time and the shortest ``EN`` pulse are derived from
       the slowest and fastest paths, characterised at every corner and
       carried in the datasheet, the Liberty file and the Verilog model,
       which drives X on a violation.
     - The ``pattern`` bench of ``array8x8``, which changes ``A``, ``D`` and
       ``RW`` exactly one specified hold time after ``EN`` falls, and a
       Verilog test of the violation. Neither is built yet.
     - open: comes with ``array8x8`` and its Verilog model
   * - R4. The hold steps count in the binding level rows
     - serious
     - If the level figures and ``pattern.ok`` include the 100 mV hold step,
       a low output there settles far outside the band, and ``level_low``,
       ``level_high`` and ``monte_carlo`` fail for a supply that no binding
       row covers.
     - ``pattern.pass``, ``pattern.ok`` and the level figures come only from
       steps at the corner's supply before the last hold. The read-backs
       after a hold decide only ``pattern.hold_mv``.
     - A unit test of the pattern post script on a recorded case whose
       100 mV step is out of band while every step at the corner's supply is
       inside. It comes with the ``pattern`` bench of ``array8x8``.
     - open: comes with ``array8x8``
   * - R5. CI runs past 60 minutes
     - serious
     - The runs of the extracted tile that the specification and the faults
       ask for would take well over the hour on 2 cores at the measured speed
       of a 64-latch netlist.
     - The trim bench is a DC sweep, and one pattern transient has a budget
       of 30 s of one core, measured before the tile's layout is finished.
       The levers are saved nodes, fewer devices and fewer steps, never fewer
       runs.
     - The CI log of every landing, and ``doc/ci_budget.rst``, which records
       each step's wall time.
     - partly: the tile's run time is not measured yet
   * - R6. The trim range would make every gate huge
     - serious
     - Covering the fs corner with parallel nfet spares alone needs hundreds
       of times the pfet width in nfets, which puts the bitcell far above the
       specification's area.
     - Coarse trim steps bypass series pfet fingers with metal, fine steps
       strap in parallel nfet spares, and the codes step in equal ratios.
     - ``tests/test_sizing_search.py`` checks that the codes are monotonic
       in strength and never repeat one another, and ``make sizing`` reports
       in ``sizing/trim.toml`` which corners each code covers.
       ``doc/trim.rst`` records that 6 of the 11 corners have a code inside
       the window. The ``trim`` bench of ``array8x8`` and the
       ``bitcell_area`` row of ``bitcell`` are not built yet.
     - open: the codes do not cover sf, fs and ff at 0 C (``doc/trim.rst``),
       and the ``trim`` bench and ``bitcell_area`` row come with
       ``bitcell`` and ``array8x8``
   * - R7. Spare fingers push leakage past the limit
     - serious
     - In every ST gate one pfet group is off with the full supply across
       it. One more spare finger in each such group takes the tile past the
       specification's leakage per bit.
     - A parallel spare that is left out has its drain strapped to its source
       and its gate off, a bypassed series finger carries no current, and the
       finger search rejects counts over the leakage limit.
     - The finger search of ``wimcells/sizing/`` rejects counts whose
       leakage per bit at tt, 25 C exceeds the specification's limit, counted
       as ``doc/sizing.rst`` describes. ``tests/test_sizing_search.py`` holds
       a case just over the limit. The ``leakage`` row of ``array8x8`` and
       its comparison with the solver's count come with the tile.
     - open: comes with ``array8x8``
   * - R8. Timing of the lower-supply runs
     - minor
     - At 100 mV a gate is many times slower than at 250 mV. A pattern timed
       for 250 mV then fails the stretch rows because of the bench, and a
       short hold can pass a latch that would lose its data.
     - The bench stretches its timing exponentially with the supply drop and
       holds for at least ten gate delays of the hold supply.
     - The ``operation_150mv`` and ``operation_100mv`` stretch rows of
       ``array8x8``, and a unit test of the timing function that comes with
       the ``pattern`` bench.
     - open: comes with ``array8x8``
   * - R9. The keeper fault patch could be undone by the build
     - minor
     - The ``keeper_sf`` fault patches ``sizing/fingers.toml``. If the build
       regenerated that file, the fault would never be planted.
     - The build reads the committed file and never rewrites it.
       ``make sizing`` writes into ``build/sizing/``, and a unit test
       compares the two.
     - ``tests/test_fingers.py::test_build_never_rewrites_fingers``, then the
       ``keeper_sf`` fault entry and a check that the patched counts reach
       the extracted netlist.
     - test exists; the fault entry keeper_sf comes with the bitcell
   * - R10. The trim fault needs a corner with one code in the window
     - minor
     - If two codes lie inside the window at every corner, the calibration
       picks the other one and ``trim_rise`` passes with the patch in place.
     - The patch goes on the code picked at the corner with the fewest codes
       inside the window. If no corner has only one, the entry stays and is
       listed as a miss.
     - The ``trim_short`` fault entry, which needs the ``trim`` bench of
       ``array8x8``.
     - open: comes with ``array8x8``
   * - R11. Write time at ss, 0 C
     - minor
     - The stored node settles only after the write inverter and then the
       driver have switched, which at ss, 0 C takes longer than the stretch
       row allows.
     - None is needed for sign-off, because the row is a stretch row. The
       write time is measured and printed at every corner.
     - The ``write_time`` row of ``array8x8``, not built yet.
     - open: comes with ``array8x8``
   * - R12. Characterisation budget
     - minor
     - The CI time set aside for characterisation covers too few runs of the
       tile for every arc from ``A``, ``D``, ``RW`` and ``EN`` to ``Q`` at two
       corners.
     - The Liberty configuration is budgeted from a measured run when it is
       locked.
     - The run-time measurement that comes with the Liberty work.
     - open: comes with the Liberty
   * - R13. The fixes of R1 and R2 tried in a deck
     - serious
     - A schematic run of the clocked latch over five corners showed four
       faults. A shunt gated by the write line loses a held 1, a strong
       feedback pfet spoils the high level, wider nfets alone cannot balance
       the pull-ups, and one set of counts must span the whole ratio range.
     - Where a node can hold either value, its shunt is gated by that node.
       Feedback devices stay within a few times their drivers, pull-ups are
       weakened by series pfet fingers, and the finger search centres the
       counts and includes the latch at every corner.
     - The sizing solver holds the latch's hold and write levels at every
       corner in its search, and ``doc/sizing.rst`` gives the switching
       points and the latch levels per corner. The chosen counts keep the
       latch at 10 of the 11 corners by the solver and fail at fs, 50 C.
       The latch study of ``doc/latch.rst`` runs the driver and the keeper
       in ngspice at every trim code and corner. No code works at all 11
       corners, and at fs, 0 C and fs, 50 C the latch never resolves.
       The ``latch`` bench of ``bitcell`` is not built yet.
     - open: the latch fails at fs, 50 C by the solver, and the ``latch``
       bench comes with ``bitcell``
   * - R14. A pair that collapses during a hold reads back as held
     - serious
     - Two ``st_not`` in a loop resolve at 250 mV and are held 20 ms at
       150 mV. At fs, 0 C, fs, 50 C and sf, 50 C both outputs settle to the
       same voltage during the hold, yet the old value comes back when the
       supply returns, because a deterministic transient keeps a residual far
       below a microvolt. On a die the bit is lost. A bench that judges
       retention by the read-back alone passes this case.
     - A hold counts only if, at its end, the low stored node lies below
       0.25 and the high stored node above 0.75 of the hold supply, and the
       read-back after it is correct.
     - ``wimcells.measure.levels.hold_kept`` is the one band test. The
       ``pair`` bench's post line judges the end of its hold with it
       (``--hold``), and ``tests/test_pair_hold.py`` feeds that post line a
       saved collapsed hold with a correct read-back, which must fail, and
       holds that end just inside and just outside the band. The latch study
       of ``doc/latch.rst`` uses the same test. The ``pattern`` bench of
       ``array8x8`` is not built yet.
     - closed for the cells: the ``pattern`` bench's ``hold_mv`` comes with
       ``array8x8``

Second review of the plan
-------------------------

A second review of the plan raised the three cases below.

.. list-table::
   :header-rows: 1
   :widths: 40 24 18 18

   * - Case
     - Where
     - Outcome
     - Covered by
   * - 1. Setting ``RW`` to 0 just after a read can overwrite the word that
       was read, because ``RW`` reaches the row drivers before the fall of
       ``EN`` has passed through the decoder.
     - ``decoder3to8`` and ``rowdrv``, the change from read to write
     - not built yet: the tile does not exist. Its description states the hold rule for reads as well as writes and the turnaround bench.
     - row ``read_then_write`` of ``signoff/array8x8.toml`` (``turnaround`` bench, pending until the tile is drawn), and ``doc/array8x8.rst``
   * - 2. A pattern followed only by its inverse never writes half of the
       bits from 1 to 0, so a mismatch sample whose keeper is too strong can
       still pass the ``monte_carlo`` row.
     - the ``pattern`` bench of ``array8x8``
     - not built yet: the pattern bench does not exist. Its description writes the first pattern again after the inverse and holds with both contents.
     - row ``both_flips`` of ``signoff/array8x8.toml`` (``pattern.flips_min``, pending until the tile is drawn), and ``doc/array8x8.rst``
   * - 3. The spare fingers that the fs trim code needs would make every
       gate enormous, about 600 um of nfet per group.
     - the trim steps and the sizing solver
     - wrong: on the kit's models a single nfet finger in N0 and N1 puts both switching points inside 0.4 to 0.6 VDD at fs, 25 C and fs, 50 C, with 0.441 um2 of nfet gate area.
     - ``doc/study_trim_range.rst`` (``python3 studies/trim_range/run.py``, 2026-12-22)

Review of the plan change for the tile's interface and the ST NOT
-----------------------------------------------------------------

The tile's interface rules, its turnaround and pattern benches, and the ST
NOT as sized in ``sizing/fingers.toml`` went to one more reviewer, who had
only the specification and the plan and was asked to break them with
concrete cases. The reviewer ran short ngspice decks on the kit's models,
mostly on the extracted ``st_not``, and reported the cases below. Where the
reviewer built a circuit that the project does not have yet (a NAND2, a
bitcell), the row says so.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Case
     - Severity
     - Outcome
     - Covered by
   * - 1. Two ``st_not`` in a loop lose their bit during a 20 ms hold at
       150 mV at fs, 0 C and fs, 50 C. At fs, 150 mV an off pfet passes
       thousands of times the current of an on nfet, and none of 27 tried
       counts and lengths held at both fs and sf.
     - serious
     - still open. The locked ``retention`` row of the tile cannot hold with
       these counts. The sizing solver must include a 150 mV hold at every
       corner.
     - stretch row ``pair_resolves_and_holds`` of ``signoff/cells.toml``
       (``pair`` bench), printed as missed at fs
   * - 2. At fs, 250 mV the loop has a third stable state near 0.80 VDD on
       both nodes, and the switching points lie near 0.92 VDD. The ``not``
       bench misses it because its chain starts from an ideal rail.
     - serious
     - still open, listed. The sizing solver must centre the switching
       points.
     - the same ``pair`` bench, which starts the loop 0.02 V apart near the
       high rail
   * - 3. A NAND2 with the NOT's counts per input does not pull low at fs,
       50 C (reviewer's own NAND2).
     - serious
     - ``st_nand2`` is drawn and sized by the solver on its own. The
       solver rejects the NOT's counts at fs, 50 C and accepts its own on
       the fitted models. The search of each process now picks the count
       that holds with the 2 times margin at the most processes. On the
       extracted netlists at the code of each process every level row is
       met except the low outputs of both ``st_nand2`` styles at ss, 0 C
       (Cell benches, Known problems).
     - ``tests/test_sizing_nand2.py``, which holds the chain with the margin
       at each process's code, and rows ``nand2_low_P`` and ``nand2_high_P``
       of the ``nand2_P`` benches
   * - 4. The 150 mV and 100 mV operation rows cannot pass with these counts.
     - minor
     - not built yet: follows from case 1
     - stretch rows ``operation_150mv`` and ``operation_100mv`` of the tile
   * - 5. One rising edge of a loaded ``st_not`` takes 1 to 3 ms at sf, 0 C,
       far over the 20 us ``write_time`` row, and longer than one hold of the
       ``not`` bench at a fan-out of 8.
     - minor
     - not built yet: the pattern bench takes its timing from loaded edges
     - stretch row ``write_time`` of the tile
   * - 6. Two ``st_not`` alone come to about 130 um2, over the 100 um2 of
       the ``bitcell_area`` row.
     - minor
     - not built yet: the bitcell shares wells and taps among its gates
     - stretch row ``bitcell_area``
   * - 7. A word checkerboard depends only on ``A[0]``, so a tile with
       ``A[2]`` stuck low passes the pattern and turnaround benches.
     - serious
     - not built yet: ``doc/array8x8.rst`` now gives every word its own data
       and counts flips from the values read back
     - rows ``pattern`` and ``both_flips``, pending
   * - 8. Both low-supply holds carried the same contents, against the
       description.
     - minor
     - not built yet: ``doc/array8x8.rst`` now holds after each content
     - row ``retention``, pending
   * - 9. The turnaround bench fixed neither its data nor where the hold
       time is measured.
     - minor
     - not built yet: ``doc/array8x8.rst`` now fixes both
     - row ``read_then_write``, pending
   * - 10. The interface rule left out setup time, the shortest ``EN``
       pulse and what to do during a low-supply hold.
     - serious
     - not built yet: ``doc/array8x8.rst`` now states them
     - the tile's Liberty and Verilog model, pending
   * - 11. Leakage per bit is about 1.2 to 1.7 nA on extracted netlists but
       3.7 to 4.3 nA on schematic ones, whose junction areas the models
       default. The tile would be judged on its schematic until it is drawn.
     - minor
     - still open: the tile must be judged on its extracted netlist, and
       the sizing model leaves out the forward-biased junction current
     - row ``leakage``, pending

A helper that ran the trim study also saw that ``set ngbehavior=hsa``, which
``[spice] init`` sets for every simulation of a configuration, makes ngspice
45 lose the hysteresis in a DC sweep. The ``trim`` bench of the tile relies
on such a sweep, so it needs a way round that before it is written.

Review of the sizing solver
---------------------------

The sizing solver, the latch that it models, the trim codes and the
``middle`` bench went to one more reviewer, who had only the specification
and a description of the plan and was asked to break it with concrete
cases. The reviewer ran 8 ngspice runs on the kit's models, on schematic
decks of unit fingers at the counts that the search had picked then (N0 =
N1 = 2, N2 = 2, P0 = P1 = 5 series, P2 = 2 series), at tt, 25 C, ss, 0 C,
sf, 0 C and fs, 50 C. The search has since moved to N0 = N1 = 3, N2 = 2,
P0 = P1 = 6 series and P2 = 3 series, after the extracted chain showed the
margin of finding 2. The reviewer did not run the solver itself, the
extracted cell, the other seven corners or any mismatch.

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 22 18

   * - Finding
     - Severity
     - Case
     - Outcome
     - Covered by
   * - 1. ``st_not`` is drawn at a code that the calibration never picks.
     - serious
     - At tt, 25 C the drawn code switches at 0.647 and 0.504 VDD, outside
       the window, while six other codes lie inside it. The architecture
       has the tile carry the code that the calibration picks there.
     - still open: the cells are drawn at the search's centred counts, and
       the tile must carry the calibration's pick (code 6 by the solver),
       at which the solver's latch also fails at ``sf``, 0 C
     - ``tests/test_sizing_trim_file.py``, a listed miss
   * - 2. Switching points outside the level band pass, and the latch loses
       a held 1 at ``fs``, 50 C.
     - serious
     - At ``fs``, 50 C the gate switched at 0.784 VDD with a high level of
       0.887 VDD, and the latch's held 1 fell to 0.44 VDD.
     - partly mended: the search now holds the chain's levels with each
       device type weakened 2 times, which moved the counts. The latch
       still fails at ``fs``, 50 C (``doc/sizing.rst``).
     - ``tests/test_sizing_search.py``; the ``latch`` bench comes with
       ``bitcell``
   * - 3. ``st_nand2`` is not sized, and at the NOT's counts its low level
       is 0.355 VDD at ``fs``, 50 C with gate-driven inputs.
     - serious
     - a NAND2 deck with two parallel ST pull-ups, driven by ``st_not``
     - open: the solver's counts are drawn, and at the code of each
       process every ``nand2`` row is met except the low outputs of both
       styles at ss, 0 C (Cell benches, Known problems, and
       ``signoff/pending``)
     - ``tests/test_sizing_nand2.py`` and the rows ``nand2_low_P`` and
       ``nand2_high_P``
   * - 4. The ``middle`` bench cannot see an error in the balance between
       the two device types.
     - serious
     - Doubling every nfet moved the middle nodes at held rail inputs by
       less than 0.0001 VDD at three corners and 0.0025 VDD at ``fs``,
       50 C, but moved the switching points by up to 0.035 VDD.
     - still open: the bench compares the middle nodes as the architecture
       defines it, and the switching points are not compared with ngspice
       yet
     - ``tests/test_middle_bench.py``, a listed miss
   * - 5. The supply stretch from the fit's n understates the slowdown at
       150 mV.
     - minor
     - At ``ss``, 0 C a chain's stage delay grows 34 times from 250 to
       150 mV, where the formula gives 18 to 24.
     - not built yet: comes with the pattern bench
     - R8's unit test of the timing function, with the tile
   * - 6. A DC sweep of many gates on one input loses their hysteresis.
     - serious
     - 24 ST inverters on one input in a DC sweep switched together at
       0.566 VDD where a slow ramp shows 0.574 to 0.695 VDD.
     - not built yet: the ``trim`` bench must use a ramp or reject a sweep
       that steps gmin
     - rows ``trim_rise`` and ``trim_fall``, pending
   * - 7. The codes cannot reach ``sf`` or ``fs``.
     - serious
     - The strongest code leaves the falling point at ``sf``, 0 C below
       0.4 VDD and the weakest leaves both points at ``fs``, 50 C above
       0.6 VDD.
     - confirmed: ``doc/trim.rst`` records it with the best figures and
       three attempts
     - ``sizing/trim.toml`` and ``doc/trim.rst``
   * - 8. The keeper's shunt is gated by the write line's complement.
     - minor
     - A write of 1 ends 0.012 VDD lower at tt, 25 C than with a shunt
       gated by S, but gating it by S loses the held 1 at ``fs``, 50 C.
     - kept as the architecture states it, until the latch at ``fs``,
       50 C is solved
     - the ``latch`` bench, with ``bitcell``
   * - 9. The ``trim_short`` fault has no corner with exactly one code.
     - minor
     - With five corners outside every code, the corner with the fewest
       codes has none, so the row fails before the patch.
     - not built yet: the fault comes with the tile, which must check the
       row before the patch
     - ``fault:trim_short``, pending

Review of the code rule and the clocked gates
---------------------------------------------

The rule that carries one trim code to every gate, the counts of
``st_nand2``, ``keeper`` and ``write_driver``, and the plan of the latch
study went to one more reviewer, who had only the specification and the
plan and was asked to break it with concrete cases. The reviewer ran the
project's solver on the committed files with each code applied by
``wimcells.codes.at_code``, and ngspice decks of its own of the whole latch
(driver, keeper and write driver at unit fingers with diffusion areas,
ideal write and data lines). The reviewer did not run the project's
benches, the extracted cells, the full grid of holds at 150 mV or any
mismatch. The findings below were recorded after the CI run of that change.
Finding 1 is closed by the sign-off at each process's code, and the others
are not yet acted on.

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 22 18

   * - Finding
     - Severity
     - Case
     - Outcome
     - Covered by
   * - 1. The cells are signed off at code 5, not at the calibration's
       pick.
     - serious
     - At tt, 25 C code 5 puts the rising point of ``st_not`` at 0.624 VDD,
       outside 0.4 to 0.6, while code 6, which ``sizing/trim.toml`` names
       as the calibration's pick, puts both points inside.
     - closed: every process is now signed off at the code that
       ``make codes`` picks from its extracted replicas (code 5 at tt)
     - ``tests/test_configs.py`` and ``tests/test_replicas.py``
   * - 2. One bypass count for every pull-up group does not move
       ``st_nand2`` with ``st_not``.
     - serious
     - At code 6, ``sf``, 0 C the ``st_not`` chain holds while the
       ``st_nand2`` chain reaches only 0.088 VDD high on the fitted models.
       One bypassed finger changes a stack of 6 by a sixth but stacks of 10
       and 16 by a tenth or less.
     - open: bypass in proportion to each group's active count, then size
       ``st_nand2`` at the signed-off code
     - the ``st_nand2`` rows of ``doc/sizing.rst`` per code
   * - 3. Strapping spares into the nfet cut NC with the code breaks the
       latch at ``sf``.
     - serious
     - At code 6 the keeper's NC has 6 fingers, and a write of 1 ends at
       0.044 VDD at ``sf``, 0 C in ngspice. With NC of one finger it writes
       to 0.997 VDD. A stored 1 with the data line at 1 sags to 0.741 VDD
       through the write driver's off NC of 6 fingers.
     - open: the write driver's nfet cut is now the shielded series pair
       NC1 and NC2 with the shunt NS, but the keeper's NC and the pair still
       take spares with the code
     - the latch study's ``data_same`` case in ``doc/latch.rst``, which
       fails at ``sf``, 0 C at codes 0 to 5
   * - 4. No code stores a 1 at ``fs``, 50 C, and the shunts add to it.
     - serious
     - At code 5 a write of 1 reaches only 0.745 VDD, below the driver's
       rising point of 0.82 VDD, so SB never flips. Removing either shunt
       raises it to about 0.81 VDD, which still does not flip SB. The codes
       span a strength ratio of 22, against about 20,800 over the corners.
     - open: the same miss as the ``clocked`` bench and the latch study
       at ``fs``, 50 C
     - rows ``keeper_*`` and ``write_driver_*``, pending, and
       ``doc/latch.rst``
   * - 5. The keeper's shunt leaks in every held bit.
     - minor
     - With the keeper enabled, PS sits at zero gate drive across the whole
       supply. Without it the latch's hold current at code 5 falls from
       1.351 to 0.721 nA at tt, 25 C.
     - closed: the keeper's PS is a chain of 8 series fingers, and the
       search counts the latch's hold current in the leakage per bit
     - the search's leakage per bit in ``build/sizing/report.txt``
   * - 6. The latch study of the plan leaves out the write driver and
       the writes.
     - serious
     - A study of the driver and the keeper alone cannot see findings 3
       and 4.
     - partly answered: the study also runs the latch with a disabled write
       driver on S, with its data input on either rail. Writes through the
       write driver are not run.
     - ``doc/latch.rst``
   * - 7. The solver and ngspice disagree on the write of 1 at ``sf``.
     - serious
     - At code 6, ``sf``, 0 C with the keeper's NC of 3 fingers, the solver
       writes S to 0.997 VDD and ngspice to 0.100 VDD.
     - open: every latch fix is to be run in ngspice before it is adopted
     - none yet
   * - 8. The keeper's pull-up does not follow the code at the strong end.
     - minor
     - The bypass stops at 5 of the keeper's 6 drawn fingers, so at codes 0
       to 2 its pull-up is one finger and the pair, about 3 series, against
       1 or 2 in ``st_not``.
     - open: count the pair in the bypass rule, or draw two more fingers
     - none yet

Review of the change to per-process trim codes
----------------------------------------------

The change that signs off every process at the code that the calibration
picks there was reviewed once before it was built, by one fresh reviewer
who had only the requirements and the changed plan, and who worked the
cases by reading and short calculations. The specification keeps these
findings as R15 to R19. Each row below says what of the project covers the
finding now.

.. list-table::
   :header-rows: 1
   :widths: 14 8 26 26 16 10

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R15. A keeper's shunt gated by S joins VDD to VSS while the tile
       holds data
     - serious
     - The keeper is enabled in hold, so a shunt gated by the stored node
       turns on in every bit that stores 0, and a checkerboard then draws
       at least 17 nA per bit at tt, 25 C against the specification's
       5 nA.
     - The keeper's shunt stays gated by the write line's complement and is
       drawn as a series chain whose off-current stays well below the
       keeper's pull-up at fs. Only the write driver gates its shunt by the
       node.
     - ``tests/test_clocked_cells.py`` checks that the keeper's PS is gated
       by WB and the write driver's by Y, and that a shunt is one branch of
       series fingers. The keeper's PS is drawn as a chain of 8 series
       fingers. ``tests/test_sizing_clocked.py`` compares the chain's
       off-current at fs, 50 C from the solver with an ngspice operating
       point of the drawn keeper. The ``leakage`` row comes with
       ``array8x8``.
     - closed for the cells: the ``leakage`` row is open with the tile
   * - R16. CI is over its hour with one tile, and per-process codes need
       three
     - serious
     - The budget adds up to 66 minutes on 2 cores with one tile, and the
       ratios at 25 C force at least three tile codes.
     - ``make sizing`` in CI refits and searches from committed unit-finger
       sweeps and re-simulates one corner's sweep, and the budget is
       re-planned from measured figures before the tile is drawn.
     - ``make sizing`` reads ``sizing/sweeps/`` and re-simulates the sweeps
       of tt, 25 C (``doc/sizing.rst``). ``doc/ci_budget.rst`` gives the
       measured steps of a clean-clone run on 2 cores.
     - closed for the cells: the tile's steps are not measured yet
   * - R17. Dies between two corners carry codes that are never signed off
     - serious
     - A die whose ratio lies between two processes picks a code that no
       process picks, and nothing shows that this code works.
     - The latch study runs every code at the corners of the two processes
       whose picks bracket it, and the datasheet lists the codes that it
       has not shown to work.
     - ``doc/trim.rst`` gives every replica's switching points at each
       process at 25 C. The bracket runs of the latch study (Latch study,
       Results) show codes 0 to 5 working at every corner of the processes
       that bracket them, and code 6 failing at fs, 0 C and 50 C. The
       datasheet is not written yet.
     - open: the datasheet's list comes with the tile
   * - R18. Nothing in sign-off ties a tile to the code that its dies carry
     - serious
     - A change to the replicas or to one step of the trim table moves a
       pick by one code, and every row of that process still passes on the
       old code.
     - The trim bench also sweeps the replicas at the corner's process at
       25 C, lets ``calibrate.py`` pick, and prints
       ``trim_P.carried_pick``, which the locked row ``trim_carried_P``
       holds.
     - For the cells, CI runs ``make codes``, and
       ``tests/test_replicas.py`` fails when a fresh pick differs from
       ``sizing/codes.toml``. ``tests/test_configs.py`` fails when the
       configurations do not carry those codes, and
       ``tests/test_cells_at_code.py`` when a built cell does not. The rows
       ``trim_carried_tt`` to ``trim_carried_fs`` come with ``array8x8``.
     - open for the tile, pending under ``array8x8:spec:*``
   * - R19. Mismatch is signed off only on the tt tile
     - serious
     - The sf and fs tiles have fewer fingers in some groups than the tt
       tile, so their mismatch spread is wider, and the locked mismatch row
       samples only the tt tile.
     - The locked row stays on the tt tile at tt, 25 C. The latch study
       runs 40 samples of the sf and fs tiles at their own corners.
     - The mismatch runs of the latch study (Latch study, Results), 40
       samples at each corner. At sf, 0 C and 50 C all 40 write, resolve
       and hold at 150 mV. At fs, 0 C none holds, and at fs, 50 C 36 write,
       21 resolve and none holds.
     - open: the locked row comes with the tile

The same review made two minor findings. With fine steps several codes lie
inside the window, so a patch that weakens the picked code cannot fail
``trim_rise``. R18's row catches it, because the pick then moves. With the
extracted replicas at 25 C, ff has one code inside the window and sf and fs
none (``doc/trim.rst``), and the fault ``trim_short`` stays pending with
the tile. The second minor finding was that the example counts of the
architecture collapse in a 150 mV hold at sf, 50 C, so the sf code must do
better there. The project's counts at code 0, the sf pick, keep the
``pair_sf`` bench's hold at both sf corners, while ``pair_ss`` misses at
ss, 0 C and ``pair_fs`` at both fs corners.

R20 and the review of the per-process search
--------------------------------------------

The specification's R20 came from the fought rows of the ``clocked`` bench.
At fs, 50 C a held 1 loses current to every off pfet stack that leaves its
node, so the counts are centred on a third contest, a high node's on pfet
stack against the off stacks beside it. The project's answer is the search
of each process and the new clocked topology of issue 13. The keeper's
shunt is a chain of 8 series fingers, the write driver's nfet cut is the
mirror pair NC1 and NC2 with the shunt NS, and P2 is shared by every code
and chosen with the drive counts.

That plan was reviewed once before it was built, by one fresh reviewer who
had only the architecture, the locked limits and the plan. The reviewer ran
schematic-level ngspice decks of its own on three stand-in sets of counts,
because the searched counts did not exist yet. The table gives the findings
and what of the project answers each.

.. list-table::
   :header-rows: 1
   :widths: 14 8 26 26 16 10

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R20. A held 1 at fs loses to off pfets that leave its own node
     - serious
     - At fs, 50 C a disabled write driver at code 7 that an ``st_not``
       holds at 1 sagged to 0.744 VDD, and a disabled keeper to 0.670 VDD.
     - Centre the counts on the pfet-against-pfet contest as well, make P2
       about as long as the pull-up stack that it faces, and draw the
       shunts as chains.
     - The fought rows of the ``clocked`` bench at fs, 0 C and 50 C, and
       the latch cases of the search (``doc/sizing.rst``). With the
       settling solver the search picked P2 of 8 series fingers, as long as
       the longest pull-up of the ladder. In the sign-off run of the
       settling solver's tables every fought row at fs passes but
       ``keeper_fought_low_fs``, 0.525 VDD at fs, 50 C and code 9.
     - open: see ``signoff/pending``
   * - 1. A shunt chain in the write driver loses a held 0 at fs
     - serious
     - A pfet shunt gated by a low S cannot pull the middle of the cut pair
       low. With 4 or more fingers S rose to 0.47 VDD at fs, 50 C in the
       reviewer's deck, and to 0.68 VDD with 8.
     - Keep the write driver's shunt at one finger and take the R20 length
       from its P2.
     - The write driver's PS and NS are single fingers
       (``search.WRITER_SHUNT_SERIES``). The solver gave the same case
       before this was changed (a stored 0 at fs, 50 C at 0.38 VDD).
     - closed
   * - 2. The search margin cannot see a contest between two devices of
       the same type
     - serious
     - Dividing every pfet's current by 2 leaves each pfet-against-pfet node
       where it was, so the search reports margin for a shunt or a P2 whose
       window is under a factor of 2.
     - Apply the margin to one device group at a time.
     - Nothing yet. The search still weakens one device type at a time.
     - open
   * - 3. Nothing in the plan drives a code toward the 150 mV retention
       rows
     - serious
     - Five sets of counts that pass every 250 mV latch case at ss, 0 C and
       ff lost a 150 mV hold there in the reviewer's decks.
     - Make the 150 mV hold a constraint of the search, and keep the rows
       pending with the best figure where nothing passes.
     - The latch study's process runs report the 150 mV hold and the lowest
       hold supply (``doc/latch.rst``). The search has no 150 mV case yet,
       and the retention rows come with the tile.
     - open
   * - 4. The write driver's nfet pair pushes a write of 0 past 20 us
     - minor
     - A fourth series nfet group in the write path took the write of 0
       from 18.5 to 24.9 us at tt, 0 C and from 17.0 to 26.6 us at fs, 0 C.
     - Give the pair three times the N0 share, or keep a single cut.
     - Nothing yet. The pair has the N0 share, and the write time comes
       with the ``latch`` bench of the bitcell.
     - open
   * - 5. The search accepts counts whose written node never reaches
       95 % of VDD
     - minor
     - At fs, 50 C S stayed at 0.72 to 0.88 VDD during a write of 1 in
       every set that the reviewer ran.
     - Add the write's level and time to the search.
     - The search's latch cases hold a write inside 0.25 and 0.75 VDD
       only. The latch study checks each write against 0.75 VDD.
     - open
   * - 6. Latch decks without diffusion areas give the wrong verdict
     - minor
     - Without areas the kit model passes 19 to 37 pA per terminal from
       the p-well, enough to decide a hold at fs, 0 C.
     - Give every finger its diffusion areas.
     - The latch study's netlists give every finger the areas of the
       sizing sweeps, and the benches run on extracted cells.
     - closed

The project's own extraction and a settling solver
--------------------------------------------------

The specification's review of the change to sign off on the project's own
extracted netlists and to make the sizing solver settle every case raised
R21 to R25. Its fresh reviewer found that two zero-area sides of one unit
nfet finger, the body at 0.25 V, pass 74 pA at ss, 0 C against 0.057 pA
with the sides' areas. The build's own netlists answer R23 (Cell benches,
Extracted netlists). The settling solver answers R21, R22 and R25
(Sizing, The middle node and the transfer curve).

.. list-table::
   :header-rows: 1
   :widths: 14 8 26 26 16 10

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R21. A solver that only converges can pass a write that fails
     - serious
     - At code 4, sf, 50 C a write of 1 leaves S at 0.063 VDD, and a
       root finder started from another guess can find the network's
       other root and pass the write.
     - Settle a case only by continuation from its own start state, and
       count a state as settled only when it has no growing mode.
     - The solver settles each case from its own start and tests every
       settled state for a growing mode again after each push
       (``tests/test_sizing_shorts.py``, the inverter pair started at its
       unstable point). The failing case itself came from the 1 mS straps.
       With exact shorts that write ends at 0.986 VDD, and ngspice's write
       transient of the same schematic latch ends at 0.987 VDD
       (``test_write_of_one_at_code_four_sf_matches_ngspice``). The two
       cases that ask for this write to fail stay as strict expected
       failures.
     - closed
   * - R22. Reporting the unsettled cases still lets a pick rest on a
       limit
     - serious
     - The ss pick holds ss, 50 C through a case that settles at
       iteration 994 of the 1,000 allowed.
     - ``make sizing`` fails when a case that decides a pick, a ladder
       code or an ``inside`` flag did not settle.
     - ``make sizing`` stops without writing a table when any case of the
       search did not settle, deciding or not
       (``test_search_with_too_few_steps_fails``). The switching points
       of the ladder settle strictly, and the ``inside`` flags come from
       ngspice. The committed search left no case unsettled.
     - closed
   * - R23. The sign-off's match cannot tell the project's netlist from
       Magic's
     - serious
     - Magic's netlist also matches the schematic and holds Magic's
       capacitance, so a ``signoff extract`` into the same folder, a
       twin's netlist or one with half the wiring capacitance would pass
       unseen.
     - Keep the own netlists in a folder that no ``signoff extract``
       writes, write each from its own cell's extraction, and refuse an
       empty side or a netlist whose diffusion or capacitance differs from
       the same build's Magic extraction.
     - ``tests/test_spread.py`` (a twin's netlist, an empty side, area and
       capacitance just within and just past their rounding, every
       netlist of the build against its Magic netlist) and
       ``tests/test_spread_junction.py``. The sign-off run of Cell
       benches, Results, ran every bench on ``build/spread/``.
     - closed
   * - R24. The Liberty check would re-simulate Magic's netlist
     - serious
     - ``array8x8_lib`` takes Magic's extraction unless it names a
       netlist, and about 70 empty nfet sides a bit would add about 2 nA
       to the 4.1 nA leakage of R7 at tt, 25 C.
     - Name the project's netlist as ``netlist`` in ``array8x8_lib``, and
       let the characteriser read the same file.
     - Nothing yet. It waits for the Liberty work, when ``array8x8_lib``
       is written.
     - open
   * - R25. A settling solver leaves the studies describing cells that
       are no longer drawn
     - serious
     - New picks would move the codes while the latch study and the
       mismatch runs still report the old cells.
     - Every study's tables name the hashes of the sizing tables that they
       ran on, and a test fails when those differ from the committed
       tables.
     - ``tests/test_study_tables.py`` compares the ``Tables`` note of each
       results file of the latch study with the committed tables. The
       process run ran again on the new tables (``doc/latch.rst``). The
       bracket and mismatch runs did not, and stay as strict expected
       failures of that test.
     - open for the bracket and mismatch runs

The settling solver's tables and the extended ladder
----------------------------------------------------

The settling solver moved the shared P2 to 8 series fingers and the
processes' codes, and the ladder now ends at one nfet finger and at the
weakest pull-up of the grid. One fresh reviewer, given the specification
and this plan only, ran 19 schematic-level ngspice decks of its own (unit
fingers with their own diffusion, spares and bypassed fingers left out,
transient input ramps of 20 ms each way) at the carried codes. The table
gives its findings and what of the project answers each.

.. list-table::
   :header-rows: 1
   :widths: 14 8 26 26 16 10

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - 1. The keeper and the write driver do not get ``st_not``'s pull-up
       at every code
     - serious
     - The clocked gates' P0 is ``st_not``'s less two fingers, but never
       fewer than one, so with the cut pair the pull-up is 5 series
       fingers against 4 at code 5 and 4 against 2 at code 0, which sf
       carries. The write of 1 at sf, 0 C goes through that longer chain.
     - Bypass per group so that P0 and the cut pair equal ``st_not``'s P0
       at every code, or size for the real counts.
     - The search solves the clocked gates at exactly these counts
       (``Candidate.clocked``), and the ``clocked`` bench's fought rows
       pass at sf. The latch study's process run writes both values at
       code 0 at sf, 0 C and 50 C (Latch study, Results). The bitcell's
       ``latch`` bench is not built yet.
     - open until the bitcell
   * - 2. ``st_nand2`` keeps a P2 of 4 series fingers against pull-up
       stacks of 26 to 28
     - serious
     - At code 9 and fs, 50 C the reviewer's ``st_nand2`` gave a high
       output of 0.869 VDD against 0.962 VDD of ``st_not``. The row
       passes with ideal inputs.
     - Search ``st_nand2``'s P2 with the same rule as ``st_not``'s.
     - Nothing yet. The NAND2 search holds P2 at 4
       (``search.NAND2_FEEDBACK_SERIES``). The ``nand2`` rows pass at
       every process in the sign-off run.
     - open
   * - 3. The reviewer's switching points lie 0.06 to 0.15 VDD above
       the solver's and the replicas'
     - serious
     - At code 0 and sf, 25 C its transient ramp gave 0.575 and 0.532
       VDD against the replica's 0.476 and 0.397, and its own DC sweep of
       the same deck gave hysteresis of the wrong sign.
     - Run the extracted replica and a schematic deck with one sweep
       method and explain the gap.
     - The project's DC sweep of a schematic ``st_not`` at the same counts
       (Trim codes, What the codes cannot cover) gave 0.474 and 0.403 VDD,
       within 0.006 VDD of the replica, and the solver's figures lie
       within 0.02 VDD of the replicas at tt. The gap of the reviewer's
       ramp deck is not explained.
     - open
   * - 4. The fs pick of code 9 over code 10 rests on a near tie
     - minor
     - The replica of code 10 rises at 0.842 VDD and code 9 at 0.827 VDD
       at fs, against the order of their strength, and the two lie 0.342
       and 0.327 VDD from VDD/2 at their worse point.
     - Find why the replica of code 10 is out of order, and give the
       calibration a tie rule with a margin.
     - Nothing yet.
     - open
   * - 5. The ladder's end codes do not work as gates at the opposite
       processes
     - minor
     - Code 10 reaches only 0.160 VDD high at sf, and code 0 gets down
       only to 0.717 VDD at ff, in the replica sweeps.
     - List the codes not shown to work at each process in the datasheet.
     - The latch study's bracket run, which was not run again on these
       tables.
     - open
