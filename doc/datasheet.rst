=====================================================
maid, self-calibrating injection-locked divide-by-two
=====================================================

1. Description
==============

maid divides a differential 4.6 to 5.0 GHz VCO signal by two on SKY130
(sky130A, 1.8 V devices) and returns a CMOS half-rate clock for the
synthesizer of a 2.4 GHz radio. The divider is an LC oscillator near
2.4 GHz that is injection-locked to its input. A 4-bit MIM bank retunes
the tank on each channel change, because no single setting covers the
band at every corner. Before a channel is used, the calibration logic
gates the injection off, counts the free-running output through a TSPC
divide-by-16 over 64 cycles of the 50 MHz reference, and searches for the
bank code whose count is nearest the target on its pins.

Injection is time-interleaved and dual. The VCO's true phase drives an
NMOS mixing device across the tank, which pulls hardest near the output's
crossings, and its complementary phase drives the tail, which injects
hardest near the output's peaks. Driven 180 degrees apart, the two
injections add (section 4.3).

The blocks and their signals are shown below.

.. code-block:: text

    VCO, 100 ohm diff.                       coil 2 nH, Q 10 (lumped, off core)
    inp/inn --> maid_injbuf --vinj--> maid_lc <--tp/tn--> maid_bank <-- maid_ctlbuf <-- code[3:0]
               (CML, inj_en) --iinj-->  (pair, tail, mixer) <--------- maid_ctlbuf <-- en
                                             | tp/tn (AC-coupled)
                                             v
                                       maid_outbuf --> out (CMOS, f/2)
                                       (inner rails vdd_l, vss_l) <-- maid_railsel <-- en, div_en, inj_en
                                             | out, as the divider's clock
                                             v
                        div_en --> maid_tspc16 --> div16 --> maid_cal (RTL) <-- ref_clk, target[7:0], start, en
                                                                 +--> code, inj_en, div_en, done, out_of_range

The drawn core, maid_core, holds maid_lc and maid_bank. The coil is off
the core and modelled as two coupled halves with a centre tap.

The output stage's inverters run between inner rails, vdd_l and vss_l,
that their own current holds 100 to 125 mV inside the supply when locked
at 4.8 GHz (the channels bench's locked decks at tt, ff_cold and ff_hot
rerun with the rails saved, commit be1f4bb), so that no
device sees more than 1.98 V at the top of the supply range, where every
rail-to-rail edge overshoots its rail. The divider, the injection
buffer's enable gates, the bank's divider feeds and maid_ctlbuf, which
buffers the core's enable and code lines, share them. A rail selector,
maid_railsel, shorts the rails to the supply below a threshold and
engages them above it. The threshold is a bandgap sum of a substrate PNP
pair scaled by resistor ratios, so it follows neither the process nor the
resistor corner: it rises through 1.754 to 1.782 V and falls through 1.739
to 1.768 V over the sign-off corners and crossings, with 15 mV of
hysteresis and 6.5 to 8.3 mV one sigma of mismatch (make threshold and
30 mismatch samples at tt and at the two extreme crossings, schematic,
commit bc872e8). The
decision is latched while the IP is idle (en low, or div_en and inj_en
both low) and held from the start of calibration to the next idle state,
so the rails never change while the divider counts or the output is
locked. Once the selector has settled while the IP is idle after
power-up, the rails are engaged at 1.98 V and shorted at 1.62 V, where
the output stage and the divider need the whole supply. The selector's
decision takes time to settle after a supply ramp, and a calibration that
starts before it has settled latches the unsettled decision, so a
calibration that starts soon after a fast supply ramp can latch the
shorted rails at 1.98 V, where they stay until the IP is next idle.

2. Pins
=======

The IP is used through the pins below. Digital pins are 1.8 V CMOS, driven
by or into sky130_fd_sc_hd cells.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - inp, inn
     - in
     - VCO signal, 300 mV peak differential (source EMF), 100 ohm
       differential source, any common mode (AC-coupled inside)
   * - iref
     - in
     - 100 uA bias current, flowing from vdd into the IP
   * - en
     - in
     - oscillator enable
   * - ref_clk
     - in
     - 50 MHz reference
   * - rst_n
     - in
     - asynchronous reset, released synchronously in each clock domain
   * - start
     - in
     - calibration request, one ref_clk cycle, also taken after reset
   * - target[7:0]
     - in
     - target count N, output frequency N x 12.5 MHz (184, 192 and 200 for
       4.6, 4.8 and 5.0 GHz)
   * - out
     - out
     - half-rate clock, drives a sky130_fd_sc_hd__inv_4 and 10 fF
   * - done, out_of_range, code[3:0]
     - out
     - calibration finished, target outside the bank, chosen code

