Sizing
======

The finger counts of every gate come from ``wimcells/sizing/``, which fits
the subthreshold equation of the thesis *Design of SRAM for Sub-100mV
Operation Using 22 nm FD-SOI* (Section 2.3) to ngspice sweeps of one unit
finger, solves the middle-node equation of the ST gate (Section 2.4.1) with
it, and searches the counts. It fits the sweeps that are committed in
``sizing/sweeps/`` and writes three tables, which the cell generators read.

.. list-table:: Files of the solver
   :header-rows: 1

   * - File
     - Contents
   * - ``sizing/sweeps/``
     - the 22 unit-finger sweeps, one for each corner and finger type
   * - ``sizing/fit.toml``
     - the fitted parameters of each finger type at every corner
   * - ``sizing/fingers.toml``
     - the counts of ``st_not``, ``st_nand2``, and the keeper and write
       driver of the latch, as drawn at the default trim code
   * - ``sizing/trim.toml``
     - the eight trim codes, with the fingers that each code bypasses and
       straps in every group of every cell, and where each puts the
       switching points of ``st_not``

Running it
----------

Run ``make sizing``. It reads the committed sweeps, re-simulates the two
sweeps at tt, 25 C and stops unless they agree with the committed ones. It
then fits the committed sweeps, searches the counts and the trim codes, and
writes fresh copies of the three tables and a plain report, ``report.txt``,
into ``build/sizing/``. CI and ``make test`` run it.

Run ``make sizing-full`` after you change the kit, the deck of the sweeps or
the unit finger. It runs all 22 sweeps in ngspice, writes them into
``build/sizing/sweeps/``, and fits and searches from them as ``make sizing``
does from the committed ones. Copy the sweeps into ``sizing/sweeps/`` and the
three tables into ``sizing/``, and commit them with the change.

.. list-table:: Wall times on 2 cores, from ``/usr/bin/time taskset -c 6,7 make sizing-full`` and then ``make sizing`` on the working tree of a4793a0 with the change that adds the committed sweeps
   :header-rows: 1

   * - Command
     - Time
   * - ``make sizing``
     - 449 s (7 min 29 s)
   * - ``make sizing-full``
     - 472 s (7 min 52 s)

The search takes almost all of both times. The 22 sweeps took 50 s on 2
cores in a separate run, and the fit takes 4 s, so the committed sweeps
save CI less than a minute.

The build reads the committed files in ``sizing/`` and never writes them.
``tests/test_sizing_files.py`` fails when a committed table differs from its
fresh copy by more than the tolerances below, so after you change the solver
you copy the new tables into ``sizing/`` and commit them with the change.

The committed sweeps
--------------------

Each sweep is a text file, ``sizing/sweeps/<corner>_<type>.txt``, that begins
with the command that wrote it. The drain, gate and source voltages lie on
the fixed grid of the deck, so each line after the ``corner``, ``kind`` and
``drain`` lines holds a source and a gate voltage and then the drain current
in pA, to 6 significant digits, at each drain voltage. The 22 files take
1.03 MB (1,026,073 bytes).

The solver stops on a file that names another corner or type, on a line that
is not numbers or has the wrong count of them, and on a voltage off the grid.
It also checks that a fresh sweep from ngspice lies on that grid before it
writes it.

``make sizing`` re-simulates the corner tt, 25 C, because it is the typical
corner, where the leakage and mismatch rows run. A change to ngspice, to the
deck, to the unit finger or to the kit's tt models moves its currents. A
change that touches only another process's models does not show there, and
only ``make sizing-full`` finds it.

.. list-table:: Agreement of a re-simulated sweep with the committed one
   :header-rows: 1

   * - Currents
     - Allowed gap
   * - above 1e-12 A
     - 1e-4 of the larger current
   * - below
     - 1e-16 A, the deck's ``abstol``, below which ngspice does not settle
       a current

The relative part equals the tolerance of the fitted numbers below. Two runs
of all 22 sweeps on this machine came out equal in all 9 digits that ngspice
prints, so a re-simulated sweep differs from the committed one only by the
rounding to 6 digits, at most 5e-6 of a current, or 0.05 of the allowed gap.
A fit to the rounded currents lies within 0.41 of the allowed gap of the
fit to the full 9-digit sweeps (``max_log_error`` of the nfet at ``ff``,
50 C), and within 0.2 of it in every parameter that the solver uses
(``i_zero`` of the nfet at ``ss``, 50 C, 2.0e-5). With 5 digits ``eta`` of
the nfet at ``ff``, 50 C moved by 2.7 times its allowed gap.
``tests/test_sizing_sweeps.py`` holds cases just inside and just outside
both parts, a missing file and garbled lines.

