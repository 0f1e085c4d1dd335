# Transistor run aborted on REFB edges

REFB from refbuf clocks the sixteen StrongARM sense cores of the TDC, rtflop and the logic.
With a maximum step above 2 ps the loop deck stopped with "timestep too small" on REFB
rising edges, at 5 ps on the very first one (1.06 ns, DIV still low) and at 4 ps on edges
near lock. ngspice named the reference pin as the trouble node every time. The cause turned
out to be inside the TDC, not at the pin, and it is mended with a small capacitor on every
node of the TDC that joins diffusions only. Both loop runs now use a 5 ps maximum step.

## Cause

The TDC's tail and input-drain nodes (`tail`, `left`, `right` in each sense core), the NAND
latch's stack nodes (`mid1`, `mid2`) and the outputs of the chain's spare loads (`spare`)
connect to no gate. The kit's cards and our instances give no junction area, so BSIM-CMG
puts no junction capacitance on them, and each held only its 0.15 fF wire load. In a 5 ps
step REFB rises most of the way to the rail (0 to 0.6 V in about 6 ps) and turns sixteen
4-fin tails from off to fully on, so those nodes would move by volts in one linearised
step. The compiled BSIM-CMG has no voltage limiting. Newton's first iterate sent the tails
to -0.3 V, the next ones swung `tail`, `left` and `right` by several volts, and after about
ten iterations the node voltages were in the hundreds of volts and then NaN.

One such attempt is enough to stop the run. Every shorter retry already evaluated the
devices at NaN voltages, which means the retries start from the failed iterate rather than
from the last accepted point. The step is therefore cut by 8 until it falls below 5e-23 s and the run
stops. The pin is named only because it is the first node of the matrix that no source
sets. With the deck reordered the same stop names `xrefbuf.n1`, and in another deck it named
`vdd`.

The earlier observations fit this, although we did not rerun gear or xmu. Gear stopped at
the same edge because the divergence does not depend on the integration formula. A 1 ps
step, a 1 ohm `ref_rs` and xmu 0.4 change the steps or where they fall on the REFB edge, so
they pass some edges and not others. At 2 ps the first iterate starts closer to the answer,
and no run has stopped there.

## How it was found

We reproduced the stop in a short deck of the reference source, `ref_rs`, `ref_cp`, refbuf
and the TDC with DIV low (tt, 5 ps, trap), which stopped at 1.0575 ns like the loop deck, and
then changed one thing at a time.

| deck | result at 5 ps |
|---|---|
| as above | stops at the first REFB edge, node `ref_pin` |
| TDC replaced by 30 fF on REFB | passes |
| TDC replaced by sixteen bare sense cores (inputs at vdd and ground) | stops at the same edge |
| the same, with `ref_cp` moved by up to 0.4 % or the source edge by up to 0.8 ps (16 runs) | 12 fail |
| the same, with the deck's lines reordered | stops, node `xrefbuf.n1` |
| the same, refbuf's input driven from a copy of the pin network through a unity VCVS | stops, node `xrefbuf.n1` |
| one sense core and 28 fF behind refbuf (7 runs) | all pass |
| one sense core on an ideal REFB edge of 6.6 ps (129 runs) | 1 fails |
| sixteen sense cores on that ideal edge (7 runs) | 1 fails |
| sixteen sense cores behind refbuf, 0.3, 0.5 or 1 fF on `tail`, or on `left` and `right` (16 runs each) | all pass |
| sixteen sense cores behind refbuf, 1 fF on `outp` and `outn` (16 runs) | 12 fail |
| refbuf's last stage split into four 6-fin drivers of four cores each (16 runs) | 6 fail |

So the stop needs the cores' own nodes and a REFB edge into all sixteen at once.
Capacitance on the cores' lower nodes removes it, and capacitance on the latch outputs does
not.

The NaN showed up with ngspice's `ngdebug` set ("non-convergence, node ... is nan" on every
retry). A copy of the kit's BSIM-CMG source, compiled with OpenVAF with a print of every
device's terminal voltages, showed the Newton iterates above. That copy was used for
diagnosis only.

A harder deck then ran 60 REFB edges at a time (500 ps reference, DIV walking across every
tap, uic start as in the loop deck). Bare, it stopped at tt on the 4th edge and at
ff_0p735v_m40c already in the uic start-up. A buffer of two inverters for each group of four
cores inside the TDC failed at both corners, and refbuf's last stage cut to 12 fins (a slower
REFB) passed tt but not that start-up. 0.5 fF on every diffusion-only node still failed once
at ff_0p735v_m40c, and 1 fF passed.

