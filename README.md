# Fundax

Fundax is an integer-N all-digital PLL for the core and interface clocks of a mobile
application processor. It makes 3.5, 3.75, 4.0, 4.25 and 4.5 GHz from a 250 MHz reference
(N = 14 to 18) on ASAP7 at 0.7 V, from -40 to 125 C. The oscillator is a five-stage inverter
ring whose stages are loaded by switched three-transistor XNOR capacitance cells, so the
logic tunes it by switching capacitance: two leg bits and a 5-bit binary bank set the band,
and a 64-cell unit bank takes the loop's fine code. A 16-stage flash TDC compares the
reference with the divider, and a PI filter in SystemVerilog closes the loop once a
reference cycle.

```
 ref --ref_rs--+-- refbuf -- REFB --------+----------------------+--------------------+
       ref_cp                             | clk                  | d                  |
                                          v                      v                    v
            DIV ----------------------> tdc (16 stages)       rtflop (ck = PCLK)   sequencer
             ^                              | q[15:0]             | CKR            (on REFB)
             |                              v                     v                    |
          swallow --cnt[4:0]--------> datapath on CKR: decode, PI filter, lock detect, <--+
          (P = 7, S = N - 14)          code register
             ^    ^ sync                    |
          PCLK    |                   codebuf (one per code bit)
             |    |                         |
          presc23 <-- divbuf <-- dco <---- en, leg[1:0], cap[4:0], fine[63:0]
                                  |
                                  +--> outbuf --> CLKOUT (cload)
```

## Results

The figures below are at the typical corner `tt_0p70v_25c` unless the row says otherwise,
from the signoff run of commit 07970dc (`.ci/run` in a fresh clone with an empty HOME), from
the bench named beside each. "Schematic" means transistors in ngspice on the ASAP7 BSIM-CMG
models, with junction areas on every device; "model" means the edge-by-edge loop model in
`model/` driven around the RTL, fitted to the block benches of the same run; "estimated"
marks noise taken from impulse sensitivity and `.noise`, because ngspice's devices are silent
in transient. The limits are the specification's. Every corner is tabulated in
`doc/figures.md`, generated from the same run. Rows not yet met, and parts not built yet, are
listed in `signoff/pending`, which CI prints.

Commits a4043a2, 8f0b686 and 16cd174, named in some notes as the runs' commits, were made in a
checkout that was lost before they were merged; their changes were committed again as 326911b
to 1b999f4.

| row | limit | figure at tt | source and run |
|---|---|---|---|
| range_low | at most 3.5 GHz | 2.962 GHz | schematic, blocks bench (DCO) |
| range_high | at least 4.5 GHz | 5.994 GHz | schematic, blocks bench (DCO) |
| band_overlap | at least 20 % | 32.89 % (worst of nominal and seeds 1 to 10) | schematic, blocks bench (DCO) |
| power | at most 30 mW | 2.878 mW at 4.5 GHz | schematic, blocks bench (chain) |
| controller power (no row) | | 1.82 mW in LOCKED at N = 18 (budget 1 mW, pending), 4.70 mW with the analog blocks | routed netlist at the TT Liberty corner, estimated from the logic bench's gate-level activity (`make ctrl-power`, `doc/controller_power.md`) |
| lock_typical, lock | 1 | 1 (69 cycles from the first comparison) | settling run: behavioural DCO and dividers, transistor TDC, rtflop and refbuf |
| transistor_count | 1 | 1 | schematic, transistor run (1,425 transistors) |
| transistor_correction | 1 | 1 | schematic, transistor run, started at rest |
| transistor_at_rest | at most 1 LSB | 0 LSB over 8 locked cycles | schematic, transistor run |
| lock_frequency | 3.996 to 4.004 GHz | 4.00022 GHz | schematic, transistor run, 8 locked cycles at rest |
| ref_spur | at most -33 dBc, stretch -35 | -61.6 dBc | schematic, transistor run |
| model_settling, model_overshoot | at most 20 % | 4.6 % and 2.9 % apart (run 13.71 cycles and 15.42 %, model 14.34 cycles and 14.96 %) | model against the transistor run's 20 LSB phase step, chosen by the model's own conditioning (`doc/model.md`) |
| bandwidth_low, bandwidth_high | 6 to 10 MHz | 8.02 to 8.73 MHz | model, after trim, 5 start-ups and 20 channel changes |
| peaking | at most 1.5 dB | 1.34 dB | model, as above |
| lock_time | at most 3 us | 2.60 us | model with the RTL, 5 channels, 16 start phases each |
| relock_time | at most 1.5 us | 1.24 us | model with the RTL, 20 ordered pairs, 4 start phases each |
| jitter (held at ss_0p665v_125c and ss_0p665v_m40c) | at most 5 ps rms, stretch 3.5 | 1.452 and 1.265 ps | model, 10 kHz to 100 MHz at 4.5 GHz; DCO and buffer noise estimated from ISF and .noise (blocks bench) |
| logic_bench | 0 failures | 0 of 530 checks | logic bench, cocotb around the typical model |
| logic_out_of_band | 1 | 1 | logic bench |
| logic_reset | 0 | 0 | Icarus reset test, in the logic bench |
| flow_setup_slow, flow_setup_fast | slack at least 0 | 0.248 and 1.804 ns | routed layout, stock OpenROAD flow at the WC and BC Liberty corners with a 5 % derate (`doc/flow.md`) |
| flow_hold_slow, flow_hold_fast | slack at least 0 | 0.035 and 0.020 ns | routed layout, as above |
| flow_derate, flow_route | at least 5 %, no violation | 5 %, 0 | routed layout, as above |
| area (no limit) | | logic 3070 um2 (27,268 cells), analog about 289 um2 | routed layout; analog estimated from fins and gates (`doc/results/area.md`) |

