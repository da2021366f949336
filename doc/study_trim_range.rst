Trim range study of the ST NOT
==============================

This page answers a review case about the trim range of the ST NOT with the
shortest simulation that decides it. You find the deck and its runner in
``studies/trim_range/``.

The review case
---------------

The case claims that ``trim_rise`` binds at fs, so some trim code must switch
at or below 0.6 VDD there. It takes the pfet-to-nfet current ratio at fs as
about 2,360 with body bias, and gives the nfet 150 mV of drive and the pfet
100 mV at the trip point. From this it concludes that the nfets must be about
1,500 times as wide as the pfets. With the smallest pfet at 0.42 um, N0 and N1
would then need about 600 um each, and one inverter would carry over 400 um2
of nfet gate area. The case was argued without a simulation.

The gate and the sweeps
-----------------------

The gate is the ST NOT of *Design of SRAM for Sub-100mV Operation Using
22 nm FD-SOI*, Section 2.4.1. N0 runs from VSS to the
middle node XN and N1 from XN to the output Y, both gated by the input A. The
feedback nfet N2 runs from XN to VDD and is gated by Y. The pull-up mirrors it
with P0 from VDD to XP, P1 from XP to Y and the feedback pfet P2 from XP to
VSS. Every device is a unit finger of ``sky130_fd_pr__nfet_01v8_lvt`` or
``sky130_fd_pr__pfet_01v8_lvt`` with W = 0.42 um and L = 0.35 um, and every
body, nfet and pfet, is tied to VDD. VDD is 0.25 V.

N0 and N1 always get the same number of parallel fingers, and P0 and P1 the
same number of series fingers. N2 and P2 get 1 or 2 parallel fingers each.

The deck sweeps A from 0 to VDD and, as a separate sweep, from VDD to 0, in
1 mV steps. The rising switching point is where Y falls through VDD/2 in the
up sweep, and the falling switching point is where Y rises through VDD/2 in
the down sweep. Both are given as shares of VDD. A set of counts passes when
both points lie inside 0.4 to 0.6 VDD.

The runner searches 16 nfet counts (1 to 16), 8 pfet counts (1 to 8) and the
four feedback pairs, 512 sets per corner. It tries them in order of fewest
fingers in total, then fewest nfet fingers, and stops a corner at the first
set that passes. It then reruns each fs result with 16 nfet fingers in N0 and
N1, to show how much the nfets move the points there.

The deck also prints the output levels at the ends of the up sweep and the
steepest slope of Y in that sweep, called the peak gain. A jump of Y within
one 1 mV step shows up as a large peak gain.

Running it
----------

Run the study from the repository's root with the standard library only:

.. code-block:: sh

   python3 studies/trim_range/run.py

It runs its decks on the project's shared ngspice runner,
``wimcells/ngspice.py``, with 2 workers. Each worker runs one ngspice at a
time on one thread and keeps its deck and log in its own folder under
``build/studies/trim_range/``. The search takes 6 counts per corner in each
round whatever the worker count, so the number of runs does not depend on it.
An ngspice run that exits with an error, a sweep that passes the runner's
point limit or a figure that ngspice does not print stops the study. A sweep in which Y
never crosses VDD/2 prints ``none`` and fails its set.

The figures below come from a run on 2026-12-23 on head ``da7c191`` with the
study moved onto the shared runner. It took 56 ngspice runs and 125 s on 2
workers, on a machine that other jobs shared. A run on 2026-12-22 with 6
workers of the study's own pool took 56 runs and 54 s and printed the same
figures.

Two settings matter for these sweeps.

- The deck lowers ``gmin`` and ``abstol`` to 1e-16, below the off-currents of
  the fingers. The defaults of 1 pS and 1 pA are close to those currents and
  moved the falling point at sf, 0 C in a trial run.
- The runner starts ngspice without ``set ngbehavior=hsa``. With the ``hs``
  mode on, ngspice 45 picked a branch at each sweep point on its own, so the
  two sweeps gave the same curve and lost the hysteresis.

Results
-------

The smallest passing counts per corner are these. Levels, switching points and
gain come from the run. Areas are W times L times the number of fingers.

.. list-table::
   :header-rows: 1

   * - Corner
     - N0, N1 (parallel)
     - N2
     - P0, P1 (series)
     - P2
     - Rising point (VDD)
     - Falling point (VDD)
     - High level (VDD)
     - Low level (VDD)
     - Peak gain
     - nfet gate area (um2)
     - Total gate area (um2)
   * - fs, 25 C
     - 1
     - 1
     - 3
     - 2
     - 0.546
     - 0.546
     - 0.808
     - 0.046
     - 1.25
     - 0.441
     - 1.617
   * - fs, 50 C
     - 1
     - 1
     - 2
     - 2
     - 0.598
     - 0.598
     - 0.784
     - 0.045
     - 1.70
     - 0.441
     - 1.323
   * - sf, 0 C
     - 1
     - 1
     - 1
     - 1
     - 0.450
     - 0.403
     - 1.000
     - 0.006
     - 86.31
     - 0.441
     - 0.882
   * - tt, 25 C
     - 1
     - 1
     - 3
     - 2
     - 0.597
     - 0.562
     - 0.981
     - 0.008
     - 70.33
     - 0.441
     - 1.617

With 16 nfet fingers in N0 and N1 and the other counts unchanged, the fs
points hardly move.

.. list-table::
   :header-rows: 1

   * - Corner
     - N0, N1 (parallel)
     - N2
     - P0, P1 (series)
     - P2
     - Rising point (VDD)
     - Falling point (VDD)
     - Low level (VDD)
     - Peak gain
   * - fs, 25 C
     - 16
     - 1
     - 3
     - 2
     - 0.545
     - 0.545
     - 0.034
     - 2.01
   * - fs, 50 C
     - 16
     - 1
     - 2
     - 2
     - 0.588
     - 0.588
     - 0.011
     - 3.47

Conclusion
----------

The review case does not hold. At fs, 25 C one nfet finger in each of N0 and
N1, as wide as one pfet finger, puts both switching points at 0.546 VDD with
P0 and P1 three fingers long and P2 two fingers wide. The pull-down is then 3
times the pull-up in W/L, against the 1,500 times in width that the case
claims, and the gate has 0.441 um2 of nfet gate area against over 400 um2. At
fs, 50 C the same holds with P0 and P1 two fingers long, at 0.598 VDD.

The case goes wrong because at fs the nfets do not set the switching point.
Sixteen times the nfet width moves it by 0.001 VDD at 25 C and 0.010 VDD at
50 C. The likely reason is that the point is set inside the pull-up network,
where the stack of P0 and P1 works against the off-current of the feedback
pfet P2, which at fs is a large part of the stack's on-current. The same
contest holds the high level near 0.8 VDD.

Limits of this study
--------------------

The study answers only the switching window, and you should not read it as a
sizing.

- At fs the peak gain is 1.25 at 25 C and 1.70 at 50 C, so the gate barely
  amplifies there. Before you rely on such counts, check the levels through a
  chain of gates with the ``not`` bench.
- It runs four corners, not the eleven of the specification, and the
  schematic only, with no spare fingers, junction areas or extracted wiring.
- Its pass rule leaves out leakage, the 25 % and 75 % output level limits
  and the use of one code across corners.
