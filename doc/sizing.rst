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
     - the trim codes, with the fingers that each code bypasses and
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

``make sizing`` runs its solver on every core that it may use, so
``taskset`` narrows it, and the tables are the same on any number of cores.
The search takes almost all of its time. "Run time" below gives the times
and a profile, and says why the search cannot be made much faster while it
keeps every committed table.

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

Every process gets its own drive counts. The search solves every count of
the grid below at all 11 corners, and then picks, for each process, the
counts that work best at that process's corners (tt at 0, 25 and 50 C, the
others at 0 and 50 C). The feedback counts N2 and P2, the cut pairs and the
shunts are shared by every process, because a trim code changes only the
drive groups. The trim ladder then holds each process's drive counts as a
code (see below).

.. list-table:: Search variables
   :header-rows: 1

   * - Variable
     - Values
   * - N0 = N1, parallel fingers
     - 2, 3, 4, 6, 8, 12, 16
   * - N2, parallel fingers
     - 1
   * - P0 = P1, series fingers
     - 1 to 8
   * - P2, series fingers
     - 4, 6, 8

A run over a wider grid (N2 of 1 or 2, P2 of 2, 3, 4, 6 or 8) picked N2 = 1
and P2 = 4 as well. The grid was narrowed to keep ``make sizing`` inside the
CI budget, and the narrowed run gives the same tables.

The keeper and the write driver are ST inverters with cuts. Their P0 has
two series fingers fewer than ``st_not``'s, but never fewer than one,
because the shielded pfet pair stands in for them.

.. list-table:: Cuts and shunts of the clocked gates
   :header-rows: 1

   * - Group
     - Keeper
     - Write driver
   * - nfet cut
     - NC, as wide as N0, gated by WB
     - NC1 and NC2 in series, each as wide as N0, gated by W
   * - nfet shunt
     - none
     - NS, 1 finger from VDD to the pair's middle, gated by S
   * - pfet cut
     - PC1 and PC2, 1 finger each, gated by W
     - PC1 and PC2, 1 finger each, gated by WB
   * - pfet shunt
     - PS, 8 series fingers to VSS, gated by WB
     - PS, 1 finger to VSS, gated by S

The keeper's shunt is off while the keeper drives, so it is a long chain
whose off-current at fs stays well below the keeper's pull-up (R15). The
write driver's shunts are gated by the node that they protect and must pull
the pair's middle to the far rail, so they stay single fingers. With a
chain of 8 there the solver let a stored 0 at fs, 50 C rise to 0.38 VDD.
``write.check_model`` stops ``make sizing`` if the drawn counts of any cell
differ from the counts that the solver modelled.

The search judges each count at each process in this order.

#. The levels of a chain of six ``st_not`` from ideal rails must stay at or
   below 0.25 VDD and at or above 0.75 VDD at every corner of the process.
   The chain is solved three times, with the fitted models and with each
   device type weakened 2 times in turn, and every solve must hold.
#. At tt only, the leakage per bit at tt, 25 C must be at most 5 nA, the
   specification's limit. The solver counts the supply current of the
   latch in the worse of its two hold states, and adds 5 times the worse
   supply current of ``st_not``: one for the read NAND2 of the bitcell and
   four for the bit's share of the periphery.
#. The latch must hold its levels at as many of the process's corners as
   possible. At each corner it holds a 0 and a 1 while the data line asks
   for the other value, and writes each value from the opposite hold. S
   and SB must lie inside 25 % and 75 % of VDD in every state.
#. The margin must be as large as possible, counted in steps of 0.01 VDD
   and only up to 0.15 VDD. The margin is the worst distance of a chain or
   latch level inside its band at the process's corners. Past 0.15 VDD
   the levels sit near the rails, and a finer margin would pick the widest
   counts of the grid for a few millivolts.
#. The switching points of ``st_not`` must lie as close to VDD/2 as
   possible at the process's corners.
#. Fewer fingers win a tie.

The shared feedback set is the one whose picks work at the most processes
(rules 1 and 3 met at every corner), then the one with the largest worst
margin over the processes, then the one with the fewest fingers.

``tests/test_sizing_process.py`` holds the cases of this search: a low level
at fs, 50 C of 0.249 VDD accepted and of 0.251 VDD rejected, two sets of
unequal margins given in both orders, margins past 0.15 VDD left to the
switching points, a level that did not settle, and a fit table without
fs, 50 C, which stops ``make sizing``.

The trim ladder
---------------

