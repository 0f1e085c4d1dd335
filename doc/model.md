# Loop model

The model in `model/` stands in for the analog half of Fundax wherever a transistor run would
be too long: cold start, calibration, channel changes and the comparison with the transistor
run. It steps edge by edge, once a reference cycle, and the logic around it is either the RTL
(in the cocotb bench) or the datapath's own fixed point in Python. A linear z-domain view of
the same loop gives bandwidth, peaking and the noise transfer functions.

## Plant

The DCO is a table of frequency against leg, cap and fine code. We take the ring's period as
linear in the load that the codes switch, because the stage delay is the stage's drive
resistance times its load:

    T(leg, cap, fine) = R[leg] * (C[leg] - x(cap) - w_fine * fine)
    x(cap) = (cap mod 16) + w_msb * floor(cap / 16)

The load is counted in units of the cap bank's lower bits. The top bit has its own weight
`w_msb` because its cells are sized apart from the lower four. The fine bank adds `w_fine`
per code, so the fine gain is `df/dfine = R[leg] * w_fine * f^2`. Between CKR edges the
frequency is constant and the DCO phase grows linearly, so every DCO edge time is exact. With
`en` low the ring stops and its phase is frozen; when `en` rises the next edge comes half a
period later.

The divider counts DCO rising edges as presc23 and swallow do. PCLK rises once every 3 DCO
cycles while the swallow count is below s and every 2 otherwise, so a DIV period holds
2 * 7 + s = N cycles. PCLK is high for one DCO cycle. The count cnt[2:0] runs 0 to 6 on PCLK
rising edges, cnt[4:3] steps on the edge that wraps it to 0, and DIV is high in counts 0 to 2
(8 of 16 cycles at N = 16, 6 of 14 at N = 14). Sync holds count 6, DIV count 3 and DIV low,
and forces PCLK low. After the release the first DIV edge comes on DCO edge `start_cycles`,
and every DIV edge lags the DCO edge that launched it by `div_delay`.

CKR is REFB retimed by the rtflop on PCLK falling edges. It rises on the first PCLK fall in
REFB's high phase, provided the fall before it saw REFB low, and comes `ckr_delay` after that
fall. The cnt sampled on CKR is the count after the last PCLK rise. A stopped ring or a held
divider therefore gives no CKR, and after the ALIGN release the first CKR can come a cycle
late, as in the circuit.

The TDC holds one transition delay per code boundary (`transitions[k]` is the DIV-to-REFB
delay at which code k becomes k + 1). Tap k shows DIV as it was `transitions[k]` before REFB,
so the word carries DNL and saturates at both ends, and a DIV falling edge inside the range
reads as it would on the chain. Even taps are inverted, which gives the transistor TDC's
16-bit word (`0x5555` with DIV low throughout). The reference is a train of REFB rising edges
with a period, a first edge and phase steps from given cycles on.

## Parameters

Every parameter comes from a bench run at the same corner in the same command. Nothing is
typed in or kept between runs.

| parameter | source |
|---|---|
| R[leg], C[leg], w_msb, w_fine | least-squares fit to the points `dco.bands` measures: slowest and fastest codes, both band ends of every leg at fine 32, and cap 15 and 16 at fine 32 and fine 0 and 64 at cap 15 on the widest leg (14 points) |
| transitions | `tdc.characterise` (its `transitions_ps`), or equal steps from the loop preset's LSB and offset |
| start_cycles, div_delay | `divider.counts` (`start_cycles`, `delay_ps`) |
| ckr_delay | `divider.retime` (`ckr_delay_max_ps`) |

The fit is least squares on the relative period. On the DCO points of the five corners that
CI measured it misses no point by more than 0.13 % (worst at tt 0.083 %, at ss 0.665 V 125 C
0.124 %), and the worst point is leg 0's band end at cap 0 at every corner. A fine LSB is about 0.045 % of the frequency, so the table is good to
about three fine codes in absolute terms, and much better in slope.

## Datapath

`model.datapath` repeats tdc_decode, loop_filter and the fine half of code_register bit for
bit: the error is the count of ones in `q ^ 0x5555` less 8, and the filter works on a level
with 16 fraction bits,

    level[k] = clamp(level[k-1] - GAIN * ((KP << 5) * (e[k] - e[k-1]) + KI * e[k]), 0, 64 << 16)

with KP doubled and KI quadrupled while the gear is on. The word taken on one CKR edge is
filtered on the next, and the code register takes the rounded level on that same edge. The
test against the RTL drives both with the same words in Icarus and compares every cycle.

## Z-domain view

In units where the trimmed loop gain `g * GAIN / 16` is 1, the open loop is

    L(z) = (kp + ki / (1 - z^-1)) * z^-1 * ((1 - late) z^-1 + late z^-2) / (1 - z^-1)

with kp = KP / 128 and ki = KI / 4096. A comparison reaches the DCO one cycle later, plus the
share `late` of a cycle by which CKR follows REFB. `model.zdomain` gives the closed loop's
-3 dB bandwidth and peaking (`response`), its step response (`step`), its stability, and three
transfer functions for the jitter estimate (`transfers`): reference or TDC phase to DIV phase
(H), DCO phase to DIV phase (1 - H), and fine-code error to DIV phase.

## Interface

A bench drives the plant once a reference cycle, in the order in which the logic's flops
change. en, sync and s belong to REFB and take effect on it, while leg, cap and fine belong
to CKR and reach the DCO on it.

| call | when | returns |
|---|---|---|
| `Plant(params, reference, leg, cap, fine)` | at reset, with the code register's reset codes | the plant, ring stopped and divider held |
| `plant.next_refb` | any time | time of the next REFB edge (s) |
| `plant.refb(en, sync, s)` | at each REFB edge, with the values the REFB flops have just taken | `Sample(refb, q, ckr, cnt)`: the TDC word sampled on this edge, and the CKR edge that follows with the cnt it samples, or `ckr = None` |
| `plant.ckr(leg, cap, fine)` | at that CKR edge, with the codes the CKR flops have just taken | nothing |
| `Plant.running(params, reference, leg, cap, fine, s, div_rise)` | instead of a reset | a plant already counting, with a DIV rising edge at `div_rise` |

The plant refuses a second `refb()` while a CKR edge waits for its `ckr()`, a `ckr()` without
one, and codes outside the banks. Its records (`div_edges`, `refb_times`, `ckr_times`) hold
every edge for measurements. A start-up of 600 cycles with the Python datapath takes about
15 ms of CPU.

For example, a bench that runs the RTL in Icarus sets `q` and `cnt` from each `Sample` before
it raises CKR at `sample.ckr`, and reads the code outputs back after that edge:

    sample = plant.refb(dut.en, dut.sync, dut.s)
    dut.q = sample.q
    if sample.ckr is not None:
        dut.cnt = sample.cnt
        ...                                   # raise CKR at sample.ckr
        plant.ckr(dut.leg, dut.cap, dut.fine_code)
