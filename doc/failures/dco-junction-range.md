# Junctions took 4.5 GHz away at ss, 125 C

Once every transistor carried its junction areas, leg 3 at cap 31 and fine 32 reached only
4.272 GHz at ss_0p665v_125c, and the whole range at tt fell to 2.723 to 5.149 GHz (schematic,
`benches/dco.sp`, `make dco-channels`). About 390 drain fins sit on each ring node, which adds
about 10 fF beside a node that the 432-fin fixed xnorcap dominates. Runs at tt with the fixed
load at 432, 320 and 240 fins showed the period falling in a straight line with its fins, and
the fixed load was about half of the node at leg 0 and cap 0. Since leg 0 at cap 0 still ran
at only 2.943 GHz at ff_0p735v_m40c, the range itself was wide enough and only had to move up
by about 12 %. We cut the fixed load to the equivalent of 360 fins on the old ring, which
became 407 fins once the ring was scaled up for the fine LSB (failure note "Fine LSB over
2 MHz after the fixed load was cut"). In the band sweep leg 3 at cap 31 now reaches 4.852 GHz
at ss_0p665v_125c, and leg 0 at cap 0 starts at 3.249 GHz at ff_0p735v_m40c.
