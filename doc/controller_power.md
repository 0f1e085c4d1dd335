# Controller power

The controller `pll_ctrl` is 26,222 SLVT cells in the routed netlist, 1,908 of them flops, on
three clocks: REFB and CKR at 250 MHz and the register bus's pclk at 200 MHz. It takes 1.82 mW
in LOCKED at N = 18, against the architecture's budget of 1 mW, so `controller-power` stands in
`signoff/pending`. We estimate its power from the logic bench's own switching activity. The
bench's start-up at N = 18 runs on the routed netlist in Icarus, and OpenROAD reads the
resulting VCD into the routed database with its extracted parasitics at the kit's TT Liberty
corner (0.7 V, 25 C). `make ctrl-power FLOW=<flow work folder>` does all of it and prints the
figures.

The first attempt at the budget, 15 clock gates, is described below. It reached 0.732 mW and
passed the logic bench, but the loop benches' d_cosim build of the gated RTL never moved the
fine code, so the gates were taken out again (commit 15fef1a, failure note "Clock-gated
controller froze the fine code in the loop benches"). The controller in the tree is the
ungated one, whose figures are the first row of the attempts table.

## Attempt 1: clock gating (taken out)

Every gate is the kit's integrated clock gate `ICGx1_ASAP7_75t_SL`, placed through the module
`clock_gate` with SE tied low. The enable is the only way through, so OpenSTA times every gated
register. It passes no rising edge through a gate whose ENA or SE is held high, and the
registers behind such a gate would go untimed. Each enable is a function of the block's own
state and inputs, chosen so that every register behind the gate would hold its value anyway
while the gate is closed. The gated controller is therefore the same cycle for cycle as the
ungated one. Twelve cases of the logic bench around the fixed plant of the harness tests
(startups, relock_pairs, bad_n, out_of_band, stopped_dco, enable, loss_of_lock, drift,
supply_step, preset_change, write_instants and startup_hold, run by `python3 -m tb.logic_cases`)
gave the same 532 checks and the same measurements, lock and relock times included, on commit
f250bd7 and on commit 03a435a.

| gate | module | clock | flops | open while |
|---|---|---|---|---|
| `trim_gate` | gain_trim | CKR | 476 | the trim is enabled, and for one cycle after |
| `divide_gate` | quotient in gain_trim | CKR | 138 | a division starts or runs, and while done is high |
| `divide_gate` | quotient in sequencer | REFB | 57 | as above |
| `count_gate` | band_count | CKR | 66 | a command arrives or a count runs |
| `records_gate` | sequencer | REFB | 116 | a command with a count is issued or a window result comes back |
| `sequence_gate` | sequencer | REFB | 234 | the sequencer is not resting in LOCKED |
| `write_gate` | regs | pclk | 80 | a bus write |
| `held_gate`, four | control_crossing | the sending clock | 48 to 79, 243 in all | the word is taken |
| `receive_gate`, four | control_crossing | the receiving clock | 48 to 79, 243 in all | the word is copied |

The sequencer rests in LOCKED when it is not relocking, has no command, divider job or ALIGN
count in hand, and its timer is at zero, and when none of the events that leave LOCKED is
present: enable low, a CKR fault, an NDIV write, a STATUS clear or loss of lock. The 255
ungated flops are the loop's own datapath on CKR (TDC sample, filter, lock detector, cap steps,
code register and the count's input samples), the loaded gain, the synchronisers and resets,
the watchdog, the crossings' handshake flops and a few event flags.

In LOCKED the report crossing (CKR to REFB) and the live-value crossing (REFB to pclk) still
move a word about every fifth cycle, because each sends again as soon as the last transfer has
been acknowledged. Their word registers are clocked for those transfers only.

`rtl/ICGx1_ASAP7_75t_SL.sv` models the cell for Icarus and Verilator as a latch that is open
while the clock is low, followed by an AND gate. It is left out when SYNTHESIS is defined. The
flow's synthesis defines it and takes the cell from the kit's Liberty files, and `make rtl-lint`
does the same for its generic synthesis, which reads the kit's SEQ Liberty file as a library of
black boxes. The assertion that no latch is inferred still covers every line of the RTL's own
logic. A latch planted in `tdc_decode` fails it.

## Results of attempt 1

The figures are estimated from the logic bench's gate-level activity on the routed netlist at
the TT Liberty corner, for the gated controller of attempt 1. They come from make flow and make
ctrl-power, both run by hand on commit f250bd7.

| window | length | total (mW) | internal (mW) | switching (mW) | leakage (mW) |
|---|---|---|---|---|---|
| LOCKED at N = 18 | 2.000 us | 0.732 | 0.309 | 0.090 | 0.333 |
| start-up, enable to LOCKED (average) | 2.632 us | 1.027 | 0.573 | 0.162 | 0.291 |

| group | LOCKED (mW) | share | start-up (mW) | share |
|---|---|---|---|---|
| clock network (tree buffers, inverters and gates) | 0.262 | 35.8 % | 0.429 | 41.8 % |
| sequential (flops) | 0.173 | 23.7 % | 0.307 | 29.9 % |
| combinational | 0.296 | 40.5 % | 0.291 | 28.3 % |

The gates take the controller from 1.82 to 0.73 mW in LOCKED, inside the architecture's 1 mW
budget, and from 1.82 to 1.03 mW over the start-up, where the trim, the dividers and the
sequencer run and their gates are open more of the time. In LOCKED the clock network falls from
0.752 to 0.262 mW and the flops from 0.737 to 0.173 mW. Leakage is now the largest part, 0.333
mW or 45 %, against 0.320 mW before, and most of it is the SLVT arithmetic that the gates hold
still. Slower thresholds on that arithmetic are the next lever if the budget tightens. With the
analog blocks' 2.88 mW at 4.5 GHz (Datasheet, Power by block), the PLL takes about 3.6 mW at
N = 18 at the typical corner.

| module | flops | flop power in LOCKED (mW) |
|---|---|---|
| code_register | 77 | 0.030 |
| regs | 385 | 0.028 |
| gain_trim and its divider | 614 | 0.019 |
| loop_filter | 41 | 0.018 |
| report crossing | 113 | 0.015 |
| sequencer and its divider | 412 | 0.014 |
| band_step | 30 | 0.012 |
| every other module | 236 | 0.038 |

We read the module figures by hand with `report_power -instances` from the same database and
LOCKED window. The flops that still draw clock power in LOCKED are the ungated datapath on CKR
(code register, filter, cap steps) and the two crossings that keep sending. A gated flop keeps
only its leakage, about 0.03 uW, so the 614 flops of the trim take 0.019 mW.

### Attempts

Each row is one routed database and its make ctrl-power run. The cells, area and slacks are
those that `scripts/fundax/flowreport.py` prints for the same database (`flow_cells` counts the
tap and tie cells as well).

| attempt | RTL commit | LOCKED (mW) | clock, flops, combinational in LOCKED (mW) | leakage in LOCKED (mW) | start-up (mW) | cells | area (um2) | setup and hold slack, slow corner (ns) | setup and hold slack, fast corner (ns) |
|---|---|---|---|---|---|---|---|---|---|
| ungated | 03a435a | 1.822 | 0.752, 0.737, 0.333 | 0.320 | 1.819 | 27,268 | 3070 | 0.248, 0.035 | 1.804, 0.020 |
| 15 clock gates | f250bd7 | 0.732 | 0.262, 0.173, 0.296 | 0.333 | 1.027 | 27,339 | 3066 | 0.284, 0.028 | 1.799, 0.015 |

The ungated row gives the earlier results (make ctrl-power on commit c8e8cd2 with the routed
database of the signoff run of commit 07970dc) and the flow figures of the signoff run of commit
2c506ac. Both commits have the RTL and flow configuration of 03a435a. Both flows keep a 5 %
derate and end with no routing violation. Before detailed routing, the placed and
clock-tree-built database of the gated run, with parasitics estimated from the placement, gave
0.745 mW in LOCKED and 1.045 mW over the start-up, within 2 % of the routed figures.

### Ungated controller against the earlier estimates

| estimate | Liberty corner | total (mW) |
|---|---|---|
| logic bench activity, LOCKED | TT | 1.82 |
| logic bench activity, start-up average | TT | 1.82 |
| every data input static (`set_power_activity -input -activity 0`) | TT | 1.40 |
| OpenSTA's default input activity, this database read alone | TT | 30.4 |
| OpenSTA's default input activity, the flow's own report | slow, fast | 34.3, 43.4 |

The default-activity figures toggle every input at OpenSTA's default rate and propagate it
through the arithmetic, where 94 % of that power sits. The bench shows that the arithmetic
hardly moves, so those figures are 17 to 24 times too high. The static floor (design review,
DR37) is 0.43 mW low. Of that, 0.31 mW is in the flops. The kit's flop tables depend on the
state of D, QN, RESETN and SETN. With every input static, OpenSTA takes RESETN and SETN as high
only half the time, so much of each flop's clock energy is read from the tables of the reset
states. The simulation holds both high. A flop whose D never moves (the `lol` flop in LOCKED)
then has 0.36 uW of internal power, against 0.18 uW in the floor. The remaining 0.12 mW is the
combinational logic's own switching and the leakage of the states it holds. We read the 1.40 and
30.4 mW figures by hand from the same database and Liberty files. The slow and fast figures are
those of the flow's final report in the signoff run of commit 2c27c13, as the design review gives
them (DR37); they were not read again here. Read alone from the database of commit c70198f at
those corners, the default activity gives 27.3 and 44.3 mW, and the cause of the difference
from that report was not looked into.

## How the activity is taken

| item | setting |
|---|---|
| netlist | the routed `6_final.v` of the flow, its top renamed `pll_ctrl_routed` |
| cell models | the kit's RVT Verilog models (`platforms/asap7/verilog/stdcell`), in one generated wrapper per SLVT cell |
| testbench | `tb/harness.py` and the case `startup_hold` of `tb/cases.py`, around the plant of the harness tests (`tests/cases/tb_plant.json`), cocotb seed 1 |
| simulator | Icarus Verilog 13.0 under cocotb 2.0.1, 1 ps step, no cell delays |
| start-up window | from the pclk edge that takes the CTRL write (0.070 us) to the REFB edge at which the sequencer enters LOCKED (2.702 us) |
| LOCKED window | the next 500 REFB cycles (2.702 to 4.702 us) |
| VCD | the netlist's nets and every cell's ports (`$dumpvars` depth 2 under `pll_ctrl.routed`), cut into one file per window |
| timing tool | OpenROAD 26Q2 on one thread: `6_final.odb`, `6_final.sdc`, `6_final.spef`, then `read_vcd -scope pll_ctrl/routed` and `report_power` |
| Liberty | the platform's `TC_NLDM_LIB_FILES` for SLVT: AO, INVBUF, OA, SEQ and SIMPLE at TT, 0.7 V, 25 C |
| annotation | 85,004 of 85,004 pins in each window, every cell pin and port but the supply ports |

`scripts/fundax/ctrlpower.py` writes the testbench files, runs the case and cuts the VCD, then
runs `flow/ctrl_power.tcl` once for each window. The case writes NDIV = 18 and then CTRL with en
and cal_start, waits for LOCKED and holds it for 500 cycles. It checks that the start-up ends in
LOCKED and that every held cycle stays there, and it measures both windows' times. The
gate-level start-up entered LOCKED at the same REFB edge as the RTL. The wrappers are generated
from the cell names in the netlist. Each wraps the kit model of the same name with
`_ASAP7_75t_R` in place of `_ASAP7_75t_SL`, since the two thresholds share their functions.

The harness reads `lol`, which is a signal inside the RTL and not a port. The testbench top
`pll_ctrl` therefore wraps the netlist and drives `lol` from the inverted QN of the flop
`\sequencer.lol$_DFF_PN0_`.

Each window file begins with every value as it stands at the window's start and ends with a time
stamp at its end, because `read_vcd` takes the first and last time stamps as the window. The
script fails when the VCD ends before a window does, when a line of it is not understood, when
OpenROAD exits with an error or writes no report, when a report line is not understood, and when
a window annotates less than 95 % of the pins that OpenSTA counts.

### Things to know when reading the figures

Every flop wrapper passes the kit model's output on through a nonblocking assignment. With no
cell delays the clock tree reaches the flops in different delta cycles of one time step, and a
flop late in the tree would otherwise take data that an early flop has already changed. The unit
test `test_gate_level_flops_take_the_old_value` shows the race with four inverters in a clock
path. A clock gate's wrapper is the exception. Its latch closes at the rising edge, so its
output passes straight on, and the gated edge reaches its flops in the same step as the rest of
the tree. Held back like a flop's, it would come after the ungated flops had taken their new
values (`test_gate_level_clock_gate`).

OpenSTA keeps the SDC's clock rate on the ungated part of the clock network (421 pins,
2,337 before the gates) whatever the VCD says. Behind a gate it takes the VCD's activity, because
its propagation of activity starts again at each gate's output. The VCD agrees with the SDC rate
in LOCKED, where REFB, CKR and pclk run exactly at 250, 250 and 200 MHz. In
the start-up window CKR runs 650 of the 658 REFB cycles, because the ring starts after the
enable, so the start-up's clock-network figure is high by about 1 % of CKR's part of it.

