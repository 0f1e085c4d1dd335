# Transistor run with doubled wires stopped at ff_0p735v_m40c after the step

In `make signoff-2x` on commit 07970dc the loop bench's transistor run at ff_0p735v_m40c
stopped at 267.336 ns (schematic, `benches/loop.sp`, 5 ps maximum step, xtrtol 7). It had
stepped after the shortest hold of 8 comparisons, saturated at +8 as the 1x run does, and had
read -3 LSB for several comparisons, 33 comparisons after the step, when the transient ended
short of its next read. ngspice named no trouble node and printed no other error, so the deck
reported "transient aborted ... after the step" and every row of the loop bench had no 2x
figure at that corner. The settling run of the same bench locked, and the 1x run of the same
commit at this corner ran through and met every row.

## Cause

Not found yet. The stop has the signature of the earlier stop at this corner after the step
(failure note "Transistor run at rest stopped at ff_0p735v_m40c just after the step"): a
rejected time step with no node named, at the fast cold corner, where the TDC flops' sense
nodes move fastest. The doubled wire load changes where the time steps fall, so a node with a
poor first Newton iterate can be met again. The deck has not been rerun with every node saved.

## Status

Open in `signoff/pending` (`wires-2x-model-step`). The next step is to rerun the stopped deck
from its folder with every node saved at the stop, as was done for the earlier stop, and to
find the node.
