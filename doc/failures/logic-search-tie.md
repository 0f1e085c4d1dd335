# The nearest-of-two compare breaks a tie toward the farther code

On the typical DCO table slowed by 10 %, a start-up at N = 14 searches leg 1 and counts
223 at cap 19 and 225 at cap 20. The window's count is whole, so both are 1 from the target
of 224, and the sequencer keeps the lower code on a tie. The counts that the table gives are
222.6 and 224.3, so cap 20 is nearer by far. The fine code then settles at 49 to 50, outside
the 16 to 48 that the first design review (DR1) asks after the search. The same happens at
N = 16 on that table and after the change from 16 to 14 once the ring is 10 % faster. The
loop still locks, because the fine bank spans three cap steps.

One count is 0.45 % and a cap step about 0.75 % there, so a count off by one can turn the
choice whenever the target falls near the middle of a step. The fix is open: a longer window
for the last compare, or the fine preset's residual taken from both counts, would keep the
fine code near mid bank.