3. Operating conditions
=======================

Every figure of section 4 holds over the conditions below. The five
sign-off corners combine them as listed in signoff/maid.limits.toml.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - Supply vdd (V)
     - 1.62
     - 1.8
     - 1.98
   * - Junction temperature (C)
     - -40
     - 27
     - 125
   * - Input frequency (GHz)
     - 4.6
     - 4.8
     - 5.0
   * - Input level (mV peak differential, source EMF)
     -
     - 300
     -
   * - Reference frequency (MHz)
     -
     - 50
     -

The corners are tt (1.8 V, 27 C), ss_cold and ss_hot (slow devices,
1.62 V, -40 and 125 C, high passives), and ff_cold and ff_hot (fast
devices, 1.98 V, -40 and 125 C, low passives).

4. Electrical characteristics
=============================

4.1 Sign-off figures
--------------------

The table below gives every row with its worst figure over the corners,
from the sign-off runs that CI made at commit da8c5f5 on 2026-12-26
(signoff 1.6c). Transistor rows simulate the drawn core (maid_core,
merged fingers), injection buffer, output stage and divider from their
extractions, with the control-line buffers and the rail selector on their
schematics; the terminal stress rows run on the schematic throughout, at
the four fast 1.98 V corners. Calibration rows run the RTL on the model
with each corner's free-running table from the transistor sweep. Stretch
rows gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 44 14 12 12 18

   * - Row
     - Limit
     - Worst
     - Corner
     - From
   * - Whole circuit divides by two, locked at 4.8 GHz after calibration (transistors)
     - at most 1
     - 0.0031807
     - tt
     - drawn blocks extracted
   * - Locked at 4.6, 4.8 and 5.0 GHz and 0.5% either side, 300 mV peak differential, after calibration (transistors)
     - at most 1
     - 0.06605
     - ss_hot
     - drawn blocks extracted
   * - Output duty cycle, locked at 4.8 GHz (transistors) (%)
     - at least 45, at most 55
     - 54.277
     - ss_hot
     - drawn blocks extracted
   * - Supply power, locked at 4.8 GHz with the counter parked (transistors) (mW)
     - at most 12
     - 11.914
     - tt
     - drawn blocks extracted
   * - Output duty cycle, locked at code 8, over mismatch samples (transistors) (%)
     - at least 45, at most 55
     - 52.639
     - tt sample 12
     - drawn blocks extracted
   * - Oscillation starts and the divide-by-16 toggles, injection off, codes 0 and 15 (transistors) (ns)
     - at most 50
     - 12.76
     - ss_hot code=15
     - drawn blocks extracted
   * - Free-running output at code 0 (transistors) (GHz)
     - at least 2.5
     - 2.5522
     - ss_hot code=0
     - drawn blocks extracted
   * - Free-running output at code 15 (transistors) (GHz)
     - at most 2.3
     - 2.2269
     - ff_cold code=15
     - drawn blocks extracted
   * - Largest frequency step between adjacent codes (transistor sweep) (%)
     - at most 1.5
     - 2.619
     - ss_hot
     - drawn blocks extracted
   * - At code 8, locked 2.5% either side of the centre input frequency (extracted core)
     - at most 1
     - 0.29619
     - ss_hot
     - drawn blocks extracted
   * - At code 8, locked 5% either side of the centre input frequency (extracted core)
     - at most 1
     - 37.052
     - tt
     - drawn blocks extracted
   * - Free-running output after calibration against its target, every target of the band (model) (%)
     - at most 1.5
     - 1.0326
     - ss_hot
     - model, on the transistor sweep
   * - Calibration time, every target of the band (model) (us)
     - at most 20
     - 7.09
     - tt
     - model, on the transistor sweep
   * - At code 8, transistors lock at the model's edges moved 1% inward
     - at most 1
     - 0.043283
     - ss_hot
     - drawn blocks extracted, against the model
   * - At code 8, transistors fail to lock at the model's edges moved 1% outward
     - at least 1
     - 13.29
     - ss_hot
     - drawn blocks extracted, against the model
   * - Output stage self-bias within 2% of its final value after a 1 us supply ramp (transistors) (ns)
     - at most 50
     - 0
     - tt
     - drawn output stage extracted
   * - Phase margin of the output stage's self-bias loop (transistors) (deg)
     - at least 60
     - 76.333
     - ss_cold
     - drawn output stage extracted
   * - Self-checking calibration bench around the model, failed checks
     - at most 0
     - 0
     - tt
     - logic on the model
   * - Bank codes that the calibration bench reaches as results
     - at least 16
     - 16
     - tt
     - logic on the model
   * - Outputs still unknown after reset
     - at most 0
     - 0
     - tt
     - logic in Icarus
   * - Worst setup slack of the routed logic, slow and fast corners (ns)
     - at least 0
     - 0.5093
     - tt
     - logic flow
   * - Worst hold slack of the routed logic, slow and fast corners (ns)
     - at least 0
     - 0.1383
     - tt
     - logic flow
   * - Routing violations of the logic
     - at most 0
     - 0
     - tt
     - logic flow
   * - Locked after div_en falls and inj_en rises at the calibrated code, last 50 periods (transistors)
     - at most 1
     - 0.0067971
     - ss_hot
     - drawn blocks extracted
   * - From inj_en rising to the first window of 50 locked periods (transistors) (ns)
     - at most 100
     - 2.3606
     - ff_cold
     - drawn blocks extracted
   * - Free-running frequency in the calibration state against the locked state's bias, codes 0 and 15 (transistors) (%)
     - at most 0.05
     - 0.027631
     - ff_cold
     - drawn blocks extracted
   * - At code 8, locked 2.5% either side of the centre input frequency, drawn core extracted
     - at most 1
     - 0.050754
     - ff_hot
     - extracted core
   * - Worst gate-source, gate-drain or drain-source voltage of any MOS, locked at 4.8 GHz (transistors, schematic) (V)
     - at most 1.98
     - 1.98
     - ff_cold
     - schematic (whole circuit)
   * - Worst gate-source, gate-drain or drain-source voltage of any MOS, divider counting at code 0, injection off (transistors, schematic) (V)
     - at most 1.98
     - 1.98
     - ff_cold
     - schematic (whole circuit)

