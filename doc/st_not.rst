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
     - Drawn fingers
   * - N0
     - nfet
     - A
     - XN
     - VSS
     - 1 in parallel and 15 spares
   * - N1
     - nfet
     - A
     - Y
     - XN
     - 1 in parallel and 15 spares
   * - N2
     - nfet
     - Y
     - VDD
     - XN
     - 1 and 1 spare
   * - P0
     - pfet
     - A
     - XP
     - VDD
     - 8 in series and 1 spare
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
     - 8 in series and 1 spare

The counts come from the sizing solver (Sizing, Chosen counts), which writes
``sizing/fingers.toml``. With these counts the cell has 61 fingers, spares
included. A trim code changes only metal. It keeps between 1 and 8 of the
series fingers of P0 and P1, bypassing the others with a metal strap, and
straps some of the spares of N0 and N1 in parallel. Trim codes (The codes)
gives the fingers of every code. N2 and P2 are the same at
every code. A spare that is left out has its gate on the rail that turns it
off and both its sides on one net, so it carries no current.

Cells at a code
---------------

The build draws ``st_not`` at every code, because every die carries one
replica of each code for its calibration (Trim codes, Calibrating a die). It draws
``st_not_nonmerged`` at the codes that some process carries. Each process is
signed off on the cell of its own code.

.. list-table:: Cells at a code
   :header-rows: 1

   * - Cell
     - Processes that carry it
   * - ``st_not_code0``, ``st_not_nonmerged_code0``
     - sf
   * - ``st_not_code5``, ``st_not_nonmerged_code5``
     - ss
   * - ``st_not_code7``, ``st_not_nonmerged_code7``
     - tt
   * - ``st_not_code9``, ``st_not_nonmerged_code9``
     - fs
   * - ``st_not_code10``, ``st_not_nonmerged_code10``
     - ff
   * - ``st_not_code1``, ``st_not_code2``, ``st_not_code3``, ``st_not_code4``,
       ``st_not_code6`` and ``st_not_code8``
     - none, replicas only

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

Every code of a cell comes from one placement, and a code only rewires it
(Trim codes, Cells at a code). All codes of a cell therefore have the same
area. A spare of a group that no trim code straps in, such as N2's, never
joins a row end after the spares of a group that a code straps in, because
an odd number of straps moves the net under the next spare to that group's
other net. Such a spare takes the other row end or an island of its own.

You can build the cell in two styles from one netlist. The areas come from
``signoff run signoff/cells.toml`` on the working tree of the commit that
adds the settling solver.

.. list-table:: Styles
   :header-rows: 1

   * - Cell
     - Style
     - Area
   * - ``st_not_code{K}``
     - merged: neighbouring fingers share a diffusion along an Euler path
     - 414.56 um2
   * - ``st_not_nonmerged_code{K}``
     - non-merged: every finger has its own diffusion and contacts
     - 1024.21 um2

The areas include the deep n-well enclosure and the guard ring, which a
tile shares among many gates.

Benches
-------

Four benches of ``signoff/cells.toml`` test ``st_not`` and its non-merged
twin. Each runs once for each process on the cells of its code, and Cell benches
describes how their decks are made and how you run one.

The ``not`` bench (``benches/not.sp``) drives the cell under test from two
``st_not`` stages and loads it with two more. The edge source holds the
input low for 3 ms, raises it, holds it high, lowers it and holds it low
again. The post script ``wimcells/measure/levels.py`` samples every gate
output at the end of each hold and again 20 us earlier. It fails the run if
a node moved by more than 1 % of VDD between the two samples. It prints the
highest level of any output that should be low and the lowest level of any
output that should be high, as shares of VDD. The ``not_nonmerged`` bench is
the same with ``st_not_nonmerged``.

How long the outputs of the present cells take to settle after an edge has
not been read from the waveforms. The settle check of the post script fails
any run whose outputs still move at the end of a hold.

