* Fundax DCO bench, one code setting, ring through codebufs into outbuf and divbuf

* seed.sp comes first, because ngspice keeps the first .option seed it reads
.include "seed.sp"
.include "corner.sp"
.include "params.sp"

.param rsrc={rspread*1k} tedge=10p nskip=2
* Every run starts from uic. With fromrest, en stays low until the stopped ring has settled.
.param ten={fromrest > 0 ? 400e-12 : 50e-12}
.param tstep={1/(50*fguess)} tstop={ten+(nskip+ncycles+0.6)/(window*fguess)}

* one supply per block so the power splits
Vdco vdco 0 {vdd}
Vout vout 0 {vdd}
Vdiv vdiv 0 {vdd}
Vload vload 0 {vdd}

* enable
Ven enx 0 pwl(0 0 {ten} 0 {ten+tedge} {vdd})
Ren enx en {rsrc}

* codes through the codebufs, powered with the DCO
.include "dco_codes.sp"

* ring, outbuf into cload, divbuf into the clock gates of presc23
Xdco vdco 0 en leg0 leg1 cap0 cap1 cap2 cap3 cap4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63 ring dco mis={mis}
Xout vout 0 ring out outbuf
Cload out 0 {cload}
Xdiv vdiv 0 ring dout divbuf
Nmclkp vload dout vload vload pmos_lvt nfin=5 l=42n
Nmclkn 0 dout 0 0 nmos_lvt nfin=6 l=42n

* The step is a fiftieth of the expected period. Much longer steps have aborted with a
* timestep too small, so fguess should never be set well below the real frequency.
.option method=trap
.csparam vhalf={vdd/2} vsupply={vdd} nskip={nskip} nlast={nskip+ncycles}
.csparam tstepv={tstep} tstopv={tstop}


.control
tran $&tstepv $&tstopv uic
meas tran tfirst when v(out)=$&vhalf rise=$&nskip
meas tran tlast when v(out)=$&vhalf rise=$&nlast
meas tran idco avg i(vdco) from=$&tfirst to=$&tlast
meas tran ioutbuf avg i(vout) from=$&tfirst to=$&tlast
meas tran idivbuf avg i(vdiv) from=$&tfirst to=$&tlast
let dco_freq = (nlast - nskip) / (tlast - tfirst)
let dco_power = -idco * vsupply
let outbuf_power = -ioutbuf * vsupply
let divbuf_power = -idivbuf * vsupply
print dco_freq dco_power outbuf_power divbuf_power
.endc

.end
