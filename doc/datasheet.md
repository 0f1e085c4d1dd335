# Fundax datasheet

Fundax is an integer-N all-digital PLL that makes 3.5 to 4.5 GHz in 250 MHz steps from a
250 MHz reference (N = 14 to 18). It runs from one supply of 0.7 V +-5 % on ASAP7, from
-40 to 125 C. This is a pre-layout datasheet: every figure is marked as coming from the
schematic (transistors in ngspice) or from the model, and names the run that made it.
Nothing analog is drawn on ASAP7, so no figure comes from an extracted layout, and no area
is given yet.

## Operation

The DCO is a five-stage inverter ring. Stage 1 is a NAND with `en`, so the ring stops with
its nodes parked and starts by itself when `en` rises. Every stage carries switched
three-transistor XNOR cells ("Ring VCO Design with Variable Capacitance XNOR Delay Cell",
System Description). A cell whose code bit is low loads the ring node with the full
channel of its long device, and a high bit removes most of that load, so the frequency
rises with every code. Two leg bits add tristate inverter legs to every stage for four
coarse bands, a 5-bit fin-weighted bank steps within a band, and 64 unit cells, spread over
the stages, take the loop's fine code as a thermometer.

The ring drives the output buffer and, through `divbuf`, a TSPC 2/3 prescaler and a
pulse-swallow counter (P = 7, S = N - 14). DIV starts the 16-stage TDC, whose flops are
clocked by the buffered reference REFB. The retiming flop samples REFB on the PCLK edge
away from the counter's changes and gives CKR, the datapath clock. The logic decodes the
TDC word, runs the PI filter once a reference cycle and drives every code bit through its
own `codebuf`.

From reset the logic calibrates itself once CTRL.en and CTRL.cal_start are set. It starts
the ring at mid band, counts each of the four legs for 32 reference cycles, searches the
5-bit cap code in the chosen leg on the divider's count, presets the fine code from the
count's residual, releases the divider on REFB so that the first DIV edge lands near the
TDC's mid-code (ALIGN), acquires with raised gains, trims the loop gain in closed loop and
declares lock after 64 cycles within +-1 TDC LSB. A write of NDIV while running starts a
channel change, which counts the code in use, predicts the new band from the calibration and
verifies it with a short search. While locked, the cap code steps by one when the fine code
stays near an end, so a slow drift of supply or temperature never runs the fine bank out.
Missing CKR, a band that no code reaches and a lock that times out end in CALFAIL with the
cause in STATUS, which stays readable with the ring stopped.

Preset mode skips the calibration. Preset acquire loads BAND, FINE, GAIN, SLOPE and LEGRATIO
and goes through ALIGN into the geared acquisition. Preset resume loads the same and tracks
with the loaded gain from the release on, as a warm start after a stored calibration. The
sequence, its time budget, the register map and the ports of the logic are in
`doc/logic.md`.

## Conditions

| corner | process | supply | temperature | wire load | R and C spread |
|---|---|---|---|---|---|
| tt_0p70v_25c | tt | 0.700 V | 25 C | 0.15 fF | 1.0 |
| ss_0p665v_125c | ss | 0.665 V | 125 C | 0.18 fF | 1.2 |
| ss_0p665v_m40c | ss | 0.665 V | -40 C | 0.18 fF | 1.2 |
| ff_0p735v_m40c | ff | 0.735 V | -40 C | 0.12 fF | 0.8 |
| ff_0p735v_125c | ff | 0.735 V | 125 C | 0.12 fF | 0.8 |

The reference arrives through 200 ohm and 100 fF, and the output drives 50 fF, both with
the corner's spread. Every transistor carries junction areas and perimeters from its fin count
(`analog/diffusion.sp`: a fin's diffusion is 27 nm wide and 44 nm long where contacted, and a
diffusion between two stacked gates is 27 nm long and split between them), so the kit's
BSIM-CMG cards, which have no junction section of their own, apply their default junction
capacitance.

## Performance at the typical corner

Every figure below comes from the signoff run of commit 55ba135 at tt_0p70v_25c, from
the bench and run named. The figures at every corner are in `doc/figures.md`, generated
from the same run.

