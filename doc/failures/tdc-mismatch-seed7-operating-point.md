# TDC threshold-offset seed 7 found no operating point at ss_0p665v_m40c

`make tdc-mismatch CORNER=ss_0p665v_m40c` on commit fc8909f stopped at seed 7. Both the 2 ps and
the 1 ps decks failed at their initial time point ("timestep too small", trouble with node
refpin), and every node of the reference buffer, DIV and the chains was NaN in ngspice's last
iteration. Seeds 1 to 6 ran.

## Cause

Not proven. The netlist then had the source-follower splitter (failure note "TDC true path
through a source follower"), whose output strue is held at DC only by the weak conduction of
devices near their threshold, and with seed 7's offsets at the cold slow corner Newton did not
converge from the start. The failing node named by ngspice, refpin, is only the first in its
list of the NaN nodes.

## Fix

With the always-on transmission gate in the splitter, which drives strue to a rail, the same
command on commit 07970dc ran every seed at the 2 ps step (678 s of CPU): LSB 7.50 to 7.70 ps,
worst DNL 0.62 LSB, every seed monotonic with no bubble. Nothing else was changed for it.
