NAND2 and clocked benches
=========================

This page describes the ``nand2``, ``nand2_nonmerged`` and ``clocked``
benches of ``signoff/cells.toml``. They hold ``st_nand2``, its non-merged
twin, the ``write_driver`` and the ``keeper`` to the logic band of the
specification. Every low level must stay at or below 0.25 VDD and every high
level at or above 0.75 VDD, at all 11 corners and at 250 mV. As in the
``not`` bench (``doc/st_not.rst``), the project's own ST gates drive and
load each cell under test, and only the supplies and the edge sources are
ideal.

The post script
---------------

Both benches write every gate output with ``wrdata`` and leave the judgement
to ``wimcells/measure/levels.py``. The script samples each node at the end of
each hold and again ``--settle`` earlier, and fails the run if the node moved
by more than 1 % of VDD between the two samples. It then prints the highest
level of any output that should be low (``low_max``) and the lowest level of
any output that should be high (``high_min``), as shares of VDD.

These benches sample twice 1 ms apart (``--settle 1m``), not 20 us apart as
the ``not`` bench does. A slow rise through a pfet stack moves by less than
1 % in 20 us long before it has settled, so only the wider gap catches a hold
that is too short.

The option ``--prefix NAME`` puts ``NAME_`` before every printed figure, so
that one bench can print several groups. The script refuses a prefix that is
not lower-case letters, digits and underscores.

NAND2 bench
-----------

Circuit
~~~~~~~

``benches/nand2.sp`` drives each input of the cell under test through two
gates, so that each kind of gate drives one input.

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
two decks equal apart from the cell names.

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

Every gate output is in the expectation. ``high`` stays 1, ``a`` and ``b``
follow A and B, ``a1`` and ``b1`` are their inverses, and ``z1`` and ``z2``
are the inverse of ``y``.

Figures
~~~~~~~

.. list-table:: Figures of the nand2 benches
   :header-rows: 1

   * - Figure
     - Row
     - Limit
     - What it is
   * - ``nand2.low_max``
     - ``nand2_low``
     - at most 0.25 VDD
     - highest settled low level of any gate output
   * - ``nand2.high_min``
     - ``nand2_high``
     - at least 0.75 VDD
     - lowest settled high level of any gate output
   * - ``nand2_nonmerged.low_max``
     - ``nand2_nonmerged_low``
     - at most 0.25 VDD
     - the same for the non-merged bench
   * - ``nand2_nonmerged.high_min``
     - ``nand2_nonmerged_high``
     - at least 0.75 VDD
     - the same for the non-merged bench

The rows ``nand2_low`` and ``nand2_high`` are in the locked limits file. The
project adds the two rows of the twin.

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
each hold, and again 1 ms earlier. The data drivers settle within 4.4 ms of
an edge at every corner (sf, 0 C is the slowest), so each disabled copy meets
the data value 1 for at least 13 ms and the data value 0 for at least 10 ms.
One of the two values drives against the held value.

Figures
~~~~~~~

The post script runs once for each group with its own prefix. The enabled
groups include ``data``, ``high`` and ``low``. Each fought group includes the
held outputs, their loads and the data drivers of the disabled copies.

.. list-table:: Figures of the clocked bench
   :header-rows: 1

   * - Figure
     - Row
     - Limit
     - Outputs in the group
   * - ``clocked.write_driver_low_max``
     - ``write_driver_low``
     - at most 0.25 VDD
     - enabled write driver, its drivers, loads and write lines
   * - ``clocked.write_driver_high_min``
     - ``write_driver_high``
     - at least 0.75 VDD
     - the same
   * - ``clocked.keeper_low_max``
     - ``keeper_low``
     - at most 0.25 VDD
     - enabled keeper, its drivers, loads and write lines
   * - ``clocked.keeper_high_min``
     - ``keeper_high``
     - at least 0.75 VDD
     - the same
   * - ``clocked.write_driver_fought_low_max``
     - ``write_driver_fought_low``
     - at most 0.25 VDD
     - both disabled write drivers, their held outputs, loads and data drivers
   * - ``clocked.write_driver_fought_high_min``
     - ``write_driver_fought_high``
     - at least 0.75 VDD
     - the same
   * - ``clocked.keeper_fought_low_max``
     - ``keeper_fought_low``
     - at most 0.25 VDD
     - both disabled keepers, their held outputs, loads and data drivers
   * - ``clocked.keeper_fought_high_min``
     - ``keeper_fought_high``
     - at least 0.75 VDD
     - the same

