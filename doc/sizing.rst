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
printed point of the 176 of commit e68d0f5's 8 codes moved, by one step.

The tolerance of 1e-4 lies far from both of the figures that bound it. The
last two checks below ran on the solver and the tables of commit e68d0f5,
before the settling solver.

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
* The fit of the commit before e68d0f5 differs from the present one by
  up to 3.6e-3 in ``i_zero`` and 4.1e-3 in ``lambda``, and its currents by
  up to 5.5e-3 (nfet at ``fs``, 50 C). Both gave the same counts, codes and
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
runs them, and at 8. The commit before e68d0f5 reproduced its committed
``fit.toml`` on the default kernel in every digit.

The fit is the step that differs. With scipy's default tolerances (1e-8)
and a finite-difference Jacobian, ``least_squares`` stopped short of the
minimum in the flat valley of ``i_zero`` and ``vth``, at a gradient norm of
5e-2 for the nfet at ``fs``, 50 C, and a different rounding in the kernel's linear algebra stopped it at
another point of the valley. Tolerances of 1e-10 to 1e-14 alone did not
help, because the finite differences limited the gradient. The fit now
passes the exact Jacobian of its residual and stops at tolerances of 1e-12.
The search's batched DC solver also runs numpy's linear algebra. The solver
of commit e68d0f5, run on the fit of ``make sizing-full`` with the Katmai
and the Sandybridge kernel, wrote ``fingers.toml``, ``trim.toml`` and ``report.txt`` equal in every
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
branch ends, as a DC sweep in ngspice does. No case is started again from
another guess, because a latch during a write can have two roots, and only
the one that the old state leads to is the write's result (R21 of Design
review). Each step is a damped Newton step with the exact derivatives of the
fitted equation at the step's own voltages.

A state counts as settled only when its matrix has no growing mode. A case
that settles on an unstable state is pushed 0.004 VDD along its growing
mode, with its inertia raised above the mode's growth rate so that the next
steps follow the mode away, and is tested again after it settles. A case
that still grows after 8 pushes, that has not settled after 1,000 steps in
all, or that has a free node with no conductance to anything is a failure,
never a pass. ``make sizing`` prints how many cases did not settle, by
reason, and stops without writing a table if any did (R22). The committed
search has none.

A bypassed series finger is an exact short. Its two nodes become one node,
which keeps the name of a fixed node if the group holds one and else of a
named node (S, SB, XN, XP or an output), so a stack's inner node never
stands for a gate's node. A spare strapped in is a conducting finger as
before. The shorts replace straps of 1 mS, whose stiffness held many
latch cases of the search at the iteration limit.

A transfer curve is an input sweep of 101 points up from 0 with the output
started high, and back down from VDD. The rising switching point is where
the output crosses VDD/2 on the way up, and the falling point where it
crosses on the way down.

``tests/test_sizing_solver.py`` compares both middle nodes of a held gate
with a hand calculation from the fitted equation, solved with ``brentq``. It
shows that a factor of 2 in N0 and swapped N0 and N1 move the node by more
than 100 times the tolerance, as do swapped nfet and pfet models.

``tests/test_sizing_shorts.py`` holds the cases of the shorts and of
settling.

.. list-table:: Cases of the solver
   :header-rows: 1

   * - Case
     - Expected
   * - A pfet chain of 8 slots with 7 bypassed, against one finger by hand
     - equal within 1e-9
   * - The same chain with none bypassed, against 8 fingers drawn one by one
     - equal within 1e-9, and below a quarter of one finger's current
   * - ``st_not`` with 8 slots per pull-up stack, against the same counts
       drawn without slots
     - every node within 1e-9 V
   * - Exact slopes against central differences, and a shorted finger's
       slope against its conductance by hand
     - within 1e-5, and within 1e-12
   * - A case given one step, and a node hung on a gate alone
     - a failure, never a pass
   * - An inverter pair started at its unstable point
     - pushed off to a stored state
   * - A small search given 3 steps a case
     - ``require_settled`` stops the search
   * - The write of 1 at code 4 of the tables before this solver, at sf,
       50 C, against ngspice's write transient of the same schematic latch
     - S and SB within 0.02 VDD
   * - A held 1 at the code that fs carries at fs, 50 C, against
       ngspice's hold transient at 250 mV
     - S and SB within 0.02 VDD

