# presc23 divided by 1.5 after charge sharing on x1

The first cut of presc23 put the `b` transistor of the `b & mc` pull-down next to `x1` and the `mc` transistor at ground. With `mc` low, the node between them was left at about 0.57 V from an earlier cycle, and when `b` rose during the clock-high phase it shared that charge into the floating `x1`, which rose to 0.31 V and partly discharged `y1`. The output then toggled on the wrong edges and the prescaler alone, at tt with `mc` held low and a 5.7 GHz input, gave one output period per 1.5 input periods instead of 2 (schematic, prescaler bench in the divider scratch area). We swapped the two transistors so that `mc` sits next to `x1` and `b` at ground, and the same run (devices then at 21 nm) divided by exactly 2 and 3 from 4 to 11 GHz.
