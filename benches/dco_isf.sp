* Fundax DCO impulse sensitivity testbench, charge kicks into one ring node

.include "seed.sp"
.include "corner.sp"
.include "params.sp"

* Started from uic with en low, as in the DCO testbench. kicks.sp holds the current
* pulses of this run, or nothing for the unkicked waveform.
Ven ens 0 pwl(0 0 {ten} 0 {ten+tedge} {vdd})
.include "dco_ring.sp"
.include "kicks.sp"

.option method=trap
.csparam tstopv={tstop} tmaxv={tmax} tsavev={tsave}

.control
tran $&tmaxv $&tstopv $&tsavev $&tmaxv uic
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(xdco.s1) v(xdco.s2) v(xdco.s3) v(xdco.s4) v(ring) i(vdco)
let isf_points = length(time)
print isf_points
.endc

.end
