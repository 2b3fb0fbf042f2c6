=====================
maid design review
=====================

1. Findings on the plan
=======================

The plan was reviewed before design work by reviewers who had no part in
it. Each finding below was worked as a concrete failing case, and the plan
was fixed before the first circuit. The table gives the case, its severity,
the fix that the circuits carry and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - With drain, source and body at vdd the lvt mixer sees only vinj as
       gate drive, about 0.4 V against a 0.49 V threshold at ss_cold, so the
       voltage injection vanishes where the lock range is narrowest.
     - high
     - Mixer reaches the tank through MIM capacitors of 1 pF or more, with
       drain and source biased through res_high_po. Its gate is biased from
       an lvt replica so that its gate-source voltage sits at threshold.
     - lockrange and core_lock_range at every corner. make dr1 records the
       lock edges at code 8 with each injection removed, at ss_cold and
       ff_hot (doc/records/dr1_injection_share.txt).
   * - DR-2
     - A square-law tail with 0.2 V overdrive, driven with 0.25 to 0.3 V at
       twice the output frequency, rectifies to 1.8 to 2.1 times its current,
       so locked power exceeds 12 mW.
     - high
     - Tail overdrive of 0.4 V or more, injection swing at most 0.6 of it,
       mean locked tail current below 3.3 mA.
     - power row in channels. The channels bench prints the mean locked
       tail current (tail_current_ma) of the 4.8 GHz run at every corner.
   * - DR-3
     - At code 15 and ss_hot, Rp falls near 140 ohm, so a pair sized for
       2.4 GHz gives a loop gain of 1.1 to 1.2 and start-up takes 32 to 65 ns.
     - high
     - Loop gain gm Rp/2 of 1.4 or more at code 15, ss_hot.
     - startup row at codes 0 and 15, every corner, on the extracted core.
       make loopgain gives 1.62 at code 15 and ss_hot with the finger-true
       pair (see DR-13).
   * - DR-4
     - A sine-law fit of three phases at 1 % detuning hides the phase offset
       and the strong-injection form, so the model's edges land up to 1.7 %
       off.
     - high
     - Five detunings out to 0.8 of a first half-width at each fitting code,
       phase taken at the core, fit with phase offset, centre offset and K.
     - code8_inside and code8_outside, every corner. The model bench fits
       the strong-injection law with phase offset, centre offset, K and an
       edge term, and prints and bounds its residual (see DR-17).
   * - DR-5
     - A dead or truncated run reads as "failed to lock" and passes
       code8_outside.
     - high
     - lock.py separates locked, unlocked and invalid input, and runs that
       must fail to lock print tank amplitude and full-swing edges.
     - tests/test_lock.py (truncated, garbled, missing, non-finite, too few
       edges), model bench.
   * - DR-6
     - Serial command benches and faults rerun at every corner push CI to
       45 to 100 minutes.
     - high
     - One free-running sweep run covers all 16 codes. Whole-circuit runs
       only for locked rows. Fault benches under 3 minutes a corner.
     - CI wall time in the README.
   * - DR-7
     - The MIM corners (+14/-13 %) push code 15 above 2.3 GHz at ff, and two
       coupled 1 nH halves give 2(1+k) nH.
     - medium
     - Code 0 at 2.67 GHz or more and code 15 at 2.14 GHz or less at
       typical. Coil halves of 1/(1+k) nH.
     - tune_top, tune_bottom, cal_error.
   * - DR-8
     - Switching the buffer's pair current with inj_en steps the AC-coupled
       tail gate by 0.25 V or more, so the tail stops or surges.
     - medium
     - inj_en steers the current into a dummy pair on the same loads.
     - channels locked runs (injection enabled at 2 ns). The tail-gate
       level across both inj_en edges is recorded in
       doc/records/dr8_tail_gate.txt (141 mV at most at tt).
   * - DR-9
     - Off bank switches with nodes at vdd see about 2.2 V gate to drain at
       ff_cold.
     - medium
     - Off switch nodes held near 1.0 V by a res_high_po divider. Terminal
       differences of 1.98 V at most on the ff_cold locked runs.
     - The terminal_stress row of signoff/maid_stress.toml (make stress,
       and in CI through make check; see DR-11).
   * - DR-10
     - Injection moves the lock centre away from the counted free-running
       frequency, which the 1.2 % + 0.5 % budget left out.
     - medium
     - The model measures the centre offset, and the lock margin
       |offset| + 1.2 % + 0.5 % must stay below the half-width.
     - model bench prints the centre offset and the margin at codes 0 and 15.

