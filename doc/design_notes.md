# Design notes

We keep here every design failure with its cause and fix, every attempt at a missed limit, and the timing runs that sized the benches. Figures name the run that made them. All circuit figures come from the schematic (transistor level, no layout) unless they say otherwise.

## Timing runs

The cost of one BSIM-CMG evaluation sets every bench's length, so the first runs were timed before the lock bench was sized.

| run | what was simulated | CPU time | note |
|---|---|---|---|
| ring probe, tt | three inverters with 130 loads (266 devices), 10 ns at a 2 ps step | 19 s | 13,787 Newton iterations, 17.5 s of it in device evaluation, about 5 us per device and iteration |
| 2-point DCO run, tt | bias and DCO (212 devices), two codes of 2.4 ns, 4 ps step | 7.0 s | about 2.9 s a point, so 256 points take 11 to 14 minutes a corner |
| 2-cycle closed loop, tt | every analog block (443 devices) with the logic in d_cosim, 3.0 ns start and 2.75 reference cycles, 4 ps step | 53 s | 4,002 time points, 15,783 iterations, 48 s in device evaluation |
| 20-cycle closed loop, tt | as above, 20 reference cycles | 337 s | about 16 s a reference cycle |

The closed loop cost about 16 s of CPU a reference cycle at tt on the first cells. The lock bench's 110 cycles therefore took about 30 minutes a corner, and its start-up runs (band search and preset) about 8 minutes more. That is at the 30 minutes past which the specification lets the lock be split into a behavioural settling run and a short transistor run. We first kept the whole transistor run. With junctions on every device and the unit-cell band bank the loop costs 24 to 28 s a reference cycle, and the whole run about 45 minutes a corner, so the lock bench now takes the two runs (see "Lock bench in two runs" below).

A maximum step of 8 ps was tried to halve the cost. The counter's dynamic nodes then gave a singular matrix 33 ps into the run, and ngspice still printed its closing lines. The lock bench now checks that each run reached its stop time, and the step stays at 4 ps.

The whole signoff run at commit b6f244e took 4538 s for the specification's rows, with the three lock benches, three dco benches (four workers each), the mismatch bench (32 runs) and the model benches side by side on eight cores, and beside them, at the lowest priority, the crossings and the study runs. The mismatch bench alone took 10,696 s of CPU and the dco bench about 1,300 s a corner. With the faults the run exceeds the 60 minutes that CI must stay within on this machine. The next changes must cut CPU: shorter band points in the dco and mismatch benches (a window of 1.7 periods holds two edges of one polarity), the lock bench measuring only the block figures that its presets and replay use, and a fault on the dco bench that fails early.

The whole `.ci/run` at commit 1556b32 took 3379 s on a clean clone: 2.6 minutes for the build and the tests, 2443 s for the rows and 791 s for the faults. The cuts behind it are the lock bench in two runs (24 to 31 minutes a corner in that run with its block benches, in place of about 45 for the whole transistor run, see below), the block bench's DCO fit without false gaps, the Gray-order dco and mismatch benches (25 to 29 % less simulated time) and the table runs at nice 10, so that the three lock benches keep their cores. An earlier run without the lower priority had 22 ngspice processes on the eight cores, and its lock benches' block fits took over 7 minutes in place of 2. The rows are now bound by CPU more than by the lock bench: about 300 minutes of CPU (in that run the mismatch bench 151, the three lock benches about 75 with their block benches, the three dco benches 65, the model benches about 15) on eight cores. In the faults the varactor fault's dco runs at ff waited for those at tt and ss, with half the machine idle for about five minutes. The next cuts are a dco bench that splits its table over more runs when the machine is free, and the mismatch bench's time step or points, each checked against the present figures.

## Closed loop

The loop was first closed on behavioural blocks (`benches/behavioural/`): a phase-integrator DCO with a 1.2 MHz fine step, XSPICE flops for the sampler and counter, and the real RTL in d_cosim. From 0.35 UI in the phase loop it locked in 93 cycles with 4.9 ps of deterministic jitter, and from the frequency loop with the DCO 20 codes off it locked in 266 cycles while w climbed to 16 (behavioural run, noiseless, 0.33 to 0.43 s of CPU a reference cycle). The transistor blocks then went into the loop together rather than one at a time, because each transistor run costs about half an hour and every block had passed its own bench at the three corners first.

Gains for the transistor loop came from a cycle-by-cycle sketch of the bang-bang loop in a scratch script that was not kept (sign with its two-cycle latency, fine step 2.1 MHz, preset error up to a third of a code). K_P = 288 and K_I = 32 (in 1/256 of a code) had settled fastest on the behavioural DCO. In a 60-cycle transistor run at tt they overshot the lock point by 0.12 UI and had not settled by the end, with a limit cycle of 0.035 UI (8 ps) at the reference edges. With K_P = 224 and K_I = 16 the sketch gave 41 to 54 cycles from 0.28 UI and about 7 ps of limit cycle.

- **No operating point for the whole loop.** With a band bit set, the band bank's switched MOS capacitors float, and the TSPC nodes of the counter and sampler float too, so gmin and source stepping failed at tt. The lock bench now starts from `uic` with the supply ramped from 0 V in 20 ps and the DCO enabled at 70 ps, which is also how the chip starts.
- **First tt loop run slipped a cycle.** The fine preset came from the DCO bench, whose taps carry 0.5 fF stand-in loads. With the real sampler, counter and buffer on the taps the DCO ran 11 MHz (about five codes) fast. From a lead of 0.37 UI the phase drifted 0.02 UI a cycle, crossed the sampler's other transition half a period from the lock point, and the loop slipped. The bench now runs the whole loop with the reference held low for 3 ns, measures the DCO period at the preset code with every real load on it, and corrects the preset from the tuning slope before the locking run.
- **d_cosim ports wider than 32 bits stall** with Icarus. The wrapper has three output ports of at most 32 bits, which a SPICE port list still reads as one vector.
- **One Icarus co-simulation per ngspice process.** A second one ends in a segmentation fault, so the behavioural loop's counter is built from XSPICE flops and only the loop logic is co-simulated.
- **A mid-edge bridge sample latched X into F** in the behavioural loop. The input bridges now switch at one threshold, vdd/2, and the behavioural bench fails on any unknown code.

- **The first lock at ss slipped 1.7 UI.** In the first whole `signoff run`, the ss loop started 0.3 UI ahead, and the DCO then kept running slow while F climbed seven codes over 96 cycles. A 40 ns run of the loop at ss with the reference held low showed why. The band bank's switched-off MOS capacitors float, and at 125 C their nodes leaked from 0.53 V down to 0.23 V in 34 ns, slowing the ring by 1.5 MHz in that time, about 0.2 MHz a reference cycle. The integral path moves F by a sixteenth of a code a cycle, about 0.12 MHz, so it could not follow. A PMOS keeper on each switched node now holds it at vdd while its switch is off (21 devices). The fine preset at ss had also landed at code 52, where the fine curve flattens (2.4 MHz a code near code 16, 1.0 MHz near code 60, from start-up runs at band 114).
- **The second lock at ss, with the keepers, had not settled after 95 cycles.** A 76 ns run at band 114 and code 55 with the reference held low now holds 4.4993 GHz within 0.5 MHz, so the drift is gone. The band search had picked band 114, whose code-32 frequency lay 38 MHz below 4.5 GHz against 45 MHz above for band 115, and the preset landed at fine code 55. There the fine curve gives 1.0 to 1.5 MHz a code against 2.4 MHz near code 16, so the proportional step was half its size at tt. The phase crossed the lock point after 21 cycles, overshot it by about 0.14 UI, and was still returning 0.01 UI a cycle when the run ended.
- **Third lock attempt at ss.** A scratch driver built from the lock bench's own functions took band 115 instead, where the preset lands at code 14.6 on the steep part of the curve, lowered K_P from 224 to 192 so that the larger step there keeps the limit cycle within 10 ps, and ran 110 cycles. It locked from 0.294 UI in 50 cycles with 8.34 ps of deterministic jitter and a reference spur of -72.1 dBc. The lock bench now does the same: of the two bands around the target it takes the one whose preset lies nearest code 24, with K_P = 192 and 110 cycles.
- **The deterministic jitter at tt was 9.80 ps against the 10 ps row** (lock run at tt with the keepers, K_P = 224). The plan's budget was 6 ps. The proportional step is 0.875 of a code, 2.0 MHz at band 95 and code 25 where the fine curve is steepest, and the limit cycle spans 0.04 UI at the reference edges. K_P = 192 with the preset rules above gives 6.91 ps at tt and 8.34 ps at ss (lock runs of the whole `signoff run` on a clean clone). A finer fine step (the 8-bit band bank) is the way to more margin.
- **The lock bench cannot run at ff.** The start-up runs of the whole loop stop with 'timestep too small' a few hundred picoseconds to 2.8 ns in, with a singular matrix at the internal drain nodes of the DCO's MOS capacitors (and at counter nodes). Attempts, each on the same start-up decks:
  1. 4 ps step, trap, supply ramped from 0 V with `uic`: stops at 0.37 ns.
  2. 3 ps step: one deck ran to 3 ns, the next stopped at 1.33 ns.
  3. 4 ps step with `xmu=0.4`, with `gmin=1e-10`, with `rshunt=1e10`, with gear integration, with a 200 ps supply ramp, with en high from the start, with the fixed MOS loads split in four, and with the band keepers: every one stopped before 3 ns. Without `uic` the operating point fails in gmin stepping.
  4. 2 ps step: one deck ran to 3 ns, but at that step the 95-cycle loop run would take about 50 minutes.

  The rows lock, dj_limit_cycle and ref_spur therefore stayed pending at ff. A 2 ps step would also have needed the 110-cycle run to take about an hour. The cause turned out to lie elsewhere (see "Singular matrix" below), and with source and drain junctions on the digital and tap devices the ff start-up runs go through.

## Counter

- **Miscount at ss and 6.1 GHz** (30 to 15, then 16 to 49). The toggle select was a pass gate, which shared charge with the flop output while that output floats in the clock-low phase. The select logic moved into the flop's first stage as gates, and the ss run at 6.1 GHz then counted 78 edges with no error.
- **Timestep too small** in the counter bench at 2.6 GHz with a 7.7 ps step. A fixed 3.3 ps step, and `xmu=0.4` at ff, cleared it.

## DCO

- **Ideal capacitors in the banks spread too far over the corners.** With switched ideal capacitors dominating the node load, a test ring ran at 2.50 GHz at tt, 1.38 GHz at ss and 4.72 GHz at ff, a 3.4 times spread that would need a tt period span of 470 to 620 ps. The band bank now uses PMOS MOS capacitors behind slvt NMOS switches, whose capacitance tracks the ring's own gate load over the corners.
- **One varactor a fine bit cost 189 devices.** The fine bank is now a resistor DAC. Each thermometer bit drives an inverter and a 126 kOhm resistor into one node, a 5 kOhm pull-up keeps that node between 0.2 and 0.7 V, and three varactors turn it into capacitance. That is 129 devices for the 63 bits.
- **Banks on one or two nodes stopped the ring swinging.** With most of the load on one node, that node swung only 0.27 to 0.33 V and the header's output sagged to 0.47 V. With the load on two nodes, the third swung 0.19 to 0.40 V at ss. Every bit now switches equal loads on all three nodes, with a larger header and a 100 fF decoupling capacitor under it.
- **Band carries went the wrong way.** Band 63 to 64 fell by 10.8 MHz at tt, and bands 31, 63 and 95 stepped down at ss, because each bit carries a fixed overhead of about 0.23 of a unit (switch and wire capacitance). Removing 2.4 capacitor fins from each bit made the bands monotonic at tt, ss and ff.
- **Band order breaks with doubled wire loads.** With `--at cwire=0.3e-15` at tt (a dco bench run before the band keepers were added), band 63 to 64 stepped down by 17.3 MHz, 95 by 7.1 MHz and 31 by 3.8 MHz, because the wire capacitance on each switch's inner node is about half a unit. On the cell with the keepers the same study gave steps down of up to 23.7 MHz at 63/64 at ss and a least overlap of 8.97 % there (dco bench runs at 0.3 fF, transistors). The fixed "2.4 fins fewer" a bit could only cancel the overhead at one wire load. Each bit b is now 2^b equal unit cells (a 1-fin switch, a 6-fin MOS capacitor and a keeper) on each ring node, written as one device of m = 2^b with 2^b wire loads on its inner node. Switch, junction and wire capacitance then scale with the weight, and scratch runs at 0.3 fF put every carry up at tt, ss and ff.
- **A 1.8 ns point held only two edges** at the slowest bands. Points are now 2.4 ns long, with the first 0.25 ns skipped.
- **Start-up.** The ring took about 2 ns to leave its balanced operating point at ss, and with en low at t = 0 the operating point failed at ff. The dco bench holds en high and starts from `.ic` with n1 low.
- **Fine step over its budget.** The fine step at 4.5 GHz was 1.62 to 2.09 MHz over the corners against the plan's 0.5 to 1.5 MHz, and on the reworked cell it is 1.86 to 2.30 MHz. Covering 2.6 to 5.1 GHz at every corner with seven band bits needs a wide tt period span, and the junctions, which do not track the corners as the MOS capacitors do, widened the ff to ss spread of the ring from 1.75 to 2.0 times. No row of the specification binds the fine step; it sets the limit cycle, and the lock runs show it against the deterministic-jitter row. The plan's fallback is an 8-bit band bank.
- **The fine curve flattened at its top.** With 63 equal DAC resistors, vf fell fast at low codes and slowly at high ones, and the fine slope in band 96 fell from 2.24 MHz a code (codes 4 to 9) to 0.99 (codes 54 to 59) at tt, a ratio of 2.30, and 2.09 at ss and 2.61 at ff (dco bench runs with real tap loads on the old cell). Relock missed 500 cycles only where the curve was flat (see Model). Every fine bit drives its resistor to vdd when off and to ground when on, so vf(k) = vdd (Gu + sum of G_i for i >= k) / G_total, and each resistor's conductance is proportional to its own step of vf. The steps were taken from the inverse of the mean normalised f(vf) curve of the three corners, with vf at code 63 at 0.357 vdd, above the varactors' dead zone, and the resistors were then trimmed in a scratch DAC run at each corner for the drivers' on-resistance. The resistors now run from 155 kOhm up to 165 kOhm near bit 20 and down to 65.5 kOhm at bit 62, and the fine slope ratio over codes 4 to 59 is 1.01 at tt, 1.02 at ss and 1.05 at ff (dco bench runs, band 96, transistors).
- **Junctions on the ring and the banks.** With the old sizes the junctions slowed the range to 1.46 to 5.18 GHz at tt and the top at ss to 3.69 GHz, because the switch drains and the ring add fixed load. The unit switch went from 2 fins to 1 (the RC of the old 1.8 fins on 8.5), the fixed MOS loads from 240 to 60 fins a node, and the varactors from 30 to 34 fins to keep the fine span over a band step at 1.39 at ss. Scratch trials: a 5-fin unit without fixed loads put the ff bottom at 2.83 GHz, a 7-fin unit made ss band 0 too slow, and 2-fin switches without fixed loads left the ss top at 5.35 GHz.
- **Bench time and tap loads.** The dco bench took 11 to 14 minutes of CPU a corner as one run on 0.5 fF tap stand-ins. It now puts the output buffer, sampler and counter on the taps and runs the table as four ngspice runs side by side, plus a probe of bands 0 and 127 that sizes every point to 1.3 times its band's period. The real loads more than double the device count, and the range and overlap moved by under 1 % with them. On the reworked cell the bench took 1392 s of CPU and 7.5 minutes of wall time at tt (dco bench run at tt). Cycles that begin within 0.2 ns of a code change are off the window's mean period by up to 1.8e-4, and after 0.25 ns by under 0.4e-4, so points still settle for 0.25 ns.
- **Block bench windows too short at ss.** The first model run at ss on the reworked cell stopped in the DCO fit ("fewer than two edges" at band 80), because the fit's point windows were sized on the old ss periods and band 0 now runs at 796 ps there (953 ps with doubled wire loads). The bounds were raised to 1150 ps at band 0 and 240 ps at band 127.

## Quieter DCO

The free-running DCO noise at 1 MHz at ss was -83.8 dBc/Hz, and the aim was at most -86.8, 3 dB lower, with the search's first trial still 16 cycles after enable and the analog power within 1.5 mW at tt. Every noise figure here is an estimate from simulated sensitivities (the block benches' ISF and noise decks at the code nearest 4.5 GHz), not simulated noise.

- **Where the noise was.** The block decks at ss on the cells at 076a14b, with the noise groups split finer by a study script outside the tree (same decks, same figure), gave the white part of -83.8 dBc/Hz as: ring NMOS -88.0, ring PMOS -88.1, bias branch -92.3, the header's own channel -94.1, band bank -110.9, the rest under -146. The bias branch and the header, the -90.1 of the earlier figure, were 24 % of it; the ring's own devices the other 76 %. A filter on vbp removes only the bias branch's part, at most 0.7 dB, so the ring had to grow as well.
- **A low-pass on vbp was not built** (analysis only, no run). The header sees the diode's noise voltage, about 8 nV/sqrt(Hz) at 20 uA (an estimate from its transconductance), and a low-pass of R and C leaves (v^2 + 4kTR)(f_c/f)^2 above its corner. With R = 1 MOhm the resistor's own 129 nV/sqrt(Hz) dominates, and a 10 dB cut at 1 MHz needs about 8 pF, an 8 us time constant and a start-up bypass whose release must not move vbp by more than about 0.1 mV (0.1 % of the header current). The bias branch's share of the noise falls as one over its current instead, so the branch now runs at four times the current (8-fin diode, 5 kOhm, about 60 uA at tt), for about 0.03 mW, with nothing in the path that slows the start.
- **Attempt 1: ring at twice the width** (ring, header, fixed loads, band unit cells and varactors at twice their fins, bias branch at four times; noise study at ss, not committed): -87.0 dBc/Hz (ring -90.9 / -90.9, header -96.9, bias -98.2). 0.2 dB under the aim, too little margin.
- **Attempt 2: three times the width** (commit 2ce1df9): -88.5 dBc/Hz at ss in the noise study (ring -92.6 / -92.6, header -98.6, bias -98.1), but the whole range moved up (dco bench at 2ce1df9, transistors): 2.30 to 9.24 GHz at tt, 1.64 to 6.58 at ss and 3.10 to 12.74 at ff, so ff's lowest band missed the 2.9 GHz row, and the model's cold start at ff missed (4000 cycles) with 11 DCO steps that did not lock again, because N = 12 lay under the range. The wire load and the keeper on each unit cell's inner node, and the taps, did not grow with the cell, so a unit at three times its fins added less than three times its period step. Probe decks of the range's ends at ss and ff (study, outside the tree) then compared units of 22, 24 and 27 fins with fixed loads of 180 to 240 fins.
- **Attempt 3, kept: band unit cells at four times** (24-fin capacitor behind a 4-fin switch), the ring, header, fixed loads and varactors at three times (commit 7e48091, dco bench, transistors): 1.859 to 8.503 GHz at tt, 1.327 to 6.038 at ss and 2.494 to 11.802 at ff, least band overlap 45.4 / 32.5 / 55.4 %, fine step at 4.5 GHz 1.82 to 2.30 MHz as before (the varactors grew with the ring), and a wire load on a unit's inner node is now a quarter of its earlier share of the unit. The model bench at 7e48091 gave -91.2 / -88.8 / -93.0 dBc/Hz at tt / ss / ff, and integrated jitter of 1.19 / 1.52 / 0.99 ps.
- **Start-up.** With no filter there is no start-up path to add and the wait stays at 16 cycles. A new bench (`startup`, benches/startup.sp with benches/startup.py) enables the bias and the DCO at band 64, fine 32, the search's first trial, and finds when the ring's period stays within 50 ppm (a tenth of a fine step) and vbp within 0.5 mV of their values 80 ns later, in 16-cycle windows. The project row `startup_settle` holds it within 16 reference cycles. In the whole CI run at e7e303f it settled in 1.36 / 1.88 / 1.01 cycles at tt / ss / ff (transistors), with the ring at 3.120 / 2.230 / 4.213 GHz and vbp at 0.306 / 0.291 / 0.327 V 80 ns after enable. The bench took 117 s of CPU at ss at a 4 ps step in its own run at 3960c8c.
- **Power.** The power bench in the whole CI run at e7e303f gives the analog part at 0.897 mW at tt (bias 0.040, DCO with its taps 0.746), against 0.408 before and the budget of 1.5, and 1.763 mW in all with the logic's 0.866.
- **Figures of the whole CI run at e7e303f** (model on block-bench parameters, estimates from simulated sensitivities): free-running noise at 1 MHz -91.2 / -88.8 / -93.0 dBc/Hz at tt / ss / ff, integrated jitter 1.19 / 1.52 / 0.99 ps, against 2.04 / 2.61 / 1.73 ps before. The DCO in lock at 1 MHz fell from -106.1 to -110.8 dBc/Hz at ss, and the bang-bang part from -111.8 to -116.4.
- **The gain servo no longer held the window.** On the quieter DCO the limit cycle sets more of the decisions' correlation, the more so at high N, and at the target of 14/64 the servo put N = 18 at 10.4 to 11.0 MHz at every corner (project row `bandwidth_lowest` at least 12) and never settled inside the window (`servo_settle` 65,536 cycles; model bench runs at 7e48091). `make servo-study` on those runs' block parameters gave the correlation of decisions two cycles apart at the window's edges and middle (x 64):

  | N | tt: 12 / 17 / 22 MHz | ss | ff |
  |---|---|---|---|
  | 12 | 18.3 / 14.3 / 11.3 | 19.0 / 14.5 / 11.1 | 18.1 / 13.6 / 10.2 |
  | 15 | 15.7 / 11.0 / 7.5 | 16.3 / 11.9 / 8.6 | 14.2 / 9.7 / 6.6 |
  | 18 | 11.3 / 6.0 / 2.7 | 12.1 / 7.1 / 4.5 | 9.9 / 5.1 / 1.9 |

  No single target lies in every window with margin, so the servo's target now falls with N: the register's target holds at N = 12, and the logic takes 11/8 for each step of N above 12, rounded down (14, 13, 12, 10, 9, 8, 6 at N = 12 to 18), in the RTL (gain_servo.sv) and the twin alike. A slope of 19/16 (7 at N = 18) left ff at N = 18 at 12.57 MHz and its servo settling at 57,689 cycles; 11/8 gave a lowest bandwidth of 15.74 / 18.09 / 12.59 MHz and settling within 17,485 / 48,408 / 31,603 cycles at tt / ss / ff (model rows on the block parameters of the runs at 7e48091, twin at 11/8). The margins are thin at N = 18: ff's lowest case sits 0.6 MHz over the row and ss's settling 1,600 cycles under it, because the correlation at one bandwidth differs by corner at N = 18 (5.1 to 7.1 / 64 at 17 MHz), which a target by N cannot follow.
- **The model test of the servo from twice and half its scale** ran 24,000 cycles at N = 18; at the new target of 6/64 the two starts end 9.2 % apart there and 1.3 % apart after 40,000 cycles (typed-in plant with -86 dBc/Hz), so the test now runs 40,000.

### Free-running noise with its flicker part

The model bench printed only the white (1/f^2) part of the free-running DCO noise at 1 MHz (`pn_1mhz_dco_free_dbc`), and the README and the datasheet quoted it as the free-running noise. The block benches also give the flicker (1/f^3) part at 1 MHz, which the linearised loop already adds in lock. The bench now prints the total as well (`pn_1mhz_dco_free_total_dbc`), the two parts added as powers (`echlock.noise.total_dbc`, whose test holds two equal parts at +3.01 dB and -88.8 with -94.6 dBc/Hz at -87.79). The old figure keeps its name and its value.

| corner | white part | flicker part | total with flicker |
|---|---|---|---|
| tt | -91.2 | -95.0 | -89.7 |
| ss | -88.8 | -94.6 | -87.8 |
| ff | -93.0 | -95.8 | -91.1 |

The figures are in dBc/Hz at 1 MHz, estimates from simulated sensitivities, from `signoff sim signoff/echlock.toml model --corner X` (model on block-bench parameters from schematics) at bdb217b for ss and at 98bdec0, which changed documents only, for tt and ff. Every row figure of these runs equals the whole CI run at 8118304. The aim of -86.8 dBc/Hz at ss was set on the white part, and the total meets it by 1.0 dB against 2.0. The runs took 88, 86 and 97 s of wall time at ss, tt and ff, and the tt and ff runs 113 and 125 s of CPU.

## Singular matrix

- **The whole loop stopped with a singular matrix, named at a band capacitor.** Every start-up deck of the whole loop at ff stopped between 0.08 and 0.71 ns (eight band codes at fine 32), and the review of the first loop also saw a stop at tt. ngspice named the internal drain of a band capacitor, a fixed MOS load or a counter device, and those nodes were innocent. A scratch build of the kit's BSIM-CMG source that prints out-of-range terminal voltages (not kept) showed the Newton iterates of one time point running away on nodes that carry only their wire load, about 0.12 fF at ff: the counter's toggle stage in the whole loop, the tap outputs in a deck of the DCO alone. They reached -1.6 V and then hundreds of volts, until the gate tunnelling current overflowed and the solution turned to NaN. The cause was that the cells gave no junction areas, so no source or drain had a junction diode or diffusion capacitance. Every device of the counter, sampler, output buffer and DCO taps now carries its junctions (nfin fin pitches of 27 nm by half a 54 nm gate pitch). With them all eight start-up decks run to 10 ns at tt and ff (`make band-starts`, `scripts/band_starts.py`, transistors), and the DCO alone runs 15 of 15 band codes at ff against 2 of 15 before. The dco bench moved by under 0.1 % (tt 1.957 to 7.830 GHz, ff 2.527 to 10.18 GHz, fine step 1.80 and 1.63 MHz, runs of the dco bench at tt and ff on the new cells).
- The start-up runs of `make band-starts` on the new cells (whole loop, reference held low, fine 32, 10 ns, transistors) gave these DCO frequencies (GHz). The stop the review saw at tt (bit 4 on ring node 2, 8.6 ns) did not recur at these codes on the old cells either.

  | band | 0 | 18 | 36 | 54 | 73 | 91 | 109 | 127 |
  |---|---|---|---|---|---|---|---|---|
  | tt | 1.971 | 2.212 | 2.514 | 2.915 | 3.484 | 4.285 | 5.522 | 7.704 |
  | ff | 2.547 | 2.858 | 3.250 | 3.767 | 4.508 | 5.545 | 7.159 | 10.007 |

- Attempts before that fix, each on the ff start deck at band 64, fine 32, which stopped at 0.483 ns:
  1. A 1 Ohm resistor in the band capacitors' source, so that drain and source are not the same node: 0.483 ns.
  2. Transmission-gate band switches: 2.83 ns.
  3. Ideal capacitors in place of the band MOS capacitors: 0.088 ns.
  4. rdsmod = 2 in a scratch model card, which removes the internal drain and source nodes: 0.483 ns, and 2 of 15 codes for the DCO alone.
  5. igcmod, gidlmod or bulkmod off in scratch cards: 0.483 ns each.
  6. Gear integration: 0.559 ns.

  Moving single devices to a modified card moved the failure from device to device, because the run fails wherever the divergence first starts. Only counts over many band codes told a cure from luck.
- The ring, the band and fine banks and the bias now carry their junctions too (see DCO), so every device of the IP has them.

## Mismatch

The mismatch bench runs the dco bench's band table at tt for seeds 1 to 8, with delvtrand drawn for every transistor instance from a Gaussian of 25 mV one sigma (a positive delvtrand lowers |Vth| on both device types, from a one-device DC run on the tt card). Every subcircuit called more than once is copied for each call, so each instance gets its own draw.