The ladder holds every process's drive counts as a code. It then adds
combinations of the grid, one at a time, while one puts a corner inside
0.4 to 0.6 VDD that no code covers yet. Last, it splits every step of the
strength ratio larger than 3 where the grid has a combination inside it,
because one code keeps both switching points inside the window over about
a factor of 3 (architecture, Trim and calibration). Codes are numbered in
falling pull-up strength, and the cells are drawn at the code with the
fewest nfet fingers, code 0, because a code can only strap spares in. The
ladder has at most 16 codes.

The NAND2 search
----------------

``st_nand2`` follows the thesis (Section 2.4.3). Each nfet of ``st_not``
becomes two in series, N0A with N0B through MN0 and N1A with N1B through
MN1, and each pfet two in parallel, P0A with P0B and P1A with P1B. The
feedback devices N2 and P2 stay single groups. Its nfet counts are
multiples of ``st_not``'s N0 at the drawn code, because every code straps
spares into them in that share.

.. list-table:: Search variables of ``st_nand2``
   :header-rows: 1

   * - Variable
     - Values
   * - N0A = N0B, parallel fingers
     - 1, 1.5, 2 and 3 times ``st_not``'s N0 at the drawn code, rounded up
   * - N1A = N1B, parallel fingers
     - the same multiples, at most N0A
   * - N2, parallel fingers
     - 1
   * - P0A = P0B, series fingers
     - 6, 8, 10, 12
   * - P1A = P1B, series fingers
     - 8, 12, 16, at least P0A
   * - P2, series fingers
     - 4

A run over N2 of 1 or 2 and P2 of 3 or 4 picked the same counts, and the
grid was narrowed to keep ``make sizing`` inside the CI budget.

Each count is solved at every process's code and corners, in a chain with
``st_not`` at the same code. At each stage both inputs of ``st_nand2`` sit
at the worst levels that either gate gave at the stage before, in all four
input combinations and in the six transitions that change its output. The
pick takes the count that holds with the margin (each device type weakened
2 times) at the most processes, then with the fitted models at the most,
then the largest worst margin, then the fewest fingers.

Chosen counts
-------------

These figures come from ``python -m wimcells.sizing --fit sizing/fit.toml``
on the working tree of the commit that adds this page. The drawn counts
are in ``sizing/fingers.toml``.

.. list-table:: Drive counts of each process's search
   :header-rows: 1

   * - Process
     - Code
     - N0 = N1
     - P0 = P1
     - Margin
     - Latch corners
   * - tt
     - 4
     - 4
     - 8
     - 0.193
     - 3 of 3
   * - ss
     - 3
     - 2
     - 6
     - none
     - 1 of 2
   * - ff
     - 5
     - 16
     - 3
     - 0.164
     - 2 of 2
   * - sf
     - 0
     - 2
     - 1
     - none
     - 0 of 2
   * - fs
     - 6
     - 16
     - 6
     - 0.030
     - 2 of 2

The shared counts are N2 = 1 and P2 = 4 series. ``st_nand2`` is drawn with
N0A = N0B = 3, N1A = N1B = 2, P0A = P0B = 6 and P1A = P1B = 8 active series
fingers, and P2 = 4. The solver puts the leakage per bit at tt, 25 C at
1.07 nA at tt's code, against the limit of 5 nA.

The searched code of a process is not always the code that its dies carry.
The dies carry the code that ``calibrate.py`` picks from the extracted
replicas at 25 C (``sizing/codes.toml``, ``doc/trim.rst``): tt 5, ss 3,
ff 6, sf 0 and fs 6. At tt the search's code 4 and the carried code 5 lie
next to each other, and the strict expected failure
``test_tt_search_code_is_the_calibration_pick`` lists that miss.

Results by code and corner
--------------------------

The table gives, for every code at every corner, whether the chain of
``st_not`` holds with the margin (c) and whether the latch holds (l), from
``report.txt`` of the run above.

.. list-table:: Chain and latch of every code, by the solver
   :header-rows: 1

   * - Code
     - tt_25
     - tt_0
     - tt_50
     - ss_0
     - ss_50
     - ff_0
     - ff_50
     - sf_0
     - sf_50
     - fs_0
     - fs_50
   * - 0
     - c l
     - c
     - c l
     - c
     - c
     - c l
     - c
     - c
     - c
     - none
     - none
   * - 1
     - c l
     - c
     - c l
     - c
     - c
     - c l
     - c l
     - c
     - c
     - none
     - none
   * - 2
     - c l
     - c
     - c l
     - c
     - c
     - c l
     - c l
     - c
     - c
     - none
     - none
   * - 3
     - c l
     - c
     - c l
     - c
     - c l
     - c l
     - c l
     - c
     - c
     - c
     - none
   * - 4
     - c l
     - c l
     - c l
     - c
     - c l
     - c l
     - c l
     - c
     - c
     - c l
     - c
   * - 5
     - c l
     - c
     - c l
     - c
     - c
     - c l
     - c l
     - c
     - c
     - c l
     - c
   * - 6
     - c l
     - c
     - c l
     - c
     - c
     - c l
     - c l
     - c
     - c
     - c l
     - c l

