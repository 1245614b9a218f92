# echlock datasheet

echlock is a clock generator IP for the PHY of a wide stacked-memory interface. It multiplies a 250 MHz reference by an integer ratio N of 12 to 18 and drives 3.0 to 4.5 GHz into a 20 fF load. It is built on ASAP7 at 0.7 V ±5 % and -40 to 125 °C, as a pre-layout design on the kit's predictive BSIM-CMG models.

The IP is a bang-bang digital PLL. A TSPC flop samples a three-stage ring DCO directly with the reference, so the phase path has no divider, and a TSPC counter counts DCO cycles in each reference period for a frequency loop. The loop logic moves the loop from the frequency loop to the bang-bang phase loop in weight steps of one sixteenth while the total proportional gain stays constant, and moves it back at once when the counter shows a cycle slip. The DCO has a 7-bit binary band bank built from unit cells and a 63-unit thermometer fine bank, whose fraction the logic dithers with a first-order delta-sigma modulator.

The IP is delivered as transistor-level SPICE subcircuits (`cells/`), synthesisable SystemVerilog for the loop logic (`rtl/`), and a Python model of the sampled loop (`echlock/`).

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 0.7 V ±5 % |
| ref | in | 250 MHz reference |
| clk_out | out | N times the reference, into up to 20 fF |
| rst_n | in | asynchronous reset of the loop logic, active low, released on ref_clk |
| lock | out | the loop is in the phase loop and has not slipped since 64 reference cycles of balanced decisions |
| pclk, presetn | in | APB clock, up to 500 MHz, asynchronous to the reference, and its reset |
| psel, penable, pwrite, paddr[5:0], pwdata[15:0] | in | APB completer port |
| prdata[15:0], pready | out | APB read data and ready |

## Integration

The IP is two parts that the chip team places side by side. The analog top `echlock_analog` (`cells/echlock_analog.sp`) holds the bias, DCO, sampler, counter and output buffer, and the DTC's code pins. The DTC (`cells/dtc.sp`) is delivered beside it and is not yet in its path (see DTC). The logic top `echlock_logic` (`rtl/echlock_logic.sv`) holds the registers, sequencer, loop filter and lock detector, and is synthesised with the chip's logic.

| analog pin | logic pin | signal |
|---|---|---|
| ref | | 250 MHz reference in, buffered inside the sampler |
| ref_clk | ref_clk | reference after the sampler's buffer, clocks the logic |
| early | early | sampler decision, 1 when the DCO leads the reference, retimed on the reference's falling edge |
| count0 to count5 | count[5:0] | free-running count of DCO cycles, captured on ref_clk through the counter's own buffer after each reference rising edge (on the DTC's output once the DTC is in the path) |
| dtc0 to dtc9 | dtc_code[9:0] | DTC code, dtc9 the most significant bit; changes on ref_clk's falling edge only; connects to nothing inside the analog top until the DTC is in the path |
| en | en | DCO and bias enable |
| band0 to band6 | band[6:0] | band code, a 1 removes that bit's capacitance |
| fine0 to fine62 | fine[62:0] | thermometer fine code, fine0 first |
| clk_out | | output clock into up to 20 fF |

Constraints for the logic's implementation:
- ref_clk is 250 MHz. pclk is asynchronous to it and may run at up to 500 MHz. The APB crossing goes through two-flop synchronisers on a four-phase handshake, so only those synchronisers' first flops may be excluded from timing.
- count[5:0] changes 100 to 200 ps after the reference's rising edge and holds until the next one, where the logic registers it for the update at the edge after. The flow constrains it to settle within 1,500 ps, which leaves room for the DTC's longest delay at ss and one DCO period of capture, with at least 100 ps of hold. early changes on the falling edge, and the logic uses it at the next rising edge, so its paths have half a reference period (2 ns), which the constraints must state. The logic's flow takes early to change 100 to 200 ps after the falling edge, as the count does after the rising edge, gives lock half a reference period to the chip's logic and the APB ports half a pclk period on each side, and loads each output with 2 fF.
- band[6:0] and fine[62:0] feed the DCO's code drivers directly. A code may change in any reference cycle, and the DCO settles within 0.25 ns.
- dtc_code[9:0] leaves the logic on ref_clk's falling edge, when no timing edge is inside the DTC, and must settle 1 ns before the next rising edge. The flow constrains it as an output of half a period less 1 ns. Logic that drives the DTC's code from the rising edge would move the sampling instant of the edge in flight (design review R26).

## DTC

The DTC (`cells/dtc.sp`) is to delay the reference edge that clocks the sampling flop and, through the counter's own buffer, the counter's capture, for the fractional mode. The reference buffer, ref_clk and the retiming flop stay on the undelayed reference, so the logic's clock never moves with the delay. On the reference's rising edge one node ramps down from vdd under a fixed current, loaded by binary groups of identical switched MOS capacitors, and a comparator turns its crossing into the output's rising edge. The delay rises by one capacitor unit a code, so the DTC is monotonic by construction.

The DTC is not yet in the analog top's path. With it in the path at code 0 the model's rows and the lock bench at tt hold, but its transistor runs do not yet fit the CI run's CPU (design notes, "The ramp DTC in the path"). Until then the sampler's DTC driver clocks the sampling flop, the counter takes ref_clk through its own buffer, and the DTC register (0x24) drives only the logic's dtc_code pins. The fractional mode is not built yet.

| pin | direction | function |
|---|---|---|
| ref_in | in | reference from the sampler's DTC driver (`ref_dtc`), rising edge timed |
| code0 to code9 | in | code, code9 the most significant bit |
| ref_out | out | delayed reference (`ref_dly`) into the sampling flop's clock and the counter's buffer |
| vdd, vss | supply | as the analog top |

