Schmitt-trigger NAND2
=====================

``st_nand2`` is the ST NAND2 of the thesis *Design of SRAM for Sub-100mV
Operation Using 22 nm FD-SOI* (Section 2.4.3). It is built from the ST NOT
of Schmitt-trigger NOT in the thesis's way. Each nfet of the ST NOT becomes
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
     - 2 in parallel and 30 spares
   * - N0B
     - nfet
     - B
     - XN
     - MN0
     - 2 in parallel and 30 spares
   * - N1A
     - nfet
     - A
     - Y
     - MN1
     - 1 in parallel and 15 spares
   * - N1B
     - nfet
     - B
     - MN1
     - XN
     - 1 in parallel and 15 spares
   * - N2
     - nfet
     - Y
     - VDD
     - XN
     - 1 and 1 spare
   * - P0A
     - pfet
     - A
     - XP
     - VDD
     - 13 in series and 1 spare
   * - P0B
     - pfet
     - B
     - XP
     - VDD
     - 13 in series and 1 spare
   * - P1A
     - pfet
     - A
     - Y
     - XP
     - 15 in series and 1 spare
   * - P1B
     - pfet
     - B
     - Y
     - XP
     - 15 in series and 1 spare
   * - P2
     - pfet
     - Y
     - VSS
     - XP
     - 4 in series and 1 spare

The counts come from the sizing solver (Sizing, The NAND2 search), which
writes them into ``sizing/fingers.toml``. The generator reads that table and
draws whatever it holds. With these counts the cell has 163 fingers, spares
included.

Trim codes
----------

A trim code bypasses the same number of series fingers in each of P0A, P0B,
P1A and P1B as in ``st_not``'s P0, and never the last finger of a group. It
straps spares into N0A, N0B, N1A and N1B in the same share as into
``st_not``'s N0, rounded up. N2 and P2 are the same at every code.
``sizing/trim.toml`` gives the fingers of every code, and Sizing (Trim codes
of every cell) explains the rule.

The build draws ``st_nand2`` and ``st_nand2_nonmerged`` at each code that
some process carries, under names that end in the code. Each process is
signed off on the cell of its own code.

.. list-table:: Cells at a code and their active fingers (``sizing/trim.toml``)
   :header-rows: 1

   * - Cells
     - Processes
     - P0A, P0B, series each
     - P1A, P1B, series each
     - N0A, N0B, parallel each
     - N1A, N1B, parallel each
   * - ``st_nand2_code0``, ``st_nand2_nonmerged_code0``
     - sf
     - 6
     - 8
     - 2
     - 1
   * - ``st_nand2_code5``, ``st_nand2_nonmerged_code5``
     - ss
     - 7
     - 9
     - 16
     - 8
   * - ``st_nand2_code7``, ``st_nand2_nonmerged_code7``
     - tt
     - 9
     - 11
     - 32
     - 16
   * - ``st_nand2_code9``, ``st_nand2_nonmerged_code9``
     - fs
     - 12
     - 14
     - 32
     - 16
   * - ``st_nand2_code10``, ``st_nand2_nonmerged_code10``
     - ff
     - 13
     - 15
     - 32
     - 16

Layout
------

The cell is put together as ``st_not`` is, from one nfet row and one pfet
row under a deep n-well, with the p-well tap ring at VDD, the n-well ring
and the VSS guard ring. Schmitt-trigger NOT (Layout) describes the rows, the
tracks and the metal 2 columns. Each of the two rows follows one Euler path of its
network. Parallel spares sit at the ends of the rows. A spare whose nets
neither row end carries gets an island after the row's end, which the next
spares of the same net share. A spare of a group that no trim code straps
in, such as N2's, never joins a row end after the spares of a group that a
code straps in, because an odd number of straps moves the net under the
next spare to that group's other net.

Every code of a cell comes from one placement, and a code only rewires it
(Trim codes, Cells at a code). All codes of a cell therefore have the same
area. The areas come from ``signoff run signoff/cells.toml`` on the working
tree of the commit that adds the settling solver.

.. list-table:: Styles
   :header-rows: 1

   * - Cell
     - Style
     - Area
   * - ``st_nand2_code{K}``
     - merged: neighbouring fingers share a diffusion along an Euler path
     - 1111.72 um2
   * - ``st_nand2_nonmerged_code{K}``
     - non-merged: every finger has its own diffusion and contacts
     - 4567.91 um2

The areas include the deep n-well enclosure and the guard ring.

