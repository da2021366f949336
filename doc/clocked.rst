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

Both cells have the ST inverter of the Schmitt-trigger NOT page (Circuit)
from A to Y, with one change. Its pull-down ends on the net CN instead of
VSS, and its pull-up ends on the net CP instead of VDD. A cut joins CN to
VSS and another joins CP to VDD.

The pfet cut of both cells is a shielded pair. PC1 runs from VDD to the
middle net CM, PC2 runs from CM to CP, and the shunt PS runs from CM to VSS.
While the pair is off, PS pulls CM towards VSS, so that what leaks through
PC1 goes to ground and not through PC2 into the stored node. A single off
pfet would let a stored 0 leak away at fs.

The nfet cut of the write driver is the mirror image of that pair. NC1 runs
from VSS to the middle net CNM, NC2 runs from CNM to CN, and the shunt NS
runs from CNM to VDD. NS is gated by Y, so while the driver is disabled and
S holds 1, NS holds CNM high, and no plain off nfet reaches the stored 1. A
single off nfet would let a stored 1 leak away at sf. The keeper's nfet cut
is one group NC, because the keeper is disabled only during a write, while
the write driver drives S.

Each shunt is drawn as one branch of series fingers. A shunt is off
whenever its cell drives Y through the pair that it shields, and its
off-current then works against that drive. At fs an off pfet passes about a
tenth of a finger's on-current, as much as a pull-up of ten series fingers
(wimcells architecture, Devices), and the chain keeps that current well
below what the pull-up passes. NS is a chain for the same reason on the
nfet side.

The cells differ only in the lines that gate the cuts and the shunts.

.. list-table:: Gating
   :header-rows: 1

   * - Cell
     - nfet cut
     - PC1 and PC2
     - PS
     - NS
     - Enabled while
   * - ``keeper``
     - NC on WB
     - W
     - WB
     - none
     - W is low
   * - ``write_driver``
     - NC1 and NC2 on W
     - WB
     - Y
     - Y
     - W is high

The keeper's shunt conducts only while WB is low, so it shields the cut only
during a write. The write driver's shunts are gated by its own output, the
stored node that they protect. A stored 0 turns PS on and a stored 1 turns
NS on, so the pair on the side of the rail that could flip the stored value
is shielded all the time the write line is low. The shunt on the other side
is off, and the leak through its pair only helps to hold the stored value
(finding R13 of Design review).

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
the extracted netlist. CN, CP, CM and CNM carry none.

The finger counts of both cells come from the tables ``[keeper]`` and
``[write_driver]`` of ``sizing/fingers.toml``, which the sizing solver writes
(Sizing, Chosen counts). The generator draws whatever the tables hold. The
last column gives how each group is drawn and the counts of the present
tables.

.. list-table:: Device groups
   :header-rows: 1

   * - Group
     - Cells
     - Type
     - Gate
     - From
     - To
     - Drawn fingers
   * - N0
     - both
     - nfet
     - A
     - XN
     - CN
     - parallel with spares, 1 and 15 spares
   * - N1
     - both
     - nfet
     - A
     - Y
     - XN
     - parallel with spares, 1 and 15 spares
   * - N2
     - both
     - nfet
     - Y
     - VDD
     - XN
     - 1 and 1 spare
   * - NC
     - ``keeper``
     - nfet
     - WB
     - CN
     - VSS
     - parallel with spares, 1 and 15 spares
   * - NC1
     - ``write_driver``
     - nfet
     - W
     - CNM
     - VSS
     - parallel with spares, 1 and 15 spares
   * - NC2
     - ``write_driver``
     - nfet
     - W
     - CN
     - CNM
     - parallel with spares, 1 and 15 spares
   * - NS
     - ``write_driver``
     - nfet
     - Y
     - VDD
     - CNM
     - 1 and 1 spare
   * - P0
     - both
     - pfet
     - A
     - XP
     - CP
     - one branch in series, 6 and 1 spare
   * - P1
     - both
     - pfet
     - A
     - Y
     - XP
     - one branch in series, 8 and 1 spare
   * - P2
     - both
     - pfet
     - Y
     - VSS
     - XP
     - one branch in series, 8 and 1 spare
   * - PC1
     - both
     - pfet
     - see Gating
     - CM
     - VDD
     - 1 and 1 spare
   * - PC2
     - both
     - pfet
     - see Gating
     - CP
     - CM
     - 1 and 1 spare
   * - PS
     - both
     - pfet
     - see Gating
     - VSS
     - CM
     - keeper: one branch of 8 in series and 1 spare; write driver: 1 and
       1 spare

