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
     - lockrange at every corner. The run with vinj removed (share of the
       voltage injection at ss_cold and ff_hot) has not been made yet and is
       listed in signoff/pending.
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
     - startup row at codes 0 and 15, every corner. The LC block bench
       gives 1.364 at code 15 and ss_hot with the 2.8 mA tail, which is
       listed in signoff/pending.
   * - DR-4
     - A sine-law fit of three phases at 1 % detuning hides the phase offset
       and the strong-injection form, so the model's edges land up to 1.7 %
       off.
     - high
     - Five detunings out to 0.8 of a first half-width at each fitting code,
       phase taken at the core, fit with phase offset, centre offset and K.
     - code8_inside and code8_outside, every corner. The model bench fits
       the first (Adler) form with phase and centre offset at five
       detunings, with the phase taken at the buffer's vinj output. The fit
       of K and the phase at the mixer gate are listed in signoff/pending.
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
     - channels locked runs enable injection at 10 ns. The recorded run of
       the tail-gate level across both inj_en edges is listed in
       signoff/pending.
   * - DR-9
     - Off bank switches with nodes at vdd see about 2.2 V gate to drain at
       ff_cold.
     - medium
     - Off switch nodes held near 1.0 V by a res_high_po divider. Terminal
       differences of 1.98 V at most on the ff_cold locked runs.
     - The channels bench prints the worst gate-source, gate-drain or
       drain-source difference (stress_v, with its device) and the worst
       junction reverse bias (junction_v) of the 4.8 GHz run at every corner.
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
     - Not built yet. The layout and its configuration are listed in
       signoff/pending together with this rule.
   * - R2-3
     - Two runs outside the model's edges feed one figure. Taking the larger
       index passes a model whose one edge is 3 % too low.
     - medium
     - code8_outside_index is the smaller of the two outside indices and
       code8_inside_index the larger of the two inside ones.
     - tests/test_lock.py (both reductions, unequal values in both orders),
       model bench.