The mean locked tail current, read through the coil's centre-tap lead, is
2.96 to 3.41 mA at 4.8 GHz (lowest at ss_hot, highest at ff_cold, 3.17 mA
at tt), and the whole circuit draws 9.69 to 14.74 mW there (the power row
holds at the typical corner only, as specified; channels bench, CI run at
commit 88fff61). The steps near the top
of the band are the largest, because a binary bank of equal capacitance
steps moves the frequency most where the tank capacitance is least.

Locked, the worst terminal difference, 1.98 V, is on the gates of the
core's two always-on enable replicas, tied to vdd; every other device
stays at or below 1.965 V (rail selector), with the divider at 1.955 V and
the output stage at 1.893 V. With the divider counting at code 0 on
engaged rails the worst device is again the replica at 1.98 V, and the
divider reaches at most 1.927 V (stress and stress_cal at the four fast
corners, CI run at commit 88fff61, schematic). The worst junction reverse
bias is 2.322 V, on the tank nodes, against the breakdown parameter bvs of
11.7 V in the kit's nfet_01v8 model card (same runs).

4.2 Curves
----------

The records of the lock range at code 9 and of the model check were made
at commit 155264b with every drawn block extracted. The record of the
calibration sweep was made at commit 917451b and was not rerun since the
core's tail lost two units (3.0 mA nominal), the injection buffer its
one (2.1 mA) and the blocks were drawn, so its figures are those of the
earlier netlist. The record of the two injections' shares (section
4.3) was made at commit a197de1, before the inner rails; its injection
buffer differs from the one signed off in the width of the two
neutralising devices (9 um against 13.3 um), which lowers the buffer's
drive by about 1 % (0.2206 against 0.2158 V on the mixer gate, injbuf
block bench, ff_high_passives_hot, schematic), and its output stage ran
on the whole supply.

The tuning curve below is the free-running output of every code at the
five corners, from the transistor sweep of the tuning bench with every
drawn block extracted (CI run at commit 88fff61, 2026-12-25).

.. image:: tuning.png

