=====================
maid crossings
=====================

1. Corners
==========

The five sign-off corners pair slow devices with high passives and fast
devices with low passives. The crossings below take the other pairings
that the specified ranges (1.62 to 1.98 V, -40 to 125 C) allow. Each
block's shortest bench was run once at each crossing with `make crossings`
(benches/blocks/blocks.toml) at commit 917451b on 2026-12-24, the design
signed off. The start-up and lock-range benches ran on the drawn core's
extraction, and the block benches, which probe nets inside the core, on
the schematic.

The supply monitor engages the output stage's inner rails above its
knee, which follows the resistor corner (make knee, supply swept at DC,
schematic, 2026-12-24): 1.74 V at ss_cold_high_supply and 1.30 V at
ss_low_passives_cold, so the rails are engaged at both crossings at
1.98 V; 1.44 V at ff_hot_low_supply and 1.40 V at
ss_low_passives_hot, so they are also engaged there at 1.62 V; 1.93 V at
ff_high_passives_hot, so they stay shorted there at 1.62 V. The terminal
stress review is judged at ff_cold and ff_hot only and was not run at the
crossings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - Passives
   * - ff_hot_low_supply
     - ff
     - 1.62
     - 125
     - low
   * - ss_cold_high_supply
     - ss
     - 1.98
     - -40
     - high
   * - ss_low_passives_cold
     - ss
     - 1.98
     - -40
     - low
   * - ss_low_passives_hot
     - ss
     - 1.62
     - 125
     - low
   * - ff_high_passives_hot
     - ff
     - 1.62
     - 125
     - high

2. LC core and bank
===================

The start-up bench and the lock-range bench give the figures below at
each crossing, on the extracted core. The loop gain comes from the loop
bench (`make loopgain`) on the schematic with the finger-true pair and the
trunk's resistance in the coil leads, and the schematic carries no tank
wiring, so its code 15 resonates 6 to 7 % higher than the extraction.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Start-up, code 0 / 15 (ns)
     - Code 0 (GHz)
     - Code 15 (GHz)
     - Swing at code 15 (V peak diff.)
     - Loop gain at code 15
     - Lock range, code 8, 2.5 % (index)
   * - ff_hot_low_supply
     - 1.62 / 6.55
     - 2.701
     - 2.184
     - 0.307
     - 1.87
     - 0.058
   * - ss_cold_high_supply
     - 4.51 / 5.42
     - 2.611
     - 2.047
     - 0.387
     - 3.70
     - 0.014
   * - ss_low_passives_cold
     - 4.34 / 5.06
     - 2.737
     - 2.225
     - 0.433
     - 4.23
     - 0.005
   * - ss_low_passives_hot
     - 4.86 / 7.03
     - 2.686
     - 2.183
     - 0.293
     - 1.90
     - 0.020
   * - ff_high_passives_hot
     - 2.55 / 7.06
     - 2.574
     - 2.004
     - 0.244
     - 1.61
     - 0.042

Start-up and the tuning range hold at every crossing. The closest are
code 0 at ff_high_passives_hot (3.0 % margin) and code 15 at
ss_low_passives_cold (3.2 % margin). The loop gain is at least 1.61
(make loopgain, 2026-12-24, with the bench's control lines through
maid_ctlbuf and the supply monitor in place).
Start-up is the time from en to the first of the divider's settled
edges.

The lock range at code 8 holds at every crossing. With the first cut's
1.7 mA buffer tail it failed on its high side at ss_low_passives_hot
(index 13.3, commit e24a99f), the pairing in which the injection is
weakest against the fastest tank, and the buffer's tail was raised to
2.2 mA (doc/failures.rst, 3.12).

3. Output stage, divide-by-16 and injection buffer
==================================================

The table gives the output stage bench (outbuf), the divide-by-16 block
bench (3 GHz clock, then parked) and the injection buffer block bench
(5 GHz) at each crossing, on the schematic.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Settle (ns)
     - Phase margin (deg)
     - Ratio at 3 GHz
     - Parked (nA)
     - Mixer gate (V peak)
     - Tail gate (V peak)
     - Gated feedthrough (dB)
   * - ff_hot_low_supply
     - 0
     - 97.3
     - 16
     - 468
     - 0.260
     - 0.239
     - -34.0
   * - ss_cold_high_supply
     - 0
     - 88.9
     - 16
     - 31
     - 0.370
     - 0.333
     - -39.3
   * - ss_low_passives_cold
     - 0
     - 88.3
     - 16
     - 31
     - 0.351
     - 0.317
     - -39.2
   * - ss_low_passives_hot
     - 0
     - 90.2
     - 16
     - 46
     - 0.268
     - 0.245
     - -36.1
   * - ff_high_passives_hot
     - 0
     - 98.3
     - 16
     - 468
     - 0.216
     - 0.197
     - -31.0

The output stage and the divider hold their rows at every crossing. The
injection buffer misses the architecture's mixer drive budget (0.35 V) at
the three hot crossings at 1.62 V and its tail drive budget (0.25 V) there
too, because the 30 um mixer loads vinj more than the first cut's 20 um.
These budgets are printed, not binding. They serve the lock range, which
holds at every crossing and at every sign-off corner.

4. Crossings added for the inner rails
======================================