With these counts the keeper has 88 fingers and the write driver 99, spares
included.

``wimcells/cells/clocked.py`` gives the groups as ``KEEPER_GROUPS`` and
``WRITE_DRIVER_GROUPS``, from which the latch study also builds its
netlists.

Trim codes
----------

P0 is drawn with 6 series fingers and P1 with 8, where ``st_not`` has 8 and
8, because the shielded pair stands in for two of P0's fingers. A trim code
bypasses the same number of series fingers in P0 and P1 as in ``st_not``,
never the last finger of a group. It straps spares into N0, N1 and the
parallel groups of the nfet cut (NC of the keeper, NC1 and NC2 of the write
driver) in the same share as into ``st_not``'s N0, rounded up. The other
groups, the shunt chains among them, are the same at every code.
``sizing/trim.toml`` gives the fingers of every code.

The build draws both cells at each code that some process carries, under
names that end in the code. Each process is signed off on the cells of its
own code.

.. list-table:: Cells at a code and their active fingers (``sizing/trim.toml``)
   :header-rows: 1

   * - Cells
     - Processes
     - P0, series
     - P1, series
     - N0, N1 and the nfet cut groups, parallel each
   * - ``keeper_code0``, ``write_driver_code0``
     - sf
     - 1
     - 1
     - 1
   * - ``keeper_code5``, ``write_driver_code5``
     - ss
     - 1
     - 2
     - 8
   * - ``keeper_code7``, ``write_driver_code7``
     - tt
     - 2
     - 4
     - 16
   * - ``keeper_code9``, ``write_driver_code9``
     - fs
     - 5
     - 7
     - 16
   * - ``keeper_code10``, ``write_driver_code10``
     - ff
     - 6
     - 8
     - 16

Layout
------

Both cells are drawn in the merged style only, as ``st_not`` is, from one
nfet row and one pfet row under a deep n-well, with the p-well tap ring at
VDD, the n-well ring and the VSS guard ring. The Schmitt-trigger NOT page
(Layout) describes the rows, the tracks and the metal 2 columns. Every code
of a cell comes from one placement, and a code only rewires it (Trim codes,
Cells at a code). All codes of a cell therefore have the same area. As in
``st_not``, a spare of a group that no trim code straps in, such as N2's,
never joins a row end after the spares of a group that a code straps in.

.. list-table:: Cells (areas from ``signoff run signoff/cells.toml`` on the working tree of the commit that adds the settling solver)
   :header-rows: 1

   * - Cell
     - Area
   * - ``keeper_code{K}``
     - 660.14 um2
   * - ``write_driver_code{K}``
     - 864.66 um2

The areas include the deep n-well enclosure and the guard ring, which a
tile shares among many gates.

The pfet row holds the ST pull-up, its feedback P2 and the shunt PS, which
both end on VSS. In the write driver the nfet row likewise holds the
feedback N2 and the shunt NS, which both end on VDD. The generator's
series-parallel check of a row therefore gives each finger that ends on the
row's opposite rail its own copy of that rail, so that the feedback and the
shunt form a ladder and not a loop.

The generator places each row from the groups and counts of the finger
table, with no count written into the code. A finger table with N0, N1, NC,
NC1 and NC2 of 24 parallel fingers and 21 spares each, P0 and P1 of 10
series fingers and PS and NS of 8 series fingers was drawn at eight codes
into a scratch folder. Its keeper (176 fingers) and write driver (230
fingers) at three codes had no DRC violation and matched in LVS, in
``signoff run`` with the drawing checks only, on a scratch configuration of
those cells.

The kit's SRAM macros hold a cell named ``write_driver`` on Magic's search
path. The drawn cells end in their code and no longer share that name, but
the generator still creates every cell in Magic's memory before it loads
it, so that Magic never reads a kit cell of the same name in its place.

Sign-off
--------

