# Timing noise of the REFB, DIV and TDC edges

Each comparison in the loop sees random timing noise from three places: the REFB edge that
clocks the TDC (refbuf and the reference pin network), the DIV edge that the divider launches
from a DCO edge (divbuf, presc23, swallow), and the TDC's own decision. ngspice's devices are
silent in transient, so none of this can be simulated directly. The figures below are
estimates from `.noise` runs at the switching instants of each gate, made by
`scripts/fundax/edgenoise.py` (`estimate(design, workdir)`). They are not measured jitter.

## How the estimate is made

A short transient of each path with its real loads gives the waveform of every node
(`benches/edgenoise_tran.sp`). The reference path is the loop deck's pin network (30 ps
source edge through `ref_rs` into `ref_cp`), refbuf, the whole TDC, rtflop and a 1 fF logic
input on every q. The divider path is driven as the div bench drives it (15 ps edges through
200 ohm into divbuf, 4.0 GHz, N = 16), with rtflop on PCLK, the whole TDC on DIV (REFB held
low) and an inverter on every count bit. The DIV edge is the first after the sync release,
and each gate's edge is found by walking back from it, so every stage belongs to the DCO
edge that launched DIV.

For every gate on the path we take the instant its output crosses vdd/2 and read every node
voltage there. The module flattens the same netlist and writes a snapshot deck
(`benches/edgenoise_noise.sp`) in which the gate's input is held by an ideal source and every
other node is held at its voltage through a 1 GH inductor. The operating point is then the
switching instant itself (the inductors carry the nodes' capacitive currents), while across
the noise band every node is free. This works for the dynamic TSPC nodes as well, which have
no DC path of their own. We run `.noise` from 10 kHz to 100 THz at 10 points a decade, take
the output spectrum of the gate's own devices from ngspice's per-device spectra, integrate it
until it has fallen 60 dB below its peak, and divide by the slew at the crossing:
sigma_t = sigma_v / slew. Stages are summed in power.

The thermal part is each device's channel noise (`id`, `corl`) and its series resistances.
Flicker noise is reported separately, integrated from 10 kHz. The BSIM-CMG gate-tunnelling
shot noise is left out. On a dynamic node that only its hold inductor keeps in place it piles
up below 1 MHz and at first made presc23 y1 and swallow divb look noisy at
ss_0p665v_m40c, while over a 10 ps edge its nA contribute nothing measurable.

A first check in a one-inverter deck showed that ngspice's `.noise` gives nonzero spectra for
the OSDI BSIM-CMG devices, with per-device and per-source vectors, and that ngspice's own
total for a 1 kohm, 1 fF node is kT/C within 0.2 %. No run uses KLU.

### The TDC decision

The loop locks on the code 7/8 boundary, which flop 7 sets by comparing tap pair 7 (c7 on its
positive input, t7 on its negative). The decision noise has two parts.

- The stage in front of tap 7 in each chain. The flop decides on the sign of c7 - t7, so the
  two stages' noise voltages add on that difference and are divided by its slew.
- The sense core itself. We first referred it to its input through its small-signal gain at
  mid-integration. At ss_0p665v_m40c the taps cross at 0.21 V, where that gain is 0.03, and
  the result (770 fs) described the linearisation more than the comparator. So the module now
  searches the DIV timing (secant, at most 10 transients) until the core's drains are
  balanced at mid-integration (left - right within 2 % of vdd/2 at the instant their common
  mode falls through vdd/2). The noise of the core's own devices on left - right at that
  instant, divided by the sensitivity of left - right to the DIV timing (from one more run
  0.5 ps later), is its timing noise.

The splitter and chain stages 0 to 6 also delay the taps, and each moves the pair's crossing
by the pair's weight for its chain (about one half). They are given separately as
`tdc_chain` and are not part of `tdc`.

## Results

Commit ac76dc6, nominal devices, 1x wires, one run per corner
(`python3 -m fundax.edgenoise --corner ss_0p665v_125c` from `scripts/`, which writes to
`build/edgenoise/`). Figures are rms thermal timing noise of one edge, in fs. The CPU time is that of
the whole estimate, with two single-threaded ngspice runs at a time.

| figure | ss_0p665v_125c | ss_0p665v_m40c | tt_0p70v_25c |
|---|---|---|---|
| refbuf (REFB edge) | 301 | 241 | 179 |
| divider (DIV edge from its DCO edge) | 392 | 266 | 233 |
| tdc (decision) | 148 | 94 | 88 |
| tdc_chain (splitter and stages 0 to 6) | 257 | 197 | 162 |
| flicker, refbuf / divider / tdc | 18 / 23 / 11 | 22 / 23 / 11 | 12 / 16 / 8 |
| CPU (s) | 72 | 67 | 66 |

By stage, with the -3 dB point of each stage's thermal spectrum at ss_0p665v_125c:

| stage | ss_0p665v_125c | ss_0p665v_m40c | tt_0p70v_25c | pole at ss_0p665v_125c (GHz) |
|---|---|---|---|---|
| ref_rs (pin network) | 18 | 14 | 12 | 5.5 |
| refbuf n1 | 286 | 232 | 170 | 2.7 |
| refbuf n2 | 69 | 45 | 42 | 7.1 |
| refbuf n3 | 56 | 39 | 33 | 6.7 |
| refbuf out (REFB) | 25 | 16 | 15 | 9.4 |
| divbuf a | 76 | 63 | 61 | 10.4 |
| divbuf out | 43 | 34 | 28 | 15.7 |
| presc23 y1 | 119 | 85 | 70 | 7.0 |
| presc23 a | 190 | 123 | 109 | 3.8 |
| presc23 ab | 164 | 115 | 98 | 3.6 |
| presc23 out (PCLK) | 98 | 66 | 58 | 3.9 |
| swallow divb | 202 | 136 | 116 | 3.3 |
| swallow div (DIV) | 133 | 85 | 82 | 8.3 |
| TDC stages in front of tap 7, as a pair | 89 | 59 | 52 | 5.9 and 6.7 |
| TDC sense core 7 | 119 | 73 | 71 | 12.0 |

The sense core's figure corresponds to 9 to 11 mV rms at its input for the taps' slew of
90 to 140 V/ns. The search balanced it within 3 mV in 4 or 5 transients at every corner.

## Limits of the estimate

The snapshot treats the switching instant as a steady bias, so a stage's noise integrates
over its own output time constant rather than over its edge. Where that time constant is the
longer of the two, the figure is high. refbuf n1 is the clearest case. Its pole at 2.7 GHz
means 59 ps at ss_0p665v_125c against a 15 ps edge, because its input is the slow pin edge
and it sits near its high-gain trip point. It carries most of the refbuf figure, so that
figure is an upper estimate. Chain stage 0, driven by the splitter's pass gate, is a similar
case inside `tdc_chain`.

The estimate is for the nominal netlist (no threshold mismatch) with 1x wire loads. The DCO
edge is the div bench's stand-in source, not the ring. The slews come from a 1 ps step. In a
development run at tt, a 0.25 ps step moved the refbuf and divider totals by under 1 %. The
ff corners and doubled wires were not run.

The tests in `tests/test_edgenoise.py` cover the spectrum reading, integration, slew and
snapshot arithmetic on the cases in `tests/cases/edgenoise/` and need no ngspice.
