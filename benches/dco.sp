* Fundax DCO testbench, one code setting, ring loaded as in the transistor loop deck

* seed.sp comes first, because ngspice keeps the first .option seed it reads
.include "seed.sp"
.include "corner.sp"
.include "params.sp"

* The run starts from uic with en low, so the code lines and the cells behind them settle
* while the ring is stopped. The first nskip rising edges after en are the start-up.
.param rsrc={rspread*1k} tedge=10p ten=400p nskip=3 tsync=300p
.param tstop={ten+(nskip+ncycles+0.6)/(window*fguess)}

* one supply per block so the power splits
Vdco vdco 0 {vdd}
Vout vout 0 {vdd}
Vdiv vdiv 0 {vdd}
Vload vload 0 {vdd}

* en and the codes through codebufs, powered with the DCO
Ven ens 0 pwl(0 0 {ten} 0 {ten+tedge} {vdd})
Ren ens eni {rsrc}
Xen vdco 0 eni en codebuf
.include "dco_codes.sp"

* ring and outbuf into cload
Xdco vdco 0 en leg0 leg1 cap0 cap1 cap2 cap3 cap4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63 ring dco mis={mis}
Xout vout 0 ring out outbuf
Cload out 0 {cload}

* divbuf into the running divider at N = 16, or into the presc23 clock gates alone
Xdiv vdiv 0 ring dclk divbuf
.if (divider == 1)
Vsync syncs 0 pwl(0 {vdd} {tsync} {vdd} {tsync+tedge} 0)
Rsync syncs sync {rsrc}
Vs0 s0s 0 0
Rs0 s0s s0 {rsrc}
Vs1 s1s 0 {vdd}
Rs1 s1s s1 {rsrc}
Vs2 s2s 0 0
Rs2 s2s s2 {rsrc}
Xpre vload 0 dclk mc sync pclk presc23
Xswl vload 0 pclk s0 s1 s2 sync mc div cnt0 cnt1 cnt2 cnt3 cnt4 swallow
.else
Nmclkp vload dclk vload vload pmos_lvt nfin=5 l=42n asej={diffarea(5)} adej={diffarea(5)} psej={diffperim(5)} pdej={diffperim(5)}
Nmclkn 0 dclk 0 0 nmos_lvt nfin=6 l=42n asej={diffarea(6)} adej={diffarea(6)} psej={diffperim(6)} pdej={diffperim(6)}
.endif

* The maximum step moves the frequency (about 0.2 % from 2 ps to 5 ps at 4 GHz), so the
* preset runs at the loop deck's own step and the band sweep at a fiftieth of a period.
.option method=trap
.csparam vhalf={vdd/2} vsupply={vdd} nskip={nskip} nlast={nskip+ncycles} tenv={ten}
.csparam tstepv={tmax} tstopv={tstop} tmaxv={tmax}

.control
tran $&tstepv $&tstopv 0 $&tmaxv uic
meas tran tfirst when v(out)=$&vhalf rise=$&nskip td=$&tenv
meas tran tlast when v(out)=$&vhalf rise=$&nlast td=$&tenv
meas tran idco avg i(vdco) from=$&tfirst to=$&tlast
meas tran ioutbuf avg i(vout) from=$&tfirst to=$&tlast
meas tran idivbuf avg i(vdiv) from=$&tfirst to=$&tlast
meas tran vstopped find v(ring) at=$&tenv
let dco_freq = (nlast - nskip) / (tlast - tfirst)
let dco_power = -idco * vsupply
let outbuf_power = -ioutbuf * vsupply
let divbuf_power = -idivbuf * vsupply
let stopped_level = vstopped / vsupply
print dco_freq dco_power outbuf_power divbuf_power stopped_level
.endc

.end
