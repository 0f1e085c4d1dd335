# DCO phase noise

The DCO's random phase noise is an estimate, not a simulation. ngspice has no periodic noise
analysis and its devices are silent in transient, so we take the ring's impulse sensitivity
function (ISF) from charge kicks in transient runs and the device noise from `.noise` at bias
points of the cycle, and combine them as in Hajimiri and Lee, "A General Theory of Phase Noise
in Electrical Oscillators" (sections on cyclostationary noise sources and on the upconversion
of 1/f noise). `dconoise.estimate` in `scripts/fundax/dconoise.py` does this at one code
setting. The ring is loaded as in the DCO testbench, with a codebuf on every code bit, outbuf
into cload and divbuf into the presc23 clock gates (`benches/dco_ring.sp`), because the loads
set each node's capacitance and so its sensitivity.

## Impulse sensitivity

One unkicked run (`benches/dco_isf.sp` with no kicks) gives the period, the DCO power and the
voltages of the five ring nodes (s1 to s4 and ring) over one cycle. Then each node gets its
own transient with 20 kicks of 2 fC, ideal current pulses of 2 ps that exist only in the
testbench. The kicks are 2 + 1/20 periods apart, so they step once through the cycle in
phase. Every run uses trap integration and a maximum step of a two-hundredth of the period.

The phase step of each kick is read from the crossings of vdd/2 of all five nodes, rising and
falling (ten edge series). One least-squares fit gives each series its own intercept, one
common period and one edge-time step after each kick, and leaves out the edges of the first
period after a kick, while the node's swing is still settling. The phase of a kick is taken
from the rising edge of `ring`, which is also the origin of the bias points. The ISF is then

    h(x) = delta phase / injected charge = -2 pi (edge-time step) / (T q)    in rad/C,

positive where a charge into the node brings the edges earlier, so no q_max has to be
guessed. The fit's residual (2.4 to 4.4 fs rms in the runs below) is the run's numerical
jitter, and the run fails when the largest step is not 30 times above it. The largest steps are
near 1 ps.

## Device noise

At 16 points evenly spread over the cycle, `benches/dco_noise.sp` holds each ring node at its
voltage in the unkicked run with a DC source through a 0 V sense source, and a 1 ohm CCVS turns
the short-circuit noise current into the node into the `.noise` output. Every other node comes
from the operating point. ngspice 45 gives nonzero noise for the BSIM-CMG devices compiled
through OpenVAF and reports it by device, and the devices' figures add up to the output noise
(checked on every file). The OSDI devices repeat some names of their noise sources (id, igd,
igs), so only each device's total is read. The runs stay on the default Sparse solver,
because KLU breaks `.noise`.

Each node gets one `.noise` run a bias point, at six frequencies a decade apart up to the
oscillation frequency f0. The 1/f coefficient F (S f, in A^2) of each device comes from f0/1e5
and f0/10, and the frequencies between check that white plus 1/f fits the node's sum (within
0.2 % in the runs below, against a limit of 10 %). The white level is read at f0, because
almost all of the white noise that reaches the phase is folded down from around f0 and its
harmonics (81 % of h^2 is in the first harmonic at s2). There the nodes' noise is on average
4 % above its level at f0/10, mostly from the channels of the capacitor cells seen through
their gate capacitance.

## Combining

With h_n(x) and the noise of every device d into node n over the cycle,

    S_phi,thermal(f) = sum over n, d of mean_x[ h_n(x)^2 W_nd(x) ] / (2 pi f)^2        = a / f^2
    S_phi,flicker(f) = sum over n, d of ( mean_x[ h_n(x) sqrt(F_nd(x)) ] )^2 / (2 pi f)^3 = b / f^3

single-sided, in rad^2/Hz, and L(f) = 10 log10(S_phi / 2). Each device is its own 1/f source,
because the pull-up and pull-down of a stage conduct in opposite halves of the cycle and
their 1/f noise is not correlated. Both parts are interpolated onto 480 points a cycle, the
1/f part as an amplitude. The flicker corner is b / a.

The kit's model cards carry no noise parameters, so the BSIM-CMG defaults apply to both
polarities (NOIA 6.25e39, NOIB 3.125e24, NOIC 8.75e7, EF 1, EM 4.1e7, charge-based thermal
noise). The 1/f figures are only as good as those defaults.

## Results

Schematic, one nominal netlist (no threshold offsets), wire load 1x. The codes for about
4.5 GHz are the chain bench's preset in the CI run of commit c123198, whose DCO netlist is this
one. The ss_0p665v_m40c row was run at commit 175efa9 and the others at commit 275e0ce, whose
code differs from it only in line breaks. Every figure is an estimate from ISF and `.noise`.

