# TDC sense core stalling mid-rail

In the tdc bench sweep at ss_0p665v_125c (2 ps steps, schematic) some flops still held q near vdd/2 180 ps after REFB. A waveform of the worst case showed the sense core starting to decide for its positive input, whose tap then fell and cut the only discharge path, leaving the output pair stuck for about 150 ps. Two 1-fin devices now return each side's drain node to the tail under control of the opposite output, so a started decision always completes, and the same sweep has no mid-rail sample.
