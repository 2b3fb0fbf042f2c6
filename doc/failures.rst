=======================
maid design failures
=======================

1. Testbench and tool failures
==============================

Each note gives what failed, its cause and the fix. The runs named are the
development runs of 2026-12-23 (signoff sim of the bench concerned) and the
first full sign-off run of that day on the first cut.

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

1.4 Lock-range deck never set its input frequency
-------------------------------------------------

The lock-range, wide lock-range and matching decks stopped with "alterparam
fin=: Wrong format". The control block chose its side with a string
comparison (if $side eq lo) that was never true, and wrote lock_$side.txt,
which ngspice reads as a variable named side.txt. The locked runs are now
written out one after the other under numeric conditions on the span, and
the files carry no extension.

1.5 Tuning sweep glitch at code 8, ss_cold
------------------------------------------

At ss_cold the sweep read code 8 above code 7, so the tuning bench stopped
on a curve that was not monotonic, and the model's edges at code 8 were
placed from a wrong frequency. On the step from code 7 to code 8 the three
low bits switched off at once while the bank's largest switch, about
0.6 pF of gate behind a buf_2 cell, took several nanoseconds to turn on, so
the tank ran near 2.55 GHz for 5 ns inside the measuring window. The
enable and code lines now come through buf_8 cells.

2. Circuit failures
===================

The figures below come from development runs of 2026-12-23: the block
benches in benches/blocks (maid_lc_tb, maid_lc_range, maid_injbuf_tb,
maid_outbuf_tb, maid_tspc16_tb) and working copies of the lockrange deck
run through signoff sim, each at the corner that the note names. None of
them comes from the sign-off run.

2.1 Weak tail injection
-----------------------

The first core mirrored its whole 3 mA tail from iref with 30 degenerated
units of W=2.5 L=0.5 and AC-coupled iinj onto all of them. iinj then saw
about 0.3 pF, and the injection buffer reached only 0.08 to 0.10 V peak at
the tail gate against a budget of 0.25 V. At code 8 the lock range was
-3.5 % to +2.0 % at ss_hot and ff_hot, so lock 2.5 % either side failed.
The tail is now split. 15 degenerated units carry no injection, and 13
fingers of W=1.5 L=0.25, each mirrored from its own 100 uA copy, take iinj
through 1 pF, about 40 fF of gate. The tail gate now reaches 0.25 V at
5 GHz and ss_hot. The attempts that led there are listed below.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Figure
     - Why it was dropped
   * - fingers W=1 L=0.15, first buffer
     - tail gate 0.207 V, phase 151 degrees
     - phase outside 180 +/- 20 degrees
   * - 15 fingers at L=0.15, buffer of 21 units with 500 ohm loads
     - tail gate 0.306 V, mixer gate 0.297 V, locked at 3.5 % at ss_hot
     - buffer over its current budget, 11.3 mW at tt, locked tail 3.64 mA
       at ff_cold
   * - 15 fingers at L=0.25, 3.0 mA tail, buffer of 17 units with 600 ohm
     - tail gate 0.235 V at ss_hot
     - locked tail 3.43 mA at ff_cold
   * - 700 ohm and 500 ohm buffer loads with 1 pF coupling
     - mixer gate 0.279 and 0.274 V
     - worse than 600 ohm

2.2 Mixer gate above the body limit
-----------------------------------

With its gate biased at vdd the mixer's gate swung vinj above vdd, about
2.33 V against its body at ff_cold. The gate and its replica now sit at
0.8 vdd from a res_high_po divider, and the worst gate-to-body voltage is
1.93 V.

2.3 Output stage dead at ss_cold with standard devices
------------------------------------------------------

The first output stage, built from standard-threshold devices, did not
toggle at ss_cold even with 1 V of drive at 2.67 GHz, because its n and p
thresholds add to about 1.70 V there against a 1.62 V supply. The
amplifier and the first two inverters now use lvt devices.

2.4 Rectified tail current
--------------------------

The first tail, a plain 1:30 mirror, rose to 3.34 mA mean with 0.27 V peak
on its gate, over the 3.3 mA limit. Source degeneration of about 830 ohm
(gm R near 0.35) brought it to 3.17 mA at 0.31 V peak.

2.5 Injection buffer starved at its enable edges
------------------------------------------------

With both steering switches briefly off at an inj_en edge, the buffer's
tail starved and its outputs jumped by up to 0.34 V for one period. The
enable drivers now rise fast and fall slowly, so the switches overlap.
