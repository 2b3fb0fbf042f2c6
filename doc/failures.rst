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

1.6 Extraction fed back its own merged netlist
----------------------------------------------

Once signoff/maid_core.toml named the merged netlist as the core's
extracted view, `signoff extract` on that configuration copied the merged
netlist into build/extracted instead of writing Magic's, and the finger
merge then stopped on devices already multiplied (make core, 2026-12-23).
make core now extracts through layout/extract.toml, which lists the same
cell without an extracted view.

1.7 Start-up time counted from edges before the enable
------------------------------------------------------

At ff_cold the start-up bench printed a start-up time of -1.48 ns (startup,
ff_cold, extracted core, 2026-12-23). The output stage toggles the divider
while its self-bias settles, before en rises, and an edge at 3.5 ns
happened to lie sixteen tank periods ahead of the first real edge, so the
settling test took it as the start. The post script now counts only div16
edges after the enable edge, and the same run gives 1.88 ns.

1.8 Free-running model stuck at one time point
----------------------------------------------

The first timed model hung at a single simulation time, and the logic
bench ran into its 600 s time-out (rtl bench, 2026-12-23). The model
waited (pi - theta)/(2 pi f0) for the next crossing, and when theta was
left a fraction of a femtosecond short of pi the wait rounded to zero, so
theta never advanced. The model now toggles after every free-running wait
and keeps the rounding in theta, and the logic bench runs in 30 s.

1.9 Edge record complete with a corner missing
----------------------------------------------

The record writer of make lockrange printed "figures missing" for a corner
whose bench had printed no edge, yet reported the record as complete, so
make would have passed. The record tests (tests/test_edges.py) caught it
before any record was written. Such a corner is now marked failed in the
table and make exits 1.

1.10 Model edges at code 8 from two unlike laws
-----------------------------------------------

The first fit of the strong-injection law put the code-8 edges at -3.9 and
+2.5 % at tt, well inside the transistors, which locked 1 % outside both
(model bench, tt, extracted core, 2026-12-23). Each fitting code matched
its own points, but the two laws were unlike. Near K = 0 the gamma term is
a rotation of the sine term, so on six points a free gamma traded against
phi0 and A (code 0 came out with A = 0.004 and gamma = 0.039), and
mirroring the phase fits exactly as well, so code 15 took the other
orientation. Interpolating parameters between the two gave a law that
neither code had. gamma is now kept only where it halves the residual,
both codes are fitted in the orientation of code 0, and the fitting runs
reach 0.95 of a first-form fit's edges, because the beat estimate of the
probes fell short by up to 1 %. The same run then gave -5.64 and +3.49 %
and held code 8 inside and outside at five corners.

1.11 Model short of the transistors' low edge at ff_cold
-------------------------------------------------------

With the 2.2 mA buffer tail the transistors at ff_cold locked 1 % outside
the model's lower edge at code 8 (code8_outside 0.0019, CI run at commit
cf31d7e). The probes' beat and the first-form fit put the lower edges of
codes 0 and 15 at -6.4 and -6.9 %, while the transistors lock to about
-8.5 %, so the outermost fitting points stopped 2 % inside the edge and
the law's extrapolation fell short. Each side now steps outward by
0.75 % from the refined point while it stays locked, at most four times.
At code 0 the steps locked to -7.57 % and lost lock at -8.32 %, and the
law's edge came out at -7.56 %, 0.009 % inside its own outermost point
and within the fit's 0.13 % residual, so the check of the fitting points
against the model's edges allows the larger of the residual and twice
the edge search's resolution. The same corner then held code8_inside
(0.0051) and code8_outside (30.5) (model bench, ff_cold, extracted core,
2026-12-23). In CI at commit ac59970 the law then overshot instead: at
ss_cold its lower edge at code 15 came out at -10.9 %, beyond the
unlocked run at -9.59 %, and code8_inside failed (54.2). The fitted law's
shape is now kept and its edges at codes 0 and 15 are set to the middle
of each side's bracket between the outermost locked and the first
unlocked run, which puts that edge at -9.22 %.

1.12 Handover bench without a settled value
-------------------------------------------

The first handover bench measured both states in one 200 ns run per
code, the calibration state up to 80 ns and the locked state's bias
after it, and took the locked state's frequency from an exponential fit
of its last 100 ns. In CI at commit f1f6084 the fit at tt found no time
constant within 300 ns: code 0 still fell by about 20 ppm every 10 ns at
200 ns, and the calibration state had risen by 6 ppm in its own last
10 ns (handover, tt, extracted core). Both states drift slowly together,
so the bench now runs each state from the same start for the same
150 ns and compares their last 10 ns. Their own drift over the last
30 ns is printed and stays within 16 ppm at tt and ff_cold, against the
row's 500 ppm (handover, tt and ff_cold, commit 8c6fb46, extracted core).

2. Circuit failures
===================

The figures below come from development runs of 2026-12-23: the block
benches in benches/blocks (maid_lc_tb, maid_lc_range, maid_injbuf_tb,
maid_outbuf_tb, maid_tspc16_tb) and working copies of the lockrange deck
run through signoff sim, each at the corner that the note names. None of
them comes from the sign-off run. maid_lc_tb, maid_lc_range,
maid_outbuf_tb and two other first-cut benches (maid_lc_sweep,
maid_lc_bankq) were removed on 2026-12-24, because no configuration ran
them any more; maid_lc_tb also repeated the loop bench's measurement by
a device probe. They remain in the project's history.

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

3. Failures met on the drawn core and the repairs
=================================================

The runs named below are development runs of 2026-12-23, on the schematic
unless a note says the extracted core.

3.1 Parked clock gate over 1.98 V
---------------------------------

The first fix of the parked divide-by-16 swapped the clock gate's pull-down
stack and widened its parked pull-up to 3 um, and still left 2.38 V on
xm22 while parked (maid_tspc16_tb, ff_cold). Each stage's pfet-stack node
is pumped above vdd while the divider runs and keeps that charge once both
pfets turn off. Pull-ups on div_en (XP1p to XP4p) now tie those nodes to
vdd while parked. The parked current at ff_hot rose from 420 to 816 nA,
inside the 1 uA budget. On the whole circuit locked at 4.8 GHz the worst
divider device fell from 2.209 V to 2.014 V at ff_cold.

3.2 Divider bench clock harsher than the IP's
---------------------------------------------

A kit inverter driving clk directly overshot to 2.13 to 2.23 V at
ff_cold, against 2.05 V in the whole circuit, so the parked figures were
set by the bench. maid_tspc16_tb now drives clk through copies of the
output stage's last inverter and its two branches. With an inv_1 feeding
those copies, clk reached only 0.55 V at ss_cold and 3 GHz and the ratio
measurement failed, so the feeding cell is an inv_2.

3.3 Loading clk stops the divider at ss_cold
--------------------------------------------

