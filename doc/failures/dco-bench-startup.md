# Short DCO runs measured the start-up

On the wider ring, the band sweep gave a fine span of 5.44 cap steps at ff_0p735v_125c
(schematic, `benches/dco.sp`, leg 3, cap 15), against 3.0 from 4 ns runs of the same codes. The
second cycle after en was still 9 % slow there, and the bench skipped only two rising edges of
the output, the first of which is the output settling from uic. The code lines start at 0 V
with uic and charge the sources of up to 440 bank fins through their codebufs, and the leg
switches followed en through 2-fin gates. The bench now holds en low for 400 ps, so the code
lines settle while the ring is stopped, and then skips three edges. The leg decode drives the
switches with 8-fin inverters. The 4-cycle measure now agrees with a 4 ns run within 0.02 %.
The same runs also aborted with "timestep too small" at node en at ff_0p735v_m40c, and the retry
read the measures' "out of interval" first and gave the run more time instead of a finer step.
`dco.measure` now looks for the abort first, and en reaches the DCO through a codebuf as in the
loop deck.
