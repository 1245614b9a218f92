Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the
specification and the plan, again later by a second reading of the plan, and once more
after the first closed loop, when the plan was revised. Each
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
     - The RTL testbench checks the sign and size of each path's update. The model
       bench's cold-start and relock rows at every corner, and the logic bench's case
       ``placed_target`` with the target midway between codes 32 and 33.
   * - R2
     - A 3-UI phase jump in lock parks the phase on a count boundary, half a UI from the
       lock point, and none of the cases relocks within 500 cycles.
     - blocking
     - R1's detector.
     - The model bench's relock row over N = 12, 15 and 18, codes across the fine range
       and jumps of 2.7, 3 and 3.3 UI, and the logic bench's ``jump_3ui`` cases.
   * - R3
     - With the counter as a quantiser the total gain at small w was 6 % of its target,
       and the proportional step at small w was lost to truncation of F.
     - major
     - R1's detector, and F's fraction reaches the DCO through a first-order
       delta-sigma modulator on the fine bank. F keeps extra fraction bits so that no
       weighted step is truncated.
     - The RTL testbench checks the modulator's sum over 256 cycles. The model bench's
       loop-gain row, measured by a 0.02 UI phase step at each held w.
   * - R4
     - One K_F per corner: the bang-bang gain moves by 1.5 to 2.25 times between N = 12
       and N = 18, so the total gain moves by 50 to 125 % through a handover.
     - major
     - R1's detector makes the match independent of the bang-bang gain.
     - The model bench's loop-gain row at N = 12, 15 and 18.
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
     - The model bench's cold-start row with targets across a band boundary at every
       corner, and the logic bench's ``placed_target`` cases 0.7 band steps from mid-code
       at ss and ff, N = 12.
   * - R7
     - A write of the ratio from 18 to 12 in lock leaves F at 0 with no flag raised.
     - major
     - A ratio or band-override write restarts the search, saturation at any w steps the
       band, and cal_fail follows a bounded number of retries.
     - The logic bench's ``ratio_18_to_12`` (lock again within 2,000 cycles) and
       ``jump_3ui_fine_high`` cases, and its ``cal_fail`` cases.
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
     - Built as planned, with each sum taken in half DCO cycles (the sampler's decision
       at both ends of the window refines the count). The logic bench's ``placed_target``
       and ``cold_start`` cases, and the model bench's cold-start row.
   * - C2
     - A slow drift after lock uses up the four band steps and ends in a permanent
       cal_fail, although the next band would work.
     - major
     - The band-step count and the saturation record will be cleared whenever lock is
       asserted. A logic-bench case will drift across ten bands in both directions.
     - Built: lock clears the step count and the saturation record. The logic bench's
       ``drift`` cases cross ten band boundaries each way.
   * - C3
     - A band step in lock recentres F and moves the DCO by 10 MHz, which the phase loop
       cannot follow, so lock drops for hundreds of cycles.
     - major
     - On a band step F will move by the fine-code equivalent of one band, measured
       during calibration, instead of being recentred. A drift case must hold lock
       through the step.
     - Superseded by R11: F moves to the code of equal frequency from the measured fine
       curve. The logic bench's ``drift`` cases hold lock through every step.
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
       where it moves by K_P / 2 in each of four cycles, the same total. The model
       bench's loop-gain row, whose test shows that a frequency path scaled by two fails it.
   * - C5
     - The APB port has no clock and no pready, so an asynchronous bus can write a mix
       of old and new bits or lose a write.
     - major
     - The register block will take pclk and pready and pass each access to the
       ref_clk domain through a synchronised handshake, tested with slower and faster
       asynchronous bus clocks.
     - Built as R13 below. The logic bench's register cases at pclk of 10, 100 and 500 MHz.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - ss, N = 12, 3-UI jump in lock: the count term kicks F by 4.5 codes, the integral
       overshoots and lock returns after 519 cycles; 19 of 72 cases exceed 500 at ss and
       37 at ff.
     - blocking
     - After the search a count with \|N - c\| >= 2 is a phase jump: w = 0 and no count
       term in that cycle. Two such counts in a row are taken as a frequency error, so a
       wrong manual preset still reaches the frequency loop. After a jump K_I is geared up
       until the phase returns, and the integral is then restored to its value at the jump.
     - The model bench's relock and relock_handover rows at every corner, the logic
       bench's ``jump_3ui`` cases (RTL against the twin), and ``tests/test_twin.py``.
   * - R10
     - ss, N = 18: near fine codes 0 to 16 the limit cycle reaches 9 to 11 ps, and drift
       walks F there while the lock bench measures one preset near code 24.
     - major
     - Linearise the fine bank and run the transistor lock at the steepest code in use.
       The fine DAC has unequal resistors, chosen from the varactors' curve at the three
       corners, and the lock bench takes, of the bands that reach 4.5 GHz within fine
       codes 4 to 59, the one where the fine curve is steepest at the target's code.
     - The dco bench prints ``fine_slope_ratio`` (codes 4 to 59) at tt, ss and ff. The
       lock bench runs at the steepest held code at each corner and prints the model's
       deterministic jitter across the fine range beside its transistor figure
       (``dj_model_*``), and the model bench prints ``dj_pp_ps_model`` over codes 8 to 56.
       In the whole signoff run at commit 1556b32 the ratio is 1.01 to 1.05, and the
       deterministic jitter of the run in lock on transistors is 8.17 (tt), 10.18 (ss) and
       5.70 ps (ff), so the row is missed at ss (lock code 39.70 in band 116) and stands in
       the pending list with three attempts. Earlier ss runs at codes 39.52 to 39.66 gave
       6.8 to 7.1 ps, so the limit cycle moves with the lock code more than with the
       slope. The model's sweep over integer codes is not a worst case for the same
       reason (design notes).
   * - R11
     - Slow drift at ss, N = 18: a band step from the chord between codes 16 and 48 lands
       12 to 15 MHz off and lock drops; saturation also fired in steady lock above code 62.
     - major
     - F moves to the code of equal frequency on the fine curve measured through codes 16,
       32 and 48, with its curvature limited to an eighth of its slope. Saturation is judged
       on F's integral part. After a step K_I is geared up until the phase returns, and F
       then takes the midpoint of that excursion.
     - The logic bench's ``drift`` cases across ten band boundaries both ways at ss, N = 18,
       and ff, N = 12, and ``make logic-checks`` (twin, drift at tt, ss and ff, N = 12 and 18).
   * - R12
     - The search takes 742 cycles, and tracking from code 32 leaves up to 22 MHz for the
       count path, so 1 or 2 of 200 cold starts took over 2,000 cycles.
     - major
     - Tracking starts at the code interpolated from the sums at codes 16, 32 and 48.
     - The model bench's cold-start row at every corner, and the logic bench's
       ``cold_start`` cases at tt, ss and ff, N = 12, 15 and 18.
   * - R13
     - After one write, presetn alone made the ref_clk side see a request edge and write
       0x0000 to CTRL, and rst_n alone replayed the last write at its release.
     - major
     - A four-phase level handshake whose idle state is both sides' reset state, both
       crossings cleared by either reset, and an access made during the ref_clk reset
       completed with pready and no effect.
     - The logic bench's register cases (``reg_presetn_idle``, ``reg_presetn_access``,
       ``reg_rst_n_idle``, ``reg_rst_n_access``, ``reg_access_in_ref_reset``,
       ``reg_stream``) at pclk of 10, 100 and 500 MHz, and its closed-loop cases
       ``presetn_in_lock``, ``presetn_during_access``, ``rst_n_in_lock`` and
       ``rst_n_during_access``.

