# The nearest-of-two compare breaks a tie toward the farther code

On the typical DCO table slowed by 10 %, a start-up at N = 14 searches leg 1 and counts
223 at cap 19 and 225 at cap 20. The window's count is whole, so both are 1 from the target
of 224, and the sequencer keeps the lower code on a tie. The counts that the table gives are
222.6 and 224.3, so cap 20 is nearer by far. The fine code then settles at 49 to 50, outside
the 16 to 48 that the first design review (DR1) asks after the search. The same happens at
N = 16 on that table and after the change from 16 to 14 once the ring is 10 % faster. The
loop still locks, because the fine bank spans three cap steps.

One count is 0.45 % and a cap step about 0.75 % there, so a count off by one can turn the
choice whenever the target falls near the middle of a step.

## Attempts

The count has no bias that could break the tie. Over 358 windows of RELOCK's searches at the
saved ff_0p735v_125c plant, the count less the table's value had a mean of -0.03 and a
standard deviation of 0.62 counts. A tie therefore has no preferred side.

Breaking the tie toward the higher code cleared the fine codes of 50 to 52 in the relocks at
ff_0p735v_125c (7 cases) and the two start-ups on the slow ring at tt, and the 13 start-ups at
N = 14 with fine code 49 at ff_0p735v_m40c. It gave relocks at ff_0p735v_m40c (5) and
ss_0p665v_m40c (2) fine codes of 11 to 14 at cap 16, whose step is the largest of the bank, so
the lower code was kept.

The fine preset from both neighbours' counts, now used in relocks, does not change the
choice, because the mean of the two estimates lies at mid step exactly when the compare ties.

A start-up that counted both codes once more when the distances differed by one count at most,
and compared the 64-cycle sums, left no fine code outside 16 to 48 in any start-up at the
five saved plants. It made the worst start-up 2.60 to 2.82 us (2.27 to 2.43 us before), and in
the pll_ctrl testbench the trim at N = 14 then read 1/g 11 % high (89 against 80.4), so it
was not kept.

## Status

Open. With the changes to RELOCK, the model's relock cases at the saved plants leave fine codes
of 49 to 52 in 6 relocks at ff_0p735v_125c and 2 at ss_0p665v_125c (4 in all before), the
model's start-ups leave 16 at N = 14 at ff_0p735v_m40c as before, and the logic bench at tt
leaves the two start-ups on the slow ring. A close compare needs a longer count, which the
start-up could afford if the trim were made insensitive to the band it lands on.
