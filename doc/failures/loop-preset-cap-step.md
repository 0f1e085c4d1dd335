# Loop preset stopped with a fine code outside 16 to 48

With doubled wire loads (`make signoff-2x` on commit 4ff4e79), the loop bench at
ss_0p665v_m40c stopped in its preset with "fine code 14 for 4 GHz is outside 16 to 48", so
none of the loop rows got a figure at that corner.

## Cause

The preset picks the cap code from the band sweep's runs and then the fine code from runs of
the ring loaded as in the loop deck, at the loop's time step. There the loaded ring ran about
18 fine codes fast, most of a cap step, so no fine code of the chosen cap reached 4.0 GHz
within 16 to 48. The preset had no way to move the cap code once it had chosen it.

## Fix

When the loop-deck runs put the fine code outside 16 to 48, the preset moves the cap code by
one toward the target and estimates again, at most twice. Where the first estimate is inside
16 to 48, as at every corner with 1x wires in the signoff run of commit 5b872da, nothing
changes. A synthetic ring 44 MHz away in either direction is covered in the unit tests.
