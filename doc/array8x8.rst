8x8 tile
========

The tile ``array8x8`` is not drawn yet. This page holds the rules that its
interface and its benches must keep, so that the work that draws it starts
from them. ``signoff/array8x8.toml`` already carries every row, and
``signoff/pending`` lists them until the tile exists.

Interface
---------

The interface is asynchronous. You set ``A``, ``D`` and ``RW`` while ``EN``
is low, raise ``EN`` for one access and lower it again. After ``EN`` falls
you hold ``A``, ``D`` and ``RW`` for the hold time before you change any of
them, after a read as well as after a write.

The rule holds after a read because ``RW`` reaches the row drivers directly,
while the fall of ``EN`` must first pass the decoder. A ``RW`` that falls
early would raise the write line of the row that was just read, and ``D``
would overwrite that word. The hold time therefore covers the slowest path
from ``EN`` falling to every write line and read line falling, less the
fastest path from ``RW``, ``A`` or ``D`` to the row drivers and data lines,
with margin. It is characterised at every corner and given in the datasheet,
the Liberty file and the Verilog model.

Benches
-------

``turnaround``
   Writes known words into words 0 and 7, reads word 7, and then, exactly one
   hold time after ``EN`` falls, sets ``RW`` to 0 with new data and writes
   word 0. It reads both words back and prints ``turnaround.pass``, which the
   project's row ``read_then_write`` requires to be 1.

``pattern``
   Writes a word checkerboard into all eight words, lowers VDD for the hold,
   restores it and reads every word. It then writes the inverse checkerboard
   and reads every word, and writes the first checkerboard once more and
   reads every word again. Every bit is thus written from 0 to 1 and from 1
   to 0, so a mismatch sample whose keeper resists one direction fails
   ``monte_carlo``. The bench runs the lowered-supply hold with both contents
   and prints ``pattern.flips_min``, the fewest changes of value written into
   any one bit, which the project's row ``both_flips`` requires to be at
   least 2.
