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

Every figure below is from the schematic (transistors in ngspice with the ASAP7 BSIM-CMG
models) at the typical corner `tt_0p70v_25c`, from the bench named beside it, except the
settling run, whose DCO and dividers are behavioural models fitted to this corner's
benches. The locked limits are the specification's. Rows not yet met, and the parts not
built yet, are listed in `signoff/pending`, which CI prints. The other corners are
tabulated in `doc/figures.md`; there the top of the DCO's range at ss_0p665v_125c
(4.31 GHz) misses range_high.

| row | limit | figure | run |
|---|---|---|---|
| range_low | at most 3.5 GHz | 2.93 GHz | blocks, DCO bench |
| range_high | at least 4.5 GHz | 5.52 GHz | blocks, DCO bench |
| band_overlap | at least 20 % | 39.8 % (worst of nominal and seeds 1 to 10) | blocks, DCO bench |
| power | at most 30 mW | 2.01 mW at 4.5 GHz | blocks, chain bench |
| lock_typical | 1 | 1, locked 71 cycles after the first comparison from a 30.0 ps start | loop, settling run |
| transistor_count | 1 | pending in CI; 1 in the recorded run (doc/results) | loop, transistor run |
| transistor_correction | 1 | pending in CI; 1 in the recorded run | loop, transistor run |
| lock_frequency | 3.996 to 4.004 GHz | pending in CI; 4.0013 GHz in the recorded run, which had not settled to +-1 LSB before the step | loop, transistor run |
| ref_spur | at most -33 dBc | pending in CI; -68.9 dBc in the recorded run | loop, transistor run |
| bandwidth, peaking, lock and relock time, jitter | | pending | the loop model is not built yet |

The datasheet (`doc/datasheet.md`) carries the block figures and their runs.

## Getting started

The machine needs ngspice 45 with OSDI and XSPICE, Verilator, Icarus Verilog, Yosys, the
ASAP7 kit under `$PDK_ROOT`, Python 3.11, and `signoff`, the project's sign-off command
(`signoff help`). Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed is on the pending list. Both commands below install what
is missing first (`scripts/setup.sh`).

| command | what it does |
|---|---|
| `make loop` | the main job: builds the logic for ngspice and runs the closed loop at tt, the settling run and then the transistor run (about an hour of CPU), printing their figures |
| `make test` | the tests: lint of the logic, the unit tests, then `signoff run signoff/fundax.toml` on every corner, each bench's CPU time and the pending list |

The signed-off loop bench runs the settling run at every corner but not the transistor
run, which takes about an hour of CPU a corner at the 2 ps step it needs, so the four rows
that it carries stay in `signoff/pending` until its cost comes down.

Other targets: `make blocks` (the block benches at one corner, `CORNER=...`),
`make signoff-2x` (every row with doubled wire loads), `make lock-transistor` (the whole
loop on transistors from a phase error to lock, about an hour or more of CPU), `make tuning`
(the DCO tuning table). Runs go to `build/`, which is never committed.

## Repository

| folder | contents |
|---|---|
| `analog/` | one hand-written SPICE subcircuit a block |
| `benches/` | ngspice decks, behavioural stand-ins for the settling run, d_cosim wrappers |
| `rtl/` | the logic in SystemVerilog |
| `scripts/fundax/` | bench runners and measurements (Python) |
| `signoff/` | the sign-off configuration, the locked limits copy, the pending list |
| `tests/` | unit tests of the measurements (`tests/cases/` holds their inputs) |
| `doc/` | datasheet, design review table, loop-filter notes, design failure notes |