## Fix

Every diffusion-only node in the TDC now has 1 fF to ground: `tail`, `left`, `right`,
`mid1` and `mid2` in each of the sixteen flops and `spare` in each of the 34 stages, 114 fF
in all. In layout these would be metal finger capacitors beside the devices. The cards would
also take junction areas per instance, but their junction parameters are the model's
defaults and not the kit's, so we did not use them. refbuf's nodes all drive gates and are
unchanged, and so is rtflop, which passes the deck below with its three stack nodes bare.

`benches/refpath.sp` (driver `scripts/fundax/refpath.py`) keeps the check. It runs the pin
network, refbuf, the TDC and rtflop on a PCLK stand-in over 60 REFB edges from a uic start,
with DIV low over the first edge and then walking across the taps by 3 ps a cycle, and it
fails unless every edge is reached.

| corner | bare TDC, 5 ps | 5 ps | 5 ps, DIV 1.7 ps later | 4 ps |
|---|---|---|---|---|
| tt_0p70v_25c | stops at 1.0575 ns | 60 edges | 60 edges | 60 edges |
| ss_0p665v_125c | 60 edges | 60 edges | 60 edges | 60 edges |
| ss_0p665v_m40c | 60 edges | 60 edges | 60 edges | 60 edges |
| ff_0p735v_m40c | stops at 3.17 ns | 60 edges | 60 edges | 60 edges |
| ff_0p735v_125c | stops at 4.05 ns | 60 edges | 60 edges | 60 edges |

Each run takes 73 to 110 s of CPU.

The TDC bench at tt (`tdc.characterise` with the corner window, 2 ps sweep step) before and
after the change:

| figure | bare | with 1 fF |
|---|---|---|
| LSB | 6.935 ps | 6.933 ps |
| offset (7/8 transition) | 59.39 ps | 53.37 ps |
| range | 104.0 ps | 104.0 ps |
| worst DNL | 0.158 LSB | 0.157 LSB |
| monotonic, bubbles | yes, 0 | yes, 0 |
| TDC power at 250 MHz | 0.0079 mW | 0.0181 mW |
| refbuf power at 250 MHz | 0.00203 mW | 0.00202 mW |
| REFB 10 to 90 % | 11.3 ps | 10.2 ps |

The cores now integrate a little longer before they decide, so every transition moved about
6 ps earlier. The loop takes its lock point from this bench, so only the figures move. The
extra power goes into charging the new capacitors.

At the other corners the transitions moved 6 to 10 ps earlier (bare figures from the last
signoff run, 2 ps sweep step).

| corner | LSB bare, now | offset bare, now | worst DNL bare, now | sweep start |
|---|---|---|---|---|
| ss_0p665v_125c | 9.73, 9.60 ps | 80.36, 70.32 ps | 0.18, 0.25 LSB | -25 ps |
| ss_0p665v_m40c | 7.74, 7.60 ps | 65.77, 56.77 ps | 0.30, 0.32 LSB | -20 ps |
| ff_0p735v_m40c | 5.47, 5.33 ps | 47.72, 41.70 ps | 0.46, 0.25 LSB | -5 ps |
| ff_0p735v_125c | 6.67, 6.53 ps | 58.53, 50.42 ps | 0.21, 0.39 LSB | -25 ps |

At ss_0p665v_125c the planned sweep delays land 16 ps late, and the first transition (now
near 2 ps) fell before the first sample of the old window, so `tdc.characterise` raised.
`tdc.CORNER_WINDOW` now starts at -25 ps instead of -5 ps, which gave the same figures at tt.
The LSB fell by 0.13 to 0.14 ps at these four corners, about what a 2 ps sweep resolves
(each transition is placed within 1 ps). At ff_0p735v_m40c that leaves 5.33 ps against the
5 ps floor.

The capacitors give these nodes time constants of a few picoseconds, so the TDC now depends
more on the time step. The threshold-offset run's fast sweep (nominal, no offsets) is checked
against the nominal sweep at 2 ps, and at tt its transitions moved as follows.

