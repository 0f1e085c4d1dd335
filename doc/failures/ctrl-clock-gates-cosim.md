# Clock-gated controller froze the fine code in the loop benches

The first attempt at the controller's 1 mW budget put 15 of the kit's clock gates
(`ICGx1_ASAP7_75t_SL`, with a latch-and-AND model for simulation) in front of 1,653 of the
1,908 flops (commit f250bd7). The logic bench in Icarus passed its 530 checks, twelve cases
around the fixed plant gave the same results as the ungated RTL, the flow met timing and the
gate-level start-up reached LOCKED at the same edge, at 0.732 mW in LOCKED.

In the signoff run of commit 94bb342 the loop benches, which run the RTL as a Verilator
library through d_cosim, failed at the four corners whose transistor runs had ended when the
run was stopped (ff_0p735v_m40c had not). The fine code never moved from its preset. The
settling run at tt_0p70v_25c did not lock. The one at ss_0p665v_125c reached the end of its
record without lock, where the deck's end check, then too tight for a stop time near 1.3 us,
reported an abort. Every transistor run read +8 LSB for every comparison after the step with
the fine code unchanged (`tran_sign_ok = 0`). Before the step
the preset codes sat on lock, so the eight comparisons at rest read 0 and hid the fault. The
d_cosim library had been built and loaded by hand before the merge, but no loop bench was run
to its figures on the gated RTL.

## Cause

Not found. The same RTL works in Icarus, and the difference is the Verilator build that
d_cosim loads. The gates' simulation model is a level-sensitive latch feeding an AND gate,
and every gated clock is made inside the model from a clock that d_cosim drives as an input.
How Verilator orders that latch and the flops behind it inside one evaluation was not
looked into.

## Fix

The gates were taken out again (commit 15fef1a), so the RTL is that of commit 03a435a, which
passed the release run. `controller-power` is back in `signoff/pending`. A next attempt must
run the loop bench at one corner to its figures before it is merged, besides the logic
bench and the flow.
