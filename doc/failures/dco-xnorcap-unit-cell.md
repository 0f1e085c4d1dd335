# One-fin XNOR cell switched no capacitance

The first xnorcap had every transistor at one fin, and a pulse-driven test of a single cell at tt showed a change of -0.07 fF between b low and b high (l = 84 nm for Nmn1), so a fine bank of such cells would have done nothing. With b high, Nmn2 hangs the internal node x, with its wire load and junctions, on the ring node, which cancels the gate capacitance that b low adds. We kept Nmp1 and Nmn2 at one fin, made Nmn1 252 nm long and gave the fine cells two fins, which switch 0.38 fF in the same test (0.29 fF with doubled wire loads). The cap bank fins carry the same offset, which is why its weights are 5, 9, 17, 35 and 71 fins rather than a clean binary series.
