# Whole loop on transistors at tt, from a phase error to lock

Run: `make lock-transistor` at tt_0p70v_25c, at commit 20b0ccc, schematic, every analog block
on transistors (1,355 transistors) with the logic in Verilator through d_cosim, 2 ps maximum
step. It starts in preset acquire from the loop preset (leg 1, cap 23, fine 34, 4.00011 GHz in
the DCO bench) with the reference 30.0 ps late at the first comparison after the ALIGN release,
and stops when lock_detect flags lock. The logic at that commit had the preset path only; the
analog blocks are the same as in the present design. `lock_transistor_tt_0p70v_25c.json` holds
the per-cycle record and `lock_transistor_tt_0p70v_25c.png` the plot, both written by
`scripts/fundax/lock_transistor.py`.

| figure | value |
|---|---|
| first TDC error after the release | +4 LSB (30.0 ps against the lock point, 6.94 ps LSB) |
| cycles from the first comparison to the end of the 64-cycle lock window | 69 |
| time from the first comparison to lock | 0.276 us |
| fine code | 34 at the start, 27 at the lowest, 33 to 35 once settled |
| CPU time | 6,558 s on one thread |

The error rose to +5 LSB while the geared filter pulled the fine code down, and it was within
+-1 LSB from the sixth comparison on.
The settling run with the behavioural DCO and dividers at the same corner locked in 70 cycles
from a +4 LSB start (`doc/figures.md`).

![lock on transistors](lock_transistor_tt_0p70v_25c.png)
