# TDC codes advancing in pairs

The first TDC compared tap k with tap k+1 in each sense-amplifier flop. In the tdc bench sweep at tt (2 ps steps, schematic) the code advanced two steps every 12 ps instead of one every 6 ps, so every other code was missing. The NMOS-input sense core decides on the falling input of its pair, and the pair's crossing sits high on one flop and low on the next, so flops k and k+1 both followed the same falling tap. We replaced the single chain with a true chain and a complement chain, and each flop now compares tap k of both, so every flop sees a falling and a rising input crossing near vdd/2 at the same moment.
