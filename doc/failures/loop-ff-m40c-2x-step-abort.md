# Transistor run with doubled wires stopped at ff_0p735v_m40c after the step

In `make signoff-2x` on commit 07970dc the loop bench's transistor run at ff_0p735v_m40c
stopped at 267.336 ns (schematic, `benches/loop.sp`, 5 ps maximum step, xtrtol 7). It had
stepped after the shortest hold of 8 comparisons, saturated at +8 as the 1x run does, and had
read -3 LSB for several comparisons, 33 comparisons after the step, when the deck reported
"transient aborted ... after the step". Every row of the loop bench had no 2x figure at that
corner. The settling run of the same bench locked, and the 1x run of the same commit at this
corner ran through and met every row.

## Cause

ngspice did not fail. The deck's own check stopped the run. The deck pauses at each read with
`stop when time > $&t_check`, and `$&` writes six significant digits, so the stop was set at
267.336 ns while `t_check` was 267.3361352 ns. The regular 5 ps grid put a point 60 fs before
the stop's breakpoint, and the two steps after it (60 fs onto the breakpoint, then 120 fs) left
the last point at 267.3361200 ns, 15 fs short of `t_check`. The check `t_now < t_check` read
that as an abort. The log shows "condition met: stop when time > 2.67336e-07" just before the
message and no "timestep too small".

We ran the stopped deck again from the run's folder with every node saved. It stopped at the
same time with the same 41 readings (1,906 s of CPU). Nothing in the circuit was unusual at
the stop: 96 % of the steps in the last 5 ns were at the 5 ps maximum, the TDC outputs were
steady, and no node moved more than 3.2 mV in the last step. The other 2x corners had the same
exposure (stops rounded down by 16 to 326 fs) but ran through, because their landing steps
were 2.5 ps or more.

## Fix

Each stop check in `benches/loop.sp` allowed 1 ps (commit 04433b4). At the settling run's
end, near 1.3 us, six digits can round a stop 5 ps early, so the checks now allow 1e-5 of the
stop time (commit 15fef1a), which is at least as loose as 1 ps wherever a check falls. A copy of the stopped deck
with this change read the same values at all 42 shared reads and ran past 267.336 ns (1,885 s
of CPU). A run that ran through before takes the same branches, so its figures do not change.
A real abort still prints "timestep too small", which the bench treats as fatal.

The loop bench at ff_0p735v_m40c with doubled wires then ran through on commit 04433b4 (`make
loop CORNER=ff_0p735v_m40c WIRES=2x`, 3,208 s of CPU). It stepped after 8 comparisons at 0 LSB,
counted and corrected in the right sense, held 3.99989 GHz with a -60.7 dBc reference spur,
and the model was 15.1 % apart from the run on overshoot and 3.4 % on settling.