The lock range at code 9 was found by bisection of the input frequency to
0.1 % on each side (make lockrange CODE=9 CORNERS=all, every drawn block
extracted, commit 155264b with only the model-check records changed,
doc/records/lockrange_code9.txt). The plot gives the
lock index of every trial against the input frequency's offset from
twice the free-running frequency.

.. image:: lockrange.png

The edges at code 9 are given below (same record). The lock range is
narrowest at the hot corners, where the tank's Q and the injection
buffer's drive are lowest.

.. list-table::
   :header-rows: 1

   * - Corner
     - f0 (GHz)
     - Lower edge (%)
     - Upper edge (%)
     - Half-width (%)
     - Centre offset (%)
   * - tt
     - 2.27142
     - -5.44
     - +4.19
     - 4.81
     - -0.62
   * - ss_cold
     - 2.19568
     - -7.38
     - +5.12
     - 6.25
     - -1.12
   * - ss_hot
     - 2.15628
     - -3.31
     - +2.94
     - 3.12
     - -0.19
   * - ff_cold
     - 2.37672
     - -6.81
     - +5.50
     - 6.16
     - -0.66
   * - ff_hot
     - 2.33814
     - -3.38
     - +3.00
     - 3.19
     - -0.19


The output locked at 4.8 GHz at the typical corner is shown below
(channels bench, CI run at commit 88fff61, 2026-12-25, drawn blocks
extracted).

.. image:: locked_4g8.png

The duty cycle at 4.8 GHz at the five corners and over the 20 mismatch
samples at code 8 and tt is shown below (channels and matching benches,
CI run at commit 88fff61, 2026-12-25, drawn blocks extracted).

.. image:: duty.png

4.3 Dual injection
------------------

The share of each injection was recorded at ss_cold and ff_hot by moving
one coupling capacitor at a time from the buffer's output to its gate's
own bias (make dr1, on the extracted core,
doc/records/dr1_injection_share.txt).

.. image:: injection_share.png

The table below gives the edges in 0.5 % steps (extracted core of commit
a197de1, 2026-12-23).

.. list-table::
   :header-rows: 1

   * - Corner
     - Injection
     - Lower edge (%)
     - Upper edge (%)
   * - ss_cold
     - voltage only
     - -5.0
     - +3.0
   * - ss_cold
     - current only
     - -3.0
     - +2.5
   * - ss_cold
     - both
     - -9.0
     - +5.5
   * - ff_hot
     - voltage only
     - -2.0
     - +1.5
   * - ff_hot
     - current only
     - -2.0
     - +1.5
   * - ff_hot
     - both
     - -4.0
     - +3.0

With both injections each edge lies at or beyond the sum of the single
edges, so the injections add. The voltage injection pulls the locked
centre down, which is why the mixer reaches the tank through 2 pF coupling
capacitors (doc/failures.rst, 3.9).

5. Calibration
==============

The first calibration after power-up must wait, with the IP idle, until
the rail selector has settled (section 1). The settling time after a
supply ramp has not been measured, so no figure for the wait is given.

The calibration runs on ref_clk. After start (or the release of reset
with en high) it gates the injection off, enables the divide-by-16 and
waits 4 cycles for the oscillator. Each trial loads a code, waits 2 cycles,
counts div16 over a 64-cycle window and waits 3 cycles before it reads the
count. The search is a 4-bit successive approximation for the highest code
whose count is not below the target, and a fifth trial measures the other
code of the bracketing pair, so the nearer of the two is kept (the lower
code on a tie). Then div_en falls, inj_en rises and done is set. If the
target lies beyond the end codes, the end code is kept and out_of_range is
set. The timing is given below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Step
     - ref_clk cycles
     - Time (us)
   * - Wake after start
     - 4
     - 0.08
   * - One trial (settle, window, read)
     - 69
     - 1.38
   * - Whole search, five trials
     - 349
     - 6.98

With a step s between codes and one count of resolution q (1/192), the
worst error after calibration is (s + q)/2. The error of every target from
184 to 200 at the five corners is recorded by make calsweep
(doc/records/calsweep.txt) and plotted below.

.. image:: calsweep.png

