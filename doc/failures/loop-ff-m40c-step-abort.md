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

Not found yet. The next step is the method of the earlier note: run the stopped deck again
from the run's folder, unchanged except that it saves every node, and read which node moves
by tenths of a volt a step or sits outside the rails at the last accepted points.

## Fix

None yet. Until the node is mended in the circuit, the five rows that the transistor run
gives at this corner (`lock` included, because the loop bench that prints it exits on the
stop) and both model rows stay in `signoff/pending` with the other corners' figures. The deck
now quits at the first abort: before, a further `resume` in its control section would have
started the transient again from zero, at the cost of the whole run again.
