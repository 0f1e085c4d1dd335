# Transistor run aborted on REFB edges

Every transistor run at tt with a 4 ps maximum step stopped with "timestep too small" on a
REFB rising edge once the loop was near lock (at 77 ns, 85 ns and 205 ns in three runs),
and with a 5 ps step on the very first REFB edge. The edge is where the TDC's sense cores
resolve a tap that is crossing, and trap with a little damping (xmu 0.4) cured only the
first-edge case. The settling runs, which use the same TDC, refbuf and rtflop, never
stopped at a 2 ps maximum step, so the transistor run now uses 2 ps as well. The cause is
not found yet, and it stays listed in `signoff/pending` as `refb-timestep`.

The cause has since been found, on a branch that is not in this design yet. The TDC's
diffusion-only nodes (the sense cores' tail and input drains, the latch stack nodes and the
spare loads) connect to no gate and, with no junction area on the devices, carry only their
0.15 fF wire load. When REFB turns the sixteen tails on within one 5 ps step, Newton's
iterates on those nodes run away to NaN, and every shorter retry starts from the failed
iterate. ngspice names the reference pin only because it is the first node of the matrix that
no source sets. A 1 fF capacitor on each such node lets a reference-path deck pass 60 REFB
edges at 5 ps at all five corners. It also moves the TDC's transitions 6 to 10 ps earlier, and
at ff_0p735v_125c the fast threshold-offset sweep then reads the last two transitions 4.1 ps
late against the nominal sweep, beyond the 3.0 ps its check allows. So the capacitors are held
back until that is understood, and both loop runs stay at 2 ps.