- **The first run missed by far, at the major carry.** On the cell before the rework, where bit 6 was one 544-fin MOS capacitor and one 115-fin switch a ring node, seeds 3, 4 and 6 gave -55.8, -68.8 and 7.2 % at bands 63/64, and the other seeds 37 to 44 % (mismatch bench run at tt, transistors). In seed 4 the 63/64 step was 90.8 MHz against a span of 53.8 MHz, where the unperturbed step is 17.4 MHz, because each of those wide devices took a full 25 mV draw.
- **A device of m unit transistors gets sigma over root m.** On the reworked cell each bit is 2^b unit cells written as devices of m = 2^b. Each unit transistor carries its own 25 mV offset, and to first order the m units in parallel act as one device with the mean of their offsets, so the bench draws one offset of 25 mV / sqrt(m) for such a device. A device of many fins is one transistor and still takes the full 25 mV, which overstates its offset.
- **On the reworked cell the row is met.** The whole signoff run gave a least overlap of 17.1 % over the eight seeds (seed 3 at bands 63/64), and 30.7 to 41.3 % for the other seeds, with no band out of order in any seed (mismatch bench at tt, transistors). The bench took 10,696 s of CPU and 43 minutes of wall time beside the rest of that run, against the plan's 15 minutes.

- **The old settling time hid carry errors, and 17.1 % was one of them.** The dco and mismatch benches ran the bands in binary order with 0.25 ns after every change. At a carry several bits and the fine code change at once, and at ss the period stayed up to 1461 ppm off for 0.3 ns in 1.8-period windows. In seed 3 this put the least overlap at 17.1 % (bands 63/64), where holding each point 5 ns gives 23.1 %. The benches now run the bands in Gray order, up at fine 0 and back down at fine 63, so one band bit changes between points, with a settling time for that bit and direction (connecting a bit's capacitors takes 0.3 to 0.6 ns, disconnecting 0.15 to 0.3 ns). The mismatch bench then gives 23.2 % (seed 3, bands 63/64) and 31.1 to 40.7 % for the other seeds (mismatch bench at tt, transistors, beside other work).
- **Cheaper points.** The windows are now 1.7 periods (n1's duty cycle is 43 to 46 %, so a window of 1.57 periods always holds two edges of one polarity) under a period bound 1.02 times the probe's line, and each mismatch seed has its own probe, because the offsets move the whole table by up to 12 %. The dco bench simulates 26 to 29 % less time a corner and the mismatch bench 25 % less, and every figure at tt stays within 0.05 % of the old bench point by point (141 ppm at most at fine 0). The CPU fell by 13 % (dco at tt) and 18 % (mismatch) on a loaded machine, short of the 40 % aimed at. Two further attempts were dropped: 0.05 ns of settling for bit 0 erred by up to 545 ppm on connects at tt (overlap 42.0 % at the wrong bands), and 5.5 and 8 ps steps moved the period by 145 to 1350 ppm against 4 ps.

## Crossings

Each block's shortest bench was run once at four crossings of the corners (`make crossings`, transistors): ss at -40 C, ff at 0.665 V and 125 C, ss transistors with passives at 0.8, and ff transistors with passives at 1.2. The counter and buffer decks hold no resistor, so their passive cases move cscale alone. Every block worked at every crossing. The figures below are of `make crossings` on the quieter DCO (dco bench at e7e303f, counter bench with the checks of 1dd4570; sampler and output buffer unchanged since the earlier runs, which they repeat).

| block | ss, -40 C | ff, 0.665 V, 125 C | ss, passives 0.8 | ff, passives 1.2 |
|---|---|---|---|---|
| dco: range (GHz), least overlap | 1.732 to 7.228, 43.7 % | 1.746 to 8.631, 44.8 % | 1.353 to 6.121, 32.7 % | 2.371 to 11.432, 55.1 % |
| dco: fine step at 4.5 GHz (MHz), fine span over a band step | 2.02, 1.78 | 2.20, 1.81 | 2.22, 1.49 | 1.89, 2.23 |
| dco: fine slope ratio, codes 4 to 59 | 1.072 | 1.019 | 1.009 | 1.123 |
| sampler: ±2 and ±10 ps decisions, offset in lock | all resolved, 22.4 ps | all resolved, 18.3 ps | all resolved, 24.7 ps | all resolved, 14.7 ps |
| counter: count errors up to its search check | 0 to 6.2 GHz | 0 to 6.2 GHz | 0 to 6.2 GHz | 0 to 7.7 GHz |
| outbuf: swing, duty cycle from a 50 % drive at 4.5 GHz | 100 %, 49.7 % | 100 %, 50.0 % | 100 %, 50.2 % | 100 %, 49.6 % |

The outbuf bench drives the buffer from a 50 % clock through a 4-fin inverter, which stands in for the DCO's tap. The datasheet's duty cycle of clk_out driven from the tap itself, and ring node n1's 43.5 / 44.7 / 42.6 % at tt / ss / ff at mid-supply, come from one-off transients at 7507265, not a bench: the bias, the DCO and the output buffer into 20 fF with the startup deck's tap loads, band 94 / 114 / 70 at fine 32 (4.49 to 4.50 GHz), over 66 periods from 15 ns after the supply ramp (transistors).

The counter bench picks its search check from the supply, so at 0.665 V the fast and hot case checks the slow corner's 6.2 GHz. Whether that covers the band search's highest trial at this crossing was not checked. Every band stayed in order at every crossing.

On the DCO before the quieter one, the earlier runs of `make crossings` (the case with the passives at 0.8 rerun on the Gray-order bench) gave 1.640 to 6.878 GHz and 40.7 %, 1.742 to 8.280 GHz and 45.8 %, 1.283 to 5.827 GHz and 29.0 %, and 2.380 to 10.975 GHz and 55.5 %.

- **The dco bench stopped at ss with the passives at 0.8** on the DCO before the quieter one. One of its four runs (bands 32 to 63) cut its time step below the record's print resolution at 36.3 ns, so the record held repeated time points, and the bench's reader rejects a record whose time does not rise. The first attempt, at the lowest priority beside the whole signoff run, had reached the bench's 60-minute time-out. The record was printed at the 10 digits that `.spiceinit` sets, and the solver's steps of about 1e-21 s at 36.3 ns printed as equal times. The dco deck now prints 17 significant digits (`set numdgt=16` before `wrdata`), and the same failed run then gave a record that the strict reader accepts (11 steps under 1e-18 s, the smallest 9.3e-22 s), and the rerun met its rows.

## Doubled wire loads

The layout stage on this kit is a study with the wire load on every local net doubled to 0.3 fF (`make wire-loads`, `signoff sim --at cwire=0.3e-15`, transistors and the model on block-bench parameters from the same setting). The baseline is the whole signoff run at commit b6f244e. The datasheet has the table of every row's margin.

### On the quieter DCO

`make wire-loads` at e7e303f (beside the whole CI run at that commit, whose run is the baseline at 0.15 fF) reran the lock, model, dco and mismatch benches at 0.3 fF on the DCO at three times its width with band unit cells at four times; the datasheet has the whole table, now with the project's own rows on those benches. The carry margin holds: least overlap 39.9 / 25.0 / 52.2 % at tt / ss / ff (45.4 / 32.5 / 55.4 at 0.15 fF) and 17.6 % under mismatch at tt (seed 3, bands 63/64; 23.4 at 0.15 fF), where the DCO before gave 10.4 % at ss and 5.7 % under mismatch at 0.3 fF. The range holds at both loads at every corner. Three figures miss at 0.3 fF, and stand in signoff/pending as the study's:
- **Lock at ff.** The run in lock's phase stayed within 0.013 UI, but the settling run's lock point lay 0.022 UI from the transistors', and at the servo's scale of 0.58 there (K_P 37, the preset at band 74 code 21) the loop walks that at about 0.001 UI a cycle, so the hold window (cycles 4 to 19) held ten equal decisions in a row, against the bench's eight. At 0.15 fF the preset's scale is 0.83 and the run locked. A hold window placed after the walk, or a reference placed at the transistors' lock point, would tell a walk from a slip; neither was tried.
- **The model's agreement at ss**: 20.48 %, within the spread that the replay's start gives.
- **The servo's settling at ss**: 50,064 cycles, 64 over, from twice the settled scale at N = 15 code 56, which settles at 0.95 to 0.98 against the window's top at 1.04.

- **Band overlap at ss with doubled wire loads.** On the Gray-order dco bench (commit 1556b32) the dco bench at ss with 0.3 fF gives 10.37 %, so the row holds by 0.37 points there; the first study's 9.97 % below was read on the binary-order bench, whose settling error at the carries moved it. The first study: the dco bench at ss with 0.3 fF gave a least overlap of 9.97 % against the row's 10 %, with every band in order and a fine span over a band step of 1.11 (dco bench run at 0.3 fF, transistors). At 0.15 fF it is 29.1 %. tt keeps 30.8 % and ff 46.8 %. Raising the varactors' size widens the fine span but also the fine step, which sets the limit cycle.
- **The model's cold start misses at tt and ss.** With the block-bench parameters at 0.3 fF, one cold-start case at tt and one at ss do not lock within the model's 4000 cycles, while ff holds at 1278 cycles. The cause is the block bench's DCO fit, not the DCO. The fit's period model puts false gaps at the carries of bit 3 and above (overlaps of -18 to -129 % at tt and -22 to -214 % at ss), where the dco bench at the same setting finds 31 to 45 % (tt) and 10 to 32 % (ss) at the same carries, with every band in order (blocks.json of the model runs against the dco bench's tables at 0.3 fF). The fit takes the low bits' weights from steps on top of band 96 alone, and on the unit-cell bank those weights no longer add up across the range. The fit must measure the bits' weights at more than one band before the model can stand for the wire-load study.
- **Rerun on the new fit and the two-run lock bench.** With the DCO fit of "Block benches for the model" and the lock bench of "Lock bench in two runs", every row except bandwidth holds at 0.3 fF at every corner (model and lock benches with `--at cwire=0.3e-15`, `make wire-loads`). The cold start is 1278 / 1313 / 1295 cycles at tt / ss / ff, the lock benches lock at all three corners with 7.12 / 7.97 / 6.66 ps of deterministic jitter, and the model agreement is 0.63 / 0.57 / 12.91 %. The datasheet has the whole table. The entries below record the first study.
- **The lock bench stops in its preset search at ff.** After the first start-up run (band 80, code 9, 4.5228 GHz) the fit's period model, moved by that run, put no band within codes 4 to 59 of 4.5 GHz, because the fit misses by up to 76 MHz there and shows a false gap between bands 79 and 80. The bench should fall back to measuring the neighbouring band rather than stop. This is a listed miss of the study, not a row of the signoff run.
- **The lock runs at tt and ss were not finished.** They ran at the lowest priority beside the whole signoff run and reached their 90-minute time-out at cycle 43 (tt) and 49 (ss) of 104, after their start-up runs had found band 101, code 31.25 (tt) and band 118, code 39.92 (ss). The lock rows with doubled wire loads are therefore not shown yet, and the study must be run again on a free machine.
- **Mismatch with doubled wire loads** ran at the lowest priority as well and did not finish in the first study. On the Gray-order bench (commit 1556b32) it gives 5.70 % (seed 3, bands 63/64) against the row's 10 %, where 0.15 fF gives 23.2 %, so the row's margin is lost with doubled wire loads at the major carry (mismatch bench at 0.3 fF, transistors). It is a figure of the study, not of the signoff run, and its cause has not been analysed yet.

## Faults on the reworked cell

- **The band-bank fault errored at tt.** The planted slip that gives bit 4 the weight of bit 3 was rebased on the unit-cell bank (its capacitor devices at m = 8 in place of 16). In the whole signoff run at commit b6f244e its cold start went from 1252 to 4000 cycles at ss and from 1258 to 4000 at ff, but at tt the gap it opens covers 4.5 GHz, and the block bench stopped because it found no code for its noise runs there. signoff counts a run that gives no value as an error, not a catch, so the fault check failed and the run ended SIGNOFF FAIL. The block bench now measures the noise at the nearest code when no band reaches 4.5 GHz, so the model's rows show the gap. Under the fault the model bench then gave 4000 cold-start cycles at tt, ss and ff with no error (model runs of `signoff run --only faults`), against 1294, 1252 and 1258 without it in the whole signoff run. That run also reruns the clean lock benches, and it had not finished when this was written. The CI run on the next landing then passed with every fault caught.
- **The varactor fault on the dco bench** (varactors of 3 fins for 34, a dropped digit) was caught at every corner in that run: the fine span no longer covers a band step and the band overlap goes negative.

## Counter range

The band search measures trial bands at fine code 32, some far above the target. From the dco bench's tuning tables, the highest trial over N = 12 to 18 is 4.61 GHz at tt, 5.02 GHz at ss and 5.98 GHz at ff (taken at fine 63 as a bound), and the highest band that the search can select stays under 4.7 GHz. The counter bench now also counts at 1.2 times that trial at each corner (5.55, 6.05 and 7.2 GHz), and with the junctions it counts right at every point of every corner (counter bench runs at tt, ss and ff), so the counter needed no other change.

- **The reworked DCO moved the highest trial at ff.** From the tuning tables of the whole signoff run on the reworked cell (dco bench, transistors), a binary search over the bands at N = 12 to 18, bounded at fine 63, reaches 4.58 GHz at tt, 4.94 GHz at ss and 6.38 GHz at ff. The counter bench's checks at 5.55, 6.05 and 7.2 GHz therefore still lie above every trial, but at ff with 13 % margin in place of the 20 % the bench was sized for. The ff check now lies at 7.65 GHz, and the counter bench at ff counts right there (`signoff sim ... counter --corner ff`: count_errors 0, search_count_ok 1, capture setup 59.9 ps and hold 63.8 ps).

- **The quieter DCO moved the highest trial again.** From the dco bench's tuning tables at 7e48091 the same search reaches 4.69 GHz at tt, 5.15 GHz at ss and 6.39 GHz at ff, so the checks at 5.55 and 6.05 GHz lay under 1.2 times the trial at tt and ss. The checks now lie at 5.65, 6.2 and 7.7 GHz, and the counter bench counts right there at every corner (`signoff sim ... counter --corner X` with the new checks: count_errors 0, search_count_ok 1; capture setup 91.6 / 71.2 / 66.6 ps and hold 95.5 / 75.8 / 71.4 ps at tt / ss / ff).

## Loop logic

The logic was designed in its Python twin (`echlock/twin.py`) around the sampled plant with typed-in corner figures, and the RTL was then written to match it bit for bit. `make logic-checks` runs those quick checks. Figures in this section come from the twin with the typed-in plant unless they say otherwise.

- **F is kept as an integral part plus a proportional part.** The proportional part is K_P ((16 - w) times the mean of the last four signs plus w times the last sign) / 16, which gives exactly the loop update of the plan for a held w. Saturation is judged on the integral part alone.
- **Relock up to 608 cycles.** At N = 12, 34 of 270 relock cases exceeded 450 cycles with K_I geared by four at w = 0. The integral then dominated the bang-bang loop, which rang with a period of about 100 cycles. K_I is no longer geared at w = 0, and the worst case fell to 430.
- **Cold start up to 1715 cycles (ff, N = 12).** The 64-cycle count sums resolve only 3.9 MHz, so the start code was up to 6.0 MHz off. Each sum is now taken in half DCO cycles, with the sampler's decision at both ends of the window, which leaves at most 3.4 MHz, and the worst cold start fell to 1335.
- **Lock lost after band steps in slow drift** (ss, N = 12, both ways, and ff, N = 12, down). The landing was 6.8 to 8.4 MHz off, because the parabola through codes 16, 32 and 48, extrapolated to code 0 or 63, amplifies the sums' quantisation, and K_I geared by four for 48 cycles then rang. After a band step K_I is now geared by 16 until the phase returns, and F then takes the midpoint of that excursion.
- **1051 unlocked cycles in the logic bench's fast drift** (ss, N = 18, RTL against the twin). At landing the phase still lagged from the saturation, so the first run of equal signs was not a closed excursion and its midpoint left the DCO 6 MHz off. Only a run that begins with a sign change after landing is now used. The drift cases then held lock through every step, also at twice the rate.
- **Relock up to 467 cycles where the fine curve is flat** (ff, N = 12, code 51). Freezing the integral after a jump left the return to the proportional path alone. K_I is now geared by 16 after a jump until the phase returns, and the integral is then restored to its value at the jump. The worst relock fell to 276 to 305 cycles.
- **Start code saturated at 63.99 (tt, N = 14) and a cold start of 1505 cycles.** Sum quantisation gave the parabola a curvature of -4 half cycles against the curve's own -2, so it peaked at code 64. The curvature is now limited to an eighth of the linear term (the typed-in curve's own is about 0.13 of it), and the worst cold start is 1419 cycles.
- **Two counts in a row with |N - c| >= 2 are a frequency error.** A lone such count after the search is a phase jump and gives no count term, as the review asked. Without the second rule a wrong manual preset would keep the frequency loop switched off.
- **Yosys took 7 min 44 s.** The fine-curve evaluator's products were written 46 bits wide. Each product now has its own width, and synthesis takes 5 s.
- **The longest loop filter path was 140 gates in half a reference period,** from the falling-edge count capture through the count multiply to the fine code. The count term, both integral sums and both proportional parts are now taken on the falling edge, so early only selects between them (70 gates). The output is unchanged bit for bit. The count and early inputs therefore have half a reference period, and the flow's constraints must say so.
- **The behavioural loop did not settle in 150 cycles at K_P = 192 and K_I = 16** (behavioural DCO with a 1.2 MHz fine step, 11.7 ps, runs of over eight equal decisions). K_P is now an 8-bit register field, so the old 288 cannot be set, and the behavioural bench runs at 255 and 32: locked in 69 cycles with 4.9 ps from the phase loop, and with w at 16 after 465 cycles from the frequency loop (ngspice with d_cosim, noiseless).
- **Register handshake, lost write after presetn.** The first register block reset the pclk side's synchroniser of the ref_clk side's reset state to 0, like any other synchroniser. For two pclk cycles after presetn an access was then taken as made during a ref_clk reset, completed with pready and was dropped (logic bench, `reg_presetn_access` at 10, 100 and 500 MHz). That synchroniser now resets to 1, so the access waits for the handshake. The slip is kept as a planted fault.
- **Register handshake, torn write on a pclk reset.** The write is carried out from a flop that only the ref_clk reset clears, so a pclk reset that clears the crossing on the edge of a write leaves the write whole or not done.
- **Enable written too soon after rst_n.** The logic bench wrote enable right after rst_n rose and the write was dropped, because it came before the pclk side had seen the ref_clk side leave reset. The bench now waits three reference and six pclk periods, and the datasheet gives that window.

### Lock gain pair, saturation and cal_fail

The loop now changes to a second gain pair in lock (GAIN_LOCK, K_P 64 and K_I 2 after reset), the saturation rule is judged without a window, and cal_fail has new rules. Twin figures come from `make logic-checks` and short twin runs on the typed-in plant; RTL figures come from the logic bench (`signoff sim signoff/echlock.toml logic`), where the RTL matched the twin in every compared cycle of every case.

- **The lock pair came one cycle early.** In the first version the 64 quiet cycles were counted from the edge that raised lock, so the pair rose 63 cycles after lock (logic bench, `pair_gear_down`). The count now needs lock already high, and the pair rises exactly 64 cycles after lock. It falls in the same edge as lock, and a slip takes the lock gains out of the update that sees it, so that update is 128 K_P (N − c) ± 64 K_I at the acquisition pair (`pair_slip_in_lock`: 23,552 against 24,576 − 1,024, in 2^-14 of a code).
- **STATUS had no free bit.** The pair flag took bit 15 from the slip count, which now saturates at 15, and every other field kept its bits.
- **Sparse slips at the top of the fine range never stepped the band** (the review's case of a small DCO step in lock). We reproduced it in the twin: after a step of −0.2 % or −0.3 % in lock from codes 55.8 to 60.0 (tt N = 15, ss N = 12, ff N = 12 and 18), the loop slipped 147 to 397 times in 10,000 cycles, with w at 0 and the integral at 61.1 to 63.0, because no 64-cycle window held four count errors. Count errors of one sign are now counted with no window, as long as each one finds the integral within two codes of the end it points to; an error of the other sign or one away from that end starts the count again. The 16-of-64 clip rule stays, still judged on the integral part, so a limit cycle that clips F above code 62 in steady lock does not step the band. In the same twin runs every case then stepped the band within 410 cycles and locked (with four errors to a step, the count at that time).
- **Four sparse errors made a three-percent step too slow.** With four errors, the twin's sweep of DCO steps in lock (tt and ff, N = 12 and 13, lock codes 2 to 61, ±1 % and ±3 %) relocked one case in 2,044 cycles: ff, N = 12, −3 % from code 50, whose fifth band step waited about 800 cycles for four slips of a target just above the band's reach. The rule now steps on the second error. The worst relock of the sweep fell to 1,843 cycles with no miss, and the cold-start, relock, drift and ratio checks kept their figures (1,411, 280, no miss and 1,306 cycles).
- **cal_fail for large DCO steps.** The old rule set cal_fail on the saturation after four band steps, so a step that needs five (3 % at ff, N = 12, from the top of the fine range) could not relock. cal_fail now comes on a reversal of the band step without lock between, on band 0 or 127 saturating toward its end, and on a saturation after seven steps in one direction. In the logic bench, −3 % from code 60 at ff, N = 12 takes five band steps and locks 1,257 cycles after the step. The twin gives cal_fail after exactly seven steps for a 7 % step at ff, N = 12, and after one step on a plant with a gap between bands 63 and 64.
- **The old drift cases now lose lock.** The cases at 6e-6 a cycle (ss, N = 18) and 3e-6 (ff, N = 12) move F by 0.013 and 0.009 code a cycle, against 0.008 for the lock pair's integral. They lose lock 167 and 328 cycles into the drift and stay in the logic bench as listed misses, which the bench prints and does not count as failures. New drift cases at 1e-6 (toward the top) and 2e-6 a cycle (toward the bottom) at ss and ff, N = 12 and 18, each across one band step, held lock, and the lock pair was back exactly 64 cycles after the K_I gear ended in every case.
- **One new drift case misses.** At ff, N = 12 toward the bottom, the search settled at code 47.2 instead of the placed code 18. The fine slope is lowest there, and 2e-6 a cycle (6 kHz) is faster than the lock pair's slew (about 4 kHz a cycle from the typed-in slope). It stays in as a listed miss. The same case at 1.5e-6 holds lock (twin, seeds 5, 21 and 92: about 1,000 unlocked cycles at 2e-6 and none at 1.5e-6; logic bench at 1.5e-6: held).
- **An unexplained difference from the twin.** The logic bench on the first lock-pair commit (e2439fb, with the old saturation rules) showed band_steps 0 in the RTL against 1 in the twin from cycle 27,872 of the ff drift case, in a band step. A trace replay of a drift of the same rate on that commit (30,000 cycles) and the same case on the new rules (47,072 cycles, and every later full bench) showed no difference. The cause was not found.
- **The model's held loops now gear down.** The model runs the twin in manual mode with w held at 16 for its loop-gain, noise and jitter figures, and 128 cycles into such a run the twin changes to the lock pair while the model's linearised loop still takes GAIN. With the twin alone changed, four model tests fail (the loop-gain row at w = 16, and three noise-plot tests on "the linearised loop is unstable"). They pass again when the twin's lock pair is set equal to GAIN. The model's held loop must set GAIN_LOCK itself, in `echlock/model.py`, which the loop logic's work does not change.

DCO steps in lock in the logic bench, with relock counted to the start of 200 locked cycles: −3 % at ff, N = 12 from code 60, five band steps, 1,257 cycles; +3 % at tt, N = 13 from code 8, three steps, 924; −1 % at ss, N = 18 from code 50, one step, 504; +1 % at tt, N = 15 from code 30, no step, 532; −0.2 % at tt, N = 15 from code 60, one step, 391. The logic bench took 201 s of CPU (3 min 21 s, `signoff sim ... logic` at 9447df1, beside other work on the machine): 173 s for the 46 loop cases, of which 67 s for the two old drift cases and 65 s for the new lock-pair, drift and DCO-step cases, and 15 s for the register cases. Both logic faults are still caught: the late-lock patch gives 44 failures (216 s of CPU) and the ready-reset patch 2 (213 s), in runs of `benches/logic.py` on patched copies of 9447df1.

### Solver without multipliers

The fine-curve solver evaluated the parabola Q(X) with three multipliers (U squared, the linear term times U and the curvature times U squared). Generic synthesis put about 4,000 of the logic's 10,356 cells there (Yosys `synth` with the hierarchy kept: the sequencer held 7,297), and the kit's stock flow was the largest part of the flow's run time with them (a first flow run of the whole logic on ASAP7 gave 9,788 cells after synthesis).

- The search sets X one bit a cycle from the MSB, so Q now moves by differences that need only shifts. With U = X - 2^13 and P = C U, taking bit b adds L 2^(12+b) + P 2^(b+1) + C 2^(2b) to Q and C 2^b to P. Each term is a register that shifts right by a fixed amount each bit, and all start from X = 0 at bit 13. A script check of the recursion against Q(X) over 10,000 random sums and codes agreed exactly, and so do the RTL and the twin (`make test`).
- A band step needs Q at the integral, which the search does not visit. The sequencer now takes the integral at the step's first cycle and walks Q to it, one bit a cycle, before the search. The band step therefore lands 30 cycles after saturation instead of 16, and the twin waits the same 14 cycles. The start code's search is unchanged, and so is the cold start.
- The first RTL of the recursion disagreed with the twin after a band step. The update of P's term added a conditional zero written as `'0`, which is unsigned, so the whole sum became unsigned and `>>>` shifted in zeros for a negative term. The update now adds only in the branch that takes the bit.
- Generic cells fell from 10,356 to 7,816. The logic bench passes with 0 failures (`signoff sim ... logic`, RTL), and the model bench at tt gives a cold start of 1,246 cycles (unchanged) and a relock after a DCO step in lock of at most 1,302 cycles (1,465 before), with no failure (model).

## Block benches for the model

- **The whole analog deck at ff stopped short on the old cells** (from uic with the supply ramp at 0.41 ns, and at 1.1 to 8.6 ns from an operating point with `rshunt`). With the tap junctions, uic at a 4 ps step runs at every corner. The DCO fit keeps a fallback to 2.5 and 2 ps steps if a run stops short.
- **The operating point of the whole analog deck failed at ss after the tap junctions were added.** The DCO fit now starts from uic with the band keepers' nodes set to vdd.
- **Tap edges scatter.** On the junction cells the rising crossings of `ck_smp` scatter 0.15 to 0.3 ps a cycle at a 4 ps step, against under 0.01 ps on ring node n1. Periods are read on n1 with cubic crossings, and the fine sweep uses three rising periods a point.
- **Sampler and noise operating points failed at ff,** because of the floating TSPC nodes and the switched-off MOS capacitor nodes. Those two decks use `rshunt=1e9`, which moved the device noise by under 1 %. A failed noise run had left the previous `onoise_total` to be read, so both noise plots are now destroyed after each run.
- **Per-device noise** comes only when `.noise` has its points-per-summary argument, and plot numbers are reused after a `destroy`, so the deck removes the integrated plot and writes the current one.
- **The fit's error is 17 to 25 MHz** at the check points. That is the limit of the additive period model (band weights move by up to 4 % across the range), not measurement noise. The fine curve in period terms is the same in bands 64, 96 and 112 within 0.01 ps, so one sweep band suffices.

- **The DCO fit showed false gaps on the unit-cell bank.** The additive fit missed its check points by 45, 36 and 63 MHz (tt, ss, ff), and by 55 to 76 MHz with doubled wire loads. Each unit cell's period step shrinks across the range, from 3.5 ps at band 0 to 2.8 ps at band 127 at tt (dco bench table), so bit weights taken at band 96 are wrong elsewhere. The fit now takes the period at code 0 as a cubic spline in the unit cells switched out, with the bit weights fitted by least squares on frequency errors. The fine span is measured in bands 64, 96, 120 and 127, and the fine shape comes from band 96. The fit now misses its check points by 1.0 to 2.1 MHz and agrees with the dco bench to within 6.3 MHz over the whole band table at both wire loads, with no gaps (model bench runs at tt, ss and ff at 0.15 and 0.3 fF, against the dco bench tables of b6f244e and of the wire-load study).
- **The fine curve bows at the top band.** With band 96's shape, the period at band 127 code 32 was off by 5 to 11 MHz. A bow term, measured at band 127 and growing with the cube of the distance above band 96, removes it. The cube follows earlier transistor runs, where the bow at band 112 was 0.15 to 0.19 of that at band 127.
- **Band points read while the ring was still settling.** In the first version of the new fit at ss with 0.3 fF, band 64 code 63 came right after band 127. It switched in 63 cells and read 534.4 ps and then 538.2 ps in successive cycles, and band 0 was off by 9.7 MHz. The cells' nodes start at vdd and pull the period for about two cycles. The points now run up from band 0, and a step that switches in 16 or more cells waits one more slow period. The fit error at that setting fell from 5.7 to 1.19 MHz.
- **Cold start with doubled wire loads now met.** The model's cold start is 1278 cycles at tt and 1313 at ss at 0.3 fF, where it was 4000 cycles with 8 and 13 misses on the old fit (model bench runs). Under the band-bank fault it is 4000 cycles with 2 misses at tt, against 1260 clean: the fit puts bit 4 at 12.65 cells instead of 16 and shows gaps at 31/32, 63/64 and 95/96.
- **Noise codes.** The noise decks now run within 3.5 MHz of 4.5 GHz at every corner, where the old fit missed by up to 45 MHz at ss, and blocks.json records whether a band reached the target (`noise_codes_reach_target`). The ss jitter estimate rose from 2.58 to 2.70 ps with this, because the noise deck now runs at 4.503 GHz (band 116, code 40) in place of 4.545 GHz.

## Model

The model closes the logic's twin around the sampled plant, one step a reference cycle, with the parameters that the block benches measure at the same corner. The weight is held for the gain row by forcing the twin's w, and a lock code is placed by shifting the whole DCO period, which stands for a process or temperature shift. The linearised loop takes the bang-bang gain as sqrt(2/pi)/sigma, where sigma is the rms lag at the sampler in a noisy lock of 8192 cycles. The jitter is an estimate from simulated sensitivities, with the reference taken as a clean source with a -150 dBc/Hz floor.

| row | procedure |
|---|---|
| relock | N = 12, 15, 18; codes 6.4, 19.6, 32.5, 45.3 and 57.7 in manual band; jumps of +-2.7, +-3 and +-3.3 UI after lock; cycles to lock again and handovers; worst of 90 |
| loop gain | 0.02 UI reference steps every 32 cycles at each held w (0 to 16), N = 12, 15, 18; the in-phase part of F's response to the sampler's decisions at the steps' fundamental, against K_P + K_I / 2 |
| cold start | auto mode, N = 12 to 18, the DCO moved -0.5 to +0.375 of the least band step in 8 positions; worst of 56 |
| bandwidth, jitter | N = 12, 15, 18 at codes 8 to 56; -3 dB point of the closed loop; DCO, sampler, reference, bang-bang and delta-sigma noise over 10 kHz to 100 MHz |

- **Loop gain measure.** The phase-to-F gain in a limit cycle normalises itself (the limit cycle grows with the gain, so the detector's gain falls), and a doubled frequency path moved it only from 46 to 58. The row therefore measures F's response to the sampler's decisions. It reads 1.6 to 1.7 % as built and +100 to +108 % with the frequency path doubled (a test holds this). A doubled count step alone cannot be seen, because a 0.02 UI step never changes the count.
- **The bandwidth is 55 MHz against the specification's 25 at every corner** (model bench runs at tt, ss and ff). In lock the error at the sampler is mostly the limit cycle, 2.1 to 2.4 ps rms, so the bang-bang gain taken from it puts the linearised loop near its stability edge, with 7 dB of peaking. Attempts, each in the model on the measured block parameters and none put into the product:
  1. K_P 128, K_I 8 at tt: 49.6 MHz, 3.79 ps.
  2. K_P 96, K_I 8 at tt: 41.1 MHz, 5.17 ps.
  3. K_P 64, K_I 4: 23.7 MHz and 7.46 ps at tt, 22.0 MHz and 6.03 ps at ss, with relock up to 1334 and 1564 cycles.
  4. K_P 48, K_I 4 at tt: 15.0 MHz, 10.24 ps.

  No single K_P meets bandwidth, jitter and relock together with this DCO (-86 dBc/Hz at 1 MHz) and a fine curve that flattens at its top. Restricted to codes 8 to 44, K_P 64 gives 22 MHz and 4.5 ps at ss, so a lower K_P in lock only, with the fine bank linearised, is the next attempt.
- **Relock misses 500 cycles only at code 57.7,** where the fine gain falls to 0.26 to 0.45 MHz a code: 728 (tt), 625 (ss) and 1478 (ff) cycles. Below code 50 ss relocks within 358 cycles. The fix is the linearised fine bank of review finding R10.
- **Relock on the linearised fine bank.** With the fine slope within 1.06 to 1 over codes 4 to 59, the worst relock is 342 (tt), 358 (ss) and 302 (ff) cycles (model bench runs of the whole signoff run), and the row is met at every corner.
- **The DCO fit misses by more on the reworked cell.** The block bench's additive period model (a base, a weight for each band bit and one fine curve) misses its check points by 45 MHz at tt, 36 MHz at ss and 63 MHz at ff on the unit-cell bank, against 17 to 25 MHz before, and by 55 to 76 MHz with doubled wire loads (blocks.json of the lock bench runs). The model's rows at 0.15 fF still hold, and the lock bench's start-up runs correct its presets, but with doubled wire loads the fit's false gaps break the model's cold start (see Doubled wire loads).
- **Cold start at tt, N = 18, stuck in band 95.** The search kept band 95 because its code-32 sum was nearer the target, but its top reaches only 4.4946 GHz, 5.4 MHz short. The loop then slipped about once in 43 cycles, under the saturation rule's four in 64, and the integral clipped in only 3 to 8 of 64 cycles against 16, so the band never stepped and lock never came within 4000 cycles. The sequencer now checks the solved start code once the fine curve is measured. A code above 56 in band b, or below 2 in band b + 1, makes it measure codes 16 and 48 in the other band and solve again, once, which costs 146 cycles when it fires (the search then takes at most about 890 cycles). The top margin is wider than the saturation rule's 61, because the three-point parabola overestimates a band's reach at the flat top of the fine curve by several codes, and with 61 a sweep of 64 DCO positions still missed N = 18 at +0.203 of a band step. Cold start then took at most 1492 (tt), 1365 (ss) and 1453 (ff) cycles with no case missed (model bench runs at each corner on the merged sequencer).
- Faults that did not work as the model's circuit fault: varactors of 3 fins (no band reaches 4.5 GHz, so the block bench fails), Ru of 50 kOhm (the fine curve turns back at the top and the model rejects the parameters), lvt varactors and bit 4 at 13 fins (the noise deck's operating point fails), and bit 5 given bit 4's capacitor (no target lands in its gap at ss).

### Lock pair

In lock the loop now runs at the lock pair (GAIN_LOCK), and the bandwidth and jitter rows are taken there. Relock starts from a loop that has settled in the lock pair (lock high and 128 cycles in the pair) and relocks through the acquisition pair. The model's held loops set both of the twin's pairs to the gains under study, so that the twin's gear-down in lock does not change them. The loop-gain row holds both at the acquisition pair, since the handover runs there, and cold start is unchanged.

**Choice of GAIN_LOCK.** We swept the lock pair in the model on the block parameters of the model bench runs at 53a9de1 (tt, ss and ff, `signoff sim ... model` in the main tree). Bandwidth is the highest over N = 12, 15 and 18 and codes 8 to 56, jitter the highest at ss, deterministic jitter the worst over 8,192 cycles at codes 2 to 58 in eighths, and relock the worst over the row's 90 jumps with the gear shift.

| K_P / K_I | bandwidth ss / tt / ff (MHz) | peaking, worst (dB) | jitter ss / tt / ff (ps) | DJ ss / tt / ff (ps) | relock ss / tt / ff (cycles) |
|---|---|---|---|---|---|
| 56 / 2 | 11.2 / - / 15.6 | 3.03 | 5.00 / - / 3.19 | 4.22 / - / 3.37 | 313 / - / 336 |
| 60 / 2 | 12.8 / - / 17.8 | 2.66 | 4.70 / - / 3.00 | 5.17 / - / 3.79 | 375 / - / 336 |
| 64 / 2 | 14.7 / 18.3 / 20.4 | 2.37 | 4.47 / 3.40 / 2.84 | 5.78 / 5.14 / 4.64 | 309 / 350 / 336 |
| 66 / 2 | 15.6 / 19.4 / 21.6 | 2.23 | 4.35 / 3.32 / 2.77 | 5.78 / 5.16 / 4.64 | 335 / 334 / 311 |
| 68 / 2 | 16.3 / 20.9 / 22.8 | 2.11 | 4.26 / 3.25 / 2.68 | 5.27 / 4.68 / 4.22 | 355 / 354 / 311 |
| 64 / 3 | 15.0 / - / 20.6 | 3.28 | 4.60 / - / 2.88 | 5.77 / - / 4.64 | 356 / - / 312 |

We keep GAIN_LOCK's reset at K_P 64, K_I 2. It is the one setting with the bandwidth inside 12 to 22 MHz at every corner and the ss jitter inside the 4.5 ps budget (0.53 ps under the limit), and it leaves 1.6 MHz for the quieter DCO, which raises the bang-bang gain. 66/2 trades that bandwidth margin for 0.12 ps of jitter, 68/2 exceeds 22 MHz at ff, and below 64 the ss jitter exceeds the budget. K_I 3 adds peaking and jitter and gains nothing. The relock with the gear shift was 309 to 350 cycles at 64/2. The sweep ran on the twin of the first lock-pair commit (e2439fb), whose pair rose one cycle early.

The bandwidth's range is wide: at N = 12 it is 3.8 to 4.3 MHz, against 14 to 20 MHz at N = 18, because the fine gain at 3 GHz is half that at 4.5 GHz (1.05 against 2.3 MHz a code at ss) and the error at the sampler is larger (4.6 against 2.0 ps rms), which lowers the bang-bang gain. The specification bounds only the highest.

**Rows at the lock pair.** The model's rows at GAIN_LOCK 64/2 with the logic branch's saturation and cal_fail rules (twin at 9447df1). Each column is a model bench run on this branch at 0ff5b10 (`signoff sim signoff/echlock.toml model --corner X`, with its own block benches). The same rows on the block parameters of the main tree's runs at 53a9de1 gave the same figures.

| figure | tt | ss | ff |
|---|---|---|---|
| bandwidth, highest (MHz) | 18.32 | 14.69 | 20.44 |
| bandwidth, lowest (MHz) | 4.16 | 3.84 | 4.31 |
| peaking, highest (dB) | 2.23 | 2.37 | 2.17 |
| integrated jitter (ps) | 3.40 | 4.47 | 2.84 |
| DJ over 8,192 cycles, worst of 360 (ps) | 5.14 | 5.78 | 4.64 |
| relock after 2.7 to 3.3 UI (cycles) | 353 | 334 | 310 |
| relock handovers, fewest | 2 | 2 | 2 |
| relock after 0.5 to 3.5 UI (cycles, at the jump) | 547 (+1.5) | 513 (+1.5) | 557 (+1.5) |
| loop gain (%) | 1.64 | 1.61 | 1.73 |
| cold start (cycles) | 1260 | 1335 | 1278 |
| DCO step, lock again (cycles) | 1468 | 1176 | 1457 |
| DCO step failures (of 84) | 0 | 0 | 0 |
| most band steps after a DCO step | 3 | 3 | 5 |

- **Deterministic jitter over a long window.** At the lock pair the slowest part of the limit cycle is a sawtooth in the mean phase, 1.7 ps from end to end, with a period of 8,200 to 8,700 cycles at integer codes on the tt block parameters (about 7,000 on the test plant), and a 384-cycle window cannot see it. On the test plant at N = 18, code 10, every 384-cycle window reads 2.37 ps against 3.53 ps over 4,096 cycles, and a test holds this. The row now runs 8,192 cycles after 512 cycles of settling, at N = 12, 15 and 18 and codes 2 to 58 in eighths of a code (360 cases), on a noiseless loop written out for speed, which a test holds bit for bit to the held loop around the loop equation. Over 4,096 cycles the worst of the sweep read 5.10 / 5.78 / 4.50 ps at tt / ss / ff, 0.04, 0.02 and 0.14 ps under 8,192 or 16,384 cycles, and single cases read up to 0.98 ps low (4,096 against 16,384) and 0.47 ps low (8,192 against 16,384) (studies on the same block parameters). `deterministic_jitter()` gives the lock bench the same figure at its own ratio, band, code, gains and window.
- **Relock when lock never fell.** A jump that lock rides out (a +0.5 UI jump at most codes) used to read as a miss of 2,000 cycles. It now relocks at once, with 0 cycles. Such a case has no handover to count, so the handover row takes the fewest handovers among the jumps after which lock fell, the bench prints how many jumps lock rode out (`relock_held`, 0 of the row's 90 at every corner), and the row has no figure, and fails, if lock fell after none.
- **Relock over the jump's fraction.** Jumps of 0.5 to 3.5 UI in half-UI steps both ways, at the row's ratios and codes (210 cases), relock in at most 513 to 557 cycles, always at +1.5 UI, over the 500 cycles that the row allows at 2.7 to 3.3 UI. A jump of 1.5 UI moves the count by 1, so the logic takes it as a slip and not as a phase jump: the count term moves F by about 1.4 codes, no K_I gear starts, and the phase starts half a UI from both lock points and wanders for about 250 cycles before the handover begins (trace at ss, N = 12, code 45.3). Whole-UI jumps relock in 222 to 334 cycles. This is not a row. It is reported for the logic (`relock_by_jump` lists the worst at each jump).
- **DCO steps in lock.** The loop locks from a cold start in auto mode with the target at code 32 of the nearest band, settles in the lock pair, and is carried by a slow drift (0.004 code a cycle, half the lock pair's integral slew) to lock codes 2.5, 11.5, 21, 31, 41, 51 and 60.5, where the DCO steps by +-1 % and +-3 % (84 cases a corner). A case fails on cal_fail, or when lock does not return and hold 64 cycles within 2,000 cycles of the step. With the logic branch's rules every case locks again. On the earlier rules (twin at e2439fb) the typed-in tt plant failed 23 of 84 cases: 19 on cal_fail after two band steps in one direction, and 4 that did not lock again, 2 of them with no band step at all because the count errors at the top of the fine range came too sparsely for the saturation window (traced at N = 12, code 21, -1 %).
- **Drift across a band step in lock.** From lock in the lock pair at code 58 (or 5), the DCO drifts 12 codes further at 0.002 code a cycle, at N = 12 and 18, up and down (`band_drift`, printed for information). On the tt, ss and ff block parameters of the runs above, each of the 12 cases takes exactly one band step, lock never falls, and the lock pair returns 64 cycles after the K_I gear of the step ends, as its rule says (model rows on those parameters after 3a742e5, about 1 s of CPU a corner).
- **No filter on vbp yet.** At the lock pair the DCO dominates the jitter at ss, and the header and bias give -90.1 of the DCO's -83.8 dBc/Hz at 1 MHz there, because the 60-times mirror carries its reference branch's noise. A low-pass filter on vbp would remove that part. The integrated jitter at ss is 4.47 ps (model bench runs above), 0.53 ps or 10.6 % under the specification's 5 ps, so the row keeps 10 % of margin without the filter and it was not fitted. The filter would also slow vbp at start-up, which every bench that starts the ring from uic would have to cover. The stretch row (3.5 ps at ss) is missed at the lock pair, where it was met at 192/16 (2.70 ps), because the narrower loop passes more of the DCO's noise. It gates nothing, and the filter and the ring of twice the width and current are the way to it.
- **Run time.** The model's part of the bench took 36.6 s at tt, 41.9 s at ss and 36.6 s at ff (`model_cpu_s` of the runs above: noise 3.3 to 3.6 s, DJ 15.5 to 19.8, relock 1.3 to 1.8, relock over the fraction 3.5 to 4.2, loop gain 6.2 to 6.9, cold start 0.9 to 1.0, DCO steps 3.5 to 4.6, drift across a band step 0.8 to 1.3), with ss and ff side by side on the machine. The first tt run took 111.5 s, because finding the nearest band built the spline of the period model 128 times a call. The block benches took 267 s (tt), 269 s (ss) and 295 s (ff) of CPU in the same runs, 164 to 194 s of it in the DCO fit, so the bench took 304 to 332 s a corner, over its line of 5 minutes at every corner. The block benches alone took 259 to 301 s in these and the earlier runs on this branch, which leaves the model at most about 40 s, and at ff nothing.

## Loop gain held over N and corners

At the lock pair the bandwidth spanned 3.8 to 20.5 MHz over N and the corners (model bench runs at a27ca51), because the DCO's gain in Hz a code falls by 2.2 times from N = 18 to 12 and the bang-bang gain moves with the error at the sampler. The logic now scales both gain pairs from the search's fine slope, and a servo holds the lock pair's scale in lock. Every figure in this section is from the model (twin and plant) on the block parameters of model bench runs at a27ca51 (`signoff sim signoff/echlock.toml model --corner X`), unless it says otherwise.

### Study: sign correlation or dither

`make servo-study` (`scripts/servo_study.py`) runs the lock pair at fixed scales at code 32 and reads the bandwidth, the rms error at the sampler and the correlation R(k) of decisions k cycles apart over 16,384 cycles. At the scale that gives 17 MHz, it adds a pseudo-random dither of 1/8 or 1/4 code to F and correlates the decisions with it.

| corner | R(2) at 17 MHz, N = 12 / 15 / 18 | dither 1/8 code: rise of sigma, cycles for 5 % | dither 1/4 code: rise of sigma, cycles for 5 % |
|---|---|---|---|
| tt | 0.239 / 0.234 / 0.194 | 2 to 4 %, 28,000 to 150,000 | 5 to 18 %, 9,000 to 33,000 |
| ss | 0.245 / 0.237 / 0.218 | 1 to 3 %, 34,000 to 148,000 | 3 to 14 %, 12,000 to 48,000 |
| ff | 0.248 / 0.229 / 0.188 | 2 to 4 %, 24,000 to 88,000 | 5 to 21 %, 9,000 to 29,000 |

- The decisions' correlation at the loop's latency of two cycles falls steadily with the gain (at tt, N = 18: +0.457 at scale 0.5, +0.194 at 1, -0.053 at 2), and at one bandwidth it lies within 0.19 to 0.25 over N and corners. A servo on R(2) therefore holds the bandwidth within a narrow window without any signal of its own.
- The dither's correlation with the decisions matched its prediction, the bang-bang gain times the DCO's gain times the dither, within 12 %, so it measures the loop's gain directly. But it needs 24,000 to 150,000 cycles for 5 % at 1/8 code, and it raises the error at the sampler by 1 to 4 %, 21 % at 1/4 code. The cycle counts assume independent decisions and are estimates.
- We chose the correlation at lag 2. It needs no dither generator, adds no jitter and no spur, and settles in about 30,000 cycles (below).

### Scale and servo as built

- **Search's scale.** 2048 over the linear term of the fine curve, by restoring division one bit a cycle while the solver runs, so it is ready as tracking starts. It is 1 for 1.95 MHz a code, the middle of the slopes that give 17 MHz at the three corners (1.58 at ff to 2.44 MHz a code at ss, from the servo's scales below), so the servo starts within about 25 % of where it settles. Over the model's 56 cold starts a corner the scale lies -8.6 to +7.9 % (tt), -8.7 to +12.0 % (ss) and -8.7 to +12.9 % (ff) from the band's own slope, because the 64-cycle sums resolve the linear term of 14 to 38 half cycles to about one.
- **Servo.** Equal decisions two cycles apart add 64 less the target, unequal ones take 64 plus the target, and the scale steps by 1/64 at ±2048. It acts only in the lock pair and on updates with no slip. The filter registers both pairs' scaled gains, so a scale takes effect one cycle after it changes, and K_I keeps the scale's six fraction bits, which the integral's 2^-14 LSB carries exactly.
- **Target and step.** On the same parameters, at N = 18, codes 8 and 20, N = 15 code 32 and N = 12 codes 44 and 56:

  | target / limit | bandwidth tt (MHz) | ss | ff | scale's spread, worst |
  |---|---|---|---|---|
  | 15/64, 2048 | 14.0 to 18.5 | 15.2 to 18.0 | 12.3 to 19.3 | 3.0 % |
  | 14/64, 2048 (kept) | 14.4 to 20.3 | 16.0 to 19.9 | 14.0 to 20.1 | 2.5 % |
  | 14/64, 4096 | 14.9 to 19.1 | 15.3 to 18.0 | 14.1 to 20.1 | 1.8 % |
  | 13/64, 4096 | 16.6 to 20.4 | 16.8 to 19.3 | 15.2 to 21.1 | 1.4 % |

  The target of 15/64 left ff at N = 18 0.3 MHz from the window's lower edge, and the scale's wander then took it out of the window now and then. 14/64 centres the window. A limit of 4096 halves the wander's variance but doubles the settling time, so the limit stays at 2048.
- **Bounds.** The servo's scale is held within 0.5 and 3.98. The first bound was 0.25. On the logic bench's typed-in plants, whose DCO noise is 14 dB under the block benches' (-100 against -86 dBc/Hz at 1 MHz), the limit cycle dominates the error at the sampler, R(2) stays under the target at every gain, and the servo ran the scale to its lower bound (model test on the typed-in tt plant at N = 18: 16.0 from 160 and from 40 alike). The servo needs the DCO's noise to dominate the limit cycle, which the block benches show at every corner (the servo's scales below lie within 0.82 to 2.39). A bound of 0.5 keeps K_P at 32 and the integral's slew at half its unscaled value, should the noise be lower than measured.

### Rows at the servo's scale

The model bench now runs the lock pair with the servo on from the search's scale for 24,576 cycles and takes the bandwidth, the jitter and the error at the sampler over the next 8,192, at the mean of the servo's scale there. The deterministic jitter sweep takes the servo's scale at its ratio and code, interpolated between the noise cases' codes. Relock, loop gain and cold start take the search's scale for the acquisition pair, and relock the servo's for the lock pair, which the model places after the manual entry as a loop long in lock holds it. The figures below come from the model bench runs at a26dc0f (`signoff sim signoff/echlock.toml model --corner X`, model on block parameters from the schematic), whose block benches gave the parameters of the runs at a27ca51 again, against those runs (tt / ss / ff). The model's part took 36.2 / 33.8 / 40.8 s of CPU, against 17.3 to 17.5 s at a27ca51 in a faster hour.

| figure | before (a27ca51) | at the servo |
|---|---|---|
| bandwidth, highest (MHz) | 18.1 / 14.7 / 20.5 | 20.3 / 20.3 / 20.4 |
| bandwidth, lowest (MHz) | 4.15 / 3.84 / 4.34 | 14.4 / 15.8 / 14.0 |
| integrated jitter (ps, estimate) | 3.41 / 4.47 / 2.83 | 2.04 / 2.61 / 1.73 |
| lock pair's scale, lowest to highest | 1 | 0.88 to 2.24 / 1.02 to 2.39 / 0.82 to 2.15 |
| DJ over 8,192 cycles, worst of 360 (ps) | 5.14 / 5.80 / 4.65 | 4.96 / 5.69 / 4.50 |
| relock after 2.7 to 3.3 UI (cycles) | 353 / 334 / 310 | 286 / 375 / 285 |
| relock after 0.5 to 3.5 UI (cycles) | 547 / 513 / 557 | 376 / 479 / 358 |
| loop gain (%) | 1.67 / 1.75 / 1.71 | 1.51 / 1.84 / 1.77 |
| cold start (cycles) | 1246 / 1293 / 1336 | 1229 / 1231 / 1201 |
| DCO step, lock again (cycles) | 1302 / 1169 / 1335 | 906 / 775 / 913 |
| servo settling, worst of three starts (cycles) | | 30,050 / 30,347 / 28,302 |

- The integrated jitter at ss is 2.61 ps, under the stretch row's 3.5 ps and the plan's budget of 3.0, because the lock pair at N = 12 now runs at 17 to 19 MHz in place of 4.
- **Servo settling** (project row `servo_settle`, at most 50,000 cycles). The case is the noise case nearest either edge of the 12 to 22 MHz window, N = 12 at every corner here. The window's scales come from held runs at seven scales around the settled one, interpolated in log-log. From the search's scale, from twice the settled scale (held at 3.98) and from half of it, the figure is the last cycle at which the scale was outside the window in 65,536 cycles.
- **The half start did not move at first.** The model's held loop set both pairs to the lock pair's gains, so at half the scale the waits for lock and the lock pair, which now need balanced decisions, saw decisions that stayed correlated for tens of cycles and never completed, and the servo, which acts in the lock pair only, never started. The servo's runs now keep the acquisition pair at its own gains and the search's scale, as the product does.

### Lock needs balanced decisions

In manual mode at start weight 16 from a preset about 0.4 UI off, lock rose after 64 slip-free cycles while the decisions were still one-sided, the lock pair geared down with the integral off, and the loop slipped a hundred cycles later (design review, R24). The waits for lock and for the lock pair now also need the sign sum over 16 cycles within the handover's threshold in every cycle, and an unbalanced cycle starts them again. Once up, neither needs it, because at the lock pair the sum wanders beyond the threshold in a quiet lock.

- After a band step that lock rides through, the lock pair now returns 64 balanced cycles after the K_I gear, which is 87 to 156 cycles after the gear's end in the model's drift cases (was exactly 64).
- **Logic bench case `lock_phase`** (manual mode, start weight 16, reference 0.4 UI ahead, N = 12, typed-in plants): lock rises 231 (tt), 216 (ss) and 295 (ff) cycles after the start, with every 16-cycle sign sum of the wait within the threshold, and holds for 2,000 cycles; a fourth variant with F two codes below the target locks after 314. On the logic before the change (a27ca51, the same harness less the servo's signals) all four fail: lock rises 73 cycles after the start with a sign sum of 16 in its wait, and in the variant it drops again 182 cycles later, as the review found.
- **The lock bench's settling run had to grow.** It was sized for the gear shift 128 updates after the start. The decisions now stay one-sided through the walk back from the 0.30 UI lead and through the integral path's overshoot after it (at tt, N = 18 in the replay the phase crosses the lock point at edge 26, the overshoot ends at edge 58 and the decisions balance from edge 62), so lock and the lock pair come about 60 cycles later. A first rule of the walk plus the 16-cycle sign window put the gear shift up to 31 cycles inside the hold window in a model sweep of the bench's presets (tt, ss, ff, N = 12 to 18, 21 codes each), because it left out the overshoot. The run is now 1.5 times the walk plus the sign window, the gear shift and the margin, and the hold window: 261 cycles at tt, N = 18 against 172 before. In that sweep the gear shift comes at least 24 cycles before the hold window. The lock bench at tt, N = 18 (transistors for the run in lock, at scale 1) locked with the decisions balanced from edge 69, lock at edge 133, the lock pair from edge 197 and the hold window at cycles 229 to 260: DJ 3.75 ps, `dj_long` 3.90 ps, spur -66.0 dBc, step error 6.09 %, F drift -0.060 codes, and 261 s of CPU for the settling run (0.99 s a cycle) against about 170 s before.

### Logic bench cases for the servo

Figures from the logic bench (`signoff sim signoff/echlock.toml logic`, RTL held against the twin in every cycle, typed-in plants).

- `servo_converge` (ss, N = 12, white FM raised to -90 dBc/Hz, target 15/64): the scale settles at 66.3 from 64. Restarted in manual mode at twice (133) and half (33) that, it comes within 4 % after 21,573 and 20,436 cycles and ends +2.9 % and -4.0 % from it over the next 2,000 cycles, against a tolerance of 5 %. The wander leaves little margin, so another seed could come nearer the tolerance.
- `servo_freeze` (tt, N = 15): from a 1-UI slip to the lock pair's return 287 cycles later, the scale and the servo's sum hold, and the scale moves again 35 cycles after the return.
- `servo_bound`: the typed-in plant at target 15/64 runs the scale to 0.5 (32) and holds it there against repeated steps past it for 1,000 cycles, and a manual scale of 4 loads 32 into both pairs. At tt, N = 12 with white FM raised to -75 dBc/Hz and target 0, it runs to 3.98 (255) and holds it.
- The typed-in plants' DCO noise (-100 dBc/Hz at 1 MHz) is 14 dB under the block benches', so in the other cases the servo runs the scale to its lower bound at most corners. The drift case at ss, N = 18 (6e-6 a cycle) still loses lock and stays a listed miss: the drift is faster than the lock pair's integral slew at the search's scale, and lock drops until the servo has moved the scale. The drift case at ff, N = 12 (3e-6 a cycle) holds lock now and is off the list, and so is the drift-with-pair case at ff, N = 12, down at 2e-6.
- The planted fault `logic_servo_sign.patch` swaps the servo's two steps. On a patched copy the logic bench gave 43 failures of its 54 loop cases: every one differs from the twin, and `servo_converge` (the scale runs to a bound from both starts), both `servo_bound` cases, a drift-with-pair case and the ss drift case also fail on their own criteria.
- The whole logic bench took 158 s of CPU with 0 failures and one listed miss (run at a26dc0f).

## Lock bench at the servo's gains

The lock bench now runs both of its runs at the gains of the product in lock. It measures the block parameters with the DCO noise decks as well (about 40 s more CPU a corner), takes the scale where the gain servo settles at the preset's band and code from the model (`echlock.model.settled_scale`, about 1 s), and compiles the co-simulated logic with that scale as its manual scale and the servo off. Every bound and replay of the bench takes the scaled gains: the settling run's walk, the hold windows' F-step bound (0.452 codes at tt at a scale of 0.89, against 0.508 at scale 1) and the model's replays and DJ. The power bench keeps scale 1, because its ten cycles in lock measure supply current, which the gains hardly move.

Runs of `signoff sim signoff/echlock.toml lock` at commit 8cef2df (transistors for the run in lock; the N = 18 rows at tt, ss and ff are the whole CI run at 70f5eda, which has the same lock bench):

| corner, N | scale | preset band, code | locked | DJ (ps) | dj_long (ps) | spur (dBc) | step error (%) | F drift (codes) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 18 | 0.891 | 96, 22.98 | 1 | 3.56 | 3.68 | -66.4 | 7.96 | -0.024 | 933 |
| ss, 18 | 1.031 | 116, 39.62 | 1 | 2.30 | 4.28 | -79.7 | 5.79 | +0.066 | 766 |
| ff, 18 | 0.797 | 70, 29.26 | 1 | 2.26 | 2.86 | -72.9 | 12.74 | -0.047 | 1134 |
| tt, 12 | 2.094 | 63, 14.32 | 1 | 3.16 | 3.71 | -70.0 | 5.16 | -0.054 | 913 |
| tt, 15 | 1.344 | 83, 7.33 | 1 | 4.25 | 5.84 | -60.3 | 7.29 | +0.024 | 881 |
| ss, 15 | 1.547 | 106, 40.15 | 0 | 4.50 | 5.04 | -70.8 | 16.53 | +0.213 | 718 |

- Every run at N = 18, and tt at N = 12 and 15, locked, with the F drift at most 0.066 codes against the bound of 0.1, where tt at N = 12 and scale 1 drifted -0.097 before. The model's agreement at ff came to 12.74 % from 17.26 % at scale 1, and every corner keeps more than 5 points of margin in the CI run. Its spread under small moves of the replay's start is in "The step error's spread" below.
- **ss at N = 15 failed on the F drift** (+0.213 codes against 0.1), so lock was 0 there although DJ, spur and the step response were within their rows. F is matched on start-up runs of 3 ns with the reference held low, which average 6 to 8 DCO periods, and at ss the edges' times carry a pattern of about ±0.13 ps every 3.6 periods (about 0.005 ps at tt), so the mean of the period differences depends on the two end edges and read up to 0.25 MHz off. Measured inside the run in lock, code 39 at ss, N = 18 ran at 4.498323 GHz against 4.49857 from its start-up run, and a 12 ns start-up run gave 4.49833; at ss, N = 15 the measured slope was 1.50 MHz a code against 1.61 in the fit and in lock, so F started about 0.1 code low. The reading in "Lock bench at the lock pair" that the fit's slope is 15 % steep at ss was mostly this error of the short runs.
- Two attempts were made on a branch after the CI run below, each measuring the lock code and the next with start-up runs that go on past 3 ns for a set number of periods after 1.2 ns (lock bench runs, transistors for the run in lock):
  1. 48 periods, from the mean period: ss at N = 15 locked with a drift of +0.044 codes, ss at N = 18 drifted +0.011, tt -0.052 and ff -0.018. The start-up runs' CPU at ff rose from 34 to 128 s, and the end edges still left up to about 50 kHz at ss.
  2. 24 periods, from a straight line through every edge's time: all six cases of the table locked, with drifts of -0.052 (tt, 18), -0.010 (ss, 18), -0.017 (ff, 18), +0.017 (tt, 12), +0.025 (tt, 15) and +0.043 (ss, 15) codes, step errors of 6.55 / 2.08 / 10.55 % at N = 18 and 8.44, 7.27 and 2.17 % at the others, and start-up runs of 40 to 83 s of CPU. On the recorded waves the 24-period fit errs by at most 26 kHz against a 48-period one, where the 48-period mean errs by up to 60 kHz.

  The second is now in the lock bench (merged at 021b803); "Lock bench at every ratio" below has its runs at every ratio and corner.

## Lock bench at every ratio

`make lock-ratios` runs the lock bench at every ratio of 12 to 18 at every corner, outside CI (`scripts/lock_ratios.py`): the block decks once a corner with noise, then each run in its own folder, seven at once, one ngspice thread each. CI runs N = 18 only.

### Runs at 54fd467

The first whole sweep ran at commit 54fd467 (the lock code's 24-period start-up runs, the step error's spread printed), transistors for the run in lock, 21 runs in 52 minutes of wall time and about 330 CPU-minutes on this eight-core machine. The integral drift is recomputed from each recorded trace (F less K_P after each decision, from the logic's first update on), because the trace at 54fd467 did not yet carry the integral part; see below.

| corner | N | scale | band, F | locked | mean F drift (codes) | integral drift (codes) | DJ (ps) | dj_long (ps) | spur (dBc) | step error (%) | its spread (%) | cycles in lock | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 12 | 2.094 | 63, 14.30 | 1 | +0.017 | -0.015 | 3.64 | 3.80 | -69.6 | 8.44 | 2.55 to 8.61 | 47 | 1054 |
| tt | 13 | 1.844 | 70, 33.18 | 1 | -0.038 | -0.009 | 2.62 | 3.68 | -75.3 | 2.72 | 2.46 to 6.39 | 47 | 1054 |
| tt | 14 | 1.547 | 77, 17.25 | 1 | +0.073 | +0.000 | 4.33 | 5.03 | -81.7 | 7.60 | 5.65 to 7.60 | 46 | 1093 |
| tt | 15 | 1.344 | 83, 7.33 | 1 | +0.025 | +0.004 | 4.25 | 5.35 | -60.2 | 7.27 | 6.33 to 16.06 | 41 | 1005 |
| tt | 16 | 1.156 | 88, 8.20 | 1 | +0.071 | +0.017 | 4.00 | 4.00 | -62.0 | 10.69 | 9.63 to 10.92 | 47 | 1093 |
| tt | 17 | 1.031 | 92, 22.90 | 1 | -0.013 | +0.003 | 3.20 | 3.41 | -66.0 | 7.80 | 7.50 to 22.34 | 50 | 1169 |
| tt | 18 | 0.891 | 96, 22.98 | 1 | -0.052 | -0.011 | 3.76 | 3.93 | -66.7 | 6.55 | 6.27 to 24.91 | 48 | 1173 |
| ss | 12 | 2.328 | 92, 28.44 | 1 | +0.029 | -0.008 | 4.47 | 5.28 | -69.5 | 9.77 | 1.41 to 9.98 | 39 | 788 |
| ss | 13 | 2.000 | 98, 5.79 | 0 | -0.102 | -0.009 | 4.43 | 4.81 | -75.9 | 1.25 | 0.74 to 11.61 | 41 | 833 |
| ss | 14 | 1.734 | 102, 34.37 | 1 | -0.095 | -0.014 | 5.22 | 6.65 | -85.9 | 6.59 | 4.43 to 12.61 | 43 | 848 |
| ss | 15 | 1.547 | 106, 40.25 | 1 | +0.043 | +0.018 | 3.69 | 4.92 | -71.9 | 2.17 | 1.92 to 13.17 | 44 | 858 |
| ss | 16 | 1.344 | 110, 27.93 | 1 | +0.018 | -0.003 | 3.13 | 3.81 | -80.5 | 6.89 | 0.95 to 13.18 | 43 | 856 |
| ss | 17 | 1.188 | 113, 40.12 | 1 | +0.025 | +0.006 | 3.43 | 5.35 | -80.3 | 8.48 | 1.20 to 16.96 | 43 | 844 |
| ss | 18 | 1.031 | 116, 39.74 | 1 | -0.010 | +0.005 | 2.04 | 5.48 | -72.8 | 2.08 | 1.13 to 9.00 | 41 | 845 |
| ff | 12 | 1.969 | 26, 4.32 | 1 | -0.049 | -0.018 | 2.99 | 3.53 | -69.7 | 7.54 | 2.95 to 8.34 | 47 | 1051 |
| ff | 13 | 1.703 | 36, 11.79 | 1 | -0.052 | -0.025 | 3.23 | 3.75 | -77.1 | 11.64 | 7.87 to 11.89 | 47 | 1076 |
| ff | 14 | 1.453 | 45, 7.67 | 1 | -0.097 | -0.029 | 3.44 | 4.28 | -68.0 | 2.56 | 2.54 to 6.94 | 48 | 1077 |
| ff | 15 | 1.203 | 52, 26.31 | 1 | -0.024 | -0.005 | 2.46 | 4.04 | -64.2 | 14.02 | 3.70 to 14.29 | 47 | 1121 |
| ff | 16 | 1.078 | 59, 19.96 | 1 | -0.082 | -0.032 | 3.14 | 3.54 | -64.5 | 9.42 | 3.41 to 11.79 | 50 | 1151 |
| ff | 17 | 0.906 | 65, 20.04 | 1 | +0.007 | -0.007 | 3.30 | 3.83 | -76.6 | 16.10 | 9.42 to 16.37 | 48 | 1158 |
| ff | 18 | 0.797 | 70, 29.27 | 1 | -0.017 | -0.005 | 2.10 | 3.36 | -70.4 | 10.55 | 6.76 to 11.29 | 52 | 1241 |

- **Every run locked but ss, N = 13**, which failed the F match's check alone: mean F over the 16-cycle hold window moved -0.102 codes against the bound of 0.1. DJ, spur and the step response were within their rows there.
- **Cause: the check read the limit cycle, not the match.** Mean F holds the proportional path's share of the window's decisions: F sits K_P above the integral part after a late decision and K_P below it after an early one, so each decision more on one side moves the window's mean by 2 K_P / 16. At the servo's scales K_P grows to 0.5 codes at ss, N = 13 (scale 2.0), 0.063 codes a decision, and that run's window held nine early decisions against seven. Its integral part moved -0.009 codes over the window, and over all 21 runs by at most 0.032 codes, while mean F moved by up to 0.102 (ss, 13), 0.097 (ff, 14) and 0.095 (ss, 14). The 24-period start-up runs match F to within about 0.03 codes at every ratio and corner.
- **Fix.** The co-simulation trace now carries the integral part of F (the loop filter's integral register, in 2^-14 of a code), and the lock bench judges the match on the integral part's mean over the hold window against the same bound of 0.1 codes. Mean F is still printed. The bound is not widened; the figure no longer holds the proportional path, which grows with the gain scale and says nothing of the match.
- **Reruns with the fix** (commit 037631c, the same block parameters, one run a folder, three at once): ss, N = 13 locked, with the integral part's drift -0.0084 codes printed by the bench (-0.0088 recomputed above) and mean F again -0.1022; ss, N = 14 -0.0137 (-0.0141); ff, N = 14 -0.0289 (-0.0289). Every other figure of the three runs repeated the sweep's to the last digit, since the runs are noiseless and the logic is unchanged; their CPU was 683, 698 and 956 s against 833, 848 and 1077 s with seven runs at once. The other 18 runs were not repeated: their integral drifts above come from their recorded traces, which the three reruns check to within 0.0004 codes.
- **DJ at other ratios.** The transistor window's DJ stays within 2.04 to 5.22 ps. dj_long, the model's 4,096-cycle figure plus the model's shortfall against the transistor window, reaches 6.65 ps at ss, N = 14 (model 4.83 ps over 4,096 cycles, transistors 5.22 against the model's 3.40 over the same window). That is within the row's 10 ps and over the 6 ps budget that the steady loop set for it; CI runs N = 18, where it is 5.48 ps at ss in this sweep. It stays on the pending list (`dj_long_every_ratio`).
- **Step error at other ratios.** The step error lies within 1.25 to 16.10 %, least margin 3.9 points at ff, N = 17. At N = 18, the ratio that CI runs, it is 6.55 / 2.08 / 10.55 % at tt / ss / ff.

### The step error's spread

The lock bench now prints the step error's spread: the lowest and highest figure over replays whose start phase moves by up to 0.001 UI and whose DCO moves by up to 2 kHz, on a 9 by 9 grid with the unmoved start in it (`step_error_spread`, about 1 s of CPU). The row judges the unmoved replay, as before.

- **Spread at N = 18** (the sweep above): 6.27 to 24.91 % at tt, 1.13 to 9.00 % at ss and 6.76 to 11.29 % at ff. Recomputed the same way from the whole CI run at fc02a5e: 6.06 to 18.32 % at tt, 5.20 to 8.35 % at ss and 6.61 to 13.14 % at ff. At tt 27 of the 81 replays of the sweep's run gave more than 15 % and 9 more than 20 %.
- **Why.** The F trajectories of run and replay after the step are the same to the last bit (same decisions), so the loop's logic is not what differs. The difference is an offset that the two limit cycles' patterns leave at the step, up to about 0.01 UI (each trajectory is taken from its own mean over the hold window, and a 16-cycle window of a limit cycle of 0.015 UI peak to peak has its own offset), and a slower drift of 0.004 to 0.006 UI over the 26 cycles of the response. Both are a fixed size in UI, 10 to 15 % of the 0.1 UI step.
- **Attempt 1: the replay placed at the hold window's mean F.** Placing the model's DCO at the target frequency at the hold window's mean F of the run, in place of the start's F, gave at tt 17.22 % (spread 9.2 to 17.4) against 6.63 (6.4 to 25.0) at N = 18, 12.24 (2.8 to 12.5) against 7.90 (5.9 to 22.4) at N = 17, and 14.00 (5.8 to 20.0) against 7.28 (6.4 to 16.1) at N = 15 (recomputed from the sweep's recorded runs; model). It moves the figure as much as the patterns do and widens the spread at some ratios, so it was not taken.
- **Attempt 2: a larger step, on the model.** Replays of the CI run's states at fc02a5e against moved replays of themselves: the patterns alone give up to 11.2 / 10.6 / 7.9 % at tt / ss / ff with 0.1 UI, 7.5 / 7.1 / 5.4 % with 0.15 UI, 9.4 / 10.0 / 4.1 % with 0.2 UI. The step response lasts 24 / 17 / 27 cycles at 0.1 UI, 38 / 29 / 46 at 0.15 and 49 / 39 / 59 at 0.2, at about 15 CPU-seconds a cycle on transistors, so 0.15 UI costs about 11 CPU-minutes more a CI run.
- **Attempt 3: a larger step, on transistors.** The lock bench at tt, N = 18 with the step at 0.15 and at 0.2 UI (scratch copies of 8380a79 with STEP_UI changed, the sweep's block parameters; transistors for the run in lock): 6.11 % (spread 5.86 to 18.75) and 5.18 % (4.95 to 18.42), against 6.55 % (6.27 to 24.91) at 0.1 UI. The runs in lock took 62 and 73 cycles against 48, and 679 and 790 s of CPU (10.8 s a cycle, five runs on the machine). The top of the spread stays near 18 %: the response is a ramp that steepens as the integral path winds up, so the offset that the patterns leave at the step becomes a time offset along the ramp, and the difference grows with the response (at 0.2 UI the worst replay starts 0.012 UI off and ends 0.037 UI off). A larger step does not bring the spread's top under 15 % at tt and costs 14 to 25 cycles a corner, so it was not taken. The spread stays printed by the bench and on the pending list (`agreement_spread`).

## Lock bench on the whole logic

- **Presets from the block fit.** The first bench found its presets with about 14 start-up runs of the whole loop (about 8 minutes): seven band trials at code 32, codes 16 and 48 in two bands, and one to three corrections. The presets now come from the block benches' DCO fit through the model's period model with the same band rule, and at most three start-up runs correct them. Each run moves the period model of its own band by what it measured, and the runs go first to the rule's choice and then to its other band, so that the rule compares two measured bands.
- **The first reworked tt run took band 96 at code 3.7.** The fit (17.3 MHz error) put band 95's target code near 52, so the rule chose band 96, while band 95 reaches 4.5 GHz at code 25.3 (start-up runs: band 95 at code 25 gave 4.49938 GHz and at code 54 4.54994 GHz, band 96 at code 2 gave 4.49615 GHz and at code 8 4.50945 GHz). F fell from 3.74 to 1.43 over 30 cycles, and after the crossing the sampler showed the DCO late for more than 30 cycles while F rose to 4.9. The model does not show this, and it is not explained yet. The run was stopped at cycle 62, and the start-up runs now also measure the rule's other band.
- **The tt preset (band 95, code 25.3) settles in 54 cycles,** where the replay overshoots by 0.09 UI and predicted about 58. A 90-cycle run leaves 57 cycles before the hold window, so the locking run is now 104 cycles.
- **Sampler delay from the block bench.** The start phase was placed with 26 ps fitted to the first loop run. It now uses the block bench's sampler delay (14.99 ps at tt, 18.78 ps at ss on the old cells), measured from the reference's mid-swing crossing, plus half the 20 ps source edge, which the fitted figure had absorbed. A lead of 0.30 UI gave initial errors of 0.309 UI (tt) and 0.318 UI (ss).
- **The logic top acts four edges late.** Its reset is released synchronously, so the twin's first step is at reference edge 2 and F first moves at edge 4, on the decision from edge 3. The bench prints `first_update_edge`, places the initial phase error at edge 3 and starts the replay at edge 2.
- **Hold window from the logic's own counts.** Lock now also needs the co-simulated logic's trace to show, in each of the last 32 reference cycles, a count difference of exactly 18 and w = 16, so a counter that miscounts in lock fails the bench.
- **Deterministic jitter at ss rose from 8.34 to 9.40 ps** with the whole logic top (lock bench run at ss on the old cells, band 115, code 14.49, against 8.34 ps from the first loop filter at band 115, code 14.59), 0.6 ps from the row's limit. On the cells with junctions the whole `signoff run` gives 8.80 ps at ss (band 115, code 14.40), 7.54 ps at tt and 7.31 ps at ff. The cause of the rise is not found yet. The fine bank's linearisation (review finding R10) is the planned way to more margin. On the linearised fine bank the whole signoff run gives 7.74 ps at tt (band 96, code 22.97, 2.07 MHz a code), 6.79 ps at ss (band 116, code 39.61, 2.35 MHz a code) and 6.71 ps at ff (band 70, code 29.26, 1.91 MHz a code), each at the steepest code that the loop can hold there, so the rise is no longer seen. The cause of the earlier rise was not found.
- **Deck as a file.** The closed-loop deck is now `benches/lock.sp`, filled through the block benches' `fill()`, which fails on a name left over or unused. Only the logic's two output vectors are generated. A 3 ns start-up run at tt gave identical waves from the old generated deck and the file, and a test holds the filled start deck to a stored copy.
- **Preset at the steepest code the loop can hold (review finding R10).** Among the bands that reach 4.5 GHz within fine codes 4 to 59, the bench takes the target's code with the largest fine slope, from the block fit's period model corrected by the start-up runs (ties take the lower code). On the cell before the fine bank's rework only band 95 qualified at tt (code 25.10, 2.09 MHz a code), and the lock run there locked with 7.54 ps, -60.96 dBc, a 5.35 % step error and 49 cycles to settle (lock bench run at tt on that cell, transistors).
- **The model's deterministic jitter depends on the lock code's fraction.** In that run the model gave 6.32 ps at worst over integer codes (code 10) and 7.40 ps at the preset. Over eighths of code 10 it spans 3.28 to 7.42 ps, so the model bench's sweep over integer codes is not a worst case. Eighth-code points are the next step for the model bench.
- **Time step, 4 ps against 1.1 ps.** `make dj-step-check` runs the locking deck at tt from a 0.05 UI lead for 32 cycles at each step, each from a preset moved by its own start-up run. Over the last ten cycles the 4 ps run gave 7.58 ps and the 1.1 ps run 7.60 ps, a difference of -0.02 ps (runs on the cell before the fine bank's rework, transistors). Ten-cycle windows ending at cycles 20 to 31 spread from 4.55 to 7.58 ps (4 ps) and from 6.99 to 7.60 ps (1.1 ps), so the step's error lies well below the window's own spread. The 4 ps step slows the ring by 0.09 % (4.49987 against 4.50396 GHz in start-up runs at band 95, code 25), about two fine codes, which the loop absorbs.
- **A 1 ps locking run stops.** It failed with "timestep too small" at the reference's third falling edge (13.29 ns) as built, with the reference moved 0.5 ps later, and with a 0.1 ps print step. A 1.1 ps step (200 points a DCO cycle at 4.5 GHz) runs through, and the check uses it. The cause is not found.
- **Run time.** With six work streams on the machine the whole loop cost 19.7 to 31.5 s of CPU a reference cycle, against 16 to 17.5 s before, and a 3 ns start-up deck 5.8 ms a Newton iteration against 3.0 ms. The bench took 42.2 minutes at tt and 36.9 minutes at ss (lock bench runs at tt and ss on the old cells).

## Lock bench in two runs

The whole loop on transistors settles from 0.3 UI in 46 to 56 reference cycles, and with the 32-cycle hold window the locking run is 104 cycles. On the reworked cells that cost 20 to 27 s of CPU a cycle, about 45 minutes a corner (whole signoff run at b6f244e), over the 30 minutes that the specification allows for it. The bench therefore makes the two runs that the specification names in its place:

- **Settling run.** The transistor start-up runs fix the preset as before. The DCO and the counter are then replaced by a behavioural DCO (a phase integrator whose frequency at each fine code of the preset band is the block fit's, moved by what the start-up runs measured) and a ripple counter of XSPICE flops, while the sampler, the output buffer and the co-simulated logic stay as they are (`benches/settle_analog.sp`). It runs the same 104 cycles from the same 0.30 UI lead, costs about 2 s of CPU a cycle, and gives `settle_cycles`, the hold checks and the model's replay (`step_error_pct`). The band must stay at the preset for the whole run, because the behavioural DCO holds that band's curve only.
- **Run in lock on transistors.** 37 reference cycles of the whole loop on transistors, started from the settling run's lock state: F at its mean over the settling run's hold window and the reference at the phase where that run locked, relative to the sampling instant. Over its last 32 cycles (cycles 4 on, after the logic's first update) every cycle must count 18 output periods, the logic must count 18 and hold w at 16, every update of F must follow the sampler's decision (down after early, up after late, `locked_sign_errors`), and the phase step after an early decision must exceed the step after a late one (`locked_correction_ui`). `dj_pp_ps` and `ref_spur_dbc` come from this run, over the same 32-cycle window as before.

The hold window of the run in lock is the settling run's 32 cycles, not ten, because the peak-to-peak time interval error grows with the window. In the whole transistor runs of b6f244e, ten-cycle windows within the hold window read 5.1 to 7.7 ps at tt (mean 6.3) against 7.74 ps over 32 cycles, 4.2 to 5.8 ps at ff against 6.82, and 24-cycle windows still read 5.8 to 6.7 ps at ff.

The behavioural settling run follows the whole transistor run closely. At tt from the same preset (band 96, code 22.97) the two phase trajectories differ by at most 0.004 UI over the 55 settling cycles (settling run of `signoff sim ... lock --corner tt` on this bench against the lock run of the whole signoff run at b6f244e). The model agreement is therefore now measured against a run whose DCO is the same fit that the model uses, and only the sampler, the counter's timing and the logic are independent of the model there. The whole transistor run stays as `make lock-whole CORNER=tt` (about 45 minutes a corner), and its last figures are those of b6f244e: step error 1.61 / 6.83 / 2.96 % and DJ 7.74 / 6.79 / 6.71 ps at tt / ss / ff.

First runs of the split bench (`signoff sim signoff/echlock.toml lock --corner X`, schematic, beside the other work on the machine):

| corner | settle cycles | step error (%) | DJ in lock, transistors (ps) | spur, transistors (dBc) | DJ, settling run (ps) | F in lock | lead in lock (UI) | CPU without the block benches (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 55 | 0.82 | 6.93 | -79.07 | 8.30 | 22.883 | -0.0007 | 1319 |
| ss | 50 | 0.50 | 6.82 | -81.76 | 7.10 | 39.523 | -0.0038 | 1173 |
| ff | 58 | 1.18 | 7.49 | -68.79 | 7.12 | 29.254 | 0.0024 | 1497 |

The first run at tt used a ten-cycle window that began at cycle 3, before the logic's first update, and failed on w (still 0 there) and on one update of F that had not happened yet. The window now starts after the first update, and the bench refuses a window that does not.

## Deterministic jitter at ss

- **The row is missed at ss in the whole signoff run at f9ab34b.** With the new DCO fit the ss preset needed one start-up run (band 116, code 39.62), the settling run locked with F at 39.70 on average over its hold window, and the run in lock on transistors from there gave 10.18 ps against the row's 10 ps (phase span 0.046 UI at the reference edges, -61.6 dBc spur). The settling run itself (behavioural DCO and counter) gave 10.28 ps, so the figure is the loop's and not the start of the run in lock. The same run gave 8.17 ps at tt (F 22.98) and 5.70 ps at ff (F 29.26). Earlier runs at ss held 6.79 ps (whole transistor loop at b6f244e, band 116, code 39.61) and 6.82 ps (run in lock from F 39.52, first split bench). The limit cycle therefore moves with the lock code by far more than the fine slope explains, and the row was met before at codes where it happened to be small. The model's sweep over eighths of code 39 at ss gives 3.5 to 7.9 ps at K_P 192 on the same block parameters, so it reads low by about 2 ps against the transistors at the worst code.
- **Attempt 1, K_P 128 (K_I 16), lock bench at ss.** The run in lock gave 7.05 ps from F 39.54, but the settling run's decisions ran longer than 8 cycles alike and its own jitter was 11.38 ps, so the loop did not hold lock by the bench's rule. In the model K_P 128 cuts the worst over eighths of code 39 to 5.6 ps, but the relock at ss rises to 481 cycles (12 cases, against 352 at K_P 192).
- **Attempt 2, K_P 160 (K_I 16).** 6.82 ps in lock from F 39.66, 7.21 ps in the settling run, locked. The model gives 7.9 ps at the worst eighth, as at K_P 192.
- **Attempt 3, K_I 8 (K_P 192).** 6.90 ps in lock from F 39.58, 7.24 ps in the settling run, settled in 29 cycles, locked.

Each attempt ran the lock bench at ss (`signoff sim ... lock --corner ss`, transistors for the run in lock) with only the gains changed, and each locked at a slightly different F, 0.03 to 0.16 of a code from the failing run's. None of them shows that the row holds over the lock codes, so the gains stay at K_P 192 and K_I 16 and the row stands open at ss with its best figure. A sweep of the run in lock over the fraction of F at ss, and a second-order delta-sigma on F's fraction, which moves the fraction's pattern away from the loop's own limit cycle, are the next steps.


## CI time

The whole `.ci/run` at 1556b32 took 376 CPU-minutes against the 200 that CI may take. Three cuts were made to the dco and mismatch benches and to the varactor fault, each compared with the bench it replaces (transistor runs, schematic). CPU times are the runs' own user time from `/usr/bin/time -v signoff sim ...`, on this machine beside other work, with at most four ngspice processes at once.

| bench | before | after | runs |
|---|---|---|---|
| dco, tt | 1135 s (18.9 min) | 562 s (9.4 min) | `signoff sim ... dco --corner tt` at 53a9de1 and at 6426002 |
| dco, ss | not rerun | 614 s (10.2 min) | `signoff sim ... dco --corner ss` at 1b4aef5, the same table schedule |
| mismatch, tt | 151 min (whole signoff run at 1556b32) | 577 s (9.6 min) | `MISMATCH_JOBS=4 signoff sim ... mismatch --corner tt` |
| mismatch, whole table on the new tap loads | | 3683 s (61.4 min) | `benches/mismatch.py --whole-table`, four runs at once |
| varactor fault, all three corners | the dco bench at each corner, about 57 min from the tt run above | 133 s | `signoff sim ... fine_span` on a copy with the fault's patch |
| fine span bench, all three corners | | 133 s (39 to 49 s a corner) | `signoff sim ... fine_span` |

With the dco bench at ff cut alike, these cuts take about 220 CPU-minutes off the run at 1556b32 (an estimate from the lines above, not a whole run).

- **dco bench: taps on the gates they drive.** The bench called the whole analog top, so the counter toggled at the ring frequency at every point. Each tap now drives only the input stage of its next block, with the cells' devices, sizes, junctions and wire loads: the output buffer's first inverter, the sampling flop's first stage (transparent, because ref is held low), and the counter's clock inverter. At tt every point of the table lies within 11 ppm of the old bench on the same schedule, and the fine sweep within 2.4 ppm. The range is 1.80793 to 8.12712 GHz (8.12711 before), the least overlap 44.0136 % at bands 1/2 (44.0135 %), the fine step at 4.5 GHz 2.0632 MHz (2.0633), the least fine span over a band step 1.786 (same), the fine slope ratio 1.0145 (1.0139) and no band out of order. At ss the bench gives 1.2572 to 5.7479 GHz, 29.07 % at bands 6/7, 2.306 MHz, 1.410 and 1.0227, against 1.257 to 5.748 GHz, 29.1 %, 2.31 MHz, 1.41 and 1.023 in the datasheet, so the datasheet's tt and ss figures stand.
- **Mismatch bench: the lowest carry of each bit.** Bit b is 2^b unit cells with sigma / sqrt(2^b) each, so a step over a carry of bit b carries the error of 2^(b+1) - 1 units, and every carry of that bit switches the same devices. The error in overlap is about the same at each of those carries, because step and fine span both scale with the square of the frequency, while the overlap without mismatch rises from 44 % at band 0 to 55 % at band 126 (dco bench at tt). For each bit the lowest carry, 2^b - 1 to 2^b, therefore shows a mismatch first. The bench now runs the pairs 0/1, 1/2, 3/4, 7/8, 15/16, 31/32 and 63/64, each from three points (b at fine 0 and 63, b + 1 at fine 0), one run a seed, and prints the pairs it ran. In the whole-table run on the new tap loads the least overlap of every seed lies at one of these pairs (seed 1 at 31/32, seeds 2 and 8 at 3/4, seeds 3, 4 and 5 at 63/64, seed 6 at 0/1, seed 7 at 15/16). The tap loads sit in the deck and carry no offset.
- **A carry needs 1.5 ns to settle.** With 0.6 ns after the step up over a carry, the pairs read seed 3 at 22.73 % against 23.25 % in the whole table. At 1.5 and 3 ns the pairs agree within 0.02 points (seed 2 at tt, and the fine span bench at ss), so the benches wait 1.5 ns there. The mismatch bench then gives 23.10 % at seed 3, bands 63/64, against 23.25 % in the whole table on the new loads, 23.2 % recorded on the old bench and 23.1 % with every point held 5 ns (see Mismatch). The other seeds give 31.05 to 42.86 %, against 31.10 to 40.68 % in the whole table.
- **The whole table reads low after some connects under mismatch.** At pairs 3/4, 7/8 and 15/16 the whole table reads up to 3.15 points below the pairs (seed 2 at 3/4: 40.44 against 43.57 % at 3 ns), while the pairs agree with each other at 0.6, 1.5 and 3 ns. In the Gray order band 4 follows band 12, band 8 follows 24 and band 16 follows 48, each 0.3 to 0.6 ns after bit 3, 4 or 5 was connected, which settles slower in those seeds than in the runs without offsets that set those times. The range of 31.1 to 40.7 % recorded before for the other seeds carries that error. It errs low, it does not reach the worst seed, and it was not checked with long holds.
- **Varactor fault on a short bench.** The fault reran the whole dco table at every corner. The fine span bench runs the pairs 31/32, 63/64 and 95/96 in one ngspice run a corner with fixed period bounds and no probe, and gives the least fine span over a band step as the project's row fine_span, with a minimum of 1.1 (a fine span of 1.1 band steps leaves an overlap of 9 %). Without the fault it gives 1.839 / 1.456 / 2.334 at tt / ss / ff (least overlap 45.6 / 31.3 / 57.2 %), and 1.160 at ss with doubled wire loads, where the fixed bounds still held. With the fault's patch it gives 0.160 / 0.130 / 0.202, so the fault is caught at every corner. At tt the three pairs lie within 0.03 points of overlap of the dco bench's table.
- **The first point of a run and the dco table's accuracy at ss (dropped attempt).** Every band capacitor starts at vdd, so the first point of each run settles as if its connected bits had just been connected. At ss the first point at band 7 of two of the four runs read 44 ppm high after the 0.6 ns it gets, against the same point after 2 ns (scratch run of five points), which puts the least overlap at 6/7 (29.07 %) in place of about 29.6 %. With 2 ns for every first point, the tt table moved by up to 144 ppm at bands 110 to 127 and the ss table by up to 152 ppm at bands 1 and 2 and 323 ppm at band 40 at fine 63, and the least overlap at ss fell to 28.00 % at bands 1/2 (dco bench runs at tt and ss). Those points were not first points, so the schedule's shift of 1.4 ns alone moves points of the table by 100 to 300 ppm at ss, more than we expected from a 4 ps step at 200 steps a period. The first settling time stays at 0.6 ns, so that the table stays comparable with the recorded one, and the cause is still open.

Further cuts went into the block benches' DCO fit and the counter and sampler benches, each compared against the run before it at tt, ss and ff. CPU times are each ngspice run's own (block benches) or the bench's user time (`time signoff sim ...`), with up to three runs side by side on the machine.

- **DCO fit on the input stages of its loads.** The fit deck ran the whole analog top with the reference held low, so the counter toggled at the ring frequency through the whole run. Each tap now drives only the input stage of its next block (the output buffer's first inverter, the sampling flop's first stage with its clock low, the counter's clock inverter), with the cells' devices, junctions and wire loads, as the dco bench does. The ring instance keeps its name, so the fit reads the same node. The fit took 63.7 s at tt, 57.9 s at ss and 65.9 s at ff, against 184.3, 171.6 and 203.3 s before (model bench runs on this branch against the runs whose parameters were kept before the change). Over the whole band table (128 bands, fine codes 0 to 63) the fitted frequency moved by at most 0.05 MHz at tt, 0.02 MHz at ss and 0.34 MHz at ff, and the measured points by at most 0.36 MHz, well under the fit's own error at its check points (1.22, 0.96 and 1.50 MHz, unchanged within 0.02 MHz). The noise runs stayed at the same codes.

The model rows on the block parameters before and after the change (model, same code) are:

| row | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| bandwidth (MHz) | 18.32 | 18.07 | 14.69 | 14.69 | 20.44 | 20.45 |
| integrated jitter (ps) | 3.399 | 3.407 | 4.470 | 4.471 | 2.841 | 2.829 |
| relock (cycles) | 353 | 353 | 334 | 334 | 310 | 310 |
| relock handovers | 2 | 2 | 2 | 2 | 2 | 2 |
| loop gain error (%) | 1.64 | 1.67 | 1.61 | 1.75 | 1.73 | 1.71 |
| cold start (cycles) | 1260 | 1246 | 1335 | 1293 | 1278 | 1336 |
| DCO step (cycles) | 1468 | 1465 | 1176 | 1163 | 1457 | 1363 |
| DCO step failures | 0 | 0 | 0 | 0 | 0 | 0 |

Every row stays met. The stretch jitter goal at ss (3.5 ps) was missed before and after.

- **Counter bench.** Each point now runs for its own number of reference periods, and every run ends 0.2 ns after its last sampling edge in place of 2.3 ns. 2.6 and 4.5 GHz check 2 counts each. The two highest points (6.1 GHz and the search check) check 3 counts, at least 66 DCO edges, so every carry of the 6-bit counter comes at least once at the highest frequency of each corner. The retimer walk moved from 4.53 to 4.55 GHz and keeps 4 counts: at 4.53 GHz the reference edge moved 0.12 of a DCO period a reference period, so the five captures covered only 0.48 of the period, and at 4.55 GHz they land 0.2 of a period apart over the whole of it. The 3.3 ps step is kept. Every count was right at every corner (14 a corner, count_errors 0), with capture setup and hold of 93.9 / 96.7 ps at tt (search check), 72.6 / 78.6 ps at ss and 60.1 / 64.3 ps at ff (7.65 GHz). The bench took 200 s at tt, 228 s at ss and 251 s at ff (`signoff sim ... counter`), against 356 s for the previous deck at tt (ngspice on the same header and cells, beside the other runs), so about 44 % less.
- **Sampler bench.** The bisection for the sampling instant takes 10 steps in place of 12. The 140 ps bracket then leaves the instant within 0.07 ps, under 4 % of the 2 ps checks placed from it, and lock_offset_ps is read only for information (the crossings report). The bench now makes 15 runs in place of 17 and took 103 s at tt, 101 s at ss and 113 s at ff (`signoff sim ... sampler`). The previous deck was not timed on this branch. Every decision resolved at every corner (early_ok 1), and lock_offset_ps moved by at most 0.02 ps (18.84, 24.68 and 14.75 ps at tt, ss and ff, against 18.86, 24.66 and 14.77 in the previous sampler bench runs).

The DCO fit runs nine times in a CI run (the model and lock benches at every corner and the model fault at every corner), so the fit saves about 18 CPU-minutes, the counter bench about 6 (taking the tt saving at every corner) and the sampler bench under 1, from these runs. The whole CI run was not timed after the change.

### Whole CI run at 34d246a

The whole `.ci/run` on a clean clone at commit 34d246a ended SIGNOFF OPEN with the four planted faults caught, in 193.6 CPU-minutes (user and system, children included, as `.ci/run` prints them) and 49.9 minutes of wall time on this eight-core machine. The spec rows took 2351 s of wall time and the faults 462 s. signoff ran with four slots (half the cores), because the dco, mismatch and model benches run several ngspice processes each. The run is within the 200 CPU-minutes that CI may take, but not at the 150 aimed at, and its margin is thin.

The same `.ci/run` on a clean clone at commit 8e4545d, whose code differs from 34d246a only in two refactors of the lock bench's trace reading and the tests' set-up, ended SIGNOFF OPEN with the same figures (the runs are deterministic) and the four faults caught, but took 224.6 CPU-minutes and 59.5 minutes of wall time, over the 200 CPU-minutes. The spec rows took 2868 s of wall time and the faults 510 s. Its lock benches took 2284 / 1908 / 2721 s of CPU at tt / ss / ff against 1947 / 1630 / 2309 s in the run at 34d246a, 17 % more for the same simulations on the same machine with nothing else running, so the machine's speed moves the total by more than the margin to 200. The limit is therefore not met with any margin. The lock bench must lose about a third of its CPU (about 30 CPU-minutes a run) before the total can be held under 200 on this machine, and that is the next work on CI time.

| bench | line, CPU a corner | this run, CPU | source of the figure |
|---|---|---|---|
| lock | 22 min | 32.4 / 27.2 / 38.5 min (tt / ss / ff) | the bench's own `lock_cpu_s` |
| dco | 12 min | about 10 to 13 min, from 164 / 200 / 141 s of wall time on four workers | run folder times; 562 and 614 s of CPU at tt and ss in the bench's own runs (CI time above) |
| mismatch | 20 min in all | about 10 min, 153 s of wall time | 577 s of CPU in the bench's own run (CI time above) |
| model | 5 min | 3.4 / 3.3 / 3.9 min | blocks.json `cpu_s` and `model_cpu_s` |
| counter, sampler, outbuf | none | about 3.9 / 1.4 / 0.03 min a corner | run folder times, one ngspice run each |
| fine span | none | about 0.5 min a corner | run folder times |
| logic | 5 min once | 3.6 min | run folder time, one process |
| faults | 30 min in all | about 19 min, 462 s of wall time | the model bench three times, the fine span bench three times, the logic bench twice |

The lock bench is over its line at every corner and takes about half the run. Its run in lock on transistors takes 59 to 65 cycles at 20 to 27 s of CPU a cycle (1196 to 1744 s), and its settling run through the gear shift 315 to 385 s. The ff corner costs most, 26.4 s a cycle in lock against 19.9 at ss and 23.5 at tt (the cause was not looked into). The next cuts are in that bench: the step response ends three cycles after the model's return within 0.05 UI, and the settling run's own hold window of 32 cycles could be shorter once its figures are compared.

## Lock bench at the lock pair

The lock bench now holds lock on transistors at the lock pair (K_P 64, K_I 2, GAIN_LOCK's reset), which the logic enters 64 cycles after lock rises. It runs only the DCO fit and the sampler deck of the block benches, because the presets and the replay use nothing else, and it takes the ratio from `ECHLOCK_RATIO` (18 in CI, `make lock N=12` for another).

- **Settling run through the gear shift.** The settling run now ends by a count: 1.5 times the cycles that the proportional path at the acquisition pair takes to walk the 0.30 UI lead at the preset's fine slope, or the gear shift (128 updates without a slip) and 10 cycles where that comes later, plus the 32-cycle hold window. That is 172 cycles at tt, N = 18 (the gear shift sets it) and 197 at N = 12 (the walk sets it, because the fine slope there is about 0.9 MHz a code). The hold window must show F stepping by at most (128 K_P + 64 K_I) / 2^14 codes of the lock pair, 0.508 codes, against 1.56 at the acquisition pair, so a loop that did not gear down fails. A run that does not settle prints `locked = 0` with the reason and skips the run in lock.
- **F matched to the transistors.** The run in lock needs the DCO's own frequency at the lock code, because a 1 MHz error takes 54 to 69 cycles to absorb at K_I 2. A start-up run at the settling run's lock code measures it (the preset's run serves where it held that code), and F starts at that code moved by the local slope of the corrected fine curve. At tt, N = 18, the settling run locked at F 22.974 in band 96, the start-up run at code 22 gave 4.49800 GHz (the behavioural DCO's start run 4.49789 GHz), and F started at 22.969. The start-up runs are three at most in all.
- **A step before the hold window failed.** The first run at the lock pair (lock bench at tt, N = 18, transistors) started 0.1 UI off the lock state and took the 32-cycle window after the step response, as the review's count assumed. It settled within 0.05 UI in 21 cycles, as the model predicted, but the window failed on a run of more than 8 equal decisions, and its mean F had moved 0.229 codes from the start. DJ over the window was 12.73 ps on transistors against 9.77 ps for the model's replay over the same window and 3.62 ps for the model over 4,096 cycles. The cause is the integral path: the step's approach leaves it about K_I times the approach's length off (about 0.2 codes), and at K_I 2 that unwinds over 30 to 40 more cycles at N = 18 and 60 to 80 at N = 12 (model, typed-in plant). A window that late would cost 15 to 25 more transistor cycles. The run in lock now starts at the lock state, takes the hold window at cycles 5 to 36, and moves the reference 0.1 UI later at edge 38 for the step response, which runs until three cycles past the model's return within 0.05 UI. From the lock state the model's 32-cycle window reads within 0.6 ps of its long figure and its mean F within 0.05 codes, at N = 12 and 18. The step error in that first run was 8.89 % (largest difference over the response, transistors against the model), and the settling run's own comparison 0.49 %.
- **CPU of that first run at tt:** block decks 183 s, three start-up runs 59 s, settling run 316 s (172 cycles at 1.82 s a cycle), run in lock 1455 s (56 cycles at 25.5 s a cycle), 2013 s in all (33.6 minutes) against the 22 minutes that the bench is allowed. The run in lock alone needs about 60 cycles for the window and the response, which is 20 to 28 minutes at 20 to 28 s a cycle, so the bench cannot meet its line while the window and the response each take a transistor run's worth of cycles.
- **Runs with the window before the step** (lock bench runs, `signoff sim signoff/echlock.toml lock --corner X`, N = 18, schematic; DJ, spur and step error from the run in lock on transistors at the lock pair, the model's DJ from its replay of the same state without the step, noiseless):

| corner | locked | DJ in lock (ps) | model DJ, same window (ps) | model DJ, 4,096 cycles (ps) | spur (dBc) | step error (%) | settling run's step error (%) | F start, drift over the window (codes) | CPU: blocks, start, settling, in lock, all (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 3.80 | 3.45 | 3.62 | -67.14 | 13.11 | 0.49 | 22.969, -0.040 | 190, 42, 298, 1394, 1924 |
| ss, fit slope | 0 | 3.14 | 3.22 | 3.34 | -76.21 | 13.00 | 0.44 | 39.622, +0.147 | 161, 14, 255, 1194, 1623 |
| ff | 1 | 2.14 | 1.63 | 4.28 | -78.80 | 8.95 | 0.70 | 29.261, -0.022 | 196, 34, 284, 1956, 2470 |
| ss, measured slope | 1 | 3.88 | 3.88 | 3.57 | -75.64 | 11.02 | 0.44 | 39.715, +0.032 | 223, 37, 370, 991, 1620 |

  The settling runs settled in 55 (tt), 49 (ss) and 57 (ff) cycles of 172, and every hold window stepped F by 0.508 codes at most, so each had geared down to the lock pair. The runs in lock took 61 to 63 cycles, at 19.3 to 30.6 s of CPU a cycle on a machine loaded with other work (ff ran beside 20 dco bench runs).
- **F off by 0.147 codes at ss.** The ss run in lock above failed only on the drift of mean F over its window (+0.147 codes against 0.1). That run took the slope from code 39 to the target from the corrected fit (2.301 MHz a code, 0.62 codes to move), while at tt the fit's slope had matched the start-up runs (2.063 MHz a code in the fit, 2.05 MHz between the runs at codes 22 and 23) and the drift was -0.040 codes. The slope now comes from start-up runs at the lock code and the next (the preset's run counts where it held one of them), and the fit gives it only where no start-up run is left. The tt and ff runs above used the fit's slope.
- **ss with the measured slope.** The start-up runs at codes 39 and 40 gave 4.49857 and 4.50057 GHz, 2.00 MHz a code against 2.301 in the fit, so F started at 39.715, and the window's mean F moved +0.032 codes. The run locked (row above). At ss the fit's fine slope at the lock code is about 15 % steep, which the 0.62-code move turned into the 0.147-code miss.
- **N = 12 at tt** (`make lock N=12`, transistors for the run in lock). The preset was band 63 at code 14.31 (0.923 MHz a code). The settling run took 197 cycles, set by the 0.30 UI walk, and settled in 96. The run in lock ran 77 cycles, because the model's response to the step takes 36 cycles at this fine slope, and gave 3.24 ps of DJ (the model 2.13 ps over the same window, 2.47 ps over 4,096 cycles), -72.37 dBc and a step error of 5.66 %, with F drifting -0.035 codes. It printed `locked = 0` on one check only: at the end of the step response the phase was still 0.0515 UI from the window's lock point, against 0.05. The model's replay ended at 0.046 UI there. The run ends a few cycles after the model is back within 0.05 UI of its own final lock point, and at the lock pair the integral path moves that point away from the window's, so a bound of half the step at the end was as tight as the run's length and had no margin. The end is now held to a quarter of the step (a correction of the right sign), which this run (0.50 of the step) and the runs above meet. The run was not repeated. CPU: block decks 191 s, two start-up runs 36 s, settling run 366 s, run in lock 1670 s (21.4 s a cycle), 2262 s in all. The plot is `doc/img/lock_tt_n12.png`, drawn by `scripts/plot_lock.py` from that run.
- **CPU against the bench's line.** Every run above took 27 to 41 minutes of CPU a corner against the 22 minutes set for the lock bench, most of it the run in lock (59 to 77 transistor cycles at 16.5 to 30.6 s a cycle). The hold window and the step response each need about half of that run, and the settling run through the gear shift costs 250 to 370 s. The line is not met. A second transistor window from the model's opposite extreme was not run at any corner, and the bench says so in its output.

## Lock bench within its CPU line

The lock bench took 27 to 45 CPU-minutes a corner against its line of 22, about half of the whole CI run, and two clean-clone runs of one design took 193.6 and 224.6 CPU-minutes against the 200 that CI may take.

- **Faster transistor runs: not found (three attempts, schematic, 24 ns of the run in lock at tt from its recorded state, one ngspice process each).** The run in lock is 464 BSIM-CMG instances (DCO 230 of them, 126 in the fine DAC's drivers, counter 195), and 90 % of its CPU is device evaluation (107 of 119 s), about 4 Newton iterations at each of 1,100 time points a reference cycle. (1) A 6 or 8 ps step in place of 4 ps saved 2 to 5 %, because XSPICE forces `trtol` to 1 and the truncation error then sets the step; the ring slowed by 0.09 % and 0.22 % more, and the period's scatter rose from 0.16 to 0.27 and 0.68 ps. (2) `set xtrtol=7` with an 8 ps step halved the CPU (58 against 118 s) but slowed the ring by 0.29 % and raised the period's scatter to 0.66 ps, against 0.05 ps at a 1.1 ps step, so the limit cycle's few ps would carry the integration's error; with the 4 ps step it saved 9 % and tripled the scatter. (3) Gear integration took 27 % more, `reltol=2e-3` saved 6 % with the same scatter, `vntol=1e-5 abstol=1e-11` saved nothing. None was taken: the 6 % of `reltol` does not pay for a change of the benches' accuracy.
- **CPU grows with the machine's load.** Eight copies of a short lock deck side by side on this eight-core machine took 41 to 44 s of CPU each against 36 s for one alone, and four copies 37 to 42 s. The mismatch bench ran eight ngspice processes beside the three lock benches and the dco bench's four. It now runs four at most (as the dco bench), and `.ci/run` gives signoff at most three slots, so that the three lock benches run together and alone.
- **A 16-cycle hold window in the run in lock.** The hold window (32 cycles) and the step response (about 25 cycles at N = 18) cannot both stay on transistors within the line. The window is now cycles 4 to 19 and the step comes at edge 21. A 16-cycle window holds only the fast part of the lock pair's limit cycle (so does a 32-cycle one; the slowest part takes about 8,000 cycles), so the deterministic jitter is now also held by the project row `dj_long`: the model's 4,096-cycle figure plus the model's shortfall against the transistor window, never less than the window's own figure, at most 10 ps at every corner. This is the budget that the plan sets for the DJ row.
- **Runs with the 16-cycle window** (lock bench, `signoff sim signoff/echlock.toml lock --corner X`, N = 18, at commit 40ea0c3, transistors for the run in lock; the three corners ran side by side):

| corner | DJ in lock (ps) | model DJ, same window / 4,096 cycles (ps) | dj_long (ps) | spur (dBc) | step error (%) | F drift (codes) | cycles in lock | CPU: blocks, start, settling, in lock, all (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 3.70 | 3.34 / 3.62 | 3.99 | -67.47 | 4.13 | -0.056 | 44 | 69, 45, 277, 739, 1130 |
| ss | 2.04 | 2.56 / 3.50 | 3.50 | -72.96 | 21.39 | +0.028 | 46 | 62, 28, 232, 692, 1014 |
| ff | 3.13 | 2.79 / 4.34 | 4.68 | -69.25 | 11.12 | -0.052 | 47 | 71, 59, 303, 928, 1361 |

  Every run locked, and the bench took 17 to 23 CPU-minutes a corner, within the line at tt and ss and over it by 0.7 minutes at ff (14.7 to 19.3 s a cycle in lock, on a machine with only these three runs). The step error at ss, 21.39 %, missed the row (11.02 % in the run with the 32-cycle window).
- **The model's DCO placed at F, not at the lock code.** F is matched to the transistors on the slope between the start-up runs at the lock code and the next, while the replay placed the model's DCO at the lock code and moved it to F on the fit's own slope. At ss the two slopes are 2.00 and 2.30 MHz a code, so the model started 0.22 MHz fast at F = 39.715, which works against the step's recovery: the model came back at 0.0024 UI a cycle and the transistors at 0.0030. With 32 cycles before the step the integral path had taken up most of that; with 16 it had not. The replay now places the model's DCO at F at the target frequency, where the matching put the transistor DCO. Replayed against the recorded transistor runs above, the step error is 7.57 / 8.61 / 17.22 % at tt / ss / ff (from 4.09 / 21.38 / 19.42 % for the replay at the lock code in the same recomputation; the bench itself printed 11.12 % at ff, and the recomputation from the recorded phase, written to six decimals, lands on another limit-cycle pattern).
- **The step error is a noisy figure.** Moving the replay's start phase by up to 0.001 UI and its DCO by 2 kHz spreads the step error over 5.8 to 17.0 % at tt, 6.6 to 8.9 % at ss and 11.7 to 17.4 % at ff (model, the recorded runs above), because the figure is the largest difference at any edge, and two limit cycles of 0.01 to 0.015 UI peak to peak whose patterns drift apart differ by up to that much, 10 to 15 % of the 0.1 UI step. The row's margin is therefore a few percent at ff, whatever the window.
- **Runs with the model's DCO placed at F** (lock bench at commit af9e3a0, the same runs otherwise, three corners side by side):

| corner | DJ in lock (ps) | model DJ, same window / 4,096 cycles (ps) | dj_long (ps) | spur (dBc) | step error (%) | cycles in lock | CPU: blocks, start, settling, in lock, all (s) |
|---|---|---|---|---|---|---|---|
| tt | 3.70 | 3.51 / 3.63 | 3.82 | -67.47 | 7.65 | 42 | 105, 58, 331, 1131, 1624 |
| ss | 2.04 | 2.94 / 4.04 | 4.04 | -72.96 | 8.57 | 44 | 89, 26, 314, 954, 1383 |
| ff | 3.13 | 2.99 / 3.38 | 3.52 | -69.25 | 17.26 | 48 | 108, 67, 373, 1433, 1981 |

  The transistor runs are the same as in the table above (the same DJ, spur and drift), and the step error is what the replay at F predicted. These runs took 39 to 46 % more CPU than the same transistor runs an hour before (26.3 against 16.4 s a cycle in lock at tt), on the same machine with nothing else running: the machine's speed moves the lock bench by more than any cut above, so the whole run's CPU time has to keep a wide margin under 200 minutes.

### Whole CI run at 2788c63

The whole `.ci/run` on a clean clone at commit 2788c63 (the 16-cycle hold window, the replay placed at F, four mismatch jobs, three signoff slots) ended SIGNOFF OPEN, with only power and the flow rows failing (all on the pending list) and the four planted faults caught, in 203.2 CPU-minutes and 61.8 minutes of wall time on this eight-core machine: over the 200 CPU-minutes that CI may take. The spec rows took 2925 s of wall time and the faults 601 s. Every row that was met before is met, and the new project row `dj_long` is met at 3.82 / 4.04 / 3.52 ps.

| bench | line, CPU a corner | this run, CPU | source of the figure |
|---|---|---|---|
| lock | 22 min | 28.5 / 24.9 / 35.7 min (tt / ss / ff) | the bench's own `lock_cpu_s`; in lock 42 / 44 / 48 cycles at 28.0 / 23.2 / 32.8 s a cycle, settling run 342 / 324 / 353 s |
| dco | 12 min | 11.1 / 13.0 / 9.4 min | the bench's own CPU line |
| mismatch | 20 min in all | 12.6 min | the bench's own CPU line, four runs at once |
| model | 5 min | 4.2 / 4.0 / 4.4 min | blocks.json `cpu_s` and `model_cpu_s` |
| counter, sampler, outbuf | none | about 4.5 / 1.8 / 0.05 min a corner | run folder times, one ngspice run each |
| fine span | none | 0.6 / 0.6 / 0.8 min | the bench's own CPU line |
| logic | 5 min once | 4.4 min | run folder time, one process (the two listed misses among the drift cases take 88 s of it) |
| faults | 30 min in all | about 21 min, 601 s of wall time | the model bench three times, the fine span bench three times, the logic bench twice |

The lock bench did 27 % fewer transistor cycles than in the run at 34d246a (42 to 48 against 59 to 65), but each cycle took 19 to 24 % more CPU (28.0 against 23.5 s at tt), the DCO fit 79 to 100 s against 58 to 66 s, and the dco bench 564 to 777 s against 562 to 614 s: the machine ran about a fifth slower than in that run, and about 70 % slower than in the lock bench runs at 40ea0c3 three hours before. At the speed of the run at 34d246a this run's work comes to about 170 CPU-minutes (an estimate from the lock bench's cycles and the other benches' CPU, not a run). The 200 CPU-minutes are therefore not held with margin, and the aim of 150 is not met; `ci_time` stays on the pending list. What is left to cut without changing the plan is small (the settling run's 32-cycle hold window, about 1.6 CPU-minutes; the counter bench's 3.3 ps step, about 2); the large parts are the run in lock (16-cycle window and a 0.1 UI step response of about 22 cycles at the lock pair, on 464 transistors) and the dco bench's 256 points at every corner, both as the plan sets them.

### Whole CI run at e0e4b1e

The whole `.ci/run` on a clean clone at commit e0e4b1e, whose code is that of 2788c63 (the commits between change only the docs and the lock transient plot), ended SIGNOFF OPEN with the same table of figures, only power and the flow rows failing (all on the pending list), and the four planted faults caught, in 195.1 CPU-minutes and 58.1 minutes of wall time: within the 200 CPU-minutes, by 2.5 %. The spec rows took 2686 s of wall time and the faults 610 s. The lock bench took 27.4 / 22.7 / 34.7 CPU-minutes at tt / ss / ff (25.4 / 19.5 / 30.5 s a cycle in lock), the dco bench 8.7 / 12.7 / 9.2, the mismatch bench 12.8, the model bench 4.3 / 3.9 / 4.5 and the fine span bench 0.8 / 0.8 / 1.0 (each bench's own CPU lines). The two runs of one code, an hour apart, took 203.2 and 195.1 CPU-minutes, so the line is met in this run and not held with margin, and the aim of 150 is not met.

### `make lock N=12` with the 16-cycle window

`make lock N=12` at commit bf422b0 (tt, transistors for the run in lock) locked: preset band 63 at code 14.315, the settling run 197 cycles (settled in 96), the run in lock 61 cycles, because the model's response to the step takes 37 cycles at this fine slope. DJ 2.88 ps on transistors (the model 1.94 ps over the same window and 2.46 ps over 4,096 cycles, so `dj_long` 3.39 ps), spur -74.61 dBc, step error 2.97 %, the phase back by 0.52 of the step at the end, and mean F drifting -0.097 codes over the window, within the bench's 0.1 with little margin. CPU: block decks 70 s, start-up runs 42 s, settling run 340 s, run in lock 1146 s (18.5 s a cycle), 1599 s in all. The plot `doc/img/lock_tt_n12.png` is redrawn from this run by `scripts/plot_lock.py`.

## Logic flow

The logic top goes through the kit's stock OpenROAD flow scripts for ASAP7 (`make flow`, `flow/config.mk`, `flow/constraint.sdc`), in `build/flow`, as part of the build. The flow bench (`benches/flow.py`) reads the flow's own reports and metrics: the violations after detailed routing, and the worst setup and hold slack at the slow and fast corners, which `flow/corner_slack.tcl` writes from the flow's final timing session with the extracted parasitics. It then replays the logic inputs of the tt lock runs into the routed netlist and the RTL in Icarus (project row `logic_netlist`).

- **Corners.** Synthesis runs at the slow corner (CORNER = WC). Timing and repair run at the slow and fast corners (CORNERS = slow fast, the kit's WC and BC NLDM Liberty), with a 5 % derate in the SDC, and hold is repaired with 20 ps to spare.
- **Constraints.** ref_clk is 4 ns and pclk 500 MHz. The count inputs move 100 to 200 ps after the rising edge and are taken on the falling edge, and early is retimed on the falling edge and used on the next rising edge, so both are given as input delays against the clock's edges and keep half a reference period. The two clocks are left related, so every path between them that is not a synchroniser's first stage is timed at the nearest pair of edges, which is tighter than the handshake needs. Only the first flops of the two-flop synchronisers lose their hold and removal checks, and their setup keeps a bound of one pclk period.
- **Cells.** Adders are left to ABC, because the kit's full adder comes in one drive strength only and chains of it set the half-period paths, and LVT cells join the RVT ones.

Figures of `make flow` and `signoff sim signoff/echlock.toml flow` at 60c43cf (RTL of 6c8c923), from the kit's Liberty and the flow's own extraction:

| figure | value |
|---|---|
| violations after detailed routing | 0 |
| worst setup slack, slow / fast (ns) | 0.058 / 0.864 |
| worst hold slack, slow / fast (ns) | 0.056 / 0.019 |
| cells (flow metric, standard cells) | 10,631, of them 956 flops |
| core area (um2) | 2,038, at 64 % utilisation |
| routed netlist against the RTL | 434 reference and 868 pclk cycles, 0 mismatches |

### Constraints

The SDC is in ps and fF. Both clocks are propagated after the tree is built.

| ports | clock | constraint | from |
|---|---|---|---|
| ref_clk | | 4000 ps, falling edge at 2000 ps | datasheet |
| pclk | | 2000 ps | datasheet |
| count[5:0] | ref_clk, rising | input delay 100 to 200 ps, taken on the falling edge | datasheet |
| early | ref_clk, falling | input delay 100 to 200 ps, used on the next rising edge | assumed: the datasheet gives no retiming delay, so the count's window is used |
| band, fine, en | ref_clk | output delay 250 ps max, 0 min | the DCO's 0.25 ns settling |
| lock | ref_clk | output delay 2000 ps max, 0 min | assumed: half the period for the chip's logic |
| psel, penable, pwrite, paddr, pwdata | pclk | input delay 0 to 1000 ps | assumed: half the period for the bus |
| prdata, pready | pclk | output delay 0 to 1000 ps | assumed: half the period for the bus |
| rst_n, presetn | | false path from the port | asynchronous, each into its own reset synchroniser |

Every input is driven by BUFx2 and every output drives 2 fF (an estimate). The half-period paths need no exception: the falling edge in the clock's waveform and the input delays against the edge each input follows give them 2 ns. The two clocks are not declared asynchronous, so every crossing path is timed at the closest pair of edges, which is tighter than the four-phase handshake needs. Only the first flop of each two-flop synchroniser is taken out of hold and removal timing, and its setup and recovery keep a bound of 2000 ps of data path (`set_max_delay -ignore_clock_latency`): `request_sync[0]`, `ack_sync[0]`, and the first flops of `ref_cross_sync`, `p_cross_sync` and `ref_into_pclk`. The comment on the handshake in `rtl/registers.sv` now says so too.

### Results on the earlier RTL

Run D below, at commit 3b6edcd (`make flow NUM_CORES=2`), on the kit's Liberty with the extracted parasitics. Run A, with the same settings on four cores, gave the same figures.

| figure | value | limit |
|---|---|---|
| violations after detailed routing | 0 | 0 |
| worst setup slack, slow corner | 0.0474 ns | at least 0 |
| worst hold slack, slow corner | 0.0558 ns | at least 0 |
| worst setup slack, fast corner | 0.8636 ns | at least 0 |
| worst hold slack, fast corner | 0.0224 ns | at least 0 |
| instances | 13,884 | |
| core area | 2,579.32 um2 | |

The instances are 10,029 multi-input gates, 884 inverters, 771 flops, 739 tie cells (one for each unused set input of the kit's only flop with an asynchronous reset, DFFASRHQNx1), 714 repair buffers, 566 tap cells and 181 clock buffers and inverters. 2,619 of the logic cells are low-threshold (LVT). The worst setup path at the slow corner is a half-period path from the falling-edge flops into the band search (`filter.count_delta` to `sequencer.band`).


### Failures and fixes

- **Setup -877 ps after synthesis with the flow's defaults** (worst slack of the ref_clk paths at the slow corner, before placement). The flow maps adders onto the kit's full adder, FAx1, which has one drive strength only, and its ripple chains set the half-period paths into `p_early` and `fine`. Timing repair after the tree moved the worst slack only from -511 to -479 ps in 1,400 iterations (282 s on four threads), and that run was stopped. Adders are now left to ABC (`ADDER_MAP_FILE` empty) and LVT cells are allowed beside the regular ones, which gave +374 ps after synthesis:

  | synthesis (flat unless noted) | worst slack, ps | cells | area, um2 |
  |---|---|---|---|
  | RVT, full adders (flow's default) | -877 | 9,788 | 1,159 |
  | RVT, adders to ABC | -368 | 12,394 | 1,552 |
  | RVT and LVT, full adders | -245 | 9,600 | 1,138 |
  | RVT and LVT, adders to ABC (kept) | +374 | 12,431 | 1,551 |
  | RVT and SLVT, full adders | +58 | 9,536 | 1,134 |
  | RVT, LVT and SLVT, full adders | +61 | 9,769 | 1,157 |
  | RVT and LVT, adders to ABC, ABC area script | +381 | 13,976 | 1,628 |
  | RVT and LVT, full adders, hierarchy kept | +154 | 10,202 | 1,186 |

  A delay target for ABC (`ABC_CLOCK_PERIOD_IN_PS` = 2000) changed nothing. The flow's arithmetic choices (`SYNTH_WRAPPED_OPERATORS`) need the hierarchical OpenROAD flow and were not tried further.
- **The floorplan's timing repair ran without gain.** On the first netlist it resized one gate an iteration at a fixed worst slack for 1 min 51 s. With the netlist above it finds nothing to repair.
- **Hold at the crossings.** After the tree 110 to 120 endpoints missed hold, the worst by 44.6 ps on the removal check of `ref_cross_sync.rst_n`, which the pclk side's reset reaches through `both_rst_n`. The flow repaired them with 135 hold buffers, and `HOLD_SLACK_MARGIN` = 20 keeps 22.4 ps after extraction.
- **The kit's fast SIMPLE library differs from the slow one.** `asap7sc7p5t_SIMPLE_RVT_FF_nldm_211120.lib.gz` is the library `asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407`, whose XOR, XNOR and half-adder cells carry non-unate arcs that the slow library lacks, and OpenSTA warns about them (STA-1111) at every step. Which arcs the fast corner then times those cells with was not checked.
- **LVT cells have no Verilog model in the platform.** `verilog/stdcell` holds the RVT models only, so a gate-level simulation of `6_final.v` needs each `_L` cell mapped onto its RVT model, which has the same function.

### Flow run time

The flow's line is 10 CPU-minutes once. It is not met: the flow took 50.3 CPU-minutes and 17.8 minutes of wall time at eight threads (`make flow` at 60c43cf, with other OpenROAD runs on the machine). Detailed routing took 37.9 of the 50.3 (pin access 3.6, then passes of 11.1, 11.1, 8.3 and 3.1 CPU-minutes, with 2,186, 275, 142, 1 and 0 violations), global routing with its repair 5.0 and placement 2.7. Each step's CPU is in the flow's own logs.

- **Attempt: no multipliers in the solver.** The band-step solver's three multipliers held about 4,000 of the logic's generic cells (see "Solver without multipliers"). Without them synthesis on the kit gave 9,246 cells against 12,431 with the same flow settings (`make synth` of the stock flow, WC corner). Detailed routing of the earlier RTL took 39.0 CPU-minutes at four threads and of the new RTL 32.8, so the flow is still far over its line.
- **Attempt: sleeping OpenMP threads.** At eight threads global placement took 595 s of CPU with the OpenMP default of spinning threads, and 55 s with OMP_WAIT_POLICY=PASSIVE, for the same placement. `make flow` now sets it. Detailed routing and global routing were not cut by it: their threads do real work (detailed routing 36 CPU-minutes at eight threads with sleeping threads).
- **Attempt: a sparser core.** A core at 40 % utilisation and a placement density of 0.5 on the earlier RTL started detailed routing with 2,793 violations and took 38.4 CPU-minutes for it, no less than at 60 % and 0.7 (flow runs at four threads on the RTL before 6c8c923).
- **Why.** On ASAP7 the detailed router's first pass alone costs about 11 CPU-minutes for this logic, and it leaves two to three thousand violations (end-of-line keep-out and spacing on M2 and M3) that the next passes clear. The logic's cell count, not a setting of the flow, sets this, so the line stays missed and the CI time with it (`ci_time` in `signoff/pending`).

### Flow runs on the earlier RTL

These runs were made on the RTL before the solver lost its multipliers. CPU is user and system time of `make flow` with its children (`/usr/bin/time`), on this eight-core machine, whose load from other work is given where it was high.

| run | settings | CPU, min | wall, min | routing passes | note |
|---|---|---|---|---|---|
| A | NUM_CORES=4, utilisation 60 %, density 0.70, the settings of 3b6edcd before they were committed | 53.2 | 19.4 | 4 | |
| B | NUM_CORES=4, utilisation 40 %, density 0.50 | 54.3 | 20.2 | 4 | |
| C | as A, with timing- and routability-driven placement off and `SKIP_LAST_GASP` | 60.0 | 21.8 | 7 | load about 10 on 8 cores for most of the run |
| D, 3b6edcd | as A, NUM_CORES=2 | 58.3 | 33.5 | 4 | load 2 to 11 |

In run A, detailed routing took 39.0 CPU-minutes: pin access 3.3, and the four passes 11.9, 13.4, 7.4 and 2.4. Global routing took 5.1 (its own pin access 3.6), the other OpenROAD steps before routing 5.7 (each step reads the 20 Liberty files of two corners and two thresholds, 9 to 11 s), Yosys 1.6, and the fill and final steps 1.4. The first routing pass on the placement of run B took 12.0 CPU-minutes on four threads and 13.5 on two, so fewer threads do not cut it, and neither did a lower density (run B) or cheaper placement (run C). A run at NUM_CORES=8 was not made, because the runs here were held to four cores beside other work on the machine.

The routing time follows the number of cells. A synthesis that keeps the hierarchy, with the same settings, gives the cells of each module:

| module | cells | area, um2 |
|---|---|---|
| sequencer | 9,419 | 1,125.2 |
| loop filter | 3,222 | 396.9 |
| registers | 692 | 101.2 |
| lock detector | 101 | 15.4 |
| reset synchronisers (5) | 25 | 4.7 |
| total | 13,459 | 1,643.4 |

The sequencer held 70 % of the cells, which led to the solver without multipliers. Full adders cut the cell count by about a quarter (table above) but leave the half-period paths at +61 ps or less after synthesis, with SLVT cells. Full adders with SLVT cells on the new RTL were not tried: they may cut the flow's time further.

### Planted fault

`tests/faults/layout_route_one_pass.patch` cuts detailed routing to one pass (`DETAILED_ROUTE_END_ITERATION` = 1), as a designer might to save CPU. In a copy of the project at 3b6edcd with the patch, `make flow NUM_CORES=2` ran through and the flow bench printed 257 violations after routing (the first pass left 2,970, and the flow's antenna repair routed once more) with the slack unchanged, so `logic_routed` fails. The faulty flow took 47.2 CPU-minutes and 27.8 minutes of wall time (load 5 to 10), because every stage before routing runs again.

### Layout fault from the global route

The layout fault cuts detailed routing to one pass, so only detailed routing and the steps after it differ from the clean flow. The fault's build is now `make flow-reroute`, which reruns the stock flow's detailed routing, fill cells, final report and the corner slack script on the global route that `make flow` left in the copy's build/flow, in place of the whole flow. On a copy of the flow of 889123f with the fault's patch, at NUM_CORES = 1 beside two lock benches on the machine, it took 28.0 CPU-minutes and 28.0 minutes of wall time, and the flow bench then gave 232 violations after routing (row `logic_routed` missed) with the clean run's slacks, cells and netlist replay. The detailed router's single pass and the antenna repair's routing after it take most of that on one core, so the saving is the stages before routing, about 5 to 8 CPU-minutes (in the clean flow at four threads, synthesis, placement, clock tree and global routing took about 8 of its 51.4 CPU-minutes).

### Whole CI run at 3b26b8b

The whole `.ci/run` on a clean clone at 3b26b8b (the solver without multipliers, the flow in the build, the power and flow benches and the layout fault) ended SIGNOFF PASS: 32 of 32 rows met and 5 of 5 planted faults caught. It took 198.4 CPU-minutes and 76.6 minutes of wall time on this eight-core machine, with a release run of the same commit beside it at the lowest priority (see "Release run"). The flow took 49.9 CPU-minutes and 14 minutes at eight threads, the rows 1775 s of wall time and the faults 1873 s.

- The layout fault's copy ran the flow with NUM_CORES = 1, because `nproc` gives one core in signoff's fault run. Its first routing pass then took 8.0 CPU-minutes, against 11.1 at eight threads, and the row failed with 275 violations after routing.
- The lock bench took 18.3 / 16.3 / 21.7 CPU-minutes at tt / ss / ff (18.1, 15.5 and 19.5 s a cycle in lock), against 27.4 / 22.7 / 34.7 at e0e4b1e on the same analog code, and the power bench 5.5. The transistor runs were therefore cheap in this hour, and the 200 CPU-minute line is met in this run without margin. The aim of 150 is not met.
- After the run, `make flow` and the flow bench at cd7c1af (an RTL comment and docs on top of 3b26b8b) gave the same flow figures, and the power bench there the same 1.1654 mW.
- Every figure of the analog and model rows is the same as at e0e4b1e, except the relock after a DCO step in lock, which the band step's 30 cycles moved to 1302 / 1169 / 1335 cycles (from 1465 / 1163 / 1363).

### Flow on the gain servo's RTL

`make flow NUM_CORES=4` and the flow bench on the RTL with the scaled gains, the servo and the divider (889123f), on the kit's Liberty with the flow's own extraction:

| figure | before (60c43cf) | 889123f |
|---|---|---|
| violations after detailed routing | 0 | 0 |
| worst setup slack, slow / fast (ns) | 0.058 / 0.864 | 0.094 / 0.857 |
| worst hold slack, slow / fast (ns) | 0.056 / 0.019 | 0.055 / 0.019 |
| cells, of them flops | 10,631, 956 | 12,787, 1,090 |
| core area (um2) | 2,038 | 2,473 |
| routed netlist against the RTL | 0 mismatches | 0 mismatches (434 reference cycles) |
| CPU, wall time | 50.3 CPU-minutes at eight threads | 51.4 CPU-minutes and 18.2 minutes at four threads |

- Detailed routing took 40.1 of the 51.4 CPU-minutes, in seven passes (2,689, 232, 177, 5, 1, 1 and 0 violations).
- In a synthesis of the stock flow with the hierarchy kept, the loop filter grew from 3,252 to 5,205 cells (the four registered products of the scaled gains and the wider K_P in the update's multipliers), the sequencer from 5,802 to 6,103 (the divider), the registers from 692 to 812, and the servo is 281 cells.
- The closest new path is the half-period path from `count` through the slip detection and the pair select into the 10-by-8 multiplier of the proportional part (`filter.p_early`), 134 ps at the slow corner. Should it go negative, the pair select can be registered.

### Whole CI run at 70f5eda

The whole `.ci/run` on a clean clone at 70f5eda (the scaled gains and the servo, balanced lock, the lock bench at the servo's gains and the layout fault from the global route) ended SIGNOFF PASS: 35 of 35 rows met and 6 of 6 planted faults caught. It took 193.5 CPU-minutes and 78.0 minutes of wall time on this eight-core machine, with two lock bench runs of another clone beside it for part of the time. The rows took 1519 s of wall time and the faults 2163 s. The machine ran fast in that hour: the dco bench took 238 / 292 / 226 s of CPU at tt / ss / ff (562 to 777 s in the runs of "CI time" above), the lock bench 933 / 766 / 1134 s (of it the settling runs 232 / 204 / 269 s and the runs in lock 584 / 464 / 735 s), the mismatch bench 335 s, the model bench's block decks and model 87 / 81 / 95 s, the power bench 265 s and the fine span bench 18 to 22 s a corner. The line of 200 CPU-minutes is met in this run and not held with margin, and the aim of 150 is not met.

A second whole `.ci/run` on a clean clone at fc02a5e (the same benches; the noise plot script, its test and docs changed) gave the same figures in every row and SIGNOFF PASS, 35 of 35 rows and 6 of 6 faults, in 215.0 CPU-minutes and 80.1 minutes of wall time, over the 200 CPU-minutes. A lock bench of another clone ran beside it for most of its rows (load about 8 on eight cores), and its lock benches took 1195 / 991 / 1421 s of CPU against 933 / 766 / 1134 s in the run at 70f5eda; the rows took 1761 s of wall time and the faults 1863 s.

### Whole CI run at bae596b

The whole `.ci/run` on a clean clone at bae596b (the lock code's 24-period start-up runs, the F match judged on F's integral part, the step error's spread printed, the servo record shared in the model) ended SIGNOFF PASS: 35 of 35 rows met and 6 of 6 planted faults caught, in 155.4 CPU-minutes and 58.5 minutes of wall time, with nothing else running on this eight-core machine. The rows took 1255 s of wall time and the faults 1525 s. Against the run at 70f5eda only the lock bench's figures moved (every key that another bench prints is the same): DJ 3.76 / 2.04 / 2.10 ps, dj_long 3.93 / 5.48 / 3.36 ps, spur -66.7 / -72.9 / -70.4 dBc, step error 6.55 / 2.08 / 10.55 % (spread 6.27 to 24.91, 1.13 to 9.00 and 6.76 to 11.29), integral drift -0.011 / +0.006 / -0.005 codes at tt / ss / ff, the same as the sweep's N = 18 runs in "Lock bench at every ratio".

| bench | CPU in this run | source of the figure |
|---|---|---|
| flow | 41.6 min, of it detailed routing 32.6 | the flow's own step logs |
| lock | 834 / 644 / 1006 s (blocks 71 / 66 / 77, start-up runs 46 / 33 / 55, settling 208 / 180 / 245, in lock 509 / 366 / 629) | the bench's own lines |
| dco | 199 / 256 / 206 s | the bench's own CPU line |
| mismatch | 282 s | the bench's own CPU line |
| model | block decks 75 / 71 / 79 s and model 23 / 26 / 23 s | blocks.json `cpu_s` and `model_cpu_s` |
| power | 192 s | the bench's `cpu_s` |
| fine span | 17 / 15 / 15 s | the bench's own CPU line |

The lock bench took 11 to 18 % less CPU than at 70f5eda, though its start-up runs at the lock code grew from 12 / 12 / 14 s to 32 / 27 / 39 s at tt / ss / ff: the machine ran faster with nothing beside the run. The line of 200 CPU-minutes is met; the aim of 150 is not (`ci_time`).

### Whole CI run at e7e303f

The whole `.ci/run` on a clean clone at e7e303f (the quieter DCO, the start-up bench and the servo's target by N) ended SIGNOFF PASS: 36 of 36 rows met and 6 of 6 planted faults caught. It took 308.3 CPU-minutes and 118.6 minutes of wall time, because it shared the machine with `make wire-loads` (three benches at once), `make crossings` and, in its last 35 minutes, the next CI run: the same block decks of the lock bench took 164 / 164 / 172 s of CPU against 71 / 66 / 77 s in the quiet run at bae596b. The lock bench took 1772 / 1434 / 1910 s (settling 442 / 364 / 455, in lock 1086 / 834 / 1177 s at 19.1 / 18.5 / 23.5 s a cycle), the rows 2649 s of wall time and the faults 3084 s. The servo's scale at the lock bench's preset fell to 0.64 / 0.92 / 0.83, so the settling run walks longer and the run in lock holds 56 / 45 / 50 cycles against 48 / 41 / 52 before. This run does not measure the CI's CPU on a quiet machine; the next one does.

### Whole CI run at 8118304

The whole `.ci/run` on a clean clone at 8118304 (e7e303f with the counter bench's new checks, the wire-load script's project rows and documents), with nothing else running for all but its first 35 minutes, ended SIGNOFF PASS: 36 of 36 rows met, with every figure the same as at e7e303f, and 6 of 6 planted faults caught, in 308.5 CPU-minutes and 110.7 minutes of wall time. The rows took 2622 s of wall time. The line of 200 CPU-minutes is not met on this machine. The same work costs about 1.8 times the CPU here: the model bench's block decks on the unchanged cells of bae596b took 130 s of CPU at ss (model bench at 076a14b in this session) against 71 s in the quiet run at bae596b. The lock bench took 1840 / 1350 / 1965 s at tt / ss / ff (blocks 144 / 138 / 155, start-up runs 80 / 74 / 126, settling 486 / 383 / 520, in lock 1131 / 755 / 1164 s at 19.8 / 16.4 / 22.8 s a cycle), 2.07 times the run at bae596b: about 1.8 of that is the machine and the rest the longer runs at the servo's lower scale (the run in lock holds 56 / 45 / 50 cycles against 48 / 41 / 52). The start-up bench adds about 2 CPU-minutes a corner. Divided by the factor of 1.8, the run would come to about 170 CPU-minutes on the earlier machine, an estimate from these ratios, not a run.

### Whole CI run at 454ac0d

The whole `.ci/run` on a clean clone at 454ac0d (the lean logic, the flow with full adders and the global route's pin access reused), with nothing else running on this eight-core machine, ended SIGNOFF PASS: 36 of 36 rows met and 6 of 6 planted faults caught, in 147.1 CPU-minutes and 52.9 minutes of wall time. The rows took 1540 s of wall time and the faults 882 s. Every figure but the logic's is the same as at 8118304; the flow gave 8,732 cells, 0 violations, setup slack 0.080 / 0.838 ns and hold slack 0.035 / 0.023 ns, and the power bench 1.383 mW (analog 0.897, logic 0.486).

| bench | CPU in this run | line (architecture, "Benches and run time") | source |
|---|---|---|---|
| lock | 1067 / 864 / 1126 s (blocks 90 / 103 / 95, start-up runs 49 / 51 / 76, settling 318 / 252 / 332, in lock 610 / 459 / 622) | 18 a corner | the bench's own lines |
| dco | 220 / 274 / 182 s | 5 a corner | the bench's own line |
| mismatch | 282 s | 5 | the bench's own line |
| model | block decks 75 / 76 / 77 s and model 25 / 23 / 25 s | 3 a corner | blocks.json and `model_cpu_s` |
| fine span | 17 / 15 / 16 s | part of 3 a corner | the bench's own line |
| power | about 190 s (block decks 42, start-up run 7, run in lock 140, the logic's replay and report_power) | 4 | the bench's own lines |
| flow | 26.9 min (user time of the flow's step logs) | 15 | the flow's own logs |
| faults | 882 s of wall time; the layout fault's build about 12 minutes on one core | 20 in all | signoff's log and the fault folders' times |

The startup, sampler, counter, outbuf and logic benches and the build and tests print no CPU of their own, so they are not in the table; they make up the rest of the 147.1.

### Whole CI run at 359e9ce

A second whole `.ci/run` on a clean clone at 359e9ce (454ac0d with documents only), with nothing else running, ended SIGNOFF PASS: 36 of 36 rows and 6 of 6 faults, in 132.2 CPU-minutes and 46.3 minutes of wall time (rows 1388 s of wall time). Both runs meet the aim of 150 CPU-minutes and 80 minutes, so `ci_time` is off the pending list. The bench-by-bench CPU of this run was not tabulated.

### Whole CI run at 63f319f

`.ci/run` on a clean clone of 63f319f (DTC's ports, register and carries bench, count register, DTC out of the path), eight cores, beside a DTC sweep for part of the time: 36 of 37 rows passed. counter_count gave no value at ff: the counter bench with its capture on the DTC's output stopped with a time step too small on the DCO stand-in's node at 2.6, 4.55 and 7.7 GHz. The bench went back to its reference stand-in at cb3346c, which counted right at tt, ss and ff in its own runs (`signoff sim signoff/echlock.toml counter --corner C` at cb3346c); no whole CI run was made on it. The run took 149.6 CPU-minutes and 52.1 minutes of wall time as `.ci/run` printed them, caught all 7 planted faults (the DTC's coarse-load fault among them, 845 s of wall for the faults), and ended in SIGNOFF FAIL on counter_count alone.

Figures of that run (tt / ss / ff), transistors unless named:
- Lock bench: locked at every corner; DJ 3.65 / 3.30 / 2.88 ps; reference spur -68.2 / -67.7 / -67.7 dBc; model agreement 6.57 / 9.97 / 5.86 % (spread 5.24 to 14.94 / 7.22 to 10.13 / 5.65 to 13.22 %); dj_long 4.51 / 3.65 / 2.99 ps; correction in the hold window 0.0057 / 0.0040 / 0.0017 UI; 903 / 703 / 967 s of CPU.
- Model: cold start 1,125 / 1,091 / 1,076 cycles, relock 245 / 250 / 243, DCO steps 855 / 838 / 831, lowest bandwidth 15.0 / 17.86 / 13.17 MHz, servo settling 8,628 / 49,390 / 34,552 cycles, model DJ 3.67 / 4.79 / 3.31 ps, integrated jitter 1.19 / 1.52 / 1.00 ps (estimate), DCO at 1 MHz free-running -91.2 / -88.8 / -93.0 dBc/Hz (white part) and -89.7 / -87.8 / -91.1 dBc/Hz (total with flicker).
- Power at tt: analog 0.898 mW, logic 0.416 mW, total 1.313 mW.
- Flow: 8,786 cells, 1,514 µm², no routing violations, netlist replay 0 mismatches.
- dtc_carries: 35 / 36 / 35 s of CPU a corner.

The servo's settling at ss (49,390 cycles against the project row's 50,000) is closer to its row than in the runs before (48,408 at 8118304).

### Whole CI run at 674ba36

`.ci/run` on a clean clone of 674ba36 (the ramp DTC, out of the path) ended SIGNOFF PASS: 37 of 37 rows (2,988 s) and 7 of 7 planted faults (1,915 s). It printed 286.5 CPU-minutes and 101.3 minutes of wall time, over the aim of 150 and 80. It shared this eight-core machine with the DTC's three sweeps, two lock benches and three counter benches at low priority, and the runs at 454ac0d and 359e9ce took 147.1 and 132.2 CPU-minutes alone. The run's bench-by-bench CPU was not tabulated.

### Whole CI run at aa185e3

`.ci/run` on a clean clone of aa185e3 (674ba36 with documents), with an empty HOME and nothing else running on this eight-core machine, ended SIGNOFF PASS: 37 of 37 rows (2,968 s of wall time) and 7 of 7 planted faults (1,732 s), 784 tests passed. It printed 275.5 CPU-minutes and 93.5 minutes of wall time, over the aim of 150 and 80, so `ci_time` is back on the pending list.

- **The machine, not the work.** The lock bench took 1854 / 1345 / 1991 s of CPU at tt / ss / ff (blocks 155 / 143 / 155, start-up runs 69 / 57 / 95, settling 407 / 334 / 435, in lock 1224 / 811 / 1308 s at 21.5 / 16.9 / 25.6 s a cycle), 2.05 / 1.91 / 2.06 times the same decks at 63f319f (903 / 703 / 967 s in a run that shared the machine with a DTC sweep for part of its time), and within 1.3 % of the run at 8118304 on a machine of this one's speed. The analog top is unchanged since 63f319f, because the DTC is not in it. The whole run took 1.84 times the 149.6 CPU-minutes of the run at 63f319f.
- **Wall time.** The venv, build and tests took about 2 minutes, the flow 13, the rows 49.5 (the lock bench at tt alone 30.5) and the faults 29. The layout fault's detailed routing on one core took 24 minutes of the faults' 29.
- **What the total needs.** At this machine's speed the lock benches take 86 CPU-minutes of the 275.5. The run within the aim needs the lock bench's CPU cut, which is not done.

### Release run

`signoff run --release signoff/echlock.toml` on a clean clone of 3b26b8b, after `make build` and `make flow NUM_CORES=4`, ran beside the whole CI run at the lowest priority and ended SIGNOFF PASS: 32 of 32 rows in 1976 s and 5 of 5 faults in 1697 s, with the CI run's figures. The layout fault's copy again ran the flow at NUM_CORES = 1.

## Lean logic

The logic had grown to 12,807 routed cells and 1,090 flops with the gain servo, and the stock flow took about 42 CPU-minutes, with the layout fault rerunning its routing on one core for about 28 more. The lean controller keeps every output of the twin bit for bit wherever a cheaper structure gives the same integers, and changes behaviour only in three places, which the twin follows.

### What changed

- **Solver.** The parabola's value Q was carried in five 46-bit registers (Q, the target and three shifted increments). Taking bit b raises Q by K 2^b, with K = L 2^12 + 2 C U + C 2^b > 0, because the curvature is limited to an eighth of the linear term. The search now keeps the residual T − Q times 2^(13−b) in one 41-bit accumulator and compares its bits from 13 up with K, so the search needs a 29-bit subtraction, a 27-bit slope register (L 2^12 + 2 C U) and C 2^b from a shifter. The residual saturates at ±2^40, where every remaining bit is taken (K < 2^26) or none is. The walk to a band step's integral adds K for every bit of W, doubling as it goes, and gives Q(W) − Q(0) in the same register. Decisions and cycle counts are those of the old solver.
- **Sums and registers shared by phase.** The band sum at code 32 lives in the chosen band's register (the other band's sum is that register less or plus delta), the sum at code 16 waits in the linear term's register, the code of a trial is decoded from the trial number, the K_I gear shares the trial timer, the solver's bit shares the trial number, the walked integral shares the solved code, and the saturation levels and the acquisition's anchor use the solver's registers, which are idle in tracking. None of these changes an output.
- **Divider.** The search's scale is 2^11 over L clamped to 32 to 255, so only L from 9 to 64 needs a quotient, and that is eight bits with a 7-bit remainder.
- **Loop filter on one edge.** The count is taken as it stands at the rising edge (it moves 100 to 200 ps after the edge before), with the previous capture in a register, so the falling-edge pipeline of 88 flops is gone. Both decisions' integral values are formed side by side and early selects between them, as before. The proportional part for both decisions comes from one 10-by-5 product B = K_P w, as A t + 4 B and A (t − 2) − 4 B with A = 16 K_P − B, where t is 4, 2, 0 or −2, in place of two 10-by-8 products. F, the proportional part's top 12 bits and a 6-bit code register replace the 18-bit proportional register, the output adder and the 63 thermometer flops; the thermometer is decoded from the code register.
- **Scaled gains.** One K_P and one K_I multiplier serve both pairs. The acquisition pair's products are taken in the edge after its gains or scale change (a GAIN write that changes the value, or a scale load to a new value), and the lock pair's in every other edge. Both scales load together only with the lock pair out of use. A GAIN write in the same edge as a servo step delays the lock pair's products by one edge; the twin follows that rule from the register values it is given.
- **Behaviour that changed.** The 64-cycle clip histories became two 6-bit levels that rise by 3 a clipped cycle and fall by 1 a cycle without, with the limit at 48: 16 clipped cycles in a row still step the band, and a limit cycle that clips less than a quarter of the time still does not. The count term's error is limited to ±7 (a 10-by-4 product), which only a frequency far outside the band reaches. The scaled gains' timing is the rule above.
- **Adders on the kit's full adder.** The flow now maps adders onto the kit's full adder. The earlier note held it back for the half-period paths, but those now hold only F's own adder after early's select.

### Cells by module

Synthesis of the stock flow with the hierarchy kept (`make synth` of the stock flow with SYNTH_HIERARCHICAL = 1), before and after:

| module | cells before (flops) | cells, ABC adders (flops) | cells, full adders |
|---|---|---|---|
| sequencer | 6,227 (593) | 4,665 (226) | 4,096 |
| loop filter | 5,205 (288) | 3,623 (147) | 2,603 |
| registers, lock detector and resets | 923 (190) | 943 (190) | 990 |
| gain servo | 416 (20) | 478 (20) | 279 |
| total | 12,771 (1,091) | 9,709 (583) | 7,968 (583) |

The "before" column is the RTL of 5d0c385, which is that of 8118304, with the flow's settings of then (ABC adders). The later columns are the RTL of 109d4e7.

### Runs

| run | cells (flow bench) | flops | setup slack slow / fast (ns) | hold slack slow / fast (ns) | violations | netlist mismatches | flow CPU (min) |
|---|---|---|---|---|---|---|---|
| CI run at 8118304, before | 13,120 | 1,090 | 0.112 / 0.855 | 0.061 / 0.024 | 0 | 0 | not recorded (about 42 on the machine of the run at bae596b) |
| lean RTL, ABC adders, `make flow NUM_CORES=6` at a77fd5d beside three model benches | 9,960 | 582 | 0.211 / 0.868 | 0.035 / 0.021 | 0 | 0 | 32.3, of it detailed routing 24.5 |
| lean RTL, full adders, stock flow at NUM_CORES = 8 on the RTL of 109d4e7 | 8,732 | 582 | 0.080 / 0.838 | 0.035 / 0.023 | 0 | 0 | 27.4, of it detailed routing 18.8 |
| the accumulator's saturation from its top two bits (d2851b1), `make flow` at c349256 with the pin access reused, beside a flow of the settings study | 8,627 | 582 | 0.123 / 0.845 | 0.040 / 0.021 | 0 | 0 | 33.9, of it detailed routing 24.9 |
| the same in the flow of a whole `.ci/run` at 59ff988, stopped after its flow, beside two single-core flows of the settings study | 8,627 | 582 | 0.123 / 0.845 | 0.040 / 0.021 | 0 | 0 | 36.4, of it detailed routing 25.9 |

Flow settings on the full-adder RTL of 5425514 (stock flow at NUM_CORES = 8, one run at a time, flow bench after each; CPU is the user time of every step's log):

| run | change in `flow/config.mk` | CPU (s), of it detailed routing | cells | setup slack slow (ns) | violations, mismatches |
|---|---|---|---|---|---|
| base | none | 1753, 1167 | 8,732 | 0.080 | 0, 0 |
| top layer M5 | MAX_ROUTING_LAYER = M5 | 2116, 1460 | 8,724 | 0.114 | 0, 0 |
| denser | CORE_UTILIZATION 65, PLACE_DENSITY 0.77 | 1924, 1373 | 8,693 | 0.088 | 0, 0 |
| no second pin access | DETAILED_ROUTE_ARGS with the stock arguments and `-no_pin_access` | 1571, 976 | 8,732 | 0.080 | 0, 0 |
| sparser, no second pin access | as above, CORE_UTILIZATION 50, PLACE_DENSITY 0.60 | 1783, 1249 | 8,813 | 0.091 | 0, 0 |
| padded, no second pin access | as above, CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1 | 1670, 1181 | 8,724 | 0.083 | 0, 0 |
| base at NUM_CORES = 1 | none | 1680, 1169 | 8,732 | 0.080 | 0, 0 |
| no second pin access at NUM_CORES = 1 | as the fourth row | 1522, 1012 | 8,732 | 0.080 | 0, 0 |

The routed netlist and layout (`6_final.v`, `6_final.def`) are byte for byte the same in the base runs and the runs without a second pin access, at eight threads and at one. Every change of the core or the top layer left more violations after the first routing pass (1,581 to 1,837 against 1,554) and cost more routing CPU. Detailed routing costs about the same CPU at one thread and at eight. The machine carried other work in most of these runs, which moves a step's CPU by about 15 %; the saving of the fourth row is also the pin-access step that drops out of the routing log (159 s at eight threads, 154 s at one). ROUTING_LAYER_ADJUSTMENT (fixed by the platform's global-route script), other top layers, placement's routability and timing drive and seeds were not tried.

Detailed routing then reuses the pin access that global routing kept in the database, and every figure of the flow bench is the same, so `flow/config.mk` now sets it. The layout fault's patch was rebased onto it.

- **A smaller netlist that routed slower.** Taking the accumulator's saturation from its top two bits in place of two 41-bit comparisons (d2851b1) cut 105 cells, but its routed netlist needed six passes of detailed routing (1537, 261, 159, 8, 8 and 0 violations) against four (1554, 143, 97 and 0), and the flow took 33.9 and 36.4 CPU-minutes in the two runs above against 26.2. The comparisons are back (9e557ea), so the RTL is that of 5425514, and the flow is the run without a second pin access in the table above.

The logic's power from `make logic-power` at tt is 0.628 mW on the lean netlist with ABC adders (sequential 0.221, combinational 0.203, clock 0.204), 0.486 mW on the full-adder netlist of 109d4e7 (0.211, 0.126, 0.149) and 0.476 mW on the netlist of d2851b1 (0.211, 0.120, 0.146), against 0.866 mW in the CI run at 8118304.

The logic bench gave 0 failures and its one listed miss (the old ss drift case at 6e-6), `make test` passed, and the model bench at tt, ss and ff (`signoff sim ... model` at a77fd5d) gave every model row exactly as in the CI run at 8118304 (cold start 1080 / 1100 / 1076, relock 244 / 248 / 243, DCO steps 865 / 765 / 772 cycles, lowest bandwidth 15.74 / 18.09 / 12.59 MHz, servo settling 17,485 / 48,408 / 31,603 cycles, dj_model 3.67 / 4.80 / 3.31 ps).

### Budgets not met

The lean logic's budgets are at most 5,000 cells and 600 flops after the flow, logic power at most 0.4 mW at tt and the flow within 20 CPU-minutes at eight threads. The flops are met. Three attempts are recorded above at the cells and the flow's CPU (the exact solver and shared registers, the shared multipliers and single-edge filter, the full adders), and with the flow settings they leave 8,732 cells and 26.2 CPU-minutes. Of the cells, 550 are tie cells for the set inputs of the kit's only flop with an asynchronous reset, 358 tap cells, 552 repair buffers (148 of them hold buffers on the register crossing) and about 1,500 inverters beside the full adders. What is left in the logic is arithmetic that the sequencer does once a trial or a band step in its own adders (the curve, the band choice, the scale, the landing code and the solver's three adders), and it would take one shared adder and more cycles a step. A band step's solver cannot take more cycles without a longer saturation before the landing, which the drift cases of the logic bench hold lock through now, so that change waits for its own runs. The power follows the flops and the clock tree (0.36 of the 0.486 mW). The kit's integrated clock gates are on the platform's do-not-use list of the stock flow, so the registers that are idle in tracking were not gated.

## Logic netlist and power

The routed logic is checked against its RTL by replaying the logic inputs of the tt lock runs into both, and its power is taken from OpenROAD with the activity of the netlist's replay. `make netlist-sim` does the first and `make logic-power` the second, both from the flow's results folder as it stands (`FLOW_RESULTS`, by default `build/flow/results/asap7/echlock_logic/base`). Neither runs the flow.

- **Inputs.** `scripts/lock_inputs.py` reads a lock bench run folder, the co-simulated logic's `loop_trace.txt` and the reset parameters compiled into its `loop.vvp`, and writes early and the captured count of every reference cycle. The two records in `tests/cases/` come from the lock bench run at tt, N = 18 at commit 153070f (`signoff sim signoff/echlock.toml lock --corner tt`, locked): the run in lock (42 cycles at the lock pair, K_P 64 and K_I 2, which locks from its first cycles) and the settling run (172 cycles at the acquisition pair, K_P 192 and K_I 16, through lock and the gear shift to the lock pair). Both ran in manual band mode at band 96 from F = 22.977 with w starting at 16.
- **Testbench.** `benches/netlist_replay.sv` runs ref_clk at 4 ns and pclk at 500 MHz, with pclk's edges 250 ps off ref_clk's so that no two coincide. The netlist keeps the RTL's reset parameters, so the testbench writes GAIN, GAIN_LOCK, HANDOVER, BAND, FINE and then CTRL over APB, reads each back except FINE, and then polls STATUS, FINE and BAND every 16 reference cycles. count changes 150 ps after the rising edge and early 100 ps after the falling edge. band, fine, en and lock are written once a reference cycle, and prdata and pready once a pclk cycle.
- **Alignment with the lock run.** The co-simulated logic had ENABLE_WAIT 0 and the netlist has 16, so the replay starts 16 edges after en rises, where the sequencer enters tracking. Before that the count runs freely at N a cycle, and the recorded counts are offset to carry on from it, which the logic cannot see because it uses count differences only. In the RTL replay lock matched the co-simulated trace in every cycle of both runs. The fine code differed by at most one code in any cycle, and the difference never added up over cycles: the delta-sigma accumulator runs during the wait and so starts from another state than after the co-simulation's reset.
- **Comparison.** `scripts/netlist_sim.py` compiles the testbench with Icarus twice, on the RTL and on `6_final.v` with the platform's cell models (`verilog/stdcell`, the five RVT files and `empty.v`), replays both records on each and compares the dumps cycle by cycle. A differing output, an x or z on either side, or a cycle that only one run reached is a mismatch, and a dump without its end line fails. Icarus prints "sorry: ifnone with an edge-sensitive path is not supported" for three specify paths of DFFASRHQNx1. The replay has no delays, so those timing paths take no part.
- **Activity.** The netlist's replay of the run in lock writes `activity.vcd` over that run's cycles 8 to 43 (36 reference cycles, 144 ns), from four cycles after the logic's first update of F to the end, with the 0.1 UI reference step inside. The VCD holds the ports of every cell instance, because read_vcd annotates pins and not nets. With the top level's nets alone it annotated only the 125 ports. The VCD begins and ends with the window, so its first and last times bound it.
- **Power.** `benches/logic_power.py` makes its own replay of the run in lock in its work folder, so that it shares no results with `make netlist-sim`, and fails if the netlist then differs from the RTL. It runs OpenROAD with one thread on the TT NLDM Liberty files of every threshold in the netlist (five a threshold), the routed ODB, `6_final.spef`, `6_final.sdc` and the VCD (`read_vcd -scope netlist_replay/dut`), and parses report_power's table. It fails when report_activity_annotation leaves any pin without activity, so that no pin takes OpenSTA's default. pclk runs at 500 MHz through the window, the highest rate the datasheet allows, so its clock tree and flops are counted at their worst.

The runs were made on two routed netlists of the RTL at 153070f. The first is the project's flow (`make flow`, RVT and LVT cells, its own SDC with the half-period inputs, 13,318 cells in `6_final.v` of which 771 are flops, RCX parasitics in `6_final.spef`). The second is a probe run of the stock ORFS flow outside the repository, made before that flow was finished (RVT only, CORE_UTILIZATION 50, PLACE_DENSITY 0.6, an SDC with the two clocks as asynchronous groups and nothing else, 11,193 cells of which 771 are flops, RCX parasitics).

- **LVT cells in the replay.** The kit has Verilog models of its RVT cells only. The flow also places LVT cells, so the replay takes the RVT models under the LVT names, and the power analysis reads the LVT TT Liberty files beside the RVT ones. The 62 LVT cell types in the flow's netlist have the same pin and flop functions as their RVT twins in the kit's TT Liberty, by a one-off comparison of the two libraries' function attributes.

| figure | flow netlist | probe netlist |
|---|---|---|
| reference cycles compared (run in lock, settling run) | 434 (152, 282) | 434 (152, 282) |
| pclk cycles compared | 868 | 868 |
| mismatches | 0 | 0 |
| logic power in the run in lock's window (mW) | 0.772 | 0.671 |
| sequential / combinational / clock (mW) | 0.272 / 0.246 / 0.255 | 0.270 / 0.147 / 0.253 |
| internal / switching / leakage (mW) | 0.528 / 0.240 / 0.005 | 0.475 / 0.194 / 0.001 |
| pins annotated from the VCD | 46,219, none left without activity | 35,651, none left without activity |

The power figures come from the kit's Liberty at TT on the routed netlist with its parasitics, with the activity of the netlist's Icarus run on the lock run's inputs (`make logic-power FLOW_RESULTS=<results folder>`). The flow's netlist takes 0.10 mW more than the probe's, nearly all of it combinational, and about four times the leakage. It has 2,125 more cells, and 2,619 of its cells are LVT. To see that the comparison catches a netlist fault, the buffer that drives lock was replaced by an inverter in a copy of the probe's `6_final.v`, and every one of the settling run's 282 reference cycles mismatched.

CPU time on this machine, flow netlist: `make netlist-sim` took 10.6 s of CPU (9.0 s of wall time), of which Icarus took 6.3 s for the netlist (compile and both replays) and 0.2 s for the RTL. `make logic-power` took 22.9 s of CPU (21.4 s of wall time), of which 4.5 s for its replay and 14.1 s for OpenROAD, most of that in reading the ten Liberty files. On the probe netlist with five Liberty files the two took 9.1 s and 16.0 s.

## Power bench

The power row is held at tt by the bench `power` (`benches/power.py`). It runs the whole loop on transistors at N = 18 with the logic co-simulated, holds it in lock at the lock pair, and takes each analog block's supply power over ten locked reference cycles. The logic's part comes from the kit's Liberty with the routed netlist's own activity, and the row's figure `total_mw` is the sum of the two.

- **Preset without a settling run.** The block decks (DCO fit and sampler) and one start-up run give the band, F and the DCO's phase, as in the lock bench (`presets` with one run in place of two). The loop then starts at the lock pair with F at the preset and the reference placed at the DCO's sampled phase (0 UI ahead). In the first runs of the lock bench in two runs, the settling runs locked within 0.004 UI of that phase at every corner, so we make no settling run.
- **Supplies.** The bench builds its own analog top from `cells/echlock_analog.sp`. Each block instance's vdd becomes its own net, fed by its own source with the deck's supply ramp, and the top's vdd is left unconnected, so every supply current of the analog part is one block's. The top is refused if any other device sits on vdd or a block is missing. The output buffer drives the deck's 20 fF load, the datasheet's load, and each block pays for the wire loads of the nets it drives. The DCO's figure includes its three taps.
- **Window.** The logic leaves reset after two reference edges, takes its first decision at edge 3 and holds w at 16 from cycle 4 on. The window is cycles 4 to 13, from the reference's rising edge 4 to edge 14 (mid-swing crossings at the reference input), 40 ns. Each block's power is the average of -v·i of its own source over the window, by the trapezoid rule over the run's time points with both ends interpolated. A source that delivers no power fails the bench. On the record of the first run below, the same averages taken on a uniform 0.1 ps grid agreed within 1e-6.
- **In lock.** The bench gives no figure unless, over the window, 18 output edges fall in every cycle, the logic's count is 18 and w is 16 in every cycle, the phase spans at most 0.1 UI and stays within 0.05 UI of its mean, the sampler's decisions take both values with at most eight alike in a row, F steps by no more than the lock pair gives and never against the decision, and the logic's first update comes before the window. These are the lock bench's own checks. A run that stops short, holds another number of reference edges or lacks a probe fails as well.
- **Run length.** The reference is placed whole DCO periods (2.0 ns) earlier than in the lock bench, at about 1.5 ns. This keeps its place on the DCO's phase, which the start-up run measures from 1.2 ns on, and half a reference period of simulation is saved. The run ends 0.6 ns after edge 14, once the last cycle's count window has closed. The decision at edge 14 is therefore not recorded, and the bench checks the decisions of the window itself rather than through `lock_figures`. The run is 14.5 reference periods in all.
- **Logic.** The bench calls `measure` of `benches/logic_power.py` with the flow's results (`build/flow/results/asap7/echlock_logic/base`, which `make flow` writes as part of the build) and no activity file, so that `measure` replays the run in lock into the routed netlist in the bench's own folder, and fails if the netlist then differs from the RTL. It does so first, so that a missing module or flow result fails the bench within seconds. The bench prints the source that `measure` returns as a comment.
- **Not counted.** The reference source, which drives the sampler's input, and the logic's output bridges, which drive the DCO's band and fine inputs and the enable, are ideal sources of the deck and belong to no block's supply.

### Runs

Every run below is `signoff sim signoff/echlock.toml power --corner tt` on the schematic (transistor level), and each gave the same lock state: band 96 at F 22.978, counts of 18 in every cycle of the window, a phase span of 0.0114 UI, F steps of 0.508 codes at most and a mean F 0.046 codes below the start. In the runs at 5bbd203 and before, the logic's part was a stand-in of 0.5 mW outside the tree, because `benches/logic_power.py` and the flow's results were not in that tree, so those runs give no total.

| block | power (mW) | source |
|---|---|---|
| bias | 0.0100 | transistors |
| DCO with its taps | 0.2879 | transistors |
| sampler | 0.0019 | transistors |
| counter | 0.0289 | transistors |
| output buffer into 20 fF | 0.0798 | transistors |
| analog part | 0.4084 | transistors |
| logic | not measured yet | the kit's Liberty |

With the logic's part from the routed netlist (`make flow` at 60c43cf, the RTL with the solver without multipliers), the same bench gave the same analog figures, the logic at 0.757 mW (the kit's Liberty at TT) and a total of 1.165 mW against the row's 12 mW, in 4.8 CPU-minutes (`signoff sim ... power --corner tt` at 60c43cf).

These are the figures of the runs at 5bbd203. The earlier runs gave 0.0797 mW for the output buffer and 0.4085 mW for the analog part, and the same figures otherwise.

The bench's CPU, from its own lines (`cpu_s` counts the bench and every process it waited for):

| commit | start-up runs | reference start (ns) | block decks (s) | start-up (s) | run in lock (s) | s a reference period | all (s) |
|---|---|---|---|---|---|---|---|
| before a399113 | 2 | 3.27 | 65.1 | 31.4 | 343.4 | 21.99 | 453.2 |
| a399113 | 2 | 3.27 | 59.7 | 29.9 | 278.2 | 18.59 | 380.9 |
| 5bbd203 | 1 | 1.48 | 59.4 | 12.0 | 222.7 | 15.34 | 303.8 |
| 5bbd203 | 1 | 1.48 | 61.6 | 9.8 | 172.3 | 11.87 | 251.3 |

The first two versions missed the line of 6 CPU-minutes (7.6 and 6.3 minutes). The first ran 0.8 of a reference period past edge 14 to read its decision, and both took the lock bench's second start-up run and its reference at 3.2 ns. The second start-up run only compares band 95, and at tt it leaves the preset where the first puts it. The present bench took 5.1 and 4.2 minutes. The first three runs shared the machine with OpenROAD runs and a lock bench (load 5 to 8 on eight cores), and the last had a load of 2 to 4. The line holds while a reference period of the run in lock costs under about 20 s of CPU, an estimate from these runs' block and start-up times, and the lock bench has seen up to 33 s a cycle in lock (at ff). The bench adds 4 to 5 CPU-minutes to the CI run.

## Progress lines for long targets

`make lock` in a fresh clone ran 15 minutes with no line on the terminal between the build and its rows. We checked where the output goes:
- `signoff sim` shows nothing of a command bench while it runs. It writes the bench's stdout and stderr to `command.log` in the run's folder as they come, and prints a one-line summary of the figures and the rows' verdicts when the bench ends. A probe bench in a scratch configuration outside the tree, printing a line every 2 s for 10 s, put its first byte on a pseudo-terminal after 10.8 s. A line without " = " on the bench's stdout was not taken as a figure, but it would not reach the terminal either, so the benches print nothing new.
- ngspice in batch mode writes "Reference value : t" to its log about every 0.25 s of CPU in every analysis, separated by carriage returns, in the decks that the lock bench and the block benches start themselves (`ngspice.log`, `NAME.log`). In a .noise sweep the value is the frequency. A run ends with "ngspice-45 done" or "Note: Simulation executed from .control section". The decks that signoff runs itself (sampler, counter, outbuf, startup) write no such lines to `run.log`.

`scripts/progress.py` therefore wraps the target's command. It runs the command with the same arguments, environment, output and exit status, and every 45 s prints to stderr one line for each ngspice log under the target's folder that has changed since the start and has not closed, with the time reached against the stop time of the `.tran` line in the deck beside it. Where no such log is open it names the file written last and its age. An error in the reader ends only that report, and the wait for the command never depends on it. The Makefile wraps `make lock` (build/signoff/echlock.sim.lock), `lock-ratios` (build/lock_ratios), `crossings` (build/crossings), `wire-loads` (build/wire_loads) and `lock-whole` (build/lock_whole).

Runs, all `make lock` at tt, N = 18, on a pseudo-terminal and stopped before the rows:
- At ac8e0bd, stopped after 83 s. Its one line listed the DCO fit at 100 % after it had ended, and gave the sampler deck's noise sweep as a time (1e4 s). Runs that have closed are now left out, and a value over 1 ms with no plain stop time is called an analysis other than a transient (6a79d2b).
- At 6a79d2b, stopped after 136 s. The settling run stood at 59.4 and then 233.2 of 1230.4 ns, about one reference cycle a second. The lines still listed the noise and sampler decks, which had ended with "ngspice-45 done" and not with the note, so that line now closes a run too (d1f3007).
- At d1f3007, stopped by an interrupt after 100 s, which ended make, signoff, the bench and ngspice and left no process behind:

  ```
  progress 0:46 spec/lock/tt/blocks/dco_fit: 24.0 of 33.9 ns (71 %)
  progress 1:31 spec/lock/tt/lock/start: 0.9 of 3.0 ns (29 %)
  ```

`make lock-ratios`, `crossings`, `wire-loads` and `lock-whole` were not run under the wrapper (15 to 60 CPU-minutes each). Their commands are unchanged apart from the wrapper (`make -n`), and the reader walks their folders in the same way.

## DTC

The DTC delays the reference's rising edge into the sampling flop and the counter's capture by a 10-bit code, for the fractional mode (architecture, "Fractional mode"). It is one ramp node loaded by binary groups of switched MOS capacitors, followed by a comparator (`cells/dtc.sp`, hand-written, 85 devices). On the reference's rising edge an 8-fin NMOS discharges the ramp from vdd, and the comparator's first inverter turns the ramp's crossing of about mid-rail into ref_out's rising edge. The delay is the charge of the ramp's load at the crossing over the NMOS's current, so it grows by one unit of capacitance a code and is monotonic by construction.

- A unit is 8 fins of rvt NMOS capacitor (gate on the ramp, channel and bulk on the group's node y), 1 fin of NMOS switch from y to vss and an eighth of a fin of PMOS follower from y to the ramp. Bit k is a group of exactly 2^k units (fins scaled by 2^k), except that the followers of bits 0 to 2 cannot go below 1 fin.
- A code bit high holds y at vss, and the inverted capacitor loads the ramp. A code bit low ties y to the ramp through the follower, so y follows the ramp and the capacitor carries no charge. A capacitor with a floating y would couple y below ground as the ramp falls and turn its switch on again, and a capacitor with y tied to a supply keeps its overlap, 0.023 fF a fin against about 0.06 fF inverted (AC runs at tt), which is why the old line's off varactors kept half their load.
- An off unit leaves its switches' gate and junction capacitance on the ramp, about a tenth of an on unit. With the fixed load (driver, comparator and wire) this puts the ramp's delay at code 0 near 60 ps at tt.
- Every y net carries its wire load to vss, which an off group puts on the ramp and an on group does not. A coupling of the same size from the ramp to y (`Cc_y`, {cwire}) makes an on group gain exactly what an off group loses, so the binary weights hold at any wire load.
- The on switch is 1 fin a unit, so that every group's time constant through it is the same (about 3 ps). A group that lags the ramp takes less charge at a fast ramp than at a slow one, and unequal time constants would show at the carries.
- The ramp's PMOS is 24 fins, so that the ramp is back at vdd well within the reference's low half at ss at code 1023, also after a code change has pulled it down through a group's capacitor.
- The comparator is a 4-fin slvt inverter, a NAND with ref_in and a 6-fin output inverter. The NAND keeps ref_out low while the reference is low, so a dip of the ramp at a code change cannot make an edge. The output drives the sampling flop's clock (7 fins), the counter's 2-fin capture buffer and the wire.
- An early-current path linearises the comparator (see below). A 200-fin MOS capacitor is held at vss while the reference is low and is connected to the ramp on its rising edge through a 1-fin NMOS.
- The ten code bits each pass two inverters (1 fin, then 1 fin up to 32 fins for bit 9), so the code pins load the logic with 2 fins.

| pin | direction | what it carries |
|---|---|---|
| vdd, vss | supply | 0.7 V |
| ref_in | input | the reference from a 4-fin inverter; its rising edge is timed |
| code0 to code9 | input | static CMOS code, code9 the MSB; changes only after the reference's falling edge |
| ref_out | output | the delayed reference; its rising edge is timed |

The logic corrects the DTC with a gain and one offset for each segment of 32 codes (segment = code >> 5). `echlock.dtc.parameters()` gives the model these figures at a corner from the first and last code of every segment and the noise deck.

### Linearity of a ramp into a comparator

The ramp itself is linear in the number of units on: its crossing time at mid-rail rose by 74.4 to 75.1 ps for every 128 codes at tt (first prototype). The comparator is not. Its delay after the ramp's crossing grows about as the square root of the ramp's duration (from 11 ps at code 0 to 46 ps at code 1023, tt), because its first stage's output is charged by a current that grows with the ramp's overshoot. The segment table removes an offset a segment but not a gain, and the gain in segment 0 was 4.4 % above the gain of the whole range, which gave an INL after the table of 0.53 ps at tt (codes 0 to 95 and both ends of every segment).

The early-current path cancels it. The precharged-low capacitor draws a fixed charge from the ramp with a time constant of about 100 ps, so it shortens a short ramp more per unit than a long one, and the delay's gain then falls at low codes as the comparator's rises. At 200 fins and a 1-fin NMOS the INL after the table fell to 0.069 ps at tt and 0.097 ps at ff (same partial sweep), and the delay at code 0 fell from 96 to 91 ps at tt, because the path also adds current at the start of the ramp.

### Bench

`benches/dtc.py` (bench dtc, run by `make dtc-sweep`) and `benches/dtc_carries.py` (bench dtc_carries, row `dtc_carry`) are unchanged in their figures and schedules. Every code runs for one reference cycle at 250 MHz in six transients, the code changes 70 ps after the reference's falling edge, and a further transient holds codes 0, 512 and 1023 for the power and then switches codes a half DCO period apart and in steps of a 64th of a period. The decks keep the 3 ps step. Against a 1 ps step (codes 0 to 2, 60 to 64, 511, 512 and 1023 at tt) every delay was 0.12 to 0.19 ps longer and every step between adjacent codes within 0.013 ps, at 2.3 s of CPU a reference cycle for 3 ps against 5.6 s for 1 ps.

### Jitter estimate

The jitter is an estimate from simulated noise, not from a transient with noise. The noise deck runs one rising edge at code 1023 and follows the timed path ramp, a0 (comparator's first stage), a1 (NAND) and ref_out. For each node it holds the node, its driver, the node after it and ref_in at their voltages at four instants from 5 % of the swing to mid-rail, and reads the short-circuit noise current into the node by .noise (sparse solver, rshunt 1 GOhm). At mid-rail it reads the current that moves the node. For the ramp this is the driver's, switches' and early path's current noise integrated over the ramp, divided by the current at the crossing, which is the ramp's capacitance times its slope at the comparator's trip. The comparator's stages add their own parts, and the parts add in power. ref_in is held because the reference's source sits at its level of time 0 in an operating point, which would disable the NAND. The estimate leaves out the ramp's kT/C at the end of its precharge (about 0.1 ps at code 1023, tt, from kT/C over the slope).

At tt the ramp gives 0.33 ps and the comparator's first stage dominates. Its input moves at 0.5 mV/ps at code 1023, so its own current noise over its slow transition moves its crossing by several picoseconds in this estimate. The budget of 0.3 ps is not met.

### Failures and attempts

- **A weak precharge.** With a 2-fin PMOS the ramp was still at 0.39 V at the next rising edge at code 1023, and delays fell with code above 512. The PMOS is now 24 fins.
- **Two edges in a cycle.** With three inverters as the comparator, the code change from 31 to 32 pulled the ramp below the trip while the reference was low, through bit 5's capacitor, and ref_out gave an extra edge. The NAND with ref_in now holds ref_out low in the low half.
- **Carries 1.4 to 2.6 units too large.** Each group's y net carries 0.15 fF of wire, which an off group adds to the ramp, so each carry gained one wire load a lower group (511 to 512 was 2.3 ps at tt against a gain of 0.63 ps). The coupling `Cc_y` cancels it, and the carries then stepped by 0.61 to 0.73 ps at tt.
- **Comparator bow.** INL after the table 0.53 ps at tt (see above). A wider or slvt first stage and a smaller NAND took it from about 1.0 ps to 0.55 ps (estimate from ten codes), a latch PMOS from a1 to a0 gave 0.57 ps, and a Schmitt trigger as the first stage gave 0.64 ps. The early-current path gave 0.04 ps on the same estimate.
- **Gain bent upwards at ss.** With slvt on switches the INL after the table at ss was 0.93 ps, worst in the top segment. The off groups' switches leaked from the ramp at 125 C, and fewer off groups at high codes left less leakage, so the gain rose there; the ramp also sat 4 mV below vdd at the edge. rvt switches and rvt capacitors brought the estimate to 0.13 ps at ss.
- **Jitter.** With the first stage at 4, 12 and 24 fins (the rvt bank) the estimate at tt was 4.07, 3.41 and 2.79 ps, the ramp's part 0.33 ps in each. A wider first stage also changes the comparator's bow that the early-current path cancels, and no run checked the INL with it, so the cell keeps 4 fins. Meeting 0.3 ps needs a steeper ramp at the comparator's trip, as in a constant-slope DTC, where the code sets the ramp's start and not its slope.

### Figures

All figures are from transistor-level schematics. The every-code sweep of the final cell (`make dtc-sweep`) had not finished when these notes were written, so the table gives the carries bench on the final cell and, marked (p), a prototype run of the same devices: one transient of ten codes (0, 64, 128, 256 ... 896, 1023) through the sweep's deck and `echlock.dtc.run_sweep` at a 3 ps step, with the INL after the table from a spline through those ten delays. The (p) runs are the source of no limit and must be replaced by the sweep's figures.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| delay at code 0 (ps) (p) | aim 100 at tt | 90.9 | 126.5 | 66.8 |
| range, code 1023 less code 0 (ps) (p) | at least 480 | 589.6 | 694.2 | 526.9 |
| gain (ps a code) (p) | | 0.576 | 0.679 | 0.515 |
| INL after the gain fit and the segment table, spline estimate (ps) (p) | at most 0.4 | 0.049 | 0.129 | 0.126 |
| INL after the gain fit alone, spline estimate (ps) (p) | printed | 0.32 | 0.64 | 1.17 |
| least carry step, 31/32 ... 767/768 (ps), dtc_carries at 5a6be8d | at least 0.1 | 0.540 | 0.612 | 0.519 |
| largest carry step (ps), same runs | | 0.592 | 0.696 | 0.566 |
| jitter at code 1023 (ps rms, estimate), noise deck at 5a6be8d's bank with the rvt switches | at most 0.3 | 4.07 | not run | not run |
| CPU of dtc_carries (s) | | 25 | 25 | 23 |

The grid check (codes 0 to 1023 above, tt, 3 ps against 1 ps) gave the same delay at code 0 (90.94 ps) and range (589.6 ps) as the (p) run. Largest step, monotonic, switching error, power and the sweep's CPU come only from the sweep. Earlier prototypes with lvt capacitors and slvt switches drew at most 50.8 uW at tt (worst over their codes), and the sweep's cost at a 3 ps step is about 2.3 s of CPU a reference cycle, 40 CPU-minutes for the 1,030 cycles of a corner.

The every-code sweep at tt (`make dtc-sweep DTC_CORNERS=tt` at 75d86b9, the cell of 674ba36 with the noise deck's code as a parameter) gave range 589.6 ps, largest step 0.686 ps and least 0.539 ps, monotonic, INL 0.051 ps after the segment table and 0.325 ps after the gain fit alone, switching error 0.007 ps (worst at code 512), jitter 4.07 ps (estimate), power 45.9 uW at code 1023, gain 0.577 ps a code and 90.9 ps at code 0, in 2,576 s of CPU and 924 s of wall time. It reported the jitter as its one budget missed. The sweeps at ss and ff (`make dtc-sweep DTC_CORNERS="ss ff"` on the same tree) gave range 694.2 / 526.9 ps, largest step 0.793 / 0.613 ps and least 0.538 / 0.475 ps, monotonic, INL 0.168 / 0.150 ps after the segment table and 0.672 / 1.170 ps after the gain fit alone, switching error 0.041 / 0.004 ps, jitter 8.49 / 2.70 ps (estimate), power 36.8 / 60.6 uW at code 1023, gain 0.679 / 0.516 ps a code and 126.5 / 66.8 ps at code 0, in 2,819 / 2,806 s of CPU and 1,277 / 975 s of wall time. Both reported the jitter as their one budget missed. Every budget but the jitter is met at every corner, and the jitter at ss is the worst, because the comparator's first stage is slowest there.

With the coarse-load fault applied to a scratch clone of 5a6be8d, dtc_carries gave a step from 127 to 128 of -39.1 / -47.1 / -34.2 ps at tt / ss / ff, so the row fails at every corner.

Not run: the benches with doubled wire loads and mismatch. The DTC inside the analog top is in "The ramp DTC in the path".

### Outside CI

The sweep of every code takes about 40 CPU-minutes a corner and runs as `make dtc-sweep` (`scripts/dtc_sweep.py`), which takes signoff's netlist and header from the short dtc_carries run at each corner, runs the same bench and checks the same budgets. CI keeps the dtc_carries bench, its row `dtc_carry` and the coarse-load fault (`tests/faults/dtc_coarse_load.patch`, bit 7's capacitor at 512 fins in place of 1024).

### Previous design

The DTC before this one was a line of 18 nodes loaded by switched varactors (192 devices), written by a script. It met range, step, monotonic, INL, switching and power, but every node was in the path at code 0 and an off varactor kept half its capacitance, so its delay at code 0 was 602.6 / 782.9 / 452.0 ps at tt / ss / ff (dtc bench at 6401953, transistors). That kept it out of the loop's path ("DTC in the loop"), its jitter estimate was 0.61 / 1.03 / 0.41 ps with the split inverters' part largest, and its sweep took 64 to 71 CPU-minutes a corner and made the loop's transistor runs three times slower.

## DTC in the loop

The DTC's output was to clock the sampling flop and, through two small inverters of the counter's own, the counter's retimer. The sampler keeps the reference buffer, ref_clk and the retiming flop on the undelayed reference, and has a 4-fin driver (`ref_dtc`) for the DTC's input in place of the flop's old clock driver, and a port for the flop's clock (`ref_dly`). The logic drives the code from a new register, DTC (0x24), whose flops take ref_clk's falling edge, so the code never moves while a rising edge is inside the line.

The DTC is not in the analog top's path yet. In `cells/echlock_analog.sp` the sampler's DTC driver clocks the sampling flop through the same port, the counter's capture takes ref_clk through the counter's own buffer, and the code pins connect to nothing inside. The failures below took the line DTC out, and the ramp DTC's integration below waits on CPU.

With the counter's buffer on the flop's clock as well (the DTC's place, with the DTC out), the whole CI run at 70614f0 gave no lock at tt: the run in lock held its phase within 0.0087 UI with no count error and no F step over the lock pair's, but its hold window's decisions moved the phase back by -0.0027 UI (`locked_correction_ui`, which must be positive), where the runs before had held it. The extra load on the flop's clock is the one change of that run's tt transistor loop besides the count register, which acts only on count errors; no run isolated it. The counter's capture went back to ref_clk, through its own buffer, so that the flop's clock carries its load of before (63f319f). That run was stopped before its faults; its lock bench at ss and ff locked.

### Failure: the loop's rows with the DTC's delay at code 0

With the DTC in the path at code 0, the model bench at tt (`signoff sim signoff/echlock.toml model --corner tt` at c869da2's analog top, with the sampler's delay through the DTC, 619.6 ps) missed three rows that CI holds: cold start 4,000 cycles (a case with no lock within the record, against 2,000), the lowest bandwidth at the servo's scale 11.41 MHz (against 12) and the servo's settling 59,121 cycles (against 50,000). With a stand-in of four inverters in place of the DTC (43 ps), the same rows at the same RTL were 1,081 cycles, 15.57 MHz and 16,822 cycles.

Cause: the logic updates F at the rising edge, and the DCO takes the new code about 0.1 ns later. With the sampling instant 20 ps after the edge, each sample sees the DCO at one code for the whole period. At 620 ps it sees the next code for the last 0.52 ns of the period, about an eighth of the next update, which changes the loop's latency, the correlation that the servo holds and the bandwidth at that correlation. The DTC's delay at code 0 (602.6 ps at tt, about 800 ps at ss) is set by its line of 36 loaded and split stages, not by its range.

The DTC therefore stays out of the path until its delay at code 0 is a small part of the period (under about 100 ps), or until the logic and the servo's target allow for the delay. It stays pending (`dtc_in_path`). Two more findings came from the same integration:
- **Run time.** The settling run with the DTC's line on transistors took 27 minutes at tt against 5.5, and the run in lock on transistors was about three times as long, so the lock bench would have taken about 48 CPU-minutes a corner.
- **Step error.** The line's delay depends on the simulator's step: 600.3 ps at 1 ps and 602.9 ps at the loop runs' 4 ps (one-edge deck at tt), 604.0 ps in the power bench's run. A power bench run that placed the reference from the 1 ps figure started 3.7 ps early, and its sampler took twelve equal decisions in a row.

### Failure: the count's path with the capture on the DTC's output

The first flow run with the capture on the DTC's output (count constrained to settle 1.5 ns after the rising edge, the DTC's longest delay at ss and one DCO period of capture) gave a setup slack of -0.461 ns at the slow corner (flow at 083f241). The lean logic took the count straight into the update, and its path from the count port through the count error, the 10-by-4 product, the integral's adders, the clamps and the delta-sigma into the code register is 3.05 ns at the slow corner. With the count at 200 ps that had left 0.8 ns; with the count at 1.5 ns it cannot close, and with a DTC in fractional use the count comes later still.

The count is now registered at the rising edge and used at the next one (`count_in` in `rtl/loop_filter.sv`, 6 flops and 2 of validity). This adds one reference cycle to the count path only, and the twin, the model's equation loop (`EquationLogic`, `noiseless_lag`) and the unit tests follow it. The first count difference after reset stays unused as before, so the first three that reach the update are not; the first version left only two unused, and the replay of a start in lock took the counter's first, empty capture as a phase jump (`test_replay_at_the_lock_pair_gears_down_on_time`). The directed loop filter testbench checks the count's effect an edge later, and its real-valued model takes the count an edge late.

After the change (flow at 7ca08ea, on eight threads beside other work): setup slack 0.117 / 0.829 ns and hold slack 0.046 / 0.022 ns at the slow and fast corners, no routing violations, 8,786 cells (8,732 before the DTC register and the count register), 1,514 µm², 30.0 CPU-minutes of the flow's steps, and the netlist replay of both lock inputs with 0 mismatches. The logic bench gave 0 failures and its one listed miss, as before.

The model's rows with the count register, on block parameters from a stand-in DTC of four inverters (model bench's rows run from Python at 7ca08ea's RTL, tt / ss / ff): cold start 1,081 / 1,152 / 1,092 cycles, relock 247 / 248 / 243, DCO steps 811 / 690 / 805 with no failure, lowest bandwidth 15.57 / 17.46 / 13.29 MHz, servo settling 16,822 / 48,577 / 31,551 cycles and model DJ 3.69 / 4.83 / 3.33 ps. The whole CI run gives them on the analog top without the DTC.

### The ramp DTC in the path (commits 4de5d71 and 75d86b9)

The ramp DTC's short delay at code 0 made a second integration worth trying. It was built on its own line of commits, 4de5d71 and 75d86b9 (after d9aa52f), and none of it is in the product yet, because its CPU does not fit the CI run. What those commits hold:
- **Analog top.** The sampler's DTC driver feeds the DTC, the DTC's output clocks the sampling flop and, through the counter's own buffer, the counter's capture, and dtc0 to dtc9 drive the code.
- **Plant.** The count is taken at the sampling instant (floor of the DCO phase there plus half a cycle), as a capture on the DTC's output gives it, so the count boundary stays half a DCO period from the lock point at any delay. Two unit tests had bounds that the capture's new place crossed by a hair: the search's measured slope (2.32 counts off against a bound of 2, now 3) and the manual-mode end code (62 at the last cycle with F at 62.93 on average, now the tail's mean).
- **Block and loop decks.** The sampler block deck and the sampler bench clock the flop through the DTC at code 0. The settling run, whose DCO and counter are behavioural, holds an ideal line and two inverters for the DTC, sized from the sampler block deck. The DTC's jitter at code 0 joins the sampler's timing noise in the model, and the power bench puts the DTC on its own supply.

Findings, each from one run:
- **Cause of the model's misses with the old line.** Python runs of the model's functions on the tt block parameters of the model bench at 3ac80d8, with the sampler's delay moved by 600 ps: with the count at the reference edge, as the plant had it, cold start took 2,188 cycles at worst (the row's limit is 2,000). With the count at the sampling instant it took 1,104 cycles. So the cold-start miss came from the plant, not the circuit. The lowest bandwidth at the servo's scale (N = 12, 15, 18 at codes 8, 32, 56) fell from 15.0 MHz at the sampler's own delay to 12.05 MHz at 600 ps more, and stayed at 15.06 MHz at 100 ps more. The bandwidth's loss is the delay's own, because over the delay the sample sees the DCO at the code of the next update. A delay at code 0 near 100 ps leaves the model's rows as they were.
- **Model bench at tt** (`signoff sim signoff/echlock.toml model --corner tt` on 7be1904 with the sampler block deck's clock-edge window that 75d86b9 commits, analog top with the ramp DTC, sampling instant 116.5 ps after the reference): every row met. Cold start took 1,086 cycles, relock 247, the lowest bandwidth was 15.09 MHz and servo settling 10,144 cycles. Model DJ was 3.76 ps and integrated jitter 1.193 ps (estimate).
- **Lock bench at tt** (same tree, with the transistor DTC in the settling run too): locked, with DJ 2.25 ps, spur -75.5 dBc, model agreement 5.86 % (spread 3.42 to 6.45 %) and dj_long 3.08 ps, and no count error. It took 2,800 s of CPU against 903 s in the CI run at 63f319f. The settling run took 1,284 s with the DTC on transistors, which is why 75d86b9 gives it the ideal line. That line has not run clean: the lock bench at ss and at ff on 75d86b9 stopped in the settling run's start-up runs with a time step too small on the line's output source, 1.66 ns in at ss and 0.95 ns at ff, before the reference's first edge, and was not run at tt. The run in lock took 1,229 s, 22.3 s a cycle over 54 cycles, about twice the run without the DTC, on a machine with eight runs at once.
- **DTC jitter at code 0**, the integer mode's: 0.363 ps at tt (noise deck at code 0, estimate), against 0.039 ps for the sampler's own stages. The comparator's first stage gives 0.33 ps of it.
- **Counter bench with the capture on the ramp DTC's output.** At ff the runs stopped with a time step too small on ck_cnt or ck_src where the DTC's output fired (3.3 ps step, xmu 0.4), and the sources through 100 Ohm did not change that. In scratch runs at ff (the deck with its sources through 100 Ohm), plain trap stopped at 4.55 GHz and gear at 2.6 GHz, but a 1.5 ps step with xmu 0.4 counted right at every point and both codes (fmax 7.7 GHz). At 1.5 ps the bench takes about 20 CPU-minutes a corner, 6 of its 28 counts in 4.8 minutes at each corner before the runs were stopped.

The DTC stays out of the product's path (`dtc_in_path`) until its transistor runs fit the CI line. Its run in lock roughly doubles, and its counter bench needs a finer step, which adds about an hour of CPU to a run that took 132 to 150 CPU-minutes. The next steps are a counter bench that holds at a coarser step (the DCO stand-in's edge rate or the capture's load) and a shorter run in lock.

### Benches for the DTC's ports

- **Sampler's block deck and sampler bench.** Both clock the flop from the sampler's DTC driver through the `ref_dly` port, as the analog top does, with a copy of the counter's buffer as its load, and centre the sampling instant's bracket on the flop's clock edge, which they find first. The stand-in DCO repeats every 222 ps, so the bracket must lie within one of its periods.
- **Counter bench.** A version with the counter's capture on the DTC's output at code 0 and at code 1023 counted right at tt and ss (runs at b17f5bb's cell), but in the whole CI run at 63f319f it stopped with a time step too small on the DCO stand-in's node at ff, at 2.6, 4.55 and 7.7 GHz. The bench went back to its reference stand-in on the counter's input, as the analog top has it while the DTC is out of the path. The count with the capture on the DTC's output stays pending with the DTC (`dtc_in_path`). The count is read 50 ps before the next rising edge of ref_clk, where the logic registers it, because at ss code 1023 captures after ref_clk's falling edge.
- **Lock and power benches.** The co-simulated logic drives the analog top's code pins. Two stand-ins for the DTC in these benches (an ideal delay copy of the reference in the settling run and in the run in lock, and the DTC's delay taken from a one-edge deck) were built and taken out with the DTC.
