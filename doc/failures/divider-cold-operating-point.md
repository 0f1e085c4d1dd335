# Divider and retime decks failed their operating point at -40 C

After the hold devices went into presc23, both divider testbenches still stopped with "Transient op failed, timestep too small" at `ss_0p665v_m40c` and `ff_0p735v_m40c`, while tt and both 125 C corners converged. The cause is the same kind of node as before: the stack nodes of the TSPC stages and of the static next-state gates, and the first two stages of rtflop, have no DC path while the clocks stand still, and at -40 C the leakage that defines them in the solver is too small. We now start both benches with `uic`, so there is no operating point, and hold sync high for at least 400 ps from time zero, which forces presc23, swallow and the counter outputs into their start state before the release. At tt the results did not move (DIV delay 67.17 ps in both, power 19.58 against 19.59 uW at N = 16 and 5.7 GHz, schematic, `benches/div.sp`), and both cold corners now run. A deck that includes these cells and needs an operating point at -40 C will meet the same problem.
