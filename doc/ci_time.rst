=====================
maid CI time
=====================

1. Cost of a locked run
=======================

Nearly all of CI's time is spent in whole-circuit transient runs, and most
of those are locked runs of the channels and model benches. The cost of one
run is the number of time steps times the cost of a step, and the cost of a
step grows with the number of MOS in the deck.

Before the changes below, a locked run at tt held 161 MOS of the IP and 158
of the bench's kit cells (five buf_8, two buf_2, inv_4 and dfrtp_1), and it
took 40,160 time steps in 80 ns. The start-up noise source was the cause of
the small steps. Each of its 9.97 ps steps is a breakpoint, after which
ngspice restarts at a tenth of the step, so the steps averaged 2 ps against
a 4 ps maximum.

2. Levers
=========

Each lever was measured on one whole-circuit locked run (channels bench
deck, code 7, 4.8 GHz, corner tt, 2026-12-23, on the schematic), with every
lever before it already applied. CPU is user and system time of the ngspice
process. The deltas are those of the same run.

.. list-table::
   :header-rows: 1

   * - Lever
     - CPU before (s)
     - CPU after (s)
     - Steps after
     - Lock index
     - Duty delta (points)
     - Power delta
   * - Static lines through the kit driver's output resistance
     - 222.5
     - 131.8
     - 40,160
     - 0.0032 to 0.0026
     - -0.000
     - 0.00 %
   * - Injection at 2 ns, stop at 40 ns
     - 131.8
     - 68.2
     - 20,113
     - 0.0026 to 0.0106
     - -0.001
     - -0.15 %
   * - No start-up noise and no .noise in locked runs
     - 68.2
     - 30.6
     - 10,030
     - 0.0106 to 0.0131
     - -0.009
     - 0.00 %
   * - dfrtp_1 load as its pin capacitance, tail current through the centre-tap source
     - 30.6
     - 28.6
     - 10,030
     - 0.0131 to 0.0131
     - 0.000
     - 0.00 %
   * - Maximum step 8 ps (not taken)
     - 28.6
     - 16.6
     - 5,025
     - 0.0131 to 0.0151
     - -0.042
     - -0.01 %

The output resistances are small-signal values measured in ngspice at tt
with 10 uA drawn from the output at either rail: 522 ohm pulling up and 176
ohm pulling down for buf_8, 2,110 and 708 ohm for buf_2. A static line
takes the value of its level. A line that switches during a run (en,
inj_en in locked runs, the code lines of the sweep) keeps its source's
edge behind the resistance of the level it switches to, and the sweep's
code lines take the pull-up value.

Locked runs now start from the injection itself. Injection is enabled at
2 ns, as soon as the enable edge at 0.5 ns has biased the core, and the
run stops at 40 ns, so the 50 measured periods (about 21 ns) start about
17 ns after injection. At tt the lock index of the typical run first falls
below 1 for a window ending at 30.3 ns. The free-running runs of the sweep
and of the lock-range decks start from a 100 uA, 100 ps differential
current kick at the enable edge in place of noise. The lock-range decks
(lockrange, lockwide, matching) stop their locked runs at 40 ns too, and
their post script must check the same stop time. The start-up bench keeps
its noise, sized by .noise, because its figure is the start-up time from
noise, but stops at 70 ns and measures the free-running frequency from
45 ns. A start-up at the 50 ns limit (enable edge at 5 ns) still leaves
15 ns of div16 edges to judge.

The first full run with these levers showed that 40 ns is too short at
the slow corners (CI run of 2026-12-23 at commit 8ce4bef, schematic). At
ss_hot the channels run at target 184 on frequency read a lock index of
0.998, against 0.0034 with the 80 ns runs of the first cut, and at code 15
the model bench's fitting run 2.4 % above the free-running frequency gave
only 41 output edges, so the bench stopped. The whole-circuit locked runs
of the command benches (channels, model, stress) now last 56 ns and
measure from 36 ns. The lock-range decks keep 40 ns, where the worst index
was 0.102 (ss_hot).

A maximum step of 8 ps would halve the cost again, but it moves the
free-running frequency at code 7 from 2.39433 to 2.39097 GHz (-0.14 %, a
40 ns run from the kick, tt, 2026-12-23, on the schematic), which is more
than the 0.1 % allowed, so every run keeps its 4 ps (5 ps in the sweep).

3. Figures before and after
===========================

The channels bench's locked runs were compared before and after all the
levers (channels bench, corner tt, 2026-12-23, on the schematic). The runs
before are those of signoff sim of the channels bench, whose review probe
failed at the typical run after its waveforms were written, and whose
runs at target 200 with offsets 1.0 and 1.005 had not finished. The runs
after were made by the channels bench's own code on the same netlist with
the same codes (10, 7 and 4 for targets 184, 192 and 200). Every verdict is
locked before and after.

.. list-table::
   :header-rows: 1

   * - Run (target, offset)
     - Lock index before
     - Lock index after
     - Duty before (%)
     - Duty after (%)
     - Power before (mW)
     - Power after (mW)
   * - 184, 0.995
     - 0.0024
     - 0.0188
     - 50.237
     - 50.226
     - 10.812
     - 10.799
   * - 184, 1.000
     - 0.0027
     - 0.0204
     - 50.228
     - 50.217
     - 10.802
     - 10.787
   * - 184, 1.005
     - 0.0032
     - 0.0213
     - 50.217
     - 50.205
     - 10.800
     - 10.792
   * - 192, 0.995
     - 0.0004
     - 0.0142
     - 50.181
     - 50.175
     - 10.795
     - 10.779
   * - 192, 1.000
     - 0.0030
     - 0.0131
     - 50.173
     - 50.164
     - 10.785
     - 10.769
   * - 192, 1.005
     - 0.0020
     - 0.0129
     - 50.162
     - 50.152
     - 10.786
     - 10.776
   * - 200, 0.995
     - 0.0021
     - 0.0092
     - 50.121
     - 50.114
     - 10.870
     - 10.855
   * - 200, 1.000
     - not run
     - 0.0094
     - not run
     - 50.112
     - not run
     - 10.846
   * - 200, 1.005
     - not run
     - 0.0099
     - not run
     - 50.093
     - not run
     - 10.855

