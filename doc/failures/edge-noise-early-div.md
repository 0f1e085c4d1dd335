# Edge-noise estimate found no splitter edge with doubled wires

With doubled wire loads the blocks bench at ss_0p665v_125c stopped in its noise sources with
"no rising crossing after 1e-09 s", so it printed none of its later figures (`make
signoff-2x` on commit 4ff4e79, and again by hand on commit fc0f37a).

## Cause

The edge-noise estimate places DIV so that the deciding sense core is balanced at
mid-integration, and then looks for each chain stage's edge after REFB's start, 1 ns into
the record. With the slower chain, the balanced DIV start came before that, so the TDC's
splitter had already switched and no crossing was left to find. The record also began only
50 ps before REFB's start.

## Fix

The chain's edges are now looked for from whichever of DIV and REFB starts first, and the
record begins 50 ps before it. With 1x wires at ss_0p665v_125c the REFB, TDC and chain figures
are unchanged (301, 148 and 257 fs); with 2x wires the estimate now runs (287, 169 and 287 fs).
A noise record that cannot be read now leaves the jitter row without a figure instead of
stopping the bench.

## Seen again on the re-sized design

With the junction areas, the re-sized TDC and the divider's new mc gate, the blocks bench with
doubled wires at ss_0p665v_125c again found no edge, now "no rising crossing after 5.625e-10 s",
and printed no jitter figure (`make blocks CORNER=ss_0p665v_125c WIRES=2x` on commit 04966d2).
At ss_0p665v_m40c with 2x wires, and at both slow corners with 1x wires, the estimate ran. The
case stands in `signoff/pending` as `wires-2x-jitter`.

This time the reference path was not involved. The crossing that was missing is DIV's in the
divider record, which began at the sync release (0.5625 ns) and ended 350 ps later, at
0.9125 ns. The input edge at 0.7575 ns launches DIV, which rose at 0.9012 ns with 1x wires,
only 11 ps before the end. With 2x wires divb falls at 0.9040 ns and DIV rises at 0.9275 ns,
after the record had ended.

The divider record now ends 300 ps after the launching input edge (at 1.05 ns), which leaves
130 ps over the 170 ps that DIV takes with 2x wires. A DIV edge missing from the record is
reported with the record's end. The estimate alone at ss_0p665v_125c, run from Python on
commit e7fa2a1 with this change (about 4.5 CPU-minutes), gave every stage's figure with 1x
wires unchanged to the last digit, and with 2x wires it now runs:

| figure (fs) | 1x wires | 2x wires |
|---|---|---|
| refbuf | 288 | 282 |
| divider | 1076 | 1309 |
| tdc | 167 | 161 |
| tdc_chain | 213 | 226 |

The blocks bench with doubled wires at ss_0p665v_125c on commit fc8909f
(`python3 scripts/fundax/benches.py blocks --corner ss_0p665v_125c --wires 2x`, 2,067 s of
CPU) then gave a jitter of 1.593 ps, estimated from ISF and .noise, against 1.467 ps with 1x
wires in the signoff run of the same commit. The divider's share rose from 0.336 to 0.411 ps
and the TDC quantisation's from 0.816 to 0.918 ps.