Review of the third revision
----------------------------

After the corners stage the plan gained a lock gain pair, new saturation and cal_fail
rules, a requirement for DCO steps in lock, a new way to take the model's agreement and
the deterministic jitter, and a CI budget in CPU time. It was reviewed again by stepping
the plan's loop update and the sequencer in short scripts and from the datasheet's
tables, with no circuit run. The review's band-step count for R15 was rerun from its
script.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - ss, N = 18, in lock at the lock pair: drift takes the integral to code 61 and the
       band steps up. Lock holds through the step, the step returns the gains to the
       acquisition pair, and since lock never falls the lock pair never comes back, so the
       loop stays at 52 to 55 MHz of bandwidth and about 10 ps of limit cycle.
     - major
     - The lock pair (GAIN_LOCK, reset K_P 64, K_I 2) has its own entry rule: lock high
       and 64 cycles with no slip, band step, phase jump or K_I gear. Any of these, a
       restart or loss of lock returns to the acquisition pair at once, and a slip's own
       update already uses the acquisition gains. STATUS bit 15 shows the pair in use.
     - The logic bench's ``pair_gear_down``, ``pair_slip_in_lock``,
       ``pair_gain_lock_write``, ``pair_restart_in_lock`` and ``drift_pair`` cases at ss
       and ff, N = 12 and 18, both ways (RTL against the twin; the lock pair must be back
       within 64 cycles of the gear's end), ``tests/test_twin.py``, and the model bench's
       drift figure. One ``drift_pair`` case (ff, N = 12, down at 2e-6 a cycle) is a
       listed miss with its reason in ``benches/logic.py``.
   * - R15
     - ff, N = 12, locked at code 55 to 61, DCO step of -3 %: five band steps are needed
       and the old rule set cal_fail after four. A step of a few tenths of a percent with
       the target just outside the band's fine range left w at 0 and F at an end, slipping
       every 27 to 76 cycles with no band step and no cal_fail.
     - major
     - Count errors of one sign are counted with no window while F's integral part sits
       at that end, and the second such error steps the band. cal_fail is set on a
       reversal of the step direction without lock in between, on band 0 or 127
       saturating toward its end, or on a further saturation after seven steps one way.
     - The model bench's project rows ``dco_step`` and ``dco_step_failures`` (steps of
       +-1 % and +-3 % in lock at N = 12, 15 and 18 over the fine range at every corner),
       and the logic bench's ``dco_step`` cases, among them -3 % from code 60 at ff,
       N = 12 (five band steps, then lock) and the -0.2 % case at code 60.
   * - R16
     - The deterministic-jitter row at the lock pair came from a 32-cycle transistor
       window, while the model needs thousands of cycles for the slowest part of that
       limit cycle, and a 1 MHz mismatch between the settling run's behavioural DCO and
       the transistors takes 54 to 69 cycles to absorb at K_I 2.
     - major
     - The run in lock starts with F matched to the transistor DCO from start-up runs
       of 24 DCO periods at the lock code and the next, and fails if the integral part
       of F moves by more than 0.1 code over the window (mean F, which also holds the
       proportional path's share of the decisions, is printed). The
       bench prints the model's deterministic jitter over the same window and over 4,096
       cycles at that code, and the model bench takes its own figure over 8,192 cycles.
     - The lock bench at tt, ss and ff (``locked_integral_drift_codes``,
       ``dj_model_window_ps``, ``dj_model_4096_ps``), its runs at every ratio from 12
       to 18 at every corner (``make lock-ratios`` at 54fd467, with three reruns at
       037631c: the integral part moved by at most 0.032 code), and the model bench's ``dj_pp_ps_model`` with its test that
       a short window reads low. The run in lock's window is 16 cycles, and the project
       row ``dj_long`` holds the model's 4,096-cycle figure plus its shortfall against
       that window at every corner (3.82 / 4.04 / 3.52 ps in the whole signoff run at
       2788c63). A second transistor window is not run, because the CPU budget holds one
       run in lock a corner.
   * - R17
     - The bench lines summed to more than the CI line, and a 0.1 UI reference step at
       the lock pair needs about 20 cycles to settle, which the lock line did not hold.
     - major
     - The dco bench loads each tap with the input stages it drives, the mismatch bench
       runs the lowest carry of each band bit, the varactor fault moved to a short
       fine-span bench, and the lock bench runs only the block decks it uses. One run in
       lock on transistors gives a 16-cycle hold window and then the step response (42 to
       48 cycles). The mismatch bench runs four processes at once and signoff three slots.
     - ``.ci/run`` prints its own CPU time at its end, and the design notes record each
       bench's CPU in the clean-clone runs against its line. Runs took 193.6 (34d246a),
       224.6 (8e4545d), and with the 16-cycle window 203.2 (2788c63) and 195.1 CPU-minutes
       (e0e4b1e, the same code). With the logic's flow (about 50 CPU-minutes against its
       line of 10), the power bench and the layout fault the run at 3b26b8b took 198.4
       CPU-minutes, in an hour when the lock bench took 56 against 85. The same transistor
       runs take up to 46 % more CPU at one hour than at another, so the 200 CPU-minute
       line is not held with margin (``ci_time`` in signoff/pending). At the servo's gains
       the runs took 193.5 (70f5eda), 215.0 (fc02a5e, beside another lock bench) and
       155.4 CPU-minutes (bae596b, alone on the machine).
   * - R18
     - The lock pair 68/2 gives 22.8 MHz at ff against a budget of 12 to 22 MHz.
     - minor
     - GAIN_LOCK resets to 64/2, chosen from the model on the block parameters at all
       three corners.
     - The model bench's bandwidth row at every corner over N = 12, 15 and 18 and codes
       8 to 56 at the reset value, and with the quieter ring in every whole signoff run
       since it was built (design notes, "Quieter DCO").