Comparing the committed tables
------------------------------

``wimcells/sizing/compare.py`` compares the parsed tables, not their text.
Keys, array lengths and the type of every value must be the same, and
integers, strings and booleans must be equal, so every count, code and list
of corners is exact. A float where the committed table has an integer fails.
A NaN agrees only with a NaN.

.. list-table:: Tolerances of the floats
   :header-rows: 1

   * - Values
     - Allowed gap
   * - fitted numbers of ``fit.toml``, strength ratios of ``trim.toml``
     - 1e-4 of the larger value
   * - ``vth``, ``eta`` and ``beta`` of ``fit.toml``
     - 1e-4 of the larger value, or 1e-6
   * - switching points of ``trim.toml``
     - 0.0015 VDD

``vth``, ``eta`` and ``beta`` enter the exponent through a voltage of at most
VDD, and some lie near zero (``eta`` is 8e-5 at ``sf``, 50 C), where a
relative gap means nothing. A gap of 1e-6 moves the current by at most
1e-6 V / (n VT), or 3.3e-5 of it at 0 C, less than the relative tolerance
allows.

The switching points are printed to 0.001 VDD. One that moves by far less
than that still flips its last digit when it lies near a rounding boundary,
so one printed step passes and two fail. With every nfet current scaled by
1.001, ten times what the tolerance allows in most fitted numbers, one
printed point of 176 moved, by one step.

The tolerance of 1e-4 lies far from both of the figures that bound it.

* Fits on four OpenBLAS kernels, printed as ``fit.toml``, differ by at most
  0.05 of the allowed gap (table below).
* A fitted number at the edge of the tolerance moves a current by at most
  about 2.2e-3 (``n``, through an exponent of up to 22 over the sweeps). The
  search and the trim codes were run again on the fit of ``make
  sizing-full`` with every nfet current scaled by 1.001, 1.01 and 1.1 and
  every pfet current by 1.01. Up to 1.01 no count, code or list of corners
  of the three tables moved, and the printed switching points moved by at
  most 0.01 VDD. The solver's own pick at tt, 50 C in ``report.txt``, which
  no table holds, moved from code 7 to 6 at 1.01 of the nfet current. At 1.1
  no count or code moved either, but the corners inside the window of codes
  4 and 7 changed.
* The fit of the commit before this change differs from the present one by
  up to 3.6e-3 in ``i_zero`` and 4.1e-3 in ``lambda``, and its currents by
  up to 5.5e-3 (nfet at ``fs``, 50 C). Both give the same counts, codes and
  printed switching points.

``tests/test_sizing_compare.py`` holds a case just inside and just outside
each tolerance, an integer 1 away, a missing and an extra key, a float where
an integer was, and NaN against NaN and against a number.

Which step differs between machines
-----------------------------------

A CI run on a machine of 8 cores found ``lambda`` at tt, 25 C and ``i_zero``
of the nfet at ``fs``, 50 C different from the committed fit in the sixth
digit. These runs on this machine (AMD EPYC, OpenBLAS 0.3.30 of scipy and
0.3.31 of numpy, Haswell kernel by default) found the step.

.. list-table:: Largest gap of a printed fitted number from the default run (Haswell kernel, 1 thread), as a share of the allowed gap
   :header-rows: 1

   * - Run
     - Fit of the commit before
     - Present fit
   * - the 22 sweeps run twice
     - sweeps equal in all 9 digits
     - sweeps equal in all 9 digits
   * - ``OPENBLAS_NUM_THREADS=8``, each kernel
     - 0
     - 0
   * - ``OPENBLAS_CORETYPE=Prescott`` (the Katmai kernel)
     - 39 (``i_zero``, nfet at ``fs``, 50 C, 3.9e-3)
     - 0.05 (``eta``, nfet at ``ss``, 0 C, 5.7e-6)
   * - ``OPENBLAS_CORETYPE=Nehalem``
     - 6.1 (``i_zero``, nfet at ``ss``, 50 C, 6.1e-4)
     - 0.05
   * - ``OPENBLAS_CORETYPE=Sandybridge``
     - 6.2 (``i_zero``, nfet at ``ss``, 50 C, 6.2e-4)
     - 0.05

The fits ran on the 22 sweeps at the 9 digits of ngspice, with
``OMP_NUM_THREADS`` and ``OPENBLAS_NUM_THREADS`` at 1, as ``make sizing``
runs them, and at 8. The commit before this change reproduced its committed
``fit.toml`` on the default kernel in every digit.

