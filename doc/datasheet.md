# Fundax datasheet

Fundax is an integer-N all-digital PLL for the core and interface clocks of a mobile
application processor. It makes 3.5, 3.75, 4.0, 4.25 and 4.5 GHz from a 250 MHz reference
(N = 14 to 18) on ASAP7, from one 0.7 V supply (+-5 %) over -40 to 125 C. The IP comes in two
parts: an analog macro of hand-written SPICE subcircuits on transistors, and the control logic
`pll_ctrl` in synthesisable SystemVerilog. This is a pre-layout datasheet. Nothing analog is
drawn on ASAP7, so every analog figure comes from the schematic, the model or an estimate, and
only the logic has a routed layout.

## Features

- A five-stage inverter-ring DCO tuned by switched three-transistor XNOR capacitance cells
  ("Ring VCO Design with Variable Capacitance XNOR Delay Cell", System Description), with four
  leg bands, a 5-bit binary cap bank and a 64-cell fine bank.
- A 16-stage flash TDC with saturating ends, and a TSPC 2/3 prescaler with a pulse-swallow
  counter for N = 14 to 18.
- A PI loop filter at the reference rate designed for an 8 MHz bandwidth, with a closed-loop
  gain trim that normalises the DCO gain against the TDC step.
- Self-calibration from reset: leg selection, a binary band search by counting, a fine preset,
  divider alignment and lock detection.
- A channel change by one register write, predicted from the calibration and verified by a
  short search.
- Tracking of supply and temperature drift while locked, by cap steps that keep the fine code
  away from its ends.
- Two preset entries that skip the calibration, for a warm start from stored codes.
- Lock, loss-of-lock, refused-N and calibration-failure flags with the cause, all readable with
  the ring stopped.

## Block diagram

```
 ref --ref_rs--+-- refbuf -- REFB --------+----------------------+--------------------+
       ref_cp                             | clk                  | d                  |
                                          v                      v                    v
            DIV ----------------------> tdc (16 stages)       rtflop (ck = PCLK)   sequencer
             ^                              | q[15:0]             | CKR            (on REFB)
             |                              v                     v                    |
          swallow --cnt[4:0]--------> datapath on CKR: decode, PI filter, lock detect, <--+
          (P = 7, S = N - 14)          code register
             ^    ^ sync                    |
          PCLK    |                   codebuf (one per code bit)
             |    |                         |
          presc23 <-- divbuf <-- dco <---- en, leg[1:0], cap[4:0], fine[63:0]
                                  |
                                  +--> outbuf --> CLKOUT (cload)
```

The DCO is a five-stage inverter ring. Stage 1 is a NAND with `en`, so the ring stops with
its nodes parked and starts by itself when `en` rises. Every stage carries switched XNOR
cells. A cell whose code bit is low loads the ring node with the full channel of its long
device, and a high bit removes most of that load, so the frequency rises with every code. The
two leg bits add tristate inverter legs to every stage for four coarse bands, the 5-bit bank
steps within a band, and the 64 unit cells, spread over the stages, take the loop's fine code
as a thermometer.

The ring drives the output buffer and, through `divbuf`, the prescaler and the swallow counter
(P = 7, S = N - 14). DIV starts the TDC, whose flops are clocked by the buffered reference
REFB. The retiming flop samples REFB on the PCLK edge away from the counter's changes and
gives CKR, the datapath clock. The logic decodes the TDC word, runs the PI filter once a
reference cycle and drives every code bit through its own `codebuf`. The design of the logic
is described in [Logic](logic.md), and that of the filter in [Loop filter](loop_filter.md).

## Pins

### Analog macro

The macro is the analog blocks wired as in the block diagram. Its pins are the reference, the
output, the supply and the interface to the logic. Directions are seen from the macro.

| pin | direction | width | function |
|---|---|---|---|
| ref | in | 1 | 250 MHz reference, through the source's resistance (ref_rs) onto the pin's capacitance (ref_cp) |
| clkout | out | 1 | output clock from `outbuf`, 3.5 to 4.5 GHz into cload |
| vdd | supply | 1 | 0.7 V +-5 % |
| vss | ground | 1 | |
| en | in | 1 | ring enable, from the logic through a `codebuf` |
| leg | in | 2 | leg code, as en |
| cap | in | 5 | binary cap code, as en |
| fine | in | 64 | fine thermometer, as en |
| sync | in | 1 | holds presc23 and swallow while high |
| s | in | 3 | swallow count, N - 14 |
| refb | out | 1 | buffered reference, the logic's REFB clock |
| ckr | out | 1 | REFB retimed on a PCLK edge by `rtflop`, the datapath clock |
| cnt | out | 5 | swallow's count state, stable when CKR samples it |
| q | out | 16 | TDC word, alternating polarity |

Each block is one subcircuit under `analog/`.

