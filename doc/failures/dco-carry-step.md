# Cap bank stepped backwards at the 15 to 16 carry

In `benches/dco.sp` at tt, leg 3 and fine 32, cap 16 ran 11 MHz below cap 15 (schematic), while an average cap step there is about 32 MHz. The bit lines of the large cells sat 65 mV above ground with 40 mV of ripple, because each low bit sinks the pull-up current of five xnorcaps through the codebuf, and the raised source level cut the channel charge of the 67-fin cells. We lengthened the xnorcap pull-up to 168 nm, gave the codebuf output stage 6 fins and moved bits 3 and 4 from 34 and 67 fins to 35 and 71. The carry step is now 43 MHz against an average step of 34 MHz in the same bench.