Every target calibrates within 1.318 % (target 189 at ss_hot), no target
is out of range, and every calibration takes 7.09 us (make calsweep, on
the extracted core's sweep, commit 917451b). The worst per corner is given
below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst error (%)
     - At target
   * - tt
     - 0.846
     - 198
   * - ss_cold
     - 1.148
     - 200
   * - ss_hot
     - 1.318
     - 189
   * - ff_cold
     - 0.822
     - 192
   * - ff_hot
     - 0.681
     - 186

Each count carries up to one count of quantisation (0.52 %), so two
bracketing counts can tie, and the worst error lies near s/2 + q rather
than (s + q)/2.

The search visits code 0, so the divide-by-16 must count at the band's
top wherever the IP runs. Besides the five corners, the whole circuit
divides by 16 at codes 0 and 1 with slow devices at 1.79 V, just above
the rail selector's threshold, where the inner rails leave the divider
their narrowest span (high and low passives, -40 and 125 C), and with slow
devices and low passives at 1.62 V and 125 C (signoff/maid_crossings.toml;
figures in the crossings record). With slow devices and low passives at
1.62 V and -40 C, where code 0 runs at 2.72 GHz, the divider does not
divide by 16 at codes 0 and 1 (2.72 and 2.66 GHz), so calibration fails
there at the top of the band: a trial at those codes counts too few
div16 periods, and the search can end at the wrong code or at code 0 with
out_of_range. It divides by 16 from code 2 (2.61 GHz) down. That row
stays in signoff/pending (section 9).

5.1 End of calibration
----------------------

The end of calibration is run on transistors at every corner by the
channels bench, after its own calibration: the divider counts at the code
that calibration picks for 4.8 GHz, then div_en falls and inj_en rises
together, each behind a kit buffer's output resistance, and the output
locks. The free-running
frequency is also compared at codes 0 and 15 between the calibration
state and the locked state's bias (div_en low, inj_en high, no input), in
two 150 ns runs from the same start. The figures below come from the CI
run at commit d4ee41a (extracted core). The lock time is the start of the
first window of 50 locked periods after inj_en rises.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lock index, last 50 periods
     - Time to lock (ns)
     - Shift at code 0 (%)
     - Shift at code 15 (%)
   * - tt
     - 0.0052
     - 0.14
     - -0.0248
     - +0.0012
   * - ss_cold
     - 0.0036
     - 1.31
     - +0.0110
     - +0.0048
   * - ss_hot
     - 0.0126
     - 1.68
     - +0.0062
     - +0.0017
   * - ff_cold
     - 0.0027
     - 1.12
     - -0.0114
     - +0.0034
   * - ff_hot
     - 0.0023
     - 0.10
     - -0.0191
     - +0.0007

The output locks within 1.7 ns (four output periods) of inj_en, because calibration leaves
the tank within 1.5 % of its target. At every corner the two states'
frequencies differ by at most 0.025 %, against 0.05 %.

6. Lock model
=============

model/maid_model.sv is a timed real-number model for Icarus. It turns the
bank code into a free-running frequency f0 from a table measured on the
transistors, produces div16 edges, and with injection on integrates the
phase law of the locked tank in time, so that it locks, slips or beats.
Its output out follows the tank phase theta.

The law is written in the detuning x = (fin/2 - f0)/f0 and the tank's
phase phi against the injection drive, with psi = phi - phi0:

.. code-block:: text

    dphi/dt = 2 pi f0 (x - delta - g(psi))
    g(psi)  = gamma cos(psi) + A sin(psi) / (1 + K cos(psi))

A is the half-width of the lock range, K the strong-injection term (the
swing rises and falls with the lock phase), delta the centre offset and
gamma a term that lets the upper and lower edges differ beyond the
centre offset. A locked point satisfies x = delta + g(psi), so the edges
are delta + min g and delta + max g. With gamma = 0 they are
delta -/+ A / sqrt(1 - K^2).

The parameters come from the model bench (benches/model.py) at each
corner. Two runs 12 % outside the lock range at codes 0 and 15 give a
first estimate of each side from the beat, two locked runs a side reach
0.45 and 0.9 of it, and a third goes to 0.95 of the edges of a first-form
fit of those four. From there each side steps outward by 0.75 % while it
stays locked, at most four times, because the first-form edges can fall
more than 1 % short of the transistors'. The law is fitted to every
locked phase by least squares, with gamma kept only where it halves the
residual, and the residual is printed and bounded at 0.3 %. The fitted
shape is then scaled and shifted so that its edges at codes 0 and 15 fall
in the middle of each side's bracket, between the outermost locked run and
the first unlocked run beyond it, because the law's own extrapolation past
its last locked point can miss by more than 1 %. The model's own edges at
codes 0 and 15 must enclose every locked fitting point, within the fit's
residual or twice the edge search's resolution. The model interpolates every parameter in
tank capacitance (1/f0^2) between codes 0 and 15. The edges at code 8,
which the fit never uses, come from maid_model.sv itself in Icarus, and
the transistors are run 1 % inside and outside them.

The fitted laws at tt are given below (make model-check, tt, every drawn
block extracted, commit 155264b, doc/records/model_check_tt.txt). gamma
was needed at neither code there. At ss_hot it was kept at code 15 (0.012)
and not needed at code 0 (make model-check, ss_hot, commit 155264b with
only the tt record changed, doc/records/model_check_ss_hot.txt).

.. list-table::
   :header-rows: 1

   * - Code
     - A
     - K
     - phi0 (rad)
     - delta
     - Residual (%)
   * - 0
     - 0.0414
     - 0.054
     - 1.688
     - -0.0061
     - 0.010
   * - 15
     - 0.0473
     - 0.151
     - 1.541
     - -0.0095
     - 0.006

The model's edges at code 8 are compared below with the transistors',
which the edge bench found by bisection to 0.1 % (the same two
model-check runs). Percentages are of twice the free-running frequency at
code 8.

.. list-table::
   :header-rows: 1

   * - Corner
     - Edge
     - Model (%)
     - Transistors (%)
     - Difference (%)
   * - tt
     - low
     - -5.29
     - -5.12
     - -0.18
   * - tt
     - high
     - +3.69
     - +4.38
     - -0.66
   * - ss_hot
     - low
     - -3.65
     - -2.88
     - -0.80
   * - ss_hot
     - high
     - +2.58
     - +3.25
     - -0.65

The model lies 0.2 to 0.8 % wide of the transistors on the low side and
0.7 % short on the high side at tt and ss_hot, inside the 1 % of the
code-8 rows, which hold at all five corners in CI. At ss_hot the
transistors lock from -2.88 to +3.25 % of twice code 8's free-running
frequency, so the lock_range row's 2.5 % either side holds there with the
drawn injection buffer. The model's own edges at codes 0 and 15 enclose
every locked fitting point. The centre offset delta and the half-width
leave a positive lock margin at codes 0 and 15 at every corner after the
1.2 % calibration error and the 0.5 % channel offset (model bench, CI run
at commit be1f4bb), least 0.65 % at code 0 and ss_hot.

.. image:: model_check.png

7. Layout
=========

The drawn core, maid_core, is drawn by layout/maid_core.py from the sizes
in spice/, with the kit's Magic device cells. The cross-coupled pair is a
common centroid with dummies, the tank halves and the mixer's coupling
capacitors are mirror images, and the tail units, injection fingers and
degeneration resistors stand in arrays with dummies. The tank trunk runs on
met5 and met4 with 0.045 ohm a side at 125 C, lumped in the coil's leads,
and the pair's fingers are 5 um, contacted at both ends.

The core measures 126,009 um2 and carries 4,120 fF of extracted wiring
capacitance. It passes DRC in KLayout and Magic and LVS against
spice/maid_core.spice (signoff/maid_core.toml, CI run at commit 917451b).
The wide devices of the schematic carry the drawn finger count as nf, so
the schematic and the extraction model the same fingers. The plot below
was drawn by layout/plot.py from the built GDS.

.. image:: maid_core_layout.png

The other analog blocks are drawn too, each by a script of its own in
layout/ from the sizes in spice/, with the primitives that the layout
scripts share in layout/primitives.py. Each has a configuration of its own
that holds its rows on its extraction at the five corners, DRC in KLayout
and Magic, LVS and its LEF abstract (make lef), as the table below gives
(each configuration's signoff run in the clean-clone CI run at commit
da8c5f5, 2026-12-26; the divider's bench copies the output stage's last
inverter with its coupling capacitor and bias resistor, and its output
branch, whose output clocks the divider as out does in the IP). The rows of the whole
circuit simulate the injection buffer, output stage and divider from their
extractions; the control-line buffers run there from their schematic, and
the rail selector is not drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 20 16 40 24

   * - Block
     - Area (um2)
     - Rows on the extraction
     - Result
   * - maid_injbuf
     - 11,614
     - feedthrough with injection off, at most -30 dB
     - -34.71 dB worst (ss_hot), met
   * - maid_outbuf
     - 3,894
     - phase margin of the self-bias loop, at least 60 degrees; swing of
       out over the supply from a tank-level drive, at least 0.85
     - 76.33 degrees worst (ss_cold) and 0.861 worst (ff_hot), met
   * - maid_ctlbuf
     - 429
     - bit 3's line settled into one bank's switches, at most 5 ns
     - 2.098 ns worst (ss_cold), met
   * - maid_tspc16
     - 499
     - ratio with a 3 GHz clock and at each corner's code 0 and code 15
       frequencies, 15.99 to 16.01
     - 16 at every corner, met

8. Quadrature variant
=====================

maid_quad returns two half-rate clocks 90 degrees apart for a radio whose
mixers need I and Q. It holds two quadrature cores, maid_qcore, each with
its own coil, injection buffer and output stage, one set of control-line
buffers that drives both banks with one code, the rail selector, and one
divide-by-16 on core I. The calibration logic and the model are maid's,
calibrating on the coupled pair's own free-running table. Core Q's
injection buffer takes inp and inn swapped, so its injection at 2f is 180
degrees from core I's and it locks 90 degrees from core I at f, with the
drive of maid's single core.

Injection leaves the sign of the 90 degrees free, so each tank also carries
a coupling pair driven by the other core's tank, core I's in phase and core
Q's in anti-phase. Of the two sequences that solve the coupled equations,
the one with out_q lagging lies above the tank's resonance and the other
below it. Each coupling gate is fed through 600 ohm, which lags the
coupling by 72 degrees small-signal, and a lagging coupling supplies energy
to the upper sequence and takes it from the lower one, so the upper
sequence starts and a wrong start turns round. The coupling pair has a tail
of its own, 1.0 mA against the core's 3.0 mA (m = 0.33). maid_qcore carries
its own fixed capacitors, trimmed from 11.8 to 10.6 um a side for the
coupling's load. Core I's quadrature core returns a copy of its 100 uA
reference for core Q, so the variant takes one iref.

The variant's pins are maid's (section 2) except for the outputs below.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Pin
     - Direction
     - Description
   * - out_i, out_q
     - out
     - half-rate clocks in quadrature, out_q lagging out_i by 90 degrees,
       each driving a sky130_fd_sc_hd__inv_4 and 10 fF

The figures below come from signoff/maid_quad.toml at its three corners
(tt, ss_hot and ff_cold) on the drawn quadrature cores' and output
stages' extractions, with the other blocks on their schematics (quad
bench and matching deck, CI run at commit da8c5f5, 2026-12-26). One row
is missed there and stands in signoff/pending: power at tt, because each
drawn output stage draws about 0.8 mW more than the schematic stage did
(26.21 mW at commit 5ee2ead). It was not met in three attempts (maid
design failures, section 3.27): less coupling current meets the power row
but misses the phase row at ss_hot. out_q carries a dummy load as large
as the divider's clock gate and its wire on out_i. Each locked run starts free-running from
noise of its own seed, and injection starts at 25 ns at an input phase of
its own (0, 90, 180 and 270 degrees at 2f), at the code that calibration
picks for 4.6, 4.8 and 5.0 GHz, with a second run at 4.8 GHz. The wrong
start kicks both tanks into the lower sequence with injection off.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Row
     - Limit
     - Worst
     - Where
   * - Both outputs locked after calibration, lock index
     - at most 1
     - 0.0147
     - ss_hot
   * - Phase of out_q against out_i, locked runs (degrees)
     - -92 to -88
     - -91.76
     - ss_hot
   * - Phase over five mismatch samples, code 8 (degrees)
     - -93 to -87
     - -92.19
     - tt, sample 5
   * - Time from a wrong start to the right sequence (ns)
     - at most 80
     - 16
     - tt
   * - Duty cycle of both outputs (%)
     - 45 to 55
     - 54.61
     - ss_hot
   * - Start-up, injection off, codes 0 and 15 (ns)
     - at most 50
     - 15.0
     - ss_hot
   * - Coupled pair at code 0 (GHz)
     - at least 2.5
     - 2.5725
     - ss_hot
   * - Coupled pair at code 15 (GHz)
     - at most 2.3
     - 2.2462
     - ff_cold
   * - Calibration error, every target (model, coupled table) (%)
     - at most 1.5
     - 1.355
     - ss_hot
   * - Supply power at tt, locked at 4.8 GHz (mW)
     - at most 27
     - 27.81, missed
     - tt

