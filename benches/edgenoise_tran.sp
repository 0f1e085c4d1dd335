Fundax edge noise: one edge through its path with the real loads, every node written
.include "corner.sp"
.include "params.sp"
.param mis=0
.include "circuit.sp"

.options method=trap
.tran {tran_step} {tran_stop} {tran_start} {tran_max} uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata edge_waves.txt all
* batch mode would run the analysis again after this block
quit
.endc
.end
