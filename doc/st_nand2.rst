Schmitt-trigger NAND2
=====================

``st_nand2`` is the ST NAND2 of the thesis *Design of SRAM for Sub-100mV
Operation Using 22 nm FD-SOI* (Section 2.4.3). It is built from the ST NOT
of ``doc/st_not.rst`` in the thesis's way. Each nfet of the ST NOT becomes
two in series, each pfet becomes two in parallel, and the feedback devices
stay single. The decoder, the output modules and the read gate of the
bitcell are built from it.

Circuit
-------

The pull-down has an outer pair N0A and N0B in series from the middle node
XN to VSS through the inner net MN0, and an inner pair N1A and N1B in series
from Y to XN through MN1. The feedback nfet N2 pulls XN up to VDD while the
output is high. The pull-up has the outer pair P0A and P0B in parallel from
VDD to XP, the inner pair P1A and P1B in parallel from XP to Y, and the
feedback pfet P2, which pulls XP down to VSS while the output is low. The
output falls only when both A and B are high.

Every device is a unit finger of ``nfet_01v8_lvt`` or ``pfet_01v8_lvt`` at
W = 0.42 um and L = 0.35 um, and every body is tied to VDD, as in
``st_not``.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - ``A``
     - input
     - first gate input
   * - ``B``
     - input
     - second gate input
   * - ``Y``
     - output
     - NAND of A and B
   * - ``VDD``
     - supply
     - supply, n-wells, deep n-well and the isolated p-well
   * - ``VSS``
     - ground
     - ground and the substrate guard ring

The middle nodes XN and XP carry labels, so that a bench can probe them on
the extracted netlist. MN0 and MN1 carry none.

.. list-table:: Device groups (``sizing/fingers.toml``, table ``[st_nand2]``)
   :header-rows: 1

   * - Group
     - Type
     - Gate
     - From
     - To
     - Drawn fingers
   * - N0A
     - nfet
     - A
     - MN0
     - VSS
     - 6 in parallel and 6 spares
   * - N0B
     - nfet
     - B
     - XN
     - MN0
     - 6 in parallel and 6 spares
   * - N1A
     - nfet
     - A
     - Y
     - MN1
     - 6 in parallel and 6 spares
   * - N1B
     - nfet
     - B
     - MN1
     - XN
     - 6 in parallel and 6 spares
   * - N2
     - nfet
     - Y
     - VDD
     - XN
     - 2 in parallel and 1 spare
   * - P0A
     - pfet
     - A
     - XP
     - VDD
     - 12 in series and 1 spare
   * - P0B
     - pfet
     - B
     - XP
     - VDD
     - 12 in series and 1 spare
   * - P1A
     - pfet
     - A
     - Y
     - XP
     - 12 in series and 1 spare
   * - P1B
     - pfet
     - B
     - Y
     - XP
     - 12 in series and 1 spare
   * - P2
     - pfet
     - Y
     - VSS
     - XP
     - 3 in series and 1 spare

The generator reads the counts from ``sizing/fingers.toml`` and draws
whatever the table holds. The counts above are the provisional ones of the
sign-off run below, and the sizing solver replaces them. With these counts
the cell has 107 fingers.

Trim codes
----------

A trim code bypasses the same number of series fingers in each of P0A, P0B,
P1A and P1B, and never the last finger of a group. It straps spares into
N0A, N0B, N1A and N1B in the same proportion as into ``st_not``'s N0. A
group's ``bypassed`` count says how many of its series fingers a metal strap
shorts at the drawn code. The provisional table bypasses none.

Layout
------

The cell is put together as ``st_not`` is, from one nfet row and one pfet
row under a deep n-well, with the p-well tap ring at VDD, the n-well ring
and the VSS guard ring. ``doc/st_not.rst`` describes the rows, the tracks
and the metal 2 columns. Each of the two rows follows one Euler path of its
network. Parallel spares sit at the ends of the rows. A spare whose nets
neither row end carries gets an island after the row's end, which the next
spares of the same net share.

.. list-table:: Styles
   :header-rows: 1

   * - Cell
     - Style
     - Area
   * - ``st_nand2``
     - merged: neighbouring fingers share a diffusion along an Euler path
     - 652.69 um2
   * - ``st_nand2_nonmerged``
     - non-merged: every finger has its own diffusion and contacts
     - 2437.4 um2

The areas include the deep n-well enclosure and the guard ring.

The non-merged pfet row is about 64 um long. No n-tap of the ring reaches
the middle of that row within the 15 um of the latch-up rule LU.3, so the
generator runs an n+ tap bar at VDD across the n-well, between the p-well
tap ring and the pfet row, from one side of the n-well ring to the other.
It adds the bar only when the ring alone leaves a pfet out of reach, and it
stops with the rule's name if a pfet or nfet is still out of reach. The
merged cell and both ``st_not`` cells need no bar.

Sign-off
--------

The drawing checks come from ``signoff run signoff/cells.toml -j 2`` on the
working tree that adds this cell, with the counts above.

.. list-table:: Drawing checks
   :header-rows: 1

   * - Cell
     - DRC
     - LVS
     - Wiring capacitance
   * - ``st_nand2``
     - no violation
     - 107 devices and 5 ports match
     - 176.29 fF
   * - ``st_nand2_nonmerged``
     - no violation
     - 107 devices and 5 ports match
     - 902.76 fF

DRC runs the kit's KLayout deck and Magic's full rules. LVS compares the
extracted layout with xschem's netlist in ``build/spice/``, including the
device sizes and the port order of ``signoff/cells.toml``.

``tests/test_nand2_cell.py`` reads the netlists that the build writes. It
checks that each group has the drain, source and gate of the table above,
that its fingers form the counted number of branches of the counted length,
that MN0 and MN1 join only their series pairs and that P0A and P0B, and
P1A and P1B, run between the same nets. Each check has a planted fault in
``tests/cases/``, applied to a copy of the netlist or of the finger file.

Bench
-----

The bench results follow from the bench page.

Known problems
--------------

The non-merged cell is 3.7 times the area of the merged one. Every inner
net of a series pfet chain then joins two islands, and the row gives each
such net its own metal 1 track across the whole row, as ``st_not_nonmerged``
does. The tracks of the 44 inner nets of the four 12-finger pfet groups take
about 18 um of the cell's height, and the wiring capacitance is five times
the merged cell's.
