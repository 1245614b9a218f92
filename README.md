# echlock

echlock is a clock generator IP for the PHY of a wide stacked-memory interface. It multiplies a 250 MHz reference by an integer ratio N of 12 to 18 and delivers 3.0 to 4.5 GHz into a 20 fF load, on ASAP7 at 0.7 V. It is a bang-bang digital PLL: a TSPC flop samples a three-stage ring DCO directly with the reference, so the phase path has no divider, and a TSPC counter counts DCO cycles in each reference period for a frequency loop. The loop logic moves the loop from the frequency loop to the bang-bang phase loop in weight steps of one sixteenth while the total proportional gain stays constant, and moves it back at once when the counter shows a cycle slip.

The analog blocks are hand-written SPICE on the kit's BSIM-CMG devices, simulated in ngspice. The loop logic is synthesisable SystemVerilog, co-simulated with the transistors through ngspice's d_cosim and Icarus.

## Block diagram

```
                 +-------------+   ref_clk               +-----------------------+
ref ------------>|   sampler   |------------------------>|  loop logic, 250 MHz  |
                 | buffer, TSPC|   early                 |  sequencer, band      |
                 | flop, retime|------------------------>|  search, loop filter, |
                 +-------------+                         |  handover, lock       |
          ck_smp ^  | ref_dtc ^ ref_dly                  |  detector, registers  |<--> APB (pclk)
                 |  v         |     dtc_code[9:0]        |                       |
                 | +-------------+<----------------------|                       |
                 | | DTC, not in |                       |                       |
                 | | the path yet|      count[5:0]       |                       |
                 | +-------------+                       |                       |
                 |       | ref_dly   +-------------+---->|                       |
                 |       +---------->|   counter   |     +-----------------------+
+------+  vbp   +---------------+    | retimer,    |            |           |
| bias |------->|      DCO      |--->| 6-bit TSPC, |            | band[6:0] | fine[62:0]
+------+        | 3-stage ring, |    | capture     |            v           v
                | 7-bit bands,  |    +-------------+       (DCO code inputs, one driver each)
                | 63-unit fine  |     ck_cnt
                +---------------+
                        | ck_out
                        v
                 +-------------+
                 |   outbuf    |----> clk_out (20 fF)
                 +-------------+
```

