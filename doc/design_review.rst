Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the
specification and the plan, and again later by a second reading of the plan. Each
finding below is a failing case that the review showed, with its severity, what we
changed, and the test or run that covers it. Where that test is not built yet it is
named as pending, and the matching item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - tt, N = 18, with a count path of one UI per count and the frequency gain set
       from the bang-bang gain: the fine bank runs rail to rail, the count is wrong in a
       quarter of the cycles and no start locks within 2,000 cycles.
     - blocking
     - The frequency path's detector is the count error plus half the sign change,
       with K_F = 2 K_P, so its staircase has its steps at the lock points and matches the
       phase path within half a UI. The integral path stays at full weight. The sign term
       is averaged over four cycles (case 4 of the second review).
     - The RTL testbench checks the sign and size of each path's update.
       Pending: model cold start and relock over N = 12 to 18 at every corner, and the
       logic-bench case with the target between two codes.
   * - R2
     - A 3-UI phase jump in lock parks the phase on a count boundary, half a UI from the
       lock point, and none of the cases relocks within 500 cycles.
     - blocking
     - R1's detector.
     - Pending: the model's relock row over seeds and over the fraction of the code.
   * - R3
     - With the counter as a quantiser the total gain at small w was 6 % of its target,
       and the proportional step at small w was lost to truncation of F.
     - major
     - R1's detector, and F's fraction reaches the DCO through a first-order
       delta-sigma modulator on the fine bank. F keeps extra fraction bits so that no
       weighted step is truncated.
     - The RTL testbench checks the modulator's sum over 256 cycles. Pending: the
       model's loop-gain row, measured by a 0.02 UI phase step at each held w.
   * - R4
     - One K_F per corner: the bang-bang gain moves by 1.5 to 2.25 times between N = 12
       and N = 18, so the total gain moves by 50 to 125 % through a handover.
     - major
     - R1's detector makes the match independent of the bang-bang gain.
     - Pending: the loop-gain row at N = 12, 15 and 18, with and without noise.
   * - R5
     - ss, N = 18: covering the range at every corner with 64 bands needs a fine step of
       2.1 to 3.3 MHz, which gives 7 to 12 ps of limit cycle.
     - major
     - A 7-bit band bank, and F's fraction through the delta-sigma modulator.
     - The dco bench at every corner prints the fine step at 4.5 GHz and the fine span
       over a band step. The lock bench runs at ss with N = 18.
   * - R6
     - N = 12: an 8-cycle count sum resolves 31 MHz, more than a band step, so the
       chosen band misses in 26 to 80 % of starts.
     - blocking
     - Longer sums for the low band bits, the nearer of the last two candidates kept,
       saturation handling and a bounded cal_fail rule in the sequencer.
     - Pending: the sequencer is not built yet. Model cold start at ss and ff across a
       band boundary, and the logic-bench case 0.7 band steps from mid-code.
   * - R7
     - A write of the ratio from 18 to 12 in lock leaves F at 0 with no flag raised.
     - major
     - A ratio or band-override write restarts the search, saturation at any w steps the
       band, and cal_fail follows a bounded number of retries.
     - Pending: the sequencer and its cocotb cases.
   * - R8
     - CPU time: the planned benches added up to 340 to 430 CPU-minutes.
     - major
     - One bench runs the transistor loop and the comparison with the model. DCO and
       mismatch runs are one transient each with codes stepped at 50 steps a cycle.
     - The timing runs in ``doc/design_notes.md`` and each bench's time in the
       sign-off log.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Status and cover
   * - C1
     - N = 12: a tie in an 8-cycle trial sum keeps a band bit wrongly, the search ends
       two bands fast, the fine bank cannot reach and F never rests at its end for 16
       cycles, so neither a band step nor cal_fail follows.
     - blocking
     - The sequencer will use 64-cycle sums for all seven bits (224 cycles more) and
       will detect saturation from repeated clipping of F or persistent same-sign count
       errors, not from 16 consecutive cycles at one end.
     - Not built yet. Listed in ``signoff/pending`` with the sequencer.
   * - C2
     - A slow drift after lock uses up the four band steps and ends in a permanent
       cal_fail, although the next band would work.
     - major
     - The band-step count and the saturation record will be cleared whenever lock is
       asserted. A logic-bench case will drift across ten bands in both directions.
     - Not built yet. Listed in ``signoff/pending`` with the sequencer.
   * - C3
     - A band step in lock recentres F and moves the DCO by 10 MHz, which the phase loop
       cannot follow, so lock drops for hundreds of cycles.
     - major
     - On a band step F will move by the fine-code equivalent of one band, measured
       during calibration, instead of being recentred. A drift case must hold lock
       through the step.
     - Not built yet. Listed in ``signoff/pending`` with the sequencer.
   * - C4
     - With the plain detector the weight w drops out of the update whenever c = N, and
       a slip sets w = 0 at once, so the handover changes nothing and the loop-gain row
       could not fail.
     - major
     - Fixed. The frequency path's sign term is the sign averaged over four cycles,
       scaled to the same gain, so the weight now moves the loop between two responses
       while the total proportional gain stays K_P.
     - The RTL testbench (``tests/cases/tb_loop_filter.sv``, run by ``tests/test_rtl.py``)
       turns the sign with c = N at w = 16, where F moves by 2 K_P at once, and at w = 0,
       where it moves by K_P / 2 in each of four cycles, the same total. Pending: the
       model's loop-gain row while w moves, with a mis-scaled K_F that must fail it.
   * - C5
     - The APB port has no clock and no pready, so an asynchronous bus can write a mix
       of old and new bits or lose a write.
     - major
     - The register block will take pclk and pready and pass each access to the
       ref_clk domain through a synchronised handshake, tested with slower and faster
       asynchronous bus clocks.
     - Not built yet. Listed in ``signoff/pending`` with the register block.