To keep clk inside the rails at ff_cold, an 8 fF MIM on clk, a 2 kohm
series resistor and a 20 kohm gate resistor on the counter branch were
each tried (maid_tspc16_tb, ss_cold, 3 GHz). Each cut clk's swing at
ss_cold to 0.66 to 0.83 V and the divider stopped. The counter branch
only just drives clk at ss_cold, so none was adopted. The excess over
1.98 V stayed open until the inner rails of 3.14.

3.4 Channels bench probe lost with the new hierarchy
----------------------------------------------------

Once the LC core moved into maid_core, the channels bench stopped on its
tail-current probe (@m.xdut.xlc.xmp...), which no longer named a device
(channels, tt). The tail current is now read through the 0 V source in the
coil's centre-tap lead, 3.384 mA against 3.385 mA from the two drain
currents.

3.5 Start-up noise sets the time step of every run
--------------------------------------------------

A locked run took 222 s of CPU at tt, and its 40,160 steps averaged 2 ps
against a 4 ps maximum (doc/ci_time.rst). Every 9.97 ps step of the noise
source is a breakpoint after which ngspice restarts at a tenth of the
step. Locked runs now start from the injection and free-running runs from
a kick, and only the start-up bench keeps the noise.

3.6 Extracted core several times dearer
---------------------------------------

The first extraction of maid_core held 384 MOS, one per drawn finger, and
the start-up bench took 14.2 CPU-minutes at tt against 3.1 on the
schematic. layout/merge_fingers.py writes parallel fingers as one
instance with M and the kit's mult, and keeps every parasitic capacitor.
The same bench then took 3.1 CPU-minutes, and its frequencies moved by
0.2 % (2.4069 to 2.4011 GHz at code 0).

3.7 Tuning range lost to the extracted tank wiring
--------------------------------------------------

On the first extracted core, code 0 ran at 2.40 GHz at tt against 2.68 GHz
on the schematic, and code 15 at 2.01 GHz against 2.14 GHz (startup, tt,
extracted core). Each tank node carried about 660 fF of extracted
capacitance against the 30 fF that the schematic estimated: 160 fF to the
substrate under the wide met5 and met4 trunk, 130 fF to the pair's common
source, 120 fF between tp and tn, and the MIMs' fringe (about 0.5 fF per um
of edge), which the kit's MIM model leaves out. The fixed part of it cuts
the ratio of code 0 to code 15 from 1.25 to 1.19, below the 1.20 that the
corners need, so trimming the fixed capacitor alone cannot restore it.

3.8 Extracted core, first closure attempt
-----------------------------------------

The extracted core's tuning was restored in a working copy by growing
every bank capacitor pair by 8 % in area (XC0 9.02, XC1 12.76, XC2 18.04,
XC3 25.51 um a side), its switches with them (56, 112, 224 and 448 um),
and trimming the fixed capacitor halves to 12.02 um a side. On the
extracted core code 0 then ran at 2.680 GHz at tt and 2.575 GHz at ss_hot,
and code 15 at 2.142 GHz at tt and 2.252 GHz at ff_cold (startup, extracted
core, 2026-12-23). The lock range at code 8 still failed on its high side
at ss_hot (index 17.7) and ff_hot (12.2), with the upper edge between +2.0
and +2.5 %, against +2.5 to +3.0 % on the schematic. Putting the top
plates of XCmg and XCtg on the gates did not move it, a 1 pF XCmg or a
2 pF XCtg made it worse, and a 0.25 pF XCmg lost the lower edge. Removing
groups of parasitic capacitors from the extracted netlist (injection
nodes, common source, tank) did not restore it either, so the shift is
taken to come from the finger-level devices (112 fingers of 5 um against
one 560 um device in the schematic) rather than from the wiring; this was
not tested. The lock range is shifted down rather than narrow: at ff_hot
the extracted core locks 2 % either side and its lower edge has ample
margin. The attempt was not adopted, because on the schematic, where the
rows still run, the smaller fixed capacitor would move code 15 above its
row. It is the first attempt on record for maid_core:spec:core_lock_range
and extracted_rows in signoff/pending.

3.9 Lock range pulled down by the mixer's coupling
--------------------------------------------------

The second attempt took the cause of 3.8 apart on the extracted core at
ss_hot and ff_hot, where the high side of the lock range failed (lockrange
of signoff/maid_core.toml, working copies, 2026-12-23). The finger-level
devices were only part of it: in the continuous models one 560 um device
carries 6 % more current than 112 fingers of 5 um at the same bias
(31.1 against 29.3 mA at 0.9 V gate and 1.2 V drain, tt), and a device
written as w=560 nf=112 matches the fingers exactly. The wide devices of
the schematic now carry the drawn finger count as nf, and the layout
script reads it from there. The pull on the locked centre came from the
mixer. Through 1 pF coupling capacitors the pumped mixer loads the tank
partly as capacitance, which moves the locked centre down. The table below
gives the lock index of the failing high side for each change alone and
for sets of them (17.8 at ff_hot and 14.4 at ss_hot before).

.. list-table::
   :header-rows: 1

   * - Change
     - ff_hot
     - ss_hot
   * - buffer tail 2.2 mA instead of 1.7 mA
     - 9.6
     - 10.4
   * - mixer 30 um instead of 20 um
     - 10.1
     - 10.3
   * - 18 injection fingers and 14 degenerated units
     - 9.8
     - 10.1
   * - mixer coupling 2 pF instead of 1 pF
     - 10.6
     - 10.9
   * - mixer 30 um, 18 fingers, 2 pF coupling
     - 0.30
     - 0.71
   * - the same with 3 pF coupling
     - 0.56
     - 1.26
   * - the set of the fifth line with the 2.2 mA buffer tail
     - 0.05
     - 0.70

The set of the fifth line was adopted. The buffer's extra current gained
little beside it at ss_hot and would cost 0.9 mW. The bank was then
grown 8 % as in 3.8 and the fixed capacitor halves trimmed to 11.8 um for
the added mixer capacitance. On the extracted core the lock range then
holds at five corners (worst index 0.13 at ss_hot), code 0 runs at
2.569 GHz at ss_hot and code 15 at 2.246 GHz at ff_cold, start-up takes at
most 11.0 ns, and the channels lock at tt, ss_cold and ss_hot with 10.71 mW
at tt (lockrange, startup and channels, extracted core, 2026-12-23). The
loop gain at code 15 and ss_hot with the finger-true pair is 1.65 (make
loopgain, schematic). This is the second attempt for core_lock_range and
extracted_rows, and it closes both.

3.10 Output-stage overshoot, second and third attempts
------------------------------------------------------

The whole circuit locked at 4.8 GHz still puts 2.056 V across the output
stage's out driver at ff_cold (make stress, schematic, 2026-12-23, on the
core of 3.9). At a 1.98 V supply any node that a device holds at a rail
is pushed past that rail by the gate-drain feed-through of the next edge,
by about the feed-through capacitance times the slew times the holding
resistance, so the limit leaves no room for overshoot at all.

