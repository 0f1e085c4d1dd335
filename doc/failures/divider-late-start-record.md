# A late divider start stopped the divider bench instead of failing a model row

We planted a slip in the swallow counter's sync hold to check that the model rows catch a
divider that starts late. The hold took count 6 with its bits in reverse order, so it held
count 3, and the first DIV edge after each release came three PCLK periods, six DCO cycles,
late. The divider bench's power run (N = 18 at 4.5 GHz) at ss_0p665v_125c stopped with "1 DIV
period(s) in the record, expected 2", so the model never ran.

## Cause

The power run recorded 0.45 ns plus two DIV periods after the sync release. A first DIV edge
more than about 0.45 ns late therefore left a single DIV period in the record, which is less
than the division needs. The blocks bench feeds the model from this run, so it would have
stopped the same way, and a stopped bench says nothing about the rows.

A smaller slip does not reach the rows either. With the start-up gear kept until 12
comparisons are inside the TDC's range (failure note "Start-ups miss 3 us when the gear ends
inside a saturated pull-in"), a divider one DCO cycle late or with 200 ps more DIV delay raised
the worst start-up at N = 14 from 2.322 to 2.638 and 2.538 us, and left the relock time at
1.224 and 1.238 us. These runs used the model with the RTL on the ss_0p665v_125c plant of the
signoff run of commit 55ba135, with only the divider figures changed. Over start_cycles 1 to
16, the start-ups at N = 14 missed 3 us only at 8, where REFB meets DIV's falling edge at the
first comparisons. The relock row is the sensitive one, because every relock passes through
ALIGN again.

| start_cycles | worst start-up | worst relock |
|---|---|---|
| 1 (as designed) | 2.486 us | 1.211 us |
| 2 | 2.638 us | 1.224 us |
| 5 | 2.794 us | 1.563 us |
| 7 | 4.320 us (N = 15 ends in CALFAIL) | 4.765 us |
| 10 | 2.774 us | 1.718 us |

## Fix

The power run now records three DIV periods, so a first DIV edge up to a whole DIV period late
still leaves two. On the unpatched design at ss_0p665v_125c it gives the same figures as
before (start_cycles 1, DIV delay 134.1 ps). `make divider-model CORNER=...` runs the
power run and the retime bench at one corner, then the model with the RTL from their figures
and the corner's saved DCO table and TDC, and judges the model rows. With the hold slip it
measured start_cycles 7 and missed lock_time (4.32 us) and relock_time (4.76 us).
