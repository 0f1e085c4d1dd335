# Start-ups miss 3 us when the gear ends inside a saturated pull-in

With the wire loads doubled, the model's start-ups at N = 14 and ss_0p665v_125c took up to
3.030 us (phases 8 to 11 over 3 us). The time went into the first ACQUIRE, which took 268
cycles against 57 at 1x. After ALIGN the TDC stayed saturated for 34 cycles (9 at 1x),
with the fine preset at 32 against a locked code of 40 (33 at 1x). So the 32-cycle gear
ended two cycles before the pull-in reached the TDC's range. The overshoot then
saturated the other way for 130 cycles and was slewed back at the normal KI, one fine code
every 8 cycles. The 1x worst case (2.422 us) was the same effect on a smaller scale: the gear
ended during the overshoot. The short gear now lasts until 12 comparisons have come inside
the TDC's range, as well as its 32 cycles (`GEAR_IN_RANGE` in `loop_filter`, and the same in
`model.datapath`). A pull-in that reaches the range within 20 cycles is unchanged, and so is
the long gear. The worst start-ups became 2.370 us (1x), 2.430 us (2x) and 2.366 us (2x at
ss_0p665v_m40c). Gears of 16 or more in-range cycles gave faster start-ups, but they moved
more trims, and one trim fell 10.1 % low.
