# DIV pulsed while low and the transistor run started off lock

With doubled wire loads (`make signoff-2x` on commit 4ff4e79), the transistor run at
ss_0p665v_125c stopped with "first comparison reads -8 LSB; the run did not start in lock".
The deck had placed REFB 96 ps after what it took for the first DIV edge, which is the lock
point, but that edge was a pulse of about 0.33 V on DIV while it was low. Such pulses came
every two DCO periods, and the real DIV edge was 2.5 ns earlier, so the TDC saturated.

## Cause

The swallow counter's last TSPC stage holds `divb` high only dynamically while DIV is low.
When PCLK rises, the stage's clocked pull-down opens before `yd` has fallen from its
precharge, and `divb` droops for a few tens of picoseconds. The output inverter turns that
into a pulse on DIV. A slower `yd` makes the pulse larger, which is why the wires made it
worse. The divider bench at N = 16 read the highest level of DIV while low as 30 % of the
supply at ss_0p665v_125c with 1x wires, 20 % at tt and 47 % with 2x wires at 4.0 GHz.

## Fix

A minimum PMOS keeper on `divb`, gated by DIV, holds it high while DIV is low. The same runs
gave 3 % of the supply at ss_0p665v_125c (4 % with 2x wires) and 2 % at tt, and DIV's delay
grew from 92.7 to 106.3 ps at ss_0p665v_125c and from 66.3 to 78.0 ps at tt. The divider
bench now prints the highest level while low over its runs (`div_runt_pct`). The keeper
slows `divb`'s fall and adds its own noise, so the divider's thermal timing noise in the
edge-noise estimate at ss_0p665v_125c rose from 392 to 884 fs rms.