Running the benches
-------------------

You run one bench at one or more corners with

.. code-block:: sh

   signoff sim signoff/cells.toml nand2 --corner sf_0,ss_0

``signoff sim`` runs the listed corners side by side, one core each, so list
two at a time on a shared machine. In the runs below, one corner of a
bench took 20 to 35 s of wall time on the extracted netlists, including
the extraction. The ``nand2`` and ``nand2_nonmerged`` benches simulate
195 ms in steps of at most 20 us, and the ``clocked`` bench simulates 33.2 ms
in steps of at most 10 us.

Results
-------

The nand2 figures come from ``signoff sim signoff/cells.toml BENCH
--corner`` at commit f065331, on the extracted netlists of the solver's
``st_nand2`` counts (N0A = N0B = 6 and N1A = N1B = 4 in parallel, P0A = P0B
= 10 and P1A = P1B = 16 in series, N2 = 2, P2 = 4 series) with 15 ms states.
The clocked figures come from the same kind of run at commit aea0998. The
clocked cells have not changed since.

.. list-table:: nand2 benches, shares of VDD
   :header-rows: 1

   * - Corner
     - st_nand2 low
     - st_nand2 high
     - non-merged low
     - non-merged high
   * - tt, 25 C
     - 0.01291
     - 0.99658
     - 0.014915
     - 0.99656
   * - tt, 0 C
     - 0.045688
     - 0.99842
     - 0.045962
     - 0.99841
   * - tt, 50 C
     - 0.013859
     - 0.99234
     - 0.023787
     - 0.99212
   * - ss, 0 C
     - 0.1369
     - 0.99931
     - 0.13765
     - 0.99931
   * - ss, 50 C
     - 0.037307
     - 0.9975
     - 0.062807
     - 0.99721
   * - ff, 0 C
     - 0.015001
     - 0.99275
     - 0.015094
     - 0.99275
   * - ff, 50 C
     - 0.006195
     - 0.96585
     - 0.010512
     - 0.96562
   * - sf, 0 C
     - 0.007915
     - 0.99987
     - 0.007983
     - 0.99926
   * - sf, 50 C
     - 0.003219
     - 0.99833
     - 0.005513
     - 0.99833
   * - fs, 0 C
     - **0.72931**
     - 0.83847
     - **0.72958**
     - 0.8378
   * - fs, 50 C
     - **0.70836**
     - 0.76773
     - **0.7211**
     - **0.74235**

.. list-table:: clocked bench, enabled gates, shares of VDD
   :header-rows: 1

   * - Corner
     - write_driver low
     - write_driver high
     - keeper low
     - keeper high
   * - tt, 25 C
     - 0.008442
     - 0.99387
     - 0.008446
     - 0.99393
   * - tt, 0 C
     - 0.030326
     - 0.99731
     - 0.030328
     - 0.99733
   * - tt, 50 C
     - 0.008518
     - 0.98676
     - 0.008528
     - 0.98698
   * - ss, 0 C
     - 0.087853
     - 0.99912
     - 0.087853
     - 0.99912
   * - ss, 50 C
     - 0.022967
     - 0.99591
     - 0.022969
     - 0.99594
   * - ff, 0 C
     - 0.009961
     - 0.98706
     - 0.009973
     - 0.9873
   * - ff, 50 C
     - 0.003764
     - 0.94077
     - 0.003939
     - 0.94349
   * - sf, 0 C
     - 0.005355
     - 0.99962
     - 0.005355
     - 0.99962
   * - sf, 50 C
     - 0.002034
     - 0.99762
     - 0.002034
     - 0.99763
   * - fs, 0 C
     - 0.15537
     - 0.95138
     - 0.18686
     - 0.95377
   * - fs, 50 C
     - **0.53266**
     - 0.82439
     - **0.47018**
     - 0.84189