The code must change only between the reference's falling edge and 1 ns before its next rising edge. The logic's DTC register changes on ref_clk's falling edge. ref_out is held low while the reference is low, so a code change never makes an edge.

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| range, code 1023 less code 0 (ps) | 589.6 | 694.2 | 526.9 | at least 480 where fastest |
| largest step between adjacent codes (ps) | 0.686 | 0.793 | 0.613 | at most 1 where slowest |
| monotonic over 1,024 codes | yes | yes | yes | yes |
| INL after a straight-line gain fit and one offset for each segment of 32 codes (ps) | 0.051 | 0.168 | 0.150 | at most 0.4 |
| raw INL after the gain fit only (ps) | 0.325 | 0.672 | 1.170 | |
| edge with the code switched on the falling edge, against the static table (ps) | 0.007 | 0.041 | 0.004 | within 0.2 |
| jitter at code 1023 (ps rms, estimate) | 4.07 | 8.49 | 2.70 | at most 0.3, not met |
| supply power, worst of codes 0, 512 and 1023 (µW) | 45.9 | 36.8 | 60.6 | at most 200 at tt |
| gain (ps a code) | 0.577 | 0.679 | 0.516 | |
| delay at code 0 (ps) | 90.9 | 126.5 | 66.8 | |
| least carry step, dtc_carries bench (ps) | 0.540 | 0.612 | 0.519 | at least 0.1 (project row) |