The ``middle`` bench (``benches/middle.sp``) holds the cell's input low and
high and compares both middle nodes with the sizing solver at the process's
code. The ``pair`` bench (``benches/pair.sp``) starts two ``st_not`` in a loop
0.02 V apart near the high rail, lets them resolve for 10 ms, holds them at
150 mV for 20 ms and reads them again. A hold counts only if both nodes end
it inside the band of the 150 mV supply and the read-back is correct,
because a pair that collapses to one voltage still reads back its old value
in a deterministic run (Design review, finding R14). Both benches feed
stretch rows, whose results are in Cell benches (Results).

Signed-off levels
-----------------

These figures come from ``signoff run signoff/cells.toml`` on the project's
own extracted netlists in ``build/spread/``, in which each net's diffusion
area and perimeter are shared over the device sides on it (Cell benches,
Extracted netlists), run on the working tree of the commit that adds the
settling solver. Each process runs on the cells of its code at its own
corners. Each entry is the worst level over those corners and the corner
where it occurs. The specification asks for every low level at or below
0.25 VDD and every high level at or above 0.75 VDD, and every row is met.

.. list-table:: Signed-off levels, shares of VDD
   :header-rows: 1

   * - Process
     - st_not low
     - st_not high
     - non-merged low
     - non-merged high
   * - tt, code 7
     - 0.001361 at 50 C
     - 0.998668 at 50 C
     - 0.0028 at 50 C
     - 0.998666 at 50 C
   * - ss, code 5
     - 0.005902 at 50 C
     - 0.999811 at 50 C
     - 0.012003 at 50 C
     - 0.999806 at 50 C
   * - ff, code 10
     - 0.000562 at 50 C
     - 0.986795 at 50 C
     - 0.00112 at 50 C
     - 0.986786 at 50 C
   * - sf, code 0
     - 0.007242 at 50 C
     - 0.999951 at 50 C
     - 0.014543 at 50 C
     - 0.999949 at 50 C
   * - fs, code 9
     - 0.013756 at 50 C
     - 0.967064 at 50 C
     - 0.022066 at 50 C
     - 0.966739 at 50 C

Known problems
--------------

At fs the gate has little gain. Even code 9, the code nearest the window
at fs, leaves both switching points there well above VDD/2 (Trim codes,
What the codes cannot cover), so a high level that only just meets the band
would not switch the next gate. The chain's lowest high level at fs, in the
table above, stays at least 0.1 VDD above the solver's rising point of
code 9 at each fs corner. At sf code 0 leaves the falling point low in the
same way, and the chain's low levels there stay far below it.

In the sign-off run of the table above, the ``pair`` bench misses its hold
at both fs corners and meets it at every other corner. The runs on the
tables before the settling solver, with ss at code 4 on Magic's netlists
and at code 3 on the build's own, missed at ss, 0 C as well. What the pair
does at fs has not been read from the waveforms of the present cells.

The latch study (Latch study) asks the same question of the bitcell's
driver and keeper at every trim code.

Schematic and layout netlists differ
------------------------------------

The schematic netlist is written for LVS and gives no junction areas, so the
kit's models fall back on their own defaults. With the p-well at VDD every
n+ junction at a low node is forward biased by up to 250 mV, and those
defaults overstate its current. The figures of this section come from the
page as first written in commit 2448a1b, with the first hand-set counts and
before the cells had trim codes. At fs, 0 C a single gate with its input at
VDD settled at 0.045 V on the schematic netlist and at 0.0032 V on the one
that Magic extracted. The same schematic line with the extracted areas added
settled at 0.0015 V. This comparison has not been run on the present cells.
Only the extracted figures are signed off, so treat ``--schematic`` runs at
fs as pessimistic.

How the bench figure was checked
--------------------------------

``tests/test_not_bench.py`` runs the ``not`` template with the cell of tt's
code, ``st_not_code7``, on its schematic netlist at tt, 25 C, and compares
its figures with the operating points of the same chain with the input held
at each rail. It fails unless they agree within 0.005 VDD, so a swapped
expectation, a swapped edge or a factor of two in a level would show.
