Fundax edge noise: noise of one stage, every node held at its switching instant
.include "corner.sp"
.include "params.sp"
.param mis=0
.include "snapshot.sp"
* sets keep, the spectra to write
.include "keep.sp"

.csparam fstart={fstart}
.csparam fstop={fstop}
.csparam points={points}

.control
set sqrnoise
set wr_singlescale
set wr_vecnames
* the last argument makes ngspice keep every device's own spectra
noise v(probe) vnoisein dec $&points $&fstart $&fstop 1
setplot noise1
wrdata spectra.txt frequency $keep
quit
.endc
.end
