# A channel change before the trim relocks on the untrimmed gain

The logic bench's write_instants case, once it read the loop response of every trial that
ended locked, found three trials with its default seed (1) whose loop settled with a loop
gain of 0.80 to 0.81 and 1.52 to 1.53 dB of peaking, over the specification's 1.5 dB. Each
wrote NDIV during a start-up after its search and before its trim had finished: 15 in ALIGN
at 1.4165 us (trial 13), 14 in the first ACQUIRE at 1.5015 us (trial 15) and 14 in TRIM at
1.7715 us (trial 16), counted from reset release. Seed 3 gave three more of the same kind
(loop gain 0.81 to 0.82, peaking 1.51 to 1.52 dB). Each relocked within 1.2 us.

## Cause

Once SEARCH has chosen a band, the sequencer counts itself calibrated, and an NDIV write from
then on enters RELOCK. RELOCK takes the gain in use and scales it by the ratio of N and the leg
ratios, and it never trims. Before the start-up's trim that gain is still GAIN's reset value
of 64, which is about 20 % under what this plant needs, so the relocked loop kept it.

## Fix

An NDIV write in a start-up that has not finished its trim restarts the start-up, as one in
START, LEGSEL or SEARCH already did (`sequencer`, the branch that takes the write). A preset
acquire or resume sets no trim, so its channel changes still relock. The six trials then ended
with a loop gain of 0.96 to 1.08 and at most 1.35 dB of peaking, locked 2.14 to 2.23 us after
the write. The case holds such a change to the start-up budget of 3 us, because the loop has
not had a channel to change from. Seeds 1 and 3 of write_instants end every trial as asked,
and the other cases that run around the harness plant pass all their checks.