The fit is the step that differs. With scipy's default tolerances (1e-8)
and a finite-difference Jacobian, ``least_squares`` stopped short of the
minimum in the flat valley of ``i_zero`` and ``vth``, at a gradient norm of
5e-2 for the nfet at ``fs``, 50 C, and a different rounding in the kernel's linear algebra stopped it at
another point of the valley. Tolerances of 1e-10 to 1e-14 alone did not
help, because the finite differences limited the gradient. The fit now
passes the exact Jacobian of its residual and stops at tolerances of 1e-12.
The search's batched DC solver also runs numpy's linear algebra. Run on the
fit of ``make sizing-full`` with the Katmai and the Sandybridge kernel, it
wrote ``fingers.toml``, ``trim.toml`` and ``report.txt`` equal in every
character to those of the default kernel, so it is not the step that
differs. The kernel that CI's machine picked is not known, and the SkylakeX
kernel, which needs AVX-512, could not run here.

The device model
----------------

Each finger type is swept at every corner of ``signoff/cells.limits.toml``
as one unit finger (W = 0.42 um, L = 0.35 um) with the diffusion of a merged
row and its body at VDD, as in the layout. Drain and gate step from 0 to
VDD in 12.5 mV, and the source steps through the same range in 25 mV.

The fitted equation is Equation 3 of the thesis with three additions that
the kit's models need at 250 mV.

.. code-block:: text

   I = I0 F(x) (1 - exp(-Vds / VT)) (1 + lambda Vds)
   x = (Vgs - Vth - eta Vds + beta Vbs) / (n VT)
   F(x) = 4 ln(1 + exp(x / 2))^2

``F`` is the EKV interpolation. It equals ``exp(x)`` in weak inversion, as
the thesis's equation does, and keeps the on-current of the pfet at ``fs``,
which nears moderate inversion at 250 mV. ``beta`` carries the body bias,
because every body sits at VDD and the source does not. ``lambda`` carries
the pfet's drain dependence, which is close to linear in the kit's models
(``lambda`` comes out between 14 and 23 /V for the pfet and below 3.3 /V
for the nfet).
The lower terminal of an nfet, and the higher one of a pfet, acts as its
source.

The nfet's p-well at VDD forward-biases every n+ diffusion below VDD. The
fit takes that junction's current from the rows without drain-source
voltage, as ``Ij (exp((VDD - V) / (m VT)) - 1)``, and the solver puts one
such junction on each side of every nfet finger. A pfet junction is never
forward-biased and is left out.

.. list-table:: Fit error, rms of the natural logarithm of the current over each sweep (``make sizing`` at the commit that adds this page)
   :header-rows: 1

   * - Corner
     - nfet
     - pfet
   * - tt, 25 C
     - 0.019
     - 0.040
   * - tt, 0 C
     - 0.019
     - 0.035
   * - tt, 50 C
     - 0.032
     - 0.037
   * - ss, 0 C
     - 0.027
     - 0.017
   * - ss, 50 C
     - 0.027
     - 0.021
   * - ff, 0 C
     - 0.019
     - 0.067
   * - ff, 50 C
     - 0.021
     - 0.025
   * - sf, 0 C
     - 0.019
     - 0.017
   * - sf, 50 C
     - 0.021
     - 0.014
   * - fs, 0 C
     - 0.019
     - 0.045
   * - fs, 50 C
     - 0.036
     - 0.020

An error of 0.05 in the logarithm is a current error of about 5 %.

The middle node and the transfer curve
--------------------------------------

The solver writes each gate as a network of unit fingers and solves
Kirchhoff's current law at every node, with the fitted current of each
finger. For the middle node of an ST stack this is Equation 10 of the
thesis, with every finger's full equation in place of the thesis's
simplified one. Series fingers get their inner nodes.

The solver moves the free nodes by pseudo-transient continuation. Each case
starts from a state that you give, so a gate started high stays on its high
branch while a state exists there, and falls to the low branch where that
branch ends, as a DC sweep in ngspice does. A case that settles on an
unstable state is pushed along its growing mode once and settles again. A
case that has not settled after 1,000 steps is a failure, never a pass.

A transfer curve is an input sweep of 101 points up from 0 with the output
started high, and back down from VDD. The rising switching point is where
the output crosses VDD/2 on the way up, and the falling point where it
crosses on the way down.

``tests/test_sizing_solver.py`` compares both middle nodes of a held gate
with a hand calculation from the fitted equation, solved with ``brentq``. It
shows that a factor of 2 in N0 and swapped N0 and N1 move the node by more
than 100 times the tolerance, as do swapped nfet and pfet models.

