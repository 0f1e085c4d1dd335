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
- Tracking of slow supply and temperature drift while locked, by cap steps within the leg
  chosen at calibration, until the cap code reaches 0 or 31.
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
It comes from `make signoff-2x` on commit 07970dc, the design of the 1x run. "Not run" there
means that the 2x run gave no figure: its transistor run at ff_0p735v_m40c stopped after the
step (Doubled wire loads, below).
Every figure of every bench, beyond the rows, is in the figures table (`doc/figures.md`).

<!-- generated: rows begin (scripts/fundax/datasheet.py from the signoff run of commit 07970dc, 2x from the make signoff-2x on commit 07970dc) -->
Figures are from the signoff run of commit 07970dc.
The 2x figures are from the make signoff-2x on commit 07970dc, and their movement is from 1x to 2x in percent of the 1x figure.

| row | corner | limit | figure | margin (% of the limit) | met | source | 2x | movement (%) |
|---|---|---|---|---|---|---|---|---|
| range_low | tt_0p70v_25c | at most 3.5 GHz | 2.962 GHz | +0.5383 GHz (+15.4 %) | met | schematic, DCO bench | 2.958 GHz | -0.1 |
| range_low | ss_0p665v_125c | at most 3.5 GHz | 2.489 GHz | +1.011 GHz (+28.9 %) | met | schematic, DCO bench | 2.484 GHz | -0.2 |
| range_low | ss_0p665v_m40c | at most 3.5 GHz | 3.123 GHz | +0.3771 GHz (+10.8 %) | met | schematic, DCO bench | 3.118 GHz | -0.2 |
| range_low | ff_0p735v_m40c | at most 3.5 GHz | 3.217 GHz | +0.2831 GHz (+8.1 %) | met | schematic, DCO bench | 3.215 GHz | -0.1 |
| range_low | ff_0p735v_125c | at most 3.5 GHz | 2.634 GHz | +0.8658 GHz (+24.7 %) | met | schematic, DCO bench | 2.632 GHz | -0.1 |
| range_high | tt_0p70v_25c | at least 4.5 GHz | 5.994 GHz | +1.494 GHz (+33.2 %) | met | schematic, DCO bench | 5.992 GHz | -0.0 |
| range_high | ss_0p665v_125c | at least 4.5 GHz | 4.919 GHz | +0.4186 GHz (+9.3 %) | met | schematic, DCO bench | 4.914 GHz | -0.1 |
| range_high | ss_0p665v_m40c | at least 4.5 GHz | 6.12 GHz | +1.62 GHz (+36.0 %) | met | schematic, DCO bench | 6.113 GHz | -0.1 |
| range_high | ff_0p735v_m40c | at least 4.5 GHz | 6.679 GHz | +2.179 GHz (+48.4 %) | met | schematic, DCO bench | 6.676 GHz | -0.0 |
| range_high | ff_0p735v_125c | at least 4.5 GHz | 5.483 GHz | +0.9827 GHz (+21.8 %) | met | schematic, DCO bench | 5.482 GHz | -0.0 |
| band_overlap | tt_0p70v_25c | at least 20 % | 32.89 % | +12.89 % (+64.5 %) | met | schematic, DCO bench | 33.08 % | +0.6 |
| band_overlap | ss_0p665v_125c | at least 20 % | 26.63 % | +6.633 % (+33.2 %) | met | schematic, DCO bench | 26.9 % | +1.0 |
| band_overlap | ss_0p665v_m40c | at least 20 % | 29.34 % | +9.344 % (+46.7 %) | met | schematic, DCO bench | 29.78 % | +1.5 |
| band_overlap | ff_0p735v_m40c | at least 20 % | 37.34 % | +17.34 % (+86.7 %) | met | schematic, DCO bench | 37.49 % | +0.4 |
| band_overlap | ff_0p735v_125c | at least 20 % | 35.96 % | +15.96 % (+79.8 %) | met | schematic, DCO bench | 36 % | +0.1 |
| power | tt_0p70v_25c | at most 30 mW | 2.878 mW | +27.12 mW (+90.4 %) | met | schematic, chain bench | 2.886 mW | +0.3 |
| bandwidth_low | tt_0p70v_25c | at least 6 MHz | 8.021 MHz | +2.021 MHz (+33.7 %) | met | model | 8.147 MHz | +1.6 |
| bandwidth_low | ss_0p665v_125c | at least 6 MHz | 8.068 MHz | +2.068 MHz (+34.5 %) | met | model | 8.26 MHz | +2.4 |
| bandwidth_low | ss_0p665v_m40c | at least 6 MHz | 8.115 MHz | +2.115 MHz (+35.3 %) | met | model | 7.989 MHz | -1.6 |
| bandwidth_low | ff_0p735v_m40c | at least 6 MHz | 7.865 MHz | +1.865 MHz (+31.1 %) | met | model | 8.052 MHz | +2.4 |
| bandwidth_low | ff_0p735v_125c | at least 6 MHz | 7.608 MHz | +1.608 MHz (+26.8 %) | met | model | 8.005 MHz | +5.2 |
| bandwidth_high | tt_0p70v_25c | at most 10 MHz | 8.725 MHz | +1.275 MHz (+12.8 %) | met | model | 8.606 MHz | -1.4 |
| bandwidth_high | ss_0p665v_125c | at most 10 MHz | 8.845 MHz | +1.155 MHz (+11.6 %) | met | model | 8.932 MHz | +1.0 |
| bandwidth_high | ss_0p665v_m40c | at most 10 MHz | 9.198 MHz | +0.8023 MHz (+8.0 %) | met | model | 8.691 MHz | -5.5 |
| bandwidth_high | ff_0p735v_m40c | at most 10 MHz | 8.373 MHz | +1.627 MHz (+16.3 %) | met | model | 8.623 MHz | +3.0 |
| bandwidth_high | ff_0p735v_125c | at most 10 MHz | 8.325 MHz | +1.675 MHz (+16.8 %) | met | model | 8.572 MHz | +3.0 |
| peaking | tt_0p70v_25c | at most 1.5 dB | 1.342 dB | +0.1577 dB (+10.5 %) | met | model | 1.326 dB | -1.2 |
| peaking | ss_0p665v_125c | at most 1.5 dB | 1.334 dB | +0.1659 dB (+11.1 %) | met | model | 1.34 dB | +0.5 |
| peaking | ss_0p665v_m40c | at most 1.5 dB | 1.332 dB | +0.1676 dB (+11.2 %) | met | model | 1.341 dB | +0.7 |
| peaking | ff_0p735v_m40c | at most 1.5 dB | 1.359 dB | +0.141 dB (+9.4 %) | met | model | 1.338 dB | -1.6 |
| peaking | ff_0p735v_125c | at most 1.5 dB | 1.386 dB | +0.1135 dB (+7.6 %) | met | model | 1.341 dB | -3.3 |
| lock_time | tt_0p70v_25c | at most 3 us | 2.602 us | +0.3979 us (+13.3 %) | met | model | 2.574 us | -1.1 |
| lock_time | ss_0p665v_125c | at most 3 us | 2.782 us | +0.2178 us (+7.3 %) | met | model | 2.694 us | -3.2 |
| lock_time | ss_0p665v_m40c | at most 3 us | 2.594 us | +0.4059 us (+13.5 %) | met | model | 2.67 us | +2.9 |
| lock_time | ff_0p735v_m40c | at most 3 us | 2.63 us | +0.37 us (+12.3 %) | met | model | 2.586 us | -1.7 |
| lock_time | ff_0p735v_125c | at most 3 us | 2.734 us | +0.2658 us (+8.9 %) | met | model | 2.786 us | +1.9 |
| relock_time | tt_0p70v_25c | at most 1.5 us | 1.239 us | +0.2611 us (+17.4 %) | met | model | 1.308 us | +5.5 |
| relock_time | ss_0p665v_125c | at most 1.5 us | 1.201 us | +0.2993 us (+20.0 %) | met | model | 1.192 us | -0.8 |
| relock_time | ss_0p665v_m40c | at most 1.5 us | 1.23 us | +0.2703 us (+18.0 %) | met | model | 1.219 us | -0.9 |
| relock_time | ff_0p735v_m40c | at most 1.5 us | 1.333 us | +0.1674 us (+11.2 %) | met | model | 1.324 us | -0.6 |
| relock_time | ff_0p735v_125c | at most 1.5 us | 1.288 us | +0.212 us (+14.1 %) | met | model | 1.216 us | -5.6 |
| jitter | ss_0p665v_125c | at most 5 ps rms | 1.452 ps rms | +3.548 ps rms (+71.0 %) | met | estimated from ISF and .noise (model) | 1.562 ps rms | +7.5 |
| jitter | ss_0p665v_m40c | at most 5 ps rms | 1.265 ps rms | +3.735 ps rms (+74.7 %) | met | estimated from ISF and .noise (model) | 1.375 ps rms | +8.7 |
| jitter_stretch | ss_0p665v_125c | at most 3.5 ps rms (stretch) | 1.452 ps rms | +2.048 ps rms (+58.5 %) | met | estimated from ISF and .noise (model) | 1.562 ps rms | +7.5 |
| jitter_stretch | ss_0p665v_m40c | at most 3.5 ps rms (stretch) | 1.265 ps rms | +2.235 ps rms (+63.9 %) | met | estimated from ISF and .noise (model) | 1.375 ps rms | +8.7 |
| lock_typical | tt_0p70v_25c | at least 1 | 1 | +0 (+0.0 %) | met | schematic, settling run (behavioural DCO and dividers) | 1 | +0.0 |
| lock | tt_0p70v_25c | at least 1 | 1 | +0 (+0.0 %) | met | schematic, settling run (behavioural DCO and dividers) | 1 | +0.0 |
| lock | ss_0p665v_125c | at least 1 | 1 | +0 (+0.0 %) | met | schematic, settling run (behavioural DCO and dividers) | 1 | +0.0 |
| lock | ss_0p665v_m40c | at least 1 | 1 | +0 (+0.0 %) | met | schematic, settling run (behavioural DCO and dividers) | 1 | +0.0 |
| lock | ff_0p735v_m40c | at least 1 | 1 | +0 (+0.0 %) | met | schematic, settling run (behavioural DCO and dividers) | 1 | +0.0 |
| lock | ff_0p735v_125c | at least 1 | 1 | +0 (+0.0 %) | met | schematic, settling run (behavioural DCO and dividers) | 1 | +0.0 |
| transistor_count | tt_0p70v_25c | at least 1 | 1 | +0 (+0.0 %) | met | schematic, transistor run | 1 | +0.0 |
| transistor_count | ss_0p665v_125c | at least 1 | 1 | +0 (+0.0 %) | met | schematic, transistor run | 1 | +0.0 |
| transistor_count | ss_0p665v_m40c | at least 1 | 1 | +0 (+0.0 %) | met | schematic, transistor run | 1 | +0.0 |
| transistor_count | ff_0p735v_m40c | at least 1 | 1 | +0 (+0.0 %) | met | schematic, transistor run | not run |  |
| transistor_count | ff_0p735v_125c | at least 1 | 1 | +0 (+0.0 %) | met | schematic, transistor run | 1 | +0.0 |
| transistor_correction | tt_0p70v_25c | at least 1 | 1 | +0 (+0.0 %) | met | schematic, transistor run | 1 | +0.0 |
| transistor_correction | ss_0p665v_125c | at least 1 | 1 | +0 (+0.0 %) | met | schematic, transistor run | 1 | +0.0 |
| transistor_correction | ss_0p665v_m40c | at least 1 | 1 | +0 (+0.0 %) | met | schematic, transistor run | 1 | +0.0 |
| transistor_correction | ff_0p735v_m40c | at least 1 | 1 | +0 (+0.0 %) | met | schematic, transistor run | not run |  |
| transistor_correction | ff_0p735v_125c | at least 1 | 1 | +0 (+0.0 %) | met | schematic, transistor run | 1 | +0.0 |
| lock_frequency | tt_0p70v_25c | 3.996 to 4.004 GHz | 4 GHz | +0.00378 GHz (+0.1 %) | met | schematic, transistor run | 4 GHz | -0.0 |
| lock_frequency | ss_0p665v_125c | 3.996 to 4.004 GHz | 4 GHz | +0.00387 GHz (+0.1 %) | met | schematic, transistor run | 4 GHz | +0.0 |
| lock_frequency | ss_0p665v_m40c | 3.996 to 4.004 GHz | 4 GHz | +0.00354 GHz (+0.1 %) | met | schematic, transistor run | 4.001 GHz | +0.0 |
| lock_frequency | ff_0p735v_m40c | 3.996 to 4.004 GHz | 4 GHz | +0.00351 GHz (+0.1 %) | met | schematic, transistor run | not run |  |
| lock_frequency | ff_0p735v_125c | 3.996 to 4.004 GHz | 4 GHz | +0.00395 GHz (+0.1 %) | met | schematic, transistor run | 4 GHz | +0.0 |
| ref_spur | tt_0p70v_25c | at most -33 dBc | -61.65 dBc | +28.65 dBc (+86.8 %) | met | schematic, transistor run | -80.68 dBc | -30.9 |
| ref_spur | ss_0p665v_125c | at most -33 dBc | -68.12 dBc | +35.12 dBc (+106.4 %) | met | schematic, transistor run | -82.89 dBc | -21.7 |
| ref_spur | ss_0p665v_m40c | at most -33 dBc | -59.56 dBc | +26.56 dBc (+80.5 %) | met | schematic, transistor run | -58.98 dBc | +1.0 |
| ref_spur | ff_0p735v_m40c | at most -33 dBc | -57.61 dBc | +24.61 dBc (+74.6 %) | met | schematic, transistor run | not run |  |
| ref_spur | ff_0p735v_125c | at most -33 dBc | -62.37 dBc | +29.37 dBc (+89.0 %) | met | schematic, transistor run | -85.73 dBc | -37.4 |
| ref_spur_stretch | tt_0p70v_25c | at most -35 dBc (stretch) | -61.65 dBc | +26.65 dBc (+76.1 %) | met | schematic, transistor run | -80.68 dBc | -30.9 |
| ref_spur_stretch | ss_0p665v_125c | at most -35 dBc (stretch) | -68.12 dBc | +33.12 dBc (+94.6 %) | met | schematic, transistor run | -82.89 dBc | -21.7 |
| ref_spur_stretch | ss_0p665v_m40c | at most -35 dBc (stretch) | -59.56 dBc | +24.56 dBc (+70.2 %) | met | schematic, transistor run | -58.98 dBc | +1.0 |
| ref_spur_stretch | ff_0p735v_m40c | at most -35 dBc (stretch) | -57.61 dBc | +22.61 dBc (+64.6 %) | met | schematic, transistor run | not run |  |
| ref_spur_stretch | ff_0p735v_125c | at most -35 dBc (stretch) | -62.37 dBc | +27.37 dBc (+78.2 %) | met | schematic, transistor run | -85.73 dBc | -37.4 |
| model_settling | tt_0p70v_25c | at most 20 % | 4.569 % | +15.43 % (+77.2 %) | met | model against the transistor run | 1.978 % | -56.7 |
| model_settling | ss_0p665v_125c | at most 20 % | 2.135 % | +17.86 % (+89.3 %) | met | model against the transistor run | 0.5379 % | -74.8 |
| model_settling | ss_0p665v_m40c | at most 20 % | 2.793 % | +17.21 % (+86.0 %) | met | model against the transistor run | 4.159 % | +48.9 |
| model_settling | ff_0p735v_m40c | at most 20 % | 2.641 % | +17.36 % (+86.8 %) | met | model against the transistor run | not run |  |
| model_settling | ff_0p735v_125c | at most 20 % | 6.948 % | +13.05 % (+65.3 %) | met | model against the transistor run | 0.6022 % | -91.3 |
| model_overshoot | tt_0p70v_25c | at most 20 % | 2.944 % | +17.06 % (+85.3 %) | met | model against the transistor run | 4.474 % | +51.9 |
| model_overshoot | ss_0p665v_125c | at most 20 % | 19.3 % | +0.6965 % (+3.5 %) | met | model against the transistor run | 15.07 % | -21.9 |
| model_overshoot | ss_0p665v_m40c | at most 20 % | 6.35 % | +13.65 % (+68.3 %) | met | model against the transistor run | 11.31 % | +78.1 |
| model_overshoot | ff_0p735v_m40c | at most 20 % | 16.45 % | +3.547 % (+17.7 %) | met | model against the transistor run | not run |  |
| model_overshoot | ff_0p735v_125c | at most 20 % | 1.747 % | +18.25 % (+91.3 %) | met | model against the transistor run | 0.3587 % | -79.5 |
| logic_bench | tt_0p70v_25c | at most 0 | 0 | +0 | met | RTL bench | 0 | +0.0 |
| logic_out_of_band | tt_0p70v_25c | at least 1 | 1 | +0 (+0.0 %) | met | RTL bench | 1 | +0.0 |
| logic_reset | tt_0p70v_25c | at most 0 | 0 | +0 | met | RTL bench | 0 | +0.0 |
| flow_setup_slow | tt_0p70v_25c | at least 0 ns | 0.2477 ns | +0.2477 ns | met | routed layout | 0.2477 ns | +0.0 |
| flow_hold_slow | tt_0p70v_25c | at least 0 ns | 0.03522 ns | +0.03522 ns | met | routed layout | 0.03522 ns | +0.0 |
| flow_setup_fast | tt_0p70v_25c | at least 0 ns | 1.804 ns | +1.804 ns | met | routed layout | 1.804 ns | +0.0 |
| flow_hold_fast | tt_0p70v_25c | at least 0 ns | 0.02015 ns | +0.02015 ns | met | routed layout | 0.02015 ns | +0.0 |
| flow_derate | tt_0p70v_25c | at least 5 % | 5 % | +0 % (+0.0 %) | met | routed layout | 5 % | +0.0 |
| flow_route | tt_0p70v_25c | at most 0 | 0 | +0 | met | routed layout | 0 | +0.0 |
| transistor_at_rest | tt_0p70v_25c | at most 1 LSB | 0 LSB | +1 LSB (+100.0 %) | met | schematic, transistor run | 0 LSB | +0.0 |
| transistor_at_rest | ss_0p665v_125c | at most 1 LSB | 0 LSB | +1 LSB (+100.0 %) | met | schematic, transistor run | 0 LSB | +0.0 |
| transistor_at_rest | ss_0p665v_m40c | at most 1 LSB | 0 LSB | +1 LSB (+100.0 %) | met | schematic, transistor run | 0 LSB | +0.0 |
| transistor_at_rest | ff_0p735v_m40c | at most 1 LSB | 0 LSB | +1 LSB (+100.0 %) | met | schematic, transistor run | not run |  |
| transistor_at_rest | ff_0p735v_125c | at most 1 LSB | 1 LSB | +0 LSB (+0.0 %) | met | schematic, transistor run | 0 LSB | -100.0 |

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
`scripts/fundax/wires.py`) comes from `make signoff-2x` on commit 07970dc beside the signoff run
of the same commit. The 2x run took 93 minutes on 8 cores, sharing the machine with the 1x run
for its first 75 minutes; its loop benches took 2,981 to 3,194 CPU-seconds where they
finished.