The drawing checks come from the same ``signoff run
signoff/cells.toml`` as the levels below. Every cell at every code has no
DRC violation, LVS matches every device and the 6 ports of each cell, and
every cell extracts.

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
   * - The pfet cut is PC1 from VDD and PC2 to the stack, with the chain PS
       from their middle net to VSS, gated as the Gating table says. No
       other device touches the middle net or a net inside the chain, and
       among the pfets only PC1 touches VDD
     - both
   * - The nfet cut is NC1 from VSS and NC2 to the stack, with the chain NS
       from their middle net to VDD, in the same way, and among the nfets
       only NC1 touches VSS
     - ``write_driver``
   * - Among the nfets only NC touches VSS
     - ``keeper``
   * - Every shunt in the finger table is one branch with no bypassed finger
     - both
   * - The netlist holds the fingers of the cell description
     - both

Each check has a planted fault in ``tests/cases/``, applied to a copy of
the netlist, such as a write driver without PC2, an nfet pair gated by the
wrong line or a shunt chain that is open. The path check treats every device as conducting unless it is a
cut that its line holds off or a device gated by Y.

Signed-off levels
-----------------

The ``clocked`` bench (Cell benches, Clocked bench) runs one enabled copy
of each gate and two disabled copies whose output an ``st_not`` holds at 1
and at 0. These figures come from ``signoff run signoff/cells.toml`` on the
project's own extracted netlists of the cells in ``build/spread/``, in which
each net's diffusion area and perimeter are shared over the device sides on
it (Cell benches, Extracted netlists), run on the working tree of the commit
that adds the settling solver. Each process runs on the cells of its code
at its own corners, and each entry is the worst level over those corners
and the corner where it occurs. Figures in bold miss their row.

.. list-table:: Enabled gates, shares of VDD
   :header-rows: 1

   * - Process
     - write_driver low
     - write_driver high
     - keeper low
     - keeper high
   * - tt, code 7
     - 0.005492 at 50 C
     - 0.992315 at 50 C
     - 0.002928 at 50 C
     - 0.998339 at 50 C
   * - ss, code 5
     - 0.032663 at 50 C
     - 0.997732 at 50 C
     - 0.017119 at 50 C
     - 0.999624 at 50 C
   * - ff, code 10
     - 0.002191 at 50 C
     - 0.960394 at 50 C
     - 0.001201 at 50 C
     - 0.98506 at 50 C
   * - sf, code 0
     - 0.020142 at 50 C
     - 0.998691 at 50 C
     - 0.012237 at 50 C
     - 0.999812 at 50 C
   * - fs, code 9
     - 0.032918 at 50 C
     - 0.900008 at 50 C
     - 0.030915 at 50 C
     - 0.961885 at 50 C

.. list-table:: Disabled gates against an st_not, shares of VDD
   :header-rows: 1

   * - Process
     - write_driver low
     - write_driver high
     - keeper low
     - keeper high
   * - tt, code 7
     - 0.004695 at 50 C
     - 0.986601 at 50 C
     - 0.004384 at 50 C
     - 0.976527 at 50 C
   * - ss, code 5
     - 0.025817 at 50 C
     - 0.997779 at 50 C
     - 0.025521 at 50 C
     - 0.995219 at 50 C
   * - ff, code 10
     - 0.002015 at 50 C
     - 0.926693 at 50 C
     - 0.003592 at 50 C
     - 0.907129 at 50 C
   * - sf, code 0
     - 0.017291 at 50 C
     - 0.999386 at 50 C
     - 0.016869 at 50 C
     - 0.998034 at 50 C
   * - fs, code 9
     - 0.049412 at 50 C
     - 0.870932 at 50 C
     - **0.524841** at 50 C
     - 0.871504 at 50 C

Every enabled row is met at every process, and every disabled row except
the keeper's low output at fs, 50 C, which is listed in ``signoff/pending``.
The write driver's low row at ss is no longer in ``signoff/pending`` and is
met at 0.008233 VDD at ss, 0 C. In the earlier runs on Magic's netlists,
with ss at code 4, it failed at ss, 0 C only through the default junctions
that the kit's model gives each device side that those netlists leave
empty. The keeper's row at fs is a failure of the cell, which Cell benches
(Known problems) describes. The held 1 of the disabled gates at fs, which
failed on the earlier topology (R20), is now met for both gates.
