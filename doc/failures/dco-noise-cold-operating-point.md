# The noise deck's operating point failed at -40 C

The first DCO noise estimate at ss_0p665v_m40c (leg 2, cap 9, fine 27) could not find the
operating point of a single bias point. With the ring nodes held, Newton, dynamic and true gmin
stepping, source stepping and the transient operating point all failed, naming internal nodes of
the OSDI devices (`#t`, `#di`) in outbuf and in the presc23 clock gates as singular. ngspice
then ran `.noise` on the unconverged solution and wrote its files anyway, so the run went on for
15 CPU-minutes before the log's errors would have failed it. The same deck converged at 125 C,
where leakage ties those nodes down. A 1 Gohm shunt from every node to ground
(`.option rshunt=1e9` in `benches/dco_noise.sp`) lets the operating point converge. Its current is
under a nanoampere a node, and its noise is about seven decades under the devices'. At
ss_0p665v_125c the estimate with the shunt is the one without it to within 1e-5. A shunt of
1e12 ohm was not enough at -40 C.