| block | ports | function |
|---|---|---|
| dco | vdd vss en leg[1:0] cap[4:0] fine[63:0] ring | five-stage ring with its leg, cap and fine banks |
| xnorcap | a b vdd vss | switched XNOR load, a on the ring node and b on the code bit |
| codebuf | vdd vss in out | inverter pair driving one code bit from the logic |
| outbuf | vdd vss in out | tapered inverter chain into cload |
| divbuf | vdd vss in out | keeps the prescaler's changing load off the ring |
| presc23 | vdd vss clk mc sync out | TSPC divide-by-2/3, held by sync |
| swallow | vdd vss pclk s[2:0] sync mc div cnt[4:0] | pulse-swallow counter, P = 7, giving DIV and cnt |
| refbuf | vdd vss in out | squares the reference |
| tdc | vdd vss start clk q[15:0] | DIV runs down 16 inverters and REFB samples every tap |
| rtflop | vdd vss d ck q | retiming flop that gives CKR |

### Logic

| port | direction | width | function |
|---|---|---|---|
| refb | in | 1 | buffered reference |
| ckr | in | 1 | REFB retimed by rtflop |
| rst_n | in | 1 | asynchronous reset, active low |
| pclk | in | 1 | register bus clock |
| address | in | 4 | register address |
| write | in | 1 | write strobe |
| write_data | in | 8 | write data |
| read_data | out | 8 | read data |
| cnt | in | 5 | swallow's count, sampled on CKR |
| q | in | 16 | TDC word |
| en | out | 1 | ring enable |
| sync | out | 1 | divider hold |
| s | out | 3 | swallow count, N - 14 |
| leg | out | 2 | leg code |
| cap | out | 5 | binary cap code |
| fine | out | 64 | fine thermometer |
| fine_code | out | 7 | fine code as a number, for observation |
| error | out | 5 | TDC error in LSB, signed, for observation |
| locked | out | 1 | lock_detect's flag on CKR, for observation |
| geared | out | 1 | the filter's gear is on, for observation |
| state | out | 4 | sequencer state, for observation |

## Register map

The bus is a plain synchronous port on `pclk`. A write takes `address` and `write_data` on a
rising edge of `pclk` with `write` high. `read_data` follows `address` combinationally and
needs no strobe, and a read has no side effect. Fields not listed read as 0.

| address | name | bits | reset | access |
|---|---|---|---|---|
| 0x0 | CTRL | 0 en, 1 cal_start, 2 preset, 3 resume, 4 auto_relock | 0 | read, write |
| 0x1 | NDIV | 4:0 N | 16 | read, write 14 to 18 |
| 0x2 | BAND | 6:5 leg, 4:0 cap | 48 | read the code in use, write the preset |
| 0x3 | FINE | 6:0 fine code, 0 to 64 | 32 | read the code in use, write the preset |
| 0x4 | GAIN | 7:0 1/g in 1/16 | 64 | read the gain in use, write the preset |
| 0x5 | SLOPE | 7:0 cap codes a count, in 1/128 | 60 | read the calibration, write the preset |
| 0x6 | LEGRATIO0 | 7:0 leg 1 over leg 0, less 1, in 1/256 | 48 | as SLOPE |
| 0x7 | LEGRATIO1 | 7:0 leg 2 over leg 1, as above | 48 | as SLOPE |
| 0x8 | LEGRATIO2 | 7:0 leg 3 over leg 2, as above | 48 | as SLOPE |
| 0x9 | KP | 6:0 in 1/128 | 17 | read, write |
| 0xA | KI | 5:0 in 1/4096 | 16 | read, write |
| 0xB | STATUS | 0 locked, 1 lol, 2 cal_fail, 4:3 cause, 5 bad_n | 0 | read, and a write clears lol and bad_n |
| 0xC | STATE | 3:0 sequencer state, as in `pll_pkg` | 0 | read |

A write of NDIV outside 14 to 18, or with bits 7:5 set, sets STATUS.bad_n and changes nothing.
An accepted one clears bad_n. Accepted writes that reach REFB in one word, as writes a few pclk
cycles apart can, count as one write of the last value. STATUS.locked reads 1 only in LOCKED,
because lock_detect runs on CKR and keeps its flag once en has stopped the ring. FINE above 64
is held at 64. The sequencer reads cal_start, preset and resume only in OFF and auto_relock when
lock is lost, and clearing en stops everything at once. KP and KI reach the datapath with the
next state change, and their reset values are the filter's design values. The values read back
through BAND, FINE, GAIN, SLOPE, LEGRATIO, STATUS and STATE reach the bus a few cycles of both
clocks late, because they cross twice.

| STATE | name | STATE | name |
|---|---|---|---|
| 0 | OFF | 5 | ACQUIRE |
| 1 | START | 6 | TRIM |
| 2 | LEGSEL | 7 | LOCKED |
| 3 | SEARCH | 8 | RELOCK |
| 4 | ALIGN | 9 | CALFAIL |

## Operating conditions

| corner | process | supply | temperature | wire load | R and C spread |
|---|---|---|---|---|---|
| tt_0p70v_25c | tt | 0.700 V | 25 C | 0.15 fF | 1.0 |
| ss_0p665v_125c | ss | 0.665 V | 125 C | 0.18 fF | 1.2 |
| ss_0p665v_m40c | ss | 0.665 V | -40 C | 0.18 fF | 1.2 |
| ff_0p735v_m40c | ff | 0.735 V | -40 C | 0.12 fF | 0.8 |
| ff_0p735v_125c | ff | 0.735 V | 125 C | 0.12 fF | 0.8 |

