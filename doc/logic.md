# Logic

The logic is `pll_ctrl` and the modules under `rtl/`. It runs in three clock domains. The
register bus runs on the processor's `pclk`. The sequencer and the watchdog run on REFB, which
exists whenever the reference does, so the PLL can start, stop and report with the DCO stopped.
The datapath runs on CKR, REFB retimed by a PCLK edge, so it samples the TDC word and the divider
count and changes the DCO codes at a fixed DCO phase. Reset is asserted asynchronously and
released on each domain's own clock by `reset_sync`.

Words cross between the domains by request and acknowledge (`control_crossing`). The bus sends
its whole register set to REFB after any write, and REFB sends its live values back to the bus
whenever the crossing is free. The sequencer sends commands to CKR, and CKR sends a report back
in the same way. The lock, settled and loss-of-lock flags come back through two-flop
synchronisers, because the sequencer waits on them.

| module | clock | function |
|---|---|---|
| regs | pclk, REFB | register bus and its crossings, NDIV check |
| sequencer | REFB | states, commands to the datapath, band and gain arithmetic, timeouts |
| watchdog | REFB | no CKR within 8 cycles of en, or none for 8 cycles later |
| quotient | REFB, CKR | division one bit a cycle, for the leg ratios, the slope and the trim |
| band_count | CKR | 32-cycle counts from cnt, leg counts and the binary cap search |
| tdc_decode | CKR | TDC word to a signed error |
| loop_filter | CKR | PI filter on the fine code, with the gear and a level move for cap steps |
| gain_trim | CKR | closed-loop measure of 1/g |
| lock_detect | CKR | lock window, settled flag, loss of lock once armed |
| band_step | CKR | cap steps in LOCKED and the measured carry |
| code_register | CKR | leg, cap and the 64-bit fine thermometer |

## Sequence