Most latch failures of this table at 0 C and at sf are cases that the
solver did not settle within its 1,000 iterations, and an unsettled case
holds nothing. A probe of code 0 at sf, 0 C and tt, 0 C with 5,000
iterations settled both holds and both writes with S and SB within 0.01
VDD of the rails. The probe also found a real failure: at code 4 and
sf, 50 C a write of 1 leaves S at 0.063 VDD, because the keeper's single
nfet cut leaks more than the write driver's pull-up of 8 series fingers
gives. The latch study decides these cases with the kit's models
(``doc/latch.rst``), and the benches decide the cells.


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
  P0, drawn with 6 series fingers, keeps 1 at codes 0 to 2 and 5, where
  ``st_not``'s keeps 1 or 3 of 8.
* A code straps spares into every pull-down drive group (N0 and N1; NC of
  the keeper, NC1 and NC2 of the write driver; N0A, N0B, N1A and N1B of
  ``st_nand2``) in the share that it straps into ``st_not``'s N0, rounded
  up. With ``st_not``'s 2 fingers and 14 strapped, a group of 3 gets 21.
  Each group is drawn with the spares of the code that straps the most.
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
groups are longer: at code 0 its P0A keeps 6 of 13 series fingers where
``st_not``'s P0 keeps 1 of 8. ``report.txt`` gives ``st_nand2`` at every
code and corner.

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


Run time
--------

The search solves every candidate at every corner, 1,848 cases for the
chain of ``st_not`` and for the latch alone, each by pseudo-transient
continuation. Each step solves the Jacobian of the case's whole network, up
to 82 nodes for the latch, with numpy's LU decomposition.

.. list-table:: Wall time of the search's steps on 2 cores, in seconds
   :header-rows: 1

   * - Step
     - Commit a7e0fdd
     - This change
   * - chains of ``st_not`` and the latch
     - 394
     - 194
   * - switching points of the finalists
     - 105
     - 51
   * - trim ladder
     - 39
     - 17
   * - ``st_nand2`` at every process's code
     - 417
     - 246
   * - ``st_nand2`` at every code, for the report
     - 60
     - 31
   * - total
     - 1015
     - 538

The column of commit a7e0fdd is ``python -m wimcells.sizing --sweeps
sizing/sweeps`` on its tree with ``taskset -c 0,1``, which took 1,023 s in
all, 7 s of them to re-simulate and fit the sweeps. The times come from the
moments at which it printed each step. A run of this change's solver on 2
other cores of the machine shared its first 10 minutes. The column of this
change is the same search on the working tree of this change with
``taskset -c 0,1`` and nothing else running, called step by step from a
script outside the repository. Both runs gave the same figures in every
bit, for every candidate, combination and code.

The whole of ``make sizing`` took 595 s on 2 cores in the CI run of commit
95012cb (``doc/ci_budget.rst``), against 1004 s in that of commit a7e0fdd.
On all 8 cores of the machine it took 159 s on the working tree of commit
95012cb, against 996 s in the all-core CI run of commit 7f1a18f, whose
search ran on two workers whatever the cores.

Profile
~~~~~~~

With ``WIMCELLS_WORKERS=1`` the solver runs in the calling process, so a
profiler sees all of it. This command writes the profile of a whole run on
one core.

.. code-block:: shell

   WIMCELLS_WORKERS=1 OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 \
     .venv/bin/python -m cProfile -o build/sizing/profile.out \
     -m wimcells.sizing --sweeps sizing/sweeps --out build/sizing
   .venv/bin/python -c "import pstats; pstats.Stats('build/sizing/profile.out').sort_stats('tottime').print_stats(12)"

The command took 1,188 s on one core of this machine (``taskset -c 0``) on
the working tree of this change, while a test run used 4 other cores. The
profiler slows the run, so read the shares, not the seconds.

.. list-table:: Time of ``make sizing`` by step, in one process under the profiler
   :header-rows: 1

   * - Step
     - Function
     - Time, s
   * - re-simulate the two sweeps of tt, 25 C and fit all 22
     - ``committed_sweeps``, ``fit.fit``
     - 14
   * - chains of ``st_not``
     - ``search.evaluate_st_not``
     - 43
   * - the latch
     - ``search.evaluate_latch``
     - 409
   * - switching points of the finalists
     - ``search.switching_group``
     - 120
   * - trim ladder
     - ``trim.combination_table``
     - 38
   * - ``st_nand2`` at every process's code
     - ``search.evaluate_nand2``
     - 516
   * - ``st_nand2`` at every code, for the report
     - ``trim.nand2_code_figures``
     - 48