The second attempt, in a working copy, fed the output stage's inverters
and drivers from local rails through res_high_po resistors, each with
its own MIM to vss, so that the rails sat about 0.09 V inside the supply
and the overshoot stayed within vdd and vss. The output stage fell to
1.954 V at ff_cold, but the whole circuit still reached 2.051 V in the
injection buffer at the inj_en edge, 1.991 V in the core and 1.988 V in
the parked divider. The weaker pull-up of the local rails dropped the
duty cycle at ss_cold from 48.3 % to 44.4 %, and wider pfets (XMp3 4 um,
XMpo 8 um) brought it back only to 46.2 % (stress bench, schematic,
ss_cold). A single MIM across both local rails first pushed the upper
rail 50 mV above vdd. The third attempt isolated the parked clock gate
with a series nfet and a small keeper, which brought the divider to
1.985 V at ff_cold but stopped it dividing at 3 GHz at ss_hot, and cut
clk's swing at ss_cold to 1.45 V.

Neither was adopted, because neither closes the limit and the second
costs margin on the binding duty row. The finding stayed open in
signoff/pending with the three attempts (3.1 and 3.3 are the first).
Closing it needed rails held inside the supply for every block with
rail-to-rail nodes (output stage, injection buffer switches and
divider), with the duty cycle held at ss_cold; 3.14 does that.

3.11 Calibration error near its limit on the extracted core
-----------------------------------------------------------

With the bank of 3.9, the CI run at commit c9368b7 met cal_error with
1.460 % at ff_hot against the 1.5 % limit. Target 192 kept code 7 (+1.46 %)
rather than code 8 (-0.61 %), because each count carries up to one count
of quantisation, so the two bracketing counts tied and the lower code was
kept. The worst error is therefore near s/2 + q rather than (s + q)/2, and
the step from code 7 to 8 (2.07 %) was twice its neighbours'. A fit of the
tank capacitance to the code gave effective weights of 1, 2.1, 4.4 and 9.1,
because the small bits lose more of their step to the fixed wiring at
their switch nodes. Bits 0, 1 and 2 were grown by 14, 8 and 3 % in area,
with their switches, and the worst error fell to 1.364 % at ss_cold, with
code 0 at 2.559 GHz at ss_hot and code 15 at 2.229 GHz at ff_cold (tuning,
extracted core, five corners, 2026-12-23).

3.12 Lock range lost at the slow, hot, low-passive crossing
-----------------------------------------------------------

At the crossing ss_low_passives_hot (slow devices at 125 C and 1.62 V with
low passives) the lock range at code 8 failed on its high side, index 13.3
at +2.5 %, while its low side held (make crossings, extracted core, commit
e24a99f, 2026-12-23). Low passives put the tank at 2.375 GHz, where the
slow, hot injection buffer gives its least drive. Growing the injection
tail to 20 fingers with 12 degenerated units left it failing (10.5), and
a buffer tail of 2.0 mA with a 35 um pair as well (9.0). A buffer tail of
2.2 mA with a 38 um pair mended it (0.133) and took ss_hot from 0.138 to
0.088, for 0.94 mW more at tt (11.65 mW against the 12 mW row; lockrange
of benches/blocks/blocks.toml and channels at tt, working copies,
2026-12-23).

3.13 Gated-off feedthrough after the wider buffer pair
------------------------------------------------------

With the buffer pair widened to 38 um for the 2.2 mA tail, the
neutralising devices XMN1 and XMN2 stayed at 9 um, and the gated-off
feedthrough to vinj rose to -25.9 dB at ff_high_passives_hot against the
architecture's -30 dB (injbuf block bench, schematic, commit a197de1).
At 0.35 of the pair's width (13.3 um) it is -31.0 dB there, for about 1 %
of the drive (same bench, commit cf31d7e).

3.14 Terminal stress closed with inner rails and a supply monitor
-----------------------------------------------------------------

A review of every node's excursion on the whole circuit locked at
4.8 GHz (make stress's deck with all nodes written, ff_cold, schematic,
commit eb86d5b) showed why the limit was never met block by block: out
and clk overshoot their rails by 72 to 75 mV, the injection buffer's
enable node by 71 mV at the inj_en edge, and nodes held at a rail with
ripple pass it by 1 to 16 mV: the bank's code lines, pumped through the
switches' gates by the tank (b3 at 1.996 V), the core's enable line, the
parked divider's stage nodes and, once the code lines were buffered, a
bank divider feed whose drain rests at ground with the tank's ripple on
it (1.990 V from drain to source). With the supply at the limit, any of
them puts more than 1.98 V across a device.

Fix: the output stage's inverters run between inner rails vdd_l and
vss_l, held inside the supply by their own mean current in two
res_high_po resistors of about 210 ohm, with 2 pF of MOS gate to ground
on each rail (60 to 80 mV a side at ff_cold). The divider, the injection
buffer's enable gates, the bank's divider feeds (a new port of the drawn
core) and a new block, maid_ctlbuf, share them. maid_ctlbuf meets each
of the core's enable and code lines with an inverter whose output holds
still, so nothing couples back onto the pin, and drives the core from the
inner rails. The first version put the MOS decoupling devices' drains on
their gates, which made diodes that pulled vdd_l to 1.19 V and stopped
the output; the gates now take the rails and the channels the supply.

At 1.62 V and -40 C the same drop, about 120 mV in all, cost too much.
The duty cycle fell from 48.3 % to 45.9 % (stress bench, schematic); the
divider stopped at code 0, with clk swinging 0.11 to 1.10 V (startup bench
at code 0, extracted core); the tuning sweep read code 8 as code 1,
because 2 um drivers took 30 ns to lift bit 3's switch gates from the
rails; and CI on the first version (commit f82c3d6) failed lock_channels
(index 111), cal_error (7.39 %) and both code-8 rows at ss_cold, and took
1,565 s. Wider output-stage devices brought the duty back to 48.5 %, but
then the output dropped runt half-cycles in the model bench's
far-detuned runs (out followed 28 to 46 of 52 tank cycles at +12 %,
ss_cold), and only the original sizes followed them all.