A start-up begins when CTRL.en and CTRL.cal_start are set. START enables the ring at leg 1,
cap 16, fine 32 with the divider running, and waits until the datapath has taken that load,
which also shows that CKR is alive. LEGSEL counts the four legs at cap 16 for one window each.
We pick the leg whose count is nearest the target and keep the ratios between neighbouring
legs. SEARCH runs a 5-bit binary search of the cap code in that leg, then takes the nearer of
the two codes either side of the target. When the two are adjacent and their distances from
the target differ by one count at most, both are counted once more for 32 cycles each, and
the 64-cycle sums choose the code and give the residual. The count's residual presets the fine code through
the carry and the slope. ALIGN holds presc23 and swallow by sync for two cycles and releases
them on a REFB edge. The first DIV edge then comes about 270 ps late (one DCO period and the
divider's delay), which the loop pulls in with the TDC saturated. The gear doubles KP and
quadruples KI for the first 32 cycles of the run, and a start-up keeps it until 12
comparisons have come inside the TDC's range as well. A pull-in that stays saturated for most
of the 32 cycles then still has the gear for its overshoot, which would otherwise saturate the
TDC the other way and be slewed back at the normal gains. ACQUIRE runs the filter until the error has stayed within
±1 LSB for 8 cycles. TRIM holds the filter, measures 1/g and loads it as the gain. ACQUIRE then
runs the 64-cycle lock window without the gear, and LOCKED arms loss of lock and the cap steps.

A window counts PCLK periods. Swallow's cnt reads as 7 × cnt[4:3] + cnt[2:0], a count modulo
28, and `band_count` adds its change from cycle to cycle. A DCO at the target gives 7 a cycle
and 224 a window, whatever N is, because PCLK already divides by N / 7. One count is 0.45 %.
A higher cap or fine code takes load off the ring and is faster, so the search keeps a bit
while the count is still below 224. The search runs on CKR, so its windows follow each other
without waiting for REFB. When the result is the search's base or its top, one more window
counts the missing neighbour, so the nearest-of-two compare always has both counts.

The slope comes from the search's first two windows, which are 8 codes apart. Until LOCKED
measures it, the carry is 18 fine codes a cap step, from the DCO bench's 34 MHz average step
and 1.9 MHz fine LSB. For example, a residual of 2 counts below the target with a slope of
0.57 codes a count (SLOPE 73) and a carry of 18 presets the fine code to 32 + 2 × 0.57 × 18,
which is 53.

The gain trim holds the filter's level and adds ±3 fine codes to the fine code for 64
cycles. The sign turns when the error reaches ±5 LSB, so the phase sweeps most of the TDC's
range whatever g is, and each sweep reads the TDC at new phases. Every unsaturated error is
fitted by least squares to an offset, a drift (the held code is not exactly the lock code) and
g times the sum of the code changes that reached the DCO before it. The trim keeps nine
running sums, and one multiplier forms the fit's two terms in 15 cycles after the last
reading, while the filter runs again. GAIN is 16 times their ratio. The trim is rejected when
fewer than 40 readings are unsaturated, when the sum of code changes passes ±255, or when the
fit is not positive. A fit of the readings, rather than of their changes, is needed because a
repeating pattern reads the TDC at the same few phases, and its quantisation then moved 1/g by
up to 11 % with the start phase (failure note "Gain trim moved with the start phase").

In LOCKED, when the fine code stays within 8 codes of an end for 16 cycles, the cap code steps
by one the same way (up when the fine code is near 64) and the filter's level moves back by the
carry in the same CKR cycle, so the DCO hardly moves. Thirty-two cycles later, the level's total change since the step is taken as the
carry of that band when it lies between 4 and 30 codes.

### Preset entries

With CTRL.preset set, START loads BAND, FINE and GAIN, and SLOPE and LEGRATIO as the sequencer's
calibration, and goes to ALIGN. Preset acquire then runs ACQUIRE with the gear and the lock
window. Preset resume (CTRL.resume as well) goes from ALIGN into tracking with the loaded gain
and the gear off, and lock_detect runs its window. Neither preset entry trims.

### Channel change

An accepted NDIV write while running, or a loss of lock in LOCKED with CTRL.auto_relock set,
enters RELOCK. The new S goes to the divider at once, and the code in use is counted for half
a window (16 cycles) with the fine code at 32. The half count is doubled, so it reads against
224 like a whole one, and its 0.9 % step is well inside the search that follows. The predicted
code is the code in use plus the count's distance from 224 times the slope. When it lies
within 3 codes of either end of the bank (below 3 or above 28) and there is a further leg that
way, the count is moved to that leg by the leg pair's ratio, the code is predicted again there
and counted once more for half a window, and the prediction is corrected from that count. We
move early because the slope is a mid-bank average that misses by 3 to 4 codes near the ends,
and a search pinned there costs a count and a search in the next leg. A 3-bit search with the same nearest-of-two
compare then runs from four codes below the prediction, with whole windows. When the result
pins at code 0 with the DCO still too fast, or at code 31 with it still too slow, the adjacent
leg is counted and searched. A relock moves two legs at most. A prediction made from a count
scaled by a leg ratio also carries the ratio's error (it fell 6 codes short at the cold
corners), so it goes on to the next leg before anything is counted when it lies within 6 codes
of the bank's end the same way (below 6 or above 25). The gain is
scaled by N_old / N_new, because 1/g follows the ring's load, and by each leg ratio crossed,
because a faster leg needs more load for the same frequency. It is also scaled for the cap
steps taken in LOCKED since it was set, each of which shows a drift of one cap step's share of
the frequency (the slope's 224th part, about 0.8 %), so a trim made before a supply or
temperature change still gives the right gain after it. ALIGN and ACQUIRE with the gear
follow, without a trim.

A relock whose two nearest codes tie as above has no time for a recount. Each window of its
search, moved to the target along the slope, estimates the code at which the count meets the
target, and the tie goes to the code nearer the mean of those estimates.

The fine preset of a relock takes both neighbours of the nearest-of-two compare when they are
adjacent codes. Each count gives its own estimate of the residual, one carry apart, and the
mean halves the error of a whole count, which is about 10 fine codes. A fine preset that low
makes the pull-in after ALIGN last up to 40 cycles, and a 32-cycle gear then ends just before
the overshoot, which saturates the TDC the other way and is slewed back at the normal gains
for up to 200 cycles. An acquisition that no trim follows (a relock or a preset acquire)
therefore keeps the gear for 64 cycles, which the mode word's MODE_LONG bit selects. A start-up
keeps the 32-cycle gear and the single-count preset, because the trim read 1/g up to 14 % low
when it began straight after the longer gear.

An NDIV write during START, LEGSEL or SEARCH of a start-up restarts the start-up with the new
N, since the slope and ratios are not known yet. So does one later in a start-up that has not
finished its trim, because RELOCK scales the gain that it finds, and before the trim that is
GAIN's reset value (a relock from there settled 20 % low with 1.53 dB of peaking).

### Failures

| cause (STATUS.cause) | raised when |
|---|---|
| 0, no band reaches N | a start-up's 5-bit search ends at code 0 with the count above 224, or at code 31 with it below |
| 1, trim rejected | too few unsaturated samples, or a sum that is not positive |
| 2, no CKR | the watchdog sees no CKR edge for 8 REFB cycles while en is high |
| 3, lock timeout | a start-up or a relock's retry is not in LOCKED 852 cycles after it began |

A relock that is not in LOCKED 492 cycles after it began retries once with the full start-up
under its own 852-cycle timeout, and only that retry's search may end in cause 0. Both
timeouts are their budget plus half, and the start-up uses the retry's 852 cycles too, so a
start-up between 3 us and 3.4 us ends locked and is left for the model bench to flag. CALFAIL loads
leg 1, cap 16, fine 32 with the loop stopped, keeps en high and keeps STATUS readable. It is
left only by clearing CTRL.en. STATUS.lol can rise only in LOCKED, because lock_detect counts
saturated or end-of-bank cycles only once the sequencer has armed it there.

## Time budget

The table compares the budget of each phase with the cycles measured in the logic testbench
(`tests/cases/pll_ctrl_tb.sv`) at N = 16 and for a relock from 16 to 18, which changes leg, and
from 16 to 17, which does not. Cycles count from the CTRL or NDIV write on the bus. The
testbench's plant is a coarse behavioural DCO, divider and TDC written for the logic, so the
acquisition cycles are its own and not the product's.

| phase | start-up budget | start-up measured | change budget | 16 to 18 | 16 to 17 |
|---|---|---|---|---|---|
| bus write, crossing, ring start, CKR present | 16 | 22 | | 7 | 8 |
| leg select, four windows | 128 | 144 | | | |
| count of the code in use, and of a new leg | | | 64 | | |
| cap search and nearest-of-two compare | 192 | 188 | 96 | | |
| recount of a tie, start-up only | 80 | 80 | | | |
| align | 4 | 2 | 4 | | |
| acquire with the gear | 100 | 34 | 100 | | |
| gain trim with the filter held | 104 | 104 | 0 | | |
| lock window | 64 | 70 | 64 | | |
| total | 688 | 643 | 328 | 278 | 286 |

The start-up budget of 688 cycles (2.75 us) carries the trim's 104 cycles with the loop
filter held and the 80-cycle recount of a tied search, which an earlier budget of 632 cycles
left out. On each corner's own block figures the model takes longer than this testbench,
2.59 to 2.82 us from reset (648 to 705 cycles, signoff run of commit 2c506ac), so the
specification's 3 us leaves 6 % at ss_0p665v_125c. A faster search is later work.

The relock columns give totals only. The change from 16 to 17 moves leg in this testbench,
whose legs are 10 % apart, because its prediction lands above code 28. A window takes 33 CKR cycles, since a count change is read
one cycle after it happens, and every REFB round trip through the crossings costs about six
cycles. The trim adds 2 readings, 15 cycles of fit and 9 of division to its 64. In the same
testbench every start-up from N = 14 to 18 took 543 to 648 cycles, 643 to 648 where the search
tied, with GAIN within 1 % of the plant's 1/g. Before the recount and the present trim they took 528 to
563 cycles and the 20 ordered channel changes took 247 to 348 cycles, with the scaled gain
1 % to 6 % below the plant's own 1/g. After the plant had drifted 10 % faster while locked, a
change from 14 to 18 took 270 cycles, but one from 18 to 14 moved two legs with a count after
each and took 391 cycles (1.56 us). The testbench's legs are 10 % apart against 13 to 25 % in
the DCO, so it moves legs more often than the product will, and the model bench must show
whether that case stays within 1.5 us.

## Registers and ports

The register map, the bus's timing and the ports of `pll_ctrl` are given once, in the
[Fundax datasheet](datasheet.md) under Register map and Pins.

The loop decks run `pll_ctrl` through `benches/cosim/pll_cosim.sv`, whose small writer uses REFB
as `pclk`, writes BAND, FINE, GAIN, KP, KI and NDIV from the deck's values after reset, then CTRL
from its enable, preset and resume inputs, and rests the bus on STATUS. cnt is tied to zero
there, because the preset entries never count.

## Checks

`make rtl-lint` runs Verilator with `-Wall`, builds the design in Icarus and synthesises it with
Yosys (`synth -top pll_ctrl`), which must leave no latch. The generic netlist has 13,747 cells,
of which 1,391 are flip-flops, and the sequencer's multipliers are more than half of it.
`tests/test_logic.py` runs the Icarus testbenches of `band_count`, `regs`, `watchdog` and the
whole of `pll_ctrl` around the behavioural plant: start-up at N = 14 and 18, the trim at 0.4
and 3.2 times the plant's loop gain, three channel changes, preset acquire and preset resume,
a relock after a preset start, a channel change after a 10 % drift while locked, a DCO that
stops short of 4.5 GHz, a dead DCO, a rejected trim, a 3 % drift while locked, and every output
known from reset with the ring stopped. The settling run
through the register bus was run once at tt with the stand-ins for the TDC, rtflop and refbuf.
It locked 70 cycles after the first comparison with a first error of +4 LSB, as before. The
transistor run was not run. The model's timing of every case against 3 us and 1.5 us is left to
the model bench, which will replace the testbench's plant.