The search
----------

The search picks the counts of ``st_not``. The driver of the latch is an
``st_not``, and the keeper and the write driver take its counts with the
changes below.

.. list-table:: Search variables
   :header-rows: 1

   * - Variable
     - Values
   * - N0 = N1, parallel fingers
     - 2, 3, 4, 6, 8, 12, 16
   * - N2, parallel fingers
     - 1, 2
   * - P0 = P1, series fingers
     - 1 to 6
   * - P2, series fingers
     - 1 to 4
   * - N2 of the keeper and the write driver
     - 1, 2
   * - P2 of the keeper and the write driver, extra series fingers
     - 0, 2, 4

The keeper and the write driver are ST inverters with cuts. An nfet cut NC,
as wide as N0, joins N0 to VSS. A shielded pair of two single pfets, PC1
from VDD and PC2 to P0, joins P0 to VDD, with a shunt pfet PS from the
pair's middle to VSS. The keeper's cuts are gated by the write line's
complement and the write line, and its shunt by the complement. The write
driver's cuts are gated the other way round, and its shunt by the stored
node S. Their P0 has two series fingers fewer than ``st_not``'s, but never
fewer than one, because the pair stands in for them. The solver models
exactly these devices: one PC1 finger, one PC2 finger and PS's count, and
``write.check_model`` stops ``make sizing`` if the drawn counts of any cell
differ from the counts that the solver modelled.

The search applies its rules in this order.

#. The levels of a chain of six ``st_not`` from ideal rails must stay at or
   below 0.25 VDD and at or above 0.75 VDD at all 11 corners. The chain is
   solved three times, with the fitted models and with each device type
   weakened 2 times in turn, and every solve must hold. The margin covers
   the junctions and spares that the solver does not count (see below).
#. The leakage per bit at tt, 25 C must be at most 5 nA, the
   specification's limit. The solver counts the supply current of the
   latch in the worse of its two hold states, and adds 5 times the worse
   supply current of ``st_not``: one for the read NAND2 of the bitcell and
   four for the bit's share of the periphery. The periphery of the tile
   (decoder, row drivers, column buffers and output modules) comes to about
   210 gates, or 3.3 gates per bit, rounded up to 4.
#. The latch must hold its levels at as many corners as possible. At each
   corner it holds a 0 and a 1 while the data line asks for the other
   value, and writes each value from the opposite hold. S and SB must lie
   inside 25 % and 75 % of VDD in every state.
#. The switching points of ``st_not`` must lie as close to VDD/2 as
   possible, judged by the worst distance at any corner. This centres the
   counts in the logarithm of the pfet-to-nfet current ratio over the
   corners.
#. Fewer fingers win a tie.

``tests/test_sizing_search.py`` holds cases just past each limit (a level
of 0.251 VDD, leakage just over 5 nA), a case that did not settle, and
pairs of unequal results given in both orders.

The NAND2 search
----------------

``st_nand2`` follows the thesis (Section 2.4.3). Each nfet of ``st_not``
becomes two in series, N0A with N0B through MN0 and N1A with N1B through
MN1, and each pfet two in parallel, P0A with P0B and P1A with P1B. The
feedback devices N2 and P2 stay single groups. The search runs after the
``st_not`` search and never changes its counts.

.. list-table:: Search variables of ``st_nand2``
   :header-rows: 1

   * - Variable
     - Values
   * - N0A = N0B, parallel fingers
     - 6, 8, 12
   * - N1A = N1B, parallel fingers
     - 4, 6, 8, 12, at most N0A
   * - N2, parallel fingers
     - 1, 2
   * - P0A = P0B, series fingers
     - 6, 8, 10, 12
   * - P1A = P1B, series fingers
     - 8, 12, 16, at least P0A
   * - P2, series fingers
     - 3, 4

The thesis's start, ``st_not``'s counts with each nfet pair doubled in
parallel and each pfet pair doubled in series (6, 6, 2, 12, 12, 3), lies in
this grid. The limits on N1A and P1A follow the thesis's advice to weaken
N1 and strengthen P0 when A and B differ. That leaves 360 counts.