The duty cycle moves by at most 0.012 points and the power by at most
0.15 %. The lock index rises from about 0.003 to at most 0.021, because the
measured periods now lie closer to the lock's acquisition, and stays far
below 1. The mean locked tail current, read through the centre-tap source,
is 3.38 to 3.40 mA.

The sweep's 16 free-running frequencies move by at most 0.045 % (code 6,
2.42959 to 2.43069 GHz), and its largest step from 1.941 % to 1.891 %
(channels bench sweep, corner tt, 2026-12-23, on the schematic). The sweep
took 125 s of CPU after the changes, against 100,513 time steps of 2 ps
before.

The tail current through the centre-tap source agrees with the sum of the
pair's two drain currents within 0.01 % (3.38445 and 3.38455 mA, typical
channels run, corner tt, 2026-12-23, on the schematic).

4. Cost of each bench
=====================

The table below gives the CPU time (user and system) of signoff sim of each
bench at tt after the changes (corner tt, 2026-12-23, on the schematic).
The matching bench was run on its nominal sample alone (--samples 0), and
its row holds 20 samples. The lock-range benches ran their decks in full,
but their post script still checked the old 80 ns stop and failed, so
their figures were taken from the same waveforms with a 40 ns stop. The
projection scales each bench's share of the 316 CPU-minutes of the first
sign-off run by its measured ratio of after to before. The cost before is
the measured locked run (222.5 s), and for the sweep and the free-running
and start-up runs it is their steps before (100,513 in the sweep, and 2 ps
steps, which the noise breakpoints set, in the others) times the same
5.5 ms a step.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU at tt (s)
     - Runs in CI
     - Ratio to before
     - Projected CI (CPU-min)
     - Share
   * - model
     - 444
     - 5 corners
     - 0.12
     - 16.0
     - 30 %
   * - channels
     - 343
     - 5 corners
     - 0.13
     - 12.7
     - 23 %
   * - matching
     - 67 a sample
     - tt, 20 samples
     - 0.19
     - 7.6
     - 14 %
   * - startup
     - 161
     - 5 corners
     - 0.29
     - 3.7
     - 7 %
   * - tuning
     - 107
     - 5 corners
     - 0.19
     - 2.4
     - 4 %
   * - lockrange
     - 101
     - 5 corners
     - 0.17
     - 2.2
     - 4 %
   * - outbuf, lockwide, rtl, flow, tests
     - 95 (outbuf), 76 (lockwide)
     - as before
     - 1 (taken unchanged)
     - 9.5
     - 18 %

The projected total is 54 CPU-minutes on the schematic, against 316. On
this machine the same benches add up to about 128 CPU-minutes, because its
locked run took 222.5 s where the first sign-off run's took about 100 s
(its model and channels benches' CPU divided by their runs).
The cost of a step grows with the number of MOS. A locked run now holds
169 (161 of the IP, 66 of them in the core, and the inv_4 load), so an
extracted core of 300 to 400 devices makes every transistor run 2.4 to 3
times dearer, and CI 116 to 143 CPU-minutes, inside the 180 CPU-minute
budget. The longest single job is then the model bench at one corner,
about 5 minutes of wall time with its two workers.

5. The extracted core
=====================

Magic writes one device per drawn finger, so the extracted maid_core holds
384 MOS (228 of them in the pair and its dummies) against 62 in the
schematic. With one device per finger, the start-up bench took 14.2
CPU-minutes at tt against 3.1 on the schematic (startup, tt, 2026-12-23).
layout/merge_fingers.py writes the fingers that share model, size and nets
as one instance with M and the kit's mult, which leaves 37 instances and
every parasitic capacitor. On that netlist the same bench took 3.1
CPU-minutes, with its frequencies 0.2 % from the unmerged run (2.4011
against 2.4069 GHz at code 0), and the lock-range bench took 85 s of CPU at
tt (lockrange, tt, 2026-12-23, extracted core). Both configurations
simulate the merged netlist that make core writes.

6. Stress review
================

The terminal-difference review walks every MOS and inner net of the core,
which an extracted netlist renumbers, so it is a bench of its own (stress)
that runs on the schematic only, at ff_cold and ff_hot. It calibrates for
target 192, runs one locked run at 4.8 GHz and prints stress_v (the worst
gate-source, gate-drain or drain-source difference), stress_at (the device)
and junction_v (the worst junction reverse bias). Since the inner rails
closed the limit (doc/failures.rst 3.14), its own configuration,
signoff/maid_stress.toml, gives maid_core no layout and judges stress_v in
the row terminal_stress (at most 1.98 V), and make check runs it in CI
with its planted fault, bank_feed_on_supply.

The table below gives its figures (signoff/maid_stress.toml in the CI
run at commit 917451b, 2026-12-24, on the schematic; its spec check took
76 s of wall time with the two corners side by side, and its fault 76 s
more). The worst difference is taken over the whole run, start from the
injection included. Before the inner rails the same review gave 2.056 V
at ff_cold and 2.041 V at ff_hot on the output stage's xmno (stress bench,
2026-12-23).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - stress_v (V)
     - stress_at
     - junction_v (V)
   * - ff_cold
     - 15
     - 1.980
     - xdut.xcore.xlc.xmenr
     - 2.340
   * - ff_hot
     - 14
     - 1.980
     - xdut.xcore.xlc.xmenr
     - 2.218

xmenr and xmeni, the core's always-on enable replicas, have their gates
tied to vdd and their sources at ground, so they hold 1.98 V at DC; every
other device stays at or below 1.961 V (the output stage at ff_cold).

7. CI with every row on the extracted core
==========================================

