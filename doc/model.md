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
`en` low the ring stops and its phase is frozen. When `en` rises again, the next edge comes
half a period later.

The divider counts DCO rising edges as presc23 and swallow do. PCLK rises once every 3 DCO
cycles while the swallow count is below s and every 2 otherwise, so a DIV period holds
2 * 7 + s = N cycles. PCLK is high for one DCO cycle. The count cnt[2:0] runs 0 to 6 on PCLK
rising edges, cnt[4:3] steps on the edge that wraps it to 0, and DIV is high in counts 0 to 2
(8 of 16 cycles at N = 16, 6 of 14 at N = 14). Sync holds count 6, DIV count 3 and DIV low,
and forces PCLK low. After the release the first DIV edge comes on DCO edge `start_cycles`,
and every DIV edge lags the DCO edge that launched it by `div_delay`.

CKR is REFB retimed by the rtflop on PCLK falling edges. It rises on the first PCLK fall in
REFB's high phase, provided the fall before it saw REFB low, and comes `ckr_delay` after that
fall. PCLK edges are taken at the DCO edges themselves, so `ckr_delay` also holds PCLK's own
delay. The cnt sampled on CKR is the count after the last PCLK rise. A stopped ring or a held
divider therefore gives no CKR. After the ALIGN release the first CKR comes a cycle late when
CKR was left high by the hold, which is what the rtflop does with PCLK stopped.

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
| start_cycles, div_delay | `divider.counts`, its power run at N = 18 and 4.5 GHz (`start_cycles`, `delay_ps`) |
| ckr_delay | `divider.retime` (`ckr_delay_max_ps`) |

The fit is least squares on the relative period. On the DCO points of the five corners that
CI measured it misses no point by more than 0.13 % (worst at tt 0.083 %, at ss 0.665 V 125 C
0.124 %), and the worst point is leg 0's band end at cap 0 at every corner. A fine LSB is
about 0.045 % of the frequency, so the table is good to about three fine codes in absolute
terms, and much better in slope.

`make divider-model` is the one exception to a single command. It runs the divider's power run
and the retime bench at one corner, and takes the DCO table and the TDC from that corner's
plant in `tests/cases/plants`, which the model run of the blocks bench wrote in the signoff run
of commit 55ba135. After a change to the DCO or the TDC those plants must be written again.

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

## Noise

`model.noise` gives the locked loop's output phase noise source by source and integrates it
from 10 kHz to 100 MHz at 4.5 GHz. Each source enters where it acts and goes through the
z-domain transfer of that point.

| source | enters as | transfer |
|---|---|---|
| DCO (thermal and flicker) | `a / f^2 + b / f^3`, from the DCO's impulse sensitivity and .noise | 1 - H |
| reference | -120 dBc/Hz at 1 kHz falling 10 dB a decade to a -150 dBc/Hz floor, times N^2 | H |
| TDC quantisation | white timing noise of LSB / sqrt(12) a comparison | H |
| refbuf, divider and TDC thermal noise | white timing noise a comparison, from .noise at the switching points | H |
| DCO quantisation | white fine-code error of 1 / sqrt(12) LSB, each LSB moving DIV by N * Kfine / f^2 a cycle | code to DIV phase |

Timing noise of rms sigma, taken once a reference cycle, has the single-sided density
`2 sigma^2 / f_ref`. With the nominal gains (KP 17, KI 16, loop gain 1) a 2 MHz fine step at
4.5 GHz gives 1.12 ps and a 10 ps TDC step 0.92 ps, which the unit tests hold. ngspice's
devices are silent in transient, so the DCO and edge terms are estimates from impulse
sensitivity and .noise, and so is the total.

The blocks bench works out the jitter for every locked setting at N = 18 that the model's
start-ups and relocks reach, each with its own trimmed gain and codes, and prints the worst
as `model_jitter_ps`, with every source's part beside it. It keeps that setting in
`jitter.json` in its run folder, from which `scripts/fundax/noiseplot.py` draws the phase
noise by source.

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

## Against the transistor run

