# Loop filter

The loop filter is a proportional-integral filter that runs once a reference cycle on CKR.
It works in velocity form on the fine code, which it keeps with 16 fraction bits:

    F[k] = F[k-1] - (GAIN/16) * ((KP/128) * (e[k] - e[k-1]) + (KI/4096) * e[k])

Here e is the TDC error in LSB (code minus 8, positive when DIV is early) and F is the fine
code from 0 to 64. The code register takes F rounded to the nearest integer and drives it
as the 64-bit thermometer. Because F itself is the state, a clamp at 0 or 64 also stops the
integrator, and a change of gain (the gear, or a later trim) moves the code without a jump.

GAIN is 1/g in sixteenths, where g is the change of the TDC reading per fine LSB per
reference cycle. With a TDC LSB `lsb`, a fine gain `kfine` at output frequency `f` and
divide ratio N, g = N * kfine / (f^2 * lsb). For the planning numbers (8 ps, 2 MHz per LSB
at 4.0 GHz, N = 16) a fine LSB moves the DIV edge by 2 ps a cycle, so g = 0.25 and GAIN = 64.
`scripts/fundax/loop.py` computes it with `gain_code`.

## Latency

The TDC word is registered on the CKR edge that follows its REFB edge, and the filter and
the code register update on the next CKR edge. A comparison therefore reaches the DCO one
reference cycle later, plus the CKR delay after REFB. In lock that delay is 0.03 to 0.05 of
a cycle at every corner (table below), and the z-domain functions take 0.15 unless told
otherwise, which errs toward more peaking.

We registered the raw word first because CKR can follow REFB by little more than one flop
delay when REFB lands just before a PCLK sampling edge, and no decode logic should sit on
that path.

## Gains

KP and KI are chosen on the z-domain loop with this latency (`model/zdomain.py`). The
transistor run and the model were then compared on the response to a 5 LSB reference phase
step (about 35 ps), so that response needed an overshoot that stands clear of the TDC's 1 LSB
steps and a peak well inside the 32 cycles that the run recorded. Overshoot and peaking grow
together, so the peaking row (at most 1.5 dB) caps the overshoot near 15 %. We keep KP for
the bandwidth and raise KI until the peak comes by cycle 28 at the lowest loop gain, which
gives KP = 17 and KI = 16. The comparison now uses a 20 LSB step, which saturates the TDC for
10 to 12 cycles and peaks 26 to 33 cycles after the step, and the run's record ends on its own
readings (document "Loop model", section Against the transistor run).

| setting | KP | KI | kp | ki | bandwidth (MHz) | peaking (dB) | overshoot | peak (cycles after the step) |
|---|---|---|---|---|---|---|---|---|
| normal | 17 | 16 | 0.133 | 0.0039 | 8.32 | 1.31 | 14.2 % | 26 |
| gear, first 32 cycles of ACQUIRE and 12 in the TDC's range (64 without a trim) | 34 | 64 | 0.266 | 0.0156 | 23.8 | 1.63 | 18.7 % | 10 |
| normal, loop gain 10 % low | 17 | 16 | | | 7.39 | 1.41 | | |
| normal, loop gain 10 % high | 17 | 16 | | | 9.32 | 1.23 | | |

These rows take the loop gain `g * GAIN / 16` as 1 (or as stated) and CKR 0.04 of a cycle
after REFB. The gear doubles kp and multiplies ki by four, which roughly triples the
bandwidth during pull-in and stays stable from 0.7 to 1.5 times the nominal loop gain. It
is counted in CKR cycles from the start of ACQUIRE.

At each corner the loop gain is not exactly 1. The trim leaves about 3 %, GAIN rounds to a
sixteenth, and a channel change scales GAIN by the ratio of N and by the frequency ratio of
the two legs at cap 16 and fine 32, while the true gain follows the ratio of the legs'
drive resistance. `model/channels.py` takes every start-up at the five channels with the
trim 3 % high and 3 % low, and every one of the 20 channel changes from both, on the DCO
table fitted at that corner, and reads CKR's delay after REFB in lock from the plant. With
KP = 17 and KI = 16 it gives the following.