All figures are from transistors. The tt column comes from `make dtc-sweep DTC_CORNERS=tt` on the cell of 674ba36 (run at 75d86b9, whose DTC bench differs only in the noise deck's code being a parameter), the ss and ff columns from `make dtc-sweep DTC_CORNERS="ss ff"` on the same tree, and the carries from the dtc_carries bench at 5a6be8d. The sweep of every code takes 43 to 47 CPU-minutes a corner and runs outside CI, which holds the coarse carries (project row `dtc_carry`). The jitter is an estimate from .noise at bias points along the ramp and the comparator's stages. Its budget is not met, and the comparator's first stage, which sees the slow ramp, sets most of it (design notes, "DTC").

![DTC delay and INL against code at tt, ss and ff](img/dtc.png)

## Start-up sequence

1. With rst_n low the DCO is disabled, the band is the BAND register (64 after reset), F is the FINE register (code 32.0) and lock is low.
2. After rst_n rises the logic leaves reset on the second reference edge. An APB access made before the pclk side has seen that release (about two reference cycles and four pclk cycles) completes with pready and has no effect, so software must wait that long, or read CTRL back, before relying on its first write.
3. Software sets the ratio N (12 to 18) and, where needed, the two gain pairs (GAIN and GAIN_LOCK) and the gain servo (SERVO), and then sets CTRL.enable. The DCO starts, and the sequencer waits 16 reference cycles. The bias has no filter on vbp, and the ring's period settles within 50 ppm of its final value 1.0 to 1.9 reference cycles after enable at band 64, fine 32 (startup bench, transistors, every corner).
4. Band search (auto mode). The band bits are tried MSB first with the fine code held at 32. Each trial waits 2 cycles and sums 64 counts, taken in half DCO cycles with the sampler's decision at both ends of the window, against 128 N. Bands b and b + 1 are both measured and the nearer is kept. Codes 16 and 48 of that band are then measured, which gives the fine curve through three points. If the code that gives N times the reference lies above 56 in band b or below 2 in band b + 1, the other band's codes 16 and 48 are measured too and it is taken instead. The search takes about 740 reference cycles, and about 150 more when it changes band.
5. Both gain pairs take the search's gain scale, 2048 over the fine curve's linear term (codes 48 less 16, in half DCO cycles of the 64-cycle sums), in 1/64 and within 0.5 to 3.98 (see Loop gain below). Tracking starts at the code interpolated on the curve with the weight w at 0 (frequency loop), with the acquisition pair (GAIN). While the count equals N for M consecutive cycles (M = 8) and the sign sum over 16 cycles stays within the threshold (6), w rises by 1/16 every M cycles, and the total proportional gain stays K_P.
6. lock rises when w has been 16 (phase loop) for 64 cycles with no slip and with the sign sum over 16 cycles within the threshold in each of them. An unbalanced cycle starts the wait again, so a phase still slewing at full weight is not taken as lock. Once lock is high, only a slip (or a restart) takes it down. STATUS.cal_done is set when the search ends.
7. When lock has been high for 64 cycles with no slip, band step, phase jump or K_I gear, and with the sign sum within the threshold in each of them, the loop changes at once to the lock pair (GAIN_LOCK), and STATUS.pair rises. The gain servo then holds the lock pair's scale.

The model puts the cold start, from reset to lock, within 1,500 reference cycles (6 µs) at every corner, and the results table gives the worst case.

In lock, a cycle whose count differs from N is a slip: w returns to 0 at once, lock falls, the STATUS slip count counts it, and the update of F in that cycle already uses the acquisition pair. A count that differs from N by 2 or more is taken as a phase jump, so it adds no count term to F, and K_I is geared up by 16 until the phase returns. The count term takes N − c limited to ±7, which only a frequency far outside the band reaches. The loop also returns to the acquisition pair at once on a band step, a phase jump, a K_I gear, a restart (which a write of the ratio or the mode gives) and any loss of lock. It comes back to the lock pair after 64 balanced cycles with lock high that follow the last of these, so after a band step that lock rides through, the lock pair is back 64 cycles after the decisions are balanced again, which is 64 to 128 cycles after the K_I gear ends in the model and the logic bench.

Saturation is judged on F's integral part at every w, including the frequency loop at w = 0. The band steps by one toward an end of the fine range when either of these holds:
- the integral's clip level at that end reached 48, where each clipped cycle adds 3 and each other cycle takes 1 (so 16 clipped cycles in a row, or more than a quarter of the cycles over a longer stretch), not counting cycles with K_I geared;
- two count errors of one sign came in a row, each with the integral within two codes of the end that the error points to (code 61 or above for a slow DCO, code 2 or below for a fast one), however far apart they are. An error of the other sign, or one that finds the integral away from that end, starts the count again.

F then moves to the code of equal frequency in the new band on the measured curve, 30 reference cycles after the saturation, and K_I is geared up by 16 until the phase returns. STATUS.cal_fail is set, with w held at 0 and lock low until a restart, when without lock in between the band steps reverse (saturation at the top of band b and then at the bottom of band b + 1, or the reverse), when band 0 or 127 saturates toward its end, or when the loop saturates again after seven band steps in one direction. In the logic bench (RTL) a DCO step of −3 % in lock at ff, N = 12 from code 60 takes five band steps and locks again.

## Loop gain

The loop's gain in lock is K_P times the DCO's gain in Hz a code times the bang-bang gain of the sampler, and the last two move with N and the corner. On the DCO before the quieter one, the DCO's gain at ss fell from 2.3 MHz a code at N = 18 to 1.05 at N = 12, and the error at the sampler, which sets the bang-bang gain, rose from 2.0 to 4.6 ps rms (model on block-bench parameters from schematics, model bench runs at 53a9de1). Both gain pairs are therefore multiplied by a gain scale in 1/64, which the filter applies as K_P · scale / 64 (in 1/256 of a code, truncated) and K_I · scale (in 2^-14 of a code, the integral's own step, so a scale below 1 keeps K_I's fraction). Count, sign and integral paths scale alike, so the handover keeps its constant total gain. The scaled acquisition pair takes effect in the second edge after a GAIN write or a scale load that changes it, and the scaled lock pair in the edge after a servo step or a GAIN_LOCK write, one edge later when that edge takes the acquisition pair.

- **Search's scale.** At the end of the search both pairs take 2048 over the fine curve's linear term, which is 1 for a slope of 1.95 MHz a code. This scales the gains by the inverse of the DCO's gain. The 64-cycle sums resolve the linear term to about one half cycle, so over the model's 56 cold starts a corner the scale lies within −16.1 to +12.5 % of the band's own slope (model on block-bench parameters from schematics, whole CI run at 8118304).
- **Gain servo.** In the lock pair a servo holds the lock pair's scale where the sampler's decisions two cycles apart (the loop's latency) correlate by the target, SERVO.target / 64 at N = 12, lowered by 11/8 of 1/64 for each step of N above 12, rounded down and floored at 0 (14, 13, 12, 10, 9, 8 and 6 at N = 12 to 18 with the reset value). The DCO's limit cycle makes more of that correlation the higher N is, and the lower target at high N keeps the bandwidth in one window over N (design notes, "Quieter DCO"). A loop of too little gain leaves the phase error correlated over that lag, and one of too much gain makes it alternate. Each cycle adds 64 − target for equal decisions and takes 64 + target for unequal ones, and at ±2048 the scale steps by 1/64. The servo acts only while the lock pair is in use and the update has no slip, and is frozen otherwise. It holds the scale within 0.5 to 3.98, and it starts again from the search's scale (or from SERVO.manual_scale in manual mode) on every restart. The acquisition pair keeps the search's scale.
- **Result.** At the reset target, lowered with N as above, the lock pair's bandwidth lies within 12.6 to 20.4 MHz at N = 12, 15 and 18, codes 8 to 56, at every corner, with the servo's scale at 0.55 to 1.39. From the search's scale and from twice and half its settled scale, the servo holds the bandwidth inside 12 to 22 MHz after 17,485 / 48,408 / 31,603 reference cycles at tt / ss / ff, in the case nearest an edge of that window. These figures come from the model on block-bench parameters from schematics in the whole CI run at 8118304, and the CI runs at 454ac0d and 359e9ce gave the same. Without the servo, on the DCO before the quieter one, the lock pair spanned 3.8 to 20.5 MHz (model on block-bench parameters from schematics, model bench runs at a27ca51).

## Modes

| CTRL.mode | mode | behaviour |
|---|---|---|
| 0 | auto | band search, then the frequency loop and the handover to the phase loop, with band steps on saturation |
| 1 | manual band, loop closed | the band is BAND, tracking starts at FINE with w at HANDOVER's start weight and both pairs at SERVO.manual_scale, the band never steps and cal_fail is never set; lock, the lock pair and the servo follow the same rules as in auto mode |
| 2 | open loop | the band is BAND and F is FINE (its fraction through the delta-sigma modulator), with no loop update; lock stays low |
| 3 | reserved | acts as auto |

A write to CTRL that changes the ratio or the mode or sets restart, any write to BAND, and a write to FINE in modes 1 and 2, restart the sequencer from step 3 above. Writes to GAIN and GAIN_LOCK reach the updates one reference cycle later, through the registers of the scaled gains, and writes to HANDOVER and to SERVO's enable and target at once. SERVO.manual_scale is taken at the next entry into manual mode, so it needs a restart.

## Registers

Registers are 16 bits wide at byte addresses on paddr[5:0]. Any other address reads 0 and ignores writes.

| address | register | bits | field | access | reset |
|---|---|---|---|---|---|
| 0x00 | CTRL | 0 | enable | RW | 0 |
| | | 2:1 | mode (table above) | RW | 0 |
| | | 7:3 | ratio N | RW | 18 |
| | | 8 | restart | write 1, reads 0 | 0 |
| 0x04 | GAIN | 7:0 | acquisition K_P, in 1/256 of a fine code | RW | 192 |
| | | 15:8 | acquisition K_I, in 1/256 of a fine code | RW | 16 |
| 0x08 | HANDOVER | 5:0 | M, cycles a weight step | RW | 8 |
| | | 10:6 | sign threshold over 16 cycles | RW | 6 |
| | | 15:11 | start weight in manual mode (above 16 is stored as 16) | RW | 0 |
| 0x0C | BAND | 6:0 | write: band override; read: current band | RW | 64 |
| 0x10 | FINE | 13:0 | write: F override, 6.8 unsigned; read: current F | RW | 0x2000 |
| 0x14 | STATUS | 0 | lock | RO | 0 |
| | | 1 | cal_done | RO | 0 |
| | | 2 | cal_fail | RO | 0 |
| | | 7:3 | w, in sixteenths | RO | 0 |
| | | 10:8 | band steps since the last lock (at most 7) | RO | 0 |
| | | 14:11 | slips in lock, saturating at 15, cleared on restart | RO | 0 |
| | | 15 | pair: 0 acquisition pair (GAIN), 1 lock pair (GAIN_LOCK) | RO | 0 |
| 0x18 | GAIN_LOCK | 7:0 | lock K_P, in 1/256 of a fine code | RW | 64 |
| | | 15:8 | lock K_I, in 1/256 of a fine code | RW | 2 |
| 0x1C | SERVO | 0 | gain servo enable | RW | 1 |
| | | 6:1 | target correlation of decisions two cycles apart at N = 12, in 1/64 (the logic lowers it by 11/8 a step of N above 12) | RW | 14 |
| | | 7 | reserved, reads 0 | RO | 0 |
| | | 15:8 | manual scale, both pairs' gain scale in manual mode, in 1/64 (stored as written, used within 0.5 to 3.98) | RW | 64 |
| 0x20 | SCALE | 7:0 | acquisition pair's gain scale in use, in 1/64 | RO | 64 |
| | | 15:8 | lock pair's gain scale in use (the servo's), in 1/64 | RO | 64 |
| 0x24 | DTC | 9:0 | DTC code in integer mode, taken on ref_clk's falling edge | RW | 0 |
| | | 15:10 | reserved, reads 0 | RO | 0 |

The pair flag took the top bit of the slip count, which now saturates at 15 in place of 31. Every other STATUS field keeps its bits, and a count of 15 still tells repeated slips from a single one. The reset values of GAIN, GAIN_LOCK, SERVO and DTC are the logic top's parameters GAIN_RESET, GAIN_LOCK_RESET, SERVO_RESET and DTC_RESET. The gains in use are the register values times the scales in SCALE.

An access is captured on pclk with pready low and completes in 5 pclk cycles at 10 MHz, 6 at 100 MHz and 11 to 17 at 500 MHz (logic bench). pclk and ref_clk are asynchronous. presetn alone never writes or replays an access, and rst_n alone resets the registers and replays nothing.


## Performance

The whole CI run at 63f319f, with the DTC's ports, its register and the count register (the DTC is not in the loop's path), gave the figures in the design notes ("Whole CI run at 63f319f"). Every figure below comes from one whole `signoff run signoff/echlock.toml` of this design on a clean clone, the run that CI makes (`.ci/run` at commit 454ac0d, run on 23 December 2026, with the lean logic; every figure but the logic's is the same as in the runs at 8118304 and e7e303f), from the bench named in each row. Circuit figures come from transistor-level schematics with junction areas and 0.15 fF of wire load on every local net (no layout is drawn on this kit). Model figures come from the z-domain model, with its parameters taken from block benches on the same schematics at the same corner. In lock the loop runs at the lock pair (K_P 64, K_I 2) at the gain servo's scale, and the lock bench holds both pairs at the scale where the servo settles at its preset (0.64 / 0.92 / 0.83 at tt / ss / ff, from the model with the measured DCO noise). The lock bench's runs are noiseless, so their jitter is deterministic jitter only. The lock bench settles the loop with a behavioural DCO and counter beside the transistor sampler, output buffer and logic, through the gear shift to the lock pair, and then runs the whole loop on transistors alone at the lock pair from that lock state, with F matched to the transistor DCO: a 16-cycle hold window and then a 0.1 UI reference step, as the specification allows where the whole loop on transistors would take over 30 minutes a corner. The jitter, spur and model-agreement rows come from that run in lock. Every random jitter and phase noise figure is an estimate from simulated noise sensitivities.

Corners: tt (typical transistors, 0.70 V, 25 C, passives nominal), ss (slow, 0.665 V, 125 C, passives +20 %), ff (fast, 0.735 V, -40 C, passives -20 %).

| row | limit | tt | ss | ff | bench | source |
|---|---|---|---|---|---|---|
| lowest frequency of the slowest band (GHz) | at most 2.9 | 1.859 | 1.327 | 2.494 | dco | transistors |
| highest frequency of the fastest band (GHz) | at least 4.6 | 8.503 | 6.038 | 11.802 | dco | transistors |
| least overlap of adjacent bands (%) | at least 10 | 45.4 | 32.5 | 55.4 | dco | transistors |
| least overlap over 8 mismatch seeds (%) | at least 10 at tt | 23.4 |  |  | mismatch | transistors |
| lock from a preset phase error | locked | locked | locked | locked | lock | settling run and run in lock |
| deterministic jitter in lock (ps p-p) | at most 10 | 2.76 | 3.48 | 2.91 | lock | transistors, run in lock |
| reference spur in lock (dBc) | at most -35 | -62.2 | -63.6 | -69.5 | lock | transistors, run in lock |
| model against transistors, 0.1 UI phase step (%) | at most 20 | 6.01 | 10.79 | 6.09 | lock | model and run in lock |
| integrated jitter, 10 kHz to 100 MHz (ps rms, estimate) | at most 5 at ss (stretch 3.5) | 1.19 | 1.52 | 0.99 | model | model |
| relock after a 3-UI jump (cycles) | at most 500 | 244 | 248 | 243 | model | model |
| handovers in that relock | at least 2 | 2 | 2 | 2 | model | model |
| total loop gain through the handover (% off) | at most 20 | 1.51 | 1.59 | 1.57 | model | model |
| cold start, search and lock (cycles) | at most 2000 | 1080 | 1100 | 1076 | model | model |
| closed-loop bandwidth (MHz) | at most 25 | 18.8 | 20.4 | 18.4 | model | model |
| logic bench failures | 0 | 0 |  |  | logic | RTL |
| unknown outputs after reset | 0 | 0 |  |  | logic | RTL |
| supply power in lock at N = 18 (mW) | at most 12 at tt | 1.383 | | | power | transistors (analog, 0.897) and the kit's Liberty (logic, 0.486) |
| violations after detailed routing | 0 | 0 | | | flow | routed logic |
| worst setup slack, slow / fast corner, 5 % derate (ns) | at least 0 | 0.080 / 0.838 | | | flow | routed logic, kit's Liberty |
| worst hold slack, slow / fast corner, 5 % derate (ns) | at least 0 | 0.035 / 0.023 | | | flow | routed logic, kit's Liberty |

Every row is met at every corner, and so is the stretch row (3.5 ps of integrated jitter at ss) at 1.52 ps. The white part of the DCO's free-running noise at 1 MHz at ss is -88.8 dBc/Hz (estimate), 5.0 dB under the -83.8 of the DCO before, from a ring at three times its width and a bias branch at four times its current. With its flicker part the total is -87.8 dBc/Hz (estimate, model bench run at ss at bdb217b, whose other figures equal this run's), 1.0 dB under the aim of -86.8. The gain servo, whose target now falls with N, holds the lock pair's bandwidth at 12.6 to 20.4 MHz over N = 12, 15 and 18, codes 8 to 56 and the corners. Its thinnest margins are at N = 18: the lowest bandwidth at ff (12.6 MHz against 12) and the servo's settling at ss (48,408 cycles against 50,000). The flow's rows are judged once, on the flow's own slow and fast corners.

