# Transistor run at tt, recorded outside CI

Run: `loop.transistor` at tt_0p70v_25c (the transistor run of `make loop`), schematic,
1,320 transistors, 2 ps maximum step, with the preset from this corner's DCO, divider and
TDC benches (leg 1, cap 20, fine 26, 4.0005 GHz in the DCO bench). The run finished, but
its step-response measure raised ("response has not settled by the end of the record"),
so the bench printed nothing. The figures below were read from the same record with the
bench's own measures.

| figure | value | limit |
|---|---|---|
| DIV periods holding exactly 16 output periods | all | all (transistor_count) |
| fine code moves to cancel the +5 LSB step, first cycle and summed | yes | yes (transistor_correction) |
| mean output frequency over the 16 cycles before the step | 4.00126 GHz | 3.996 to 4.004 GHz |
| largest spur at 250 MHz offset over those cycles | -68.9 dBc | at most -33 dBc |
| first comparison, DIV to REFB | 62.9 ps (TDC error 0) | |

The run did not hold lock before the step. The fine code that the DCO bench gives for
4.0 GHz was about 6 codes high in the full deck, so the error drifted from 0 to +5 LSB in
the first cycles while the fine code walked from 26 to 20, and it was still +3 at the step.
After the step the error came back to 0 to +1 LSB within the 32 cycles, but not within
5 % of the step, which is why the step measure raised. Per-cycle TDC errors (LSB) were
0 2 3 4 5 5 5 5 5 5 4 4 4 4 3 3, then from the step 8 8 7 6 5 4 3 2 2 1 1 1 1 1 1 1 2 2 2
1 1 1 1 0 0 0 0 0 0 1 1 1.
