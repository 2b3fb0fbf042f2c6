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