The loop bench repeats the transistor run's reference phase step in the model
(`loop.model_step`). The model starts where the run starts: from the run's DIV edge before
its first comparison, with the preset codes and GAIN, KP and KI, and the filter's level at
the preset code, as preset resume leaves it. It is driven by the run's own REFB edges. Its DCO
is one band, with the period linear in the fine code, and the frequency at the preset code
that the run's locked cycles before the step show. That frequency is the mean DIV frequency
times N over those cycles, less the fine gain times the mean code offset, with each code
weighted by the time from its CKR edge to the next. The fine gain is the ring's over the
codes that the step crosses: the preset bench runs the DCO at the preset's leg and cap with
the fine code STEP_CODES (8) below the preset as well, and the model takes the gain between
the two (`preset_kfine_step_mhz`). The bench prints it beside the gain that the run's own
codes show (`step_model_kfine_mhz`, `step_locked_kfine_mhz`). The TDC has the preset's LSB and
offset, with every transition moved by the one shift that reads the settling run's
DIV-to-REFB delays as its transistor TDC read them (`model.step.tdc_shift`). The settling run
is made by the same bench at the same corner, with the same TDC, rtflop and refbuf, and it
crosses most codes while it settles. When the settling run fails, the model keeps the
bench's TDC and the bench fails on that run anyway. The divider has the preset's delay. The
filter first runs on the fourth CKR edge after the ALIGN release, which is the latency of
the REFB-to-CKR crossing. A first pass of the model finds the CKR delay that puts its CKR
edges on the run's over the locked cycles. Nothing of the response after the step is
fitted. A finished loop bench folder can be measured again without ngspice.
`python3 scripts/fundax/benches.py step --corner C --workdir DIR` reads its transistor and
settling runs back, prints the transistor run's figures and repeats the model (`loop.replay`,
a few seconds).

Both responses are read the same way from DIV and REFB edge times (`model.step.figures`).
With y the DIV edge less the REFB edge it precedes and y0 its mean over the cycles before
the step, `r = 1 + (y - y0) / step` is 0 at the step and 1 once DIV follows fully. Overshoot
is the largest r above 1, and settling is the last entry into 1 +- 0.2, interpolated between
cycles and counted from the step. A peak in the last 8 cycles of a record (`PEAK_MARGIN`) is
no peak: the response may still be rising there, so `step.figures` refuses it
(`step.LatePeak`). The bench prints the model's figures (`step_model_*`) and
`step_settle_err_pct` and `step_overshoot_err_pct`, each the difference as a share of the
transistor run's figure. A response still outside the band at the end of the record leaves
its figures out, which fails their rows. Settling into +-10 % is printed beside them for a
response that reaches it within its record (`step_model_settle_narrow_cycles`,
`step_transistor_settle_narrow_cycles`, and `step_settle_narrow_err_pct` when both do); the
rows read the +-20 % figure. In the signoff run of commit 4284432 the transistor run reached
+-10 % at three corners, 38 to 42 cycles after the step, and the model at none within the
run's record, so no narrow-band error was printed; the overshoot stayed below 20 % at every
corner, so the +-20 % settling was the first entry into the band everywhere. The bench also prints the
TDC shift (`step_model_tdc_shift_ps`), the settling run's comparisons that it leaves apart
(`step_model_tdc_settle_apart`), the locked cycles in which the model's fine code is the
run's (`step_model_locked_codes_agree`) and the comparisons in which the model's TDC reads
the run's own DIV-to-REFB delay as the run's TDC did (`step_model_tdc_agree` out of
`step_model_tdc_cycles`).

### The step and its conditioning

