# Settling run aborted with a 5 ps maximum step

With the transistor TDC, refbuf and rtflop in the settling deck and a 5 ps maximum step,
ngspice stopped at the first REFB edge (1.06 ns) with "timestep too small". The same deck
runs with a 2 ps maximum step, which is what `loop.py` now uses for the settling run with
transistor cells. The stand-in TDC keeps 1 ps because its bridges add up to one step of
timing error to the DIV and REFB edges that it compares.