The rails are therefore engaged only where the limit binds. A new block,
maid_supmon, compares half the supply with the drop of one 100 uA unit of
the reference mirror across a res_high_po resistor, and shorts the rails'
resistors below the knee: 1.58 V at tt, 1.74 and 1.88 V at ss_cold and
ss_hot, 1.33 and 1.44 V at ff_cold and ff_hot (make knee, supply swept at DC,
schematic, 2026-12-24). The knee follows the resistor's corner, which the
sign-off corners pair with the process. With slow devices and low
passives it falls below 1.62 V (1.30 V at -40 C), so the rails are also
shorted while div_en is high and the divider counts with the whole
supply. The output stage keeps its original sizes, the drivers of bits 2
and 3 and of en in maid_ctlbuf are 4 and 8 um, and the coupling into inv3
is 32 fF, which keeps inv3's input inside its rails while its bias
settles (inv3's pfet reached 1.992 V at ff_cold at 50 fF).

Result on the schematic (the stress bench through a scratch configuration
at the five corners, not committed, 2026-12-24): the worst terminal difference at ff_cold and ff_hot
is 1.98 V, on the gates of the core's two always-on enable replicas,
tied to vdd; every other device stays at or below 1.961 V. The duty at
ss_cold is 47.9 %, and the power at tt is 11.88 mW against 11.75 mW
before: the monitor draws about 0.2 mW, and the inner rails take back
part of it from the output stage. The row terminal_stress now gates CI
(signoff/maid_stress.toml). The CI run at commit 917451b (clean clone,
2026-12-24) signed off all three configurations: terminal stress 1.98 V
at ff_cold and ff_hot, duty
47.9 % at ss_cold and power 11.76 mW at tt on the extracted core, in
1,218 s and 124.0 CPU-minutes.

3.15 Inner rails engaged in every state, three attempts
--------------------------------------------------------

The design review's findings on the supply monitor (its knee inside the
operating range with no hysteresis, near the top of the range with fast
devices and high passives, and a tank during calibration that differs
from the locking one) call for the inner rails to stay engaged in every
state. Three attempts on a working branch (commits cee9133 to 1acefa7)
removed the monitor and resized the blocks on the rails. None met every
row, so the monitor stays, and the rails' rule stays open in
signoff/pending.

With the monitor removed and the signed-off sizes, the divider stopped at
code 0 at ss_cold (startup, ss_cold, extracted core, commit cee9133): clk
swung 0.14 to 1.26 V between rails of 0.07 and 1.55 V, and the output's
duty fell to 43.6 % at 2.6 GHz. These block figures come from a scratch
deck, not committed, that drives the output stage and the divider on
their own inner rails from a 0.46 V peak differential sine through
20 ohm; it reproduced the whole circuit's duty at ss_cold with the rails
shorted (47.9 % against 47.9 %). The same deck with the rails shorted
still divided at 3.0 GHz, so about 140 mV of rail drop costs the chain
its margin.

The first attempt sized the chain by a coordinate search in that deck,
scored on the divider's ratio at 2.7 to 3.1 GHz with slow devices at
-40 C and both passive corners, with duty at 2.4 GHz held within 3 points
of 50 %. It doubled inv1 and inv2, widened XMn3 to 2.1 um and XMnc to
1.2 um, and gave the clock gate's clocked device a low threshold. The
divider then toggled at code 0 at every corner and crossing (startup,
five corners, and ss_low_passives_cold_low_supply at 2.718 GHz, commit
aca2fea), and the deck divided to 2.8 GHz at ss_cold and 3.0 GHz with low
passives. The search's other results are listed below, because each
closed one row and opened another.

* A 92 fF XCb put 1.988 V across XMp3 at ff_cold while inv3's bias
  settled, and 50 fF still 1.985 V, so XCb stays 32 fF.
* With a 50 fF XCa, inv1 on the full supply passed vdd and put 1.982 V
  across XMn1 with fast devices, high passives and -40 C, so XCa is now
  32 fF. inv1 on the inner rails, or its nfet's source on vss_l, lost the
  divider at 2.7 GHz at ss_cold.
* With the divider counting at code 0 at ff_cold, q1 overshot the inner
  rail by 0.22 V and a3 fell 0.13 V below ground, 2.006 V across XM32.
  Three times the rails' decoupling made it worse (2.013 V). Moving each
  output stack's clocked device next to vss and adding 2 fF of gate on
  the y nodes and on a2 to a4 brought the divider to 1.970 V (stress_cal,
  four fast corners, commit aca2fea); the worst device is then the core's
  enable replica at 1.98 V.
* The larger chain raised the power at tt to 11.67 mW. With 12 degenerated
  tail units it is 11.42 mW and the mean tail current 3.23 mA, with a
  loop gain of 1.563 at code 15 and ss_hot (channels, tt, and make
  loopgain, commit aca2fea).

The model bench then failed at ss_cold (model, ss_cold, commit aca2fea).
Its probe 12 % above code 0 left the tank beating between 2.46 and
2.70 GHz at 0.47 V, and the output held 14 full-swing edges of the 25
that a live output needs. The scratch deck's output held every edge of a
clean sine at 2.8 GHz and none at 2.9 GHz, so the distorted, beating tank
is harder than a sine. The second attempt split the counter branch from
the output branch (a low-threshold inv3 for the output alone, and the
counter branch from its own inverter or from out): the output then
followed a clean sine to 3.0 GHz at ss_cold, but the divider failed at
2.6 GHz, because the clock gate's duty fell to 40 % and stage 1 no longer
evaluated. The third attempt measured what the probe needs. In the
probe's own deck, the rails' resistors at 0.8, 0.6 and 0.4 of their
length gave 18, 30 and 39 full-swing edges, and moving 150 uA of the
rail's current off vdd_l gave 42, while the stress limit leaves 6 to
10 mV at the fast corners with the resistors as they are. Doubling the
output stage's complementary pair passed the probe (30 edges), but the
fitting run 5.8 % above code 0 then held 12 edges, even with the core's
tail at 11 units and the buffer's at 21 to pay for the pair's 0.31 mW
(model, ss_cold, commit 1acefa7).

The rails' drop comes from resistors, which the corners pair with the
process: slow devices take high passives and fast devices low, so the
drop is largest where the chain is slowest and smallest where the stress
is worst. A triode MOS in their place pairs the same way. The far-detuned
runs need about 40 % less drop at ss_cold than the stress limit allows
at ff_cold, so engaged rails cannot meet both with these blocks. The
alternative left is the latched comparator with hysteresis whose
threshold stays inside 1.70 to 1.90 V at every corner, crossing and
three sigma of mismatch. That needs a reference that does not follow the
resistor corner, which the IP does not have, so it is not built yet.

3.16 Power below 11.5 mW at tt
------------------------------

With the supply monitor kept, the whole circuit drew 11.76 mW at tt (CI
at commit 917451b). Two tail units fewer (12 degenerated units, 3.0 mA
nominal) gave 11.49 mW and a mean locked tail current of 3.22 mA (channels,
tt, commit 2e1cb53 with the 2.2 mA buffer), with a loop gain of
1.566 at code 15 and ss_hot (make loopgain). That left no margin, so the
injection buffer's tail went from 22 to 21 units (2.1 mA), which keeps
its ratio to the core's tail. The power at tt is then 11.32 mW, and the
lock range at code 8 holds at the slow, hot, low-passive crossing (index
0.29) and at ss_hot and ff_hot (channels at tt and lockrange of
benches/blocks/blocks.toml, commit 1c0100a, extracted core).

A first try halved the core's reference copy (XMcopy at 1.25 um, 50 uA,
into a PMOS mirror of gain 2). The narrower device did not copy half the
current, so the tail fell by 7 % and the loop gain at code 15 and ss_hot
to 1.473 (make loopgain, commit 5ca1d07), and it was undone.

