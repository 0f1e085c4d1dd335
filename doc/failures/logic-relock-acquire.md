# Relocks miss 1.5 us in the acquisition that follows ALIGN

The logic bench at tt found channel changes that settle 1.51 to 1.87 us after the NDIV write
(14 to 18 and 17 to 18 in the walk over all pairs, 14 to 18 after a preset acquire, and five
changes after a 10 % supply step). The counts and the 3-bit search of RELOCK take 162 to 215
cycles, close to their budget of 160 and the crossings. The time goes in ACQUIRE, which
includes the lock window and should take 164 cycles. In the slow cases it takes 251, because
after the gear the TDC error sits at +2 and then +1 LSB for up to 120 cycles, so the 64-cycle
window starts late.

The integral gain sets that tail. The loop filter document (Gains) designs the loop with
KP = 17 and KI = 16, but the KI register resets to 10 (`KI_DEFAULT` in `pll_pkg`), and the bench runs
from the reset values as software would. On a copy of `rtl/` with KI_DEFAULT = 16, every
relock of the logic bench settled within 1.5 us, and the logic bench kept only its three
fine-code misses on the 10 % slow ring. The model's relock figure at tt still came to
1.73 us there, from changes of 16 to 17 and 14 to 18 made from a preset resume at divider
start phases 1/4 and 3/4.

The fix is open. KI's reset value should match the designed gain, and the preset relocks
need a shorter acquisition or a better fine preset after a change of leg.
