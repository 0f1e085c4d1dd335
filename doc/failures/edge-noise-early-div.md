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
cause has not been looked into yet, so the case stands in `signoff/pending` as
`wires-2x-jitter`.
