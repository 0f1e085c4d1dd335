# Transistor run drifts off lock over its 16 locked cycles

The transistor run starts through preset resume with the DCO bench's preset codes and must
hold lock for 16 cycles before the 5 LSB reference step. The first comparison now lands at
the lock point at every corner (see "Transistor run at ss_0p665v_125c started 5 LSB from
lock"), but the ring in the loop deck does not run at the frequency that the preset bench
measured, so the loop spends the locked cycles pulling the fine code, and at
ss_0p665v_125c the step meets a loop that is still moving.

## Attempts

| attempt | preset bench step | loop deck step | corner | preset fine | ring in the deck against the bench | TDC error over the 16 cycles | result |
|---|---|---|---|---|---|---|---|
| 1 | 2 ps | 2 ps | ss_0p665v_m40c, tt | 21, 34 | within 1 code | 0 to +1 | held lock (signoff run of commit 3a526db) |
| 2 | 5 ps | 5 ps | ss_0p665v_125c | 25 | +7.4 MHz (+0.18 %) | 0 to +5 | rows met, lock not held (`make loop`, commit fc6fca7) |
| 2 | 5 ps | 5 ps | tt | 43 | +11.4 MHz | 0 to +8 (TDC end) | lock_frequency missed at 4.0051 GHz (`make loop`, commit fc6fca7) |
| 3 | 2 ps | 5 ps | ss_0p665v_125c | 17 | -4.7 MHz (-0.12 %) | 0 to -3 | transistor_correction missed (signoff run of commit 5b872da) |
| 3 | 2 ps | 5 ps | ss_0p665v_m40c | 21 | -6.5 MHz (-0.16 %) | 0 to -5 | transistor_correction missed, no overshoot to compare (same run) |
| 3 | 2 ps | 5 ps | ff_0p735v_m40c | 25 | +2.3 MHz | 0 to +3 | rows met, but the step's response had not come back from its peak, so nothing was compared (same run) |
| 3 | 2 ps | 5 ps | tt | 34 | -1.9 MHz | 0 to -1 | held lock, every row met (same run) |
| 3 | 2 ps | 5 ps | ff_0p735v_125c | 16 | -0.4 MHz | 0 to -1 | held lock, every row met (same run) |

The ring's frequency in the deck comes from the model's replay, which takes it from the
run's own DIV edges over the locked cycles (`step_model_f_preset_ghz`). In the third
attempt the model repeated the transistor run's fine codes cycle for cycle, so the loop
itself behaves as designed; only the starting code is off.

At ss_0p665v_125c in attempt 3 the fine code first stepped down at the step, as it should,
but the loop was still raising it to make up the 3 codes, so over the 32 cycles after the step the code sat
above its mean before the step and `sign_ok` read 0.

## Cause

With trap the ring's frequency depends on the time step by a few tenths of a percent, and
the loop deck's steps are not the preset bench's. In the deck the maximum step is 5 ps, but
the TDC, the logic's bridges and the reference add breakpoints that the bench does not
have. Neither a 2 ps nor a 5 ps bench reproduces the deck's ring within the one or two fine
codes that 16 cycles at the loop's normal gains can pull in.

## Still open

The preset has to come from the ring as the loop deck runs it. Options for the next attempt
are a tighter truncation tolerance in the loop deck, so that its ring is the same at any
step, or a fine preset taken from the DCO period that the deck already reads after the
release, written through the register bus before the locked cycles begin.

## With the junctions in

Junction areas on every device made the drift larger, as the design review's side-by-side run
at tt had shown. In the signoff run of commit 94dc67a (attempt 3's steps, 2 ps preset bench
and 5 ps loop deck) the ring in the deck ran slower than the preset at every corner, and the
loop pulled the fine code up by several codes over the 16 locked cycles.

| corner | preset fine | fine code after 16 cycles | TDC error over the 16 cycles | output frequency |
|---|---|---|---|---|
| tt_0p70v_25c | 22 | 29 | 0 to -8 | 3.99671 GHz |
| ss_0p665v_125c | 31 | 38 | 0 to -7 | 3.99658 GHz |
| ss_0p665v_m40c | 28 | 35 | 0 to -7 | 3.99669 GHz |
| ff_0p735v_125c | 33 | 35 | 0 to -3 | 3.99876 GHz |

So `transistor_correction` now misses at tt too, and the overshoot reads 0 at tt and the slow
corners, because the step lands on a loop that is still pulling in. The cure is the one named
above, the preset taken from the loop deck itself, together with one stated step and trtol in
every compared deck (ngspice runs a deck with XSPICE devices at trtol 1 unless `xtrtol` is
set, and the DCO bench at 7).


## The cause found: step and trtol, not the deck's breakpoints

The breakpoint explanation above did not hold up. The loop deck holds the preset codes
static through the two ALIGN cycles before the release, so the ring's frequency there is
the deck's own figure at the preset. We read it from the output edges of the transistor
runs of commit 94dc67a and ran the DCO bench, loaded as in the deck, at the same codes with
the deck's 5 ps step and trtol 1 (`.option trtol=1` in a copy of the bench).

| corner | codes (leg, cap, fine) | deck over ALIGN (5 ps, trtol 1) | DCO bench 5 ps, trtol 1 | DCO bench 5 ps, trtol 7 | preset from the bench at 2 ps, trtol 7 |
|---|---|---|---|---|---|
| tt_0p70v_25c | 1, 20, 22 | 3.99169 GHz | 3.99175 GHz | 3.98663 GHz | 3.99969 GHz |
| ss_0p665v_125c | 2, 25, 31 | 3.99050 GHz | 3.99045 GHz | 3.98955 GHz | 4.00061 GHz |
| ss_0p665v_m40c | 1, 14, 28 | 3.99088 GHz | 3.99016 GHz | 3.98663 GHz | 4.00056 GHz |
| ff_0p735v_m40c | 1, 8, 20 | 3.99753 GHz | 3.99750 GHz | 3.98503 GHz | 3.99937 GHz |
| ff_0p735v_125c | 2, 14, 33 | 3.99702 GHz | 3.99708 GHz | 3.98877 GHz | 3.99976 GHz |

At the same step and trtol the bench reproduces the deck within 0.72 MHz (0.55 fine code, at
ss_0p665v_m40c) and elsewhere within 0.06 MHz. The whole drift came from the preset's 2 ps
step and trtol 7 against the deck's 5 ps and trtol 1. Each DCO bench run took 14 to 33 s
of CPU.

## Fix

The loop deck now sets `xtrtol=7`, which also runs it faster, and the preset's DCO runs use
the deck's 5 ps step at the bench's default trtol 7. The transistor run no longer holds a
fixed 16 cycles. It steps the reference once 8 comparisons in a row have read within +-1 LSB,
or after 24 comparisons, and the bench prints the largest error over those 8 locked cycles
(`tran_locked_err_lsb`) and the deck's frequency over the ALIGN hold against the preset
(`tran_preset_err_codes`). On behavioural blocks at tt, the run stepped after 8 comparisons
from an exact preset and after the 24-comparison cap from a preset 7 MHz low, as intended.