With every row of signoff/maid.toml on the extracted core, the model
bench's 24 runs a corner (four probes, twelve fitting runs, four code-8
runs and the sweep) and both bank faults built by make core, CI took
749 s of wall time and 82.9 CPU-minutes on 8 cores (.ci/run, clean clone,
commit e24a99f, 2026-12-23), against 1,486 s and 169.1 CPU-minutes at
commit b5cd8b0 with the rows on the schematic. The merged extraction
holds each tail array, injection array and bank switch as one instance
with M, where the schematic writes every unit as its own instance, so a
locked run costs less on the extraction than on the schematic. The spec
check of signoff/maid.toml took 560 s of wall time and its faults 136 s.

The model bench then grew its outward steps (up to four more runs a side)
and the injection buffer's tail rose to 2.2 mA. CI at commit 489ee44 took
904 s of wall time and 98.9 CPU-minutes on 8 cores (.ci/run, clean clone,
2026-12-23), with the spec check of signoff/maid.toml at 706 s of wall
time and its faults at 141 s, inside the 30 minutes and 180 CPU-minutes.

The inner rails added 37 MOS (the control-line buffers, the supply
monitor and the rails' own devices) to the 172 of the whole circuit. In
their first version they made a locked run about 14 % dearer (16.3
against 14.3 s of CPU for one locked run at tt, schematic). The first version, without the supply
monitor (commit f82c3d6), took 1,565 s and 142.0 CPU-minutes, partly
because two start-up runs at the fast corners spent 13 to 14 minutes
each after their operating points fell back to a transient (a cost not
seen again at the later commit), and it failed at ss_cold
(doc/failures.rst 3.14). CI at commit 917451b took 1,218 s of wall time
and 124.0 CPU-minutes (.ci/run, clean clone, 2026-12-24), with the spec
check of signoff/maid.toml at 843 s and its faults at 162 s, and the new
stress configuration at 76 s and 76 s, inside the 30 minutes and
180 CPU-minutes.

8. Levers of the second cut
===========================

The second cut works on the same whole-circuit runs as section 2, now on
the extracted core that make core writes. Each lever was measured on one
locked run (channels bench deck, target 192 on frequency, code 5,
4.8 GHz, corner tt, 2026-12-24, extracted core), with every lever above
it applied. CPU is user and system time of the ngspice process. The same
run repeated on this shared machine varied by up to 25 %, so every lever
was run twice, interleaved with the others, and the smaller figure is
given. The step counts do not vary.

.. list-table::
   :header-rows: 1

   * - Lever
     - CPU before (s)
     - CPU after (s)
     - Steps after
     - Lock index
     - Duty delta (points)
     - Power delta
   * - Maximum step 6 ps in locked runs
     - 15.9
     - 11.5
     - 9,363
     - 0.0014 to 0.0048
     - -0.016
     - -0.01 %
   * - Channel runs stop at 44 ns
     - 11.5
     - 9.8
     - 7,363
     - 0.0048 to 0.0055
     - +0.001
     - -0.17 %
   * - KLU in place of ngspice's default Sparse solver
     - 9.8
     - 8.2
     - 7,363
     - 0.0055 to 0.0055
     - 0.000
     - 0.00 %

The 6 ps step moves the free-running frequency at code 5 from 2.41190 to
2.41052 GHz (-0.057 %, a 40 ns run from the kick, tt, 2026-12-24,
extracted core), and 5 ps moves it to 2.41129 GHz (-0.026 %). The
locked runs of the channels and model benches and of the lock-range
decks (lockrange, lockwide, matching and the core's own lock range) take
6 ps. The stress review keeps 4 ps, because a coarser step samples below
the peaks that it reports. The sweep took 6 ps later (section 9). The power delta of
the shorter channel runs comes from its average over the last 20 ns,
which now starts 22 ns after the injection. KLU gives the same sweep
frequencies within 1e-7 and the same lock index within 1e-8. It breaks
.noise, so the start-up deck keeps the default solver. The lock-range
decks set it again after every reset, which drops it.

Two levers work outside the locked runs. The lock-range decks measured the
free-running frequency of code 8 from 30 ns in a 50 ns run at 4 ps. They
now measure it from 18 ns in a 34 ns run at the sweep's 5 ps, because the
kick's start has settled within 0.01 % by 14 ns (channels bench sweep,
code 0, tt, 2026-12-24, extracted core). The
start-up noise takes steps of 39.97 ps in place of 9.97 ps, which leaves
its band at 12.5 GHz, over four times the tank's frequency, and its
density unchanged. Each noise step is a breakpoint, so the start-up run at
tt takes 22,798 time steps in place of 35,170 (startup, code 0, tt,
2026-12-24, extracted core).

The table below gives the CPU time (user and system) of signoff sim of
each bench at tt before and after the levers (2026-12-24, extracted core).
The matching bench was run on its nominal sample alone (--samples 0).
Each figure is one run, with the spread given above.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU before (s)
     - CPU after (s)
     - Verdicts
     - Largest frequency delta
     - Largest duty delta (points)
   * - model
     - 469.8
     - 299.2
     - same 27 runs, same verdicts
     - -0.052 % (code 8 high edge)
     - not judged
   * - channels
     - 190.5
     - 113.9
     - all locked
     - calibration codes unchanged
     - -0.015
   * - matching (a sample)
     - 27.9
     - 18.0
     - locked
     - -0.019 % (f_free)
     - -0.015
   * - startup (codes 0 and 15)
     - 84.1
     - 58.8
     - started
     - -0.005 % (f_free)
     - not judged
   * - lockrange
     - 34.7
     - 24.2
     - locked
     - -0.020 % (f_free)
     - -0.015
   * - tuning
     - 49.2
     - 45.3
     - unchanged
     - none at five digits
     - not judged

At tt the model bench ran the same 27 runs with the same verdicts. Its
fitted edges at code 8 moved from 4.31687 and 4.83283 GHz to 4.31552 and
4.83033 GHz, code8_inside read 0.0116 against 0.0094 and code8_outside
27.69 against 28.10. The start-up times moved from 2.617 and 2.942 ns to
2.615 and 2.968 ns (codes 0 and 15). At ss_hot the start-up bench took 56.9 s
of CPU against 85.3 s, its start-up times moved from 9.286 and 9.666 ns
to 9.292 and 9.139 ns, and its free-running frequencies by at most
0.004 % (startup, ss_hot, 2026-12-24, extracted core).

The levers that shorten runs were checked at ss_hot. The table below gives
the worst lock index of each bench's runs for windows ending at earlier
stops, read from the waveforms of 56 ns runs (channels bench with 4 ps
steps before the levers, model bench with 6 ps steps, ss_hot,
2026-12-24, extracted core).

.. list-table::
   :header-rows: 1

   * - Runs at ss_hot
     - 40 ns
     - 44 ns
     - 48 ns
     - 56 ns
   * - Channels, worst of nine (184, offset 1.005)
     - 0.079
     - 0.041
     - 0.027
     - 0.016
   * - Model, fit_15_hi95 (code 15, near the high edge)
     - 1.62
     - 1.044
     - 0.506
     - 0.106
   * - Model, fit_15_hi90 (code 15, high side)
     - 1.47
     - 0.821
     - 0.357
     - 0.079
   * - Model, code8_inside_high (code 8)
     - 0.183
     - 0.074
     - 0.042
     - 0.025

The channel runs stop at 44 ns. With every lever the nine channel runs
at ss_hot read at most 0.0405 (target 184, offset 1.005) with the same
calibrated codes, and the typical run's duty cycle moved from 48.193 to
48.181 % (channels, ss_hot, 2026-12-24, extracted core). The model bench
keeps 56 ns, because its fitting run fit_15_hi95 would turn unlocked at 44 ns. With every lever, the model bench at ss_hot passed
code8_inside (0.0252) and code8_outside (21.47), with fit residuals of
0.0018 % and 0.011 % (model, ss_hot, 2026-12-24, extracted core). The
lock-range bench at ss_hot read 0.0769 against 0.0785, with its
free-running frequency at 2.2102 against 2.2109 GHz (-0.032 %).

The levers below were measured and not taken (2026-12-24, extracted
core).

.. list-table::
   :header-rows: 1

   * - Lever
     - Figure
     - Run
   * - Maximum step 8 ps in locked runs
     - 8.6 s against 9.7 s at 6 ps in the same series, because its
       7,024 steps cost more a step, and section 2 gives -0.14 % in
       frequency
     - locked run, tt
   * - Model runs stop at 44 or 48 ns
     - fitting run reads 1.044 at 44 ns, 0.506 at 48 ns
     - model, ss_hot
   * - Sweep start 25 ns, step 8 ns, window 6 ns
     - code 8 +1.19 %, code 2 +0.27 %, 31.5 s against 51.3 s
     - sweep, tt
   * - Sweep start 25 ns, step 10 ns, window 5 ns
     - -0.074 % at tt (code 5), +0.136 % at ss_hot (code 8), and the
       calibrated code of target 185 at ss_hot moves from 5 to 4
     - sweep, tt and ss_hot
   * - Sweep start 25 ns alone
     - -0.076 % at tt (code 5), +0.137 % at ss_hot (code 8)
     - sweep, tt and ss_hot
   * - Model sweep of codes 0, 8 and 15 alone
     - code 8 +0.39 % at an 11 ns step, +2.5 % at 8 ns
     - sweep, tt
   * - Sweep window 4 ns
     - 9 crossings, fewer than the 10 that a frequency needs
     - sweep, tt

A later start alone moves the sweep's frequencies by more than 0.1 %,
so they depend on the phase of the oscillation at which each code step
lands and not only on the time given to settle. The sweep's frequency at
code 8 is also 0.50 % below that of a static code 8 started from the kick
(2.31249 against 2.3241 GHz, channels bench sweep and matching deck, tt,
2026-12-24, extracted core), which the lock-range decks measure.

The projection takes each bench's saving at tt, in CPU-minutes, times its
runs in CI. Every corner is costed as tt, which the channels bench bears
out (200.4 s at ss_hot against 190.5 s at tt before the levers).

.. list-table::
   :header-rows: 1

   * - Bench
     - Saving a run at tt (s)
     - Runs in CI
     - Projected saving (CPU-min)
   * - model
     - 170.6
     - 5 corners
     - 14.2
   * - channels
     - 76.6
     - 5 corners
     - 6.4
   * - matching
     - 9.9
     - 20 samples at tt
     - 3.3
   * - startup
     - 12.7 a code
     - 10 runs, and 5 of the planted fault at code 0
     - 3.2
   * - lockrange, lockwide and the core's lock range
     - 10.4
     - 11
     - 1.9
   * - tuning
     - 3.9
     - 5 corners, and 5 of the planted fault
     - 0.7
   * - Total
     -
     -
     - 29.7

The projected total is 29.7 CPU-minutes.
The levers leave the planted faults as they were, and cut the two that
rerun a bench (tuning and start-up) by the figures above. The stress
bench takes KLU in its sweep and locked run, which is not counted. At
ff_cold it read stress_v 1.980 V at code 15 and junction_v 2.340 V, as in
section 6, in 62 s of CPU (stress, ff_cold, 2026-12-24, schematic).

9. Benches added, levers of the third cut and CI before and after
=================================================================

The handover bench and the stress review at four corners in two states
add whole-circuit runs. The handover bench at each of the five corners
runs a sweep, calibration for 4.8 GHz, one 65 ns run through the end of
calibration and four free-running runs of 150 ns (codes 0 and 15 in
both states). The stress review runs at four corners, and its
calibration-state run is a bench of its own (stress_cal), so that the
planted fault, which judges the locked state, reruns the locked bench
alone.

Three more levers were taken. The sweep takes 6 ps, which moves its 16
frequencies by at most 0.030 % against 5 ps (code 9, 2.27558 against
2.27490 GHz; tuning, tt, 2026-12-24, extracted core, commit aca2fea).
The handover bench's free-running runs take 6 ps too, because their
figure is the difference of two runs with the same step. The stress
review keeps 4 ps.

CI was run on a clean clone on this machine, with nothing else running,
before the work (commit 2360e21) and after it (commit d4ee41a), as
printed by .ci/run on 2026-12-24.

.. list-table::
   :header-rows: 1

   * - Run
     - Commit
     - Wall time (s)
     - CPU time (CPU-minutes)
   * - Before
     - 2360e21
     - 1,075
     - 112.6
   * - After
     - d4ee41a
     - 1,027
     - 108.4

CI is 4.2 CPU-minutes and 48 s shorter, not the 40 CPU-minutes that the
quadrature variant needs. The levers of sections 8 and 9 took out about
30 CPU-minutes at tt by projection, and the handover bench (a sweep and
five runs at five corners) and the stress review at four corners in two
states put most of it back. A first run before the work, at 131.3
CPU-minutes, ran beside other simulations on this machine and is not
used.

10. Levers of the fourth cut
============================

The fourth cut makes room for the quadrature variant. Each lever was
measured with signoff sim of the bench it changes, before at commit
64f6d7a and after at the commit that takes it, on this machine on
2026-12-24 on the extracted core. CPU is user and system time of signoff
sim. At most two benches ran at once, and later runs shared the machine
with other simulations, so a bench's CPU varied by about 10 % between
runs. Each lever also gives its step counts, which do not vary.

The table below lists the levers taken, with the CPU of the bench they
change and the time steps of its whole-circuit runs at one corner. Each
row has every lever above it applied. The channels bench after its
shorter runs took 233.4 s, beside other simulations, so its row gives
steps alone.

.. list-table::
   :header-rows: 1

   * - Lever
     - Commit
     - Bench, corner tt
     - CPU before (s)
     - CPU after (s)
     - Steps before
     - Steps after
   * - The handover run and the four state runs move into the channels
       bench, after its calibration for 4.8 GHz
     - b13245b
     - channels and handover
     - 303.7
     - 242.9
     - 244,116
     - 210,669
   * - Parallel copies of a device simulated as one instance with M
     - 38e5cf2
     - channels
     - 242.9
     - 220.6
     - 210,669
     - 210,669
   * - The same, with code-8 runs that must lock stopping at 44 ns
     - 3cb9f07
     - model
     - 340.5
     - 293.9
     - 272,916
     - 268,916
   * - Channel runs stop at 40 ns
     - 46acda3
     - channels
     -
     -
     - 210,669
     - 204,675
   * - Output stage ramp at a 40 ps maximum step
     - 7e4006b
     - outbuf
     - 41.6
     - 30.4
     - 61,448
     - 36,177

10.1 Handover in the channels bench
-----------------------------------

The handover bench ran its own sweep and calibration for 4.8 GHz, the
same as the channels bench's. The channels bench now runs the handover
run and the four 150 ns free-running runs at the code that its own
calibration picks for target 192, ahead of its nine channel runs so that
its two workers finish together. The rows handover_lock, handover_time
and cal_state_shift read channels.handover_lock,
channels.handover_time_ns and channels.cal_state_shift_pct. The
channels figures keep their names. The bench no longer runs its
33,447-step sweep and its calibration twice a corner. It picked code 5
for target 192 as the handover bench did, and every figure of both
benches came out unchanged at every printed digit (handover_lock 0.0051706,
handover_time 0.13974 ns, cal_state_shift 0.024829 %, lock_index
0.011654, duty 49.567 %, power 11.315 mW; channels, tt, commit
b13245b). With every lever of this cut the bench took 2 minutes 12 s of
wall time at ss_hot and 2 minutes 13 s at ss_cold, against its 40-minute
limit, and read the handover figures of the datasheet at both corners
(channels, ss_hot and ss_cold, commit 7e4006b).

10.2 Parallel copies as one instance
------------------------------------

The schematic blocks repeat a device where its copies must draw their
own mismatch, and the kit's inv_4 load holds four fingers a side. The
command benches (tuning, channels, model, the stress review, and the
edge and calibration records) now write the corner's netlist through
layout/merge_fingers.py once, so that copies with the same model, sizes
and nets in one subcircuit become one instance with M and mult set to
their count. The script now keys copies by their subcircuit too, and
passes devices that are already multiplied through for the benches, so
make core still writes the same extracted core. The whole-circuit deck loses 20 of the injection buffer's 21 tail devices and
6 of the load's 8, so 159 MOS are evaluated in place of 185. No corner
run draws mismatch, and plain decks (matching among them) are left as
they were.

The same decks were run before and after at the same time (tt, commit
38e5cf2). The 56 ns locked run fit_15_hi95 of the model bench took 9.20 s
against 10.60 s, in the same 9,363 steps, with the same supply and tail
currents at six digits and the tank within 0.16 uV. The sweep took
36.5 s against 39.4 s, with the tank within 8.4 uV, so its 16
frequencies are unchanged. At ss_hot every channel and handover figure
matched the benches before the cut within 1e-3 of its value (lock_index
0.047302 against 0.047301, cal_state_shift 0.0061573 % against
0.0061570 %; channels and handover, ss_hot, commits 64f6d7a and
38e5cf2). The stress review at ff_cold read stress_v 1.98 V and
junction_v 2.328 V, as before (stress, ff_cold, commits 64f6d7a and
7e4006b).

10.3 Shorter runs
-----------------

The model bench's two code-8 runs inside the model's edges stop at
44 ns, where they read at most 0.074 at ss_hot. A shorter run gives the
lock less time, so it can only make code8_inside harder to meet. The two
runs outside keep 56 ns, because a shorter run could read a slow lock as
a failure to lock. The fitting runs and their law are untouched. The
table below gives the model bench before and after, with the merge of
section 10.2 (model, tt and ss_hot, commit 3cb9f07).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss_hot before
     - ss_hot after
   * - CPU (s)
     - 340.5
     - 293.9
     - 270.3
     - 254.8
   * - Steps of all runs
     - 272,916
     - 268,916
     - 244,827
     - 240,827
   * - code8_inside
     - 0.0129
     - 0.0266
     - 0.0261
     - 0.0737
   * - code8_outside
     - 27.739
     - 27.738
     - 11.642
     - 11.642
   * - Model edges at code 8 (GHz)
     - 4.31691, 4.82411
     - 4.31691, 4.82411
     - 4.21221, 4.51095
     - 4.21221, 4.51095

The fitted law moved by at most 1e-4 of each parameter's value.

The channel runs stop at 40 ns. The table below gives the lock index of
the nine runs for windows ending at 40 and 44 ns, from the same
waveforms (channels, tt and ss_hot, commit 38e5cf2). The bench's own
runs at 40 ns gave the same figures (channels, tt at commit 46acda3 and
ss_hot at commit 7e4006b).

.. list-table::
   :header-rows: 1

   * - Figure
     - 44 ns
     - 40 ns
   * - Worst lock index, tt
     - 0.0116
     - 0.0166
   * - Worst lock index, ss_hot (184, offset 1.005)
     - 0.047
     - 0.091
   * - Duty cycle at 4.8 GHz, tt (%)
     - 49.567
     - 49.567
   * - Duty cycle at 4.8 GHz, ss_hot (%)
     - 48.96
     - 48.94
   * - Power at 4.8 GHz, tt (mW)
     - 11.315
     - 11.304

The output stage's supply ramp runs at 40 ps, ten steps a period of its
2.4 GHz drive, in 36,177 steps in place of 61,448. The settled tail bias
moved from 0.852959 to 0.852901 V at tt and from 0.790469 to 0.790359 V
at ss_cold, outbuf_start stayed at 0 ns and outbuf_loop, an AC figure,
at 91.765 and 86.253 degrees (outbuf, tt and ss_cold, commit 7e4006b).
At ss_cold the bench took 24.4 s against 42.5 s.

10.4 Levers not taken
---------------------

The levers below were measured and not taken (2026-12-24, extracted
core).

.. list-table::
   :header-rows: 1

   * - Lever
     - Figure
     - Run
   * - The model's 0.45-share fitting runs stop at 44 ns
     - their phases move by at most 0.012 rad, but the fitted law at
       ss_hot moves (code 0 K from 0.015 to 0.156, phi0 from 1.61 to
       2.40), and the model's code-8 edges move from 4.21221 and
       4.51095 GHz to 4.21681 and 4.50441 GHz (+0.11 % and -0.15 %)
     - model, ss_hot, commit 38e5cf2 with the change, and from the
       56 ns waveforms at tt
   * - Fewer fitting runs (no 0.45-share runs, or no refining run where
       it falls within 0.1 % of detuning of the 0.9-share run)
     - the fit needs six locked points a code, and at ss_hot both codes
       have exactly six, so either change stops the bench
     - model, ss_hot, commit 64f6d7a
   * - The model's code-8 runs outside its edges stop at 44 ns
     - a shorter run can read a slow lock as a failure to lock, which
       weakens code8_outside
     - not run
   * - Start-up runs stop at 60 ns, frequency from 35 ns
     - the free-running frequency moves by at most 0.006 % (ss_hot), but
       a start-up at the 50 ns limit would leave 5 ns of div16 edges
       in place of 15 ns
     - startup, tt, ss_hot and ff_cold
   * - abstol 1e-10 and vntol 1e-5 in the locked runs
     - 10.10 s against 10.07 s, 2.7 % fewer Newton iterations
     - locked run fit_15_hi95, tt
   * - reltol 2e-3 in the locked runs
     - 9.99 s against 10.07 s
     - locked run fit_15_hi95, tt
   * - Device bypass (option bypass=1)
     - 9.71 s against 10.07 s, and the supply current moves by 0.7 %
     - locked run fit_15_hi95, tt

Two more levers would cut the plain decks and the model bench, and both
are left to the design. The injection buffer's 21 tail devices written
as one instance in its schematic would speed every deck, but it would
change the draws of the matching bench's 20 mismatch samples. The model's
phase law, fitted to six points a code at ss_hot, moves its code-8 edges
by over 0.1 % when two of its six points move by 0.012 rad, so no fitting run
can be shortened or dropped until the fit is better conditioned.

10.5 Projected CI time
----------------------

The projection takes each bench's share of CI before the cut, from the
wall time of its ngspice runs in the last CI run (about 110
CPU-minutes, as in section 9) times 0.78 for CPU under full load, and
cuts it by the share that the levers took at tt. The tuning bench read
the same figures in 39.6 s against 42.8 s, and the stress review the
same stress_v and junction_v in 50.4 s against 57.6 s (tuning at tt and
stress at ff_cold, commits 64f6d7a and 7e4006b, the stress runs beside
other simulations).

.. list-table::
   :header-rows: 1

   * - Bench
     - Share before (CPU-min)
     - Cut at tt
     - Projected saving (CPU-min)
   * - channels and handover
     - 32.0
     - 20.0 %, then 9.2 % and 2.8 %
     - 9.4
   * - model
     - 45.2
     - 13.6 %
     - 6.1
   * - outbuf
     - 4.4
     - 27 %
     - 1.2
   * - tuning, and its planted fault at five corners
     - 8.1
     - 7.3 %
     - 0.6
   * - stress review
     - 3.2
     - 12 %
     - 0.4
   * - Total
     -
     -
     - 17.7

CI should fall from about 110 to about 92 CPU-minutes, about 20
CPU-minutes short of the 72 that the quadrature variant needs. What is
left is mostly the model bench's fitting runs, which wait on a better
conditioned fit (section 10.4), the four 150 ns free-running runs of the
channels bench (100,092 of its 204,675 steps at tt), which wait on the
inner rails' redesign, and the sweep that the tuning, channels and model
benches each run at every corner.

10.6 Shorter state runs with the latched rails
----------------------------------------------

The rail selector (spice/maid_railsel.spice) keeps the inner rails in one
state from the start of calibration through lock, so the calibration
state and the locked state's bias no longer differ by the rails' 60 to
80 mV, and their free-running runs need not wait for the bank's switch
nodes to settle to two different rails. The four state runs were cut from
150 to 80 ns (handover, tt, 2026-12-24, schematic blocks and extracted
core, commit d39f5af with the handover bench as it stood before the
merge into the channels bench).

.. list-table::
   :header-rows: 1

   * - Figure
     - 150 ns
     - 80 ns
   * - Free-running, calibration state, code 0 (GHz)
     - 2.6593
     - 2.6593
   * - Free-running, locked state's bias, code 15 (GHz)
     - 2.1191
     - 2.1190
   * - cal_state_shift (%)
     - 0.01472
     - 0.01286
   * - Largest drift between the two last windows (ppm)
     - 12.5
     - 41.3
   * - handover_lock
     - 0.0054307
     - 0.0054307

The frequencies move by at most 0.005 % and the shift by 0.002 points,
against its limit of 0.05 %. The state runs were 100,092 of the channels
bench's 204,675 steps at tt, so the cut takes out about 47,000 steps a
corner.

11. CI after the fourth cut and the rail selector
=================================================

CI was run on a clean clone on this machine, with nothing else running, at
commit 99bf979 (2026-12-24), which holds the levers of section 10, the
80 ns state runs, the rail selector with its seven new rows (thresholds at
five corners and over 30 mismatch samples, and the ripple bench) and the
divider's twelve added capacitors. The table below sets it beside the run
before the third cut.

.. list-table::
   :header-rows: 1

   * - Run
     - Commit
     - Wall time (s)
     - CPU time (CPU-minutes)
   * - Before the third cut
     - 2360e21
     - 1,075
     - 112.6
   * - After the third cut
     - d4ee41a
     - 1,027
     - 108.4
   * - After the fourth cut
     - 99bf979
     - 1,008
     - 106.7

CI is 5.9 CPU-minutes below the run before the third cut, not the 40 that
were set for the quadrature variant. The projection of section 10.5
(about 92 CPU-minutes) was not reached: the levers were measured at tt on
a quieter netlist, and the new rows, the rail selector's 24 PNP units and
the divider's added devices cost part of what they saved. At 106.7
CPU-minutes the 60 that the variant is expected to need still fit the
budget of 180, but not with the margin that was asked.

12. CI with the quadrature variant
==================================

One locked run of each top level was timed at tt on the extracted cores (40 ns, injection at 2 ns,
6 ps maximum step, no noise, scratch decks from the benches' own deck
writer at commit 4b72a20, 2026-12-24): the single circuit took 9.9
CPU-seconds and the quadrature circuit 16.6, 1.68 times as much. The
benches were planned before this, from a free-running run of the
quadrature circuit on the schematic cores at tt (15 CPU-seconds for 30 ns),
and the timing was made once the drawn quadrature core existed.

The variant adds two configurations. signoff/maid_quad.toml runs the quad
bench at tt, ss_hot and ff_cold (a 16-code sweep of the coupled pair,
calibration by the RTL on the model, four locked runs of 135 ns, two
start-ups and two wrong starts of 60 ns) and the matching deck over five
mismatch samples at tt. signoff/maid_qcore.toml runs the drawn checks of
the quadrature core, its one deck at three corners and its planted fault.

The table below gives the clean-clone CI runs on this machine before and
after the variant.

.. list-table::
   :header-rows: 1

   * - Run
     - Commit
     - Wall time (s)
     - CPU time (CPU-minutes)
   * - Before the variant
     - 99bf979
     - 1,008
     - 106.7
   * - With the variant
     - 5ee2ead
     - 1,311
     - 130.4
   * - With the drawn blocks' configurations
     - e31018b
     - 1,387
     - 135.3

The variant costs about 24 CPU-minutes and 300 s of wall time, less than
the 60 CPU-minutes that were planned for it, because its benches run at
three corners and each locked run holds both cores in one deck. CI stays
within its budget of 30 minutes and 180 CPU-minutes on 8 cores. The four
drawn blocks' own configurations (drawn checks, LEF and one row each at
five corners) added about 5 CPU-minutes and 76 s.

