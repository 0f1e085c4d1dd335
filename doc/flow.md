# Logic flow

The logic (`pll_ctrl` and the modules under `rtl/`) goes through the kit's stock
OpenROAD-flow-scripts on ASAP7, from Yosys synthesis through floorplan, placement, clock tree
and routing to the final report. `flow/run.sh` starts the flow's own Makefile with
`flow/config.mk` and the constraints in `flow/pll_ctrl.sdc`, and keeps its work, logs, reports
and results under `build/flow/`. `make flow` runs it and then prints the figures that
`scripts/fundax/flowreport.py` reads from the flow's final reports, and the signoff bench
`flow` runs the same command. `make flow-png` draws the last run's final GDS into
`doc/flow_pll_ctrl.png` (`scripts/fundax/flowpng.py`).

## Clocks

| clock | port | period | rate | source |
|---|---|---|---|---|
| refb | `refb` | 4000 ps | 250 MHz | the reference, buffered |
| ckr | `ckr` | 4000 ps | 250 MHz | REFB retimed by a flop on the prescaler clock |
| pclk | `pclk` | 5000 ps | 200 MHz | the processor's register-bus clock |

In silicon CKR is REFB retimed by a prescaler-clock flop, so its phase against REFB moves with
the DCO. At the logic's ports it is an input clock of its own and is treated as unrelated to
REFB. We take pclk at 200 MHz, a usual rate for a peripheral bus beside a processor. The
register bus does not depend on it, so a slower pclk only adds slack.

## Crossings

The design crosses clocks in two ways only (Architecture, Logic). Words go by request and
acknowledge in `control_crossing`, where the sender holds the word until the acknowledge comes
back, so the word is stable for at least two receiving cycles before it is copied. Single flags
go through the two-flop `bit_sync`. Every path from one clock to another is therefore either a
held word into its receiving register or the first flop of a synchroniser.

| from | to | what crosses | bound |
|---|---|---|---|
| pclk | refb | register settings (`regs`), acknowledge of the live values | 4000 ps |
| refb | pclk | live values for reads, acknowledge of the settings | 5000 ps |
| refb | ckr | commands to the datapath, acknowledge of the report | 4000 ps |
| ckr | refb | report word, lock, settled and loss-of-lock flags, watchdog toggle, acknowledge of the commands | 4000 ps |

Each pair of clocks gets `set_max_delay -ignore_clock_latency` of one receiving period and
`set_false_path -hold`. The bound keeps the held word's skew across its bits, and the time a
synchroniser's first flop has to settle, within one cycle of the receiving clock. Leaving the
paths unconstrained would let placement stretch them without limit. Hold is not checked,
because a held word does not change while it is copied and a synchroniser tolerates a
violation by design. pclk and ckr share no path, so they need no exception.

The reset input `rst_n` is asserted asynchronously and released by a `reset_sync` in each
domain, so it is a false path. The synchronised resets are timed by recovery and removal checks
in their own domain.

## Input and output delays

| ports | clock | delay | share of the period |
|---|---|---|---|
| `address`, `write`, `write_data` (in) | pclk | 1500 ps | 30 % |
| `read_data` (out) | pclk | 1500 ps | 30 % |
| `cnt`, `q` (in) | ckr | 1000 ps | 25 % |
| `leg`, `cap`, `fine` (out) | ckr | 1000 ps | 25 % |
| `en`, `sync`, `s` (out) | refb | 1000 ps | 25 % |
| `fine_code`, `error`, `locked`, `geared` (out) | ckr | 1000 ps | 25 % |
| `state` (out) | refb | 1000 ps | 25 % |

The bus's share is larger because the processor's own logic sits on both sides of the bus.
`read_data` is a multiplexer on `address`, so a read has 2000 ps from address to data.

## Corners and derate

The flow maps, places and repairs against two Liberty corners of the kit's cells at once.

| corner | Liberty | process, supply, temperature |
|---|---|---|
| slow | `WC_NLDM_LIB_FILES` | SS, 0.63 V, 100 C |
| fast | `BC_NLDM_LIB_FILES` | FF, 0.77 V, 25 C |

Synthesis maps at the slow corner (`CORNER = WC`). The SDC applies an on-chip-variation
derate of 5 % to every delay (`set_timing_derate -early 0.95` and `-late 1.05`). Because it
sits in the SDC, every step of the flow reads it and writes it into the SDC it passes on, and
the parser takes the derate from the SDC that the final report read.

## Settings that differ from stock

| setting | value | reason |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | `slang` | the RTL is SystemVerilog with packages and structs |
| `CORNER` | `WC` | the platform's default is the fast corner, which would size the logic too small |
| `CORNERS`, `SLOW_LIB_FILES`, `FAST_LIB_FILES` | `slow fast` | repair sees setup at the slow corner and hold at the fast one |
| `ASAP7_USE_VT` | `SLVT` | RVT misses 250 MHz at the slow corner by 1.8 ns, LVT by 0.3 ns |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 45 %, 0.60 | a modest density that routes without detours |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, `flow/post_cts.tcl` | repair after the tree on propagated clocks |
| `HOLD_SLACK_MARGIN` | 20 ps | hold margin for the change from placement to routed parasitics |
| `SKIP_LAST_GASP` | 1 | keeps the repair short |
| `POST_FINAL_REPORT_TCL` | `flow/final_corners.tcl` | worst slack at each corner |

