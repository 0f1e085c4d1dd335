# Fine LSB over 2 MHz after the fixed load was cut

With the junctions in and only the fixed load cut from 432 to 352 fins, the ring reached
4.822 GHz at ss_0p665v_125c, but the fine gain at 4.5 GHz, read as in the chain's preset
(fine 16 to 48), was 2.009 MHz at ss_0p665v_125c and 2.079 MHz at ff_0p735v_m40c (schematic,
`benches/dco.sp`). A fine cell moves the period by its switched charge over the drive, and the
faster ring put 4.5 GHz on a leg with less drive than before (leg 1 at ff_0p735v_m40c). We
scaled the rest of the ring up and left the 3-fin fine cells alone. A tenth more still gave
2.006 MHz at ff_0p735v_m40c. The ring now has a base drive of 129 fins, legs of 28, 32 and 37
fins, a fixed load of 407 fins and a cap bank of 8, 14, 26, 51 and 100 fins. The fine gain at
4.5 GHz is 1.47 to 1.73 MHz over the five corners, and the fine bank spans 3.04 coarse steps
at ff_0p735v_125c and up to 3.48 elsewhere, so the span cannot shrink much further this way.
The DCO takes 2.69 mW at 4.5 GHz at tt instead of 2.36 mW.