13. CI with every drawn block in the whole circuit
==================================================

The whole circuit's rows now run on the extractions of the drawn
injection buffer, output stage and divider, and the quadrature rows on
the drawn output stages. The clean-clone run of .ci/run at commit 88fff61
(2026-12-25) took 2,174 s of wall time and 264.4 CPU-minutes, over the
budget of 30 minutes and 180 CPU-minutes. In that run make check ran the
whole circuit's configuration beside the others, each in its own folder;
the CI run on record before it, with the configurations one after
another, took 2,424 s and 236.9 CPU-minutes while other simulations ran
on the machine.

The CPU time of every ngspice process of that run was logged by a
wrapper on the PATH of the run (a scratch script, not committed). ngspice
took 254 of the 264 CPU-minutes, as below.

.. list-table::
   :header-rows: 1

   * - Configuration and bench
     - CPU-minutes
   * - maid: model
     - 57.0
   * - maid: channels
     - 34.2
   * - maid: startup
     - 21.9
   * - maid: matching (20 samples)
     - 16.2
   * - maid: planted faults
     - 13.4
   * - maid: tuning, outbuf, lockrange, railsel, lockwide
     - 26.8
   * - maid_quad: quad and its matching deck
     - 52.3
   * - maid_stress, with its planted fault
     - 14.0
   * - maid_core, maid_qcore and the four blocks
     - 17.8