3.17 Latched rail selector in place of the supply monitor
---------------------------------------------------------

The rails' state is now taken from a comparator whose threshold is a
bandgap sum scaled by resistor ratios (spice/maid_railsel.spice), latched
while the IP is idle and held from the start of calibration. Its first
cuts failed in five ways.

* The kit's substrate PNP takes mult only into its mismatch, not into its
  area, so a 1 to 8 pair written with mult=8 gave 7 mV of difference in
  Veb where 54 mV was meant. The 24 outer units are written out one by one.
* With a low-threshold input pair and load of 16 and 8 um2, the threshold
  spread 29 mV one sigma over 30 mismatch samples at tt (scratch deck,
  2026-12-24), because the pair's offset reaches the threshold about ten
  times larger. Standard-threshold devices of 400 um2 took it to 6.5 mV
  (railsel, tt, 30 samples).
* With the second stage's PMOS as large as the load, the comparator's
  output node carried 3 pF and did not follow 40 mV of 250 kHz ripple
  across both thresholds while idle (ripple, tt, schematic). A 4 by 1 um
  device of the same W/L follows it.
* Long-channel pull-ups in the idle gate coupled en_i's rising edge into
  idle and lifted it to 2.018 V at ff_cold, 0.12 V above the inner rail
  and above the supply (stress_cal, ff_cold, schematic). Minimum pull-ups
  behind a 200 kohm resistor keep the slow release and put 1.96 V on the
  block's worst device.
* The threshold bench first swept the supply up and down at DC to show the
  hysteresis. In the compatibility mode that signoff gives ngspice for the
  kit, a DC sweep does not follow the latching circuit from one point to
  the next, so the downward sweep reported the rising threshold again. The
  bench now holds byp_n in each state with a source and sweeps once for
  each.

3.18 Divider stress while counting on engaged rails
---------------------------------------------------

With the rail selector the inner rails stay engaged while the divider
counts at 1.98 V. With the signed-off divider the clock edges then coupled
into its dynamic nodes: with each output stack's clocked nfet next to q,
q1 overshot vdd_l by 0.2 V, the a and y nodes were pulled up to 0.25 V
below vss_l, and charge pumped the x nodes 0.2 V above vdd_l, which put
2.023 V across XM32 at ff_cold and 1.994 V at ff_hot (stress_cal,
schematic, 2026-12-24, with the rails engaged while counting). Each
output stack's clocked device now sits next to vss, and every a, x and y
node carries 2 fF of MOS gate. The counting divider then peaks at 1.947 V
at ff_cold, and its highest clock at 1.62 V and ss_cold falls from 4.3 to
3.5 GHz (the divider alone behind an inverter of the clock branch's size,
scratch deck, not committed), 35 % above code 0's 2.59 GHz. Start-up at
ss_cold and ss_hot, and duty, power and lock at tt, moved by little
(startup and channels, same date, commit b2861ed).

3.19 Quadrature core held in the wrong sequence
-----------------------------------------------

The first quadrature core coupled each tank to the other core's tank
through a bare pair, whose drain current lags its gate by only 8 degrees
small-signal at 2.5 GHz (tt). Started in the lower sequence by two kicks a
quarter period apart, with injection off, the cores stayed there for 30 ns
with up to 250 ohm in series with each coupling gate, and with no resistor
a single kick into one tank started the lower sequence at 2.45 GHz against
2.56 GHz for the upper one (code 8, tt, schematic, scratch decks, not
committed). The lag has to outweigh what the pair's own capacitances lead
by, so each coupling gate is now fed through 600 ohm of res_high_po, which
lags the coupling by 72 degrees small-signal. At 400 ohm and above the
wrong start turned within 25 ns at tt (code 8) and within 18 ns at ss_hot
and ff_cold (codes 0 and 15), on the schematic.

3.20 Quadrature phase after injection during start-up
-----------------------------------------------------

The first locked runs of the quadrature bench enabled injection at 10 ns,
before the cores at ss_hot had finished starting from noise (the
divide-by-16 settles at 8.6 to 15 ns there). With the input phases of the
second and fourth runs, the two tanks' amplitudes were left 9 % apart and
the phase of out_q against out_i was -86.4 and -93.4 degrees after 110 ns,
outside the 2 degrees of the phase row, while the runs whose injection came
at phases 0 and 180 read within 0.1 degree (quad bench, ss_hot, extracted
quadrature core at m = 0.27, 2026-12-24, commit 9d4df9f with the runs
lengthened to 110 ns in the working tree). The phase
returned towards -90 degrees with a time constant near 100 ns. Injection now
starts at 25 ns, after the sequence has formed, and the coupling current
rose from 0.8 to 1.0 mA (m = 0.33), because on the schematic at ff_cold a
larger m left less of the error after 60 ns (4.0, 3.4 and 2.9 degrees at
m = 0.15, 0.27 and 0.35). The worst run then reads -88.46 degrees at
ss_hot after 135 ns (quad bench, commit 4b72a20, extracted core).

3.21 Output stage drawn with one gate beside the bias track
-----------------------------------------------------------

In the first floorplan of the drawn output stage the pair's drain node
bias had a track right beside one input gate at the minimum spacing. It
coupled 7 to 10 fF into that gate alone, and the phase margin of the
self-bias loop at tt moved from the schematic's 91.7 degrees to 82.6 or
95.5, depending on which gate lay beside it (outbuf_loop on the
extraction, 2026-12-24). The tracks are now ordered with tail_bias
between the two gates, bias kept 1.6 um clear on each side, and amp_out's
track beside the shared band. The extracted margin is then 85.5 to 100.7
degrees over the five corners, within 2 degrees of the schematic
(signoff/maid_outbuf.toml).

3.22 Drawn divide-by-16 loses counts at 3 GHz
---------------------------------------------

The first floorplan of the drawn divider joined every net's tracks on met2
spines beside the rows, which put 21 to 32 fF of wiring on the first two
stages' nodes (q1 28 fF). q1 then reached only 1.48 V and the divider lost
counts with a 3 GHz clock. Nets now join across a row in the gap between
two cells, each stage has a column of its own, and gate connectors run
along their stubs, which halved the load (7.7 to 9.3 fF). It is still too
much: on the extraction the ratio row fails at four corners with a 3 GHz
clock (signoff/maid_tspc16.toml, 2026-12-24), and the schematic with 8 fF
added on each first-stage node fails as well. The row stands in
signoff/pending, and the divider needs devices that share diffusion or
larger first stages.

3.23 Injection buffer drawn: load width and drive
-------------------------------------------------

