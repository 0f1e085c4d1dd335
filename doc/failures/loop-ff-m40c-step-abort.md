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

Not found yet. We ran the stopped deck again from the run's folder, unchanged except that it
saved every node and wrote them out at the stop. It stopped at the same 133.401 ns, and the
quit after the abort held (no second transient). At the last accepted points:

- the stepped REFB edge had just reached the TDC: REFB at 0.73 V, and the sense flops of taps
  8 to 10 were deciding (their `mid1` nodes fell by 0.23 V in the last 2.5 ps step) while
  `q9` and `q11` rose from 0 V;
- the time step had been cut to 0.625 ps just before and had grown back to 2.5 ps, and the
  next step was rejected at every length down to 6e-24 s, with no node named, as in the
  earlier stops of this class;
- the internal node `x` of several xnorcaps (`xk5`, `xc5b4`, `xc5b2`, `xk3`, `xc5b1`) sat at
  -0.25 to -0.28 V, pulled below ground on each ring edge, as in the earlier note, though
  they now carry junctions; no other node was outside the rails by more than 0.08 V.

So the stop falls where a TDC sense core decides on the step's edge, with the diffusion-only
nodes of the xnorcaps below ground. Which of the two sends the first Newton iterate away is not
known: the next run bisects it by giving the xnorcap `x` nodes, then the sense cores' stack
nodes, a stated capacitance in a copy of the deck.

## Fix

None yet. Until the node is mended in the circuit, the five rows that the transistor run
gives at this corner, `lock` (whose settling run had a figure, but the loop bench that prints
it exits on the stop) and both model rows stay in `signoff/pending` with the other corners'
figures. The deck
now quits at the first abort: before, a further `resume` in its control section would have
started the transient again from zero, at the cost of the whole run again.