Two causes were seen, and section 14 cuts both. A whole-circuit locked run
(channels bench, code 7, 4.8 GHz, tt) took 11.35 CPU-seconds alone with
every drawn block extracted and 12.50 with their schematics (scratch
copies of the deck at commit 3d75823), so the extractions do not cost
time by themselves; with every core busy the same kind of run takes about
twice as long in CPU time. And at ff_cold a run whose operating point
fails gmin and source stepping falls back to ngspice's transient
operating point: the start-up run at code 0 took 383 CPU-seconds against
about 75 for the other corners.

14. Fewer ngspice processes than cores
======================================

signoff runs a configuration's benches and corners side by side on every
core, each command bench ran two ngspice processes at once, and make check
ran the whole circuit's configuration beside the others, each on every
core, so more ngspice processes ran than there are cores. Even with one
process a command bench, the load average read 13.3 and 14.5 at two
moments of the CI run at commit 294e160, on 8 cores. One locked run of
the channels bench (tt, copies of one deck from an earlier run of the
bench, 2026-12-25) took 12.85,
14.04, 14.24 and 17.26 CPU-seconds a copy with 4, 8, 12 and 16 copies
running at once on 8 cores.

Three levers followed:

- Each command bench runs one ngspice process at a time
  (benches/maidbench.py).