The non-merged pfet row is long. Where no n-tap of the ring reaches a pfet
within the 15 um of the latch-up rule LU.3, the generator runs an n+ tap bar
at VDD across the n-well, between the p-well tap ring and the pfet row, from
one side of the n-well ring to the other. It adds the bar only when the ring
alone leaves a pfet out of reach, and it stops with the rule's name if a
pfet or nfet is still out of reach. The length of the present rows and which
of the present cells carry the bar have not been read from their layout.

Sign-off
--------

The drawing checks come from the same ``signoff run signoff/cells.toml`` as
the levels below, run on the working tree of the commit that adds the
settling solver.

.. list-table:: Drawing checks
   :header-rows: 1

   * - Cell
     - DRC
     - LVS
     - Wiring capacitance
   * - ``st_nand2_code0``
     - no violation
     - 163 devices and 5 ports match
     - 271.3 fF
   * - ``st_nand2_code5``
     - no violation
     - 163 devices and 5 ports match
     - 286.1 fF
   * - ``st_nand2_code7``
     - no violation
     - 163 devices and 5 ports match
     - 286.8 fF
   * - ``st_nand2_code9``
     - no violation
     - 163 devices and 5 ports match
     - 286.6 fF
   * - ``st_nand2_code10``
     - no violation
     - 163 devices and 5 ports match
     - 286.5 fF
   * - ``st_nand2_nonmerged_code0``
     - no violation
     - 163 devices and 5 ports match
     - 1060 fF
   * - ``st_nand2_nonmerged_code5``
     - no violation
     - 163 devices and 5 ports match
     - 1109 fF
   * - ``st_nand2_nonmerged_code7``
     - no violation
     - 163 devices and 5 ports match
     - 1212 fF
   * - ``st_nand2_nonmerged_code9``
     - no violation
     - 163 devices and 5 ports match
     - 1363 fF
   * - ``st_nand2_nonmerged_code10``
     - no violation
     - 163 devices and 5 ports match
     - 1423 fF

DRC runs the kit's KLayout deck and Magic's full rules. LVS compares the
extracted layout with xschem's netlist in ``build/spice/``, including the
device sizes and the port order of ``signoff/cells.toml``.

``tests/test_nand2_cell.py`` reads the netlists that the build writes. It
checks that each group has the drain, source and gate of the table above,
that its fingers form the counted number of branches of the counted length,
that MN0 and MN1 join only their series pairs and that P0A and P0B, and
P1A and P1B, run between the same nets. Each check has a planted fault in
``tests/cases/``, applied to a copy of the netlist or of the finger file.

Signed-off levels
-----------------

The ``nand2`` and ``nand2_nonmerged`` benches (Cell benches, NAND2 bench)
drive the cell under test through ``st_not`` and ``st_nand2`` gates, step
its inputs through every transition and load its output. These figures come
from the same ``signoff run signoff/cells.toml`` on the project's own
extracted netlists in ``build/spread/``, in which each net's diffusion area
and perimeter are shared over the device sides on it (Cell benches,
Extracted netlists). Each process runs on the cells of its code at its own
corners, and each entry is the worst level over those corners and the
corner where it occurs.

.. list-table:: Signed-off levels, shares of VDD
   :header-rows: 1

   * - Process
     - st_nand2 low
     - st_nand2 high
     - non-merged low
     - non-merged high
   * - tt, code 7
     - 0.003193 at 50 C
     - 0.993234 at 50 C
     - 0.006705 at 50 C
     - 0.993186 at 50 C
   * - ss, code 5
     - 0.022297 at 50 C
     - 0.998348 at 50 C
     - 0.044405 at 50 C
     - 0.998185 at 50 C
   * - ff, code 10
     - 0.00136 at 50 C
     - 0.955546 at 50 C
     - 0.002861 at 50 C
     - 0.955483 at 50 C
   * - sf, code 0
     - 0.012154 at 50 C
     - 0.999235 at 50 C
     - 0.024297 at 50 C
     - 0.999188 at 50 C
   * - fs, code 9
     - 0.03428 at 50 C
     - 0.893516 at 50 C
     - 0.057431 at 50 C
     - 0.890524 at 50 C

Every row is met at every process. The low rows of both cells at ss, which
are no longer in ``signoff/pending``, are met at 0.005662 and 0.006641 VDD
at ss, 0 C. In the earlier runs on Magic's netlists, with ss at code 4, both
failed at ss, 0 C only through the default junctions that the kit's model
gives each device side that those netlists leave empty.

Known problems
--------------

The non-merged cell is 4.11 times the area of the merged one. Every inner
net of a series pfet chain then joins two islands, and the row gives each
such net its own metal 1 track across the whole row, as ``st_not_nonmerged``
does. The four pfet groups have 52 inner nets, and the wiring capacitance is
3.9 to 5.0 times the merged cell's, depending on the code.
