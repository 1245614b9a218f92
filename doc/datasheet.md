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
| lock | out | the loop is in the phase loop and has not slipped for 64 reference cycles |
| pclk, presetn | in | APB clock, up to 500 MHz, asynchronous to the reference, and its reset |
| psel, penable, pwrite, paddr[5:0], pwdata[15:0] | in | APB completer port |
| prdata[15:0], pready | out | APB read data and ready |

## Integration

The IP is two parts that the chip team places side by side. The analog top `echlock_analog` (`cells/echlock_analog.sp`) holds the bias, DCO, sampler, counter and output buffer. The logic top `echlock_logic` (`rtl/echlock_logic.sv`) holds the registers, sequencer, loop filter and lock detector, and is synthesised with the chip's logic.

| analog pin | logic pin | signal |
|---|---|---|
| ref | | 250 MHz reference in, buffered inside the sampler |
| ref_clk | ref_clk | reference after the sampler's buffer, clocks the logic |
| early | early | sampler decision, 1 when the DCO leads the reference, retimed on the reference's falling edge |
| count0 to count5 | count[5:0] | free-running count of DCO cycles, captured 100 to 200 ps after each reference rising edge |
| en | en | DCO and bias enable |
| band0 to band6 | band[6:0] | band code, a 1 removes that bit's capacitance |
| fine0 to fine62 | fine[62:0] | thermometer fine code, fine0 first |
| clk_out | | output clock into up to 20 fF |

Constraints for the logic's implementation:
- ref_clk is 250 MHz. pclk is asynchronous to it and may run at up to 500 MHz. The APB crossing goes through two-flop synchronisers on a four-phase handshake, so only those synchronisers' first flops may be excluded from timing.
- count[5:0] changes 100 to 200 ps after the reference's rising edge, and the logic takes it on the falling edge. early changes on the falling edge, and the logic uses it at the next rising edge. Both inputs, and the paths from the logic's falling-edge flops, therefore have half a reference period (2 ns), which the constraints must state.
- band[6:0] and fine[62:0] feed the DCO's code drivers directly. A code may change in any reference cycle, and the DCO settles within 0.25 ns.

## Start-up sequence

1. With rst_n low the DCO is disabled, the band is the BAND register (64 after reset), F is the FINE register (code 32.0) and lock is low.
2. After rst_n rises the logic leaves reset on the second reference edge. An APB access made before the pclk side has seen that release (about two reference cycles and four pclk cycles) completes with pready and has no effect, so software must wait that long, or read CTRL back, before relying on its first write.
3. Software sets the ratio N (12 to 18) and, where needed, the gains, and then sets CTRL.enable. The DCO starts, and the sequencer waits 16 reference cycles.
4. Band search (auto mode). The band bits are tried MSB first with the fine code held at 32. Each trial waits 2 cycles and sums 64 counts, taken in half DCO cycles with the sampler's decision at both ends of the window, against 128 N. Bands b and b + 1 are both measured and the nearer is kept. Codes 16 and 48 of that band are then measured, which gives the fine curve through three points. If the code that gives N times the reference lies above 56 in band b or below 2 in band b + 1, the other band's codes 16 and 48 are measured too and it is taken instead. The search takes about 740 reference cycles, and about 150 more when it changes band.
5. Tracking starts at the code interpolated on that curve with the weight w at 0 (frequency loop). While the count equals N for M consecutive cycles (M = 8) and the sign sum over 16 cycles stays within the threshold (6), w rises by 1/16 every M cycles, and the total proportional gain stays K_P.
6. lock rises when w reaches 16 (phase loop) and no slip has occurred for 64 cycles. STATUS.cal_done is set when the search ends.

The model puts the cold start, from reset to lock, within 1,500 reference cycles (6 µs) at every corner, and the results table gives the worst case.

In lock, a cycle whose count differs from N is a slip: w returns to 0 at once, lock falls, and the STATUS slip count counts it. A count that differs from N by 2 or more is taken as a phase jump, so it adds no count term to F. When F's integral part saturates at either end of the fine bank, the band steps by one toward that end and F moves to the code of equal frequency on the measured curve. STATUS.cal_fail is set, with w held at 0 and lock low, when bands b − 1, b and b + 1 have all saturated, or after four band steps without lock in between.

## Modes

| CTRL.mode | mode | behaviour |
|---|---|---|
| 0 | auto | band search, then the frequency loop and the handover to the phase loop, with band steps on saturation |
| 1 | manual band, loop closed | the band is BAND, tracking starts at FINE with w at HANDOVER's start weight, and the band never steps |
| 2 | open loop | the band is BAND and F is FINE (its fraction through the delta-sigma modulator), with no loop update; lock stays low |
| 3 | reserved | acts as auto |

A write to CTRL that changes the ratio or the mode or sets restart, any write to BAND, and a write to FINE in modes 1 and 2, restart the sequencer from step 3 above. Writes to GAIN and HANDOVER take effect at once.

## Registers

Registers are 16 bits wide at byte addresses on paddr[5:0]. Any other address reads 0 and ignores writes.

| address | register | bits | field | access | reset |
|---|---|---|---|---|---|
| 0x00 | CTRL | 0 | enable | RW | 0 |
| | | 2:1 | mode (table above) | RW | 0 |
| | | 7:3 | ratio N | RW | 18 |
| | | 8 | restart | write 1, reads 0 | 0 |
| 0x04 | GAIN | 7:0 | K_P, in 1/256 of a fine code | RW | 192 |
| | | 15:8 | K_I, in 1/256 of a fine code | RW | 16 |
| 0x08 | HANDOVER | 5:0 | M, cycles a weight step | RW | 8 |
| | | 10:6 | sign threshold over 16 cycles | RW | 6 |
| | | 15:11 | start weight in manual mode (above 16 is stored as 16) | RW | 0 |
| 0x0C | BAND | 6:0 | write: band override; read: current band | RW | 64 |
| 0x10 | FINE | 13:0 | write: F override, 6.8 unsigned; read: current F | RW | 0x2000 |
| 0x14 | STATUS | 0 | lock | RO | 0 |
| | | 1 | cal_done | RO | 0 |
| | | 2 | cal_fail | RO | 0 |
| | | 7:3 | w, in sixteenths | RO | 0 |
| | | 10:8 | band steps since the last lock | RO | 0 |
| | | 15:11 | slips in lock, saturating at 31, cleared on restart | RO | 0 |

An access is captured on pclk with pready low and completes in 5 pclk cycles at 10 MHz, 6 at 100 MHz and 11 to 17 at 500 MHz (logic bench). pclk and ref_clk are asynchronous. presetn alone never writes or replays an access, and rst_n alone resets the registers and replays nothing.

