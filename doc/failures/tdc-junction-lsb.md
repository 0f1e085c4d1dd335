# TDC LSB above 10 ps at ss_0p665v_125c with the junctions in

Once every device carried its junction areas, we took the six 1 fF stand-ins out of the TDC
(`spare` in every stage, `tail`, `left`, `right`, `mid1` and `mid2` in every flop). The
reference path deck (`scripts/fundax/refpath.py`, 5 ps maximum step, schematic) then passed
all 60 REFB edges at every corner, so the junctions carry those nodes. The chain, however,
was too slow. The TDC bench (`tdc.characterise` with `tdc.CORNER_WINDOW`, 2 ps sweep step,
schematic) read these LSBs.

| corner | stand-ins, no junctions | junctions, bare | junctions, re-sized |
|---|---|---|---|
| tt_0p70v_25c | 6.93 ps | 8.54 ps | 6.93 ps |
| ss_0p665v_125c | 9.60 ps | 12.13 ps | 9.07 ps |
| ss_0p665v_m40c | 7.60 ps | 9.60 ps | 7.60 ps |
| ff_0p735v_m40c | 5.33 ps | 6.40 ps | 5.60 ps |
| ff_0p735v_125c | 6.53 ps | 7.87 ps | 6.53 ps |

The stage's own drains add about 0.2 fF of junction to every tap, which took the LSB up 20 to
26 %. The spread over corners also grew, from 1.80 to 1.90 (ss_0p665v_125c against
ff_0p735v_m40c), and at 1.90 no single size fits 5 to 10 ps with any margin. We read the
spread as follows. The kit's cards thin the gate oxide from the slow to the fast corner (eot
1.25, 1.0 and 0.75 nm for ss, tt and ff), so gate capacitance rises where the drive rises and
a gate load partly tracks the corner. The junctions use the model's fixed defaults, and the
wire load is 20 % higher at the slow corners, so neither of them does.

We tried sizes in a short deck of the TDC alone (REFB held low, one DIV edge, LSB from taps 2
to 14), which reads about 2 % below the bench.

| stage | spare load | tt | ss_0p665v_125c | ff_0p735v_m40c | spread |
|---|---|---|---|---|---|
| 2 fins, 42 nm | one 1-fin inverter, 21 nm | 8.41 ps | 11.93 ps | 6.25 ps | 1.91 |
| 2 fins, 42 nm | none | 7.43 ps | 10.62 ps | 5.46 ps | 1.95 |
| 2 fins, 42 nm, lvt | none | 8.89 ps | 13.03 ps | 6.30 ps | 2.07 |
| 2 fins, 21 nm | one 2-fin inverter, 42 nm | 6.67 ps | 9.01 ps | 5.25 ps | 1.72 |
| 3 fins, 21 nm | one 3-fin inverter, 42 nm | 6.10 ps | 8.11 ps | 4.89 ps | 1.66 |
| 3 fins, 21 nm | two 2-fin inverters, 42 nm | 6.78 ps | 8.92 ps | 5.52 ps | 1.62 |

Taking the spare load out alone still left 10.6 ps at ss_0p665v_125c. A faster stage at 21 nm
into a heavier spare load at 42 nm, where most of the tap's load is gate, narrowed the
spread. The chain now has 3-fin stages at 21 nm, each loaded by two 2-fin spare inverters at
42 nm, which gives the last column of the first table (a spread of 1.62). Every corner is
monotonic without bubbles, with a worst DNL of 0.12 to 0.43 LSB and a range of 84 to 136 ps,
and the slow-reference check agrees. The 6 to 9 ps we aimed for would need a spread of 1.5.
The TDC's 34 stages gain 68 devices. The threshold-offset run at tt (seeds 1 to 10) is
monotonic without bubbles, with LSBs of 6.85 to 7.03 ps and a worst DNL of 0.62 LSB at its
0.4 LSB step, as before the junctions.

The reference path deck still passes all 60 edges at every corner at 5 ps, at 5 ps with DIV
1.7 ps later and at 4 ps. At ff_0p735v_m40c it took 206 s of CPU against 76 s bare with the
old stages, because the solver cut its step more often there.
