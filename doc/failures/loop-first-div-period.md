# Transistor run at ss_0p665v_125c started 5 LSB from lock

The loop deck placed the reference from the first DIV edge after the ALIGN release, assuming
the next DIV edge would follow one whole divider period later. In the signoff run of commit
3a526db the transistor run at ss_0p665v_125c read +5 LSB on its first comparison and
stopped as not started in lock. Its record shows the first DIV period after the release at
3,947.8 ps and every later one within 8 ps of 4,000 ps. The first DIV edge left 52 ps late,
about a fifth of a DCO period, so the comparison that the deck had placed 85 ps after the
expected edge saw 137 ps. At tt and ss_0p665v_m40c the same period was within 1 ps of the
others.

The first edge after a sync release depends on where in the DCO cycle sync falls, so it
cannot be predicted from the bench figures. The release after START at the same corner gave
a whole first period.

## Fix

The deck now reads the second DIV edge after the release, one reference cycle later, and
places the comparisons from the second REFB edge on. The first comparison after the release
still runs on the nominal reference and reads far from lock, but the filter first runs on
the fourth CKR edge after the release, so it never acts on it. `loop._first_comparison`
takes the second REFB edge after the release as the run's first comparison, and the model's
replay counts the CKR edges before it as it did before. The runs are one reference cycle
longer.