The first LVS of the drawn injection buffer refused its loads, because the
layout primitives knew only the kit's five res_high_po widths and drew the
1.5 um loads at 1.41 um. Each load is now drawn at its netlist width with
the next narrower width's procedure, which Magic extracts as the plain
res_high_po with the schematic's w and l. On the extraction the buffer's
drive at 5 GHz falls by about a fifth against the schematic (mixer gate
0.256 V against 0.324 V and tail gate 0.233 V against 0.292 V at tt,
injbuf bench, 2026-12-24). About 20 fF of wiring sits on each of vinj and
iinj, and Magic's extraction gives the two nodes twice the schematic's
junction area, because it puts a whole node's diffusion on the source of
the source-drain-shorted neutralising devices. The drive budgets were
already missed on the schematic and are stretch rows (signoff/pending,
crossings_injbuf_drive); the lock range with the drawn buffer is not run
yet, because the whole circuit's rows still use the schematic buffer.

3.24 Drawn output stage without a clock in the whole circuit
------------------------------------------------------------

The first drawn output stage joined its nets by tracks across the whole
110 um cell, which put 20 to 41 fF of wiring on every signal net (inv1_out
41 fF, gate_n 32 fF), and two tracks ran an inverter's input beside its
own output. On that extraction out swung 0.017 of the supply at tt against
0.94 on the schematic (outbuf_swing, commit d463f07), and the whole
circuit's handover run at tt saw two edges of out where 51 were needed
(channels, same commit). The rows of the whole circuit had run the
schematic stage, and the stage's own row held only the self-bias loop.

The schematic with 2 fF added on every signal net already failed at
ss_cold, so the floorplan alone could not close it. The stage is now one
band in signal order, with each gate crossing its column on li and each
drain on one met2 link, which leaves 4 to 12 fF on the signal nets. The
pair and its n tail are twice their first size, inv1 and inv2 three times,
and inv3 twice with low thresholds. inv1 moved onto the inner rails,
because on the supply it put 1.994 V across XMn1 with fast devices, high
passives and -40 C (stress review, commit 9ca4348), and the rails'
resistors widened to 11 um to hold the swing at ff_hot.

The model bench then stopped at ss_cold, because its probe 12 % above
code 0 left out with 21 to 23 of 52 edges, and once the probes passed,
the runs stepping past the lock edge lost edges as well (16 of 50 in
fit_0_lo95_out3). There the tank beats between 0.25 and 0.52 V at 150 to
300 MHz, and the inverters' 47 kohm bias resistors let each inverter's
bias follow the beat past its threshold. With 8.5 kohm the bias holds,
and a p tail of three times the pair gives the pair the current that the
low-side probe needs at ss_cold. With the resistors alone, scaled in the
extraction to 3, 6 and 8.5 kohm, that probe kept 16, 51 and 45 of its 51
edges (the model bench's own deck rerun at ss_cold, scratch copies not
committed), so neither change is enough by itself. Tails twice as wide
also passed the probes, but cost 0.24 mW at tt (a locked run of the
channels bench, same copies), which the power row does not leave.

3.25 Drawn injection buffer short of the lock range at ss_hot
--------------------------------------------------------------

With the drawn buffer the whole circuit beat at 2.5 % above code 8's
centre at ss_hot (lock index 10.2 against at most 1), while the schematic
buffer locked there. Three loads sat on vinj and iinj beyond the
schematic's: about 20 fF of wiring each, the whole node's diffusion counted
once more on the source of each source-drain-shorted neutralising device
(about 14 fF), and the dummy pair, whose gates sat at vbiasd while
injecting, so that it stayed in triode with its source floating at the
outputs (about 13 fF each at ss_hot, on the schematic too). The input
capacitors' bottom plates also sat on the pair's gates.

The dummy pair's gates now follow goff, so the dummies are off while
injecting, and at 7.5 um they keep the outputs' DC level within 10 mV of
the gated-off state. The input capacitors' bottom plates sit on inp and
inn, the loads are 540 ohm, the pair 32 um, the neutralising devices
11.2 um in fine fingers at the middle of the row, and the tail switches
80 um, because the tail mirror is in triode at ss_hot. The outputs then
carry 13.6 fF of wiring each (injbuf extraction, commit 08ba32c). Halving
the dummies with vbiasd raised 30 mV left a 66 mV step at the outputs at
ss_hot, vbias at 0.825 vdd put the pair in triode, and pairs of 26, 28
and 44 um drove less than 32 um.

With the drawn buffer the model's edges at code 8 and ss_hot fell 1.03 %
below the transistors' on the high side (code8_outside 0.169 against at
least 1, model bench with the schematic output stage, commit 08ba32c).
Much of it is the sweep's code-8 frequency, which sits 0.6 % below a
static code-8 run there (lockrange deck against the model bench's sweep,
same corner), so the model's absolute edges land low on both sides. With
the drawn output stage's heavier load on the tank the same row reads 16.5
(model bench, ss_hot, commit 9be2e37). With every block drawn and the
divider of 3.26 counting, code8_inside reads 0.0383 and code8_outside
10.92 at ss_hot (model bench, ss_hot, commit efd3944). The sweep's offset
against a static run was not measured again.

3.26 Drawn divide-by-16 failing inside the tank's band
------------------------------------------------------

The divider of 3.22 also failed inside the band: on its extraction it
divided by 24 at 2.3 GHz and by 32 at 2.6 GHz at tt, and at ss_hot gave
no div16 edge at 2.3 GHz, while the tank spans 2.00 to 2.76 GHz over
codes 15 to 0 and the five corners. Its rows at code 0 and code 15 missed
at three and two corners (tspc bench, commit d463f07). The divider is now
drawn from its netlist as diffusion chains on one grid of columns, nfets
below and pfets above, so a stack's middle node is bare diffusion and each
net meets one short met1 track. b1 fell from 9.26 to 1.83 fF and a1 from
7.67 to 2.7 fF, and the cell from 896 to 392 um2.

The limit then moved to the clock. At ss_cold the counter branch gives
clk a peak of about 1.25 V at 2.9 GHz, and the NAND clock gate, whose
stacked nfets set a high threshold, lost the short high pulse. A NAND with
two inverters after it, with stage 1 at 1.5 times its width, divided only
to 2.6 to 2.7 GHz at ss_cold, because each inverter shortened the low
phase of clock_gated where the pfets are weak. The gate is now a NOR of
clk and park with a single clk nfet, followed by three inverters sized for
clock_gated's duty at ss_cold, and stage 1's pfets and stage 2 are wider.
It divides by 16 from 0.5 to 2.8 GHz at every corner and stops between
2.80 and 2.82 GHz at ss_cold (scratch sweeps of the tspc bench's drive on
the extraction, commit 3c58b00).