The phase settles slowly after an injection that starts at a poor input
phase (maid design failures, section 3.20).

The curves below show the two outputs locked at 4.8 GHz at tt (quad
bench, CI run at commit af545e2), and the phase over 50 fixed-seed
mismatch samples at tt and code 8, both on the drawn output stages'
extraction (make quadmismatch at commit 9301dcb, whose working tree
differed from it only in a comment of the single circuit's harness,
doc/records/quad_mismatch_code8.txt). Both predate the divider's mend,
which took the output stages' counter branches out and put a fourth
finger in their output branches, and neither was rerun since. Over those
samples the phase had a
mean of -90.54 degrees and a sigma of 1.59 degrees, and 5 of the 50 lie
outside 3 degrees of -90 (from -93.94 to -86.24 degrees); sample 2, the
farthest, is one of the row's five, which now reads -89.61 (the CI run
above gives -92.19 at its worst, sample 5). On the schematic output stages the
sigma was 2.06 degrees, with 8 of 50 outside (commit 4b72a20). The spread
comes from the two output stages rather than the tanks: in the missed
sample the tanks stand at -89.73 degrees while the stages' delays differ
by 4.2 ps (the row's samples rerun with the tanks saved, commit 5b6afe0).
Their rising edge moves most with the thresholds of inv3's n device, the
output branch's p device, inv1 and the pair's n device (maid design
failures, section 3.27).

.. image:: quad_outputs.png

.. image:: quad_mismatch.png

maid_qcore is drawn by layout/maid_core.py beside maid_core, with the
coupling pair in one row of interleaved fingers with dummies under the
cross-coupled pair, and its gate resistors, tail and enable in the row
below. It measures 140,104 um2 and passes DRC in KLayout and Magic, LVS
against spice/maid_qcore.spice and extraction (signoff/maid_qcore.toml,
CI run at commit 5ee2ead). Its own row, qcore_sequence, starts the two
drawn cores in the wrong sequence at code 8 and reads the tanks' phase
after 60 ns: -89.89, -90.12 and -90.11 degrees at tt, ss_hot and ff_cold
(same run). Its planted fault, couplings of one sign, is caught there.

.. image:: maid_qcore_layout.png

9. Rows not met
===============

Every binding row of the specification is met at the five sign-off
corners (CI run at commit da8c5f5, 2026-12-26). The specification binds
calibration over 1.62 to 1.98 V and -40 to 125 C, and beyond those corners
the whole circuit divides by 16 at the band's top at five crossings of
those ranges (section 5). At one crossing it does not: with slow devices
and low passives at 1.62 V and -40 C the divider misses codes 0 and 1, so
calibration fails there at the top of the band (the last row below).

The two stretch rows, which gate nothing, are missed: the largest step
between adjacent codes is 2.62 % at ss_hot against 1.5 %, and lock 5 %
either side of code 8 fails at tt (index 37.05), both from the CI run at
commit da8c5f5 with every drawn block extracted.

The rows of the project's own that are missed stand in signoff/pending,
each with its best figure, the first two with three recorded attempts:

- Quadrature power at tt: 27.81 mW against 27 (CI run at commit da8c5f5;
  section 8, maid design failures, section 3.27).
- The divider's ratio in the whole circuit at code 0 with slow devices and
  low passives at 1.62 V and -40 C (2.72 GHz): one div16 edge after 18 ns
  against 16 tank periods a div16 period, and 22.0 at code 1; it divides
  by 16 from code 2 (2.61 GHz) down (signoff/maid_crossings.toml in the
  same run, and signoff sim of its bench at codes 1 to 4; maid design
  failures, section 3.28).
- The architecture's drive budgets of the injection buffer, missed at the
  hot crossings (doc/crossings.rst); the lock range that they serve holds.

Every other row of the project's own is met in the same run, the
calibration-state stress, the quadrature phase over five mismatch samples
(-92.19 degrees at worst, tt sample 5) and the drawn divider's ratio with
a 3 GHz clock at all five corners among them. The kit states no maximum
junction voltage for its 1.8 V devices.
