Keeper and write driver
=======================

``keeper`` and ``write_driver`` are the two clocked gates of the bitcell.
Each is an ST inverter whose pull-down and pull-up are cut from the rails
unless its line enables it. In the bitcell the keeper runs from SB to the
stored node S, the write driver runs from the column's data line to S, and
an ``st_not`` drives SB from S. While the row's write line W is high, the
write driver drives S and the keeper is cut on both sides. While W is low,
the write driver is cut and the keeper holds S, so no write is a contest
between devices.

Circuit
-------

Both cells have the ST inverter of ``doc/st_not.rst`` from A to Y, with one
change. Its pull-down ends on the net CN instead of VSS, and its pull-up
ends on the net CP instead of VDD.

* The nfet cut NC joins CN to VSS.
* The pfet cut is a shielded pair. PC1 runs from VDD to the middle net CM,
  and PC2 from CM to CP.
* The shunt pfet PS runs from CM to VSS. While the pair is off it pulls CM
  towards VSS, so that what leaks through PC1 goes to ground and not through
  PC2 into the stored node. A single off pfet would let a stored 0 leak
  away at fs.

The two cells differ only in the lines that gate the cuts and the shunt.

.. list-table:: Gating
   :header-rows: 1

   * - Cell
     - NC
     - PC1 and PC2
     - PS
     - Enabled while
   * - ``keeper``
     - WB
     - W
     - WB
     - W is low
   * - ``write_driver``
     - W
     - WB
     - Y
     - W is high

The keeper's shunt conducts only while WB is low, so it shields the cut only
during a write. The write driver's shunt is gated by its own output, the
stored node that it protects. A stored 0 then turns the shunt on and is
shielded all the time the write line is low, and a stored 1 turns it off,
where the leak through the pair only helps to hold the 1 (finding R13 of
``doc/design_review.rst``).

Every device is a unit finger of ``nfet_01v8_lvt`` or ``pfet_01v8_lvt`` at
W = 0.42 um and L = 0.35 um, and every body is tied to VDD.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - ``A``
     - input
     - data input: SB for the keeper, the data line for the write driver
   * - ``Y``
     - output
     - inverted output, the stored node S in the bitcell
   * - ``W``
     - input
     - write line
   * - ``WB``
     - input
     - complement of the write line
   * - ``VDD``
     - supply
     - supply, n-wells, deep n-well and the isolated p-well
   * - ``VSS``
     - ground
     - ground and the substrate guard ring

The middle nodes XN and XP carry labels, so that a bench can probe them on
the extracted netlist. CN, CP and CM carry none.

.. list-table:: Device groups (``sizing/fingers.toml``, tables ``[keeper]`` and ``[write_driver]``)
   :header-rows: 1

   * - Group
     - Type
     - Gate
     - From
     - To
     - Drawn fingers
   * - N0
     - nfet
     - A
     - XN
     - CN
     - 3 in parallel and 3 spares
   * - N1
     - nfet
     - A
     - Y
     - XN
     - 3 in parallel and 3 spares
   * - N2
     - nfet
     - Y
     - VDD
     - XN
     - 1 and 1 spare
   * - NC
     - nfet
     - see Gating
     - CN
     - VSS
     - 3 in parallel and 3 spares
   * - P0
     - pfet
     - A
     - XP
     - CP
     - 6 in series and 1 spare
   * - P1
     - pfet
     - A
     - Y
     - XP
     - 8 in series and 1 spare
   * - P2
     - pfet
     - Y
     - VSS
     - XP
     - 3 in series and 1 spare
   * - PC1
     - pfet
     - see Gating
     - CM
     - VDD
     - 1 and 1 spare
   * - PC2
     - pfet
     - see Gating
     - CP
     - CM
     - 1 and 1 spare
   * - PS
     - pfet
     - see Gating
     - VSS
     - CM
     - 1 and 1 spare

Both tables hold the same counts, which come from the sizing solver
(``doc/sizing.rst``). The generator reads them from ``sizing/fingers.toml``
and draws whatever the tables hold. With these counts each cell has 46
fingers, spares included.

``wimcells/cells/clocked.py`` gives the groups as ``KEEPER_GROUPS`` and
``WRITE_DRIVER_GROUPS``, from which the latch study also builds its
netlists.

Trim codes
----------

P0 is drawn with 6 series fingers and P1 with 8, where ``st_not`` has 8 and
8, because the shielded pair stands in for two of P0's fingers. A trim code
bypasses the same number of series fingers in P0 and P1 as in ``st_not``,
never the last finger of a group. It straps spares into N0, N1 and NC in the
same share as into ``st_not``'s N0, rounded up. The other groups are the same
at every code. ``sizing/trim.toml`` gives the fingers of every code.

The build draws both cells at each code that some process carries, under
names that end in the code. Each process is signed off on the cells of its
own code.

.. list-table:: Cells at a code and their active fingers (``sizing/trim.toml``)
   :header-rows: 1

   * - Cells
     - Processes
     - P0, series
     - P1, series
     - N0, N1 and NC, parallel each
   * - ``keeper_code0``, ``write_driver_code0``
     - sf
     - 1
     - 1
     - 3
   * - ``keeper_code5``, ``write_driver_code5``
     - ss
     - 4
     - 6
     - 3
   * - ``keeper_code7``, ``write_driver_code7``
     - tt, ff and fs
     - 6
     - 8
     - 6