The reference arrives through 200 ohm onto 100 fF, and the output drives 50 fF, both scaled by
the corner's spread. Every local net carries the wire load in the table. Every transistor
carries junction areas and perimeters from its fin count (`analog/diffusion.sp`), so the kit's
BSIM-CMG cards, which have no junction section of their own, apply their default junction
capacitance. Mismatch is a threshold offset with a sigma of 25 mV over the square root of the
fin count, drawn from fixed seeds 1 to 10 in the DCO and TDC benches.

## Specification at every corner

The table holds every row of the specification, and the project's own rows, at each corner
where the row is held. The margin is the figure minus the minimum, or the maximum minus the
figure, so a negative margin is a miss. A corner without a figure counts as not met. Stretch
rows are shown but gate nothing. The source column says which run made the figure:

- "Schematic" is transistors in ngspice on the ASAP7 BSIM-CMG models, in the block benches or
  in the transistor run of the whole loop at 4.0 GHz.
- The settling run is the same loop with a behavioural DCO and dividers fitted to the corner's
  benches, and the TDC, rtflop, refbuf and logic as in the product.
- "Model" is the edge-by-edge loop model in `model/` around the RTL, fitted to the block benches
  of the same run ([Loop model](model.md)).
- "Model against the transistor run" is the model repeating the transistor run's positive
  reference phase step of 20 TDC LSB from the run's own start, with the difference in
  overshoot and settling as a share of the run's figure ([Loop model](model.md), section
  Against the transistor run).
- "Estimated from ISF and .noise" marks random jitter, because ngspice's devices are silent in
  transient ([DCO phase noise](dco_noise.md), [Timing noise of the REFB, DIV and TDC
  edges](edge_noise.md)).
- "RTL bench" is the cocotb bench of the logic around the model, with the Icarus reset test.
- "Routed layout" is the logic after the kit's stock OpenROAD flow.

The 2x column repeats the row with every local wire's capacitance doubled (`make signoff-2x`),
which stands in for layout, and gives the movement from 1x to 2x in percent of the 1x figure.
It is empty in this edition: the doubled-wire run of commit 7658db8 compared the model on the
earlier 5 LSB phase step, its folder is not kept on this machine, and `make signoff-2x` has not
been run on commit 4284432. Its figures stay in the doubled-wire table
(`doc/results/wires_2x.md`) and in Doubled wire loads below.
Every figure of every bench, beyond the rows, is in the figures table (`doc/figures.md`).

<!-- generated: rows begin (scripts/fundax/datasheet.py from the signoff run of commit 4284432) -->
Figures are from the signoff run of commit 4284432.
The 2x run is not given, so no figure with doubled wire loads is shown.

