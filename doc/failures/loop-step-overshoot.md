# Model overshoot after the phase step set by sub-LSB details

The loop bench repeats the transistor run's 5 LSB reference phase step in the model and
compares the overshoot of the two responses. In the signoff run of commit 35b00ed the model
missed the specification's 20 % at tt and at both slow corners. We read that run's saved
transistor and settling runs back with `benches.py step`, which gives every figure of the
bench again, and tried the model on them. Every figure below comes from those saved runs.

| corner | transistor run (peak cycle) | model (peak cycle) | error | model, start moved by -0.5 to +0.5 LSB |
|---|---|---|---|---|
| tt_0p70v_25c | 7.93 % (30) | 17.29 % (26) | 118 % | 11.9 to 18.6 % |
| ss_0p665v_125c | 6.02 % (16) | 10.63 % (15) | 77 % | 0 to 19.0 % |
| ss_0p665v_m40c | 2.37 % (20) | 3.59 % (16) | 52 % | 0 to 8.6 % |
| ff_0p735v_125c | 28.86 % (19) | 24.42 % (22) | 15 % | 22.2 to 29.1 % |

## Cause

At tt and at the slow corners the overshoot is a fraction of one TDC LSB (0.40 LSB at tt,
0.30 at ss_0p665v_125c and 0.12 at ss_0p665v_m40c). A 20 % match then needs the model's DIV
edge at the peak within 0.55, 0.58 and 0.18 ps of the run's. At ff_0p735v_125c the overshoot
is 1.44 LSB and the allowance is 1.9 ps, which the model meets.

Two effects set the figure at that scale, and neither is the overshoot that the loop's gains
give (about 14 %, document "Loop filter", section Gains).

The loop was still pulling in when the step came. The preset fine code sits 1 to 5 codes from
the loop deck's ring (failure note "Transistor run drifts off lock over its 16 locked
cycles"), so DIV moved by 12.5 ps at tt, 26 ps at ss_0p665v_125c and 39 ps at
ss_0p665v_m40c over the 16 locked cycles. The measure takes the mean DIV phase over those
cycles as its reference, so the response reads 0.15, 0.14 and 0.26 at the step instead of 0.
Referred to the last 8 locked cycles instead, none of the three transistor runs overshoots
at all. At ff_0p735v_125c the response reads 0.00 at the step, and the same change moves the
figures only to 28.6 and 23.3 %.

After the step the loop returns to the code it held before (35 at tt) and sits on one TDC
threshold. DIV then drifts at the ring's residual error at that code until the integrator
(0.019 fine code per LSB per cycle at tt) moves the code. At tt the transistor run's peak
comes two cycles before its record ends, still on that drift, and the model's comes where
its code finally steps to 36. The residual is a small part of a code and is not known well
enough. With the period-2 pattern of DIV removed (successive DIV periods swing by +-0.3 to
0.6 ps about their mean at every corner), the run's DIV period at code 35 exceeds 4 ns by
0.181 +- 0.070 ps over the locked cycles and by 0.111 +- 0.051 ps after the step. The model
has 0.249 ps, because it splits the locked cycles' mean frequency between codes 34 and 35
with the preset bench's fine gain (1.427 MHz), while the run's own step from 34 to 35 is
1.60 MHz. The model's ring is thus 17 ppm slow against the run before the step and 35 ppm
after it. Started from the run's own state at the last locked cycle, the model gives 14.1 %
at tt, and 7.0 % with its ring 30 ppm faster.

The model's equations do follow the run once these details are known. With its TDC
thresholds moved into what the run's own 48 comparisons allow, and each code's DIV period
taken from the run before and after the step, the model gives 8.9 % at tt (12 % off) and
7.1 % at ss_0p665v_125c (17 % off), with DIV within 0.57 and 0.99 ps rms of the run. That
uses the step's own record, so it serves as a diagnosis only. The bench cannot know these
details beforehand. The TDC bench places each threshold to about 1 ps, the settling run's
DIV comes from the behavioural divider with a faster edge (6.3 ps from 20 to 80 % at tt,
against 8.9 ps from the transistor divider), the cycle-to-cycle scatter of the run's DIV
periods (0.13 to 0.35 ps rms) leaves the ring's frequency over 16 cycles uncertain by about
12 ppm, and the run's own ring moved by 17 ppm at one code between before and after the step.

