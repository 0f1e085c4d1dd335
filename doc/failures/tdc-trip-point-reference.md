# Odd TDC flops sampling late against a trip-point reference

A second attempt compared every tap with vref, the output of a shorted chain stage, and swapped the inputs on odd flops. The tdc bench sweep at tt (2 ps steps, schematic) showed each odd flop flipping about 12 ps (two LSB) away from its neighbours, because a sense core whose strong input starts at vref decides much more slowly than one that starts at vdd. The reference was dropped in favour of the complement chain, where the falling input of every flop starts at vdd.