The project's own rows on the same run:

| row | limit | tt | ss | ff | bench | source |
|---|---|---|---|---|---|---|
| deterministic jitter, model's 4,096 cycles plus its shortfall against the transistor window (ps p-p) | at most 10 | 3.02 | 3.63 | 3.11 | lock | model and run in lock |
| lowest closed-loop bandwidth in lock (MHz) | at least 12 | 15.7 | 18.1 | 12.6 | model | model |
| gain servo's settling from the search's scale, twice and half (cycles) | at most 50,000 | 17,485 | 48,408 | 31,603 | model | model |
| deterministic jitter over 8,192 cycles, worst of N = 12, 15, 18 and codes 2 to 58 in eighths (ps p-p) | at most 6 | 3.67 | 4.80 | 3.31 | model | model |
| least fine span over a band step, bands 31/32, 63/64, 95/96 | at least 1.1 | 1.87 | 1.53 | 2.28 | fine_span | transistors |
| lock again after a DCO step of +-1 % or +-3 % in lock (cycles) | at most 2000 | 865 | 765 | 772 | model | model |
| DCO steps that end in cal_fail or no lock (of 84) | 0 | 0 | 0 | 0 | model | model |
| sampler resolves 2 and 10 ps either side of its instant | 1 | 1 | 1 | 1 | sampler | transistors |
| counter miscounts up to 1.2 times the highest search trial | 0 | 0 | 0 | 0 | counter | transistors |
| output swing at 4.5 GHz into 20 fF (% of supply) | at least 90 | 100.0 | 99.9 | 100.0 | outbuf | transistors |
| output buffer's duty cycle from a 50 % drive, 4.5 GHz into 20 fF (%) | 45 to 55 | 49.8 | 50.0 | 49.7 | outbuf | transistors |
| reference cycles from enable until the ring's period and vbp have settled, band 64 at fine 32 | at most 16 | 1.36 | 1.88 | 1.01 | startup | transistors |
| routed netlist against the RTL on the lock runs' inputs (mismatches) | 0 | 0 | | | flow | Icarus |