Three crossings were added to make crossings: slow devices with low
passives at 1.62 V and -40 C (ss_low_passives_cold_low_supply), and fast
devices with high passives at 1.98 V at -40 and 125 C
(ff_high_passives_cold_high_supply, ff_high_passives_hot_high_supply).
Each block's shortest bench ran there once (signoff sim of
benches/blocks/blocks.toml and benches/blocks/blocks_schematic.toml,
commit 13f52e8, 2026-12-24; start-up and lock range on the extracted
core, the rest on the schematic). The figures are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_low_passives_cold_low_supply
     - ff_high_passives_cold_high_supply
     - ff_high_passives_hot_high_supply
   * - Start-up, code 0 / 15 (ns)
     - 4.60 / 6.51
     - 2.64 / 4.12
     - 4.33 / 6.25
   * - Code 0 / 15 (GHz)
     - 2.717 / 2.217
     - 2.630 / 2.051
     - 2.587 / 2.009
   * - Lock range, code 8, 2.5 % (index)
     - 0.008
     - 0.009
     - 0.047
   * - Loop gain at code 15
     - 3.78
     - 3.88
     - 1.68
   * - Output stage settle (ns) / phase margin (deg)
     - 0 / 88.2
     - 0 / 96.9
     - 0 / 100.8
   * - Divide-by-16 ratio at 3 GHz / parked (nA)
     - 16 / 15
     - 16 / 26
     - 16 / 816
   * - Mixer gate / tail gate at 5 GHz (V peak)
     - 0.321 / 0.292
     - 0.343 / 0.308
     - 0.254 / 0.230
   * - Gated feedthrough (dB)
     - -38.7
     - -37.5
     - -32.4
   * - Supply monitor's knee (V)
     - 1.299
     - 1.783
     - 1.934

Every block holds its rows there. The supply monitor's knee at
ss_low_passives_cold_low_supply is 1.30 V, so at 1.62 V with slow devices
and low passives the rails are engaged while the output stage runs, the
state that the design review's finding DR-22 names; the crossing's
start-up and lock range hold in it, and the model bench, which lost its
far-detuned runs on engaged rails at ss_cold, was not run there. At
1.98 V with high passives the knee lies below the supply (1.78 and
1.93 V), so the rails are engaged there; the 1.93 V knee at 125 C leaves
50 mV, less than its mismatch (DR-21), which was not run. The injection
buffer misses the architecture's drive budgets at the hot crossing, as
at the other hot crossings (signoff/pending).

5. Rail selector
================

The supply monitor was replaced by the rail selector (maid_railsel),
whose shortest bench finds its rising and falling thresholds at DC. It was
run at the five sign-off corners and at every crossing above (make
threshold, 2026-12-24, schematic, commit bc872e8), and with 30 mismatch
samples at tt and at the two crossings that hold the lowest and the
highest thresholds (same commit). The table below gives the thresholds in
volts.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rising
     - Falling
   * - tt
     - 1.7675
     - 1.7521
   * - lowest, ff_high_passives_hot (and _high_supply)
     - 1.7544
     - 1.7395
   * - highest, ss_low_passives_hot
     - 1.7824
     - 1.7683

Over mismatch one sigma is 6.5 mV at tt and 8.2 mV at both hot crossings,
so the falling threshold's lowest mean less three sigma is about 1.715 V
and the rising threshold's highest mean plus three sigma about 1.807 V,
both inside 1.70 to 1.90 V. Every crossing at 1.62 V therefore runs on
shorted rails and every one at 1.98 V on engaged rails, in the
calibration state and locked alike; ss_low_passives_cold_low_supply no
longer runs on engaged rails at 1.62 V.

6. The divider at the band's top
================================

Calibration visits code 0, so the divide-by-16 must count at the band's
top at every crossing. The sections above ran the divider's schematic with
a 3 GHz clock on the full supply. In the IP it runs between the inner
rails, clocked by the output stage's out. Just above the rail selector's
threshold the engaged rails leave it their narrowest span, and low
passives raise the band's top, so signoff/maid_crossings.toml runs the
whole circuit there, with every drawn block extracted, and counts tank
periods in each div16 period after 18 ns, injection off, from en
(make topband; in make check and CI). At 1.79 V the rails are engaged at
every crossing below (vdd_l 1.637 to 1.682 V and vss_l 0.100 to 0.143 V,
on the scratch bench of maid design failures, section 3.28). The figures
are from the CI run at commit da8c5f5, 2026-12-26.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Supply (V)
     - Temperature (C)
     - Passives
     - Code 0 (GHz)
     - Code 0 ratio
     - Code 1 (GHz)
     - Code 1 ratio
   * - ss_engaged_cold
     - 1.79
     - -40
     - high
     - 2.595
     - 16
     - 2.530
     - 16
   * - ss_engaged_hot
     - 1.79
     - 125
     - high
     - 2.559
     - 16
     - 2.493
     - 16
   * - ss_low_passives_engaged_cold
     - 1.79
     - -40
     - low
     - 2.719
     - 16
     - not run
     -
   * - ss_low_passives_engaged_hot
     - 1.79
     - 125
     - low
     - 2.686
     - 16
     - not run
     -
   * - ss_low_passives_hot
     - 1.62
     - 125
     - low
     - 2.677
     - 16
     - 2.621
     - 16
   * - ss_low_passives_cold_low_supply
     - 1.62
     - -40
     - low
     - 2.712
     - one div16 edge
     - 2.656
     - 22.0 (signoff sim below)

At ss_low_passives_cold_low_supply the divider misses codes 0 and 1 (one
div16 edge after 18 ns at code 0) and divides by 16 from code 2 (2.61 GHz) down (signoff sim of the divratio
bench there at codes 1 to 4, commit 7fbeda8's blocks); that row stands in
signoff/pending. The tspc bench, which clocks the drawn divider alone
through copies of the output stage's last inverter and output branch at
the five sign-off corners, divides by 16 with a 3 GHz clock at every
corner (signoff/maid_tspc16.toml, same CI run).