The slow-corner miss comes from the sequencer's band and gain arithmetic on REFB (the RELOCK
prediction from the count, the slope and the leg ratios), about 130 cells deep, and from the
loop filter's multiply into the fine code on CKR. We measured it with OpenSTA on the
synthesised netlist at the slow corner before placement, with each threshold's cells swapped
in: the worst REFB path is 5.75 ns with RVT, 4.26 ns with LVT and 3.47 ns with SLVT against a
period of 4 ns. With RVT, repair after the clock tree moved the worst slack only from -1.66 to
-1.61 ns before the run was stopped, so the block uses SLVT throughout, at the cost of leakage.

`flow/post_cts.tcl` sets `::clock_tree_built`, which makes the SDC propagate the clocks, reads
the SDC again, repairs setup and hold, and legalises the placement. The SDC path is passed as
`FUNDAX_SDC`, because the flow unsets `SDC_FILE` by then. `flow/final_corners.tcl` runs in the
final report step, on the parasitics extracted from the routed layout, and writes the worst
setup and hold slack of each corner to `6_corners.rpt`.

## Figures

`scripts/fundax/flowreport.py` reads the final step's metrics (`6_report.json`), the corner
report, the SDC that the final step read, the detailed router's log and marker file, and the
CPU time line of every step's log. It fails when any of them is missing or a line in them is
not understood, and when the corner report's worst slack differs from the flow's own.

| figure | source |
|---|---|
| `flow_setup_slack_slow_ns`, `flow_hold_slack_slow_ns`, `flow_setup_slack_fast_ns`, `flow_hold_slack_fast_ns` | `6_corners.rpt` |
| `flow_derate_pct` | the smaller of the early and late margins in the final SDC |
| `flow_route_violations` | the router's last violation count (equal to the markers in `5_route_drc.rpt`) plus antenna nets and pins |
| `flow_area_um2`, `flow_cells` | standard-cell area and count in `6_report.json` |
| `flow_cpu_s` | user and system time summed over the steps' logs |

The planted fault `derate_swapped` (`tests/faults/derate_swapped.patch`) swaps the early and
late factors in the SDC, a slip that leaves every path meeting timing. The flow then writes
`-early 1.0500` and `-late 0.9500` into its SDCs, the parser reads a derate of -5 %, and the
row `flow_derate` fails.

## Results

The figures come from the routed layout, the final database with parasitics extracted by
OpenRCX, in the flow bench of the signoff run of commit 2c506ac (`.ci/run` in a fresh clone).
The signoff run of commit 4284432 gave the same figures, with the flow on 8 threads (90
CPU-minutes, 26 minutes of wall time beside the last loop benches).

| figure | value | limit |
|---|---|---|
| `flow_setup_slack_slow_ns` | 0.248 ns | at least 0 |
| `flow_hold_slack_slow_ns` | 0.035 ns | at least 0 |
| `flow_setup_slack_fast_ns` | 1.804 ns | at least 0 |
| `flow_hold_slack_fast_ns` | 0.020 ns | at least 0 |
| `flow_derate_pct` | 5 % | at least 5 % |
| `flow_route_violations` | 0 | at most 0 |
| `flow_area_um2` | 3070 um2 | |
| `flow_cells` | 27268 | |
| `flow_cpu_s` | 5425 s | |

The cell count and area leave out the fill cells and include 1046 tap cells and 1911 tie
cells. The same figures came from a run by hand on commit 890b639, which took 40 minutes of
wall time on 3 cores of a shared machine, 24 of them in detailed routing. In the signoff run
the flow started 54 minutes in, once a corner bench had finished, took 42 minutes and was the
last bench to end, 12 minutes after the last loop bench. On 8 threads, now the default of
`flow/run.sh`, the flow gave exactly the same figures in 24 minutes on an otherwise quiet
machine (by hand on commit 839e5c9, 5870 s of CPU).

With 15 clock gates (notes Controller power, attempt 1, since taken out again), the controller of commit f250bd7 went through
make flow by hand on 4 threads beside a signoff run in 89 minutes of wall time and 6540 s of
CPU. It met timing with 0.284 and 0.028 ns of setup and hold slack at the slow corner and 1.799
and 0.015 ns at the fast one, with the 5 % derate and no routing violation, in 27,339 cells and
3066 um2. Clock tree synthesis builds a tree behind each gate. Every gate's enable is timed
against its clock, and at the slow corner no endpoint is left unconstrained.

![Routed pll_ctrl](flow_pll_ctrl.png)

The picture shows the routing on M3 to M6, drawn by `make flow-png` from `6_final.gds` of the
run by hand on commit 890b639.