| figure | value | source and run |
|---|---|---|
| lowest / highest DCO frequency, all codes | 2.962 / 5.994 GHz | schematic, blocks bench (DCO) |
| least adjacent-band overlap, nominal and seeds 1 to 10 | 32.9 % | schematic, blocks bench (DCO) |
| cap step, widest band (average / 15 to 16 carry) | 39.7 / 33.6 MHz | schematic, blocks bench (DCO) |
| fine span in average cap steps | 3.24 | schematic, blocks bench (DCO) |
| fine LSB at 4.0 / 4.5 GHz | 1.46 / 1.69 MHz | schematic, loop preset and chain bench |
| TDC LSB / offset (code 7 to 8) / range | 6.93 / 57.1 / 104 ps | schematic, blocks bench (TDC) |
| TDC worst DNL, monotonic | 0.16 LSB, yes | schematic, blocks bench (TDC) |
| TDC over seeds 1 to 10: LSB, worst DNL, monotonic | 6.84 to 7.03 ps, 0.62 LSB, yes | schematic, blocks bench (TDC threshold-offset run, 0.4 LSB steps) |
| divider, N = 14 to 18 at 1.15 times the DCO's top (6.89 GHz) | exact | schematic, blocks bench (divider) |
| DIV duty over N = 14 to 18 | 43.1 to 53.2 % | schematic, blocks bench (divider) |
| highest level of DIV between its edges | 1.5 % of the supply | schematic, blocks bench (divider) |
| DIV delay after the input edge, N = 18 at 4.5 GHz | 96.8 ps | schematic, blocks bench (divider) |
| retiming margin, cnt change to CKR edge | 131.4 ps | schematic, blocks bench (retime) |
| power of the analog chain at 4.5 GHz | 2.88 mW | schematic, blocks bench (chain) |
| lock time from reset, worst of 5 channels and 16 start phases | 2.25 us | model with the RTL, blocks bench |
| relock time, worst of 20 pairs and 4 start phases | 1.26 us | model with the RTL, blocks bench |
| bandwidth after trim, 5 start-ups and 20 changes | 7.59 to 8.69 MHz | model, z-domain at the RTL's codes and GAIN |
| peaking, as above | 1.39 dB | model, as above |

The loop at 4.0 GHz, from the loop bench of the same run at tt:

| figure | value | source and run |
|---|---|---|
| settling run from a 30 ps phase error: first TDC error, lock | +4 LSB, 69 cycles from the first comparison | settling run: behavioural DCO and dividers, transistor TDC, rtflop and refbuf |
| transistor run: preset codes (leg, cap, fine) | 1, 20, 31 | schematic, DCO bench at the loop deck's 5 ps step and trtol 7, with its loads |
| transistor run: comparisons before the step, largest error over the last 8 | 8 (the shortest hold), 0 LSB | schematic, transistor run (1,424 transistors, 5 ps maximum step, trap, xtrtol 7) |
| frequency during ALIGN's hold against the preset | 4.00038 GHz, 0.29 fine codes above the preset | schematic, transistor run |
| output frequency over the 8 locked cycles, spur at 250 MHz | 4.00017 GHz, -75.2 dBc | schematic, transistor run |
| response to a 5 LSB reference step: overshoot, peak cycle | 23.2 %, 16 cycles after the step; at -1 LSB from cycle 15 to the end of the record | schematic, transistor run |
| the same step in the model | not compared at tt, because the run's response had not come back into its band by the end of the record | model, started from the run's own DIV phase, codes and locked frequency |

The transistor run starts at rest: the step waits until 8 comparisons in a row have read
within +-1 LSB, up to 24 (`doc/failures/loop-preset-drift.md`). In the signoff run of commit
a4043a2 it stepped after 8 comparisons at every corner, with a locked error of 0 LSB (1 LSB at
ff_0p735v_125c). At ss_0p665v_125c, ss_0p665v_m40c and ff_0p735v_m40c the model's settling is
5.2, 10.9 and 4.8 % from the run's and its overshoot 127, 14.3 and 27.0 % (`doc/figures.md`).
The run at ff_0p735v_m40c goes through since the TDC flops' stack nodes carry a stated
capacitance (`doc/failures/loop-ff-m40c-step-abort.md`).

Absolute frequencies from transistor runs depend on the time step. Halving the DCO bench's
5 ps maximum step (trtol 7) near 4 GHz raised the ring by 6.3 to 8.3 fine codes over the five
corners (`dco_step_err_codes`, blocks bench of the same run), about 0.3 to 0.4 %, so absolute
frequencies on the 5 ps step read that much low; ratios between codes, and the loop's own
figures taken at the same step as its preset, are not moved by it.

The whole loop on transistors from a 30 ps phase error at tt locked 69 reference cycles
after the first comparison (`doc/results/lock_transistor.md`, an earlier run before the
junctions, at a 2 ps step, 6,558 s of CPU).

### Power at 4.5 GHz, tt

| block | power |
|---|---|
| DCO with its codebufs | 2.69 mW |
| output buffer into 50 fF | 0.142 mW |
| divbuf, prescaler and swallow counter | 0.023 mW |
| TDC, refbuf and retiming flop | 0.020 mW |
| total | 2.88 mW |

These come from the chain bench (schematic) at cap and fine codes for 4.51 GHz.

## Loop

KP 17 and KI 16 (in 1/128 and 1/4096 of the trimmed loop gain) come from the z-domain loop
with one reference cycle of latency plus the CKR delay (`doc/loop_filter.md`). They give a
14 % overshoot to a phase step, peaking about 26 cycles after it, and 8.3 MHz of bandwidth
with 1.31 dB of peaking at the nominal loop gain.

