# Transistor run at rest stopped at ff_0p735v_m40c just after the step

In the signoff run of commit 55ba135, the first with the transistor run started at rest, the
run at ff_0p735v_m40c stopped with "timestep too small ... cause unrecorded" at 133.401 ns
(schematic, `benches/loop.sp`, trap, 5 ps maximum step, xtrtol 7). Up to then it ran as at
the other corners: ALIGN released, eight comparisons in a row within +-1 LSB (every one read
0), so the step was set after the shortest hold. The stepped reference train's first edge
starts at 133.329 ns and ends 30 ps later, so the stop falls about 40 ps after the end of
that edge, while REFB reaches the TDC's sense clocks. The same corner's settling run (the same
deck, started 30 ps off lock) had locked in 69 cycles, and the four other corners' transistor
runs ran through.

Before the start at rest, the deck drifted 5 to 8 fine codes over 16 locked cycles and ran
through at this corner in the signoff run of commit 94dc67a; stops of the same class (no
trouble node named) came earlier from diffusion-only nodes whose first Newton iterate runs away,
in the swallow counter (failure note "Transistor run stopped at ff_0p735v_m40c on the swallow
counter's stack nodes") and in the xnorcaps. With the time steps now falling elsewhere, such
a node can meet its poor iterate again.

## Cause

We ran the stopped deck again from the run's folder, unchanged except that it saved every node
and wrote them out at the stop. It stopped at the same 133.401 ns, and the quit after the abort
held (no second transient). At the last accepted points:

- the stepped REFB edge had just reached the TDC: REFB at 0.73 V, and the sense flops of taps
  8 to 10 were deciding (their `mid1` nodes fell by 0.23 V in the last 2.5 ps step, the
  largest move of any node) while `q9` and `q11` rose from 0 V;
- the time step had been cut to 0.625 ps just before and had grown back to 2.5 ps, and the
  next step was rejected at every length down to 6e-24 s, with no node named, as in the
  earlier stops of this class;
- the internal node `x` of several xnorcaps (`xk5`, `xc5b4`, `xc5b2`, `xk3`, `xc5b1`) sat at
  -0.25 to -0.28 V, pulled below ground on each ring edge, as in the earlier note, though
  they now carry junctions; no other node was outside the rails by more than 0.08 V.

We then ran copies of the same deck, one change each, four at a time on the shared machine:

| change | result |
|---|---|
| every reference edge 31 ps instead of 30 ps | stopped at 133.403 ns, the same edge |
| the stepped train 0.5 ps later, nothing else | ran through (2,813 s CPU) |
| 0.36 fF instead of 0.12 fF on every xnorcap `x` | ran through (the DCO moved, so the hold took 13 comparisons) |
| 0.24 fF on every xnorcap `x` | past 133.4 ns, stopped by hand at 145 ns |
| 0.36 fF on the TDC sense cores' tail, left, right, outp and outn and the flops' stack nodes | ran through (2,779 s CPU) |
| 0.36 fF on the flops' stack nodes `mid1` and `mid2` only | ran through (2,701 s CPU, step after 8 comparisons) |
| `xmu` 0.4, and `rshunt` 1e9 (deck settings, not mends) | past 133.4 ns, stopped by hand |

A deck of the reference network, refbuf, TDC and rtflop alone, driven by the saved reference
source, DIV and PCLK of the last 2 ns with the saved flop states as initial conditions, ran
through the same instant. So the stop needs the whole deck's time steps. Moving the stepped
edge by 0.5 ps, a tenth of an LSB, clears it while a 1 ps longer edge on every cycle does not,
which ties it to the place of the REFB edge against the TDC taps, where the flops of taps 8 to
10 decide. Every change that moved the time steps cleared it, though, so these runs do not
prove which node sends Newton away.

## Fix

The flops' NAND stack nodes `mid1` and `mid2` carry only their wire and half a shared
diffusion, the class of node behind the earlier stops, and they moved most at the stop. Each
now carries a stated 0.24 fF beside its 0.12 fF wire load. They sit behind the sense core, so
the TDC's decisions and LSB do not depend on them. With them the stopped deck ran through at
ff_0p735v_m40c by hand. In the signoff run of commit a4043a2 the transistor run then ran
through at all five corners, and at ff_0p735v_m40c it stepped after 8 comparisons at 0 LSB,
counted, corrected in the right sense, and held 3.99969 GHz with a -57.6 dBc reference spur
(2,613 s of CPU). Against the signoff run of commit 55ba135 the TDC's LSB and DNL moved by
at most 0.02 % and its power by under 1 %.