The ring hardly moves (range ends by 0.2 % at most), because the XNOR cells dominate its load.
The divider and the TDC slow, and their power rises by 18 to 20 %, which moves the chain's
total by 0.3 %. Bandwidth moves by -5.5 to +5.2 %, lock time by -3.2 to +2.9 %, relock time by
-5.6 to +5.5 %, and jitter by +7.5 % at ss_0p665v_125c (1.562 ps) and +8.7 % at ss_0p665v_m40c
(1.375 ps), estimated from ISF and .noise. The reference spur lies between -59.0 and -85.7 dBc.
The model's step rows are met at 2x at four corners in that run, with settling 0.5 to 4.2 %
apart and overshoot 0.4 to 15.1 % apart. The flow rows were run again too and are unchanged,
because the wire multiplier applies to the analog decks and the logic's wires come from its own
routed layout.

At ff_0p735v_m40c the 2x transistor run of that run stopped at 267.3 ns, 33 comparisons after
the step, so the table gives none of the loop bench's rows a 2x figure there. The stop came
from the deck's own check of each pause, which read a stop time rounded to six digits as an
abort, not from ngspice (failure note "Transistor run with doubled wires stopped at
ff_0p735v_m40c after the step"). With the check mended, the loop bench at that corner with
doubled wires was run again alone (`make loop CORNER=ff_0p735v_m40c WIRES=2x` on commit
04433b4, 3,208 s of CPU). The 1x column is the release run of commit 03a435a, whose analog
blocks are those of commit 07970dc.

| row | limit | 1x | 2x | source |
|---|---|---|---|---|
| lock (settling run) | 1 | 1 (69 cycles) | 1 (69 cycles) | settling run |
| transistor_count, transistor_correction | 1 | 1, 1 | 1, 1 | schematic, transistor run |
| transistor_at_rest | at most 1 LSB | 0 | 0 | schematic, transistor run |
| lock_frequency | 3.996 to 4.004 GHz | 3.99951 | 3.99989 | schematic, transistor run |
| ref_spur | at most -33 dBc | -57.6 | -60.7 | schematic, transistor run |
| overshoot after the 20 LSB step | | 13.39 % (run), 15.60 % (model) | 19.41 % (run), 16.49 % (model) | transistor run and model |
| model_overshoot | at most 20 % apart | 16.45 % | 15.05 % | model against the transistor run |
| model_settling | at most 20 % apart | 2.64 % | 3.35 % | model against the transistor run |

Every row met at 1x is met at 2x at every corner.

### TDC threshold offsets

The TDC bench repeats its sweep with threshold offsets drawn from seeds 1 to 10 and a delay
step of 0.4 LSB, so a DNL below about 0.6 LSB cannot be told apart from the step. CI runs it at
tt only. The other corners were run with `make tdc-mismatch` on commit 07970dc, the
transmission-gate splitter (schematic, 1x wires).

| corner | LSB over the seeds (ps) | offset over the seeds (ps) | worst DNL (LSB) | monotonic | run |
|---|---|---|---|---|---|
| tt_0p70v_25c | 6.71 to 6.89 | | 0.61 | every seed | signoff run of commit 07970dc, blocks bench |
| ss_0p665v_125c | 8.95 to 9.19 | 65.1 to 68.7 | 0.62 | every seed | `make tdc-mismatch`, 699 s of CPU |
| ss_0p665v_m40c | 7.50 to 7.70 | 56.0 to 59.0 | 0.62 | every seed | `make tdc-mismatch`, 678 s of CPU |
| ff_0p735v_m40c | 5.66 to 5.81 | 42.1 to 44.4 | 0.62 | every seed | `make tdc-mismatch`, 625 s of CPU |
| ff_0p735v_125c | 6.58 to 6.76 | 49.6 to 52.2 | 0.62 | every seed | `make tdc-mismatch`, 703 s of CPU |

No seed had a bubble. With the earlier source-follower splitter, seed 7 found no operating point
at ss_0p665v_m40c (failure note "TDC threshold-offset seed 7 found no operating point at
ss_0p665v_m40c"); with the gate every seed ran at the 2 ps step.

## Power by block

<!-- generated: power begin (scripts/fundax/datasheet.py from the signoff run of commit 07970dc, 2x from the make signoff-2x on commit 07970dc) -->
These figures are from the chain bench (schematic) at tt_0p70v_25c, with every analog block on transistors at 4.5 GHz, in the signoff run of commit 07970dc.
The 2x column is from the make signoff-2x on commit 07970dc.

| block | power (mW) | 2x (mW) | movement (%) |
|---|---|---|---|
| DCO with its codebufs | 2.692 | 2.692 | -0.0 |
| output buffer into cload | 0.142 | 0.1429 | +0.7 |
| divbuf, prescaler and swallow counter | 0.02326 | 0.02799 | +20.3 |
| TDC, refbuf and retiming flop | 0.02001 | 0.02358 | +17.8 |
| total | 2.878 | 2.886 | +0.3 |
<!-- generated: power end -->

The DCO's share includes its codebufs, and the output buffer's includes its 50 fF load.

### Controller and total

The controller's power is estimated from the logic bench's own gate-level activity on the
routed netlist, with its extracted parasitics, at the TT Liberty corner of the kit's SLVT cells
(0.7 V, 25 C). The start-up at N = 18 and 2 us of LOCKED ran in Icarus, and OpenROAD read each
window's VCD ([Controller power](controller_power.md)). The figures come from make ctrl-power on
commit c8e8cd2 with the routed database of the signoff run of commit 07970dc, whose RTL is the
one in the tree.

| part | LOCKED at N = 18 (mW) | average over a start-up (mW) | source |
|---|---|---|---|
| analog blocks at 4.5 GHz | 2.878 | | schematic, chain bench, signoff run of commit 07970dc |
| controller | 1.822 | 1.819 | routed netlist, TT Liberty, logic bench activity |
| total | 4.700 | | |

Of the controller's power, 41 % is in the clock tree and 40 % in the flops, most of it on their
clock pins, while the datapath itself switches little. The controller is over its budget of
1 mW in LOCKED, so it stays open in `signoff/pending`. A first attempt with 15 clock gates
reached 0.732 mW (make flow and make ctrl-power on commit f250bd7) but froze the fine code in
the loop benches' d_cosim runs, and was taken out again (failure note "Clock-gated controller
froze the fine code in the loop benches"). The total stays well inside the specification's
30 mW, whose row judges the analog blocks alone.

The jitter-power figure of merit, 10 log10((jitter / 1 s)^2 x (power / 1 mW)), counts the total.
With the worst jitter over the corners, 1.452 ps rms at ss_0p665v_125c (estimated from ISF and
.noise, model), and the total at tt_0p70v_25c, it is -230.0 dB, and -232.2 dB with the
analog blocks alone.

## Area

<!-- generated: area begin (scripts/fundax/datasheet.py from the signoff run of commit 07970dc) -->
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

The logic's area and cell count are from the routed layout in the signoff run of commit 07970dc.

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
sequencer in LOCKED, so STATUS.lol is the flag that shows it. While locked, the cap code
steps by one when the fine code stays near an end, so a slow drift of supply or temperature is
tracked until the cap code reaches 0 or 31. LOCKED never changes the leg, so a larger drift
runs the fine bank out and sets STATUS.lol, and a temperature drift from one end of the
operating range to the other was seen to do so. With CTRL.auto_relock the sequencer then
starts a relock, which can change the leg.

## Not yet characterised

Every row that is open, with its reason, is listed in `signoff/pending`, which CI prints after
each run. It holds one item, the controller's power against its 1 mW budget. Every row of the
specification is met at the corners it names on the schematic and the model, and the logic's
rows on its routed layout, in the release run of commit 03a435a. Nothing analog is drawn,
so no figure comes from an extracted layout. The fractional-N mode is later work and is not
built.