Two cases are kept as listed misses. The strapped solver left S at 0.063
VDD after the write of 1 at code 4, sf, 50 C, and the search counted that
as a failing write. With exact shorts the same write ends at 0.986 VDD, and
ngspice's write transient of the same counts ends at 0.987 VDD, so the
failing root came from the straps, and no start state on it fails the
write. Both cases fail as written and stay as strict expected failures.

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

The committed search picks P2 = 8 series of 4, 6 and 8, and its picks work
at all 5 processes. An earlier run over a wider grid (N2 of 1 or 2, P2 of 2,
3, 4, 6 or 8), with the solver before the settling solver, picked N2 = 1 and
P2 = 4, and the grid was narrowed to keep ``make sizing`` inside the CI
budget. No run of the wider grid with the settling solver is recorded.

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

The ladder's grid is the search's with one more nfet count. N0 = N1 runs
over 1 as well as the search's counts (``trim.LADDER_EXTRA_PARALLEL``,
``trim.ladder_parallel()``), and P0 = P1 over 1 to 8 series fingers. The
ladder holds every process's drive counts as a code, and the grid's
strongest and weakest pull-up as well (``trim.ladder(..., ends=True)``),
because the solver's window can miss a corner that an extracted replica
reaches only there. It then adds combinations of the grid, one at a time,
while one puts a corner inside 0.4 to 0.6 VDD that no code covers yet.
Last, it splits every step of the strength ratio larger than 3 where the
grid has a combination inside it, because one code keeps both switching
points inside the window over about a factor of 3 (architecture, Trim and
calibration). Codes are numbered in falling pull-up strength, and the
cells are drawn at code 0, which has the fewest nfet fingers, because a
code can only strap spares in. The ladder has at most 16 codes.

``make sizing`` on the working tree of the commit that adds the settling
solver gives 11 codes. Code 0 is the grid's strongest pull-up, P0 = 1 and
N0 = 1, and code 10 its weakest, P0 = 8 and N0 = 16. Trim codes, The codes,
gives every code, and Trim codes, What the codes cannot cover, gives what
N0 = 1 gains at sf.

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

A run of the solver before the settling solver over N2 of 1 or 2 and P2 of
3 or 4 picked the same counts as over the grid above, which was narrowed to
keep ``make sizing`` inside the CI budget. ``st_nand2`` therefore keeps
P2 = 4, while ``st_not`` and the clocked gates now share P2 = 8.

Each count is solved at every process's code and corners, in a chain with
``st_not`` at the same code. At each stage both inputs of ``st_nand2`` sit
at the worst levels that either gate gave at the stage before, in all four
input combinations and in the six transitions that change its output. The
pick takes the count that holds with the margin (each device type weakened
2 times) at the most processes, then with the fitted models at the most,
then the largest worst margin, then the fewest fingers.

Chosen counts
-------------

These figures come from ``make sizing`` on the working tree of the commit
that adds the settling solver, as its ``report.txt`` gives them. The drawn
counts are in ``sizing/fingers.toml``.

.. list-table:: Drive counts of each process's search
   :header-rows: 1

   * - Process
     - Code
     - N0 = N1
     - P0 = P1
     - Margin
     - Latch corners
   * - tt
     - 7
     - 16
     - 4
     - 0.218
     - 3 of 3
   * - ss
     - 5
     - 8
     - 2
     - 0.230
     - 2 of 2
   * - ff
     - 8
     - 16
     - 5
     - 0.158
     - 2 of 2
   * - sf
     - 1
     - 2
     - 1
     - 0.246
     - 2 of 2
   * - fs
     - 9
     - 16
     - 7
     - 0.074
     - 2 of 2

The shared counts are N2 = 1 and P2 = 8 series, and the picks work at all 5
processes. ``st_nand2`` is drawn with N0A = N0B = 2, N1A = N1B = 1,
P0A = P0B = 6 and P1A = P1B = 8 active series fingers, and P2 = 4, and it
holds with the margin at all 5 processes. The solver puts the leakage per
bit at tt, 25 C at 1.12 nA at tt's code, against the limit of 5 nA.

The searched code of a process is not always the code that its dies carry.
The dies carry the code that ``wimcells.calibrate`` picks from the
extracted replicas at 25 C (``sizing/codes.toml``, from ``make codes`` on the
same tree, and Trim codes, The code of each process): tt 7, ss 5, ff 10,
sf 0 and fs 9.