The levels come from a chain of ``st_nand2`` and ``st_not`` (at the picked
counts) that starts from ideal rails. At each stage both inputs of
``st_nand2`` sit at the worst levels that either gate gave at the stage
before, in all four input combinations. The solver settles each
combination from a cold start and then each of the six transitions that
change the output (00, 01 and 10 to 11 and back), each from the settled
state of the combination before. A transition keeps the gate on its branch,
as a transient does, so a NAND2 whose output cannot fall from 01 to 11 is
caught even when a cold start at 11 finds a low state. ``st_not`` takes the
same levels across both of its edges. A chain stops at the first stage
whose levels leave the band, and when its levels move by less than 0.0001
VDD from one stage to the next, or after six stages.

The search applies its rules in this order.

#. The leakage per bit at tt, 25 C must be at most 5 nA. It is that of
   rule 2 above with ``st_nand2``'s worst supply current in place of the
   ``st_not`` that stood for the read NAND2.
#. The chain must hold its levels, with the fitted models and with each
   device type weakened 2 times, at as many corners as possible.
#. It must hold them with the fitted models at as many corners as
   possible.
#. The switching points with A swept and with B swept, the other input at
   VDD, must lie as close to VDD/2 as possible, judged by the worst
   distance at any corner.
#. Fewer fingers win a tie.

To keep ``make sizing`` short, every count is first solved with the fitted
models at ``fs``, 50 C and ``sf``, 0 C, where ``st_nand2`` fails first.
Only counts that hold there are solved at the other corners, and only
those that hold at every corner are solved with the weakened models. A
figure that was not solved holds nothing.

``tests/test_sizing_nand2.py`` checks the review's case: with ``st_not``'s
counts on every input, the chain's low level at ``fs``, 50 C is 0.511 VDD,
and the solver rejects them. It checks that two tied inputs at the
thesis's start give ``st_not``'s output within 0.004 VDD at 0.6 VDD and
tt, 25 C, where half the nfet pairs or twice the pfet series move it by
more than 0.02 VDD, and that each input drives its own fingers. It also
holds the pick's cases just past each limit and in both orders.

Chosen counts
-------------

.. list-table:: Counts of ``st_not``, the latch's driver (``sizing/fingers.toml``)
   :header-rows: 1

   * - Group
     - Active fingers
     - Drawn
   * - N0, N1
     - 3 in parallel each
     - 3 and 3 spares each, for the trim codes
   * - N2
     - 2 in parallel
     - 2 and 1 spare
   * - P0, P1
     - 6 in series each
     - 8 in series each, 2 strapped over, and 1 spare
   * - P2
     - 3 in series
     - 3 in series and 1 spare

.. list-table:: Counts of the keeper and the write driver
   :header-rows: 1

   * - Group
     - Active fingers
     - Drawn
   * - N0, N1
     - 3 in parallel each
     - 3 and 3 spares each
   * - N2
     - 1
     - 1 and 1 spare
   * - P0
     - 4 in series
     - 6 in series, 2 strapped over, and 1 spare
   * - P1
     - 6 in series
     - 8 in series, 2 strapped over, and 1 spare
   * - P2
     - 3 in series
     - 3 in series and 1 spare
   * - NC
     - 3 in parallel
     - 3 and 3 spares
   * - PC1, PC2
     - 1 each
     - 1 and 1 spare each
   * - PS
     - 1
     - 1 and 1 spare

.. list-table:: Counts of ``st_nand2``
   :header-rows: 1

   * - Group
     - Active fingers
     - Drawn
   * - N0A, N0B
     - 6 in parallel each
     - 6 and 6 spares each
   * - N1A, N1B
     - 4 in parallel each
     - 4 and 4 spares each
   * - N2
     - 2 in parallel
     - 2 and 1 spare
   * - P0A, P0B
     - 10 in series each
     - 12 in series each, 2 strapped over, and 1 spare
   * - P1A, P1B
     - 16 in series each
     - 18 in series each, 2 strapped over, and 1 spare
   * - P2
     - 4 in series
     - 4 in series and 1 spare

With these counts the solver puts the leakage at 1.9 nA per bit at tt,
25 C with an ``st_not`` standing for the read NAND2, and at 1.855 nA with
``st_nand2`` itself, against the limit of 5 nA. Of the 336 counts of
``st_not``, 108 hold the chain's levels with the margin of rule 1, and 82
of their clocked variants keep the latch at 10 corners. None keeps it at
all 11. Of the 360 counts of ``st_nand2``, 55 hold at ``fs``, 50 C and
``sf``, 0 C with the fitted models, all 55 hold at every corner with them,
and 3 hold with the margin at 10 corners. None holds with the margin at
``fs``, 50 C.

Results by corner
-----------------

These figures are the solver's, from ``make sizing`` at the commit that
adds this page. Levels are the worst of the three solves of rule 1.