Driven by the DCO's tap, clk_out's duty cycle at 4.5 GHz is below 45 % at every corner (44.1 / 44.8 / 43.4 % at tt / ss / ff, transistors, design notes, "Crossings"), because ring node n1 is high for less than half of each period. It fails the buffer's row there, and the IP has no duty-cycle corrector.

| other figure | tt | ss | ff | bench |
|---|---|---|---|---|
| fine step at 4.5 GHz (MHz) | 2.00 | 2.28 | 1.81 | dco |
| least fine span over a band step, every band | 1.83 | 1.48 | 2.24 | dco |
| fine slope ratio, codes 4 to 59, band 96 | 1.028 | 1.058 | 1.050 | dco |
| band steps that do not rise | 0 | 0 | 0 | dco |
| lock preset band | 94 | 114 | 71 | lock |
| lock preset fine code | 35.36 | 37.55 | 8.45 | lock |
| start-up runs on transistors | 3 | 3 | 4 | lock |
| gain scale of both pairs, where the servo settles at the preset (model) | 0.641 | 0.922 | 0.828 | lock |
| cycles to settle within 0.05 UI, settling run | 77 | 50 | 70 | lock |
| deterministic jitter, settling run, behavioural DCO (ps) | 3.48 | 3.52 | 3.39 | lock |
| model against the settling run, behavioural DCO (%) | 0.62 | 0.32 | 0.63 | lock |
| F at the start of the run in lock (fine codes) | 35.36 | 37.47 | 8.44 | lock |
| fine slope between the lock code and the next, 24-period start-up runs (MHz a code) | 2.00 | 2.28 | 1.87 | lock |
| drift of F's integral part over the hold window (codes, at most 0.1) | +0.003 | +0.005 | -0.012 | lock |
| drift of mean F over the hold window (codes, printed only) | -0.007 | -0.009 | -0.025 | lock |
| updates of F against the sampler, run in lock | 0 | 0 | 0 | lock |
| model DJ over the same window, noiseless (ps) | 2.58 | 3.53 | 2.18 | lock |
| model against transistors under moves of the replay's start, lowest to highest (%) | 5.35 to 7.67 | 1.40 to 11.52 | 5.55 to 11.34 | lock |
| model DJ over 4,096 cycles at the same code, noiseless (ps) | 2.83 | 3.63 | 2.38 | lock |
| cycles of the run in lock on transistors | 56 | 45 | 50 | lock |
| lock pair's scale where the servo settles, N = 12, 15, 18, codes 8 to 56 (model) | 0.66 to 1.25 | 0.77 to 1.39 | 0.55 to 1.17 | model |
| search's scale against the band's own slope, 56 cold starts (%) | -10.8 to +10.6 | -16.1 to +12.5 | -12.9 to +11.8 | model |
| relock after jumps of 0.5 to 3.5 UI, worst (cycles, at +1.5 UI) | 350 | 364 | 358 | model |
| DCO phase noise at 1 MHz, free running, white part (dBc/Hz, estimate) | -91.2 | -88.8 | -93.0 | model |
| DCO phase noise at 1 MHz, free running, total with flicker (dBc/Hz, estimate; model bench runs at bdb217b and 98bdec0) | -89.7 | -87.8 | -91.1 | model |
| ring frequency and vbp after enable, band 64 at fine 32 (GHz, V) | 3.120, 0.306 | 2.230, 0.291 | 4.213, 0.327 | startup |
| phase noise at 1 MHz in lock, estimate: DCO (dBc/Hz) | -112.7 | -110.8 | -113.9 | model |
| phase noise at 1 MHz in lock, estimate: bang-bang (dBc/Hz) | -118.7 | -116.4 | -120.2 | model |
| phase noise at 1 MHz in lock, estimate: reference (dBc/Hz) | -127.9 | -127.9 | -127.9 | model |
| phase noise at 1 MHz in lock, estimate: sampler (dBc/Hz) | -148.6 | -143.0 | -153.4 | model |
| phase noise at 1 MHz in lock, estimate: delta-sigma (dBc/Hz) | -150.6 | -149.6 | -151.2 | model |