.. list-table:: clocked bench, disabled gates against an st_not, shares of VDD
   :header-rows: 1

   * - Corner
     - write_driver low
     - write_driver high
     - keeper low
     - keeper high
   * - tt, 25 C
     - 0.011386
     - 0.98488
     - 0.011386
     - 0.97089
   * - tt, 0 C
     - 0.036149
     - 0.99328
     - 0.036149
     - 0.98536
   * - tt, 50 C
     - 0.012903
     - 0.96908
     - 0.012903
     - 0.94741
   * - ss, 0 C
     - 0.086695
     - 0.99791
     - 0.086695
     - 0.99482
   * - ss, 50 C
     - 0.033173
     - 0.98944
     - 0.033173
     - 0.97894
   * - ff, 0 C
     - 0.012841
     - 0.97042
     - 0.012841
     - 0.94917
   * - ff, 50 C
     - 0.005882
     - 0.89491
     - 0.005882
     - 0.85257
   * - sf, 0 C
     - 0.007042
     - 0.96135
     - 0.007042
     - 0.96135
   * - sf, 50 C
     - 0.003207
     - 0.94429
     - 0.003207
     - 0.94425
   * - fs, 0 C
     - 0.13091
     - 0.91113
     - 0.22224
     - 0.87453
   * - fs, 50 C
     - **0.62798**
     - 0.7769
     - **0.70261**
     - **0.71237**

Figures in bold miss their row. The rows stay as they are and fail until
the counts change.

Known problems
--------------

At fs the pull-down of ``st_nand2``, two nfets in series, does not win
against the off pfets. In the nand2 run at fs, 0 C of the results above,
the driving ``st_nand2`` with both inputs at 0.978 VDD holds its output at
0.617 VDD, and the loading one at up to 0.73 VDD. The solver gives a low
level near 0.1 VDD or below for the same counts at that corner. One model
gap that may explain this is that the solver leaves out the spares, whose
n+ diffusions on the inner nets MN0, MN1 and XN are forward biased by the
p-well at VDD. That has not been checked. The first, hand-set counts
(N0A to N1B of 6, pull-up groups of 12 series, P2 of 3 series) gave lows of
0.468 and 0.578 VDD at fs, 0 C and fs, 50 C in the runs at commit aea0998,
the best figures so far. This is case 3 of the review of
the plan change in ``doc/design_review.rst``.

At fs, 50 C the enabled clocked gates reach only 0.82 and 0.84 VDD on their
high output. That meets the band but lies below the switching point of the
``st_not`` loads, so their outputs stop near 0.5 VDD. A disabled keeper pulls
the 1 that an ``st_not`` holds down to 0.71 VDD, and its worst data value is
the one that agrees with the held 1 (A = 0), not the one that drives against
it. The disabled write driver holds 0.78 VDD in the same case.

At sf, 0 C the non-merged bench needed 8.8 ms of a 10 ms state after the
change from AB = 11 to 01 with the first counts. With the solver's counts,
whose pull-up groups are longer, the sign-off run at commit 970eede found
its output still moving at the end of that state, so the states now hold
15 ms. The 1 ms settle check fails a run whose output still moves rather
than printing an unsettled level.

Each bench runs 0.1 ms past its last sample. The post script now takes a
sample time that misses the waveform's end by rounding alone as that end.

How the figures were checked
----------------------------

``tests/test_nand2_bench.py`` runs the ``nand2`` bench on the schematic
netlists at tt, 25 C, checks that ``a`` and ``b`` follow the 13 states, and
compares its figures with the operating points of the same gates at each of
the four input states. ``tests/test_clocked_bench.py`` does the same for the
four groups of the ``clocked`` bench with the edge held at each rail. Both
compare the figures within 0.005 VDD, so a swapped expectation, a swapped
edge or a factor of two in a level would show. Each takes about a minute.
Both files also check the post expectations of ``signoff/cells.toml``
against a hand model of the gates, and that every gate output of the
clocked bench is expected.