Layout
------

Both cells are drawn in the merged style only, as ``st_not`` is, from one
nfet row and one pfet row under a deep n-well, with the p-well tap ring at
VDD, the n-well ring and the VSS guard ring. ``doc/st_not.rst`` describes
the rows, the tracks and the metal 2 columns. Every code of a cell comes
from one placement, and a code only rewires it (``doc/trim.rst``). All codes
of a cell therefore have the same area.

.. list-table:: Cells (areas from the sign-off run of commit 7772608)
   :header-rows: 1

   * - Cell
     - Area
   * - ``keeper_code{K}``
     - 382.27 um2
   * - ``write_driver_code{K}``
     - 373.02 um2

The areas include the deep n-well enclosure and the guard ring, which a
tile shares among many gates.

The pfet row holds the ST pull-up, its feedback P2 and the shunt PS, which
both end on VSS. The generator's series-parallel check of a row therefore
gives each finger that ends on the row's opposite rail its own copy of that
rail, so that P2 and PS form a ladder and not a loop.

The kit's SRAM macros hold a cell named ``write_driver`` on Magic's search
path. The drawn cells end in their code and no longer share that name, but
the generator still creates every cell in Magic's memory before it loads
it, so that Magic never reads a kit cell of the same name in its place.

Sign-off
--------

The drawing checks come from the sign-off run of commit 7772608,
``signoff run signoff/cells.toml``. Every cell has no DRC violation, and LVS
matches its 46 devices and 6 ports.

.. list-table:: Wiring capacitance of the extracted cells
   :header-rows: 1

   * - Code
     - ``keeper``
     - ``write_driver``
   * - 0
     - 97.67 fF
     - 93.52 fF
   * - 5
     - 96.87 fF
     - 92.71 fF
   * - 7
     - 93.4 fF
     - 89.24 fF

``tests/test_clocked_cells.py`` reads the netlists that the build writes.

.. list-table:: Netlist checks
   :header-rows: 1

   * - Check
     - Cells
   * - With W low, A reaches only gates, and every path from Y to a rail
       passes an off cut device or a device gated by Y
     - ``write_driver``
   * - With W high, every path from Y to a rail passes an off cut device or a
       device gated by Y
     - ``keeper``
   * - The pfet cut is PC1 from VDD and PC2 to the stack, with PS from their
       middle net to VSS and no other device on that net, gated as the
       Gating table says. Among the pfets only PC1 touches VDD, and among the
       nfets only NC touches VSS
     - both
   * - The netlist holds the fingers of the cell description
     - both

Each check has a planted fault in ``tests/cases/``, applied to a copy of
the netlist, such as a write driver without PC2 or an nfet cut gated by the
wrong line. The path check treats every device as conducting unless it is a
cut that its line holds off or a device gated by Y.

Signed-off levels
-----------------

The ``clocked`` bench of ``doc/benches.rst`` runs one enabled copy of each
gate and two disabled copies whose output an ``st_not`` holds at 1 and at 0.
These figures come from the same sign-off run, on the extracted netlists.
Each process runs on the cells of its code at its own corners, and each
entry is the worst level over those corners and the corner where it occurs.
Figures in bold miss their row.

.. list-table:: Enabled gates, shares of VDD
   :header-rows: 1

   * - Process
     - write_driver low
     - write_driver high
     - keeper low
     - keeper high
   * - tt, code 7
     - 0.002627 at 50 C
     - 0.984574 at 50 C
     - 0.00263 at 50 C
     - 0.984798 at 50 C
   * - ss, code 5
     - 0.094498 at 0 C
     - 0.995917 at 50 C
     - 0.094498 at 0 C
     - 0.995944 at 50 C
   * - ff, code 7
     - 0.001233 at 50 C
     - 0.929259 at 50 C
     - 0.001276 at 50 C
     - 0.932206 at 50 C
   * - sf, code 0
     - 0.005396 at 0 C
     - 0.998274 at 50 C
     - 0.005396 at 0 C
     - 0.998285 at 50 C
   * - fs, code 7
     - 0.099567 at 50 C
     - 0.798512 at 50 C
     - 0.072658 at 50 C
     - 0.816084 at 50 C

.. list-table:: Disabled gates against an st_not, shares of VDD
   :header-rows: 1

   * - Process
     - write_driver low
     - write_driver high
     - keeper low
     - keeper high
   * - tt, code 7
     - 0.005334 at 50 C
     - 0.961014 at 50 C
     - 0.005334 at 50 C
     - 0.936383 at 50 C
   * - ss, code 5
     - 0.092514 at 0 C
     - 0.989448 at 50 C
     - 0.092514 at 0 C
     - 0.978952 at 50 C
   * - ff, code 7
     - 0.002523 at 50 C
     - 0.872214 at 50 C
     - 0.002523 at 50 C
     - 0.82557 at 50 C
   * - sf, code 0
     - 0.006296 at 0 C
     - 0.99204 at 50 C
     - 0.006296 at 0 C
     - 0.991933 at 50 C
   * - fs, code 7
     - **0.47645** at 50 C
     - **0.74413** at 50 C
     - **0.6288** at 50 C
     - **0.669564** at 50 C

Every enabled row is met at every process, and so is every disabled row
except the four of fs, which fail at 50 C. Those four are listed in
``signoff/pending``, and the known problems of ``doc/benches.rst`` say which
nodes give them.
