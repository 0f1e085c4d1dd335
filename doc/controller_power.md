# Controller power

The controller `pll_ctrl` is 26,222 SLVT cells in the routed netlist, 1,908 of them flops, on
three clocks: REFB and CKR at 250 MHz and the register bus's pclk at 200 MHz. We estimate its
power from the logic bench's own switching activity. The bench's start-up at N = 18 runs on the
routed netlist in Icarus, and OpenROAD reads the resulting VCD into the routed database with its
extracted parasitics at the kit's TT Liberty corner (0.7 V, 25 C). `make ctrl-power FLOW=<flow
work folder>` does all of it and prints the figures.

## Results

The figures are estimated from the logic bench's gate-level activity on the routed netlist at
the TT Liberty corner. They come from make ctrl-power on commit c8e8cd2 with the routed database
of the signoff run of commit 07970dc. The routed database of the signoff run of commit c70198f,
the same RTL and flow, gave the same figures.

| window | length | total (mW) | internal (mW) | switching (mW) | leakage (mW) |
|---|---|---|---|---|---|
| LOCKED at N = 18 | 2.000 us | 1.822 | 1.222 | 0.281 | 0.320 |
| start-up, enable to LOCKED (average) | 2.632 us | 1.819 | 1.237 | 0.302 | 0.280 |

| group | LOCKED (mW) | share | start-up (mW) | share |
|---|---|---|---|---|
| clock network (tree buffers and inverters) | 0.752 | 41.3 % | 0.752 | 41.4 % |
| sequential (flops) | 0.737 | 40.4 % | 0.736 | 40.4 % |
| combinational | 0.333 | 18.3 % | 0.331 | 18.2 % |

The controller takes 1.82 mW whether it is locking or locked. Most of it is the clock: the tree,
and the flops' internal power, which is mostly the clock pin's. The datapath itself switches
little. In LOCKED only 1,670 of the netlist's 30,086 nets toggle at all in 2 us, 119 of them
clock nets. With the analog blocks' 2.88 mW at 4.5 GHz (Datasheet, Power by block), the PLL
takes about 4.7 mW at N = 18 at the typical corner.

### Against the earlier estimates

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
| annotation | 86,251 of 86,251 pins in each window, every cell pin and port but the supply ports |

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
path.

OpenSTA keeps the SDC's clock rate on the clock network (2,337 pins) whatever the VCD says. The
VCD agrees with it in LOCKED, where REFB, CKR and pclk run exactly at 250, 250 and 200 MHz. In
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

The run takes 64 s of CPU on one thread at a time (74 s of wall time), beside a doubled-wire
signoff run that kept the machine's load near 10.

| step | CPU (s) |
|---|---|
| gate-level simulation (compile and run) | 28.2 |
| cutting the VCD into windows | 2.2 |
| OpenROAD, start-up window | 17.1 |
| OpenROAD, LOCKED window | 16.2 |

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