* At tt, ss and fs the searched code is the carried code.
* At ff the search picks code 8 and the dies carry code 10, the weakest
  pull-up of the ladder.
* At sf the search picks code 1 (N0 = 2) and the dies carry code 0
  (N0 = 1), which lies outside the search's grid.

The solver's own calibration at tt, 25 C (``calibration_tt_25`` of
``sizing/trim.toml``) picks code 8, next to tt's searched and carried code
7, and the strict expected failure
``test_tt_search_code_is_the_calibration_pick`` lists that miss.

Results by code and corner
--------------------------

The table gives, for every code at every corner, whether the chain of
``st_not`` holds with the margin (c) and whether the latch holds (l), from
``report.txt`` of the run above. Codes 0 and 2 have one nfet finger in N0
and N1, outside the search's grid, so the search solves no chain or latch
for them. sf carries code 0, so at sf the benches alone judge the carried
code's chain and latch.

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
     - not solved
     - not solved
     - not solved
     - not solved
     - not solved
     - not solved
     - not solved
     - not solved
     - not solved
     - not solved
     - not solved
   * - 1
     - c l
     - c l
     - c l
     - c l
     - c l
     - c l
     - none
     - c l
     - c l
     - none
     - none
   * - 2
     - not solved
     - not solved
     - not solved
     - not solved
     - not solved
     - not solved
     - not solved
     - not solved
     - not solved
     - not solved
     - not solved
   * - 3
     - c l
     - c l
     - c l
     - c l
     - c l
     - c l
     - c l
     - c l
     - c l
     - none
     - none
   * - 4
     - c l
     - c l
     - c l
     - c l
     - c l
     - c l
     - c l
     - c l
     - c l
     - none
     - none
   * - 5
     - c l
     - c l
     - c l
     - c l
     - c l
     - c l
     - c l
     - c l
     - c l
     - none
     - none
   * - 6
     - c l
     - c l
     - c l
     - c l
     - c l
     - c l
     - c l
     - c
     - c l
     - c
     - none
   * - 7
     - c l
     - c l
     - c l
     - c l
     - c l
     - c l
     - c l
     - c
     - c l
     - c
     - c
   * - 8
     - c l
     - c l
     - c l
     - c l
     - c l
     - c l
     - c l
     - c
     - c l
     - c l
     - c
   * - 9
     - c l
     - c l
     - c l
     - c l
     - c l
     - c l
     - c l
     - c
     - c
     - c l
     - c l
   * - 10
     - c l
     - c l
     - c l
     - c l
     - c l
     - c l
     - c l
     - c
     - c
     - c l
     - c l

The committed search left no case unsettled, so every missing mark is a
settled failure. The table before the settling solver held many latch
failures at 0 C and at sf that were cases stopped at the iteration limit,
and a write of 1 at its code 4, sf, 50 C that left S at 0.063 VDD. That write
now succeeds, at 0.986 VDD in the solver and 0.987 VDD in ngspice's write
transient of the same schematic latch, so the failure came from the 1 mS
straps (The middle node and the transfer curve). The latch study decides
the latch cases with the kit's models (Latch study), and the benches
decide the cells.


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
  P0, drawn with 6 series fingers, keeps 1 at codes 0 to 3 and 5, where
  ``st_not``'s keeps 1, 2 or 3 of 8.
* A code straps spares into every pull-down drive group (N0 and N1; NC of
  the keeper, NC1 and NC2 of the write driver; N0A, N0B, N1A and N1B of
  ``st_nand2``) in the share that it straps into ``st_not``'s N0, rounded
  up. With ``st_not``'s 1 finger and 15 strapped, a group of 2 gets 30.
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
continuation. Each step solves the Jacobian of the case's whole network
with numpy's LU decomposition.

``make sizing`` on the working tree of the commit that adds the settling
solver took 241 s, and 24 minutes of CPU time, with 7 workers on a machine
of 8 cores. That is about 12 minutes on 2 cores, six times the 120 s that
the search was meant to take there (CI budget gives the step's time in the
2-core CI run).

