# The nearest-of-two compare breaks a tie toward the farther code

On the typical DCO table slowed by 10 %, a start-up at N = 14 searches leg 1 and counts
223 at cap 19 and 225 at cap 20. The window's count is whole, so both are 1 from the target
of 224, and the sequencer kept the lower code on a tie. The counts that the table gives are
222.6 and 224.3, so cap 20 is nearer by far. The fine code then settled at 49 to 50, outside
the 16 to 48 that the first design review (DR1) asks after the search. The same happened at
N = 16 on that table, and in relocks from 16 to 14, from 15 to 14 and from 16 to 18 after a
10 % drift, which settled at 50 or 51. The loop still locks, because the fine bank spans three
cap steps.

One count is 0.45 % and a cap step about 0.75 % there, so a count off by one can turn the
choice whenever the target falls near the middle of a step.

## Fix

A start-up whose two nearest codes are adjacent and whose distances from the target differ by
one count at most counts both codes once more, 32 cycles each, in one paired `band_count`
command (OP_COUNT with wide set counts the code and then the next one up). The 64-cycle sums
are compared with twice the target, the nearer code is loaded, and the fine preset takes the
residual of that sum, which has twice the resolution of one window. The recount adds about
75 cycles to a start-up that ties, within the 632-cycle budget.

RELOCK has no time for a recount. Each window of its 3-bit search is moved to the target
along the slope, which gives an estimate of the code at which the count meets the target,
and a tie goes to the code nearer the mean of those estimates. The search already has three
or four windows within four codes, so the mean has about half the error of the two neighbours
alone.

## Results

Around the plants saved by the signoff run of commit 55ba135, the model's start-ups (16 start
phases, N = 14 to 18), relocks (20 ordered pairs, 4 phases) and trim cases (16 phases, the ring
moved across a cap step in thirds) left every fine code within 16 to 48 at all five corners,
with no miss. The worst start-up took 2.81 us (ss_0p665v_125c, 2.59 to 2.63 us elsewhere) and
the worst relock 1.33 us. The logic bench's cases, run by `python3 -m tb.logic_cases` around
the saved typical plant and around the harness plant, had no miss in 498 checks each.

## Attempts

The count has no bias that could break the tie. Over 358 windows of RELOCK's searches at the
saved ff_0p735v_125c plant, the count less the table's value had a mean of -0.03 and a
standard deviation of 0.62 counts. A tie therefore has no preferred side.

Breaking the tie toward the higher code cleared the fine codes of 50 to 52 in the relocks at
ff_0p735v_125c (7 cases) and the two start-ups on the slow ring at tt, and the 13 start-ups at
N = 14 with fine code 49 at ff_0p735v_m40c. It gave relocks at ff_0p735v_m40c (5) and
ss_0p665v_m40c (2) fine codes of 11 to 14 at cap 16, whose step is the largest of the bank, so
the lower code was kept.

The fine preset from both neighbours' counts, used in relocks, does not change the choice,
because the mean of the two estimates lies at mid step exactly when the compare ties.

A first start-up recount, with two separate count commands, left no fine code outside 16 to 48
in any start-up at the five saved plants, but made the worst start-up 2.60 to 2.82 us, and in
the pll_ctrl testbench the trim at N = 14 then read 1/g 11 % high (89 against 80.4). The trim
was fixed first (failure note "Gain trim moved with the start phase"). With the new trim, two
separate count commands made the worst start-up at ss_0p665v_125c 2.88 us, and the paired
command brought it to 2.81 us.

The figures come from `python3 -m tb.logic_cases --plant <corner>.json model_lock` and from the
blocks bench's model part (`tb.suite.model`) run around each saved plant. A signoff run has not
been made on this change yet.

## Status

Closed in the model and in the logic bench's cases.