So the overshoot of a 5 LSB step at tt and at the slow corners measures the pull-in and the
loop's one-code limit cycle at the scale of a tenth of an LSB. No model that is not fitted to
the step response can follow it within 20 %, and the model_overshoot row stays failed there.

## Status

Mended by the step's size. The transistor run now takes a positive step of 20 TDC LSB, the
smallest of 8, 12, 16, 20 and 24 LSB that keeps the model's own overshoot and settling within
+-8 % at every corner with its TDC thresholds moved by -1 to +1 ps and, apart, its ring by -25
to +25 ppm. The loop bench computes that table at its own corner from the run's start and
prints it. The model's fine gain is the ring's over the 8 codes under the preset. The sections
below keep the 5 LSB attempts; the 20 LSB attempt is the last section. `benches.py step` still
repeats the model on a finished loop bench folder in a few seconds without ngspice. The
bench no longer prints `step_model_overshoot_low_pct` and `step_model_overshoot_high_pct`;
the conditioning table took their place.

## Attempts

Each row gives the model's overshoot from the saved runs of the signoff run of commit
35b00ed. Ranges come from 11 or 21 evenly spaced values.

| attempt | tt_0p70v_25c | ss_0p665v_125c | ss_0p665v_m40c | ff_0p735v_125c |
|---|---|---|---|---|
| as the bench runs it | 17.29 % | 10.63 % | 3.59 % | 24.42 % |
| divider delay 12 ps shorter or longer | 17.29 % | 10.63 % | 3.59 % | 24.42 % |
| TDC from the bench's 16 transitions instead of a uniform TDC | 17.54 % | 12.84 % | 0 % | 22.06 % |
| TDC shift from the run's own locked cycles (-3.34, -0.59, -0.53, -1.65 ps) | 17.09 % | 7.41 % | 0 % | 25.88 % |
| TDC shift moved by -1 to +1 ps | 13.9 to 18.1 % | 7.4 to 13.9 % | 0.9 to 4.3 % | 23.7 to 27.5 % |
| ring frequency -25 to +25 ppm | 11.5 to 17.5 % | 7.6 to 12.6 % | 1.4 to 3.8 % | 24.0 to 26.3 % |
| started at the last locked DIV edge, filter primed with the run's errors | 14.1 % | 13.8 % | 6.9 % | 24.9 % |
| diagnosis: TDC thresholds moved into the run's own comparisons | 14.7 % | 7.4 % | 0 % | 27.1 % |
| diagnosis: as above, from the last locked edge, with each code's period from the run | 8.9 % | 7.1 % | 0 % | 24.8 % |
| transistor run | 7.93 % | 6.02 % | 2.37 % | 28.86 % |

The divider delay drops out because the model places its DIV edges from the run's own first
DIV edge, and the delay then only moves the DCO edges against CKR by a few thousandths of a
cycle. The run at ff_0p735v_m40c stopped with "timestep too small" at 167.8 ns and has no
step to compare.

## Attempt at rest

In the signoff run of commit 55ba135 the transistor run started at rest: it held the step until
eight comparisons in a row read within +-1 LSB, and at tt, both slow corners and
ff_0p735v_125c that took the shortest hold, with every locked comparison at 0 (1 LSB at
ff_0p735v_125c). The first effect above is gone. The second is not: after the 5 LSB step
each response crosses zero and then sits at -1 LSB (-2 LSB at ff_0p735v_125c) to the end of
the 32-cycle record.

| corner | transistor run | model | overshoot difference | settling difference |
|---|---|---|---|---|
| tt_0p70v_25c | 23.2 % | not compared | - | - |
| ss_0p665v_125c | 7.5 % | 17.0 % | 127 % | 5.2 % |
| ss_0p665v_m40c | 14.2 % | 16.2 % | 14.3 % | 10.9 % |
| ff_0p735v_125c | 27.0 % | not compared | - | - |

