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
reference cycle later, plus the CKR delay after REFB, which we take as 0.15 of a cycle.
We registered the raw word first because CKR can follow REFB by little more than one flop
delay when REFB lands just before a PCLK sampling edge, and no decode logic should sit on
that path.

## Gains

We chose KP and KI on the z-domain loop with this latency (`loop.response`). Peaking grows
quickly with KI, so KI is kept low and the bandwidth is set mainly by KP.

| setting | KP | KI | kp | ki | bandwidth (MHz) | peaking (dB) |
|---|---|---|---|---|---|---|
| normal | 17 | 10 | 0.133 | 0.0024 | 7.96 | 0.88 |
| gear, first 32 cycles of ACQUIRE | 34 | 40 | 0.266 | 0.0098 | 23.2 | 1.08 |
| normal, loop gain 10 % low | 17 | 10 | | | 7.0 | 0.95 |
| normal, loop gain 10 % high | 17 | 10 | | | 9.0 | 0.82 |

These figures come from the linear z-domain model, not from a simulation. The gear doubles
kp and multiplies ki by four, which keeps the damping and roughly triples the bandwidth
during pull-in. It is counted in CKR cycles from the start of ACQUIRE.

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

The settling run (`benches/loop_settle.sp`) uses the behavioural DCO and divider and
starts with the reference 30 ps late. At tt, with the planning numbers for the DCO,
divider and TDC, it gave these results.

| corner | TDC, rtflop and refbuf | first error (LSB) | cycles to ±1 LSB | cycles to lock | CPU (min) |
|---|---|---|---|---|---|
| tt_0p70v_25c | behavioural stand-ins | +4 | 7 | 70 | 0.5 |
| tt_0p70v_25c | schematic | +4 | 7 | 70 | 14 |
| ss_0p665v_125c | schematic | +3 | 7 | 70 | 16 |
| ss_0p665v_m40c | schematic | +4 | 7 | 70 | 18 |
| ff_0p735v_m40c | schematic | +2 | 7 | 70 | 17 |
| ff_0p735v_125c | schematic | +4 | 7 | 70 | 18 |

The cycles count from the first TDC comparison after ALIGN to the end of the 64-cycle
lock window. The CPU time covers the calibration runs that place the first comparison.
The DCO, divider and TDC numbers were the planning ones at every corner, so the corner
rows exercise only the transistor TDC, rtflop and refbuf.
