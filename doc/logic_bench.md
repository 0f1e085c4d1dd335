# Logic bench

The logic bench runs `pll_ctrl` in Icarus under cocotb and closes every loop of the logic
around the edge-by-edge plant in `model/plant.py`. The plant is fitted to the DCO, TDC and
divider benches that the same command runs at the typical corner, so nothing in it is typed in
or kept from an earlier run. Each case checks what the specification and the design review ask
of the logic, and the bench counts the checks that fail. The same harness, around each corner's
own plant, gives the model's lock, relock, bandwidth and peaking figures in the blocks bench.

## Harness

`tb/harness.py` steps the plant once a reference cycle, in the order in which the logic's flops
change. The plant makes REFB and CKR, so a stopped ring stops CKR in the testbench just as it
does on silicon.

| signal | driven or read | when |
|---|---|---|
| refb | driven high at the plant's REFB edge, low half a cycle later | every 4 ns |
| en, sync, s | read just after the REFB edge and handed to the plant | every REFB edge |
| q, cnt | driven 1 ps after the REFB edge from the plant's TDC word and count | every REFB edge |
| ckr | driven high at the CKR edge the plant announces, low with REFB or a quarter cycle later | when PCLK gives one |
| leg, cap, fine | read just after the CKR edge; fine as the number of ones in the thermometer | every CKR edge |
| pclk | free running at 200 MHz | always |
| address, write, write_data | changed on pclk falling edges, one write a cycle | bus accesses |
| rst_n | low for 40 ns after a new plant is made, with REFB and pclk running and CKR still | each reset |

A relock or a start-up can be given a divider start phase. The bench delays REFB by that share
of a DCO period during ALIGN, while the divider is held, so the release puts the first DIV edge
at a different point of the DCO cycle. A drift or a supply step is a new DCO table handed to
the plant, which takes effect at the next CKR edge.

`tb.run.simulate` builds the RTL from `rtl/rtl.mk`'s source list, writes the plant to JSON and
runs the named cocotb tests of `tb/cases.py` in one `vvp`. Each test writes its checks and
measures as JSON lines and ends with a line saying it is done. A test that crashes records a
failed check, and a test that never closes its record fails the bench.

## Cases

Every case starts from reset with the typical plant. Start-ups write NDIV and then CTRL with
en and cal_start, and lock times count from reset release. Relocks count from the pclk edge
that takes the NDIV write. Unless a case says otherwise, every start-up and every relock is also
checked as follows:

- it ends in LOCKED, and lol stays low throughout
- the TDC error settles within 3 us (start-up) or 1.5 us (relock)
- the settled fine code lies within 16 to 48, as the first design review (DR1) asks
- the loop gain `g * GAIN / 16` at the codes in use is within 10 % of 1 (start-ups only)
- the z-domain loop at the codes, GAIN, KP and KI in use has 6 to 10 MHz of bandwidth and at
  most 1.5 dB of peaking
- STATUS reads locked with lol, cal_fail and bad_n clear

| case | what it does | what it checks besides the above |
|---|---|---|
| startups | a start-up at each of N = 14 to 18 | |
| relock_pairs | a start-up at 14, then all 20 ordered channel changes in one walk | RELOCK is entered for every change |
| bad_n | locked at 16, NDIV writes of 0, 13, 19, 21, 22 and 31 | bad_n is set, NDIV reads 16, the loop stays in LOCKED on the same band within +-1 LSB, and a STATUS write clears bad_n |
| out_of_band | N = 18 on the typical table scaled so that its fastest code is 4.4 GHz | CALFAIL with cause 0 (no band reaches N), never LOCKED, codes parked at leg 1, cap 16, fine 32; sets `logic_out_of_band_flagged` |
| stopped_dco | a ring that never starts, then a ring that stops while locked | CALFAIL with cause 2 (no CKR), within 16 cycles of the stop, no CKR edge, STATUS and STATE readable over the bus |
| enable | power-up with en low for 100 cycles, then en high; in LOCKED, en low and high again | OFF with the ring stopped and no flag while en is low, and a full lock after each rise |
| loss_of_lock | locked at 16 with auto_relock, then the ring steps 5 % fast | lol rises within 40 cycles, the automatic relock ends in LOCKED, STATUS keeps lol, and a STATUS write clears it |
| drift | locked at 16, the ring drifts 10 % faster over 100 us, then changes 16 to 18 and 18 to 14 | LOCKED and lol low throughout the drift, the cap code steps down, and both changes meet the relock checks |
| supply_step | a start-up on the typical table 10 % slow, then the table 10 % faster and a channel change, for all 20 ordered pairs (second review case R2-1) | the relock checks on the faster table |
| preset_change | a calibration at 14, then preset acquire at 14 with BAND, FINE, GAIN, SLOPE and LEGRATIO loaded and a change to 18; the same at 18 with preset resume and a change to 14 (R2-2) | SLOPE and LEGRATIO read back as loaded, and the relock checks |
| write_instants | seeded NDIV and CTRL writes at drawn instants in every state from LEGSEL to CALFAIL, at least 64 in all (below) | each trial ends as its writes ask, with STATUS saying so |