| block | file | what it holds |
|---|---|---|
| bias | `cells/bias.sp` | current mirror from a resistor, feeding the ring's PMOS header |
| dco | `cells/dco.sp` | three lightly starved stages, 7-bit band bank of equal unit cells (switched MOS capacitors) in binary groups, 63-unit fine bank through a resistor DAC with unequal resistors into varactors for a linear fine curve, three equal taps |
| sampler | `cells/sampler.sp` | reference buffer, a driver for the DTC, TSPC sampling flop on its clock port (the DTC's output, or the driver while the DTC is not in the path), retiming flop on the reference's falling edge |
| DTC | `cells/dtc.sp` | 10-bit digital-to-time converter for the fractional mode, one ramp node loaded by binary groups of switched MOS capacitors; not yet in the analog top's path |
| counter | `cells/counter.sp` | the reference (ref_clk, or the DTC's output once the DTC is in the path) through the counter's own buffer, retimed on the DCO's falling edge, free-running 6-bit synchronous TSPC counter, capture register |
| outbuf | `cells/outbuf.sp` | four tapered inverters into 20 fF |
| analog top | `cells/echlock_analog.sp` | the five blocks wired together, and the DTC's code pins |
| logic top | `rtl/echlock_logic.sv` | the loop logic with the IP's logic pins |
| sequencer | `rtl/sequencer.sv` | enable, band search, fine curve, start code, band steps, cal_fail, modes |
| loop filter | `rtl/loop_filter.sv` | count error and phase-jump rule, proportional and integral parts with the handover weighting, delta-sigma modulator, thermometer decoder |
| lock detector | `rtl/lock_detector.sv` | lock flag after balanced decisions, slip count and the choice of gain pair |
| gain servo | `rtl/gain_servo.sv` | the lock pair's gain scale from the correlation of decisions two cycles apart |
| registers | `rtl/registers.sv` | APB completer with a four-phase handshake into the ref_clk domain, and the DTC's code on ref_clk's falling edge |
| reset synchroniser | `rtl/reset_sync.sv` | asynchronous assertion, synchronous release |
| co-simulation wrapper | `rtl/cosim_loop.sv` | the logic top in manual mode with its presets as register reset values, for d_cosim |
| logic twin | `echlock/twin.py` | bit-exact Python twin of the logic's ref_clk side, held to the RTL on every cycle by the logic bench |
| plant | `echlock/plant.py` | the sampled DCO, sampler and counter, one step a reference cycle |
| model | `echlock/model.py`, `echlock/linear.py` | the sampled loop (twin and plant) and the linearised z-domain loop |

## Datasheet

The datasheet (`doc/datasheet.md`) gives the pins, the integration of the analog and logic tops, the start-up sequence, the modes, the register map, the results at tt, ss and ff with the run behind each figure, the margins with doubled wire loads, and the plots.

## Results

The whole CI run at 63f319f, with the DTC's ports, its register and the count register, gave the figures in the design notes ("Whole CI run at 63f319f"); the DTC is not in the loop's path (datasheet, "DTC"). These figures come from one whole `signoff run signoff/echlock.toml` of this design on a clean clone, the run that CI makes (`.ci/run` at commit 454ac0d, the lean logic; every figure but the logic's is the same as in the runs at 8118304 and e7e303f), from the bench named in each row. Circuit figures come from transistor-level schematics (no analog layout is drawn on this kit), the logic's layout figures from the kit's stock OpenROAD flow on its Liberty, and model figures from the z-domain model with its parameters taken from block benches on the same schematics at the same corner. Random jitter is an estimate from simulated noise sensitivities, and the lock runs are noiseless, so their jitter is deterministic jitter only. In lock the loop runs at the lock gain pair (K_P 64, K_I 2) at the gain servo's scale. The lock bench settles with a behavioural DCO and counter and then holds lock on transistors alone at the lock pair, both at the scale where the servo settles at its preset (0.64 / 0.92 / 0.83 at tt / ss / ff), where a 0.1 UI reference step gives the model's agreement (see Lock bench below). The datasheet gives the other figures, the margins with doubled wire loads and the plots.

| row | limit | tt | ss | ff | bench | source |
|---|---|---|---|---|---|---|
| lowest frequency of the slowest band (GHz) | at most 2.9 | 1.859 | 1.327 | 2.494 | dco | transistors |
| highest frequency of the fastest band (GHz) | at least 4.6 | 8.503 | 6.038 | 11.802 | dco | transistors |
| least overlap of adjacent bands (%) | at least 10 | 45.4 | 32.5 | 55.4 | dco | transistors |
| least overlap over 8 mismatch seeds (%) | at least 10 at tt | 23.4 |  |  | mismatch | transistors |
| free-running DCO phase noise at 1 MHz, white part (dBc/Hz, estimate; aim at most -86.8 at ss) | printed | -91.2 | -88.8 | -93.0 | model | block benches |
| free-running DCO phase noise at 1 MHz, total with flicker (dBc/Hz, estimate; model bench runs at bdb217b and 98bdec0) | printed | -89.7 | -87.8 | -91.1 | model | block benches |
| cycles from enable until the ring has settled (project row) | at most 16 | 1.36 | 1.88 | 1.01 | startup | transistors |
| lock from a preset phase error | locked | locked | locked | locked | lock | settling run and run in lock |
| deterministic jitter in lock (ps p-p) | at most 10 | 2.76 | 3.48 | 2.91 | lock | transistors, run in lock |
| deterministic jitter, model's 4,096 cycles plus its shortfall (ps p-p, project row) | at most 10 | 3.02 | 3.63 | 3.11 | lock | model and run in lock |
| reference spur in lock (dBc) | at most -35 | -62.2 | -63.6 | -69.5 | lock | transistors, run in lock |
| model against transistors, 0.1 UI phase step (%) | at most 20 | 6.01 | 10.79 | 6.09 | lock | model and run in lock |
| integrated jitter, 10 kHz to 100 MHz (ps rms, estimate) | at most 5 at ss (stretch 3.5) | 1.19 | 1.52 | 0.99 | model | model |
| relock after a 3-UI jump (cycles) | at most 500 | 244 | 248 | 243 | model | model |
| handovers in that relock | at least 2 | 2 | 2 | 2 | model | model |
| total loop gain through the handover (% off) | at most 20 | 1.51 | 1.59 | 1.57 | model | model |
| cold start, search and lock (cycles) | at most 2000 | 1080 | 1100 | 1076 | model | model |
| closed-loop bandwidth (MHz) | at most 25 | 18.8 | 20.4 | 18.4 | model | model |
| lowest closed-loop bandwidth (MHz, project row) | at least 12 | 15.7 | 18.1 | 12.6 | model | model |
| gain servo's settling from the search's scale, twice and half (cycles, project row) | at most 50,000 | 17,485 | 48,408 | 31,603 | model | model |
| deterministic jitter over 8,192 cycles, worst of 360 codes and ratios (ps p-p, project row) | at most 6 | 3.67 | 4.80 | 3.31 | model | model |
| supply power in lock at N = 18 (mW) | at most 12 at tt | 1.383 |  |  | power | transistors (analog, 0.897) and the kit's Liberty (logic, 0.486) |
| logic bench failures | 0 | 0 |  |  | logic | RTL |
| unknown outputs after reset | 0 | 0 |  |  | logic | RTL |
| violations after detailed routing | 0 | 0 |  |  | flow | routed logic, stock flow |
| worst setup slack, slow / fast corner, 5 % derate (ns) | at least 0 | 0.080 / 0.838 |  |  | flow | routed logic, kit's Liberty |
| worst hold slack, slow / fast corner, 5 % derate (ns) | at least 0 | 0.035 / 0.023 |  |  | flow | routed logic, kit's Liberty |
| routed netlist against the RTL on the lock runs' inputs (mismatches, project row) | 0 | 0 |  |  | flow | Icarus |

Every row of the specification is met, and so is the stretch row of integrated jitter (3.5 ps at ss) at 1.52 ps. The DCO runs at three times its earlier width with a bias branch at four times its current, which puts the white part of its free-running noise at 1 MHz at ss at -88.8 dBc/Hz against -83.8 before (estimate), for 0.49 mW more analog power. The total with flicker is -87.8 dBc/Hz there (model bench run at ss at bdb217b), still 1.0 dB under the aim of -86.8. The gain servo's target falls with N, so that it holds the lock pair's bandwidth at 12.6 to 20.4 MHz over N = 12, 15 and 18 on the quieter DCO. The flow's rows are judged once, on the flow's own slow and fast corners, and the power row at tt, as the specification states it. The project's own rows on the same run are also met at every corner: the fine span over a band step (1.87 / 1.53 / 2.28, at least 1.1), the DCO steps of +-1 % and +-3 % in lock (lock again after at most 865 / 765 / 772 cycles with no failure, model), the settling after enable, the sampler's resolution, the counter's count and the output buffer's swing and its duty cycle from a 50 % drive. The thinnest margins are the lowest bandwidth at ff (12.6 MHz against 12) and the servo's settling at ss (48,408 cycles against 50,000), both at N = 18 (design notes, "Quieter DCO").

## Benches

| bench | file | what it shows |
|---|---|---|
| dco | `benches/dco.py`, `benches/dco.sp` | ngspice runs side by side through every band, up in Gray order at fine 0 and back down at fine 63 so that one band bit changes between points, with a settling time for each change and each tap loaded by the input stage of the gate it drives, and a fine sweep in band 96; the range, the least band overlap, the band steps that do not rise (`bands_disordered`), the fine step at 4.5 GHz, the fine span over a band step and the largest over the smallest fine slope between codes 4 and 59 (`fine_slope_ratio`) |
| mismatch | `benches/mismatch.py` | the lowest carry of each band bit (bands 0/1, 1/2, 3/4, 7/8, 15/16, 31/32 and 63/64) at tt for seeds 1 to 8, with a threshold offset (delvtrand) drawn for every transistor instance from a Gaussian of 25 mV one sigma (sigma over root m for a device of m unit transistors); the least band overlap over every seed |
| fine span | `benches/fine_span.py` | bands 31/32, 63/64 and 95/96 at fine 0 and 63 in one run; the least fine span over a band step (project row `fine_span`), the short bench that the varactor fault is aimed at |
| dtc sweep, outside CI | `make dtc-sweep`: `scripts/dtc_sweep.py`, `benches/dtc.py`, `benches/dtc.sp`, `benches/dtc_noise.sp`, `echlock/dtc.py` | every code of the DTC at 250 MHz in six transients, three at a time, the code switched after the reference's falling edge (codes a half and a 64th of a DCO period apart), power at codes 0, 512 and 1023, and device noise from .noise at bias points along every node's edge at code 1023; range, step, monotonic, INL after the gain fit and the segment table, raw INL, its fundamental, switching error, jitter (estimate) and power |
| dtc carries | `benches/dtc_carries.py` | both sides of the DTC's coarse carries in one transient; the least carry step (project row `dtc_carry`), the short bench that the coarse-load fault is aimed at |
| model | `benches/loop.py model` | the block benches, then the model's rows and the DCO steps in lock (project rows `dco_step` and `dco_step_failures`) |
| lock | `benches/loop.py lock`, `benches/lock.py`, `benches/lock.sp`, `benches/settle_analog.sp` | the DCO fit and sampler decks, the loop with the logic co-simulated at N = 18 (or the ratio in `ECHLOCK_RATIO`) settling from a phase error of at least a quarter output period with a behavioural DCO and counter, then the whole loop on transistors at the lock pair, started 0.1 UI off that lock state with F matched to the transistor DCO, and the model's replay of both runs |
| logic | `benches/logic.py`, `tests/cocotb/` | the logic top in Icarus closed around the model's plant with tt, ss and ff figures typed in from the dco bench, and held against the twin on every output each cycle, and the Icarus reset test |
| block benches | `benches/blocks/*.sp`, `echlock/blocks.py`, `echlock/noise.py` | run inside the model bench, and the first two inside the lock bench: a DCO period fit with each tap loaded by the input stage of the gate it drives, the sampler's delay, offset and timing noise, the ring's impulse sensitivity from 21 charge kicks, and device noise from .noise at 8 bias points across the cycle |
| power | `benches/power.py`, `echlock/power.py`, `benches/logic_power.py` | at tt, N = 18: the block decks and one start-up run give the preset, then the whole loop on transistors at the lock pair from the DCO's sampled phase, each analog block on its own supply source, over ten locked cycles with the lock bench's hold checks; the logic's power from OpenROAD's report_power on the routed netlist with its parasitics and the kit's TT Liberty, with the activity of the bench's own Icarus replay of the run in lock into that netlist |
| flow | `benches/flow.py`, `flow/config.mk`, `flow/constraint.sdc`, `scripts/netlist_sim.py`, `benches/netlist_replay.sv` | reads the stock OpenROAD flow's reports of the routed logic (`make flow`, part of the build): violations after detailed routing, worst setup and hold slack at the slow and fast corners with a 5 % derate, the cell count and core area; then replays the logic inputs of the tt lock runs (`tests/cases/lock_inputs_tt_n18*.txt`, written by `scripts/lock_inputs.py`) into the routed netlist and the RTL in Icarus and compares every output each cycle (project row `logic_netlist`) |
| startup | `benches/startup.sp`, `benches/startup.py` | the bias and the DCO enabled at band 64, fine 32 (the band search's first trial) with the taps loaded, 80 ns from enable; the reference cycles until the ring's period in 16-cycle windows stays within 50 ppm and vbp within 0.5 mV of their final values (project row `startup_settle`, at most the sequencer's wait of 16) |
| sampler, counter, outbuf | `benches/*.sp` | each block on its own, held at every corner by the project rows `sampler_resolution` (decisions 2 and 10 ps either side of the sampling instant), `counter_count` (no miscount from 2.6 GHz up to 1.2 times the highest frequency that the band search measures) and `outbuf_swing` and `outbuf_duty` (at 4.5 GHz into 20 fF, the buffer driven by a 50 % clock through an inverter that stands in for the DCO's tap) |

**Block benches.** The DCO fit takes the period at fine code 0 as a cubic spline of the unit cells that the band code switches out, with each bit's weight fitted. The fine span is measured in bands 64, 96, 120 and 127, and the fine curve's shape comes from band 96 with a bow that grows toward band 127. All 27 points run in one transient with the codes stepped by PWL, up from band 0. The DCO phase noise combines each ring node's impulse sensitivity with the device noise at 8 bias points, as 1/f^2 and 1/f^3 parts. ngspice's devices are silent in transient, so every noise figure is an estimate from these simulated sensitivities.

**Model rows.** Each is the worst over its cases, with fixed seeds. In lock the loop runs at the lock pair (GAIN_LOCK, K_P 64 and K_I 2) at the gain servo's scale, and the acquisition pair (GAIN, K_P 192 and K_I 16) at the search's scale serves the search, the frequency loop and the handover. Both scales are in 1/64 (datasheet, Loop gain).
- `relock_cycles` and `relock_handovers`: in lock at the lock pair at N = 12, 15 and 18 with the lock code at 6.4, 19.6, 32.5, 45.3 and 57.7, with the acquisition pair at the search's scale and the lock pair at the servo's scale for that ratio and code (placed after the manual entry), the reference phase jumps by 2.7, 3 and 3.3 output periods either way; the cycles until lock is asserted again, and the handovers seen (w back to 0 and forward to 16 count as 2). A jump after which lock never falls counts as relocked at once, and the handover row then takes only the jumps after which it fell. Jumps of 0.5 to 3.5 UI in half-UI steps are printed beside it (`relock_by_jump`).
- `gain_error_pct`: the weight is held at each w from 0 to 16 at N = 12, 15 and 18 at the acquisition pair at the search's scale, and the reference steps by 0.02 UI every 32 cycles. The gain is the in-phase part of F's response to the sampler's decisions at the steps' fundamental, against K_P + K_I / 2 at that scale, and the row is its largest deviation.
- `coldstart_cycles`: reset through search to lock at N = 12 to 18, with the DCO moved by -0.5 to +0.375 of the least band step in 8 positions.
- `bandwidth_mhz` and `bandwidth_lowest_mhz` (project row `bandwidth_lowest`, at least 12 MHz): the -3 dB point of the linearised closed loop at the lock pair at N = 12, 15 and 18 and codes 8 to 56, with the bang-bang gain sqrt(2/pi)/sigma from the rms error at the sampler in a noisy model lock. The gain servo runs from the search's scale for 24,576 cycles, and sigma and the scale are taken over the 8,192 cycles after that, the scale as its mean there.
- `jitter_rms_ps`: the DCO, sampler, reference, bang-bang and delta-sigma noise through the linearised loop of the same cases, integrated from 10 kHz to 100 MHz. The reference is taken as a clean source with a -150 dBc/Hz floor.
- `servo_settle_cycles` (project row `servo_settle`, at most 50,000 cycles): for the noise case nearest an edge of the 12 to 22 MHz window (`servo_settle_case` names it), the scales that give 12 and 22 MHz are interpolated from held runs at seven scales, and the servo is started from the search's scale and from twice and half the settled scale. The figure is the worst of the three, each the cycles after which the scale stays inside the window to the end of 65,536 cycles.
- `dj_pp_ps_model` (project row `dj_model`, at most 6 ps): the noiseless deterministic jitter at the lock pair over 8,192 cycles, at N = 12, 15 and 18 and codes 2 to 58 in eighths of a code, each at the servo's scale for its ratio and code. A window of a few hundred cycles reads low, because the slowest part of the limit cycle takes about 8,000 cycles.
- `search_scale_error`: the acquisition pair's scale after the search in every cold start against the scale of the band's own slope (printed, not a row).
- `dco_step_cycles` and `dco_step_failures` (project rows): from lock at the lock pair at codes 2.5 to 60.5, the DCO steps by +-1 % and +-3 % at N = 12, 15 and 18; the cycles until lock is back, and the cases that end in cal_fail or do not lock again within 2,000 cycles.

**Lock bench.** The whole loop on transistors costs 15 to 28 s of CPU a reference cycle, so settling and holding lock on transistors takes about 45 minutes a corner, over the 30 minutes that the specification allows for it. The bench therefore makes the two runs that the specification names in its place. Both use the closed-loop deck `benches/lock.sp`, which the script fills in. The bench runs the DCO fit, the sampler deck and the two DCO noise decks of the block benches, because it uses the fit, the sampler's delay and, for the gain servo's scale, the DCO's noise.

The band and fine presets come from the block fit: of the bands that reach the target within fine codes 4 to 59, the one where the fine curve is steepest at the target's code, so that the runs sit at the worst limit cycle that drift can bring. Start-up runs of the whole loop on transistors with the reference held low correct them with every real load on the DCO, at most three in all with the one at the lock code below. The logic top runs in manual mode with the start weight at 16, at a 4 ps step. Its reset is released on the reference, so F first moves a few reference edges after the reference starts (`first_update_edge`). Both gain pairs run at the scale where the gain servo settles at the preset's band and code (`lock_scale`, from the model with the measured DCO noise, `echlock.model.settled_scale`), which the logic takes as its manual scale with the servo off, so that the transistors run at the gains of the product in lock.

| gain pair | K_P | K_I | used in |
|---|---|---|---|
| acquisition | 192 | 16 | settling run, until the logic gears down |
| lock (GAIN_LOCK) | 64 | 2 | settling run after the gear shift, and the run in lock, which loads it as both pairs' presets |

Both are in 1/256 of a fine code before the scale (K_P · scale / 64 and K_I · scale / 64 in use, datasheet, Loop gain).

The settling run replaces the DCO and the counter with behavioural models (`benches/settle_analog.sp`): a phase integrator whose frequency at each fine code of the preset band is the block fit's, moved by what the start-up runs measured, and a ripple counter of XSPICE flops. The sampler and the output buffer stay on transistors. The sampling instant of the decision that the first update takes is placed 0.30 UI after a DCO edge. Lock rises after 64 cycles of balanced decisions at full weight, which come only after the walk back from the 0.30 UI lead and the integral path's overshoot, and the logic gears down to the lock pair 64 balanced cycles after that. The run's length is a count: 1.5 times the cycles that the proportional path takes to walk 0.30 UI at the preset's fine slope and scale, plus the 16-cycle sign window, the 128 cycles of the two waits, 10 cycles of margin and the 32-cycle hold window (270 cycles at tt, N = 18 at the servo's scale of 0.89). In the hold window F may step by at most (128 K_P + 64 K_I) / 2^14 codes of the lock pair at its scale (0.452 codes at tt, 0.508 at scale 1), the most that a change of decision gives there, so a loop still at the acquisition pair (1.56 codes at scale 1) fails.

The run in lock is the whole loop on transistors at the lock pair. Two start-up runs at the settling run's lock code and the next measure the transistor DCO there over 24 periods each, the period taken as the slope of a straight line through every rising edge's time, and F starts at the lock code moved to the target on the slope between the two, so that the delta-sigma's mean lands on the target. The reference starts at the settling run's lock state, relative to the sampling instant. The hold window is cycles 4 to 19, after the logic's first update, and at edge 21 the reference moves 0.1 UI later, so the same run then gives the step response. The run ends three cycles after the model's response to that step has come back within 0.05 UI (44 to 47 cycles at N = 18). The window comes first because a step at the start leaves the integral path about 0.2 codes off at the lock pair, and unwinding that takes longer than the response itself, so a window after it holds the tail and not the limit cycle. The window is 16 cycles, so that the bench stays within its CPU budget; it holds the fast part of the limit cycle, and the model's long window covers the rest (`dj_long_ps` below). The bench prints:

- `locked` = 1 when both runs hold lock. Over the hold window of each (the last 32 reference cycles of the settling run, the 16 before the step in the run in lock), every cycle holds exactly N output edges (counted in windows whose edges sit half an output period from the lock point), every count that the logic took from the counter's capture register is N, w stays at 16, the sampler's decision takes both values with no run of more than 8 equal decisions, the output phase at the reference edges spans at most 0.1 UI, and the phase has settled before that window begins. The settling run must start at least 0.25 UI from lock and keep the preset band. In the run in lock the hold window is the one before the step. Every update of F there must follow the sampler's decision, down after early and up after late (`locked_sign_errors`), the phase step after an early decision must exceed the step after a late one (`locked_correction_ui`), and the mean of F's integral part may move at most 0.1 code from the start (`locked_integral_drift_codes`; the mean of F itself, `locked_f_drift_codes`, also holds the proportional path's share of the window's decisions and is printed only). The phase must move by 0.1 UI within half of that at the step (`locked_step_ui`) and come back by at least a quarter of the step by the end (`locked_step_recovered`). A run that fails prints `locked = 0` and its reasons. The run in lock is not made after a settling run that fails.
- `settle_cycles` (settling run), the first cycle after which the phase stays within 0.05 UI of its mean over the last 32 cycles.
- `dj_pp_ps` (run in lock, transistors), the peak-to-peak time interval error of the output edges over the hold window against an ideal clock at N times the reference.
- `ref_spur_dbc` (run in lock, transistors), the phase modulation of the output edges at the reference frequency over the same window, as a single-sideband level.
- `step_error_pct` (run in lock), the model's agreement with transistors. The model replays the run from the same state (F, gains, start weight, the phase error at its first step, its DCO placed at the target frequency at F, where the start-up runs put the transistor DCO, and the reference step at the same edge). Each trajectory is taken from its own mean over the hold window, and the figure is the largest difference of the two at the reference edges from the step to the end of the run, as a share of the 0.1 UI step, in percent. `step_error_spread_low_pct` and `step_error_spread_high_pct` give the lowest and highest figure over replays whose start phase moves by up to 0.001 UI and whose DCO moves by up to 2 kHz (9 by 9 points), because the two limit cycles' patterns make the figure move by several points under such moves; the row judges the unmoved replay. `settle_step_error_pct` compares the settling run in the same way over its settling, as a share of its initial error. Its DCO is the model's own fit, so it shows only the sampler, counter timing and logic against the model.
- `dj_model_window_ps` and `dj_model_4096_ps`, the model's noiseless deterministic jitter (peak-to-peak phase at the reference edges) over the same window of its replay without the step and over the 4,096 cycles after it, at the same code and gains, beside `locked_phase_pp_ps`, the transistors' figure taken the same way. A 16-cycle window cannot hold the lock pair's slowest limit cycle, and the bench says so: a second transistor window from the model's opposite extreme is not run, because the CPU budget holds one run in lock.
- `dj_long_ps` (project row `dj_long`, at most 10 ps at every corner), the deterministic jitter that the budget takes: the model's 4,096-cycle figure plus the model's shortfall against transistors over the same window (`dj_pp_ps` less `dj_model_window_ps`, where positive), and never less than `dj_pp_ps`.
- For comparison only: the settling run's own jitter and spur (`settle_dj_pp_ps`, `settle_ref_spur_dbc`, behavioural DCO) and the fine slope at the preset.
- The CPU of each part: the block decks (`block_cpu_s`), every start-up run (`start_cpu_s`, of it `lock_start_cpu_s` at the lock code), the settling run (`settle_cpu_s`), the run in lock (`locked_cpu_s`), the model's replays (`model_cpu_s`) and the bench (`lock_cpu_s`).

`make lock-whole CORNER=tt` runs the whole loop on transistors through the settling and the hold window instead, with the same figures.

## Use

Two commands do all the set-up on a fresh machine of this kind (ngspice 45 with OSDI, Icarus, Verilator, Yosys and the ASAP7 kit under `$PDK_ROOT`), including a Python virtual environment with numpy, scipy, control, matplotlib, pytest and cocotb from PyPI:

- `make lock` runs the lock bench at tt, N = 18, and writes the lock transient plot `doc/img/lock_tt.png`. `make lock N=12` runs it at another ratio and writes `doc/img/lock_tt_n12.png`.
- `make test` passes the tests: the measurement code's unit tests, the twin against the RTL, the RTL testbenches and the tuning-table reader.

`make flow` runs the logic through the kit's stock OpenROAD flow in `build/flow` (NUM_CORES from `nproc`), which the flow and power benches read, and `make layout-plot` draws the routed layout. `make netlist-sim` and `make logic-power` replay the lock runs' inputs into the routed netlist and give the logic's power on their own. `make dco` runs the DCO bench at tt and redraws `doc/img/dco_tuning_tt.png`. `make behavioural` closes the loop on behavioural blocks with the real RTL in about a minute. `make logic-checks` runs the twin's quick loop checks on typed-in plants (cold start, relock, drift across band steps, a ratio write). `make band-starts` starts the whole transistor loop at eight band codes at tt and fails if a run stops short. `make flow-reroute` reruns the flow's detailed routing and the steps after it on the global route in `build/flow`, which the layout fault uses. `make servo-study` runs the model study of the gain servo (sign correlation against a dither) on the block parameters of a signoff run's model benches. `make lock-ratios` runs the lock bench at every ratio from 12 to 18 at every corner, from one block measurement a corner, seven runs at once with `LOCK_JOBS=7` (about 330 CPU-minutes and 52 minutes of wall time on this eight-core machine), prints a table of the runs and fails if one does not lock.

Longer studies run outside CI, and their results, failures too, are recorded in the design notes and the datasheet:
- `make crossings` runs each block's shortest bench once at the crossings of the corners (ss at -40 C, ff at 0.665 V and 125 C, ss transistors with passives at 0.8, ff transistors with passives at 1.2), two runs at once, and writes `build/crossings/crossings.md`. It fails if a run prints nothing or a block stops working.
- `make wire-loads` reruns the lock, model, dco and mismatch benches at every corner of their rows with the wire load doubled (cwire = 0.3 fF), `WIRE_JOBS` runs at once, and writes `build/wire_loads/wire_loads.md` with the figure and margin of each row on those benches, the specification's and the project's own, at 0.15 fF (from the whole signoff run in `WIRE_BASELINE`) and at 0.3 fF.
- `make plots` draws the datasheet's plots from the run folders of a whole signoff run.
- `make dj-step-check` runs the locking deck at tt at a 4 ps and a 1.1 ps step, 32 reference cycles each from a 0.05 UI lead, and compares the peak-to-peak time interval error over the last ten cycles (about 50 minutes on one core).

## Sign-off

The project needs `signoff`, the command that judges every row of the specification on the project's own benches (`signoff help`). Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure on the list `signoff/pending`, which names each row, part and fault of the specification that is not built or not met yet, with its reason. CI (`.ci/run`) builds everything, runs `make test`, takes the logic through the stock flow (`make flow`), runs `signoff run signoff/echlock.toml` whole and prints `signoff/pending`.

The last whole run of `.ci/run` on a clean clone (commit aa185e3, on this eight-core machine, with nothing else running) ended SIGNOFF PASS: all 37 rows met, and the seven planted faults caught, the layout fault, the servo's sign fault and the DTC's coarse-load fault among them. `.ci/run` prints its own CPU time (user and system, children included) and wall time at its end: 275.5 CPU-minutes and 93.5 minutes in that run, over the aim of 150 CPU-minutes and 80 minutes, so `ci_time` stands in `signoff/pending`. The lock decks took about twice the CPU that the same decks took in the run at 63f319f, which took 149.6 CPU-minutes and 52.1 minutes on a faster machine, and the run at 8118304 took 308.5 and 110.7 on a machine of this one's speed. The layout fault reruns the flow from its global route (`make flow-reroute`) on the one core that signoff gives a fault. The design notes give each bench's share.

**Release run.** `signoff run --release signoff/echlock.toml` was last run on the revision before the gain servo, once, on a clean clone of commit 3b26b8b after `make build` and `make flow` (at four threads), beside the CI run at 3b26b8b at the lowest priority. It ended SIGNOFF PASS with the release bars: 32 of 32 rows met with the same figures, and 5 of 5 planted faults caught. As in CI, the lock check had nothing to compare in that clone, which has no `../shared/lock` beside it. The list `signoff/pending` then held only the project's own budget `ci_time` and the stretch goal, which gate nothing. It was not run on this revision.

The design notes (`doc/design_notes.md`) keep each design failure with its cause and fix and the timing runs, and `doc/design_review.rst` keeps the review findings and what covers each.