Review of the fourth revision
-----------------------------

This review stepped the built model on the block parameters of a clean-clone CI run and
found three faults in the loop as built (R19, R20 and R24, the last from model runs at the
review of the release run). The fractional mode's findings (R21 to R23) belong to a mode
that is not built yet, and are covered when it is.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - Gains scaled by the DCO's gain alone: ff at N = 12 runs at 30 MHz while ss at
       N = 18 falls to 12 MHz, because the error at the sampler, and with it the
       bang-bang gain, differs by 1.6 times between the corners. No single reference
       slope fits a 12 to 22 MHz window.
     - blocking
     - The search's slope gives both pairs a start scale, and in the lock pair a servo
       holds the lock pair's scale where the decisions two cycles apart correlate by
       14/64, which fixes the loop's total gain with the bang-bang gain in it. The servo
       is frozen outside the lock pair, bounded to 0.5 to 3.98 and restarted from the
       search's scale. K_I takes the scale's fraction bits. The choice of the sign
       correlation over a dither is the model study in the design notes (``make
       servo-study``).
     - The model bench's bandwidth rows (``bandwidth``, and the project row
       ``bandwidth_lowest`` at 12 MHz or more) and the integrated jitter at N = 12, 15 and
       18, codes 8 to 56, at every corner, at the servo's scale; the project rows
       ``servo_settle`` (from the search's scale and from twice and half the settled one)
       and ``dj_model``; the logic bench's servo cases. On the quieter DCO the one
       target of 14/64 put N = 18 at 10.4 to 11.0 MHz, so the target now falls with N
       (11/8 a step above N = 12), and the same rows hold on the quieter DCO in every
       whole signoff run since (design notes, "Quieter DCO").
   * - R20
     - The slope from the 64-cycle sums at codes 16 and 48 reads -13 to +16 % off at
       N = 12 and 13, which takes the bandwidth at ff, N = 12 from 21.6 to 28.6 MHz.
     - major
     - The search's slope is only the servo's start value, and the servo corrects it in
       lock. The sums are not lengthened, so the cold start keeps its budget.
     - The model bench prints the search's scale error over its 56 cold starts a corner
       (``search_scale_error``, -8.7 to +12.9 % on the block parameters of the model
       bench runs at a27ca51), and ``servo_settle`` starts from the search's scale.
   * - R24
     - Manual mode, start weight 16, N = 12, a preset 0.4 UI off: lock rises after 64
       slip-free cycles while the decisions are still one-sided, the lock pair gears
       down with the integral 1.6 codes off, and the loop slips about 200 cycles later.
     - major
     - The waits for lock and for the lock pair need the sign sum over 16 cycles within
       the handover's threshold in every cycle, in every mode, and an unbalanced cycle
       starts them again. Once up, they need it no longer.
     - The logic bench's case in manual mode at start weight 16 from a preset error at
       N = 12 on each corner's plant (lock must not rise while the decisions are
       one-sided and must hold 2,000 cycles once up), and the twin's and RTL's tests of
       the lock pair's return after a band step.