In the whole circuit with every block drawn, that divider gave no div16
edge after the enable at code 0 at tt, ss_cold and ss_hot, and did not
settle at code 15 at ss_cold (startup bench, commit 3d75823). The tspc
bench had clocked it from a kit inverter with 30 ps edges; in maid the
counter branch gives clk edges of 100 to 200 ps in a 375 ps period,
nearly a triangle. The NOR's low threshold left clock_nor high for too
short a time, and at tt on the inner rails clock_2 peaked at 1.06 V, so
clock_gated never fell. A NAND of clk and div_en at mid-threshold (0.84 um
clk nfet on a 4 um div_en nfet, 2.0 um clk pfet) kept clock_gated's duty
within 44 to 55 % at tt, ss_hot and the fast corners. At ss_cold clk
peaked at 1.27 V at code 0, and clock_gated's duty read 77 %. With the
counter branch twice as wide clk reached its rails, but stage 1 still
divided by 24 at 2.59 GHz, because b1 did not discharge and q1 did not
rise within the high phase, until its evaluate devices went to 1.8 um,
its q pull-up to 3.6 um and its a pull-up to 2.0 um, with a clock driver
of 2.4 and 3.4 um. Each step was tried on copies of the extracted netlist
edited by hand, in the startup bench's ten decks (scratch, not committed).

The wider counter branch then loaded inv3_out enough that out dropped
edges of a beating tank at ss_cold: the model bench's probe at -12 % of
code 0 gave 42 to 48 output rises against 51 of the tank, its first
estimate of the low edge read -10.7 %, and its fit stopped for want of a
live output (model bench, ss_cold, commit efd3944). A larger inv3 dropped
more edges, and one drawn with 2 um fingers of the lvt pfet sent ngspice
to its transient operating point at ff_cold, where one channels run took
16 CPU-minutes against 30 s, because signoff's runs leave the kit's
out-of-range bin parameters unclamped (ng_nomodcheck) and the scratch
runs had clamped them. The counter branch is now driven from out at its
first size (0.84 and 1.68 um), which leaves inv3 with the output branch
alone, and the output branch went to 3.6 and 7.2 um so that out reaches
its rails at code 0 at ss_cold with the counter branch on it. The divider
is 499 um2 drawn. In the whole circuit it starts and divides within 3.2 to
12.3 ns at all ten points, the model bench at ss_cold reads code8_inside
0.0092 and code8_outside 35.4, and power at tt is 11.926 mW (startup,
model at ss_cold and channels at tt, commit 88fff61).

The tspc bench then failed at ss_cold (no sixth div16 edge at 2.04, 2.60
and 3 GHz, CI run at commit 88fff61), because its copy of the last
inverter, driven straight from a kit inverter or from a sine, had none of
the IP's self-bias: out's copy stayed low for 370 of 490 ps at 2.04 GHz
and clock_nand never rose. The copy is now driven through copies of XCb
and XRb, as in the IP, and takes clk from its copy of out; the divider
then divides by 16 at every corner's code 0 and code 15 frequencies and
at 3 GHz except at ss_cold, where the 3 GHz row, above that corner's band
(2.59 GHz at code 0), stays in signoff/pending (signoff sim of the tspc
bench at the five corners, commit 877514f).

3.27 Quadrature power and phase spread with the drawn output stages
-------------------------------------------------------------------

With both quadrature cores' output stages drawn and extracted, power at
tt reads 27.83 mW against 27 (CI runs at commits 88fff61 and be1f4bb,
and signoff sim of the quad bench at tt, commit 5b6afe0), against 26.21
mW on the schematic stages (commit 5ee2ead). The stage that was mended
for its wiring (3.24) draws about 0.8 mW more at tt: its pair and n tail
are twice their first size, its p tail three times, and inv1 and inv2
three times. Three attempts at the power row failed:

1. The tails and inv1 and inv2 of both stages at two thirds, on scratch
   copies of the quadrature extraction (the quad bench's locked deck at
   4.8 GHz and tt, commit be1f4bb): 27.44 mW.
2. The tails at half and inv1 and inv2 at two thirds, same deck: 27.22
   mW. Neither was run against the single circuit's rows at ss_cold,
   where the tails set the model bench's margin (3.24).
3. The coupling tail at six and at seven 100 uA units (0.6 and 0.7 mA, m =
   0.2 and 0.23) in place of ten, drawn and extracted (make core), quad
   bench at tt and ss_hot on the working tree of commit 5b6afe0, not
   committed: power at tt 26.54 and 26.87 mW, which meets the row, but
   the phase row then missed at ss_hot, -92.13 and -92.07 degrees against
   -92 (-91.86 at 1.0 mA), in the run whose injection starts at 270
   degrees. There the two tanks' amplitudes still differ by 5 % (0.414
   and 0.395 V) 110 ns after the injection, after a slow exchange of
   amplitude between the cores, and each output stage's delay follows its
   tank's amplitude: the tanks stand at -90.78 degrees while the outputs
   read -92.13.

In a split of the supply current at tt (the locked deck at 4.8 GHz with a
sense source on each block, 15.46 mA in all), the centre taps carry 4.15
and 4.22 mA (each core's tail and its coupling's 1.0 mA), the cores' own
bias 0.53 and 0.43 mA, the two injection buffers 2.03 and 2.05 mA, and the
two output stages 0.95 mA each with the inner rails' other loads. The coupling current is the one lever inside the variant, and it
trades the power row against the phase row at ss_hot. The coupling tail
stays at 1.0 mA and the power row stays in signoff/pending.

The phase over five mismatch samples also misses at one sample, -86.24
degrees at tt sample 2 against -93 to -87 (samples -92.56 to -86.24,
quad_matching at tt, commit 5b6afe0). In sample 2 the tanks stand at
-89.73 degrees, and the output stages put 4.2 ps (3.5 degrees) between
the tanks' zero crossings and the outputs' rising edges, core Q's stage
being the faster (the same five samples rerun with the tanks saved). Two
drawn output stages alone on shared inner rails, both driven by one tank
waveform from the quadrature run and loaded as in maid_quad, differ by
1.33 ps (1.12 degrees) one sigma over 20 fixed-seed samples at tt; per
10 mV of threshold, the rising edge moves 0.8 ps for inv3's n device and
for the output branch's p device, 0.5 ps for either of inv1's and for the
pair's n device, and 0.35 ps for inv2's n device (scratch decks on the
extraction, nominal). Over the five samples core I's stage spread by 0.75
ps one sigma and core Q's by 2.0 ps, which the stages alone do not
account for; that was not resolved. Three attempts:

1. The coupling tail at 0.6 mA (as above): -93.70 to -85.64 degrees.
2. The coupling tail at 0.7 mA: -91.32 to -85.79 degrees.
3. inv1, inv2, inv3 and the output branch at twice their width in both
   stages, on scratch copies of the sample decks' netlists run by hand
   with the row's seeds: -92.32 to -89.80 degrees, within the row, though
   with a mean of -91.6 degrees; with the pair doubled as well, one sample
   read -94.53. The doubled inverters draw 0.35 mW more a stage at tt
   (the stage alone, driven at 0.55 V peak differential and 2.4 GHz), and
   maid, whose power row holds at 11.926 mW against 12, has 74 uW to give.

