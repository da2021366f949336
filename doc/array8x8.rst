8x8 tile
========

The tile ``array8x8`` is not drawn yet. This page holds the rules that its
interface and its benches must keep, so that the work that draws it starts
from them. ``signoff/array8x8.toml`` already carries every row, and
``signoff/pending`` lists them until the tile exists.

Interface
---------

The interface is asynchronous. Each access follows these steps.

1. With ``EN`` low, set ``A``, ``D`` and ``RW``.
2. Wait at least the setup time, then raise ``EN``.
3. Hold ``EN`` high for at least the shortest ``EN`` pulse. In a read,
   ``Q`` is valid one access time after ``EN`` rises.
4. Lower ``EN``, and hold ``A``, ``D`` and ``RW`` for the hold time before
   you change any of them.

The hold rule applies after a read as well as after a write. ``RW`` reaches
the row drivers directly, while the fall of ``EN`` must first pass the
decoder. A ``RW`` that falls early would raise the write line of the row
that was just read, and ``D`` would overwrite that word. The hold time
therefore covers the slowest path from ``EN`` falling to every write line
and read line falling, less the fastest path from ``RW``, ``A`` or ``D`` to
the row drivers and data lines, with margin. The setup time covers the
opposite race, an address that is still changing in the decoder when
``EN`` rises.

.. list-table:: Timing that the datasheet gives at every corner
   :header-rows: 1

   * - Parameter
     - From
     - To
   * - setup time
     - last change of ``A``, ``D`` or ``RW``
     - ``EN`` rising
   * - shortest ``EN`` pulse
     - ``EN`` rising
     - ``EN`` falling
   * - access time
     - ``EN`` rising in a read
     - ``Q`` valid
   * - hold time
     - ``EN`` falling
     - first change of ``A``, ``D`` or ``RW``

Every time is measured between 50 % crossings at the tile's pins. The
Liberty file and the Verilog model carry the same values, and the model
drives ``Q`` to X when one is broken.

While the supply sags, keep ``EN`` low and let ``A``, ``D`` and ``RW``
follow VDD. After VDD returns, wait the recovery time that the datasheet
gives before you raise ``EN``.

Benches
-------

``pattern``
   Writes every word with data of its own, in which each word differs from
   every other in at least one bit: word *k* gets the byte made of ``k``,
   its complement ``~k`` and two copies of ``k[0]``, so that an address
   input stuck at either value shows up as a wrong read. It reads every
   word, lowers VDD for the hold, restores it and reads every word. It then
   writes the inverse of every word, reads, holds at the lowered supply and
   reads again, and writes the first data once more and reads every word.
   Every bit is thus written from 0 to 1 and from 1 to 0, and held at both
   values. The bench prints ``pattern.flips_min``, the fewest changes of
   value of any one bit counted from the values read back, which the
   project's row ``both_flips`` requires to be at least 2. Its timing is
   taken from the loaded edges of the slowest corner, since one loaded rise
   at sf, 0 C takes milliseconds.

``turnaround``
   Writes 0x55 into word 7 and 0x00 into word 0, reads word 7 with ``D`` at
   0xAA, and then, exactly one hold time after ``EN`` falls at the pins,
   sets ``RW`` to 0 and writes 0xAA into word 0. It reads both words back
   and prints ``turnaround.pass``, which the project's row
   ``read_then_write`` requires to be 1. The data differ in every bit, so an
   early write into word 7 cannot pass unseen.

``trim``
   Sweeps ``RIN`` up and then down. ``set ngbehavior=hsa``, which the
   configuration's ``[spice] init`` sets for every simulation, makes ngspice
   45 lose the hysteresis of such a sweep, so the bench needs a way round
   that before it is written.

Known problems
--------------

With the ST NOT counts of ``sizing/fingers.toml``, two gates in a loop lose
their bit at 150 mV at fs, 0 C and fs, 50 C, so the ``retention`` row cannot
hold yet. The stretch row ``pair_resolves_and_holds`` of
``signoff/cells.toml`` prints this at every corner, and the sizing solver
must cure it before the tile is drawn.
