# Transistor run stopped at ff_0p735v_m40c on the swallow counter's stack nodes

After the keeper on the swallow counter's `divb` (failure note "DIV pulsed while low and the
transistor run started off lock"), the transistor run at ff_0p735v_m40c stopped with
"timestep too small ... cause unrecorded" at 167.819 ns, within its 16 locked cycles. It
stopped at the same point in two signoff runs (commits 35b00ed and f2d7657), so no loop row
had a figure at that corner. The same corner had run through in the signoff run of commit
5b872da, before the keeper.

## Cause

We ran the stopped deck again from the folder of the f2d7657 run, unchanged except that it
saved every node from 110 ns on. It stopped at the same 167.819 ns. At the last accepted
points the swallow counter was taking a PCLK edge (`cnt0` falling, its next-state stack nodes
`g0a`, `g1a`, `gdc` and `gma` moving by about 0.2 V a step), and the diffusion-only stack
node `g4d` (between `Ng4na` and `Ng4nb`) had sat at -0.13 V for several steps. That is the node class that
made Newton diverge in the TDC (failure note "Transistor run aborted on REFB edges"). Those
nodes carry only their 0.12 fF wire load at this corner, and the compiled BSIM-CMG has no
voltage limiting, so one poor first iterate runs away to NaN and every shorter retry starts
from it. The keeper changed where the time steps fall on the PCLK edges, which explains why
the same deck had passed before it.

The internal node `x` of several xnorcaps sat at -0.23 to -0.26 V at the same points. It is
diffusion-only too and is still bare (see "Still open").

## Fix

The first mend gave every diffusion-only node of presc23 (9) and of the swallow counter (50)
1 fF to ground, as in the TDC. With it the loop bench at ff_0p735v_m40c ran through on
commit cc3b6a3 (run by hand, the machine shared with other runs): lock in 80 cycles, the
transistor run counting, correcting in the right sense, at 4.0008 GHz with a -72.4 dBc
reference spur. Its transistor run took 4,596 s of CPU on the loaded machine. It drifted to
+3 LSB over its 16 locked cycles (the preset drift of "Transistor run drifts off lock over
its 16 locked cycles"), and its response had not come back from its peak by the end of the
record, so the model's overshoot and settling were not compared there.

That mend broke the divider. `make signoff-2x` on the same commit showed DIV pulsing while
low again: `div_runt_pct` was 17.5 % at tt, 16.1 % at ff_0p735v_125c and 6.5 % at
ff_0p735v_m40c, against 2 to 3 % before, and at both slow corners the divider bench found
only one DIV period in its record. The capacitors on the TSPC stages' own stack nodes (for
example `ncd` under the last stage's clocked pull-down) share charge with `divb` whenever
PCLK opens the stack, which is the droop that the keeper holds off. The divider alone at
N = 14, 16 and 18 (the divider bench's count runs) read these runts and DIV delays.

| divider | tt_0p70v_25c, 1x | ss_0p665v_125c, 2x |
|---|---|---|
| bare | 2.1 %, 78.0 ps | 3.5 to 4.0 %, 133.7 to 134.0 ps |
| 1 fF on every stack node | 11.5 to 19.0 %, 87.2 to 88.3 ps | 18.0 to 34.6 %, 144.4 to 147.8 ps |
| 1 fF on the next-state stack nodes only | 2.1 %, 78.0 ps | 3.5 to 4.0 %, 133.8 to 134.0 ps |

So only the 32 stack nodes of the swallow counter's static next-state gates keep 1 fF, and
presc23 is bare again. The node that sat below ground at the stop (`g4d`) is one of them. The
static gates restore their outputs, so the capacitors change no DIV figure in the table.

A deck of the divider alone on an ideal 4 GHz clock at a 5 ps step first seemed to stop at
ff_0p735v_m40c and ff_0p735v_125c with and without the capacitors. Its stops came from the
deck's own DIV load inverter, whose output joined diffusions only. With 2 fF there, the
divider without the new capacitors ran 40 ns at both fast corners from each of the four
start phases tried there, so that deck does not reproduce the loop deck's stop.

## The stop moved to ff_0p735v_125c

With the static-node capacitors the loop bench at ff_0p735v_m40c ran through by hand on commit
343c375 (lock, counting, correcting in the right sense, 4.00074 GHz, -68.4 dBc, drifting to
+3 LSB over the locked cycles; transistor run 5,198 s of CPU on a loaded machine). In the
signoff run of commit 4d0ad66 the transistor run at ff_0p735v_125c, which had run through
before, stopped instead with "timestep too small ... cause unrecorded" at 101.2 ns, before
the ALIGN release. Its deck, run again from that folder with every node saved from 92 ns,
stopped at the same point. The code buffers were switching a group of fine bits and leg 0,
with their outputs falling by 0.4 V in one 5 ps step, and the internal node `x` of those
xnorcaps was kicked to -0.29 V (other xnorcaps' `x` sat at -0.08 to -0.20 V). So the same
runaway now starts on the DCO's bare xnorcap nodes, and which corner it hits depends on where
the time steps fall. After the stop the deck's later `run` and `resume` commands started the
transient again from zero with unset measures, which cost the bench a second full run before
it failed.

## Taken out again

The same signoff run showed the divider bench at both slow corners finding only one DIV
period at N = 16 at its top frequency (1.15 times the corner's highest DCO frequency, about
5.6 GHz at ss_0p665v_125c), so the capacitors on the next-state nodes slow the count logic
past a PCLK period there. The check by hand had run the divider at 4.0 to 6.5 GHz at
ss_0p665v_125c and not at ss_0p665v_m40c's 7.1 GHz top. Every capacitor of this note is
therefore out again, and the divider is as in the signoff run of commit f2d7657, with the
stop at ff_0p735v_m40c. Three attempts are recorded here (every stack node, the static
stack nodes, and the two bare divider decks); the next is capacitance on the xnorcap nodes
together with a node capacitor the count logic can carry at the slow corners' top.

## Still open

The DCO's xnorcap `x` nodes and its leg-switch nodes remain bare. Giving them capacitance
moves the tuning curves and every DCO figure, so it needs the blocks bench at every corner
again, and it is the next mend. The loop deck should also stop at its first abort instead of
running again.

## Gone with the junctions

Once every device carried junction areas from its fin count (the DCO's xnorcap nodes and
every stack node among them), the transistor run at ff_0p735v_m40c ran through in the signoff
run of commit 94dc67a, with no node capacitor in the divider or the DCO: it counted, held
3.99911 GHz with a -72.4 dBc reference spur, and took 4,736 s of CPU. A deck of presc23 and
the swallow counter behind divbuf at a 5 ps step, run by hand on the divider of commit
a431d9a and of the commit before it, ran 40 ns from each of four release phases at both fast
corners with the junctions in. With the areas taken out again, the same deck
stopped at ff_0p735v_m40c on divbuf's input node, so the junctions are what carries these
nodes.

