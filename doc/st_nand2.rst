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
     - 4 in parallel and 4 spares
   * - N1B
     - nfet
     - B
     - MN1
     - XN
     - 4 in parallel and 4 spares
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
     - 18 in series and 1 spare
   * - P1B
     - pfet
     - B
     - Y
     - XP
     - 18 in series and 1 spare
   * - P2
     - pfet
     - Y
     - VSS
     - XP
     - 4 in series and 1 spare

The counts come from the sizing solver (``doc/sizing.rst``), which writes
them into ``sizing/fingers.toml``. The generator reads that table and draws
whatever it holds. With these counts the cell has 112 fingers, spares
included.

Trim codes
----------

A trim code bypasses the same number of series fingers in each of P0A, P0B,
P1A and P1B as in ``st_not``'s P0, and never the last finger of a group. It
straps spares into N0A, N0B, N1A and N1B in the same share as into
``st_not``'s N0, rounded up. N2 and P2 are the same at every code.
``sizing/trim.toml`` gives the fingers of every code, and the section on the
trim codes of every cell in ``doc/sizing.rst`` explains the rule.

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
     - 5
     - 11
     - 6
     - 4
   * - ``st_nand2_code5``, ``st_nand2_nonmerged_code5``
     - ss
     - 10
     - 16
     - 6
     - 4
   * - ``st_nand2_code7``, ``st_nand2_nonmerged_code7``
     - tt, ff and fs
     - 12
     - 18
     - 12
     - 8

Layout
------

The cell is put together as ``st_not`` is, from one nfet row and one pfet
row under a deep n-well, with the p-well tap ring at VDD, the n-well ring
and the VSS guard ring. ``doc/st_not.rst`` describes the rows, the tracks
and the metal 2 columns. Each of the two rows follows one Euler path of its
network. Parallel spares sit at the ends of the rows. A spare whose nets
neither row end carries gets an island after the row's end, which the next
spares of the same net share.

Every code of a cell comes from one placement, and a code only rewires it
(``doc/trim.rst``). All codes of a cell therefore have the same area.

.. list-table:: Styles (areas from the sign-off run of commit 7772608)
   :header-rows: 1

   * - Cell
     - Style
     - Area
   * - ``st_nand2_code{K}``
     - merged: neighbouring fingers share a diffusion along an Euler path
     - 781.44 um2
   * - ``st_nand2_nonmerged_code{K}``
     - non-merged: every finger has its own diffusion and contacts
     - 3399.40 um2

The areas include the deep n-well enclosure and the guard ring.

The non-merged pfet row is about 79 um long in the drawn layout. No n-tap
of the ring reaches the middle of that row within the 15 um of the latch-up
rule LU.3, so the generator runs an n+ tap bar at VDD across the n-well,
between the p-well tap ring and the pfet row, from one side of the n-well
ring to the other. It adds the bar only when the ring alone leaves a pfet
out of reach, and it stops with the rule's name if a pfet or nfet is still
out of reach. Of the drawn cells, only ``st_nand2_nonmerged`` has the bar.

Sign-off
--------

The drawing checks come from the sign-off run of commit 7772608,
``signoff run signoff/cells.toml``.

.. list-table:: Drawing checks
   :header-rows: 1

   * - Cell
     - DRC
     - LVS
     - Wiring capacitance
   * - ``st_nand2_code0``
     - no violation
     - 112 devices and 5 ports match
     - 192.4 fF
   * - ``st_nand2_code5``
     - no violation
     - 112 devices and 5 ports match
     - 192 fF
   * - ``st_nand2_code7``
     - no violation
     - 112 devices and 5 ports match
     - 192 fF
   * - ``st_nand2_nonmerged_code0``
     - no violation
     - 112 devices and 5 ports match
     - 912 fF
   * - ``st_nand2_nonmerged_code5``
     - no violation
     - 112 devices and 5 ports match
     - 1157 fF
   * - ``st_nand2_nonmerged_code7``
     - no violation
     - 112 devices and 5 ports match
     - 1279 fF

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

The ``nand2`` and ``nand2_nonmerged`` benches of ``doc/benches.rst`` drive
the cell under test through ``st_not`` and ``st_nand2`` gates, step its inputs
through every transition and load its output. These figures come from the
same sign-off run, on the extracted netlists. Each process runs on the cells
of its code at its own corners, and each entry is the worst level over those
corners and the corner where it occurs. Every row is met.

.. list-table:: Signed-off levels, shares of VDD
   :header-rows: 1

   * - Process
     - st_nand2 low
     - st_nand2 high
     - non-merged low
     - non-merged high
   * - tt, code 7
     - 0.004027 at 50 C
     - 0.991048 at 50 C
     - 0.008158 at 50 C
     - 0.990949 at 50 C
   * - ss, code 5
     - 0.123266 at 0 C
     - 0.997528 at 50 C
     - 0.124034 at 0 C
     - 0.997256 at 50 C
   * - ff, code 7
     - 0.00191 at 50 C
     - 0.958736 at 50 C
     - 0.003722 at 50 C
     - 0.958616 at 50 C
   * - sf, code 0
     - 0.006645 at 0 C
     - 0.999094 at 50 C
     - 0.006693 at 0 C
     - 0.999095 at 50 C
   * - fs, code 7
     - 0.070821 at 50 C
     - 0.879983 at 50 C
     - 0.116866 at 50 C
     - 0.87254 at 50 C

The low level at fs failed while every cell was drawn at code 5, and
``doc/benches.rst`` says how the fs code mended it.

Known problems
--------------

The non-merged cell is 4.35 times the area of the merged one. Every inner
net of a series pfet chain then joins two islands, and the row gives each
such net its own metal 1 track across the whole row, as ``st_not_nonmerged``
does. The four pfet groups have 56 inner nets, and the wiring capacitance is
4.7 to 6.7 times the merged cell's, depending on the code.