2. Second review
================

A second reading of the plan and the specification found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - Reset released with en low starts the search on a dead oscillator.
       The first trials count nothing, en then rises mid-search, and the
       search ends on a code 8 % away with no flag.
     - high
     - maid_cal takes en through a two-flop synchroniser. While en is low
       the search is idle with done, inj_en and div_en low, and the rise of
       en starts a new search.
     - rtl bench (reset released with en low, en raised at 2.85 us).
   * - R2-2
     - No row holds the drawn core's tuning range, and the extracted
       lock-range run re-centres on its own free-running frequency, so an
       absolute shift from layout capacitance passes every row.
     - medium
     - tune_top and tune_bottom are to be held on the extracted core at all
       five corners with the startup bench.
     - signoff/maid.toml gives maid_core its layout key, so tune_top,
       tune_bottom and startup run on the extracted core at every corner.
   * - R2-3
     - Two runs outside the model's edges feed one figure. Taking the larger
       index passes a model whose one edge is 3 % too low.
     - medium
     - code8_outside_index is the smaller of the two outside indices and
       code8_inside_index the larger of the two inside ones.
     - tests/test_lock.py (both reductions, unequal values in both orders),
       model bench.

3. Review of the first cut
==========================

The first cut was read as a whole (netlists, benches, locked waveforms and
the figures of a full sign-off run), and the rewritten plan was then read
again by a reviewer who had no part in it. The findings below were worked
as concrete cases. The figures in the last column name their runs, all of
2026-12-23.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-11
     - With div_en low, the parked divide-by-16's clock gate output was held
       only by a 0.42 um pfet while clk still toggled, and one device saw
       2.21 V at ff_cold.
     - high
     - At a 1.98 V supply every rail-to-rail node overshoots its rail by the
       feed-through of its input edge (75 mV on out at ff_cold), and a
       node held at a rail with ripple on it passes that rail, so fixes
       inside the divider alone (2.014 V) and local rails for the output
       stage alone (1.954 V there, duty at ss_cold 46.2 %) left the whole
       circuit over the limit (doc/failures.rst 3.1, 3.3 and 3.10). The
       output stage's inverters now run between inner rails held 60 to
       80 mV inside the supply by their own current (XRrp, XRrn), shared
       by the divider, the injection buffer's enable gates, new buffers
       for the core's enable and code lines (maid_ctlbuf) and the bank's
       divider feeds. A supply monitor (maid_supmon) shorts the rails
       below a knee that follows the resistor corner (1.58 V at tt, 1.74
       to 1.88 V at the slow corners, 1.33 to 1.44 V at the fast ones;
       make knee) and while div_en is high, because the drop cost the
       output stage its margin at ss_cold (doc/failures.rst 3.14). Worst difference 1.98 V
       at ff_cold and ff_hot: the gates of the core's two always-on enable
       replicas, tied to vdd; every other device 1.961 V or less.
     - The terminal_stress row of signoff/maid_stress.toml, at most 1.98 V
       at ff_cold and ff_hot on the schematic, run by make check in CI,
       with the planted fault bank_feed_on_supply (a bank feed back on
       vdd) caught. The bench prints the worst junction reverse bias beside
       the breakdown parameter bvs of the kit's nfet_01v8 model card
       (11.7 V), which it reads from the kit at run time, because the kit
       states no maximum junction voltage for its 1.8 V devices: 2.340 V at
       ff_cold, on the tank nodes (signoff/maid_stress.toml, schematic, CI
       run at commit 917451b).
   * - DR-12
     - CI measured 40 minutes and 316 CPU-minutes on 8 cores, and would not
       finish on a 2-core machine, before the extracted core made each run
       dearer.
     - high
     - Static control lines behind the kit driver's output resistance,
       locked runs from injection at 2 ns to 40 ns with no start-up noise,
       and free-running runs started by a kick. Each lever is shown at tt
       in doc/ci_time.rst.
     - .ci/run prints its wall and CPU time. The CI run of 2026-12-24 at
       commit 917451b took 1,218 s and 124.0 CPU-minutes on 8 cores, with
       the three configurations, all five planted faults and every row of
       the whole IP on the extracted core.
   * - DR-13
     - The first cut's loop gain at code 15 and ss_hot was 1.36, and a
       capacitance-only extraction hides the trunk and gate resistance.
     - high
     - Tail 3.2 mA (14 degenerated units and 18 injection fingers), pair
       560 um in 112 fingers of 5 um contacted at both ends and written
       with nf=112 in the schematic, and the trunk's 0.045 ohm a side at
       125 C lumped in the coil's leads. Loop gain 1.62 at code 15 and
       ss_hot (make loopgain, schematic with the finger-true pair,
       2026-12-24, commit 917451b's netlists with the bench's control
       lines through maid_ctlbuf).
     - startup at codes 0 and 15 at every corner on the extracted core,
       make crossings, make loopgain.
   * - DR-14
     - The drawn-core configuration could never pass, because its deck
       loaded undrawn blocks and two drawn cells left their joining metal
       unchecked.
     - high
     - One drawn cell, maid_core (LC core and bank), listed as the leaf.
       Its lock-range deck includes the undrawn blocks' netlists.
     - signoff run signoff/maid_core.toml (DRC, LVS, extraction,
       core_lock_range at five corners).
   * - DR-15
     - The channels bench probed the pair's drain currents by device name,
       and the stress review walked inner nets, which an extracted core
       renumbers.
     - high
     - The tail current is read through the 0 V source vtap in the coil's
       centre-tap lead, 3.384 mA against 3.385 mA from the two drain
       currents at tt. The benches that probe devices or inner nets by name
       (the stress review, the loop gain and the block benches) run only
       from configurations that give maid_core no layout
       (signoff/maid_stress.toml, benches/blocks/blocks_schematic.toml),
       and the stress review also refuses an extracted core.
     - channels reads no inner net and runs on the extracted core at every
       corner.
   * - DR-16
     - A layout with sizes of its own would keep a planted netlist slip out
       of the extracted core.
     - high
     - layout/maid_core.py takes every size from spice/. The core's planted
       faults are built with make layout.
     - The faults check. bank_bit2_size and fixed_cap_unsplit are built
       with make core, so they reach the extracted core that the rows
       simulate, and the layout fault pair_row2_uncrossed reaches the drawn
       core's LVS.
   * - DR-17
     - The first-form model's edges missed the transistors' on one side at
       four corners.
     - medium
     - Fitting runs out to 0.9 of each side's first estimate, a law whose
       edges may differ, phase at the mixer gate, edges of code 8 from the
       SystemVerilog model.
     - code8_inside and code8_outside at every corner on the extracted
       core, and make model-check (doc/records/model_check_tt.txt). The
       phase is taken at the core's vinj pin, which reaches the mixer gate
       through a capacitive divider, because the mixer gate is a net inside
       the extracted core (DR-15).
   * - DR-18
     - A tuning curve that is not monotonic made the tuning bench exit with
       an error, so a fault that bends the curve was a crash, not a catch.
     - low
     - The bench prints every step and the calibration figures for any
       curve and lets the rows fail.
     - The planted fault bank_bit2_size, which bends the curve at codes 4
       and 12 and fails cal_error.
   * - DR-19
     - lock.py judged a half-rate output of 0.6 V swing around mid-rail as
       locked, and a dead output at mid-rail as unlocked.
     - medium
     - The lock index takes a rail term, above 1 when any of the 50
       measured periods misses a rail by more than 10 % of the supply. A
       run that must fail to lock is invalid unless its tank swing reaches
       0.1 V and half of its measured periods hold a full-swing edge.
     - tests/test_lock.py (mid-rail wave, dead output, live beating
       output, both orders), channels and model benches.

