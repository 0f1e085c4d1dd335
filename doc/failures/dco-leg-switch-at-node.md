# Legs narrowed the bands they switched on

The first cut of the wider DCO kept the leg switches next to the ring node and used slvt
thermometer legs of 29, 35 and 41 fins on a 100-fin base (schematic, `benches/dco.sp` at tt).
The band ratio fell from 1.268 at leg 0 to 1.205 at leg 3, and each leg raised the band less
than the one before (1.193, 1.183, 1.167). With a switch on, the internal node between switch
and leg, with its junctions, hangs on the ring node, so every leg that is on adds fixed load.
We moved the switches to the rails. With the same fins the band ratio stayed within 1.219 to
1.210 over the legs and the steps grew to 1.205, 1.224 and 1.233, so the legs were then
shrunk to 24, 27 and 30 fins for steps of about 1.16.