A 16-cycle transistor window holds only the fast part of the lock pair's limit cycle; the slowest part takes about 8,000 cycles. The deterministic-jitter budget therefore also takes the model's 4,096-cycle figure at the run's own code plus the model's shortfall against the transistor window (3.02 to 3.63 ps), and the model's worst over the fine range (4.80 ps at ss) stays 5.2 ps under the row. The model's agreement is the largest difference at any edge, so the two limit cycles' patterns alone can make up 10 to 15 points of it (design notes, "The step error's spread"); it is 6.01 / 10.79 / 6.09 % at tt / ss / ff against 20, and the lock bench prints its spread under small moves of the replay's start, at most 11.52 % (ss) in this run. A second transistor window, started from the model's opposite extreme, was not run, because the CPU budget holds one run in lock a corner. Relock after a 1.5-UI jump takes up to 364 cycles: such a jump moves the count by one, so the logic takes it as a slip rather than a phase jump. It is not a row (the row's jumps are 2.7 to 3.3 UI) and is reported for the logic.

CI runs the lock bench at N = 18. On the DCO before the quieter one, `make lock-ratios` ran it at every ratio from 12 to 18 at every corner (21 runs at commit 54fd467, transistors for the run in lock, with three of them run again at 037631c). Every run locked, ss at N = 13 on its rerun: its first run failed only on the drift of mean F (-0.102 codes), which held the proportional path's share of the window's decisions, and the bench now judges the integral part of F, which moved by at most 0.032 codes in any of the 21 runs (design notes, "Lock bench at every ratio"). Over the 21 runs the transistor window's deterministic jitter lay within 2.04 to 5.22 ps, the spur within -60.2 to -85.9 dBc and the model's agreement within 1.25 to 16.10 %. dj_long reached 6.65 ps at ss, N = 14, within its row's 10 ps and over the budget of 6 ps (`dj_long_every_ratio` in signoff/pending). The lock bench also prints the agreement's spread over moves of the replay's start of up to 0.001 UI and 2 kHz, which the limit cycles' patterns make wide: at N = 18 it reached 6.27 to 24.91 % at tt in that sweep. The sweep was not rerun on the quieter DCO (`agreement_spread` and `dj_long_every_ratio` in signoff/pending; the row judges the unmoved replay).

## Layout stage: doubled wire loads

