# Settling record padded with zeros

The settling run failed its band check because the band code read 0 for the last 900 ns
of the record. We had run `linearize` to remove the repeated time points that event steps
leave in the output, but after `stop when` ends the run early, `linearize` still fills a
grid up to the `.tran` stop time. The deck now writes the raw points, and `loop.py` keeps
the last row of each repeated time point before the record is measured.
