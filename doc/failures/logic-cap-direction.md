# Band search and trim worked the cap and fine codes the wrong way

The first version of the search kept a bit while the count was at or above the target, the
relock prediction moved the cap code up when the count was high, the fine preset raised the
fine code when the count was high, and the trim expected the error to fall as the fine code
rose. All of that assumed that a higher code adds load to the ring. The DCO's cells take load
off the node instead, so the slowest setting is leg 0, cap 0, fine 0 and every code is faster
the higher it is, as the DCO bench's band ends and the loop filter's sign already show. On the
logic testbench's plant the search would have converged on the far end of the bank. We turned
every comparison and sign: the search now keeps a bit while the count is below 224, the
prediction and the fine preset move up when the count is low, a search pinned at code 0 with
the count above the target is the fast end, and the trim's response is positive. Start-up then
locked at every N from 14 to 18 in the logic testbench.
