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

## Model figures at the saved plants

With KI_DEFAULT at 16, the model's relock cases were run around the plants of the last
signoff run, one per corner, with that run's calibration. The worst relocks came to 1.74 us
(tt), 1.77 us (ss_0p665v_125c), 1.82 us (ff_0p735v_125c), 4.24 us (ff_0p735v_m40c) and
1.40 us (ss_0p665v_m40c). Two causes showed in the traces.

The first is RELOCK itself. It took 162 cycles without a change of leg and about 210 with
one. A prediction that lands near the end of the bank (28 to 31) often pins the 3-bit
search there, because the slope is an average over the middle of the bank. The adjacent leg
is then counted and searched, and RELOCK takes 318 to 322 cycles.

The second is the pull-in after ALIGN. The first DIV edge comes about 270 ps late (one DCO
period and the divider's delay), so the loop starts with the TDC saturated. When the fine
preset is about 10 codes low, which is one count of the window, the pull-in lasts 35 to 40
cycles and the 32-cycle gear ends just before the overshoot. The overshoot then saturates the
TDC the other way and the normal gains slew it back at one fine code per 7 cycles, for 90 to
200 cycles after ALIGN (778 in the 4.24 us case).

## Attempts

Every row is the worst relock over the 80 cases at each saved plant, in us.

| change | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_125c | ff_0p735v_m40c | ss_0p665v_m40c |
|---|---|---|---|---|---|
| none | 1.744 | 1.768 | 1.816 | 4.235 | 1.395 |
| gear of 64 cycles | 1.720 | 1.716 | 1.356 | 1.500 | 1.434 |
| and half-window RELOCK counts, leg move within 3 codes of the end | 1.329 | 1.189 | 1.273 | 1.351 | 1.328 |
| gear of 96 cycles instead | 1.316 | | | 1.345 | 1.328 |
| fine preset raised by 5 codes | 1.308 | 1.176 | 1.272 | 1.329 | 1.304 |
| fine preset raised by 10 codes | 1.437 | 1.184 | 1.801 | 1.928 | 1.288 |
| fine preset from both neighbours' counts | 1.312 | 1.207 | 1.234 | 1.345 | 1.312 |
| and scaled predictions kept 6 codes inside the bank | 1.209 | 1.207 | 1.234 | 1.328 | 1.308 |
| and the long gear only where no trim follows | 1.201 | 1.209 | 1.234 | 1.343 | 1.300 |

The 64-cycle gear cut the longest acquisition after ALIGN to 65 to 97 cycles. A gear of 128
cycles left one relock at ff_0p735v_m40c unsettled, and 96 gained little, so 64 was kept. The
half-window counts save 16 cycles a count, and the early leg move avoids the pinned searches,
so RELOCK took 140 to 211 cycles. The raised fine preset helps only while the late first DIV
edge outweighs the preset's own error, and that lateness differs by corner, so it was not
kept.

With the 64-cycle gear in start-ups as well, the trim read 1/g 10 to 14 % low in three
start-ups at ff_0p735v_125c and three at ss_0p665v_125c (none before). Letting TRIM wait until
the gear had ended left one at each of those corners. The long gear is therefore used only
where no trim follows. The two-count fine preset was then also tried in start-ups, but there
it met the 32-cycle gear with a preset 6 codes low and slewed for 100 cycles, so a start-up at
N = 14 took 2.88 us at ss_0p665v_m40c and 2.71 us at ff_0p735v_m40c. Start-ups keep the
single-count preset, and their lock times are those of the unchanged logic (2.27 to 2.43 us).

## Fix

RELOCK counts over half windows, moves leg when a prediction lies within 3 codes of the
bank's end (6 for a prediction from a scaled count), presets the fine code from both
neighbours of the compare, and acquires with the gear for 64 cycles. The worst relock at the
saved plants is 1.20 to 1.34 us, and the 64-cycle window after the last error outside ±1 LSB
is part of it. What is left is mostly the pull-in of the late first DIV edge.

We also tried a swallow count one lower for the reference cycle after a relock's release, so
that the first compared DIV edge comes one DCO period earlier (N = 15 to 18 only). The mean
acquisition after ALIGN fell from 43 to 30 cycles at tt, but the worst relocks came to 1.341,
1.194, 1.322, 1.340 and 1.205 us at the five plants. The divider start phase moves the
lateness over a whole DCO period, so a fixed period of advance leaves some phases as far
early as others were late. The fast pull-ins also left the integrator a fraction of a code
off when the gear ended, and the error then wandered to +2 LSB for 11 cycles. It was not
kept. The signoff run must confirm the figures on refitted plants.
