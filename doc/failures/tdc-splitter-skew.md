# TDC complement chain running one stage ahead

With the complement chain fed through a 2-fin inverter and the true chain through a 2-fin pass gate, the tdc bench sweep at tt (2 ps steps, schematic) again showed codes in pairs. A single-edge run put the complement taps 6.4 ps (one stage) ahead of the true taps, because the pass gate and its load form a slow RC. The pass gate now has 5 fins and the splitter inverter 1 fin, which brings the taps within about 1 ps of each other at tt.

That "pass gate" was in fact wired as a complementary source follower, with its gates on DIV and
its sources on the rails, and the 1 ps figure was the follower's. The failure note "TDC true path
through a source follower" gives the tap pairs at every corner and the mend to a 1-fin
transmission gate with a 2-fin complement inverter.
