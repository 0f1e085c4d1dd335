# Transistor run aborted on REFB edges

Every transistor run at tt with a 4 ps maximum step stopped with "timestep too small" on a
REFB rising edge once the loop was near lock (at 77 ns, 85 ns and 205 ns in three runs),
and with a 5 ps step on the very first REFB edge. The edge is where the TDC's sense cores
resolve a tap that is crossing, and trap with a little damping (xmu 0.4) cured only the
first-edge case. The settling runs, which use the same TDC, refbuf and rtflop, never
stopped at a 2 ps maximum step, so the transistor run now uses 2 ps as well. The cause is
not found yet, and it stays listed in `signoff/pending` as `refb-timestep`.
