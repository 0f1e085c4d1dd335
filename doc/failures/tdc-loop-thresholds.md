# TDC thresholds earlier in the loop deck than in the TDC bench

When the model repeated the settling runs of one CI run, its TDC (the TDC bench's LSB and
offset at that corner) read many comparisons one code away from the transistor TDC in the
loop deck, always one code low. The single shift of every transition that fits the settling
run best is negative at every corner, and larger at the fast ones.

| corner | LSB (ps) | comparisons apart | best shift (ps) | best shift (LSB) | apart after the shift |
|---|---|---|---|---|---|
| tt_0p70v_25c | 6.94 | 11 of 69 | -1.46 | -0.21 | 3 |
| ss_0p665v_125c | 9.73 | 18 of 70 | -2.78 | -0.29 | 5 |
| ss_0p665v_m40c | 7.74 | 12 of 70 | -2.14 | -0.28 | 5 |
| ff_0p735v_m40c | 5.47 | 91 of 121 | -3.66 | -0.67 | 9 |
| ff_0p735v_125c | 6.67 | 46 of 69 | -3.77 | -0.56 | 6 |

Cause: not found. The two decks differ in how DIV reaches the TDC (through 1 kohm with 20 ps
edges in the bench, from the divider in the loop) and in the sweep's rate (a 400 ps
reference period with 200 ps DIV pulses in the bench, 4 ns in the loop), and either can move
where the sense cores resolve. The bench's 2 ps sweep step places each transition to about
1 ps, which accounts for at most 1 ps of it.

Fix: the loop bench's model step moves its TDC's transitions by the shift that the same
bench's settling run shows, and prints it (`step_model_tdc_shift_ps`). The lock point that
the loop deck takes from the TDC bench is off by the same amount, which is inside the
transistor run's +-1 LSB start check at every corner, and is not changed here.