| row | corner | limit | figure | margin (% of the limit) | met | source | 2x | movement (%) |
|---|---|---|---|---|---|---|---|---|
| range_low | tt_0p70v_25c | at most 3.5 GHz | 2.962 GHz | +0.5383 GHz (+15.4 %) | met | schematic, DCO bench | 2x run not given |  |
| range_low | ss_0p665v_125c | at most 3.5 GHz | 2.489 GHz | +1.011 GHz (+28.9 %) | met | schematic, DCO bench | 2x run not given |  |
| range_low | ss_0p665v_m40c | at most 3.5 GHz | 3.123 GHz | +0.3771 GHz (+10.8 %) | met | schematic, DCO bench | 2x run not given |  |
| range_low | ff_0p735v_m40c | at most 3.5 GHz | 3.217 GHz | +0.2831 GHz (+8.1 %) | met | schematic, DCO bench | 2x run not given |  |
| range_low | ff_0p735v_125c | at most 3.5 GHz | 2.634 GHz | +0.8658 GHz (+24.7 %) | met | schematic, DCO bench | 2x run not given |  |
| range_high | tt_0p70v_25c | at least 4.5 GHz | 5.994 GHz | +1.494 GHz (+33.2 %) | met | schematic, DCO bench | 2x run not given |  |
| range_high | ss_0p665v_125c | at least 4.5 GHz | 4.919 GHz | +0.4186 GHz (+9.3 %) | met | schematic, DCO bench | 2x run not given |  |
| range_high | ss_0p665v_m40c | at least 4.5 GHz | 6.12 GHz | +1.62 GHz (+36.0 %) | met | schematic, DCO bench | 2x run not given |  |
| range_high | ff_0p735v_m40c | at least 4.5 GHz | 6.679 GHz | +2.179 GHz (+48.4 %) | met | schematic, DCO bench | 2x run not given |  |
| range_high | ff_0p735v_125c | at least 4.5 GHz | 5.483 GHz | +0.9827 GHz (+21.8 %) | met | schematic, DCO bench | 2x run not given |  |
| band_overlap | tt_0p70v_25c | at least 20 % | 32.89 % | +12.89 % (+64.5 %) | met | schematic, DCO bench | 2x run not given |  |
| band_overlap | ss_0p665v_125c | at least 20 % | 26.63 % | +6.633 % (+33.2 %) | met | schematic, DCO bench | 2x run not given |  |
| band_overlap | ss_0p665v_m40c | at least 20 % | 29.34 % | +9.344 % (+46.7 %) | met | schematic, DCO bench | 2x run not given |  |
| band_overlap | ff_0p735v_m40c | at least 20 % | 37.34 % | +17.34 % (+86.7 %) | met | schematic, DCO bench | 2x run not given |  |
| band_overlap | ff_0p735v_125c | at least 20 % | 35.96 % | +15.96 % (+79.8 %) | met | schematic, DCO bench | 2x run not given |  |
| power | tt_0p70v_25c | at most 30 mW | 2.878 mW | +27.12 mW (+90.4 %) | met | schematic, chain bench | 2x run not given |  |
| bandwidth_low | tt_0p70v_25c | at least 6 MHz | 7.835 MHz | +1.835 MHz (+30.6 %) | met | model | 2x run not given |  |
| bandwidth_low | ss_0p665v_125c | at least 6 MHz | 7.896 MHz | +1.896 MHz (+31.6 %) | met | model | 2x run not given |  |
| bandwidth_low | ss_0p665v_m40c | at least 6 MHz | 8.068 MHz | +2.068 MHz (+34.5 %) | met | model | 2x run not given |  |
| bandwidth_low | ff_0p735v_m40c | at least 6 MHz | 7.943 MHz | +1.943 MHz (+32.4 %) | met | model | 2x run not given |  |
| bandwidth_low | ff_0p735v_125c | at least 6 MHz | 7.789 MHz | +1.789 MHz (+29.8 %) | met | model | 2x run not given |  |
| bandwidth_high | tt_0p70v_25c | at most 10 MHz | 8.456 MHz | +1.544 MHz (+15.4 %) | met | model | 2x run not given |  |
| bandwidth_high | ss_0p665v_125c | at most 10 MHz | 8.522 MHz | +1.478 MHz (+14.8 %) | met | model | 2x run not given |  |
| bandwidth_high | ss_0p665v_m40c | at most 10 MHz | 9.18 MHz | +0.8202 MHz (+8.2 %) | met | model | 2x run not given |  |
| bandwidth_high | ff_0p735v_m40c | at most 10 MHz | 8.606 MHz | +1.394 MHz (+13.9 %) | met | model | 2x run not given |  |
| bandwidth_high | ff_0p735v_125c | at most 10 MHz | 8.828 MHz | +1.172 MHz (+11.7 %) | met | model | 2x run not given |  |
| peaking | tt_0p70v_25c | at most 1.5 dB | 1.36 dB | +0.1398 dB (+9.3 %) | met | model | 2x run not given |  |
| peaking | ss_0p665v_125c | at most 1.5 dB | 1.353 dB | +0.1473 dB (+9.8 %) | met | model | 2x run not given |  |
| peaking | ss_0p665v_m40c | at most 1.5 dB | 1.333 dB | +0.167 dB (+11.1 %) | met | model | 2x run not given |  |
| peaking | ff_0p735v_m40c | at most 1.5 dB | 1.347 dB | +0.1525 dB (+10.2 %) | met | model | 2x run not given |  |
| peaking | ff_0p735v_125c | at most 1.5 dB | 1.367 dB | +0.1329 dB (+8.9 %) | met | model | 2x run not given |  |
| lock_time | tt_0p70v_25c | at most 3 us | 2.59 us | +0.4099 us (+13.7 %) | met | model | 2x run not given |  |
| lock_time | ss_0p665v_125c | at most 3 us | 2.818 us | +0.1819 us (+6.1 %) | met | model | 2x run not given |  |
| lock_time | ss_0p665v_m40c | at most 3 us | 2.594 us | +0.4059 us (+13.5 %) | met | model | 2x run not given |  |
| lock_time | ff_0p735v_m40c | at most 3 us | 2.63 us | +0.3698 us (+12.3 %) | met | model | 2x run not given |  |
| lock_time | ff_0p735v_125c | at most 3 us | 2.602 us | +0.3978 us (+13.3 %) | met | model | 2x run not given |  |
| relock_time | tt_0p70v_25c | at most 1.5 us | 1.313 us | +0.1869 us (+12.5 %) | met | model | 2x run not given |  |
| relock_time | ss_0p665v_125c | at most 1.5 us | 1.228 us | +0.272 us (+18.1 %) | met | model | 2x run not given |  |
| relock_time | ss_0p665v_m40c | at most 1.5 us | 1.253 us | +0.2473 us (+16.5 %) | met | model | 2x run not given |  |
| relock_time | ff_0p735v_m40c | at most 1.5 us | 1.329 us | +0.1713 us (+11.4 %) | met | model | 2x run not given |  |
| relock_time | ff_0p735v_125c | at most 1.5 us | 1.217 us | +0.2829 us (+18.9 %) | met | model | 2x run not given |  |
| jitter | ss_0p665v_125c | at most 5 ps rms | 1.467 ps rms | +3.533 ps rms (+70.7 %) | met | estimated from ISF and .noise (model) | 2x run not given |  |
| jitter | ss_0p665v_m40c | at most 5 ps rms | 1.269 ps rms | +3.731 ps rms (+74.6 %) | met | estimated from ISF and .noise (model) | 2x run not given |  |
| jitter_stretch | ss_0p665v_125c | at most 3.5 ps rms (stretch) | 1.467 ps rms | +2.033 ps rms (+58.1 %) | met | estimated from ISF and .noise (model) | 2x run not given |  |
| jitter_stretch | ss_0p665v_m40c | at most 3.5 ps rms (stretch) | 1.269 ps rms | +2.231 ps rms (+63.7 %) | met | estimated from ISF and .noise (model) | 2x run not given |  |
| lock_typical | tt_0p70v_25c | at least 1 | 1 | +0 (+0.0 %) | met | schematic, settling run (behavioural DCO and dividers) | 2x run not given |  |
| lock | tt_0p70v_25c | at least 1 | 1 | +0 (+0.0 %) | met | schematic, settling run (behavioural DCO and dividers) | 2x run not given |  |
| lock | ss_0p665v_125c | at least 1 | 1 | +0 (+0.0 %) | met | schematic, settling run (behavioural DCO and dividers) | 2x run not given |  |
| lock | ss_0p665v_m40c | at least 1 | 1 | +0 (+0.0 %) | met | schematic, settling run (behavioural DCO and dividers) | 2x run not given |  |
| lock | ff_0p735v_m40c | at least 1 | 1 | +0 (+0.0 %) | met | schematic, settling run (behavioural DCO and dividers) | 2x run not given |  |
| lock | ff_0p735v_125c | at least 1 | 1 | +0 (+0.0 %) | met | schematic, settling run (behavioural DCO and dividers) | 2x run not given |  |
| transistor_count | tt_0p70v_25c | at least 1 | 1 | +0 (+0.0 %) | met | schematic, transistor run | 2x run not given |  |
| transistor_count | ss_0p665v_125c | at least 1 | 1 | +0 (+0.0 %) | met | schematic, transistor run | 2x run not given |  |
| transistor_count | ss_0p665v_m40c | at least 1 | 1 | +0 (+0.0 %) | met | schematic, transistor run | 2x run not given |  |
| transistor_count | ff_0p735v_m40c | at least 1 | 1 | +0 (+0.0 %) | met | schematic, transistor run | 2x run not given |  |
| transistor_count | ff_0p735v_125c | at least 1 | 1 | +0 (+0.0 %) | met | schematic, transistor run | 2x run not given |  |
| transistor_correction | tt_0p70v_25c | at least 1 | 1 | +0 (+0.0 %) | met | schematic, transistor run | 2x run not given |  |
| transistor_correction | ss_0p665v_125c | at least 1 | 1 | +0 (+0.0 %) | met | schematic, transistor run | 2x run not given |  |
| transistor_correction | ss_0p665v_m40c | at least 1 | 1 | +0 (+0.0 %) | met | schematic, transistor run | 2x run not given |  |
| transistor_correction | ff_0p735v_m40c | at least 1 | 1 | +0 (+0.0 %) | met | schematic, transistor run | 2x run not given |  |
| transistor_correction | ff_0p735v_125c | at least 1 | 1 | +0 (+0.0 %) | met | schematic, transistor run | 2x run not given |  |
| lock_frequency | tt_0p70v_25c | 3.996 to 4.004 GHz | 4 GHz | +0.00383 GHz (+0.1 %) | met | schematic, transistor run | 2x run not given |  |
| lock_frequency | ss_0p665v_125c | 3.996 to 4.004 GHz | 4 GHz | +0.00384 GHz (+0.1 %) | met | schematic, transistor run | 2x run not given |  |
| lock_frequency | ss_0p665v_m40c | 3.996 to 4.004 GHz | 4 GHz | +0.00354 GHz (+0.1 %) | met | schematic, transistor run | 2x run not given |  |
| lock_frequency | ff_0p735v_m40c | 3.996 to 4.004 GHz | 4 GHz | +0.00371 GHz (+0.1 %) | met | schematic, transistor run | 2x run not given |  |
| lock_frequency | ff_0p735v_125c | 3.996 to 4.004 GHz | 4 GHz | +0.00355 GHz (+0.1 %) | met | schematic, transistor run | 2x run not given |  |
| ref_spur | tt_0p70v_25c | at most -33 dBc | -75.98 dBc | +42.98 dBc (+130.2 %) | met | schematic, transistor run | 2x run not given |  |
| ref_spur | ss_0p665v_125c | at most -33 dBc | -68.98 dBc | +35.98 dBc (+109.0 %) | met | schematic, transistor run | 2x run not given |  |
| ref_spur | ss_0p665v_m40c | at most -33 dBc | -66.26 dBc | +33.26 dBc (+100.8 %) | met | schematic, transistor run | 2x run not given |  |
| ref_spur | ff_0p735v_m40c | at most -33 dBc | -50.83 dBc | +17.83 dBc (+54.0 %) | met | schematic, transistor run | 2x run not given |  |
| ref_spur | ff_0p735v_125c | at most -33 dBc | -71.04 dBc | +38.04 dBc (+115.3 %) | met | schematic, transistor run | 2x run not given |  |
| ref_spur_stretch | tt_0p70v_25c | at most -35 dBc (stretch) | -75.98 dBc | +40.98 dBc (+117.1 %) | met | schematic, transistor run | 2x run not given |  |
| ref_spur_stretch | ss_0p665v_125c | at most -35 dBc (stretch) | -68.98 dBc | +33.98 dBc (+97.1 %) | met | schematic, transistor run | 2x run not given |  |
| ref_spur_stretch | ss_0p665v_m40c | at most -35 dBc (stretch) | -66.26 dBc | +31.26 dBc (+89.3 %) | met | schematic, transistor run | 2x run not given |  |
| ref_spur_stretch | ff_0p735v_m40c | at most -35 dBc (stretch) | -50.83 dBc | +15.83 dBc (+45.2 %) | met | schematic, transistor run | 2x run not given |  |
| ref_spur_stretch | ff_0p735v_125c | at most -35 dBc (stretch) | -71.04 dBc | +36.04 dBc (+103.0 %) | met | schematic, transistor run | 2x run not given |  |
| model_settling | tt_0p70v_25c | at most 20 % | 2.849 % | +17.15 % (+85.8 %) | met | model against the transistor run | 2x run not given |  |
| model_settling | ss_0p665v_125c | at most 20 % | 2.243 % | +17.76 % (+88.8 %) | met | model against the transistor run | 2x run not given |  |
| model_settling | ss_0p665v_m40c | at most 20 % | 1.941 % | +18.06 % (+90.3 %) | met | model against the transistor run | 2x run not given |  |
| model_settling | ff_0p735v_m40c | at most 20 % | 4.151 % | +15.85 % (+79.2 %) | met | model against the transistor run | 2x run not given |  |
| model_settling | ff_0p735v_125c | at most 20 % | 1.693 % | +18.31 % (+91.5 %) | met | model against the transistor run | 2x run not given |  |
| model_overshoot | tt_0p70v_25c | at most 20 % | 0.5141 % | +19.49 % (+97.4 %) | met | model against the transistor run | 2x run not given |  |
| model_overshoot | ss_0p665v_125c | at most 20 % | 14.63 % | +5.368 % (+26.8 %) | met | model against the transistor run | 2x run not given |  |
| model_overshoot | ss_0p665v_m40c | at most 20 % | 13.65 % | +6.345 % (+31.7 %) | met | model against the transistor run | 2x run not given |  |
| model_overshoot | ff_0p735v_m40c | at most 20 % | 4.686 % | +15.31 % (+76.6 %) | met | model against the transistor run | 2x run not given |  |
| model_overshoot | ff_0p735v_125c | at most 20 % | 4.212 % | +15.79 % (+78.9 %) | met | model against the transistor run | 2x run not given |  |
| logic_bench | tt_0p70v_25c | at most 0 | 0 | +0 | met | RTL bench | 2x run not given |  |
| logic_out_of_band | tt_0p70v_25c | at least 1 | 1 | +0 (+0.0 %) | met | RTL bench | 2x run not given |  |
| logic_reset | tt_0p70v_25c | at most 0 | 0 | +0 | met | RTL bench | 2x run not given |  |
| flow_setup_slow | tt_0p70v_25c | at least 0 ns | 0.2477 ns | +0.2477 ns | met | routed layout | 2x run not given |  |
| flow_hold_slow | tt_0p70v_25c | at least 0 ns | 0.03522 ns | +0.03522 ns | met | routed layout | 2x run not given |  |
| flow_setup_fast | tt_0p70v_25c | at least 0 ns | 1.804 ns | +1.804 ns | met | routed layout | 2x run not given |  |
| flow_hold_fast | tt_0p70v_25c | at least 0 ns | 0.02015 ns | +0.02015 ns | met | routed layout | 2x run not given |  |
| flow_derate | tt_0p70v_25c | at least 5 % | 5 % | +0 % (+0.0 %) | met | routed layout | 2x run not given |  |
| flow_route | tt_0p70v_25c | at most 0 | 0 | +0 | met | routed layout | 2x run not given |  |
| transistor_at_rest | tt_0p70v_25c | at most 1 LSB | 0 LSB | +1 LSB (+100.0 %) | met | schematic, transistor run | 2x run not given |  |
| transistor_at_rest | ss_0p665v_125c | at most 1 LSB | 0 LSB | +1 LSB (+100.0 %) | met | schematic, transistor run | 2x run not given |  |
| transistor_at_rest | ss_0p665v_m40c | at most 1 LSB | 0 LSB | +1 LSB (+100.0 %) | met | schematic, transistor run | 2x run not given |  |
| transistor_at_rest | ff_0p735v_m40c | at most 1 LSB | 0 LSB | +1 LSB (+100.0 %) | met | schematic, transistor run | 2x run not given |  |
| transistor_at_rest | ff_0p735v_125c | at most 1 LSB | 1 LSB | +0 LSB (+0.0 %) | met | schematic, transistor run | 2x run not given |  |

