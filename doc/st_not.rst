Schmitt-trigger NOT
===================

``st_not`` is the ST NOT of the thesis *Design of SRAM for Sub-100mV Operation
Using 22 nm FD-SOI* (Section 2.4.1). Every later gate of wimcells is built the
same way, so this page also shows you how a cell is put together from the
three primitives.

Circuit
-------

The pull-down has an outer driver N0, an inner driver N1 and a feedback nfet
N2 that pulls the middle node XN up to VDD while the output is high. The
pull-up mirrors it with P0, P1 and the feedback pfet P2, which pulls XP down
to VSS while the output is low. Every device is a unit finger of
``nfet_01v8_lvt`` or ``pfet_01v8_lvt`` at L = 0.35 um, and every body is tied
to VDD. The nfets sit in a p-well isolated by deep n-well, so they run with
forward body bias.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - ``A``
     - input
     - gate input
   * - ``Y``
     - output
     - inverted output
   * - ``VDD``
     - supply
     - supply, n-wells, deep n-well and the isolated p-well
   * - ``VSS``
     - ground
     - ground and the substrate guard ring

.. list-table:: Device groups (``sizing/fingers.toml``)
   :header-rows: 1

   * - Group
     - Type
     - Gate
     - From
     - To
     - Fingers
   * - N0
     - nfet
     - A
     - XN
     - VSS
     - 8 in parallel
   * - N1
     - nfet
     - A
     - Y
     - XN
     - 8 in parallel
   * - N2
     - nfet
     - Y
     - VDD
     - XN
     - 1
   * - P0
     - pfet
     - A
     - XP
     - VDD
     - 3 in series
   * - P1
     - pfet
     - A
     - Y
     - XP
     - 3 in series
   * - P2
     - pfet
     - Y
     - VSS
     - XP
     - 3 in series

Each group also carries one parallel spare that is left out. Its gate is on
the rail that turns it off and both its sides are on one net, so it carries
no current. The sizing solver will replace these counts; until then they
are typed in.

Why the pull-ups are stacks
~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the kit's ``fs`` corner an off pfet passes about a tenth of its
on-current, and the pfet is hundreds of times stronger than the nfet. The
counts were found with ``signoff sim signoff/cells.toml not --schematic`` at
all 11 corners, on 2026-12-22, with an earlier form of the bench that held
each input level for 400 us. These were the steps.

.. list-table:: Schematic runs that led to the counts (worst corner of each)
   :header-rows: 1

   * - N0, N1
     - P0, P1
     - P2
     - Worst low level
     - Worst high level
   * - 2 parallel
     - 3 series
     - 1
     - 0.432 VDD at fs, 50 C
     - 0.746 VDD at fs, 50 C
   * - 2 parallel
     - 3 series
     - 3 series
     - 0.802 VDD at fs, 0 C (no switch)
     - 0.849 VDD at fs, 50 C
   * - 8 parallel
     - 3 series
     - 1
     - 0.272 VDD at fs, 0 C
     - 0.810 VDD at fs, 50 C
   * - 8 parallel
     - 3 series
     - 3 series
     - 0.210 VDD at fs, 0 C
     - 0.955 VDD at fs, 50 C

With a single P2 finger, the off feedback pfet drags XP down and the high
level falls. With P2 as weak as P0, the pull-down must beat two off pfet
stacks while the output is still high, which takes the wide nfet groups.

Layout
------

The cell has one nfet row and one pfet row, each a finger row primitive.

* The nfet row sits in the isolated p-well, inside a p+ tap ring tied to VDD.
* The pfet row is turned over above it, gates facing the nfet gates, in an
  n-well that joins the n-well ring of the deep n-well enclosure.
* A p+ guard ring tied to VSS surrounds the deep n-well.

Diffusion contacts drop in local interconnect to metal 1 tracks on the
outside of each row, and gate contacts rise to tracks on the inside. One
metal 2 column for each port joins the tracks of both rows and the rings of
its net, and carries the port's label.

You can build the cell in two styles from one netlist.

.. list-table:: Styles
   :header-rows: 1

   * - Cell
     - Style
     - Area
   * - ``st_not``
     - merged: neighbouring fingers share a diffusion along an Euler path
     - 275.34 um2
   * - ``st_not_nonmerged``
     - non-merged: every finger has its own diffusion and contacts
     - 485.36 um2