The step is 20 TDC LSB, positive (REFB later), the same at every corner, so that every
transistor run is compared on the same test (`STEP_LSB` in `scripts/fundax/loop.py`). A
negative step of 12 LSB or more would put REFB before the DIV edge that it is paired with.
The model alone chooses the size. Before it compares, the bench runs the model from the
transistor run's own start over the run's REFB edges before the step and ideal ones after
it, for steps of 8, 12, 16, 20 and 24 LSB, each with every TDC threshold moved by -1 to +1 ps
(the TDC bench places each threshold to about 1 ps) and, apart, with its ring moved by -25 to
+25 ppm (what 8 locked cycles leave its frequency known to), 11 evenly spaced values each. It
prints, for each step and perturbation, the middle value of the overshoot, the settling and
the settling into +-10 %, with half the range over the 11 as a share of the middle
(`# step conditioning:` lines). The smallest step that keeps both the overshoot and the
settling within +-8 % (two fifths of the rows' 20 %) under both perturbations is
`step_model_smallest_step_lsb`, and the spreads at the run's own step are
`step_model_spread_overshoot_pct` and `step_model_spread_settle_pct`. The transistor run's
response is never used for this. A step passes only at a corner where both spreads were
read for all 11 values.

At 5 LSB, the step of earlier runs, the 20 % settling band was exactly one TDC LSB and the
overshoot 0.1 to 1.4 LSB, so both figures were set by the TDC's dead zone and the fine bank's
one-code limit cycle rather than by the loop's gains, and the model's overshoot moved by up to
+-52 % under the same perturbations (failure note "Model overshoot after the phase step set
by sub-LSB details"). At 20 LSB the TDC saturates at +8 for about 10 to 12 cycles after the
step, fewer than the 16 saturated cycles after which an armed `lock_detect` flags a loss of
lock, and the overshoot is about 3 LSB.

The transistor run's record after the step ends on its own TDC readings: 8 comparisons after
its error has come back by 1 LSB from its most negative reading after it has crossed zero,
and 56 comparisons after the step at most (`BACK_CYCLES`, `STEP_CYCLES`,
`tran_recorded_cycles`, `tran_back_cycle`), because its peak can come several cycles from the
model's. The model's record is as long as the run's. A model whose peak falls later than
that is continued on ideal REFB edges at the locked period.

The bench's machinery was tried at tt on commit 72ed757 with the behavioural oscillator and
divider and the stand-ins for the TDC, rtflop and refbuf in place of the transistors
(`loop.transistor` by hand, 29 s of CPU, then `loop.model_step` on its record without a
settling run). The run stepped after 8 comparisons at 0 LSB, saturated the TDC at +8 for 12
cycles, came back by 1 LSB at cycle 38 and recorded 46 cycles after the step. Its overshoot
was 14.16 % at cycle 36 and its settling 13.67 cycles; the model gave 13.93 % at cycle 28 and
13.88 cycles, 1.6 % and 1.5 % apart. The conditioning chose 20 LSB there, with spreads of
5.3 % (overshoot, ring) and 1.5 % (settling); 16 LSB spread the overshoot by 9.8 %. These
figures are from behavioural blocks and say only that the bench's parts work together; the
rows are judged on the transistor runs below.

### Against the transistor run at every corner

From the signoff run of commit 07970dc (`.ci/run` in a fresh clone with an empty HOME), the
first with the TDC's transmission-gate splitter. The conditioning columns give the model's
spread at 20 LSB, the larger of its two perturbations, and the smallest step within +-8 % at
that corner alone; the smallest step within +-8 % at every corner is still 20 LSB, which
tt_0p70v_25c needs.

| corner | spread at 20 LSB: overshoot, settling | smallest step at this corner | transistor run: overshoot, peak cycle, settling | model: overshoot, peak cycle, settling | overshoot apart | settling apart | fine gain: model, run's locked codes (MHz) |
|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 3.5 %, 1.0 % | 20 LSB | 15.42 %, 30, 13.71 cycles | 14.96 %, 29, 14.34 cycles | 2.9 % | 4.6 % | 1.458, 1.493 |
| ss_0p665v_125c | 2.9 %, 0.9 % | 12 LSB | 12.32 %, 30, 14.05 cycles | 14.70 %, 29, 13.75 cycles | 19.3 % | 2.1 % | 1.550, 1.515 |
| ss_0p665v_m40c | 3.6 %, 1.0 % | 12 LSB | 13.95 %, 30, 14.32 cycles | 14.83 %, 29, 13.92 cycles | 6.3 % | 2.8 % | 1.378, 1.326 |
| ff_0p735v_m40c | 3.7 %, 1.0 % | 16 LSB | 13.39 %, 34, 13.31 cycles | 15.60 %, 33, 12.96 cycles | 16.5 % | 2.6 % | 1.435, 1.396 |
| ff_0p735v_125c | 3.2 %, 1.5 % | 12 LSB | 16.22 %, 32, 12.79 cycles | 16.50 %, 34, 13.68 cycles | 1.7 % | 6.9 % | 1.468, 1.558 |

Every transistor run stepped after the shortest hold of 8 comparisons, saturated its TDC at +8
for 11 to 12 cycles after the step, as the model did, came back by 1 LSB at cycle 37 to 39 and
recorded 45 to 47 cycles after the step. The model read the run's own DIV-to-REFB delays as
the run's TDC did in 39 to 47 of 53 to 55 comparisons. Both rows are met at every corner, but
the overshoot at ss_0p665v_125c is only 0.7 points inside the 20 %. At ss_0p665v_125c and
ff_0p735v_m40c the model overshoots by 2.4 and 2.2 points more than the run (about 0.45 LSB of
the step), five to six times its own spread there, and the cause has not been found. At tt it
overshoots 0.5 points less. The transmission gate moved the runs' own overshoot (from 16.27 to 15.42 % at tt,
12.50 to 12.32 % at ss_0p665v_125c, 12.18 to 13.95 % at ss_0p665v_m40c, 17.33 to 13.39 % at
ff_0p735v_m40c and 17.17 to 16.22 % at ff_0p735v_125c) by more than it moved the model's,
which takes the TDC bench's thresholds with one shift. With the source follower, in the signoff
run of commit 4284432, the overshoot stood 0.5, 14.6, 13.7, 4.7 and 4.2 % apart at the same
corners. The transistor runs took 2,075 to 2,777 s of CPU: 209 to 220 s before the ring starts,
511 to 624 s up to ALIGN's release, 1,558 to 2,145 s after it, in a run that shared the machine
with the doubled-wire run for its last hour.

### Earlier, with a 5 LSB step

The runs in the rest of this section used the earlier 5 LSB step, with the preset bench's
average fine gain, and are kept as the record of how the comparison came to its present form.

The comparison was tried with the behavioural oscillator and divider and the stand-ins for
the TDC, rtflop and refbuf in place of the transistor run, with `loop.transistor` on the same
preset, 16 locked cycles and a 5 LSB step (40 s of CPU each). The presets used the DCO figures
of one CI run and the recorded TDC and divider figures. No transistor run was made for this.

| corner | TDC shift (ps) | run: overshoot, peak, settling | model: overshoot, peak, settling | settling error | overshoot error |
|---|---|---|---|---|---|
| tt_0p70v_25c | none | 14.2 %, cycle 17, 9.04 cycles | 18.2 %, cycle 19, 9.05 cycles | 0.03 % | 28 % |
| tt_0p70v_25c | +0.14 | 14.2 %, cycle 17, 9.04 cycles | 14.2 %, cycle 17, 9.05 cycles | 0.03 % | 0.5 % |
| ss_0p665v_125c | none | 21.5 %, cycle 20, 20.8 cycles | 21.2 %, cycle 20, 20.6 cycles | 0.8 % | 1.4 % |
| ss_0p665v_125c | -0.42 | 21.5 %, cycle 20, 20.8 cycles | 20.3 %, cycle 20, 27.3 cycles | 31 % | 5.5 % |

The shifts come from a settling run made the same way (stand-ins included, 40 s of CPU).

The model found the behavioural DCO's frequency at the preset code within 16 Hz at tt and
2.4 kHz at ss (0.002 of a fine code), and gave the same fine code in every locked cycle. At tt the two differ on one cycle after the step, where the
run reads -1 LSB with DIV 0.11 ps past the code 7 to 8 threshold (59.39 ps). The TDC stand-in
read every delay of 59.5 ps as code 7 (8 of the 48 comparisons), so its threshold sits a
little later than the figure it was given, and the behavioural blocks place their edges on a
1 ps grid. The settling run's shift of +0.14 ps puts the model on the run cycle for cycle. At
ss the same grid put the settling run's delays of 79.94 ps and 89.89 ps on both sides of
their thresholds, so its shift of -0.42 ps moved the model off a run that it had matched
without one, by two cycles at the return from the peak.

How sensitive the comparison is shows when the model's TDC thresholds and fine gain are moved
on the tt record above. Moving every threshold by -1 to +1 ps and the fine gain by -5 to +5 %
gave model overshoots from 13 % to 22 % against the run's 14.2 %, and settling of 8.6 to 9.6
cycles, or 24 to 25 cycles wherever the overshoot passed 20 %. The same model with its
thresholds 0.2 ps later matched the run exactly. The TDC bench samples the delay in 2 ps steps,
so its transitions are known to about 1 ps, and the fine gain to a few percent.

The TDC's thresholds in the loop deck were checked against the settling run of one CI run at
tt, which has the behavioural DCO and divider and the transistor TDC, rtflop and refbuf (with
KP 17 and KI 10 at the time). The model repeated that run from its own first comparison, with
the gear. Its TDC, from the TDC bench's LSB and offset, read 11 of the 69 comparisons one code
away from the run's. Delays of 92.9 to 93.1 ps read as code 12 instead of 13, 56.7 to 59.0 ps
as 7 instead of 8, and 63.9 to 65.1 ps as 8 instead of 9, so in the loop deck the thresholds
sit 1 to 3 ps earlier than in the TDC bench. The first error then read +4 instead of +5 and
the first geared step was 5 codes instead of 7. Moving every threshold by -1.45 ps left 3
comparisons apart. The other corners gave shifts of -2.1 to -3.8 ps, up to 0.67 LSB at ff
0.735 V -40 C (failure note "TDC thresholds earlier in the loop deck than in the TDC bench").
