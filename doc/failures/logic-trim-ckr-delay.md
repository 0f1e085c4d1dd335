# Gain trim moved with the start phase

The gain trim now holds the loop filter and drives the phase with a relay of ±3 fine codes
that turns when the TDC error reaches ±5 LSB. It fits every unsaturated reading by least
squares to an offset, a drift and g times the sum of the applied code changes, and loads
16 / g as GAIN. In the model's trim cases (`model_trim`, 240 start-ups a corner from 16
start phases, every channel and the ring moved across a cap step in thirds) GAIN came within
2.6 to 4.1 % of the plant's 1/g at all five saved plants.

## What was seen

The first trim alternated ±4 codes every 4 cycles and weighted each applied code 7/8 in its
own cycle and 1/8 in the one before. In the logic testbench the trimmed gain came out 7 % high
at N = 14 and 7.5 % low at N = 18. That trim gave way to one with 8-cycle halves of ±3 codes
that skipped the cycle in which the square wave turns. It still read 1/g up to 7.8 % low at
tt and 11.4 % high at ss_0p665v_125c over the model's start-ups from 16 start phases, and a
recount of tied searches moved it by 11 % at N = 14 (89 against 80.4). The error changed from
one start phase to the next at the same band, so it looked like the CKR delay after REFB,
which depends on where REFB falls in the PCLK cycle.

## Cause

The CKR delay is not the cause. In lock, CKR comes a fixed number of DCO edges after the DCO
edge that launches DIV, so the share of the old code in a DIV period is fixed for a band. A
least-squares fit of the plant's own DIV phase against the applied codes gave that share as
0.074 to 0.094 at N = 14 to 17 and 0.165 at N = 18 at ss_0p665v_125c, and 1/g within 0.2 % of
the plant's at tt. The same fit on the TDC's readings instead of the phase missed by as much as
the trim did (-7.9 to +11.1 %).

The error is the TDC's quantisation. With the loop running, the square wave and the PI filter
settle into a limit cycle that repeats every 16 cycles, so four periods read the TDC at the
same few phases, and the sum of Δe over a half reduces to two readings at its ends. Where those
phases sit within a code depends on where the locked phase settled, which the start phase sets.
Averaging longer does not help, because the same readings repeat. The alternating code widths
of the TDC (about 8 and 6 ps at tt) add a bias of up to 2 % that follows the part of the TDC
the phase sweeps.

## Fix

- The filter is held while the trim runs (`holding` from `gain_trim` gates the filter's run), so
  only the relay moves the phase, and it resumes at once when the last reading is taken.
- The relay turns on the error, so the phase sweeps about ±5 LSB at any g, and the readings fall
  on new phases each sweep.
- Every reading enters a least-squares fit through nine running sums. A drift term takes the
  residual between the held code and the lock code, and an offset the locked phase. One shared
  multiplier forms the normal equations in 15 cycles, and the existing division gives GAIN.
- Saturated readings are left out, and a trim with fewer than 40 readings, a position sum that
  overflows, or a fit that is not positive is rejected.

The trim keeps its 64 cycles. TRIM now takes about 100 cycles from its command to the next
(86 before), and the worst model start-up at ss_0p665v_125c went from 2.49 to 2.51 us before
the recount of ties was added.

## Attempts

A Python model of the locked loop (the plant and the filter of `model/`, with each trim written
out in Python, 16 start phases and N = 14 to 18 at each saved plant) was used to compare trims
before the RTL changed. It was a scratch study and is not kept in the repository. Its worst
errors over the five plants were:

| trim | worst error |
|---|---|
| square wave ±3, 8-cycle halves, as in the RTL | 8.0 to 12.1 % |
| the same readings in a least-squares fit | 4.0 to 5.5 % |
| least squares over 128 cycles | 4.0 to 5.2 % |
| least squares, halves of 5 to 11 cycles or depths of 2 to 4 | 3.0 to 5.9 % |
| least squares, random ±1 or ±2 codes added | 3.5 to 8.1 % |
| relay with the loop running | 2.0 to 11.8 % |
| relay with the filter held, least squares | 2.3 to 3.2 % |
| relay with the filter held, slopes fitted per sweep | 2.3 to 4.3 % |

With the ring's fine gain at 0.4 and 3.2 times the plant's, the held relay stayed within 5.7
and 7.3 %. In the logic testbench it trims 80 against 80.4 at N = 14, 75 against 75.7 at
N = 18, and 193 against 193.6 and 24 against 24.2 at 0.4 and 3.2 times the loop gain.

## Status

Closed in the model. The figures above come from
`python3 -m tb.logic_cases --plant <corner>.json model_trim` and from the blocks bench's model
part run around the plants saved by the signoff run of commit 55ba135. A signoff run has not
been made on this trim yet.