Every device now carries junction areas and perimeters from its fin count
(`analog/diffusion.sp`), because the kit's cards have no junction section and the devices had
none before. The junctions lowered every DCO band by 6 to 12 % and raised the TDC's LSB by 20
to 26 %, so the ring is 13 % larger with a lighter fixed load, the TDC's chain has faster
stages with a heavier gate load, and the swallow counter's modulus-control gate is wider
(failure notes "Junctions took 4.5 GHz away at ss, 125 C", "TDC LSB above 10 ps at
ss_0p665v_125c with the junctions in" and "Modulus control too late at S = 2 with the
junctions in"). The TDC's and divider's stand-in node capacitors are gone, because the
junctions carry those nodes.

Over the five corners the same run met the range (2.489 to 3.217 GHz at the bottom, 4.919 to
6.679 GHz at the top) and the overlap (26.6 % or more). The transistor run starts at rest: its
fine preset is taken from the DCO bench at the loop deck's own 5 ps step and trtol 7, and the
phase step waits until 8 comparisons in a row have read within +-1 LSB
(`doc/failures/loop-preset-drift.md`). At every corner it stepped after the shortest hold of
8 comparisons, with a locked TDC error of 0 LSB (1 LSB at ff_0p735v_125c), and met the
divider's count, the correction's sign, the output frequency (3.99951 to 4.00046 GHz) and the
reference spur (-57.6 to -68.1 dBc). At ff_0p735v_m40c it had stopped with "timestep too
small" just after the step; the TDC flops' NAND stack nodes now carry a stated 0.24 fF each
(`doc/failures/loop-ff-m40c-step-abort.md`).

The model is compared with the transistor run's response to a positive reference phase step
of 20 TDC LSB. At the earlier 5 LSB the rows' 20 % band was one TDC LSB, so the TDC's dead zone
and the fine bank's one-code limit cycle decided both figures
(`doc/failures/loop-step-overshoot.md`). The bench first runs the model alone from the run's
own start for steps of 8 to 24 LSB with its TDC thresholds moved by -1 to +1 ps and its ring by
-25 to +25 ppm, and prints how far its overshoot and settling move; 20 LSB is the smallest
step that keeps both within +-8 % at every corner (3.7 % at most in this run). Over the five
corners the model's settling was 2.1 to 6.9 % apart from the run's and its overshoot 1.7 to
19.3 % apart, the largest at ss_0p665v_125c and ff_0p735v_m40c, where the model overshoots by
about 0.45 LSB more than the run for a cause not yet found (`doc/model.md`, section Against the
transistor run at every corner). The TDC's splitter is now an always-on transmission gate, so
its true and complement taps stay within 0.70 ps of each other at every corner
(`doc/failures/tdc-splitter-follower.md`); that moved the runs' overshoot by up to 3.9 points
and left 0.7 points of the overshoot row's 20 % at ss_0p665v_125c.

The gain trim now holds the loop filter and fits every unsaturated reading against the
applied codes, so it reads g within 4.1 % of the plant's 1/g from every start phase and band,
and a start-up recounts a tie between two cap codes (`doc/failures/logic-trim-ckr-delay.md`,
`doc/failures/logic-search-tie.md`). Over the five corners the same run's model gave lock times of 2.59 to 2.78 us, relock
times of 1.20 to 1.33 us, bandwidths of 7.61 to 9.20 MHz and peaking of 1.39 dB at most, and
its logic bench gave no miss in 530 checks, among them register writes at seeded instants
across every sequencer state, each trial ending as its writes ask (`doc/logic_bench.md`).

Every row was run again with every local wire's capacitance doubled (`make signoff-2x` on
commit 07970dc, `doc/results/wires_2x.md`, datasheet, Doubled wire loads). The ring moved by
0.2 % at most, bandwidth by -5.5 to +5.2 %, lock time by -3.2 to +2.9 %, jitter by +7.5 % at
ss_0p665v_125c (1.562 ps) and +8.7 % at ss_0p665v_m40c, and the divider's and TDC's power by
about a fifth. Every row met at 1x was met at 2x. Its transistor run at ff_0p735v_m40c was
stopped 33 comparisons after the step by the deck's own check of a pause, whose time had been
rounded to six digits (`doc/failures/loop-ff-m40c-2x-step-abort.md`). With the check mended,
the loop bench there with doubled wires met every row (`make loop CORNER=ff_0p735v_m40c
WIRES=2x` on commit 04433b4, model 15.1 % apart on overshoot and 3.4 % on settling).
Earlier 2x runs found the divider missing N = 16 at both slow corners and the edge-noise
estimate's record ending before DIV rose, both mended
(`doc/failures/divider-mc-late-2x-wires.md`, `doc/failures/edge-noise-early-div.md`). Runs
before the junctions found three more faults, mended too
(`doc/failures/divider-div-runts.md`, `doc/failures/loop-preset-cap-step.md`,
`doc/failures/logic-gear-saturated-pull-in.md`).