.. list-table:: ``st_not`` and the latch by corner, shares of VDD
   :header-rows: 1

   * - Corner
     - Rising point
     - Falling point
     - Chain high
     - Chain low
     - Latch, lowest high
     - Latch, highest low
     - Latch
   * - tt, 25 C
     - 0.624
     - 0.485
     - 0.996
     - 0.000
     - 0.963
     - 0.001
     - holds
   * - tt, 0 C
     - 0.634
     - 0.465
     - 0.999
     - 0.000
     - 0.981
     - 0.000
     - holds
   * - tt, 50 C
     - 0.614
     - 0.505
     - 0.993
     - 0.002
     - 0.938
     - 0.005
     - holds
   * - ss, 0 C
     - 0.535
     - 0.365
     - 1.000
     - 0.000
     - 0.994
     - 0.001
     - holds
   * - ss, 50 C
     - 0.545
     - 0.436
     - 0.998
     - 0.005
     - 0.975
     - 0.014
     - holds
   * - ff, 0 C
     - 0.694
     - 0.575
     - 0.993
     - 0.000
     - 0.937
     - 0.000
     - holds
   * - ff, 50 C
     - 0.653
     - 0.595
     - 0.972
     - 0.001
     - 0.831
     - 0.003
     - holds
   * - sf, 0 C
     - 0.295
     - 0.115
     - 1.000
     - 0.000
     - 0.917
     - 0.000
     - holds
   * - sf, 50 C
     - 0.305
     - 0.166
     - 0.999
     - 0.001
     - 0.936
     - 0.001
     - holds
   * - fs, 0 C
     - 0.871
     - 0.833
     - 0.978
     - 0.007
     - 0.865
     - 0.038
     - holds
   * - fs, 50 C
     - 0.822
     - 0.822
     - 0.910
     - 0.117
     - 0.096
     - 0.912
     - fails

The chain of ``st_nand2`` and ``st_not`` gives these levels, from ``make
sizing`` at the commit that adds ``st_nand2`` to the solver. They are the
worst of both gates at the chain's last stage. The margin columns are the
worst of the fitted and the two weakened solves, and the switching points
are those of ``st_nand2`` with the fitted models.

.. list-table:: ``st_nand2`` by corner, shares of VDD
   :header-rows: 1

   * - Corner
     - High
     - Low
     - High, margin
     - Low, margin
     - Rising, A
     - Rising, B
     - Falling, A
     - Falling, B
   * - tt, 25 C
     - 0.996
     - 0.001
     - 0.996
     - 0.001
     - 0.545
     - 0.554
     - 0.405
     - 0.405
   * - tt, 0 C
     - 0.998
     - 0.000
     - 0.998
     - 0.000
     - 0.564
     - 0.565
     - 0.385
     - 0.385
   * - tt, 50 C
     - 0.992
     - 0.003
     - 0.992
     - 0.006
     - 0.534
     - 0.534
     - 0.426
     - 0.425
   * - ss, 0 C
     - 1.000
     - 0.000
     - 1.000
     - 0.001
     - 0.465
     - 0.465
     - 0.296
     - 0.295
   * - ss, 50 C
     - 0.997
     - 0.008
     - 0.997
     - 0.016
     - 0.465
     - 0.465
     - 0.387
     - 0.377
   * - ff, 0 C
     - 0.992
     - 0.000
     - 0.992
     - 0.000
     - 0.624
     - 0.624
     - 0.485
     - 0.485
   * - ff, 50 C
     - 0.969
     - 0.001
     - 0.969
     - 0.003
     - 0.574
     - 0.574
     - 0.495
     - 0.495
   * - sf, 0 C
     - 1.000
     - 0.000
     - 0.999
     - 0.000
     - 0.215
     - 0.215
     - 0.036
     - 0.036
   * - sf, 50 C
     - 0.998
     - 0.001
     - 0.997
     - 0.001
     - 0.215
     - 0.215
     - 0.086
     - 0.086
   * - fs, 0 C
     - 0.976
     - 0.006
     - 0.976
     - 0.012
     - 0.863
     - 0.863
     - 0.784
     - 0.784
   * - fs, 50 C
     - 0.910
     - 0.111
     - 0.910
     - 0.590
     - 0.831
     - 0.830
     - 0.831
     - 0.822

Where one set of counts does not work
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The chain of ``st_not`` holds its levels at all 11 corners, and the
extracted cell meets ``not_low`` and ``not_high`` there (``doc/st_not.rst``).
These are the corners where one set of counts falls short.

