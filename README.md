# echlock

echlock is a clock generator IP for the PHY of a wide stacked-memory interface. It multiplies a 250 MHz reference by an integer ratio N of 12 to 18 and delivers 3.0 to 4.5 GHz into a 20 fF load, on ASAP7 at 0.7 V. It is a bang-bang digital PLL: a TSPC flop samples a three-stage ring DCO directly with the reference, so the phase path has no divider, and a TSPC counter counts DCO cycles in each reference period for a frequency loop. The loop logic moves the loop from the frequency loop to the bang-bang phase loop in weight steps of one sixteenth while the total proportional gain stays constant, and moves it back at once when the counter shows a cycle slip.

The analog blocks are hand-written SPICE on the kit's BSIM-CMG devices, simulated in ngspice. The loop logic is synthesisable SystemVerilog, co-simulated with the transistors through ngspice's d_cosim and Icarus.

## Block diagram

```
                 +-------------+   ref_clk               +-----------------------+
ref ------------>|   sampler   |------------------------>|  loop logic, 250 MHz  |
                 |  TSPC flop, |   early                 |  PI filter, handover  |
                 |  retiming   |------------------------>|  weight, delta-sigma  |
                 +-------------+                         |  thermometer decoder  |
                        ^ ck_smp        count[5:0]       |                       |
                        |          +-------------+------>|                       |
+------+  vbp   +---------------+  |   counter   |       +-----------------------+
| bias |------->|      DCO      |->| retimer,    |             |           |
+------+        | 3-stage ring, |  | 6-bit TSPC, |             | band[6:0] | fine[62:0]
                | 7-bit bands,  |  | capture     |             v           v
                | 63-unit fine  |  +-------------+        (DCO code inputs, one driver each)
                +---------------+  ck_cnt
                        | ck_out
                        v
                 +-------------+
                 |   outbuf    |----> clk_out (20 fF)
                 +-------------+
```

| block | file | what it holds |
|---|---|---|
| bias | `cells/bias.sp` | current mirror from a resistor, feeding the ring's PMOS header |
| dco | `cells/dco.sp` | three lightly starved stages, 7-bit binary band bank of MOS capacitors, 63-unit fine bank through a resistor DAC into varactors, three equal taps |
| sampler | `cells/sampler.sp` | reference buffer, TSPC sampling flop on the reference's rising edge, retiming flop on its falling edge |
| counter | `cells/counter.sp` | reference retimed on the DCO's falling edge, free-running 6-bit synchronous TSPC counter, capture register |
| outbuf | `cells/outbuf.sp` | four tapered inverters into 20 fF |
| analog top | `cells/echlock_analog.sp` | the five blocks wired together |
| loop logic | `rtl/loop_filter.sv` | loop filter with the handover weighting, delta-sigma modulator and thermometer decoder |
| co-simulation wrapper | `rtl/cosim_loop.sv` | the loop logic with its settings as parameters, for d_cosim |

## Results

Every figure below comes from transistor-level schematics (no layout is drawn). The dco figures come from runs of `signoff sim signoff/echlock.toml dco --corner C`, and the lock figures from the lock bench in a whole `signoff run` of this design on a clean clone. The lock runs are noiseless, so their jitter is deterministic jitter only. Rows that need the z-domain model, the mismatch bench, the power bench or the rest of the logic are not built yet and stand in `signoff/pending`.

| row of the specification | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| lowest frequency of the slowest band | at most 2.9 GHz | 1.957 | 1.442 | 2.526 | dco |
| highest frequency of the fastest band | at least 4.6 GHz | 7.829 | 5.822 | 10.18 | dco |
| least overlap of adjacent bands | at least 10 % | 40.3 | 28.7 | 49.5 | dco |
| lock on transistors from a preset phase error | locked | locked | locked | does not run | lock |
| deterministic jitter in lock | at most 10 ps p-p | 6.91 | 8.34 | none | lock |
| reference spur in lock | at most -35 dBc | -70.7 | -72.1 | none | lock |

