# Divider deck failed its operating point

The first divider testbench stopped before the transient with "Transient op failed, timestep too small" after gmin and source stepping had both failed, at tt. With the input clock low at time zero, the last stage of both TSPC flops in presc23 is off, so `a` and `b` had no DC path, and the loop through PCLK, the swallow counter and `mc` left the solver without a defined solution. We added an nmos on `a` and one on `b`, both driven by `sync`, which hold the prescaler low while sync is high whatever the clock does. The operating point now converges at once (schematic, `benches/div.sp` at tt), and the hold no longer depends on the DCO running.