### Jitter at 4.5 GHz, estimated

Random jitter is estimated, not simulated: ngspice's devices are silent in transient. The DCO's
phase noise comes from the impulse sensitivity of each ring node (charge kicks in one
transient) and each device's noise from `.noise` at bias points through the cycle
(`doc/dco_noise.md`); the refbuf, divider and TDC thermal noise come the same way from their
own decks (`doc/edge_noise.md`). The loop model's noise transfer (`doc/model.md`, Noise) then
shapes each source, with the TDC and DCO quantisation at the LSB and fine step that the same
bench measures and the reference at -120 dBc/Hz at 1 kHz falling 10 dB a decade to a
-150 dBc/Hz floor. The figure is integrated from 10 kHz to 100 MHz and is the worst over the
locked settings (band, fine code and trimmed gain) that the model's start-ups and relocks at
N = 18 end in, 32 at each corner.

| source | ss_0p665v_125c (ps rms) | ss_0p665v_m40c (ps rms) |
|---|---|---|
| DCO quantisation | 0.935 | 0.898 |
| TDC quantisation | 0.808 | 0.683 |
| DCO thermal | 0.686 | 0.495 |
| divider thermal | 0.332 | 0.206 |
| DCO flicker | 0.139 | 0.164 |
| reference | 0.125 | 0.126 |
| refbuf thermal | 0.089 | 0.074 |
| TDC chain thermal | 0.066 | 0.053 |
| TDC sense thermal | 0.051 | 0.054 |
| total (limit 5.0, stretch 3.5) | 1.469 | 1.271 |

These are from the blocks bench in the signoff run of commit 94dc67a (model, with the DCO and
buffer terms estimated from ISF and .noise). At ss_0p665v_125c the DCO sits at leg 3, cap 21,
fine 28 (4.5153 GHz), with L(100 kHz) -68.8 dBc/Hz and L(1 MHz) -92.4 dBc/Hz on its own; at
ss_0p665v_m40c at leg 2, cap 10, fine 37 (4.5175 GHz), with -68.4 and -94.2 dBc/Hz. Both
worst settings are start-ups at N = 18. Before the junctions, with doubled wires, the blocks
bench run by hand gave 1.776 ps at ss_0p665v_125c (commit 62df72f) and 1.476 ps at
ss_0p665v_m40c (commit fc0f37a).

![Phase noise by source at ss_0p665v_125c](phase_noise_ss_0p665v_125c.png)

The plot is made by `scripts/fundax/noiseplot.py` from the bench's `jitter.json`.

## Doubled wire loads

Nothing analog is drawn on ASAP7, so every local wire's capacitance doubled (`wiremult = 2`)
stands in for layout. The table compares the blocks bench at ss_0p665v_125c on commit 4ff4e79,
before the junction areas and the re-sizing that followed them, with 1x wires (run by hand)
and with 2x wires (`make signoff-2x` on the same commit). All are
schematic figures except the last four, which are model figures.

| figure | 1x | 2x | movement |
|---|---|---|---|
| highest DCO frequency | 4.902 GHz | 4.890 GHz | -0.2 % |
| least band overlap | 29.1 % | 28.8 % | -1.0 % |
| fine span in cap steps | 3.20 | 3.66 | +14.3 % |
| DIV delay | 92.6 ps | 117 ps | +26.4 % |
| TDC LSB | 9.60 ps | 12.13 ps | +26.4 % |
| TDC worst DNL | 0.25 LSB | 0.32 LSB | +27.5 % |
| divider power | 12.9 uW | 18.4 uW | +43.4 % |
| lock time, worst start-up | 2.42 us | 3.03 us | +25.1 % |
| relock time, worst | 1.19 us | 1.17 us | -0.9 % |
| least bandwidth | 8.01 MHz | 7.52 MHz | -6.1 % |
| peaking | 1.34 dB | 1.39 dB | +3.9 % |

The ring hardly moves, because the XNOR capacitance cells dominate its load. The divider and
the TDC slow by about a quarter. That run also found three faults that the 1x runs had not
shown, and each is mended in the design described here: pulses on DIV while it is low
(`doc/failures/divider-div-runts.md`), a loop preset that could not reach 16 to 48 on the fine
code (`doc/failures/loop-preset-cap-step.md`) and a start-up gear that ended inside a saturated
pull-in (`doc/failures/logic-gear-saturated-pull-in.md`). The whole doubled-wire table, every
row at every corner on the mended design, is not made yet.

## Not yet characterised

Every row that is open, with its reason, is in `signoff/pending`. The main gaps are the
model's overshoot against the transistor run's step, the doubled-wire run, the logic's flow and
area.
