# Modulus control too late at S = 2 with doubled wires

With every wire load doubled (`signoff/wires_2x.sp`), the divider divided N = 16 by 17 at 1.15
times the corner's DCO top. At ss_0p665v_125c and 5.65 GHz, N = 14, 15, 17 and 18 counted
exactly and N = 16 gave 17 cycles in both DIV periods, while at 4.914 GHz (1.0 times the top)
every N counted. The blocks bench then stopped with "1 DIV period(s) in the record, expected
2", and ss_0p665v_m40c stopped the same way at 7.03 GHz. With 1x wires every corner counted at
1.15 times its top (schematic, `divider.count` on `benches/div.sp` with three DIV periods in
the record, at commit 205336b).

## Cause

This is the path of the failure note "Modulus control too late at S = 2 with the junctions
in". At S = 2 the only pull-up of `mcb` ran through s2, cnt1b and s0, with cnt1b in the middle,
so the discharged node `gmf` below it and `mcb` both charged through the one cnt1b fin. The
doubled wire capacitance on those two nodes was enough to miss the prescaler's sampling edge.
In the same bench at ss_0p665v_125c and 5.65 GHz, mc fell 329 ps after the input edge that
launches the PCLK edge changing the count, against 285 ps at S = 3, where the late cnt0b device
sits next to `mcb` under a charged node and N = 17 still counted.

## Fix

The pull-up of the mc gate no longer mirrors the pull-down. Its c1 branch, which used to hang
from `gmf` as cnt1b and then s1, now starts at `gme` through s0 or s1 and ends in the cnt1b
device at `mcb`. The function is the same (`mcb` is high when the count is at least S, for S
= 0 to 4), and cnt1b and cnt0b still drive two and one PMOS gates. At S = 2 the new node `gmg`
is held charged through s0 before the edge, so cnt1b charges only `mcb`.

That change alone brought mc at S = 2 to 275 ps, but at S = 3 the new branch hangs discharged
on `mcb` through the cnt1b device while cnt1 is high. mc then fell at 306 ps and N = 17 divided
by 18. We therefore gave the cnt0b device 2 fins and took the s0 device between `gmf` and `mcb`
from 3 fins to 1, because only the static S = 0 now needs it alone. With these sizes mc falls
278 ps after the edge at S = 2 and 274 ps at S = 3 at ss_0p665v_125c (222 and 220 ps at
ss_0p665v_m40c and 7.03 GHz), with 2x wires. A 3-fin NMOS in the mc inverter in place of the
wider cnt0b device also counted, but mc fell at 290 ps at S = 3, later than before the change.

The table gives the blocks bench's divider figures before and after the fix, from the
schematic. After it, each row is one run of `divider.counts` at 1.15 times the top and of
`divider.retime`. Before it, the 1x figures come from the signoff run of commit a4043a2, whose
retime margins `divider.retime` on commit 205336b reproduced within 0.05 ps. With 2x wires
`divider.counts` stopped at N = 16, so those figures come from `divider.power_count` and
`divider.retime` alone, and there is no runt figure. The retime margin fell by 1.2 ps at
ss_0p665v_125c and by 0.2 ps or less at the other corners with 1x wires, and by 2.3 and 1.8 ps
with 2x wires. The divider's power rose by 0.1 to 0.3 %.

| corner | wires | count_ok | delay (ps) | runt (% of supply) | power (mW) | retime margin (ps) |
|---|---|---|---|---|---|---|
| tt_0p70v_25c | 1x | 1 / 1 | 96.83 / 96.83 | 1.485 / 1.485 | 0.01815 / 0.01820 | 131.4 / 131.3 |
| ss_0p665v_125c | 1x | 1 / 1 | 134.1 / 134.1 | 2.062 / 2.062 | 0.01657 / 0.01660 | 121.7 / 120.5 |
| ss_0p665v_m40c | 1x | 1 / 1 | 112.8 / 112.8 | 1.183 / 1.183 | 0.01528 / 0.01531 | 131.4 / 131.4 |
| ff_0p735v_m40c | 1x | 1 / 1 | 74.65 / 74.65 | 1.667 / 1.667 | 0.02113 / 0.02118 | 136.3 / 136.2 |
| ff_0p735v_125c | 1x | 1 / 1 | 89.85 / 89.85 | 2.110 / 2.110 | 0.02279 / 0.02285 | 128.7 / 128.5 |
| ss_0p665v_125c | 2x | 0 / 1 | 162.4 / 162.4 | none / 2.867 | 0.02184 / 0.02186 | 109.5 / 107.3 |
| ss_0p665v_m40c | 2x | 0 / 1 | 136.9 / 136.9 | none / 1.071 | 0.02012 / 0.02015 | 105.2 / 103.4 |

Each cell gives the figure before and after the fix. The top was 1.15 times 5.994, 4.919,
6.12, 6.679 and 5.483 GHz with 1x wires, and 1.15 times 4.914 and 6.113 GHz (5.65 and 7.03
GHz) with 2x wires.