4. Budgets of the plan
======================

Three budgets of the plan were missed by the first cut. They are the
plan's, not the specification's, so each is either met or shown by the
measured rows to serve its purpose.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Budget
     - Figure
     - Outcome
   * - Loop gain of 1.4 (now 1.5) at code 15, ss_hot
     - 1.566 with the tail at 3.0 mA nominal (make loopgain, ss_hot,
       schematic with the finger-true pair, trunk included, commit
       1c0100a); 1.62 at 3.2 mA before
     - Met. It is 1.565 at ff_high_passives_hot (same run) and 1.68 at
       ff_high_passives_hot_high_supply (doc/crossings.rst).
   * - Tail 1:30 of iref, mean locked tail current below 3.3 mA
     - 1:30 (3.0 mA nominal, 12 degenerated units and 18 injection
       fingers), 2.97 to 3.48 mA mean locked at 4.8 GHz, 3.22 mA at tt
       (channels, five corners, extracted core, CI run at commit f1f6084)
     - Met at tt and the slow corners, not at ff_cold (3.48 mA) and
       ff_hot (3.35 mA). Before the tail lost two units it was 1:32 and
       3.37 mA at tt and 3.66 mA at ff_cold (CI at commit 917451b). The
       budget serves the power row, which holds
       at 11.32 mW at tt, and the lock margin, which holds with every
       channel locked at every corner (worst index 0.047, ss_hot, same
       run).
   * - Mixer drive of 0.35 V peak at 5 GHz, ss_hot
     - 0.216 to 0.370 V at the crossings (injbuf block bench, schematic,
       commit cf31d7e, buffer tail 2.2 mA), below 0.35 V at the three hot
       crossings at 1.62 V because the mixer is now 30 um
     - Not met. It serves the lock range, which holds 2.5 % either side of
       code 8 at every sign-off corner on the extracted core
       (core_lock_range and lock_range in CI) and at every crossing
       (doc/crossings.rst), so its purpose holds.