| TDC | fast sweep step | worst shift | mean shift | bound |
|---|---|---|---|---|
| bare | 4 ps | 1.98 ps | 0.68 ps | 3.08 ps |
| with 1 fF | 4 ps | 3.64 ps | 1.11 ps | 3.08 ps |
| with 1 fF | 2 ps | 2.30 ps | 0.33 ps | 3.08 ps |
| with 1 fF | 5 ps | 3.81 ps | 1.92 ps | 3.08 ps |

A longer DIV low time (10 LSB) or a later DIV fall (7 LSB) left the 4 ps result as it was,
and 0.3 fF on `left` and `right` instead of 1 fF still moved the last transition by 4.0 ps.
`tdc.TRAN_MAX` is therefore 2 ps (1 ps on a retry), which costs the fast sweep about 1.8
times its CPU. At ss_0p665v_125c the 2 ps sweep agrees within 2.69 ps against a 3.88 ps
bound. The last row suggests that in the loop deck at 5 ps the TDC's transitions sit about
2 ps later than the bench at 2 ps puts them, a third of an LSB. That has not been measured in
the loop deck itself, and the preset still takes the TDC's LSB and offset from a 2 ps sweep.

At ff_0p735v_125c, where the 4 ps sweep had read the last transitions 4.1 ps late and held
the capacitors back, the 2 ps sweep agrees within 1.38 ps (mean 0.22 ps). The whole
threshold-offset run there (`make tdc-mismatch CORNER=ff_0p735v_125c`, seeds 1 to 10) is
monotonic without bubbles, with LSBs of 6.44 to 6.62 ps, offsets of 48.8 to 51.4 ps and a worst
DNL of 0.60 LSB at the run's 0.4 LSB step, in 521 s of CPU.

The whole threshold-offset run at tt (seeds 1 to 10, as `make tdc-mismatch` runs it, with the
new window and step) passed. Its LSB spans 6.84 to 7.03 ps and its offset 50.5 to 53.3 ps,
every seed is monotonic without bubbles, and the worst DNL is 0.62 LSB at the run's 0.4 LSB
step (seed 7 had read 1.00 LSB bare). It took 627 s of CPU.

## Loop deck at 5 ps

`loop.record` at tt_0p70v_25c with the transistor oscillator, a 5 ps maximum step, preset
resume and 9 hold cycles ran to its end at 91.4 ns. Its preset was leg 1, cap 23 and fine 34
from the current design's preset at 2 ps, with the TDC's LSB and offset from the table above.
It passed the first REFB edge at 1.058 ns and 23 REFB edges in all. The ring ran from 9.3 ns, 20.5 reference
cycles, and averaged 3.9999 GHz over the last five. After the release the TDC error read 0,
0, 0 and then -1 while the fine code moved from 34 to 35. The run took 1,370 s of CPU. The
same deck run to 12 ns (start-up, the first REFB edges and the ring's start) also passed at
5 ps at the four other corners.

`loop.MAX_STEP` is now 5 ps for the settling run and the transistor run. The preset was
first measured at 5 ps as well, on the idea that the step alone moves the ring by several
fine codes. That was wrong for the loop deck. At ss_0p665v_125c the 5 ps preset (fine 25)
started in lock but drifted to +5 LSB over the 16 locked cycles while the fine code walked
down to 20, and the model's replay put the ring 7.4 MHz above the preset bench's 4.0004 GHz.
At tt the 5 ps preset gave fine 43 against 34 at 2 ps, and the 2 ps preset had held lock in
the 5 ps deck above. In the loop deck many nodes switch, so truncation error sets the steps
near the ring's edges and the 5 ps ceiling rarely applies. `dco.preset` therefore keeps a
2 ps step (`loop.PRESET_MAX_STEP`).

## Still open

Nodes of the same kind remain bare elsewhere. rtflop's three stack nodes pass the reference
path deck, but the deck does not cover other cells, for example the node `x` of xnorcap. The
transistor run at ff_0p735v_m40c stops on one of the swallow counter's stack nodes, and the
capacitors tried there are out again (failure note "Transistor run stopped at
ff_0p735v_m40c on the swallow counter's stack nodes"). Earlier stops of
the same kind were handled with shorter retried steps ("Start-up run aborted at ff, -40 C",
"DCO bench aborted on its divbuf load", "Chain bench aborted at ff_0p735v_m40c"). The whole
loop has been run at 5 ps at tt only. The threshold-offset run has been repeated at tt only,
and the settling run not at all.
