# STATUS reads locked after en has stopped the ring

The logic bench's write_instants case with its default seed (1) found three trials that
cleared en while the loop was locked (trials 4, 7 and 22, with en cleared at 4.8615, 4.6915
and 3.6215 us after reset release). Each went to OFF with the ring stopped, as asked, but
STATUS still read locked. Seeds 2 to 8 gave 16 more trials of the same kind, every one with
en cleared in LOCKED. Cleared in any other state, en left STATUS right, because the detector
had not locked yet or RELOCK had already idled it. The enable case had not seen it, because
it read cal_fail in OFF but not locked.

## Cause

The lock detector runs on CKR. Leaving for OFF, the sequencer sends the datapath its idle
mode and clears en in the same cycle, so the ring stops before the command arrives and the
detector keeps its flag. STATUS took that flag through its synchroniser as it was. A ring
that stops while locked leaves the flag set in the same way, and the stopped_dco case read
STATUS as locked with cal_fail and cause 2 (no CKR) before the fix.

## Fix

STATUS reads locked only while the sequencer is in LOCKED (`pll_ctrl`). The sequencer's own
use of the flag is unchanged, because the next start loads the datapath before anything
reads it. With the fix, seeds 1 and 7 of write_instants end every trial as asked, the ring
stopped in LOCKED reads cal_fail alone, and
startups, bad_n, out_of_band, stopped_dco, enable, loss_of_lock, relock_pairs and
preset_change pass all 285 of their checks around the harness plant.
