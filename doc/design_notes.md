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

The closed loop costs about 16 s of CPU a reference cycle at tt. The lock bench's 110 cycles therefore take about 30 minutes a corner, and its start-up runs (band search and preset) about 8 minutes more. That is at the 30 minutes past which the specification lets the lock be split into a behavioural settling run and a short transistor run. We keep the whole transistor run, because it is the stronger evidence and fits the bench's hour, and the three corners run side by side in `signoff run`.

A maximum step of 8 ps was tried to halve the cost. The counter's dynamic nodes then gave a singular matrix 33 ps into the run, and ngspice still printed its closing lines. The lock bench now checks that each run reached its stop time, and the step stays at 4 ps.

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

  The rows lock, dj_limit_cycle and ref_spur therefore stay pending at ff. A 2 ps step would also need the 110-cycle run to take about an hour.

## Counter

- **Miscount at ss and 6.1 GHz** (30 to 15, then 16 to 49). The toggle select was a pass gate, which shared charge with the flop output while that output floats in the clock-low phase. The select logic moved into the flop's first stage as gates, and the ss run at 6.1 GHz then counted 78 edges with no error.
- **Timestep too small** in the counter bench at 2.6 GHz with a 7.7 ps step. A fixed 3.3 ps step, and `xmu=0.4` at ff, cleared it.

## DCO

- **Ideal capacitors in the banks spread too far over the corners.** With switched ideal capacitors dominating the node load, a test ring ran at 2.50 GHz at tt, 1.38 GHz at ss and 4.72 GHz at ff, a 3.4 times spread that would need a tt period span of 470 to 620 ps. The band bank now uses PMOS MOS capacitors behind slvt NMOS switches, whose capacitance tracks the ring's own gate load over the corners.
- **One varactor a fine bit cost 189 devices.** The fine bank is now a resistor DAC. Each thermometer bit drives an inverter and a 126 kOhm resistor into one node, a 5 kOhm pull-up keeps that node between 0.2 and 0.7 V, and three varactors turn it into capacitance. That is 129 devices for the 63 bits.
- **Banks on one or two nodes stopped the ring swinging.** With most of the load on one node, that node swung only 0.27 to 0.33 V and the header's output sagged to 0.47 V. With the load on two nodes, the third swung 0.19 to 0.40 V at ss. Every bit now switches equal loads on all three nodes, with a larger header and a 100 fF decoupling capacitor under it.
- **Band carries went the wrong way.** Band 63 to 64 fell by 10.8 MHz at tt, and bands 31, 63 and 95 stepped down at ss, because each bit carries a fixed overhead of about 0.23 of a unit (switch and wire capacitance). Removing 2.4 capacitor fins from each bit made the bands monotonic at tt, ss and ff.
- **Band order breaks with doubled wire loads.** With `--at cwire=0.3e-15` at tt (a dco bench run before the band keepers were added), band 63 to 64 steps down by 17.3 MHz, 95 by 7.1 MHz and 31 by 3.8 MHz, because the wire capacitance on each switch's inner node is about half a unit. The range and overlap rows still hold there. Not fixed yet; putting bits 0 to 2 on one node each with a larger unit is the next attempt.
- **A 1.8 ns point held only two edges** at the slowest bands. Points are now 2.4 ns long, with the first 0.25 ns skipped.
- **Start-up.** The ring took about 2 ns to leave its balanced operating point at ss, and with en low at t = 0 the operating point failed at ff. The dco bench holds en high and starts from `.ic` with n1 low.
- **Fine step over its budget.** The fine step at 4.5 GHz is 1.62 to 2.09 MHz over the corners against the plan's 0.5 to 1.5 MHz. Covering 2.6 to 5.1 GHz at every corner with seven band bits needs a tt period span of about 375 ps with MOS capacitors, while a 1.5 MHz step at ss allows about 305 ps. No row of the specification binds the fine step; it raises the limit cycle, and the lock runs show it against the deterministic-jitter row. The plan's fallback is an 8-bit band bank.
- **Bench time.** The dco bench takes 11 to 14 minutes of CPU a corner (256 points of 2.4 ns at a 4 ps step), over the plan's 5 minutes.
