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
     - 3 in parallel
   * - N1
     - nfet
     - A
     - Y
     - XN
     - 3 in parallel
   * - N2
     - nfet
     - Y
     - VDD
     - XN
     - 2 in parallel
   * - P0
     - pfet
     - A
     - XP
     - VDD
     - 6 in series
   * - P1
     - pfet
     - A
     - Y
     - XP
     - 6 in series
   * - P2
     - pfet
     - Y
     - VSS
     - XP
     - 3 in series

The counts come from the sizing solver (``doc/sizing.rst``), which writes
``sizing/fingers.toml``. P0 and P1 are drawn with 8 series fingers each,
of which a metal strap bypasses 2, and N0 and N1 carry 3 parallel spares
each, so that every trim code of ``doc/trim.rst`` changes only metal. Each
other group carries one parallel spare. A spare that is left out has its
gate on the rail that turns it off and both its sides on one net, so it
carries no current.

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
its net, and carries the port's label. The middle nodes XN and XP carry
labels on one of their contacts, so that a bench can probe them on the
extracted netlist.

You can build the cell in two styles from one netlist.

.. list-table:: Styles
   :header-rows: 1

   * - Cell
     - Style
     - Area
   * - ``st_not``
     - merged: neighbouring fingers share a diffusion along an Euler path
     - 291.15 um2
   * - ``st_not_nonmerged``
     - non-merged: every finger has its own diffusion and contacts
     - 586.90 um2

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

The ``middle`` bench (``benches/middle.sp``) holds the cell's input low and
high and compares both middle nodes with the sizing solver.
``doc/sizing.rst`` gives its figures.

The slowest edge is the rise through the six-finger pfet stack at sf,
0 C, which takes several hundred microseconds on the extracted netlist.

Results
-------

These figures come from ``signoff run signoff/cells.toml`` on the extracted
netlists, at the commit that adds the sizing solver, on a 2-core machine.
The specification asks for every low level at or below 0.25 VDD and every
high level at or above 0.75 VDD.

.. list-table:: Settled levels, shares of VDD
   :header-rows: 1

   * - Corner
     - st_not low
     - st_not high
     - non-merged low
     - non-merged high
   * - tt, 25 C
     - 0.003372
     - 0.997064
     - 0.004089
     - 0.997057
   * - tt, 0 C
     - 0.011169
     - 0.998775
     - 0.011276
     - 0.998775
   * - tt, 50 C
     - 0.004818
     - 0.993388
     - 0.008375
     - 0.993320
   * - ss, 0 C
     - 0.036352
     - 0.999621
     - 0.036688
     - 0.999621
   * - ss, 50 C
     - 0.013119
     - 0.997993
     - 0.022712
     - 0.997908
   * - ff, 0 C
     - 0.003533
     - 0.993748
     - 0.003566
     - 0.993749
   * - ff, 50 C
     - 0.002253
     - 0.968959
     - 0.003759
     - 0.968883
   * - sf, 0 C
     - 0.001878
     - 0.999637
     - 0.002039
     - 0.989558
   * - sf, 50 C
     - 0.001195
     - 0.998863
     - 0.001999
     - 0.998859
   * - fs, 0 C
     - 0.075694
     - 0.975031
     - 0.076343
     - 0.975000
   * - fs, 50 C
     - 0.077874
     - 0.908755
     - 0.111273
     - 0.905288

Known problems
--------------

At the kit's ``fs`` corners the gate has little gain. Its switching points
lie near 0.82 VDD at 50 C and between 0.83 and 0.87 VDD at 0 C, so a high level that only
just meets the band would not switch the next gate. The chain's own high
level stays above them, with about 0.09 VDD to spare at ``fs``, 50 C.

The ``pair`` bench (``benches/pair.sp``) starts two ``st_not`` in a loop
0.02 V apart near the high rail, lets them resolve for 10 ms, holds them at
150 mV for 20 ms and reads them again. The project's stretch row
``pair_resolves_and_holds`` prints its result. A hold counts only if both
nodes end it inside the band of the 150 mV supply and the read-back is
correct, because a pair that collapses to one voltage still reads back its
old value in a deterministic run (finding R14 in ``doc/design_review.rst``).

Judged that way, the sign-off run of ``signoff/cells.toml`` on the extracted
netlists at commit 11e5c11 met the row at eight corners and missed it at
three.

.. list-table::
   :header-rows: 1

   * - Corner
     - What the pair does
   * - ss, 0 C
     - It resolves and reads back, but its low node ends the hold at
       0.042 V, which is 0.28 of the 150 mV supply.
   * - fs, 0 C
     - Both nodes end the hold at 0.101 V. The read-back is high only
       because the run is deterministic.
   * - fs, 50 C
     - It does not resolve. Both nodes sit at 0.71 VDD after 10 ms.

The latch study in ``doc/latch.rst`` asks the same question of the bitcell's
driver and keeper at every trim code.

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