5. Review of the inner rails and of the plan beyond the specification
=====================================================================

The inner rails and the supply monitor that met the stress limit were
reviewed against the netlists and the sign-off run at commit 2360e21, and
the plan's sections on the rails, every block drawn and the quadrature
variant were reviewed as a plan. The cases and what now covers them are
given below. Figures name their runs; CI means the clean-clone run of
.ci/run at commit f1f6084 (2026-12-24).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-20
     - The monitor's knee lies inside the operating range with no
       hysteresis (1.74 V at ss_cold, 1.88 V at ss_hot), so supply ripple
       near the knee switches the rails by 60 to 80 mV.
     - high
     - The monitor is replaced by the rail selector (maid_railsel), a
       comparator on a bandgap sum of a substrate PNP pair with 15 mV of
       hysteresis, latched while the IP is idle and held through
       calibration and lock (doc/failures.rst 3.17). Rails engaged in every
       state were tried first and lost the model bench's far-detuned runs
       at ss_cold (doc/failures.rst 3.15).
     - rails_held (ripple across both thresholds while inj_en is high),
       railsel_rise, railsel_fall and their mismatch rows in
       signoff/maid.toml (CI).
   * - DR-21
     - The knee reaches 1.93 V with fast devices, high passives and
       125 C, so near 1.98 V a part whose knee lies above its supply keeps
       its rails shorted.
     - high
     - The stress review runs at the four fast 1.98 V combinations. The
       selector's rising threshold stays below 1.81 V three sigma about
       the mean at every corner and crossing (doc/crossings.rst section 5),
       so the rails are engaged at 1.98 V.
     - terminal_stress in signoff/maid_stress.toml (CI).
   * - DR-22
     - Engaged rails at 1.62 V with slow devices and low passives were
       never run.
     - medium
     - The crossing ss_low_passives_cold_low_supply is added to make
       crossings; its start-up, lock range and block benches are recorded
       in doc/crossings.rst. The selector's falling threshold stays above
       1.71 V three sigma about the mean, so the rails are shorted at
       1.62 V at every slow corner and crossing.
     - make crossings.
   * - DR-23
     - Calibration counts a tank whose bank bias differs from the locking
       one (hand estimate 300 to 400 ppm at code 0).
     - low
     - The channels bench runs the end of calibration on transistors and
       holds the difference of the free-running frequency between the two
       states to 0.05 % at codes 0 and 15. The tuning sweep runs with the
       divider counting.
     - handover_lock, handover_time and cal_state_shift in
       signoff/maid.toml (CI).
   * - DR-24
     - Rails set by div_en trade a stopped divider at ss_cold for more
       than 1.98 V during every calibration.
     - high
     - The rails no longer follow div_en. At 1.98 V they stay engaged
       while the divider counts, and the divider's clocked devices moved
       next to vss with 2 fF on its inner nodes, so it peaks at 1.947 V
       there (doc/failures.rst 3.18).
     - terminal_stress_cal in signoff/maid_stress.toml (CI).
   * - DR-25
     - The coupled pair's tuning range fails at ss_hot if its sequence
       lies below resonance.
     - high
     - The quadrature core maid_qcore is a drawn cell of its own with its
       fixed capacitors trimmed from 11.8 to 10.6 um a side. The coupling
       lags by 72 degrees small-signal through 600 ohm in each gate, so the
       sequence above resonance is the one that starts.
     - quad_tune_top and quad_tune_bottom in signoff/maid_quad.toml (CI).
   * - DR-26
     - A wrong quadrature sequence would pass unseen.
     - high
     - Both cores kicked into the lower sequence with injection off turn
       to the upper one at codes 0 and 15. The locked runs each start from
       noise of their own seed with injection at their own input phase,
       after the sequence has formed.
     - quad_wrong_start and quad_phase in signoff/maid_quad.toml and
       qcore_sequence in signoff/maid_qcore.toml, whose planted fault
       (couplings of one sign) it catches (CI).
   * - DR-27
     - Quadrature power over its first budget.
     - medium
     - Budget 27 mW at tt. The coupling pair has a tail of its own at
       1.0 mA, because the core's tail has no loop gain to spare at code 15
       and ss_hot.
     - quad_power in signoff/maid_quad.toml (CI).
   * - DR-28
     - The quadrature rows break CI's budget.
     - high
     - Three corners, five mismatch samples in CI and the 50-sample
       record as a make target (make quadmismatch). CI was cut first
       (doc/ci_time.rst, sections 8 to 11), by less than was planned.
     - .ci/run's printed CPU and wall time (maid CI time, sections 12
       and 14).

6. Drawn blocks in the whole circuit
====================================

Run in the whole circuit from their extractions, three drawn blocks failed
rows that their schematics met, and the drawn divider failed at crossings
that no row had run. Each is now covered on the drawn block.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-29
     - Output stage wiring of 20 to 41 fF a net: out gives no clock.
     - high
     - Compact floorplan; larger pair, tails and inverters.
     - lock, duty and power rows on the drawn stage; outbuf_swing.
   * - DR-30
     - Divider stops in band: wiring, then a low-threshold clock gate.
     - high
     - Shared diffusion; mid-threshold NAND gate; wider stage 1; clk
       taken from out.
     - startup on the drawn divider; tspc_ratio_code0 and _code15.
   * - DR-31
     - Injection buffer wiring and dummies cut the drive at ss_hot.
     - medium
     - Dummies gated off, capacitors flipped, 540 ohm loads.
     - lock_range, model fit and code-8 rows on the drawn buffer.
   * - DR-32
     - Divider stops at the band's top: slow devices on engaged rails.
     - high
     - out clocks it; low-threshold nfets; 1.7 um gate pfet; four-finger
       output branch.
     - signoff/maid_crossings.toml (CI); low passives at 1.62 V, -40 C
       pending.