The simulation has no delays, so each net is dumped at most once a time step. Over the whole run
317,224 dumps returned a net to the value it already had, which means that it changed and
changed back within one step. These count as no transition, and real glitches on the routed
delays are not in the figures either.

The plant is noiseless. In LOCKED the TDC word changed 89 times in 500 cycles and the divider
count once a cycle. Noise on silicon moves the TDC word more often, so the datapath's share will
be higher there than in the bench.

## CPU time

The run of the gated controller took 36 s of CPU on one thread at a time (142 s of wall
time), beside a signoff run that kept the machine's load near 20. The ungated run took 64 s
(74 s of wall time) at a load near 10.

| step | CPU (s) |
|---|---|
| gate-level simulation (compile and run) | 10.3 |
| cutting the VCD into windows | 1.4 |
| OpenROAD, start-up window | 13.5 |
| OpenROAD, LOCKED window | 11.1 |

## Printed figures

| figure | meaning |
|---|---|
| `ctrl_power_locked_mw`, `ctrl_power_startup_mw` | total power in each window |
| `ctrl_power_<window>_internal_mw`, `_switching_mw`, `_leakage_mw` | its parts |
| `ctrl_power_<window>_clock_mw`, `_sequential_mw`, `_combinational_mw` | its groups |
| `ctrl_power_<window>_annotated_pct`, `_annotated_pins` | pins annotated from the VCD |
| `ctrl_power_<window>_window_us` | the window's length |
| `ctrl_power_cpu_<step>_s` | CPU time of each step and in total |

The reports of each window (`power.rpt`, `annotation.rpt`, and `origins.rpt` with the pins by
the origin of the activity that `report_power` used) and `ctrl_power.json` are kept under
`build/ctrl-power/`.