* The latch fails at ``fs``, 50 C, and no count of the search keeps it
  there. A held 1 flips to 0 while the data line asks for a 0, and a write
  of 1 leaves S at 0.76 VDD and SB at 0.64 VDD. The pfet passes about 1,440
  times the nfet's current there, so the driver's switching points sit at
  0.82 VDD, and the off pfets of the keeper and the write driver drag S
  below them. The ``pair`` bench of two ``st_not`` in a loop also fails its
  hold at 150 mV at this corner.
* At ``fs``, 0 C and 50 C the switching points lie above 0.75 VDD, and at
  ``sf``, 0 C and 50 C the falling point lies below 0.25 VDD. A level that
  only just meets the band there is not read correctly by the next gate.
  The chain's own levels stay clear of these points, but there is little
  room to spare (0.09 VDD between the high level and the rising point at
  ``fs``, 50 C).
* The trim codes put both switching points inside 0.4 to 0.6 VDD at only
  six corners (``doc/trim.rst``).
* ``st_nand2`` holds its chain with the fitted models at all 11 corners but
  not with the weakened nfet at ``fs``, 50 C, where the low level reaches
  0.590 VDD. No count of the search holds there with the margin, and a
  trial of the solver beyond the grid (P1A up to 24 and P2 up to 6 series
  fingers, 324 counts, solved at ``fs``, 50 C and ``sf``, 0 C by a script
  outside the repository) found none either. With both inputs rising the
  pull-up has two branches on against one when a single input falls, so
  ``st_nand2`` needs twice the current range of ``st_not`` between its
  rising point at ``fs`` and its falling point at ``sf``. The bench rows
  ``nand2_low`` and ``nand2_high`` decide with the kit's models.
* The falling points of ``st_nand2`` lie at 0.036 VDD at ``sf``, 0 C and
  0.086 VDD at ``sf``, 50 C, closer to the low level than those of
  ``st_not``.

The pfet-to-nfet current ratio runs from 0.13 at ``sf``, 0 C to 2,700 at
``fs``, 25 C (the Devices table of the architecture). The counts are
centred in its logarithm, so the switching points move from
0.115 VDD at ``sf``, 0 C to 0.871 VDD at ``fs``, 0 C, as the design review
(R13) foresaw.

Trim codes of every cell
------------------------

The tile carries one trim code for all its gates, and ``sizing/trim.toml``
gives what each code does to every group of every cell under
``[code.bypassed]`` and ``[code.strapped]``. ``sizing/fingers.toml`` gives
every cell at the default code, and the build draws each cell at the codes
that the processes carry (``sizing/codes.toml``). The rule is the same for
every cell.

* A code bypasses the same number of series fingers in every pull-up drive
  group (P0 and P1; P0A, P0B, P1A and P1B of ``st_nand2``) as in ``st_not``'s,
  but never the last finger of a group. The keeper's and the write driver's
  P0, drawn with 6 series fingers, keeps 1 at codes 0 and 1, where
  ``st_not``'s keeps 1 of 8.
* A code straps spares into every pull-down drive group (N0 and N1; NC of
  the clocked gates; N0A, N0B, N1A and N1B of ``st_nand2``) in the share that
  it straps into ``st_not``'s N0, rounded up. With ``st_not``'s 3 fingers
  and 2 strapped, a group of 4 gets 3 (2.67 rounded up) and a group of 6
  gets 4. Each group is drawn with the spares of the code that straps the
  most.
* No other group changes.

``wimcells.codes.at_code(fingers_table, trim_table, number)`` returns the
finger table at a code, with the strapped spares as active parallel
fingers. It stops on an unknown code, a code that would bypass every series
finger of a group or strap more spares than the group has, a trim table
that leaves out a cell, a count that is not a whole number, and a finger
table that is not drawn at the default code. ``tests/test_codes.py`` checks
it on a small table whose counts at a code the test writes out, and on the
committed files.

The rule moves ``st_nand2`` less than ``st_not`` in its pull-up, because its
groups are longer: at code 0 its P0A keeps 5 of 12 series fingers where
``st_not``'s P0 keeps 1 of 8. ``report.txt`` gives ``st_nand2`` at every
code. At codes 6 and 7 its chain with ``st_not`` fails at ``sf``, 0 C even
with the fitted models, and code 6 is the one that the calibration picks
at tt, 25 C. At codes 0 to 2 it fails at ``fs``, 0 C and ``fs``, 50 C, and at
codes 3 and 4 at ``fs``, 50 C. Only the default code 5 holds at all 11
corners with the fitted models.

Middle nodes against ngspice
----------------------------