| other figure | tt | ss | ff | bench |
|---|---|---|---|---|
| fine step at 4.5 GHz (plan: 0.5 to 1.5 MHz) | 1.80 MHz | 2.09 MHz | 1.62 MHz | dco |
| least fine span over a band step (plan: at least 1.33) | 1.67 | 1.40 | 1.98 | dco |
| initial phase error, DCO ahead | 0.275 UI | 0.294 UI | | lock |
| cycles to settle within 0.05 UI | 50 | 50 | | lock |
| lock preset (band, fine) | 95, 25.20 | 115, 14.59 | | lock |
| CPU time a reference cycle, whole loop | 17.5 s | 14.7 s | | lock |

The lock at tt runs the whole loop on transistors (bias, DCO, sampler, counter and output buffer, 464 devices) with the loop logic in d_cosim, from a lead of 0.275 UI in the phase loop. It settles in 50 reference cycles and then holds a limit cycle of six to seven cycles. The ss run locks the same way. At ff the lock bench cannot run yet (ngspice stops in the start-up runs), and its rows stand in `signoff/pending` with the attempts in `doc/design_notes.md`.

![DCO tuning at tt](doc/img/dco_tuning_tt.png)

![Lock transient at tt](doc/img/lock_tt.png)

## Benches

| bench | file | what it shows |
|---|---|---|
| dco | `benches/dco.sp`, `benches/dco_post.py` | one transient through every band at fine 0 and fine 63, 2.4 ns a point; the range, the least band overlap, the fine step at 4.5 GHz and the fine span over a band step |
| lock | `benches/lock.py` | the whole loop on transistors with the logic co-simulated, N = 18, from a phase error of at least a quarter output period, in the phase loop |
| sampler, counter, outbuf | `benches/*.sp` | each block on its own, for design (no row of the specification uses them) |

The lock bench first finds its presets on the corner's transistors. Start-up runs of the whole loop with the reference held low measure the DCO frequency with every real load on it, a binary search over the band bits at fine code 32 finds the two bands around 4.5 GHz, fine codes 16 and 48 give each one's slope, and the band whose preset lies nearest code 24 is taken, because the fine curve is steepest in its lower half. One or two more runs correct the fine preset. It then starts the reference so that the DCO leads the sampling instant by about 0.28 UI and runs 110 reference cycles at a 4 ps step, with K_P = 192 and K_I = 16 (in 1/256 of a fine code). From the output and reference edges it prints:

- `locked` = 1 when, over the last 32 reference cycles, every cycle holds exactly 18 output edges (counted in windows whose edges sit half an output period from the lock point), the sampler's decision takes both values with no run of more than 8 equal decisions, the output phase at the reference edges spans at most 0.1 UI, and the phase has settled before that window begins; and when the measured initial phase error is at least 0.25 UI.
- `settle_cycles`, the first cycle after which the phase stays within 0.05 UI of its mean over the last 32 cycles.
- `dj_pp_ps`, the peak-to-peak time interval error of the output edges over the last 32 cycles against an ideal 4.5 GHz clock. The run is noiseless, so this is deterministic jitter only.
- `ref_spur_dbc`, the phase modulation of the output edges at 250 MHz over the same window, as a single-sideband level.

## Use

Two commands do all the set-up on a fresh machine of this kind (ngspice 45 with OSDI, Icarus, Verilator and the ASAP7 kit under `$PDK_ROOT`), including a Python virtual environment with numpy, scipy, control, matplotlib, pytest and cocotb from PyPI:

- `make lock` runs the closed loop on transistors at tt, N = 18, and writes the lock transient plot `doc/img/lock_tt.png`.
- `make test` passes the tests: the measurement code's unit tests, the RTL testbench and the tuning-table reader.

`make dco` runs the DCO bench at tt and redraws `doc/img/dco_tuning_tt.png`, and `make behavioural` closes the loop on behavioural blocks with the real RTL in about a minute.

## Sign-off

The project needs `signoff`, the command that judges every row of the specification on the project's own benches (`signoff help`). Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure on the list `signoff/pending`, which names each row, part and fault of the specification that is not built or not met yet, with its reason. CI (`.ci/run`) builds everything, runs `make test`, runs `signoff run signoff/echlock.toml` whole and prints `signoff/pending`.

The design notes (`doc/design_notes.md`) keep each design failure with its cause and fix and the timing runs, and `doc/design_review.rst` keeps the review findings and what covers each.