The whole loop on transistors from a 30 ps phase error locked at tt in 69 reference cycles
from the first comparison (`make lock-transistor` at commit 20b0ccc, before the junctions,
with a 2 ps step, 6,558 s of CPU, `doc/results/lock_transistor.md`). Each block's shortest
bench meets its rows at the four crossings of the corners' ranges with the junctions in
(`make crossings` on the transmission-gate splitter of commit 07970dc, `doc/results/crossings.md`). Nothing analog is drawn on
ASAP7, so the analog blocks' area is only estimated from their fins and gates on the kit's
design rules, at about 289 um2 (`make area` at commit f5af48c, `doc/results/area.md`). The
logic's routed standard-cell area is 3070 um2 (`doc/flow.md`). The datasheet
(`doc/datasheet.md`) carries the pins, the register map, every row at every corner with its
margin and source, power by block, area, the plots and the integration
notes. Its tables are generated from a signoff run by `make datasheet`.

## Getting started

The machine needs ngspice 45 with OSDI and XSPICE, Verilator, Icarus Verilog, Yosys, the
ASAP7 kit under `$PDK_ROOT`, Python 3.11, and `signoff`, the project's sign-off command
(`signoff help`). Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed is on the pending list. Both commands below install what
is missing first (`scripts/setup.sh`, which also installs the Python packages, cocotb among
them).

| command | what it does |
|---|---|
| `make loop` | the main job: builds the logic for ngspice and runs the closed loop at tt, the settling run beside the transistor run (about half an hour of CPU for the transistor run), then the model's replay of its phase step, printing their figures |
| `make test` | the tests: lint of the logic, the unit tests, then `signoff run signoff/fundax.toml` on every corner, each bench's CPU time and the pending list |