Review of the fifth revision
----------------------------

The fractional mode's plan (the DTC's place and budgets, the code accumulator, the gain's
calibration, the count rule, its rows and bench lines) was given to one reviewer who had
no part in it, who ran a harness of the model's plant and twin with a DTC in the sampling
path and a minimal fractional datapath in Yosys. No circuit was run in that review. The
DTC is built and its ports are in the sampler, the counter, the analog top and the logic,
but it is not yet in the loop's path. The ramp DTC's delay at code 0 is short enough for
the model's rows, but its transistor runs in the loop do not yet fit the CI run's CPU
(``dtc_in_path``). The logic's fractional mode is not built, so the items that it covers are
pending and stand in ``signoff/pending`` (``fractional_logic``).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R25
     - Fractional lock at N = 15 with the count captured on ref_clk: the accumulator's
       carry and the counter's extra cycle fall in different reference cycles for runs of
       up to 23,756 cycles, which no carry window can tell from a slip.
     - blocking
     - The counter's capture takes its reference from the DTC's output through its own
       buffer, so every count is N plus the code accumulator's carry.
     - Built: the counter's own reference buffer, for the DTC's output. The counter
       bench with its capture on the ramp DTC's output stopped on its time step at ff at
       3.3 ps and counted right there at 1.5 ps, which costs about 20 CPU-minutes a
       corner, so it waits with the DTC. Pending: the DTC in the analog top's
       path and that bench (``dtc_in_path``), the model's slip row over the listed α and
       the count check in the fractional transistor run.
   * - R26
     - The logic's outputs change 47 to 73 ps after ref_clk's rising edge while that edge
       is still inside the DTC, which moves the sampling instant of the edge in flight by
       up to half a UI at α = 1/2.
     - major
     - The DTC's code changes on ref_clk's falling edge only, the DTC times rising
       edges only, and the flow constrains the code as an output of half a period.
     - Built: the DTC register's flops take the falling edge (logic bench case
       ``reg_dtc_code_edge`` checks every change against the falling edges), the flow's
       constraint on ``dtc_code``, and the dtc bench's switching runs at α = 1/2 and in
       steps of a 64th of a period (every edge within 0.007 ps of the static table at
       tt on the ramp DTC, ``make dtc-sweep``, outside CI, ``dtc_rows``). Pending: the fractional
       transistor run at α = 1/2.
   * - R27
     - A 2 ps INL bow and a 1 % gain error together gave −32.5 dBc at N = 17,
       α = 63/64, because errors at the spur's frequency add by amplitude.
     - major
     - G's residual at most 0.3 %, and the INL after a straight-line gain fit and one
       offset for each coarse segment at most 0.4 ps.
     - Built: the dtc bench prints the raw INL, the INL after the fit and the segment
       table, and its fundamental, at every corner (``make dtc-sweep``, outside CI,
       ``dtc_rows``). Pending: the model's fractional spur row with the measured INL and
       the calibrations' residuals.
   * - R28
     - A gain error of the DTC keeps the decisions from balancing, so fractional lock
       never rises from the plan's ±40 % spread, and a write of α from 1/64 to 63/64
       at ff, N = 12 sets cal_fail.
     - major
     - G is measured in integer lock at the nearest integer ratio before any fractional
       lock wait, then tracked by LMS, and a write of α restarts the search and the
       calibration.
     - Pending: the model's fractional cold start from G at −40 % and +40 %, and the
       logic bench's case of the write of α.
   * - R29
     - The bench lines summed to more than the CI line of 150 CPU-minutes.
     - major
     - Every line is set from a recorded run, so that the table with the build and the
       faults sums to the CI line.
     - The whole CI run's bench times against the lines in ``signoff/echlock.toml``.
       The DTC's sweep is outside CI (``dtc_rows``), and the fractional transistor bench
       is not built.
   * - R30
     - A minimal fractional datapath came to 1,172 cells and 192 flops, against the
       plan's 600 cells.
     - minor
     - About 1,200 cells for the fractional mode, 6,200 in all.
     - Pending: the flow's cell count on the fractional RTL.

Finding from the project's runs
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R31
     - ``outbuf_duty`` drives the buffer from an ideal 50 % clock. From the DCO's tap,
       clk_out is below 45 % at every corner.
     - minor
     - The row names its 50 % drive.
     - No bench. One-off runs at each corner (design notes, "Crossings").
