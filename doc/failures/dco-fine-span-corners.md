# Fine bank span moved with the corner

The first DCO's fine bank spanned 2.64 cap steps at ss_0p665v_125c and 4.45 at
ff_0p735v_m40c (schematic, `benches/dco.sp`, previous sign-off run), and the first slvt ring
with the same xnorcap gave 2.78 and 4.84. A pulse-driven test of single cells showed why. With
b high, the 42 nm Nmn2 ties x to a, so the light state is the fixed load of x (about 0.2 fF with
its wire load), which does not scale with the corner, while the loaded state is channel charge,
which at ss is 0.74 and at ff 1.46 of its tt value. A 2-fin cell loses most of its switch to
that fixed part and a 71-fin cell almost none.

A longer Nmn2 lets x lag a with b high, so Nmn1 forms part of its channel in the light state
too, and the switched load becomes a difference of two channel charges. In the ring, a
1008 nm Nmp1 with a 504 nm Nmn2 gave 3-fin fine cells a span of 2.97 to 3.20 cap steps over the
five corners (20 ns runs). A 1008 nm Nmn2 went too far: x never followed a, and a 2-fin fine
cell switched only 0.2 to 0.4 cap steps in all. The xnorcap now uses the 1008 nm Nmp1 and the
504 nm Nmn2, with 3-fin fine cells.
