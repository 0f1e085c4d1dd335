# TDC operating point lost at -40 C with one 4-fin spare inverter

While re-sizing the chain for the junctions, we tried 3-fin stages at 21 nm, each loaded by one
4-fin spare inverter at 42 nm. The TDC bench (`tdc.characterise`, schematic) stopped in its
operating point at ss_0p665v_m40c and ff_0p735v_m40c: gmin and source stepping failed and
every node ended at NaN. A short deck of the TDC alone failed in the same way at both corners
with REFB held low or high, and converged when DIV started high instead of low. A 5-fin spare
failed in the short deck at ss_0p665v_m40c too. Two 2-fin spare inverters on each stage give
the same gate load, and with them the operating point converges at every corner in both
decks, so the chain uses two. We did not find the cause.