The ``middle`` bench (``benches/middle.sp``) holds two copies of ``st_not``
with their inputs low and high, each driven and loaded by ``st_not``. Its
post script, ``wimcells/measure/middle.py``, solves the gate at the input
voltage that ngspice found, with the committed fit and counts, and prints
the largest gap of either middle node as ``middle.error_ratio``. It settles
the gate as the search does, then solves the node equations again with
``scipy.optimize.root`` from that state, and fails if the two differ by
more than 0.1 mV. The row
``middle_node`` asks for at most 0.05 VDD, as a stretch row.

The deck lowers gmin to 1e-16 S. At ``sf`` the pull-up middle node settles
where currents of about 0.1 fA balance, and the default gmin of 1 pS would
set it instead.

.. list-table:: Middle nodes in volts, from ``signoff run signoff/cells.toml`` on the extracted ``st_not`` at the commit that adds this page
   :header-rows: 1

   * - Corner
     - XN, input low, ngspice
     - XN, input low, solver
     - XP, input high, ngspice
     - XP, input high, solver
     - ``middle.error_ratio``
   * - tt, 25 C
     - 0.1788
     - 0.1785
     - 0.0407
     - 0.0408
     - 0.002
   * - tt, 0 C
     - 0.1783
     - 0.1783
     - 0.0415
     - 0.0403
     - 0.005
   * - tt, 50 C
     - 0.1780
     - 0.1756
     - 0.0417
     - 0.0418
     - 0.010
   * - ss, 0 C
     - 0.1738
     - 0.1727
     - 0.0529
     - 0.0427
     - 0.040
   * - ss, 50 C
     - 0.1796
     - 0.1765
     - 0.0446
     - 0.0433
     - 0.013
   * - ff, 0 C
     - 0.1792
     - 0.1791
     - 0.0391
     - 0.0394
     - 0.002
   * - ff, 50 C
     - 0.1738
     - 0.1737
     - 0.0439
     - 0.0438
     - 0.003
   * - sf, 0 C
     - 0.1816
     - 0.1816
     - 0.0755
     - 0.0437
     - 0.127
   * - sf, 50 C
     - 0.1801
     - 0.1801
     - 0.0448
     - 0.0435
     - 0.005
   * - fs, 0 C
     - 0.1643
     - 0.1638
     - 0.0508
     - 0.0425
     - 0.034
   * - fs, 50 C
     - 0.1662
     - 0.1616
     - 0.0591
     - 0.0557
     - 0.018

The other two nodes sit near a rail (XP near VDD while the input is low, XN
near VSS while it is high), and there the two agree within 0.007 V.
``middle.error_ratio`` is at most 0.05 VDD at 10 of the 11 corners. At
``sf``, 0 C it is 0.127 VDD, because XP with the input high settles at
0.076 V in ngspice against 0.044 V in the solver.

The solver leaves out two things that the extracted cell has, and both show
at 0 C, where the channel currents are smallest.

* The extracted diffusions of a net carry more area and perimeter than one
  unit junction on each side of each finger, and the left-out spare fingers
  add their diffusions to XN and XP.
* The pfet junctions leak into XP from the n-well. At ``sf``, 0 C this
  reverse current is comparable to the channel currents that set XP.

Limits of the solver
--------------------

* Neither held input shows an error in the balance between the two finger
  types, because each middle node at a rail input is set by fingers of one
  type. Doubling every nfet current moves the middle nodes by far less than
  0.05 VDD. ``tests/test_middle_bench.py`` keeps this case as a listed miss.
* The solver's chain at ``fs``, 50 C is more optimistic than the extracted
  chain, by about 0.06 VDD at the first low level. The 2 times margin of
  rule 1 covers this.
* The spares of N0B and N1B sit with both diffusions on MN0 and MN1, and
  the solver leaves their junctions out, as it does for every spare.

Solver speed
------------

The solver evaluates all fingers of one type at once, as arrays over cases
and devices, and adds their currents into the nodes in steps that never
add two devices into one node at once. The figures of ``st_not``, its trim
codes and the latch came out the same as with one device at a time, and
the search of ``st_not`` and its trim codes took 197 s instead of 309 s,
in one run each on the same machine.

The ngspice runner
------------------

The finger sweeps run on the project's shared ngspice runner,
``wimcells/ngspice.py``, with 2 workers, each running ngspice on one thread
in its own folder under ``build/sizing/runs/``. The runner fails a sweep
when ngspice exits with an error, when an analysis passes 200,000 points or
when ngspice writes no table. The solver then checks each table's row count.