.. list-table:: Functions that take the most time of their own
   :header-rows: 1

   * - Function
     - Time, s
     - What it does
   * - ``numpy.linalg.solve``
     - 324
     - the dense LU of every Newton step
   * - ``Circuit.settle_held``
     - 192
     - the pseudo-transient's own array work
   * - ``Circuit.jacobian``
     - 126
     - the slopes by finite differences, summed into the matrix
   * - ``fit.channel``, ``fit.inversion``, ``fit.terminals``
     - 169
     - the fitted current of every finger, four times a step
   * - ``Circuit.evaluate``
     - 63
     - the currents of every node, summed
   * - ``numpy.linalg.eigvalsh``, ``numpy.linalg.eig``
     - 28
     - the test for a growing mode after each settle

What the solver does to save time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every change below keeps the solver's arithmetic as it was, so that every
figure comes out the same in every bit.

* Each step sums the currents and slopes of all devices with one
  ``numpy.bincount``, in the order in which the solver summed them one
  device at a time before, and takes the slopes at the currents that the
  step before computed at the same voltages.
* The three model sets of a chain (the fitted models and each type
  weakened), the two stored values of the latch and the two directions of
  a transfer sweep run as one batch. A case's iterations and its linear
  algebra are its own. Only a case that is pushed off an unstable state
  waits for the rest of its batch and then has the batch's remaining
  iterations, so a larger batch could leave it fewer. No case of the search
  ran short that way, because the full run gave every figure the same in
  every bit, and ``tests/test_sizing_workers.py`` compares batches on a few
  candidates.
* After a settle, the solver skips the eigen-decomposition of every case
  whose Jacobian has a negative definite symmetric part, with a margin of
  1e-12 of its largest entry. No eigenvalue of such a matrix has a positive
  real part, so no such case is pushed off its state.
* Batches run on every core that ``os.sched_getaffinity`` reports, the
  largest first, and the ``st_nand2`` batches of all processes share one
  pool of workers.

Why the search cannot be much faster
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The committed picks can only be reproduced with the solver's committed
arithmetic, and that arithmetic is what takes the time.

The write driver's single shunt finger is modelled as the keeper's chain of
8 series fingers with 7 of them strapped over through 1 mS, because the
search gives both clocked gates the larger of their two counts in each
stack. The strapped nodes settle slowly. The latch figures of 752 of the 1,848
candidates and corners are failures because a hold or a write stopped at
the limit of 1,000 iterations. The pick at ss, N0 = N1 = 2 with P0 = P1 =
6 series, holds the latch at ss, 50 C because its hold of 1 there settles
at iteration 994. Its neighbour with 7 series holds one ss corner too but
is less well centred, and wins when the pick with 6 loses that corner.

A solver of the same algorithm that eliminates each stack's inner nodes
along its chain, in place of the dense LU, was run outside the repository
during this change. On 6 cores it ran the whole search in 215 s against
393 s for the committed solver. It gave every switching point and strength
ratio within 1e-11 of the committed solver, and every chain level too but
two of chains that fail at fs, 50 C, which moved by up to 0.04 VDD. But it
settled that hold at iteration 1,016, so the pick at ss moved to 7 series
and codes 2 and 3 of the ladder moved with it. No other limit gives the
committed verdicts: 5 latch verdicts differed at 1,000 iterations and 15
at 1,030. With exact slopes and exact shorts in place of the 1 mS straps,
the latch cases of the one topology compared all settled, and the whole
search picked P2 of 8 series, whose picks work at all five processes
against three now.

So the committed tables need the dense LU of each topology's own network,
in the committed node order and order of summation, and the dense LU of a
larger network padded to hold every topology does not give the same bits.
The LU alone takes 324 s of the 1,188 s of the profile above, so a search
that did nothing else would run at most 3.7 times as fast as this one, and
about 7 times as fast as commit a7e0fdd. This change reaches about twice
the speed of commit a7e0fdd on 2 cores. ``make codes`` alone takes about
90 s on 2 cores for the same kind of reason (``doc/trim.rst``, Running the
sweeps). Replacing the strapped model of the write driver's shunt, or the
solver, is a change of design: it moves the pick at ss and two codes of the
ladder, and with them the drawn cells.

The search stops a case early only where a result can no longer count.
A case of the ``st_nand2`` chain stops at the first stage whose levels
leave the band, and a ``st_nand2`` count that does not hold with the fitted
models at every corner of a process is not solved again with the weakened
models there. A chain or latch level that fails at one corner still enters
the pick at a process where no count holds, so those are solved at every
corner.