At tt and ff_0p735v_125c the bench found the response not back from its peak at the end of
the record, so neither row was compared there. At ss_0p665v_125c the model's overshoot moved
from 4.7 to 21.4 % over its 11 moved starts, and the run's 7.5 % is under one TDC LSB of the
5 LSB step. The run at ff_0p735v_m40c stopped at 133.4 ns (failure note "Transistor run at
rest stopped at ff_0p735v_m40c just after the step"). Both rows stay in `signoff/pending`.

With the stated capacitance on the TDC flops' stack nodes, the signoff run of commit a4043a2
ran the transistor run at rest through at ff_0p735v_m40c as well. It stepped after 8
comparisons, every one at 0 LSB, and overshot by 11.3 %. The model put its settling 4.8 %
apart and its overshoot 27.0 % apart, so the overshoot row misses there too. The other
corners gave the figures of the table again.

## Attempt with a 20 LSB step

At 5 LSB the 20 % settling band was one TDC LSB, so no model could agree within 20 %: with its
TDC thresholds moved by -1 to +1 ps the model's own overshoot moved by +-13 % and its settling
by +-46 % at tt. At 20 LSB the TDC saturates for 10 to 12 cycles, the overshoot is about 3 LSB
and the same perturbations move the model by 5 % at most. In the signoff run of commit
4284432 (`.ci/run` in a fresh clone with an empty HOME), with the record ending 8 comparisons
after the error came back by 1 LSB and the model's fine gain from the preset's own DCO runs 8
codes apart:

| corner | model's spread at 20 LSB: overshoot, settling | transistor run: overshoot, settling | model: overshoot, settling | overshoot apart | settling apart |
|---|---|---|---|---|---|
| tt_0p70v_25c | 5.0 %, 1.9 % | 16.27 %, 13.58 cycles | 16.35 %, 13.97 cycles | 0.5 % | 2.8 % |
| ss_0p665v_125c | 3.4 %, 1.0 % | 12.50 %, 14.21 cycles | 14.33 %, 13.89 cycles | 14.6 % | 2.2 % |
| ss_0p665v_m40c | 4.3 %, 1.4 % | 12.18 %, 14.35 cycles | 13.85 %, 14.07 cycles | 13.7 % | 1.9 % |
| ff_0p735v_m40c | 4.8 %, 1.4 % | 17.33 %, 13.35 cycles | 18.14 %, 12.80 cycles | 4.7 % | 4.2 % |
| ff_0p735v_125c | 5.0 %, 2.1 % | 17.17 %, 13.04 cycles | 17.90 %, 12.82 cycles | 4.2 % | 1.7 % |

Both rows are met at every corner, and both leave `signoff/pending`. At both slow corners the
model's overshoot stands 1.7 to 1.8 points above the run's, more than the model's spread
there accounts for, and uses about 70 % of the allowance; its cause has not been found. The
per-corner table with peak cycles and CPU time is in the document "Loop model", section
Against the transistor run at every corner.

## With the transmission-gate splitter

The TDC's splitter became a transmission gate in commit 07970dc (failure note "TDC true path
through a source follower"). In that commit's signoff run the transistor runs' overshoot moved
by -0.9 to +1.8 points at four corners and by -3.9 points at ff_0p735v_m40c, and the model's by
less, since it takes the TDC bench's thresholds with one shift. The overshoot then stood 2.9,
19.3, 6.3, 16.5 and 1.7 % apart (tt_0p70v_25c, ss_0p665v_125c, ss_0p665v_m40c, ff_0p735v_m40c,
ff_0p735v_125c) and the settling 2.1 to 6.9 % apart. Both rows are still met at every corner,
with 0.7 points left at ss_0p665v_125c. At ss_0p665v_125c and ff_0p735v_m40c the model overshoots
by about 0.45 LSB more than the run (at tt it overshoots 0.5 points less); that offset is still
not explained, and it is the first thing to look at if a later change moves the run again.
