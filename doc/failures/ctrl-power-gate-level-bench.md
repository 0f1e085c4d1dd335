# Gate-level start-up stopped at the first REFB edge and dumped nothing

The first run of the logic bench's start-up on the routed netlist stopped at cycle 1 with
"pll_ctrl contains no child object named lol", and vvp printed "VCD info: dumping is
suppressed".

## Cause

The harness records `lol` at every REFB edge, and `lol` is a signal inside the RTL's `pll_ctrl`,
not a port. The routed netlist has no net of that name, only the flop
`\sequencer.lol$_DFF_PN0_`, whose QN is the inverted flag. `tb.run.simulate` also starts vvp
with `-none`, which turns every `$dumpfile` and `$dumpvars` into nothing, so the bench could
not write a VCD.

## Fix

`scripts/fundax/ctrlpower.py` renames the netlist's top module to `pll_ctrl_routed` and writes
a testbench top `pll_ctrl` with the same ports, plus `lol` as the inverse of that flop's QN
through a hierarchical reference. `tb.run.simulate` takes `dumps=True` to leave `-none` out, and
`tb.run.build` takes further top-level modules (`roots`), so a small module beside the top can
open the dump. With both, the gate-level start-up reached LOCKED at 2.702 us, the same REFB edge
as the RTL.
