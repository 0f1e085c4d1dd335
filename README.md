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
from the signoff run of commit 35b00ed (`.ci/run` in a fresh clone with an empty HOME), from
the bench named beside each. "Schematic" means transistors in ngspice on the ASAP7 BSIM-CMG
models; "model" means the edge-by-edge loop model in `model/` driven around the RTL, fitted to
the block benches of the same run; "estimated" marks noise taken from impulse sensitivity and
`.noise`, because ngspice's devices are silent in transient. The limits are the
specification's. Every corner is tabulated in `doc/figures.md`, generated from the same run.
Rows not yet met, and parts not built yet, are listed in `signoff/pending`, which CI prints.

| row | limit | figure at tt | source and run |
|---|---|---|---|
| range_low | at most 3.5 GHz | 2.886 GHz | schematic, blocks bench (DCO) |
| range_high | at least 4.5 GHz | 5.803 GHz | schematic, blocks bench (DCO) |
| band_overlap | at least 20 % | 31.62 % (worst of nominal and seeds 1 to 10) | schematic, blocks bench (DCO) |
| power | at most 30 mW | 2.583 mW at 4.5 GHz | schematic, blocks bench (chain) |
| lock_typical, lock | 1 | 1 (69 cycles from the first comparison) | settling run: behavioural DCO and dividers, transistor TDC, rtflop and refbuf |
| transistor_count | 1 | 1 | schematic, transistor run (1,356 transistors) |
| transistor_correction | 1 | 1 | schematic, transistor run |
| lock_frequency | 3.996 to 4.004 GHz | 3.99921 GHz | schematic, transistor run, 16 locked cycles |
| ref_spur | at most -33 dBc | -71.0 dBc | schematic, transistor run |
| model_settling | at most 20 % | 13.0 % (6.76 against 7.77 cycles) | model against the transistor run's 5 LSB step |
| model_overshoot | at most 20 % | 118 % (17.3 against 7.9 %), not met | model against the transistor run's 5 LSB step |
| bandwidth_low, bandwidth_high | 6 to 10 MHz | 7.789 to 9.108 MHz | model, after trim, 5 start-ups and 20 channel changes |
| peaking | at most 1.5 dB | 1.368 dB | model, as above |
| lock_time | at most 3 us | 2.270 us | model with the RTL, 5 channels, 16 start phases each |
| relock_time | at most 1.5 us | 1.205 us | model with the RTL, 20 ordered pairs, 4 start phases each |
| jitter (held at ss_0p665v_125c and ss_0p665v_m40c) | at most 5 ps rms, stretch 3.5 | 1.549 and 1.408 ps | model, 10 kHz to 100 MHz at 4.5 GHz; DCO and buffer noise estimated from ISF and .noise (blocks bench) |
| logic_bench | 0 failures | 2 (not met) | logic bench, cocotb around the typical model |
| logic_out_of_band | 1 | 1 | logic bench |
| logic_reset | 0 | 0 | Icarus reset test, in the logic bench |
| flow rows | | pending | the logic has not been through the OpenROAD flow |