- The whole circuit's operating point may take up to 1000 Newton
  iterations (itl1, benches/common/harness.spice). At ff_cold it had
  failed gmin and source stepping with the default 100 and fallen back to
  ngspice's transient solution; on a copy of the start-up deck at code 0
  the operating point then took 168 CPU-seconds, and with itl1 = 1000
  true gmin stepping converged in 4.5 s. The tolerances are unchanged, so
  a point that converged before converges to the same solution. The
  start-up run at ff_cold and code 0 now takes about 80 CPU-seconds
  alone, and its divide-by-16 toggles 2.06 ns after the enable, against
  4.19 ns from the transient solution's state (signoff sim of the
  start-up bench at ff_cold, 2026-12-25); the worst start-up of the row
  is elsewhere (12.28 ns, ss_hot, code 15) and did not move.
- make check shares the cores: the whole circuit's configuration runs
  with all but a quarter of them (-j 6 on 8 cores) and the others, one
  after another, with the rest and one more (-j 3).

Each was measured by a clean-clone run of .ci/run, with an ngspice wrapper
on the PATH logging the CPU time of every run (a scratch script, not
committed). The first two levers are in the run at commit 294e160, all
three in the run at commit af545e2, which gave the same worst figure as
the run at commit 88fff61 in every row of signoff/maid.toml,
signoff/maid_core.toml, signoff/maid_stress.toml and signoff/maid_quad.toml
(its tables read against the datasheet's; the drawn blocks' own
configurations were not compared).

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time (s)
     - CPU time (CPU-minutes)
     - ngspice (CPU-minutes)
   * - Commit 88fff61, section 13
     - 2,174
     - 264.4
     - 253.6
   * - Commit 294e160: one run a bench, itl1
     - 1,862
     - 211.9
     - 201.5
   * - Commit af545e2: cores shared out
     - 1,409
     - 168.3
     - 159.7

