# DCO preset read the ring slow against the loop deck

The transistor run at tt started from the DCO bench's preset (leg 1, cap 20, fine 26,
4.0005 GHz in the bench), and its loop walked the fine code down to about 20, so the full
deck ran the ring about 0.2 % faster than the bench did. We reran that setting with the first
ring (schematic, tt, 20 ns runs, frequency averaged over 8 cycles) in the bench and in a deck
that loads the ring as the transistor loop deck (`benches/loop.sp` with `benches/loop_osc.sp`) does (codebuf on en, divbuf into the running
presc23 and swallow, one supply).

| loads | maximum step | frequency |
|---|---|---|
| DCO bench | 5 ps | 4.0012 GHz |
| loop deck | 5 ps | 4.0018 GHz |
| DCO bench | 2 ps | 4.0093 GHz |
| loop deck | 2 ps | 4.0099 GHz |
| loop deck | 1 ps | 4.0110 GHz |

The maximum step is the cause. The bench stepped at a fiftieth of a period (5 ps) and the loop
deck at 2 ps, and trap integration moved the ring by 8 MHz (about four fine codes) between the
two. The real divider instead of its clock gates added 0.6 MHz, and the frequency of every
8-cycle block stayed within 0.01 % over the 20 ns, so the start from uic did not matter with
that ring. Note that 2 ps is not converged either, so the preset has to use the loop deck's own
step rather than a finer one. `dco.preset` now sets the fine code from runs at the loop deck's
maximum step (an argument, 2 ps by default) with divbuf driving the running divider, while the
band sweep keeps its short runs.