| corner | loop gain | CKR delay (cycles) | bandwidth (MHz) | peaking (dB) | overshoot and peak, lowest to highest gain |
|---|---|---|---|---|---|
| tt_0p70v_25c | 0.955 to 1.042 | 0.033 to 0.049 | 7.90 to 8.72 | 1.35 | 14.6 % at 27 to 13.9 % at 25 |
| ss_0p665v_125c | 0.962 to 1.045 | 0.025 to 0.041 | 7.96 to 8.74 | 1.35 | 14.6 % at 27 to 13.8 % at 25 |
| ss_0p665v_m40c | 0.957 to 1.041 | 0.031 to 0.047 | 7.93 to 8.71 | 1.35 | 14.6 % at 27 to 13.9 % at 25 |
| ff_0p735v_m40c | 0.954 to 1.054 | 0.037 to 0.053 | 7.90 to 8.84 | 1.36 | 14.6 % at 28 to 13.8 % at 25 |
| ff_0p735v_125c | 0.934 to 1.054 | 0.033 to 0.049 | 7.71 to 8.84 | 1.38 | 14.8 % at 28 to 13.8 % at 25 |

The DCO tables come from the band sweeps of one CI run at each corner. The TDC LSB and
offset and the divider delay come from the recorded blocks figures, and the rtflop delay
from a retiming run at each corner outside CI. These are z-domain figures of the design,
not the model rows of the specification, which need the trim and the relock of the RTL.

The TDC's 1 LSB steps make the real response less regular than the linear one. Near lock
the error reads 0 over a whole LSB, so the integrator stops there, and an overshoot of 0.7
LSB can show as anything from none to a full LSB depending on where in its code the loop
sat before the step. In the edge-by-edge model at tt-like figures (7 ps LSB, 1.8 MHz fine
LSB), locked for 200 cycles and then stepped by +5 and -5 LSB with the DCO at five positions
between two fine codes, the overshoot ranged from -6 % to 24 % over the ten cases.

## Fixed-point formats

| quantity | bits | unit |
|---|---|---|
| e | 5, signed | TDC LSB, -8 to +8 |
| KP | 7 | 1/128 |
| KI | 6 | 1/4096 |
| GAIN | 8 | 1/16 |
| F | 7 integer, 16 fraction | fine LSB, 0 to 64 |

With the largest KP, KI and GAIN and the gear on, one step needs 28 bits with sign, and
the sum with F is formed in 30 bits before the clamp.

## Settling run

The settling run (`benches/loop.sp` with the behavioural oscillator) uses the behavioural DCO
and divider and starts with the reference 30 ps late. The table below was made with the
earlier KI of 10, the preset path of the first logic and the planning numbers for the DCO,
divider and TDC, so it is kept as a record only. The signoff run prints the present figures
at every corner (`settle_` figures in `doc/figures.md`).

| corner | TDC, rtflop and refbuf | first error (LSB) | cycles to ±1 LSB | cycles to lock | CPU (min) |
|---|---|---|---|---|---|
| tt_0p70v_25c | behavioural stand-ins | +4 | 7 | 70 | 0.5 |
| tt_0p70v_25c | schematic | +4 | 7 | 70 | 14 |
| ss_0p665v_125c | schematic | +3 | 7 | 70 | 16 |
| ss_0p665v_m40c | schematic | +4 | 7 | 70 | 18 |
| ff_0p735v_m40c | schematic | +2 | 7 | 70 | 17 |
| ff_0p735v_125c | schematic | +4 | 7 | 70 | 18 |

The cycles count from the first TDC comparison after ALIGN to the end of the 64-cycle
lock window. The CPU time of that version covered two calibration runs that placed the first comparison;
the deck now places it while it runs.
The DCO, divider and TDC numbers were the planning ones at every corner, so the corner
rows exercise only the transistor TDC, rtflop and refbuf.
