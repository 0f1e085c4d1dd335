# Legs barely moved the band with a slow ring

With the ring inverters at 84 nm and then 105 nm, turning on both legs raised the top of the band by only 7 % and 9 % (schematic, `benches/dco.sp` at tt), against about 33 % needed for four bands to cover the range. A long-channel ring is loaded mostly by its own gates and drains, and a stacked leg adds nearly as much switched capacitance as drive. We went back to 42 nm devices in the ring and hung a dummy inverter on each node as fixed load, so most of the load does not move with the legs. Leg 3 now runs 48 % above leg 0 at cap 0 in the same bench.
