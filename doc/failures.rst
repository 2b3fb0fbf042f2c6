=======================
maid design failures
=======================

1. Testbench and tool failures
==============================

Each note gives what failed, its cause and the fix.

1.1 Transient stops at the enable edge
--------------------------------------

The first whole-circuit runs stopped with "timestep too small" exactly at
the enable edge, and again at the stop time once the enable source was made
constant. The start-up noise source (trrandom) had a 10 ps step, so its
breakpoints fell on the breakpoints of the other sources within rounding,
and the step control collapsed. The noise step is now 9.97 ps, and the
runs go through.

1.2 Stale and missing figures from meas
---------------------------------------

A meas result is printed by ngspice with its from and to times on the same
line, which the bench's figure reader did not take as a figure, so the
supply current of the first locked run was reported missing. Every figure
that a command bench reads is now printed by its own echo line.

1.3 Code 15 never kept on the planned tuning curve
--------------------------------------------------

On a tuning curve with the planned steps, the bottom two codes are only two
counts apart. A target just above the count of code 15 is judged nearer to
code 14 or flagged out of range, depending on the start phase of the
divided clock, so the logic bench reached only 15 codes. This is the
search working as specified. The logic bench now adds a second frequency
table with 3 % steps, on which every code is the clear nearest of some
target.