A start-up that only repeats one checked elsewhere (the calibrations, and the four start-ups
of supply_step after the first at each N) is checked only to end in LOCKED, so a failure is
counted once.

To try a change to the logic without the block benches, `make logic-cases CASES="bad_n enable"`
runs the named cases around the plant that the harness tests use (`tests/cases/tb_plant.json`,
4.0 GHz at leg 1 near cap 23). It prints every failed check and the count, and it fails when a
check failed, when no check ran, or when the run did not finish. Without CASES it runs
startups, bad_n, out_of_band, stopped_dco, enable and loss_of_lock, which take about 6 s of
CPU. The other cases can be named too, and `--plant` runs them around another plant file, such
as one saved by a blocks bench.

## Writes at any instant

Software writes NDIV and CTRL whenever it runs, so write_instants makes those writes at
instants drawn from a seeded generator (`tb/instants.py`) rather than at the tidy points of
the other cases. The seed is read from `FUNDAX_WRITES_SEED` and is 1 when that is unset, and
the bench prints it. The case is a list of trials, each from reset. A trial brings the logic
into one state by a start-up at a drawn N (and a channel change for RELOCK, and for ALIGN,
ACQUIRE and LOCKED half the time). CALFAIL is reached by a start-up at N = 18 on the typical
table scaled so that its fastest code is 4.4 GHz. The trial then makes one to four writes,
the first at a drawn delay into the state and the rest after gaps that are either zero (the
next pclk edge), up to 400 ns, or 0.4 to 4 us. Each write is NDIV, with a value from 14 to 18
or out of band (up to 255), or CTRL with one of en, cal_start and resume toggled. The states
are taken in shuffled rounds until at least 64 writes are planned, so every state gets
writes. With seed 1 that is 32 trials and 81 writes.

The writes merge in the crossing to REFB by design, so a CTRL write that turns the logic on or
off is followed by the next CTRL write no sooner than 80 ns (twice the round trip). Otherwise
a short en pulse could be missed or seen, and the trial would ask for nothing definite.

What the writes ask for is worked out from the writes since reset and the state at each
write's instant, as follows.

- With en low at the end, the logic must be OFF with the ring stopped, STATE reading OFF and
  STATUS reading no lock.
- With en high, the logic runs if it was running, or from OFF once cal_start is high too,
  and it then must end in LOCKED at the last accepted N, with s and NDIV at that N, STATUS reading locked with
  no lol or cal_fail, and a loop of 6 to 10 MHz with at most 1.5 dB of peaking.
- The lock must come within 3 us of the write that started the last start-up, or within
  1.5 us of the NDIV write that started the last relock. A change written before the logic
  first locked counts as a start-up, because there was no channel to change from.
- cal_start and resume change nothing while the logic runs, and resume needs preset, which
  these writes never set.
- A run at N = 18 on the slow table must end in CALFAIL with cause 0 and never lock. CALFAIL
  holds until en falls, so NDIV written there only sets the channel of the next start.
- STATUS.bad_n must be set exactly when the last NDIV write was out of band, and the channel
  is then the last accepted one.

Every trial is one check, so a trial that fails is listed as a miss with the seed, the trial
number, every write with its instant (from reset release) and state, and what it asked for.
The bench prints the number of writes tried in each state, counted by the state at the write's
pclk edge, and how many of them were in trials that ended as asked.

Around the harness plant (`make logic-cases CASES=write_instants`) the default seed gave the
following. The case took 17.6 s of wall time and 17.8 s of CPU.

| state at the write | writes | in trials that ended as asked |
|---|---|---|
| OFF | 7 | 7 |
| LEGSEL | 12 | 12 |
| SEARCH | 8 | 8 |
| ALIGN | 4 | 4 |
| ACQUIRE | 6 | 6 |
| TRIM | 6 | 6 |
| LOCKED | 19 | 19 |
| RELOCK | 10 | 10 |
| CALFAIL | 9 | 9 |

Twelve trials ended in a start-up, eight in a relock, ten in OFF and two in CALFAIL.
`make logic`, around the tt plant that it fits, gave the same writes by state, all in trials
that ended as asked. With the start-up's recount of a tie and RELOCK's tie-break, `make
logic` on commit 8f0b686 gave 530 checks and no miss (1,488 s of CPU), and so did the logic
bench of the signoff run of commit 2c506ac (1,298 s). On the
logic as it was before this case, the same seed missed six trials (4, 7, 13, 15, 16 and 22)
and seed 8 a seventh (trial 22). They came from three faults in the logic, each mended since
and described in its failure note: STATUS read locked after en had stopped the ring, two NDIV
writes in one transfer left the old channel running, and a channel change before the trim
relocked on the untrimmed gain with 1.53 dB of peaking. Seeds 2 to 21 then ended every trial
as asked. The state spans of the generator are set from the harness plant, so around another
corner's plant a first write can fall into the next state. It is counted under the state it
fell in.

## Lock time

