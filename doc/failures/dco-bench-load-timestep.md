# DCO bench aborted on its divbuf load

The first `benches/dco.sp` loaded divbuf with a small inverter whose output had only its wire load, and with a 5 ps step ngspice aborted with "timestep too small" at tt, at different times from run to run. Removing divbuf made the error go away, so the cause was the very fast output node of that load inverter, not the ring. The bench now loads divbuf with the clock gates of presc23 (5 pmos and 6 nmos fins at 42 nm) and no output node, and the same runs finish at 50 steps a cycle.
