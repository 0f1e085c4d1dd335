# Loop filter gear never engaged

The first behavioural settling run stepped the fine code by 3 codes on an error of +5 LSB,
which is the normal gain, so ACQUIRE ran without its gear. The filter loaded its gear count
only while `run` was low and `gear_enable` high, but the sequencer sends both bits in the
same word, so the count was loaded with `gear_enable` still low and stayed at zero. The
count is now reloaded whenever `run` is low and the gear is gated by `gear_enable` where it
is used. The rerun stepped by 8 codes on an error of +7 LSB and reached ±1 LSB 7 cycles after the
first comparison.