93 of the 93 binding row and corner pairs are met in this run. Stretch rows are shown but gate nothing.
<!-- generated: rows end -->

Absolute frequencies from transistor runs depend on the time step. Halving the DCO bench's
5 ps maximum step near 4 GHz raised the ring by 6.3 to 8.3 fine codes over the five corners
(about 0.3 to 0.4 %) in the blocks bench of the signoff run of commit 55ba135, so absolute
frequencies on the 5 ps step read that much low. Ratios between codes, and the loop's own
figures taken at the same step as its preset, are not moved by it.

### Doubled wire loads

Nothing analog is drawn, so every row was run again with every wire load doubled
(`wiremult = 2`). The doubled-wire table `doc/results/wires_2x.md` (generated by
`scripts/fundax/wires.py`) comes from `make signoff-2x` on commit 7658db8 (88 minutes on 8
cores), with three blocks-bench runs made again by hand: tt on the same commit, because the
signoff run's blocks bench hit its 70-minute time-out on a machine shared with other runs, and
both slow corners on commit 04966d2. The benches that finished took 487 CPU-minutes: the five
loop benches 288, the blocks bench 25 and 25 at the fast corners, 45 at tt and 38 and 40 at the
slow corners, and the logic bench 25. The 1x figures are from the signoff run of commit
2c506ac. Between 7658db8 and 2c506ac only the divider's mc gate changed in the analog netlists.