| corner | leg, cap, fine | f (GHz) | DCO power (mW) | a (rad^2 Hz) | b (rad^2 Hz^2) | L(100 kHz) (dBc/Hz) | L(1 MHz) (dBc/Hz) | flicker corner (kHz) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| ss_0p665v_125c | 3, 22, 26 | 4.517 | 1.70 | 1371 | 2.26e8 | -67.4 | -91.0 | 165 | 760 |
| ss_0p665v_m40c | 2, 9, 27 | 4.520 | 1.73 | 676 | 3.03e8 | -67.3 | -93.1 | 449 | 889 |
| tt_0p70v_25c | 2, 19, 42 | 4.518 | 2.40 | 678 | 2.17e8 | -68.5 | -93.5 | 320 | 844 |

ISF of each node, rms and mean over the cycle (1e12 rad/C):

| corner | s1 | s2 | s3 | s4 | ring |
|---|---|---|---|---|---|
| ss_0p665v_125c | 7.74, -2.08 | 6.45, -0.82 | 6.34, -0.80 | 6.26, -0.89 | 6.31, -0.74 |
| ss_0p665v_m40c | 6.73, -2.29 | 5.31, -0.84 | 5.31, -1.06 | 5.12, -1.06 | 5.19, -0.90 |
| tt_0p70v_25c | 5.55, -1.81 | 4.34, -0.70 | 4.23, -0.83 | 4.25, -0.80 | 4.19, -0.62 |

Stage 1 has about 2.5 times the mean ISF of the other nodes, because its pull-down has the en
transistor in series. The pull-downs give 54 % of the thermal part and 78 % of the 1/f part at
ss_0p665v_125c (58 and 82 % at ss_0p665v_m40c), the pull-ups 39 and 22 %, the capacitor banks
6 % of the thermal part, and the leg decoder, the codebufs and the bench sources about 1 %. The
1/f corner is highest at the cold corner (449 kHz), where the 1/f part is largest.

As a hand check, the ring formula of Hajimiri, Limotyrakis and Lee ("Jitter and Phase Noise in
Ring Oscillators"), L = (8/3) (kT/P) (Vdd/Vchar) (f0/f)^2 with Vdd/Vchar of 2 to 4, gives -94.5
to -91.5 dBc/Hz at 1 MHz for 1.70 mW at 4.52 GHz and 125 C. The thermal part of the estimate
there is -91.6 dBc/Hz, 1.5 dB above the 7.33 kT/P bound of an ideal ring (-93.2 dBc/Hz). At
ss_0p665v_m40c it is -94.7 dBc/Hz against a bound of -95.6 dBc/Hz, and at tt_0p70v_25c -94.7
against -95.9 dBc/Hz.

## Checks made

Each was run once at ss_0p665v_125c, some while the estimate was built (leg 3, cap 10, fine 32,
4.15 GHz) and some from the files of the 4.5 GHz run:

| check | codes | result |
|---|---|---|
| kicks of -2 fC against +2 fC into s2 | 3, 10, 32 | ISF rms 5.94 against 5.86e12 rad/C (1.3 %), shape within 4.6 % rms |
| kicks 3 + 1/20 periods apart, two periods left out, against 2 + 1/20 and one | 3, 10, 32 | ISF rms 5.85 against 5.86e12 rad/C, mean within 4 % |
| settling after one 4 fC kick into s2 | 3, 10, 32 | the edge-time step is within 4 % of its final value one period after the kick, 1 % after two |
| noise from 1 MHz to 30 GHz at four bias points | 3, 10, 32 | at f0 1.00 to 1.09 times the level at 100 MHz, 1.2 to 1.4 from 3 f0 up |
| every other kick (10 of 20) | 3, 22, 26 | L(1 MHz) within 0.6 dB, L(100 kHz) within 0.7 dB |
| every other bias point (8 of 16) | 3, 22, 26 | L(1 MHz) within 0.02 dB, L(100 kHz) within 0.4 dB |

So the ISF and the bias points are resolved to about half a dB, and the kick size is in the
linear range. The shunt that the noise deck needs at -40 C (failure note "The noise deck's
operating point failed at -40 C") moves the estimate at ss_0p665v_125c by under 1e-5.

## Cost

An estimate is one unkicked run, five kick runs and one `.noise` run of 80 analyses, each a
single-threaded ngspice, the last six on two worker processes. The deck has about 750
transistors and costs 2.5 to 3 s of CPU a simulated cycle at a step of a two-hundredth of the
period, and a kick run holds about 48 cycles, so the five kick runs take 570 to 590 s. The
`.noise` run takes 150 s at 125 C, 230 s at 25 C and 260 s at -40 C, almost all of it in the
operating points. The whole estimate is 760 s at ss_0p665v_125c and 889 s at ss_0p665v_m40c,
well over an aim of 5 CPU-minutes a corner. Twenty kicks are the fewest that resolve the ISF, and two periods
apart the closest that the settling check allows, so a cheaper estimate would need fewer kicked
nodes or a cheaper deck.

## Running it

    PYTHONPATH=scripts:. python3 -m fundax.dconoise --corner ss_0p665v_125c --leg 3 --cap 22 --fine 26

writes `build/dconoise/CORNER/result.json` and prints the figures and the CPU time.
`phase_noise_dbc(result, offset_hz)` gives L(f) from the two coefficients.