At the other corners the same run met every row above except these. The loop bench at
ff_0p735v_m40c stopped in its transistor run with "timestep too small" at 167.8 ns, so no loop
row had a figure there. The cause was a bare stack node of the swallow counter's next-state
gates. With 1 fF on those nodes the run at ff_0p735v_m40c ran through by hand (commit
343c375), but in the signoff run of commit 4d0ad66 the transistor run at ff_0p735v_125c
stopped in the same way on the DCO's bare xnorcap nodes and the divider missed its count at
the slow corners' top frequency, so the capacitors are out again and the ff_0p735v_m40c stop
stands (`doc/failures/loop-ff-cold-divider-stack-nodes.md`). The transistor runs at ss_0p665v_125c and
ss_0p665v_m40c drifted 3 and 5 LSB off lock over their 16 locked cycles, because the fine
preset sits codes away from the loop deck's ring (`doc/failures/loop-preset-drift.md`), so
`transistor_correction` missed there. The model's overshoot is 52 to 118 % away from the
transistor runs' at tt and the slow corners. There the overshoot is a fraction of a TDC LSB,
set by that pull-in and by the loop's one-code limit cycle, and no model that is not fitted to
the step can follow it within 20 % (failure note "Model overshoot after the phase step set by
sub-LSB details"). The lock time is 2.27 to 2.36 us and the relock
time 1.17 to 1.37 us over the corners.

With every local wire's capacitance doubled, the ring hardly moves and the divider and TDC slow
by about a quarter (datasheet, Doubled wire loads). The doubled-wire run of commit 4ff4e79 found
three faults, mended since: pulses on DIV while low, which started three transistor runs off
lock (`doc/failures/divider-div-runts.md`), a loop preset outside 16 to 48
(`doc/failures/loop-preset-cap-step.md`) and a start-up gear that ended inside a saturated
pull-in, which took the lock time to 3.03 us at ss_0p665v_125c
(`doc/failures/logic-gear-saturated-pull-in.md`). The whole doubled-wire table on the mended
design is not made yet.

The whole loop on transistors from a 30 ps phase error locked at tt in 69 reference cycles
from the first comparison (`make lock-transistor` at commit 20b0ccc with a 2 ps step,
6,558 s of CPU, `doc/results/lock_transistor.md`). Each block's shortest bench meets its
rows at the four crossings of the corners' ranges (`make crossings`,
`doc/results/crossings.md`). No area is given, because nothing analog is drawn on ASAP7 and
the logic has not been through the flow. The datasheet (`doc/datasheet.md`) carries the
block figures, the jitter by source and their runs.

## Getting started

The machine needs ngspice 45 with OSDI and XSPICE, Verilator, Icarus Verilog, Yosys, the
ASAP7 kit under `$PDK_ROOT`, Python 3.11, and `signoff`, the project's sign-off command
(`signoff help`). Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed is on the pending list. Both commands below install what
is missing first (`scripts/setup.sh`, which also installs the Python packages, cocotb among
them).

| command | what it does |
|---|---|
| `make loop` | the main job: builds the logic for ngspice and runs the closed loop at tt, the settling run beside the transistor run (about an hour of CPU for the transistor run), then the model's replay of its phase step, printing their figures |
| `make test` | the tests: lint of the logic, the unit tests, then `signoff run signoff/fundax.toml` on every corner, each bench's CPU time and the pending list |

`make test` took 81 minutes on 8 cores in the run above (433 CPU-minutes), against an aim of
30, and so stays inside the 120-minute limit. The loop benches set its length. Each takes 53
to 66 CPU-minutes a corner (transistor run 39 to 52, settling run about 10, preset about 5),
against budgets of 70 and 50. The blocks bench takes 17 to 18 CPU-minutes at the fast corners,
29 to 31 at the slow corners, where the DCO and buffer noise for the jitter row are estimated,
and 32 at tt, where the chain and the TDC threshold-offset run are held, against 15. It runs
the TDC, the DCO's seeds and the noise estimates beside its other runs. The logic bench takes
15 CPU-minutes, and the two faults about 2 minutes.

Other targets: `make blocks` and `make logic` (the block benches with the model, and the
logic bench, at one corner, `CORNER=...`), `make logic-cases` (named logic bench cases around
a fixed plant, `CASES=...`), `make signoff-2x` (every row with doubled wire
loads), `make lock-transistor` (the whole loop on transistors from a phase error to lock,
about two hours of CPU), `make crossings` (each block's shortest bench at the crossings),
`make tuning` (the DCO tuning table), `make dco-channels` (whether the DCO's bands reach every
channel at one corner) and `make tdc-mismatch`. Runs go to `build/`, which is
never committed.

## Repository

| folder | contents |
|---|---|
| `analog/` | one hand-written SPICE subcircuit a block |
| `benches/` | ngspice decks, behavioural stand-ins for the settling run, d_cosim wrappers |
| `rtl/` | the logic in SystemVerilog |
| `model/` | the edge-by-edge loop model and its z-domain view (Python) |
| `tb/` | the cocotb bench of the logic around the model, and the Icarus reset test |
| `scripts/fundax/` | bench runners and measurements (Python) |
| `signoff/` | the sign-off configuration, the locked limits copy, the pending list |
| `tests/` | unit tests (`tests/cases/` holds their inputs, `tests/faults/` the planted test bugs) |
| `doc/` | datasheet, design review table, loop-filter notes, design failure notes |