The areas include the deep n-well enclosure and the guard ring, which a
tile shares among many gates.

Bench
-----

The ``not`` bench (``benches/not.sp``) drives the cell under test from two
``st_not`` stages and loads it with two more. The edge source holds the
input low for 3 ms, raises it, holds it high, lowers it and holds it low
again. The post script ``wimcells/measure/levels.py`` samples every gate
output at the end of each hold and again 20 us earlier. It fails the run if
a node moved by more than 1 % of VDD between the two samples. It prints the
highest level of any output that should be low and the lowest level of any
output that should be high, as shares of VDD. The ``not_nonmerged`` bench is
the same with ``st_not_nonmerged``.

The slowest edge is the rise through the three-finger pfet stack at sf,
0 C, which takes several hundred microseconds on the extracted netlist.

Results
-------

These figures come from ``signoff run signoff/cells.toml`` on the extracted
netlists, at commit d124be6 on 2026-12-22, on an 8-core machine. The
specification asks for every low level at or below 0.25 VDD and every high
level at or above 0.75 VDD.

.. list-table:: Settled levels, shares of VDD
   :header-rows: 1

   * - Corner
     - st_not low
     - st_not high
     - non-merged low
     - non-merged high
   * - tt, 25 C
     - 0.000635
     - 0.998546
     - 0.000966
     - 0.998544
   * - tt, 0 C
     - 0.001342
     - 0.999413
     - 0.001394
     - 0.999413
   * - tt, 50 C
     - 0.001589
     - 0.996722
     - 0.003223
     - 0.996707
   * - ss, 0 C
     - 0.004723
     - 0.999841
     - 0.004908
     - 0.999841
   * - ss, 50 C
     - 0.004464
     - 0.999028
     - 0.009070
     - 0.999010
   * - ff, 0 C
     - 0.000418
     - 0.996901
     - 0.000434
     - 0.996901
   * - ff, 50 C
     - 0.000804
     - 0.984448
     - 0.001442
     - 0.984432
   * - sf, 0 C
     - 0.000221
     - 0.999765
     - 0.000230
     - 0.999765
   * - sf, 50 C
     - 0.000380
     - 0.998767
     - 0.000752
     - 0.998781
   * - fs, 0 C
     - 0.014728
     - 0.988782
     - 0.015103
     - 0.988774
   * - fs, 50 C
     - 0.051342
     - 0.955068
     - 0.064773
     - 0.954355

Known problems
--------------

At the kit's ``fs`` corners these counts leave the gate with little gain.
Its switching points lie near 0.92 VDD, so a high level of 0.80 VDD, which
the level rows accept, does not switch the next gate. Two gates in a loop
then have a third stable state with both nodes near 0.80 VDD, and they lose
their bit during a hold at 150 mV. The ``not`` bench cannot show this,
because its chain starts from an ideal rail.

The ``pair`` bench (``benches/pair.sp``) starts two ``st_not`` in a loop
0.02 V apart near the high rail, lets them resolve for 10 ms, holds them at
150 mV for 20 ms and reads them again. The project's stretch row
``pair_resolves_and_holds`` prints its result. In ``signoff run
signoff/cells.toml`` on 2026-12-22 it was missed at fs, 0 C and fs, 50 C and
met at the other nine corners. The sizing solver must cure both faults
before the bitcell is built from this gate.

Schematic and layout netlists differ
------------------------------------

The schematic netlist is written for LVS and gives no junction areas, so the
kit's models fall back on their own defaults. With the p-well at VDD every
n+ junction at a low node is forward biased by up to 250 mV, and those
defaults overstate its current. At fs, 0 C a single gate with its input at
VDD settles at 0.045 V on the schematic netlist and at 0.0032 V on the
extracted one. The same schematic line with the extracted areas added
settles at 0.0015 V. Only the extracted figures are signed off, so treat
``--schematic`` runs at fs as pessimistic.

How the bench figure was checked
--------------------------------

``tests/test_not_bench.py`` runs the bench on the schematic netlist at tt,
25 C and compares its figures with the operating points of the same chain
with the input held at each rail. They agree within 0.005 VDD, so a swapped
expectation, a swapped edge or a factor of two in a level would show.