The ring hardly moves (range ends by 0.2 % at most), because the XNOR cells dominate its load.
The divider and the TDC slow, and their power rises by 18 to 20 %, which moves the chain's
total by 0.3 %. Bandwidth moves by -5.3 to +2.4 %, lock time by -4 to +6 % and jitter at
ss_0p665v_m40c by +8.6 % (1.378 ps). The reference spur moves by up to 30 % in dB, between
-51.6 and -80.7 dBc, all far inside the -35 dBc stretch row. Every row met at 1x is met at 2x
except as follows:

- At 2x the divider divided N = 16 by 17 at 1.15 times the DCO's top at both slow corners,
  which stopped their blocks bench. The mc gate is mended (failure note "Modulus control too
  late at S = 2 with doubled wires") and the divider counts every N there at 2x.
- At ss_0p665v_125c the edge-noise estimate found no crossing with 2x wires, because DIV
  rose after its divider record had ended. With the record lengthened, the blocks bench with 2x
  wires there gave 1.593 ps on commit fc8909f, 8.6 % above the 1.467 ps of 1x wires, estimated
  from ISF and .noise (failure note "Edge-noise estimate found no splitter edge with doubled
  wires").
- The model's settling and overshoot against the transistor run missed at 2x, as they did
  at 1x then, on the 5 LSB step of that commit (`signoff/pending`). At 1x they are met at every
  corner on the 20 LSB step of commit 4284432; the 20 LSB step has not been run at 2x.

The flow rows are not rerun at 2x, because the wire multiplier applies to the analog decks and
the logic's wires come from its own routed layout.

### TDC threshold offsets

The TDC bench repeats its sweep with threshold offsets drawn from seeds 1 to 10 and a delay
step of 0.4 LSB, so a DNL below about 0.6 LSB cannot be told apart from the step. CI runs it at
tt only. The other corners were run by hand with `make tdc-mismatch` on commit fc8909f
(schematic, 1x wires).

| corner | LSB over the seeds (ps) | offset over the seeds (ps) | worst DNL (LSB) | monotonic | run |
|---|---|---|---|---|---|
| tt_0p70v_25c | 6.84 to 7.03 | | 0.62 | every seed | signoff run of commit fc8909f |
| ss_0p665v_125c | 8.95 to 9.19 | 69.7 to 73.3 | 0.62 | every seed | `make tdc-mismatch`, 712 s of CPU |
| ss_0p665v_m40c | no figure | | | | seed 7 found no operating point |
| ff_0p735v_m40c | 5.53 to 5.83 | 46.0 to 48.2 | 0.63 | every seed | `make tdc-mismatch`, 542 s of CPU |
| ff_0p735v_125c | 6.45 to 6.79 | 53.3 to 56.0 | 0.62 | every seed | `make tdc-mismatch`, 591 s of CPU |

No seed had a bubble. At ss_0p665v_m40c the deck of seed 7 stopped at its initial time point
("timestep too small", at node refpin), so that corner has no figure yet (`signoff/pending`).

## Power by block

<!-- generated: power begin (scripts/fundax/datasheet.py from the signoff run of commit 4284432) -->
These figures are from the chain bench (schematic) at tt_0p70v_25c, with every analog block on transistors at 4.5 GHz, in the signoff run of commit 4284432.
The 2x run is not given.

| block | power (mW) | 2x (mW) | movement (%) |
|---|---|---|---|
| DCO with its codebufs | 2.692 | 2x run not given |  |
| output buffer into cload | 0.142 | 2x run not given |  |
| divbuf, prescaler and swallow counter | 0.02312 | 2x run not given |  |
| TDC, refbuf and retiming flop | 0.02025 | 2x run not given |  |
| total | 2.878 | 2x run not given |  |
<!-- generated: power end -->

The DCO's share includes its codebufs, and the output buffer's includes its 50 fF load. The
logic's power is not estimated.

## Area

<!-- generated: area begin (scripts/fundax/datasheet.py from the signoff run of commit 4284432) -->
The analog area is estimated from the schematic, because nothing analog is drawn on ASAP7.

| block | area (um^2) | source |
|---|---|---|
| dco | 244 | estimated |
| codebuf | 15.1 | estimated |
| outbuf | 1.1 | estimated |
| divbuf | 0.2 | estimated |
| presc23 | 1.3 | estimated |
| swallow | 5.9 | estimated |
| refbuf | 0.9 | estimated |
| tdc | 20.2 | estimated |
| rtflop | 0.5 | estimated |
| analog total | 289.2 | estimated |

The logic's area and cell count are from the routed layout in the signoff run of commit 4284432.

| part | area (um^2) | cells | source |
|---|---|---|---|
| pll_ctrl | 3070.5 | 27268 | routed layout |
| analog and logic | 3359.7 | | estimated and routed layout |
<!-- generated: area end -->

## Plots

![DCO tuning at tt_0p70v_25c](tuning_tt_0p70v_25c.png)

The tuning curves are the coarse frequency against leg and cap code at mid fine, and the fine
frequency in one band, from the DCO bench on the schematic (`make tuning CORNER=tt_0p70v_25c`).

![Lock on transistors at tt_0p70v_25c](results/lock_transistor_tt_0p70v_25c.png)

The lock transient is the whole loop on transistors from a 30 ps phase error to lock, with the
logic in Verilator (`make lock-transistor` at commit 20b0ccc, schematic, before the junction
areas, at a 2 ps maximum step). It is described in [Whole loop on transistors at tt, from a
phase error to lock](results/lock_transistor.md).

![Phase noise by source at ss_0p665v_125c](phase_noise_ss_0p665v_125c.png)

The phase noise at 4.5 GHz is shown by source at the worst locked setting, estimated from ISF
and .noise and shaped by the model's noise transfer, from the blocks bench's jitter record in
the signoff run of commit 94dc67a (`scripts/fundax/noiseplot.py`). The reference is taken at
-120 dBc/Hz at 1 kHz falling 10 dB a decade to a -150 dBc/Hz floor, and jitter is integrated
from 10 kHz to 100 MHz.

![Routed pll_ctrl](flow_pll_ctrl.png)

The logic's layout is `pll_ctrl` after the kit's stock OpenROAD flow (routed layout, flow bench).

## Integration

### Clocks

The reference must run whenever the PLL is enabled, because the sequencer, the watchdog and
the register crossings run on REFB. `pclk` is the processor's bus clock and may be asynchronous
to the reference. Every register, STATUS and STATE among them, can be read with the ring
stopped. CKR exists only while the ring runs, and the datapath stops with it. CLKOUT should be
used only while STATUS.locked reads 1 and STATUS.lol reads 0.

### Reset

`rst_n` is asserted asynchronously and released on each domain's own clock (pclk, REFB and
CKR), so the reference and `pclk` must run for a few cycles after its release before the first
write. Every output of the logic is known from reset, and en is low, so the ring stays stopped
until it is enabled.

### Start-up

1. Release `rst_n` with the reference and `pclk` running.
2. Write NDIV with the channel's N (14 to 18) if it is not the reset value of 16.
3. Write CTRL with en and cal_start (0x03), and auto_relock as well (0x13) to relock by
   itself after a loss of lock.
4. Poll STATUS until locked or cal_fail is set.

The calibration selects the leg, searches the cap code, presets the fine code, aligns the
divider to the reference, acquires with raised gains, trims the loop gain and then runs the
64-cycle lock window. Its budget is 632 reference cycles (2.53 us), and the specification
limits it to 3 us (lock_time). A start-up that is not locked 852 reference cycles after it
began ends in CALFAIL. After a start-up, BAND, FINE, GAIN, SLOPE and LEGRATIO0 to 2 can be read
and stored for a warm start.

A warm start writes the stored values and NDIV, then CTRL with en and preset (0x05) for preset
acquire, which goes through ALIGN into the geared acquisition and lock window, or with en,
preset and resume (0x0D) for preset resume, which tracks with the loaded gain from the release
on. Neither entry trims the gain.

### Channel change

A write of NDIV while running starts a channel change (RELOCK). It counts the code in use,
predicts the new band from the calibration, verifies it with a short search, aligns and
acquires with the gain scaled to the new N. The specification limits a change between any two
of the five frequencies to 1.5 us (relock_time). A relock that is not locked after 492 cycles
retries once with the full start-up, under its own 852-cycle timeout. An NDIV write during the
calibration restarts it with the new N.

### Status and failures

| flag | meaning | response |
|---|---|---|
| STATUS.locked | the loop is in LOCKED | CLKOUT can be used while lol is clear |
| STATUS.lol | lock was lost in LOCKED (sticky, cleared by a write of STATUS) | with auto_relock the PLL relocks by itself, otherwise an NDIV write starts a relock |
| STATUS.bad_n | an NDIV write outside 14 to 18 was refused (cleared by a write of STATUS or an accepted NDIV) | write a valid N |
| STATUS.cal_fail | the sequencer is in CALFAIL, with the cause in STATUS.cause | clear CTRL.en, then start again |

| STATUS.cause | failure | raised when |
|---|---|---|
| 0 | no band reaches N | the search ended at cap code 0 with the DCO still too fast, or at 31 still too slow |
| 1 | trim rejected | too few unsaturated readings, or a fit that is not positive |
| 2 | no CKR | the watchdog saw no CKR edge for 8 reference cycles while en was high |
| 3 | lock timeout | a start-up or a relock's retry was not locked 852 cycles after it began |

CALFAIL loads leg 1, cap 16, fine 32 with the loop stopped, keeps en high and keeps STATUS
readable. It is left only by clearing CTRL.en. Without auto_relock, a loss of lock leaves the
sequencer in LOCKED, so STATUS.lol is the flag that shows it. While
locked, the cap code steps by one when the fine code stays near an end, so a slow drift of
supply or temperature does not run the fine bank out.

## Not yet characterised

Every row that is open, with its reason, is listed in `signoff/pending`, which CI prints after
each run. The generated tables above show each such row as not met or without a figure until a
run meets it.