The ngspice CPU time of the run at commit af545e2 is split below.

.. list-table::
   :header-rows: 1

   * - Configuration and bench
     - CPU-minutes
   * - maid: model
     - 35.8
   * - maid: channels
     - 21.6
   * - maid: startup
     - 11.6
   * - maid: matching (20 samples)
     - 10.5
   * - maid: planted faults
     - 10.3
   * - maid: tuning, outbuf, lockrange, railsel, lockwide, ripple
     - 18.1
   * - maid_quad: quad and its matching deck
     - 27.9
   * - maid_stress, with its planted fault
     - 9.3
   * - maid_core, maid_qcore and the four blocks
     - 14.5

About 21 minutes after .ci/run started, the whole circuit's
configuration was on its planted faults and the others on their last
blocks, and the run ended at 23.5 minutes, so both halves finish close
together with the cores shared this way. On a machine with 2 cores
the split gives the whole circuit two jobs and the others one, because
the whole circuit's run is the longer.


15. The crossings at the band's top
===================================

signoff/maid_crossings.toml runs the whole circuit's divide-by-16 at the
band's top at six crossings (nine runs of the 40 ns divratio deck, codes 0
and 1 at three crossings and code 0 at the other three), after the
quadrature variant in make check. It took about 6 CPU-minutes on its own
with -j 8 (signoff run of the configuration on the blocks of commit
2057294). The clean-clone
.ci/run at commit f6148f0 took 1,519 s and 183.2 CPU-minutes, 3.2 over the
budget of 180, and the one at commit da8c5f5, whose circuits and benches
differ from it only in comments and in the divratio post script's reading
of a stopped divider, took 1,476 s and 176.8 CPU-minutes, against 1,481 s
and 175.6 CPU-minutes at commit 400ff3c. Every row's worst figure of
signoff/maid.toml and the crossings was the same in both runs; in the
quadrature variant's the start-up (12.08 and 14.96 ns) and the calibration
error (1.10 and 1.35 %) were not, which was not looked into;
the run at commit 7fbeda8 before it was stopped past 30 minutes, because
the whole circuit's operating point with div_en high fell back to
ngspice's transient solution (maid design failures, section 3.28), which
the testbenches' div_en now avoids by starting low.

So the budget holds with about 3 CPU-minutes to spare in one run and
misses by 3 in the other. Levers weighed and not taken, none of them run:

- code 0 alone at every crossing and a shorter deck, about 2 to 3
  CPU-minutes, which would drop code 1 at the three crossings of the
  div_ratio_top row;
- the others' share of the cores at -j 2, which lowers each ngspice run's
  CPU time (section 14) but lengthens their half of make check past the
  whole circuit's;
- the start-up noise source's 40 ps breakpoints, which run to the end of
  every start-up and divratio deck, long after the tank has started.
