# Start-up run aborted at ff, -40 C

The first band run at ff_0p735v_m40c stopped at its start-up point (leg 0, cap 0, fine 0) with "timestep too small" 120 ps after en rose, at 44 steps a cycle (schematic, `benches/dco.sp`). At the last good point the internal node x of the large xnorcaps with their bit low was 0.22 V above vdd in one stage and 0.26 V below ground in another, kicked there by the gate-drain overlap of Nmn1 before the channel takes over. The same run with a guess 0.05 % lower passed, so the abort depends on where the time steps fall. `dco.py` now repeats a run that aborts this way with a step two thirds as long, and it guesses the start-up point 15 % high so its first step is already shorter.