`make release` runs the same sign-off with its release bars, which adds the layout fault
(`derate_swapped`, the SDC's early and late derates swapped) and its whole flow. On commit
03a435a, in a fresh clone with an empty HOME, it ended in SIGNOFF PASS: spec 28 of 28 and all
four faults caught, the layout fault by `flow_derate` reading -5 %. It took 144 minutes
(8,664 s) on a machine shared with other runs, the faults 25 of them. Three items of the
project's own list stood open against it then: the layout fault not yet run through the flow,
the controller's power over its 1 mW budget and the doubled-wire loop bench at ff_0p735v_m40c
without a figure. The layout fault and the 2x figure were closed after it (commits 94bb342 and
71080a7). The controller's first attempt, 15 clock gates at 0.732 mW, froze the fine code in
the loop benches and was taken out again (commit 15fef1a), so `controller-power` is the one
item in `signoff/pending`.

`make test` took 77 minutes (4,603 s) on 8 cores in the signoff run of commit 4284432, and 76
minutes (4,578 s) on commit c70198f, and 85 minutes (5,105 s) on commit 701d9d9, each with
nothing else on the machine, against an aim of 30, a budget of 100 and a limit of 120. The run above, on commit 07970dc, took 143 minutes (8,605 s)
because the doubled-wire signoff run, the crossings, the TDC threshold-offset runs and the
controller's power ran beside it for most of its length. Its benches took about 560
CPU-minutes. The loop benches set most of its length: each took 53 to 68 CPU-minutes a corner
(preset and fit 6, settling run 12 to 16, transistor run 35 to 46), against budgets of 60 and
45, which the loop bench at ff_0p735v_m40c (68 and 46 CPU-minutes) exceeded on the loaded
machine; on the unloaded run of commit 4284432 it took 57 and 39. Of each transistor run, 3.5
to 3.7 CPU-minutes came before the ring starts and 8.5 to 10.4 before ALIGN's release. That part is set by the design, not by the bench: the ring starts
once the register bus has carried the preset codes and the enable through the settings
crossing's two transfers, 53 ns into the run in an Icarus trial of the logic alone (not kept
in the project), and the deck already writes the registers as early as the bus takes them. The blocks bench took 21 CPU-minutes at the fast corners,
36 to 37 at the slow corners, where the DCO and buffer noise for the jitter row are estimated,
and 41 at tt, where the chain and the TDC threshold-offset run are held, against a budget of
20, so it is over its budget at every corner. The logic bench took 19 CPU-minutes. signoff
starts the flow bench (94 CPU-minutes on 8 threads) once a corner bench has finished; in the
unloaded run of commit 4284432 it started 46 minutes in and ended 26 minutes later, just after the last loop bench. The three
faults took 5.0 minutes of wall time together, and the
layout fault, which reruns the whole flow, runs only with `--release`.

Other targets: `make blocks` and `make logic` (the block benches with the model, and the
logic bench, at one corner, `CORNER=...`), `make logic-cases` (named logic bench cases around
a fixed plant, `CASES=...`), `make release` (the signoff run with its release bars, which also
runs the layout fault through the whole flow), `make signoff-2x` (every row with doubled wire
loads), `make lock-transistor` (the whole loop on transistors from a phase error to lock,
about two hours of CPU), `make crossings` (each block's shortest bench at the crossings),
`make tuning` (the DCO tuning table), `make tuning-plot` (its curves and table in `doc/`,
`RUN=<commit>`), `make area` (the analog blocks' estimated area), `make ctrl-power FLOW=<flow folder>` (the
routed controller's power from the logic bench's gate-level activity), `make dco-channels` (whether
the DCO's bands reach every
channel at one corner), `make divider-model` (the divider bench at one corner, then the model
with the RTL from its figures and that corner's saved DCO table and TDC, judged on the model
rows) and `make tdc-mismatch`, and `make flow` (the logic through the kit's stock OpenROAD flow, with
its figures, `doc/flow.md`) and `make flow-png` (the routed logic's picture). Runs go to
`build/`, which is never committed.

## Repository

| folder | contents |
|---|---|
| `analog/` | one hand-written SPICE subcircuit a block |
| `benches/` | ngspice decks, behavioural stand-ins for the settling run, d_cosim wrappers |
| `rtl/` | the logic in SystemVerilog |
| `flow/` | the logic's OpenROAD flow: script, ORFS configuration, SDC and hooks |
| `model/` | the edge-by-edge loop model and its z-domain view (Python) |
| `tb/` | the cocotb bench of the logic around the model, and the Icarus reset test |
| `scripts/fundax/` | bench runners and measurements (Python) |
| `signoff/` | the sign-off configuration, the locked limits copy, the pending list |
| `tests/` | unit tests (`tests/cases/` holds their inputs, `tests/faults/` the planted test bugs) |
| `doc/` | datasheet, design review table, loop-filter notes, design failure notes |
