# Band overlap fell to 15 % at ss, 125 C

With the dummy inverters (238 fins at 168 nm) as the fixed load of each node, the slvt ring
with rail-switched legs reached 4.88 GHz at ss_0p665v_125c, but the band ratio there was 1.238
against 1.265 at tt and 1.297 at ff_0p735v_m40c, and the least overlap was 15.8 % (schematic,
`benches/dco.sp`). The cap bank's load moves over the corners like channel charge does, and the
dummy inverters' gate load moves much less, so the share of the bank in the node follows the
corner. We replaced each dummy inverter with an xnorcap held on (b at vss), whose load moves
with the banks and with the drive. The band ratio then spread over 1.242 to 1.273 and the
frequency over the corners by 0.86 to 1.09 of tt instead of 0.82 to 1.11, so the legs could step
by 1.16 instead of 1.19 and the least overlap rose to 29.6 % (nominal).