No analog block is drawn on this kit, so the layout stage is a study with the wire load on every local net doubled to 0.3 fF (`make wire-loads`, which reruns the lock, model, dco and mismatch benches with `signoff sim --at cwire=0.3e-15`). The table gives every row on those benches, the specification's and the project's own, with its figure and its margin to the limit (in the row's unit, positive when met) at 0.15 fF, from the whole CI run at e7e303f, and at 0.3 fF, from the study's runs on the same code (`make wire-loads` started at e7e303f on 22 December 2026, beside that CI run; its folders are `build/wire_loads/BENCH_CORNER`). The dco, mismatch and lock figures are transistor runs, and the model figures the model on block-bench parameters from the same wire load. The margin change is the margin at 0.3 fF less the margin at 0.15 fF.

| Row | Corner | Limit | Unit | 0.15 fF | Margin | 0.3 fF | Margin | Margin change |
|---|---|---|---|---|---|---|---|---|
| lock_typical | tt | at least 1 |  | 1 | 0 | 1 | 0 | 0 |
| lock | tt | at least 1 |  | 1 | 0 | 1 | 0 | 0 |
| lock | ss | at least 1 |  | 1 | 0 | 1 | 0 | 0 |
| lock | ff | at least 1 |  | 1 | 0 | 0 | -1 | -1 |
| range_low | tt | at most 2.9 | GHz | 1.859 | 1.041 | 1.748 | 1.152 | 0.1109 |
| range_low | ss | at most 2.9 | GHz | 1.327 | 1.573 | 1.238 | 1.662 | 0.08851 |
| range_low | ff | at most 2.9 | GHz | 2.494 | 0.4058 | 2.365 | 0.5347 | 0.1288 |
| range_high | tt | at least 4.6 | GHz | 8.503 | 3.903 | 8.48 | 3.88 | -0.02275 |
| range_high | ss | at least 4.6 | GHz | 6.038 | 1.438 | 6.022 | 1.422 | -0.01624 |
| range_high | ff | at least 4.6 | GHz | 11.8 | 7.202 | 11.77 | 7.173 | -0.0287 |
| band_overlap | tt | at least 10 | % | 45.39 | 35.39 | 39.9 | 29.9 | -5.483 |
| band_overlap | ss | at least 10 | % | 32.48 | 22.48 | 25.02 | 15.02 | -7.46 |
| band_overlap | ff | at least 10 | % | 55.4 | 45.4 | 52.23 | 42.23 | -3.165 |
| band_overlap_mismatch | tt | at least 10 | % | 23.38 | 13.38 | 17.59 | 7.585 | -5.792 |
| ref_spur | tt | at most -35 | dBc | -62.18 | 27.18 | -70.97 | 35.97 | 8.79 |
| ref_spur | ss | at most -35 | dBc | -63.62 | 28.62 | -66.09 | 31.09 | 2.47 |
| ref_spur | ff | at most -35 | dBc | -69.49 | 34.49 | -72.4 | 37.4 | 2.91 |
| dj_limit_cycle | tt | at most 10 | ps | 2.763 | 7.237 | 3.065 | 6.935 | -0.302 |
| dj_limit_cycle | ss | at most 10 | ps | 3.481 | 6.519 | 2.838 | 7.162 | 0.643 |
| dj_limit_cycle | ff | at most 10 | ps | 2.91 | 7.09 | 3.354 | 6.646 | -0.444 |
| jitter_integrated | ss | at most 5 | ps | 1.52 | 3.48 | 1.556 | 3.444 | -0.036 |
| jitter_integrated_stretch (stretch) | ss | at most 3.5 | ps | 1.52 | 1.98 | 1.556 | 1.944 | -0.036 |
| relock | tt | at most 500 | cycles | 244 | 256 | 243 | 257 | 1 |
| relock | ss | at most 500 | cycles | 248 | 252 | 249 | 251 | -1 |
| relock | ff | at most 500 | cycles | 243 | 257 | 245 | 255 | -2 |
| relock_handover | tt | at least 2 |  | 2 | 0 | 2 | 0 | 0 |
| relock_handover | ss | at least 2 |  | 2 | 0 | 2 | 0 | 0 |
| relock_handover | ff | at least 2 |  | 2 | 0 | 2 | 0 | 0 |
| loop_gain | tt | at most 20 | % | 1.51 | 18.49 | 1.61 | 18.39 | -0.1 |
| loop_gain | ss | at most 20 | % | 1.59 | 18.41 | 1.74 | 18.26 | -0.15 |
| loop_gain | ff | at most 20 | % | 1.57 | 18.43 | 1.68 | 18.32 | -0.11 |
| cold_start | tt | at most 2000 | cycles | 1080 | 920 | 1091 | 909 | -11 |
| cold_start | ss | at most 2000 | cycles | 1100 | 900 | 1194 | 806 | -94 |
| cold_start | ff | at most 2000 | cycles | 1076 | 924 | 1090 | 910 | -14 |
| bandwidth | tt | at most 25 | MHz | 18.82 | 6.18 | 18.75 | 6.25 | 0.07 |
| bandwidth | ss | at most 25 | MHz | 20.35 | 4.65 | 21.32 | 3.68 | -0.97 |
| bandwidth | ff | at most 25 | MHz | 18.38 | 6.62 | 18.65 | 6.35 | -0.27 |
| model_agreement | tt | at most 20 | % | 6.01 | 13.99 | 7.06 | 12.94 | -1.05 |
| model_agreement | ss | at most 20 | % | 10.79 | 9.21 | 20.48 | -0.48 | -9.69 |
| model_agreement | ff | at most 20 | % | 6.09 | 13.91 | 11.6 | 8.4 | -5.51 |
| dj_long | tt | at most 10 | ps | 3.016 | 6.984 | 3.591 | 6.409 | -0.575 |
| dj_long | ss | at most 10 | ps | 3.632 | 6.368 | 3.141 | 6.859 | 0.491 |
| dj_long | ff | at most 10 | ps | 3.109 | 6.891 | 3.354 | 6.646 | -0.245 |
| dco_step | tt | at most 2000 | cycles | 865 | 1135 | 856 | 1144 | 9 |
| dco_step | ss | at most 2000 | cycles | 765 | 1235 | 779 | 1221 | -14 |
| dco_step | ff | at most 2000 | cycles | 772 | 1228 | 868 | 1132 | -96 |
| dco_step_failures | tt | at most 0 |  | 0 | 0 | 0 | 0 | 0 |
| dco_step_failures | ss | at most 0 |  | 0 | 0 | 0 | 0 | 0 |
| dco_step_failures | ff | at most 0 |  | 0 | 0 | 0 | 0 | 0 |
| bandwidth_lowest | tt | at least 12 | MHz | 15.74 | 3.74 | 15.16 | 3.16 | -0.58 |
| bandwidth_lowest | ss | at least 12 | MHz | 18.09 | 6.09 | 17.75 | 5.75 | -0.34 |
| bandwidth_lowest | ff | at least 12 | MHz | 12.59 | 0.59 | 13.33 | 1.33 | 0.74 |
| servo_settle | tt | at most 50000 | cycles | 1.748e+04 | 3.252e+04 | 7665 | 4.234e+04 | 9820 |
| servo_settle | ss | at most 50000 | cycles | 4.841e+04 | 1592 | 5.006e+04 | -64 | -1656 |
| servo_settle | ff | at most 50000 | cycles | 3.16e+04 | 1.84e+04 | 3.156e+04 | 1.844e+04 | 46 |
| dj_model | tt | at most 6 | ps | 3.669 | 2.331 | 3.649 | 2.351 | 0.02 |
| dj_model | ss | at most 6 | ps | 4.803 | 1.197 | 4.966 | 1.034 | -0.163 |
| dj_model | ff | at most 6 | ps | 3.313 | 2.687 | 3.331 | 2.669 | -0.018 |

What the doubled wire loads change on this revision:
- **Carry margin.** The least band overlap falls by 3.2 to 7.5 points and stays at 39.9 / 25.0 / 52.2 % at tt / ss / ff, and under mismatch at tt from 23.4 to 17.6 % (seed 3, bands 63/64, the major carry), against the row's 10 %. On the DCO before, the same study gave 10.4 % at ss and 5.7 % under mismatch (the table of the earlier revision, whole signoff run at 1556b32 and its study). The band unit cells are four times their first width while the wire load on each cell's inner node is not, so the wire adds a quarter of its earlier share to the band step. Every band stays in order, and the range holds at every corner at both loads (the bottom falls by 0.09 to 0.13 GHz, the top by under 0.03).
- **Lock at ff misses at 0.3 fF.** The run in lock held the phase within 0.013 UI, but its hold window began while the loop, at the servo's scale of 0.58 there (K_P 37), was still walking the 0.022 UI between the settling run's lock point and the transistors', so the sampler gave ten equal decisions in a row against the bench's limit of eight, and the bench gives no lock. The settling run, the window's DJ (3.35 ps) and the step response were within their rows. At 0.15 fF the preset's scale is 0.83 and the run locked.
- **The model's agreement at ss** moves from 10.8 to 20.5 %, 0.5 points over its row, within the spread that the replay's start gives (design notes, "The step error's spread").
- **The servo's settling at ss** moves from 48,408 to 50,064 cycles, 64 over the project row: its case moves to N = 15 code 56, which settles at a scale of 0.95 to 0.98 against the window's top at 1.04, and the scale's wander takes it out now and then. The lowest bandwidth moves the other way at ff (12.6 to 13.3 MHz).
- The other rows hold, with the deterministic jitter within 2.8 to 3.6 ps, the spur under -66 dBc, the integrated jitter at 1.56 ps and cold start within 1,194 cycles.

The three misses stand in signoff/pending as the study's (`wire_loads_lock_ff`, `wire_loads_agreement_ss` and `wire_loads_servo_settle_ss`).

## Power

Supply power in lock at tt, N = 18 (power bench in the whole CI run at 454ac0d; the analog figures are those of the run at e7e303f). Each analog block is on its own supply source over ten locked reference cycles of the whole loop on transistors, and the logic's figure comes from OpenROAD's report_power on the routed netlist with its extracted parasitics and the kit's TT Liberty, with the activity of the netlist's own replay of the lock run's inputs (pclk at 500 MHz, STATUS, FINE and BAND polled every 16 reference cycles).

| part | power (mW) | before the quieter DCO (60c43cf) | source |
|---|---|---|---|
| bias | 0.040 | 0.010 | transistors |
| DCO with its three taps | 0.746 | 0.288 | transistors |
| sampler | 0.002 | 0.002 | transistors |
| counter | 0.029 | 0.029 | transistors |
| output buffer into 20 fF | 0.080 | 0.080 | transistors |
| analog part | 0.897 | 0.408 | transistors, budget at most 1.5 |
| logic | 0.486 | 0.757 | kit's Liberty, routed netlist |
| total | 1.383 | 1.165 | at most 12 |

The DCO's power grew by 2.6 times for three times the width: the ring draws its current at the same frequency, and the taps kept their sizes. The logic took 0.866 mW with the gain servo's RTL (CI run at 8118304) and takes 0.486 mW as the lean logic, with 582 flops in place of 1,090 (design notes, "Lean logic"). Its budget of 0.4 mW is not met.

## Logic layout

The logic top is the one layout on this kit. It goes through the kit's stock OpenROAD flow scripts (`make flow`, `flow/config.mk` and `flow/constraint.sdc`), with synthesis at the slow corner and timing and repair at the slow and fast corners with a 5 % derate. The constraints give ref_clk 4 ns and pclk 2 ns, keep half a reference period for early and a period less 200 ps for count, and exclude only the first flops of the APB crossing's synchronisers from hold timing. Figures of `make flow` and the flow bench in the whole CI run at 454ac0d, with the lean logic, from the flow's own reports, beside those of the CI run at e7e303f, with the gain servo's RTL before it was made lean:

| figure | 454ac0d | e7e303f |
|---|---|---|
| violations after detailed routing | 0 | 0 |
| worst setup slack, slow / fast corner (ns) | 0.080 / 0.838 | 0.112 / 0.855 |
| worst hold slack, slow / fast corner (ns) | 0.035 / 0.023 | 0.061 / 0.024 |
| standard cells (the flow bench's count) | 8,732, of them 582 flops | 13,120, of them 1,090 flops |
| core area (um2) | 1,497 | 2,527 |
| routed netlist against the RTL, lock runs' inputs | 434 reference cycles, 0 mismatches | 434 reference cycles, 0 mismatches |

The flow maps adders onto the kit's full adder, and detailed routing reuses the pin access of the global route. The budgets of the lean logic, 5,000 cells and 20 CPU-minutes for the flow, are not met (design notes, "Lean logic").

![Routed logic, routing layers M2 to M7](img/logic_layout.png)

The picture shows the routing layers M2 (blue), M3 (red), M4 (green), M5 (orange), M6 (violet) and M7 (grey), drawn from the flow's GDS by `make layout-plot` after `make flow` at cd7c1af, which gave the same figures as the CI run at 3b26b8b; it was not redrawn for the servo's RTL or the lean logic.

## Crossings

Each block's shortest bench was also run once at the crossings that the specification's ranges allow (`make crossings` on the quieter DCO, at e7e303f with the counter checks of 1dd4570): ss at -40 C, ff at 0.665 V and 125 C, and each transistor corner with the passives moved the other way. Every block worked at every crossing, and the DCO held its range and band overlap rows there (32.7 % least overlap at ss with the passives at 0.8, the lowest of the four; 1.353 to 6.121 GHz there). The figures are in the design notes.

## Plots

DCO tuning at tt, ss and ff (dco bench, transistors, from the whole CI run at e7e303f):

![DCO tuning at tt, ss and ff](img/dco_tuning.png)

Lock transient at tt: the settling run (behavioural DCO and counter, transistor sampler and output buffer, logic co-simulated) against the model's replay of the same start, and the run in lock on transistors drawn against the settling run's last cycles, both at the servo's scale of 0.64 (lock bench, from the whole CI run at e7e303f):

![Lock transient at tt](img/lock_tt.png)

The same at N = 12 on the DCO before the quieter one, where the servo's scale was 2.09 (lock bench at tt, N = 12, from `make lock-ratios` at 54fd467; transistors for the run in lock; not redrawn on the quieter DCO):

![Lock transient at tt, N = 12](img/lock_tt_n12.png)

Output phase noise in lock by source at ss, at the worst jitter case and the gain servo's scale (model on block-bench parameters from the whole CI run at e7e303f; every curve is an estimate from simulated noise sensitivities):

![Phase noise by source at ss](img/noise_ss.png)