Over 50 fixed-seed samples on the drawn stages the phase has a sigma of
1.59 degrees and 5 samples lie outside the row, sample 2 the farthest
(make quadmismatch at commit 9301dcb). The row stays in signoff/pending:
a spread that meets it needs output stages with about twice the
inverters' area, which neither maid's power row nor the variant's can
carry.

3.28 Drawn divide-by-16 at the band's top on the narrowest rails
-----------------------------------------------------------------

Calibration searches every code, so the divider must divide by 16 at code
0, the band's top, wherever the IP runs. With slow devices just above the
rail selector's threshold the inner rails are engaged, and their drop
(146 and 137 mV a side at 1.79 V and 125 C) leaves the divider and its
clock a span of 1.51 V, less than the shorted rails leave at 1.62 V
(1.55 V). With low passives the top rises to 2.68 to 2.72 GHz. At none of
these crossings did the drawn divider divide by 16 at codes 0 and 1. The
start-up deck, run at five crossings on the blocks of commit 400ff3c
(signoff sim, 2026-12-25, tank periods in each div16 period after 25 ns
counted by a scratch copy of its post script), gave at codes 0 and 1:
62.3 and 36.2 with slow devices at 1.79 V and -40 C (high passives), 65.6
and 34.9 at 125 C, 32.0 and 24.0 and 90.0 and 41.7 with low passives at
1.79 V at -40 and 125 C, and 51.3 and 32.0 with low passives at 1.62 V and
125 C. The sign-off corners hold slow devices at 1.62 V with high
passives, where the rails are shorted and the top is lowest, so no row
had run there.

The cause lies in the divider and its clock, not in the rails' level. A
scratch bench (the output stage, rail selector, divider, control-line
buffers and injection buffer from the extractions, the tank nodes driven
by a 0.5 V peak differential sine) found the divider's highest clock at
slow devices and 1.79 V near 2.35 GHz at 125 C and below 2.5 GHz at -40 C.
On ideal rails 1.505 V apart, clocked by an ideal pulse with 60 ps edges,
the drawn divider failed at 2.6 GHz at -40 C for every duty from 35 to
65 %: standard nfets at -40 C leave too little overdrive on that span for
stage 1 to pull b1 and q1 down within a phase. Low-threshold nfets made it
divide to 2.8 GHz at -40 and 125 C for duties of 45 to 55 %. The divider on
the whole 1.79 V divided to 2.8 GHz too, but the span is held by the
terminal stress at 1.98 V, where the divider already reaches 1.955 V on
the engaged rails, so the rails stay. In the whole circuit the counter
branch, a small inverter driven from out, gave clk edges of 100 to 200 ps,
and in the scratch bench the clock gate's duty drifted far from 50 %
across the crossings, as its threshold moved against clk's slow swing.

Three attempts failed before the mend, each on scratch copies of the
extractions in the scratch bench:

1. The counter branch at twice and three times its width: slow devices
   at 1.79 V and -40 C divided at 2.6 GHz, but at 125 C they failed at
   2.6 GHz (24 and 25 tank periods a div16 period).
2. Low-threshold nfets in stage 1 alone, and in every stage and the clock
   buffers, with the counter branch's clock: no crossing held at 2.8 GHz
   (2.7 GHz for stage 1 alone, where clock_gated stood high).
3. out as the clock with standard nfets: 125 C held to 2.8 GHz, -40 C
   failed from 2.5 GHz (24 tank periods a div16 period).

The mend takes all three levers that the scratch runs isolated. out, whose
output branch gives the IP's sharpest edge, clocks the divider directly,
and the counter branch is gone; every nfet of the divider has the low
threshold, drawn under one lvtn shape; and the clock gate's pfet is 1.7
um, so its threshold sits near the middle of out's swing at -40 and 125 C.
With the clock gate's pfet at 2.0 um the crossings at 1.79 V and -40 C
failed (clock_gated's duty 58 and 59 %), and at 1.5 um those at 1.79 V
and 125 C did (27 and 28 %). The whole circuit then divided by 16 at
codes 0 and 1 at the five crossings above (signoff/maid_crossings.toml in
make check on the blocks of commit 2057294).

That make check found one more failure. out now carries the divider's
clock gate (3.3 fF parked, drawn) and its 5 fF wire in place of the
counter branch's gates, and in the model bench at ss_cold a run at code 0
beating 0.75 % beyond the high lock edge (5.415 GHz in) gave 6 full-swing
edges of out in its last 50 periods against the 25 that a live output
needs, so the fit stopped. The same deck without the 5 fF wire, or with a
fourth finger in the output branch, gave 49 (scratch copies of the deck).
The output branch is now 4.8 and 9.6 um in four fingers, so out keeps its
rails with the divider's real load on it. In the scratch bench the wider
branch also lifted out's high at 2.72 GHz with slow devices and low
passives at 1.62 V and -40 C from 1.29 to 1.35 V. The figures of the
whole mend are in doc/crossings.rst, section 6.

One crossing stays unmet: slow devices with low passives at 1.62 V and
-40 C, where code 0 runs at 2.72 GHz. There, in the scratch bench, the
output stage's out peaks at 1.29 V on rails 1.58 V apart and is high for
about a third of each period, and the clock gate's duty follows. With the
mend and the three-finger output branch the whole circuit gave no div16
edge at code 0 and 49.1, 26.0 and 19.0 tank periods a div16 period at
codes 1 to 3 (signoff sim of the divratio bench at that crossing, on the
blocks of commit 2057294). With four fingers out peaks at 1.35 V, and the
divider gives one div16 edge after 18 ns at code 0 and 22.0 tank periods
a div16 period at code 1, and divides by 16 from code 2 (2.61 GHz) down
(signoff run of signoff/maid_crossings.toml and signoff sim of its bench
at codes 1 to 4, commit 7fbeda8's blocks). The counter branch at twice its
width (clock_gated's duty 11 %) and the clock gate's pfet at 1.5 um with
low-threshold nfets (75 %) failed there too at 2.72 GHz. Its row stays in
signoff/pending, and the datasheet states that calibration fails at that
crossing near the band's top.

The output stage's own decks (the outbuf bench, its row deck and its swing
deck) then failed gmin and source stepping at ff_cold, because out
self-biases to mid-supply at the operating point and the divider's clock
sits there with it, and ngspice fell back to its transient solution for
20 CPU-minutes and more (make check on the blocks of commit 2057294). A
1 Tohm shunt from every node to ground (rshunt) lets the operating point
converge in 1.7 s there (a copy of the deck's operating point); the
whole-circuit harnesses carry it too. It did not save the whole circuit
with div_en high at the operating point: in the CI run at commit 7fbeda8
the sweep decks at tt and the planted fault fixed_cap_unsplit's start-up
run at tt fell back to the transient solution, the latter for over 13
CPU-minutes, and the run was stopped past its wall-time budget. The
testbenches' div_en now starts low and rises in the first 100 ps, as the
IP starts with its divider parked, and that deck's operating point
converges in 0.9 s.
