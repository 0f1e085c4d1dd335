# Modulus control too late at S = 2 with the junctions in

With junction areas on every device (commit 39befc2), the divider still counted exactly at 1.15
times each corner's expected DCO top (6.7, 5.6, 6.95, 7.4 and 6.1 GHz), but 5 % above that it
did not. At 5.88 GHz at ss_0p665v_125c and at 7.30 GHz at ss_0p665v_m40c, N = 16 divided by 17
and the divider bench found only one DIV period in its record (schematic, `divider.counts`
on `benches/div.sp`). N = 14 and 15 still counted exactly there, and tt and both fast corners
counted every ratio at 1.05 times.

## Cause

mc must fall within two input periods of the input edge that launches the PCLK edge
changing the count from S - 1 to S, less the time presc23 needs to charge `x1` through its
four-high pull-up. At S = 2 the only path that raises `mcb` is the PMOS stack through s2,
cnt1b and s0, all of one fin, with cnt1b in the middle. So the node `gmf` below it sits
discharged with `mcb` and both charge through the one cnt1b device. In the same bench at
ss_0p665v_125c and 5.88 GHz, cnt1b crossed half supply 126 ps after the input edge, `mcb`
132 ps later, and mc 305 ps after the edge, so `x1` reached half supply only at 434 ps,
after the 340 ps sampling edge. Every node on this path now carries junction capacitance
as well as its wire load.

## Fix

We gave the select-input devices of the mc gate (s0, s1 and s2) 3 fins, the cnt2b devices
and the mc inverter 2 fins, and kept the cnt0b and cnt1b devices at one fin. The select
inputs are static and cnt2 has slack, so the count bits that set the retime setup carry no
extra load. In the same bench mc now falls 269 ps after the edge at ss_0p665v_125c, and the
divider counts exactly at 1.05 and 1.10 times the expected top at every corner. It misses
N = 16 at 6.44 GHz (1.15 times) at ss_0p665v_125c and still counts at 7.99 GHz (1.15 times)
at ss_0p665v_m40c. DIV delay and the retime margin at 4.95 GHz moved by less than 0.05 ps at
every corner, the runt by less than 0.001 % of the supply, and the divider's power rose by
0.6 to 0.9 %.

Two fins on every device of the gate on a timed edge made mc fall at 255 ps and counted at
1.15 times at ss_0p665v_125c. The extra load on cnt0b and cnt1b, though, cost 5 to 7 ps of
retime setup at every corner, so we did not keep it. Widening only the cnt1b PMOS on top of
the fix gave 247 ps and cost 1 to 2 ps of setup.