The TDC error at each REFB edge is the plant's own word decoded as `tdc_decode` does (code
minus 8). A record has locked at the end of the first run of 64 errors within +-1 LSB that
lasts to the end of the record, that is 64 cycles after the last error outside +-1. A window
that breaks later does not count, and the bench holds every case 80 cycles past the
sequencer's LOCKED so that the record shows the loop staying there. `tb/measure.py` holds the
measure and picks the worst of several, and a record that never settles is worst of all.

## Reset test

`tb/reset_tb.sv` instantiates `pll_ctrl` alone in Icarus, where every variable starts as X
because the RTL gives none a value at declaration. It drives reset with REFB and pclk running
and CKR still, as at power-up with the ring stopped, releases it, and repeats both with CKR
running. At five points it prints every output bit that is X or Z, and `read_data` at all 16
addresses. `tb/reset.py` counts each such bit once and adds every line of the RTL that gives a
register a value at declaration or in an initial block, since that would hide a missing reset.
Its test applies `tests/cases/reset_cap_unreset.patch` to a copy of `rtl/`, which removes
the cap code's reset, and expects the five cap bits and BAND's five read-back bits.

## Figures

`python3 scripts/fundax/benches.py logic` runs the DCO, TDC, divider and retiming benches at
the corner (tt outside signoff), fits the plant through `model.params`, runs the reset test
and then every case, and prints the following. Each relock time and each failed check is
printed as a comment line above them, and so are the seed of write_instants and its writes
by state.

| figure | meaning |
|---|---|
| logic_failures | failed checks over all cases; a case that crashes counts one |
| logic_out_of_band_flagged | 1 when the out-of-band start-up ends in CALFAIL with cause 0 and never locks |
| logic_reset_unknowns | output bits still X or Z after reset, plus RTL lines that preset a register |

The blocks bench runs the same harness around its own corner's plant after the block
figures, in three `vvp` runs, and prints the following.

| figure | meaning |
|---|---|
| model_lock_us | worst start-up lock time over N = 14 to 18, 16 divider start phases each |
| model_relock_us | worst relock time over the 20 ordered pairs and 4 start phases: phases 0 and 2 walk all pairs after a full start-up, phases 1 and 3 make each change from a preset resume with the calibration that the first start-up at that N left |
| model_bw_min_mhz, model_bw_max_mhz | least and most z-domain bandwidth over every locked setting of those runs, at the codes, GAIN, KP and KI that the RTL holds |
| model_peaking_db | most peaking over the same settings; 99 when one is unstable |
| model_settings | number of locked settings read |

The third run, `model_trim`, checks the gain trim on its own. It starts up at N = 14 to 18 from
16 divider start phases, with the ring as fitted and 0.25 and 0.5 % faster, which moves the
target across a cap step in thirds so that a search lands on either code of a pair. Each
start-up that locks must leave GAIN within 5 % of the plant's 1/g at the codes in use. The
bench prints one comment line for each channel and ring with GAIN at every start phase, the
plant's 1/g and the bands the searches chose, then the worst error, and every miss of these
checks among the model misses.

A case that never settles counts as the length of its record (1,080 cycles for a start-up,
1,530 for a relock), which is below its real time but already fails the row. The comment lines
name the worst case of each figure and every check that failed.

## Results at tt

These figures come from `make logic` on commit 8f0b686, and the logic bench of the signoff run
of commit 2c506ac gave the same three. The first run's plant's DCO table came within
0.141 % of the band sweep, with start_cycles 1, a DIV delay of 96.8 ps, a CKR delay of
47.8 ps and a TDC LSB of 6.93 ps.

| figure | value | limit |
|---|---|---|
| logic_failures | 0 of 530 checks | 0 |
| logic_out_of_band_flagged | 1 | 1 |
| logic_reset_unknowns | 0 | 0 |

Every start-up and every relock ended in LOCKED within its budget, with lol low wherever it
had to be, and every fine code after a search lay within 16 to 48. The bench took 1,488 s of
CPU on one thread, nearly all of it in the block benches that fit the plant.

## Model figures at every corner

From the model part of the blocks bench (`model_lock`, `model_relock` and `model_trim`) on
commit 16cd174, run around the five plants that the signoff run of commit 55ba135 saved
(`tests/cases/plants`):

| corner | model_lock_us | model_relock_us | bandwidth (MHz) | model_peaking_db | worst trim error |
|---|---|---|---|---|---|
| tt 0.70 V 25 C | 2.59 | 1.31 | 7.83 to 8.46 | 1.36 | 3.9 % |
| ss 0.665 V 125 C | 2.81 | 1.22 | 7.90 to 8.52 | 1.35 | 2.6 % |
| ss 0.665 V -40 C | 2.59 | 1.25 | 8.07 to 9.18 | 1.33 | 2.6 % |
| ff 0.735 V -40 C | 2.63 | 1.33 | 7.94 to 8.61 | 1.35 | 3.9 % |
| ff 0.735 V 125 C | 2.60 | 1.22 | 7.79 to 8.83 | 1.37 | 4.1 % |

Every row meets the specification at every corner, and every fine code after a search lies
within 16 to 48. The trim error is the largest of GAIN against the plant's 1/g over 16 start
phases, N = 14 to 18 and the ring moved across a cap step in thirds.