A profile of one latch batch of the search, the 7 clocked variants with
P0 of 4 series fingers at all 11 corners, took 7.8 s on one core
(``cProfile`` of ``search.evaluate_latch`` in one process). The LU solves
took 32 % of it, assembling the exact slopes 30 %, the settle loop's own
numpy work 17 % and the fitted equation's currents 13 %. The batch took 272
steps. A step still solves the whole network, with a merged node's row and
column left as a decoupled -1, so the exact shorts save no LU time yet.
Dropping the nodes that every case of a batch merges away from the LU, and
stopping cases of a chain that has already failed, are the next levers;
neither is built.

The step times and the profile below come from the solver before the
settling solver, which strapped bypassed fingers over through 1 mS and
took its slopes by finite differences. Its search picked P2 = 4.

.. list-table:: Wall time of the search's steps on 2 cores, in seconds, before the settling solver
   :header-rows: 1

   * - Step
     - Commit a7e0fdd
     - Commit 95012cb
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
moments at which it printed each step. A run of the solver of commit
95012cb on 2 other cores of the machine shared its first 10 minutes. The
column of commit 95012cb is the same search on its working tree with
``taskset -c 0,1`` and nothing else running, called step by step from a
script outside the repository. Both runs gave the same figures in every
bit, for every candidate, combination and code.

The whole of ``make sizing`` took 595 s on 2 cores in the CI run of commit
95012cb (CI budget), against 1004 s in that of commit a7e0fdd.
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
the working tree of commit 95012cb, while a test run used 4 other cores. The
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

None of the changes below moved a figure in any bit when commit 95012cb
made them.

* Each step sums the currents and slopes of all devices with one
  ``numpy.bincount``, in the order in which the solver summed them one
  device at a time before.
* The three model sets of a chain (the fitted models and each type
  weakened), the two stored values of the latch and the two directions of
  a transfer sweep run as one batch. A case's iterations and its linear
  algebra are its own. Only a case that is pushed off an unstable state
  waits for the rest of its batch and then has the batch's remaining
  iterations, so a larger batch could leave it fewer. No case of the
  committed search ran short that way, because none was left unsettled, and
  ``tests/test_sizing_workers.py`` compares batches on a few candidates.
* After a settle, the solver skips the eigen-decomposition of every case
  whose Jacobian has a negative definite symmetric part, with a margin of
  1e-12 of its largest entry. No eigenvalue of such a matrix has a positive
  real part, so no such case is pushed off its state.
* Batches run on every core that ``os.sched_getaffinity`` reports, the
  largest first, and the ``st_nand2`` batches of all processes share one
  pool of workers.

Why the search cannot be much faster
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The committed picks come from the solver's committed arithmetic, the dense
LU of each topology's own network in its node order and order of summation,
and that arithmetic is what takes the time. The LU alone took 324 s of the
1,188 s of the profile above, so a search that did nothing else would have
run at most 3.7 times as fast as the solver of commit 95012cb, and about 7
times as fast as commit a7e0fdd.

The write driver's single shunt finger is modelled as the keeper's chain of
8 series fingers with 7 of them bypassed, because the search gives both
clocked gates the larger of their two counts in each stack. Before the
settling solver, the bypassed fingers were straps of 1 mS, and the strapped
nodes settled slowly. The latch figures of 752 of the 1,848 candidates and
corners were then failures because a hold or a write stopped at the limit
of 1,000 iterations, and the pick at ss (N0 = N1 = 2 with P0 = P1 = 6
series) held the latch at ss, 50 C through a hold of 1 that settled at
iteration 994.

A solver of the same algorithm that eliminated each stack's inner nodes
along its chain, in place of the dense LU, was run outside the repository
on that strapped model. On 6 cores it ran the whole search in 215 s against
393 s for the solver of commit 95012cb, and gave every switching point and
strength ratio within 1e-11 of it. But it settled that hold at iteration
1,016, which moved the pick at ss to 7 series and codes 2 and 3 of that
ladder with it. With exact shorts and exact slopes the committed search
leaves no case unsettled (The middle node and the transfer curve), so its
picks no longer rest on the iteration at which a case stops.

``make codes`` has a limit of its own, which Trim codes, Running the
sweeps, explains.

The search stops a case early only where a result can no longer count.
A case of the ``st_nand2`` chain stops at the first stage whose levels
leave the band, and a ``st_nand2`` count that does not hold with the fitted
models at every corner of a process is not solved again with the weakened
models there. A chain or latch level that fails at one corner still enters
the pick at a process where no count holds, so those are solved at every
corner.
